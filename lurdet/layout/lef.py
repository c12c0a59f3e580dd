"""The library's LEF, generated from the cells' GDS:  python -m lurdet.layout.lef OUT.lef

    SITE    from tech/row.yaml (CLASS CORE, its symmetry and size)
    MACRO   per cell of tech/cells.txt: CLASS from cell.yaml's kind (logic and seq CORE, tap CORE
            WELLTAP, fill CORE SPACER), SIZE from the prBoundary, SYMMETRY X Y, SITE
    PIN     one per Metal1.text label: the Metal1.pin shapes that hold the label; direction from
            cell.yaml (rails INOUT), use SIGNAL / POWER (VDD) / GROUND (VSS), SHAPE ABUTMENT on
            rails, USE CLOCK on a seq cell's clock pin (cell.yaml 'clock', for the placer's and
            CTS's sinks); inputs carry ANTENNAGATEAREA, outputs ANTENNADIFFAREA (from the layout)
            body pins VNW (USE POWER) and VPW (USE GROUND) of a cell whose schematic has them
            (lurdet.cdl.body_pins): DIRECTION and USE only, no PORT.  They are the cell's NWell and
            p-substrate, layers the kit's tech LEF does not define; nothing is routed to them:
            global_connect ties them to VDD / VSS by name (so write_cdl writes them), the row's
            abutting wells and the hvtap cells tie them in silicon, and the deep LVS of the block
            checks that.  OpenROAD, its write_cdl and KLayout's LEF/DEF reader take such a pin.
    OBS     Metal1 not covered by a pin shape, and any Metal2

Output is deterministic: macros, pins and rectangles sorted, every number "%.3f".

    python -m lurdet.layout.lef --check LEF [--gds-dir DIR]

checks a LEF against the GDS: each pin RECT must lie on (be covered by) that pin's Metal1.pin
shapes and on Metal1, each OBS RECT on its layer, and the macros' sizes and pin sets must be the
layout's (plus the schematic's body pins, which carry no RECT and their tie's USE).  Exit 1 on
any mismatch."""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import REPO, cdl, tech
from ..verify.common import ToolError
from .layers import LAYERS

GDS_DIR = REPO / "build" / "gds"
CLASS = {"logic": "CORE", "seq": "CORE", "tie": "CORE TIE", "tap": "CORE WELLTAP",
         "fill": "CORE SPACER"}
SIGNAL_KINDS = ("logic", "seq", "tie")    # cells with devices on their signal pins (antenna areas)


def macro_class(meta):
    """LEF CLASS of a cell from its cell.yaml: a tie cell (kind tie) is CORE TIEHIGH or CORE
    TIELOW by the constant its one output's function holds."""
    kind = meta.get("kind")
    if kind != "tie":
        return CLASS[kind]
    funcs = [str(v).strip() for v in (meta.get("function") or {}).values()]
    if funcs not in (["1"], ["0"]):
        raise ToolError(f"cell '{meta.get('name')}': a tie cell has one output whose function is "
                        f"\"1\" or \"0\" (function {meta.get('function')!r})")
    return "CORE TIEHIGH" if funcs == ["1"] else "CORE TIELOW"
DBU = 0.001


def f3(v):
    """Fixed number format (um, 3 decimals, no negative zero)."""
    s = f"{v:.3f}"
    return "0.000" if s == "-0.000" else s


def _rects(region):
    """A Manhattan region as a sorted list of rectangles (um): maximal horizontal strips."""
    out = []
    for poly in region.merged().each():
        if not poly.is_box():
            for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                b = part.bbox()
                if part.num_points() != 4 or db.Polygon(b).area() != part.area():
                    raise ToolError(f"non-Manhattan shape {poly} cannot be written as LEF RECTs")
                out.append(b)
        else:
            out.append(poly.bbox())
    return sorted((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU) for b in out)


