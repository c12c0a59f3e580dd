"""Place Magic devices on the lurdet_hv row with klayout.db and draw the row layers.

All coordinates are um in the cell's frame: origin at the lower-left corner of its boundary,
VSS rail centred on y=0, VDD rail on y=height."""
from dataclasses import dataclass, field

import klayout.db as db

from .. import tech
from .layers import LAYERS

DBU = 0.001


def _i(v):
    return int(round(v / DBU))


def box(x1, y1, x2, y2):
    return db.Box(_i(min(x1, x2)), _i(min(y1, y2)), _i(max(x1, x2)), _i(max(y1, y2)))


def um(b):
    return (b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU)


@dataclass
class Placed:
    """A device as placed: its boxes in cell coordinates (um tuples)."""
    name: str
    activ: tuple
    gates: list = field(default_factory=list)   # GatPoly boxes, left to right
    sd: list = field(default_factory=list)      # Metal1 source/drain columns, left to right


class CellBuilder:
    def __init__(self, name, sites):
        self.name = name
        r = tech.row()
        self.row = r
        self.W = round(sites * r["site"]["width"], 4)
        self.H = r["site"]["height"]
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.pins = {}
        self.cuts = {}      # layer -> boxes taken out of that layer when the cell is merged

    def L(self, name):
        ln, dt = LAYERS[name]
        return self.layout.layer(ln, dt)

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.L(layer)).insert(box(x1, y1, x2, y2))

    @staticmethod
    def activ_size(dev):
        """(width, height) in um of a Magic device's Activ."""
        a = dev.top_cell().bbox_per_layer(dev.find_layer(*LAYERS["Activ"]))
        return a.width() * DBU, a.height() * DBU

    def place(self, name, dev, x, y, drop=("NWell", "pSD")):
        """Copy a Magic device flat into the cell with its Activ's lower-left corner at (x, y)."""
        src = dev.top_cell()
        ai = dev.find_layer(*LAYERS["Activ"])
        abox = src.bbox_per_layer(ai)
        dx, dy = _i(x) - abox.left, _i(y) - abox.bottom
        t = db.Trans(dx, dy)
        placed = Placed(name=name, activ=None)
        for lname, (ln, dt) in LAYERS.items():
            li = dev.find_layer(ln, dt)
            if li is None or lname in drop:
                continue
            tgt = self.L(lname)
            it = src.begin_shapes_rec(li)
            while not it.at_end():
                shp = it.shape()
                poly = shp.polygon.transformed(it.trans()).transformed(t)
                self.top.shapes(tgt).insert(poly)
                b = poly.bbox()
                if lname == "Activ":
                    placed.activ = um(b)
                elif lname == "GatPoly":
                    placed.gates.append(um(b))
                elif lname == "Metal1":
                    placed.sd.append(um(b))
                it.next()
        placed.gates.sort()
        placed.sd.sort()
        return placed

    def cut(self, layer, x1, y1, x2, y2):
        """Take a box out of a drawing layer (applied when the cell is merged), e.g. the pSD hole
        around the tap's NWell tie."""
        self.cuts.setdefault(layer, []).append(box(x1, y1, x2, y2))

    def via1(self, x, y, m1=None, m2=None):
        """A Via1 centred on (x, y) with Metal1 and Metal2 pads that enclose it by the endcap
        rules (V1.c1, M2.c1) on every side; m1 / m2 = (x1, y1, x2, y2) replace a pad (the
        caller's own shape must then enclose the via).  Returns the via box."""
        r = tech.rules()
        h = r["V1.a"] / 2
        v = (x - h, y - h, x + h, y + h)
        self.rect("Via1", *v)
        e1, e2 = r["V1.c1"], r["M2.c1"]
        self.rect("Metal1", *(m1 or (v[0] - e1, v[1] - e1, v[2] + e1, v[3] + e1)))
        self.rect("Metal2", *(m2 or (v[0] - e2, v[1] - e2, v[2] + e2, v[3] + e2)))
        return v

    def pin(self, name, x1, y1, x2, y2, use="SIGNAL", direction="INPUT"):
        """A pin: Metal1 shape, Metal1.pin shape and a label on Metal1.text (read by the kit LVS)."""
        self.rect("Metal1", x1, y1, x2, y2)
        self.rect("Metal1.pin", x1, y1, x2, y2)
        t = db.Text(name, db.Trans(_i((x1 + x2) / 2), _i((y1 + y2) / 2)))
        self.top.shapes(self.L("Metal1.text")).insert(t)
        self.pins[name] = (use, direction)

    def label(self, name, x, y, layer="Metal1"):
        """A text on a drawing layer (not a pin): Magic takes it as the name of the net under
        it, so that the extracted netlist carries a schematic's internal node names; the kit
        LVS reads pin names from Metal1.text only and the LEF writes no pin for it."""
        self.top.shapes(self.L(layer)).insert(db.Text(name, db.Trans(_i(x), _i(y))))

    def finish(self):
        """Rails, wells, implants, thick oxide, DigiBnd and boundary: the row's edges, drawn the
        same in every cell (logic, tap and fill alike) so that any two cells abut in any
        orientation, side by side and across either rail, diagonal corners included: NWell and
        pSD over the whole upper zone from side to side and up to the top edge, ThickGateOx over
        the whole cell and past its sides, DigiBnd over the whole cell.  A cell may take holes
        out of these (cut) only away from its edges (tech/row.yaml edges)."""
        r = self.row
        W, H = self.W, self.H
        hw = r["rails"]["width"] / 2
        z = r["zones"]
        self.pin(r["rails"]["vss"], 0, -hw, W, hw, use="GROUND", direction="INOUT")
        self.pin(r["rails"]["vdd"], 0, H - hw, W, H + hw, use="POWER", direction="INOUT")
        self.rect("NWell", 0, z["nwell_y"], W, H)
        self.rect("pSD", 0, z["nwell_y"], W, H)
        ov = r["layers"]["thick_oxide_overhang"]
        self.rect("ThickGateOx", -ov, 0, W + ov, H)
        if r["layers"]["digibnd"]:
            self.rect("DigiBnd", 0, 0, W, H)
        self.rect("prBoundary", 0, 0, W, H)
        return self

    def merge(self):
        """Merge each drawing layer (texts and pins kept as drawn)."""
        keep = {"Metal1.text", "Metal1.pin"}
        for lname in LAYERS:
            if lname in keep:
                continue
            li = self.L(lname)
            texts = [s.text for s in self.top.shapes(li).each() if s.is_text()]
            reg = db.Region(self.top.shapes(li))
            reg.merge()
            if lname in self.cuts:
                reg -= db.Region(self.cuts[lname])
            self.top.shapes(li).clear()
            self.top.shapes(li).insert(reg)
            for t in texts:                     # labels (label()) are kept as drawn
                self.top.shapes(li).insert(t)

    def write(self, path):
        self.merge()
        self.layout.write(str(path))
