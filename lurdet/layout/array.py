"""Cells placed in rows, as a placer places them, for DRC in context: a cell between two taps, the
abutment layouts and the random block (lurdet.abutment), and the placements read back from a GDS.

A row is a list of (cell, mirrored) entries abutted from x = 0; an unflipped row holds its cells
R0 (MY when mirrored), a flipped row MX (R180 when mirrored), so that a flipped row above an
unflipped one shares its VDD rail and an unflipped row above a flipped one its VSS rail."""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import tech

DBU = 0.001
BOUNDARY = (189, 0)   # prBoundary: a cell's outline
ORIENT = {(False, False): "R0", (False, True): "MY", (True, False): "MX", (True, True): "R180"}
FLIP = {o: fm for fm, o in ORIENT.items()}          # orientation -> (flipped, mirrored)
_TRANS = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0, "R180": db.Trans.R180}
_CODE = {t.rot: o for o, t in _TRANS.items()}  # klayout's angle/mirror code -> orientation


def height():
    return int(round(tech.site()["height"] / DBU))


@dataclass(frozen=True)
class Inst:
    """One placed cell: its outline [x, x + w] x [y, y + h] in dbu and its orientation."""
    cell: str
    x: int
    y: int
    w: int
    h: int
    orient: str

    @property
    def flipped(self):
        return FLIP[self.orient][0]

    @property
    def mirrored(self):
        return FLIP[self.orient][1]

    def rail(self, edge):
        """The rail on the layout's 'top' or 'bottom' edge of this instance."""
        top_is_vdd = not self.flipped
        return "VDD" if (edge == "top") == top_is_vdd else "VSS"

    def native(self, side, edge):
        """(native side 'L'/'R', rail) of the cell's corner at the layout's `side` ('left' or
        'right') and `edge` ('top' or 'bottom')."""
        s = "L" if side == "left" else "R"
        if self.mirrored:
            s = "R" if s == "L" else "L"
        return s, self.rail(edge)

    def label(self):
        return f"{self.cell} {self.orient} at ({self.x * DBU:.2f}, {self.y * DBU:.2f})"


def cell_widths(names, gds_dir):
    """{cell: width in dbu} from each cell's prBoundary."""
    out = {}
    for n in names:
        lay = _read(Path(gds_dir) / f"{n}.gds", n)
        out[n] = lay.cell(n).bbox_per_layer(lay.layer(*BOUNDARY)).width()
    return out


def _read(path, name):
    if not Path(path).exists():
        raise FileNotFoundError(f"no layout {path} for cell '{name}' (run `make gds`)")
    lay = db.Layout()
    lay.read(str(path))
    if lay.cell(name) is None:
        raise ValueError(f"{path} holds no cell named '{name}'")
    return lay


def place(rows, widths, y0=0, first_flipped=False):
    """Instances of rows stacked from y0 (dbu) up, abutted, flipped alternately (the first row
    flipped if first_flipped).  rows: lists of (cell, mirrored)."""
    H = height()
    out = []
    for i, r in enumerate(rows):
        flipped = first_flipped ^ (i % 2 == 1)
        x = 0
        for name, mirrored in r:
            w = widths[name]
            out.append(Inst(name, x, y0 + i * H, w, H, ORIENT[(flipped, bool(mirrored))]))
            x += w
    return out


def stack(blocks, widths, gap_rows=1):
    """Blocks of rows (each (first_flipped, rows)) stacked bottom up, `gap_rows` empty row
    heights apart, so that no two blocks touch."""
    out, y = [], 0
    for first_flipped, rows in blocks:
        out += place(rows, widths, y, first_flipped)
        y += (len(rows) + gap_rows) * height()
    return out


def write(insts, gds_dir, out, top):
    """The instances as one GDS (cells copied from gds_dir/<cell>.gds) under top cell `top`."""
    lay = db.Layout()
    lay.dbu = DBU
    cells = {}
    for name in sorted({i.cell for i in insts}):
        src = _read(Path(gds_dir) / f"{name}.gds", name)
        c = lay.create_cell(name)
        c.copy_tree(src.cell(name))
        cells[name] = c
    t = lay.create_cell(top)
    for i in insts:
        dx = i.w if i.mirrored else 0
        dy = i.h if i.flipped else 0
        t.insert(db.CellInstArray(cells[i.cell].cell_index(),
                                  db.Trans(_TRANS[i.orient], i.x + dx, i.y + dy)))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    lay.write(str(out))
    return out


def read_back(gds, top):
    """The instances of `top` in a GDS as written (a check on the layout itself, not on the
    plan that made it)."""
    lay = db.Layout()
    lay.read(str(gds))
    t = lay.cell(top)
    if t is None:
        raise ValueError(f"{gds} holds no cell named '{top}'")
    bi = lay.layer(*BOUNDARY)
    out = []
    for inst in t.each_inst():
        if inst.is_regular_array():
            raise ValueError(f"{gds}: arrayed instance of {inst.cell.name}")
        tr = inst.trans
        orient = _CODE.get(tr.rot)
        if orient is None:
            raise ValueError(f"{gds}: {inst.cell.name} placed {tr}, not R0/MY/MX/R180")
        b = inst.cell.bbox_per_layer(bi).transformed(tr)
        out.append(Inst(inst.cell.name, b.left, b.bottom, b.width(), b.height(), orient))
    return sorted(out, key=lambda i: (i.y, i.x))


def assemble(rows, gds_dir, out, top="array"):
    """rows: lists of cell names, bottom row first; odd rows are flipped (MX) so that each pair
    of rows shares a rail, as the placer lays them.  A name ending in ':MY' is mirrored about
    its vertical axis (the placer's FN / FS orientations)."""
    parsed = [[(e.split(":")[0], e.endswith(":MY")) for e in r] for r in rows]
    widths = cell_widths({c for r in parsed for c, _ in r}, gds_dir)
    return write(place(parsed, widths), gds_dir, out, top)