class CellView:
    """What the LEF needs of one cell's GDS."""

    def __init__(self, name, gds):
        gds = Path(gds)
        if not gds.exists():
            raise ToolError(f"no layout for cell '{name}': {gds} is missing (run `make gds`)")
        self.name = name
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise ToolError(f"{gds} holds no cell named '{name}'")

    def region(self, lname):
        ln, dt = LAYERS[lname]
        li = self.layout.find_layer(ln, dt)
        if li is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(li))

    def boundary(self):
        b = self.region("prBoundary").bbox()
        if b.empty():
            raise ToolError(f"cell '{self.name}' has no prBoundary (189/0)")
        return b

    def labels(self):
        """{name: [points]} of the Metal1.text labels."""
        ln, dt = LAYERS["Metal1.text"]
        li = self.layout.find_layer(ln, dt)
        out = {}
        if li is None:
            return out
        it = self.cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.setdefault(t.string, []).append(db.Point(t.x, t.y))
            it.next()
        return out

    def pin_regions(self):
        """{pin name: Region of the Metal1.pin shapes that hold one of its labels}."""
        pins = self.region("Metal1.pin").merged()
        out = {}
        for name, pts in sorted(self.labels().items()):
            reg = db.Region()
            for p in pts:
                probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
                reg += pins.interacting(probe)
            reg.merge()
            if reg.is_empty():
                raise ToolError(f"cell '{self.name}': label '{name}' lies on no Metal1.pin shape")
            out[name] = reg
        taken = db.Region()
        for r in out.values():
            if not (taken & r).is_empty():
                raise ToolError(f"cell '{self.name}': one Metal1.pin shape holds two labels")
            taken += r
        return out

    def _nets(self):
        """Connectivity (GatPoly, Cont, Metal1, Activ without gates) for antenna areas."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        act = l2n.make_layer(self.layout.layer(*LAYERS["Activ"]), "activ")
        poly = l2n.make_layer(self.layout.layer(*LAYERS["GatPoly"]), "poly")
        cont = l2n.make_layer(self.layout.layer(*LAYERS["Cont"]), "cont")
        m1 = l2n.make_layer(self.layout.layer(*LAYERS["Metal1"]), "m1")
        lbl = l2n.make_text_layer(self.layout.layer(*LAYERS["Metal1.text"]), "lbl")
        sd = act - poly
        l2n.register(sd, "sd")
        for a, b in ((poly, cont), (sd, cont), (cont, m1), (m1, lbl)):
            l2n.connect(a, b)
        for x in (poly, cont, m1, sd):
            l2n.connect(x)
        l2n.extract_netlist()
        return l2n, act, poly, sd

    def antenna(self):
        """{pin: (gate area, diffusion area)} in um2, gate = GatPoly over Activ on the pin's net."""
        l2n, act, poly, sd = self._nets()
        circ = l2n.netlist().circuit_by_name(self.name)
        out = {}
        if circ is None:
            return out
        for net in circ.each_net():
            name = net.name
            if not name:
                continue
            pr = l2n.shapes_of_net(net, poly, True)
            gate = (pr & act).area() * DBU * DBU
            diff = l2n.shapes_of_net(net, sd, True).area() * DBU * DBU
            out[name] = (gate, diff)
        return out


def _rail_use(name):
    """USE of a power pin: POWER for VDD and the pin tied to it (VNW), GROUND for VSS and VPW."""
    r = tech.row()["rails"]
    name = tech.body_ties().get(name, name)
    if name == r["vdd"]:
        return "POWER"
    if name == r["vss"]:
        return "GROUND"
    return None


def body_pins(name):
    """The cell's body pins (its schematic's VNW / VPW)."""
    try:
        return cdl.body_pins(name)
    except cdl.CdlError as e:
        raise ToolError(str(e)) from None


def macro(name, gds_dir=GDS_DIR):
    """LEF text of one MACRO."""
    meta = tech.cell(name)
    kind = meta.get("kind")
    if kind not in CLASS:
        raise ToolError(f"cell '{name}': kind '{kind}' is not one of {sorted(CLASS)}")
    v = CellView(name, Path(gds_dir) / f"{name}.gds")
    b = v.boundary()
    if b.left != 0 or b.bottom != 0:
        raise ToolError(f"cell '{name}': prBoundary must start at the origin, not {b}")
    site = tech.site()
    W, H = b.width() * DBU, b.height() * DBU
    nsites = W / site["width"]
    if abs(nsites - round(nsites)) > 1e-6 or abs(H - site["height"]) > 1e-6:
        raise ToolError(f"cell '{name}': boundary {W:.3f} x {H:.3f} is not on the "
                        f"{site['width']} x {site['height']} site")
    pins = v.pin_regions()
    declared = meta.get("pins") or {}
    rails = {tech.row()["rails"]["vdd"], tech.row()["rails"]["vss"]}
    want = set(declared) | rails
    if set(pins) != want:
        raise ToolError(f"cell '{name}': labelled pins {sorted(pins)} differ from cell.yaml pins "
                        f"plus rails {sorted(want)}")
    ant = v.antenna() if kind in SIGNAL_KINDS else {}
    clock = meta.get("clock") if kind == "seq" else None
    if kind == "seq" and clock not in declared:
        raise ToolError(f"cell '{name}': a seq cell names its clock pin in cell.yaml "
                        f"(clock: {clock!r} is not one of its pins {sorted(declared)})")
    body = body_pins(name)
    clash = set(body) & set(pins)
    if clash:
        raise ToolError(f"cell '{name}': body pin(s) {sorted(clash)} are labelled on Metal1")
    L = [f"MACRO {name}",
         f"  CLASS {macro_class(meta)} ;",
         "  ORIGIN 0.000 0.000 ;",
         f"  FOREIGN {name} 0.000 0.000 ;",
         f"  SIZE {f3(W)} BY {f3(H)} ;",
         "  SYMMETRY X Y ;",
         f"  SITE {site['name']} ;"]
    covered = db.Region()
    for pin in sorted(set(pins) | set(body)):
        if pin in body:
            L += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {_rail_use(pin)} ;",
                  f"  END {pin}"]
            continue
        reg = pins[pin]
        covered += reg
        use = _rail_use(pin)
        L.append(f"  PIN {pin}")
        if use:
            L += ["    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;"]
        else:
            d = str(declared[pin]).upper()
            if d not in ("INPUT", "OUTPUT", "INOUT"):
                raise ToolError(f"cell '{name}': pin {pin} direction '{declared[pin]}' is not "
                                f"input, output or inout")
            if pin == clock and d != "INPUT":
                raise ToolError(f"cell '{name}': clock pin {pin} is {d}, not INPUT")
            L += [f"    DIRECTION {d} ;", f"    USE {'CLOCK' if pin == clock else 'SIGNAL'} ;"]
            gate, diff = ant.get(pin, (0.0, 0.0))
            if d == "INPUT" and gate > 0:
                L.append(f"    ANTENNAGATEAREA {f3(gate)} ;")
            if d in ("OUTPUT", "INOUT") and diff > 0:
                L.append(f"    ANTENNADIFFAREA {f3(diff)} ;")
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        RECT {' '.join(f3(x) for x in r)} ;" for r in _rects(reg)]
        L += ["    END", f"  END {pin}"]
    obs = [("Metal1", _rects(v.region("Metal1") - covered)), ("Metal2", _rects(v.region("Metal2")))]
    if any(r for _, r in obs):
        L.append("  OBS")
        for layer, rects in obs:
            if rects:
                L.append(f"    LAYER {layer} ;")
                L += [f"      RECT {' '.join(f3(x) for x in r)} ;" for r in rects]
        L.append("  END")
    L.append(f"END {name}")
    return "\n".join(L) + "\n"


def lef(gds_dir=GDS_DIR, cells=None):
    """The library LEF text."""
    site = tech.site()
    sym = site.get("symmetry", "")
    head = [f"# {tech.row()['library']}: generated by lurdet.layout.lef from the cells' GDS "
            f"and tech/row.yaml; do not edit",
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            "UNITS",
            "  DATABASE MICRONS 1000 ;",
            "END UNITS",
            "",
            f"SITE {site['name']}",
            "  CLASS CORE ;"]
    if sym:
        head.append(f"  SYMMETRY {sym} ;")
    head += [f"  SIZE {f3(site['width'])} BY {f3(site['height'])} ;", f"END {site['name']}", "", ""]
    body = [macro(c, gds_dir) for c in sorted(cells or tech.cells())]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


# ---- reading a LEF back (only what this module writes) ------------------------------------

def parse(text):
    """{macro: {'size': (w, h), 'class': str, 'pins': {pin: [(layer, rect)]},
    'use': {pin: USE}, 'obs': [(layer, rect)]}} from LEF text."""
    macros = {}
    cur = pin = None
    layer = None
    in_obs = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.rstrip(";").split()
        key = tok[0]
        if key == "MACRO":
            cur = {"size": None, "class": None, "pins": {}, "use": {}, "obs": []}
            macros[tok[1]] = cur
            pin, in_obs, layer = None, False, None
        elif cur is None:
            continue
        elif key == "SIZE" and pin is None:
            cur["size"] = (float(tok[1]), float(tok[3]))
        elif key == "CLASS":
            cur["class"] = " ".join(tok[1:])
        elif key == "PIN":
            pin = tok[1]
            cur["pins"][pin] = []
        elif key == "USE" and pin is not None:
            cur["use"][pin] = tok[1]
        elif key == "OBS":
            in_obs, pin = True, None
        elif key == "LAYER":
            layer = tok[1]
        elif key == "RECT":
            try:
                r = tuple(float(x) for x in tok[1:5])
            except ValueError:
                raise ToolError(f"LEF line {n}: bad RECT '{raw.strip()}'")
            if len(r) != 4:
                raise ToolError(f"LEF line {n}: bad RECT '{raw.strip()}'")
            if in_obs:
                cur["obs"].append((layer, r))
            elif pin is not None:
                cur["pins"][pin].append((layer, r))
            else:
                raise ToolError(f"LEF line {n}: RECT outside a PIN or OBS")
        elif key == "END" and len(tok) == 2:
            if tok[1] == pin:
                pin, layer = None, None
            elif tok[1] in macros and macros[tok[1]] is cur:
                cur, pin, in_obs = None, None, False
        elif key == "END" and len(tok) == 1 and in_obs:
            in_obs = False
    return macros


def _box(r):
    return db.Box(*(int(round(x / DBU)) for x in r))


def check(lef_path, gds_dir=GDS_DIR):
    """Problems of a LEF against the cells' GDS (empty list: consistent)."""
    problems = []
    macros = parse(Path(lef_path).read_text())
    for name, m in sorted(macros.items()):
        try:
            v = CellView(name, Path(gds_dir) / f"{name}.gds")
            pins = v.pin_regions()
            b = v.boundary()
        except ToolError as e:
            problems.append(str(e))
            continue
        size = (round(b.width() * DBU, 3), round(b.height() * DBU, 3))
        if m["size"] is None or tuple(round(x, 3) for x in m["size"]) != size:
            problems.append(f"{name}: SIZE {m['size']} is not the prBoundary {size}")
        try:
            body = body_pins(name)
        except ToolError as e:
            problems.append(str(e))
            continue
        if set(m["pins"]) != set(pins) | set(body):
            problems.append(f"{name}: LEF pins {sorted(m['pins'])} are not the layout's "
                            f"{sorted(pins)} plus the schematic's body pins {body}")
        m1 = v.region("Metal1").merged()
        for pin, rects in sorted(m["pins"].items()):
            if pin in body:
                if rects:
                    problems.append(f"{name}.{pin}: a body pin has no RECT (its well is no "
                                    f"layer of the tech LEF)")
                if m["use"].get(pin) != _rail_use(pin):
                    problems.append(f"{name}.{pin}: USE {m['use'].get(pin)}, not "
                                    f"{_rail_use(pin)}")
                continue
            if not rects:
                problems.append(f"{name}.{pin}: no RECT")
            for layer, r in rects:
                box = db.Region(_box(r))
                if layer != "Metal1":
                    problems.append(f"{name}.{pin}: RECT on {layer}, pins are on Metal1 only")
                    continue
                shape = pins.get(pin, db.Region())
                if not (box - shape).is_empty():
                    problems.append(f"{name}.{pin}: RECT {r} is not covered by the pin's "
                                    f"Metal1.pin shapes")
                elif not (box - m1).is_empty():
                    problems.append(f"{name}.{pin}: RECT {r} is not covered by Metal1")
        for layer, r in m["obs"]:
            if layer not in LAYERS:
                problems.append(f"{name}: OBS on unknown layer {layer}")
                continue
            if not (db.Region(_box(r)) - v.region(layer).merged()).is_empty():
                problems.append(f"{name}: OBS {layer} RECT {r} is not covered by {layer}")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("out", nargs="?", help="LEF to write")
    ap.add_argument("--check", metavar="LEF", help="check a LEF against the GDS instead")
    ap.add_argument("--gds-dir", default=str(GDS_DIR))
    a = ap.parse_args(argv)
    try:
        if a.check:
            if not Path(a.check).exists():
                raise ToolError(f"no LEF at {a.check}")
            problems = check(a.check, a.gds_dir)
            for p in problems:
                print(f"LEF check: {p}", file=sys.stderr)
            print(f"LEF check of {a.check}: {'OK' if not problems else f'{len(problems)} problem(s)'}")
            return 1 if problems else 0
        if not a.out:
            ap.error("give OUT.lef or --check LEF")
        text = lef(a.gds_dir)
        out = Path(a.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(out)
    except (ToolError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
