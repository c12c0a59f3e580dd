"""One kit DRC run for many small layouts.  Each case (a GDS and its top cell: a cell between two
taps, a damaged copy that must fail, a small abutment layout) is placed in its own region of one
layout, the regions further apart than any check of the kit deck can see; each case's verdict is
then made of the markers inside its region, and a marker outside every region is an error.

Why GAP_UM is enough.  The sign-off (run_drc.py --no_density, extra rules on) runs the kit's
main deck (its feol, beol, forbidden, geometry and pin tables) and its maximal deck.  The largest
distance any of their checks measures between two shapes is LBE.d, 150 um (LBE to the inner edge
of EdgeSeal; then LBE.c 100 um, Padb.b 70 um, LBE.e 50 um in the maximal deck); on the layers
the cells draw it is the latch-up pair LU.a / LU.b, 20 um (P+/N+ Activ to a tie: the tie grown
by 20 um, in 0.5 um steps for LU.b, within the NWell in 0.1 um steps for LU.a).  Nothing is
grown further (the other sizings are openings, shrink then grow, which reach no other shape),
and the well-net checks (NW.b, NW.b1, NBL.d) compare shapes closer than 2.2 um.  Larger numbers
of the deck are no distance between shapes: areas (LBE.b1, MIM.gR), emitter counts per chip
(npn13G2.bR, L.cR, V.cR), the size of one polygon (LBE.b 1500 um, GFil.i 400 um, Pad.a1 150 um,
the slit widths).  So regions GAP_UM = 200 um apart (more than REACH_UM = 150 um along x or y,
hence in any direction) share no check; build() refuses a gap not above REACH_UM, and checks the
distance of every pair of regions again on the written GDS (check()).

What the gap cannot separate, and why it does not matter here:
- rules per chip (emitter counts, total MIM area, pad and seal ring rules) count or mark the
  whole layout: build() refuses a case that draws one of their layers (CHIP_SCOPE_LAYERS, none
  of which a cell draws), and any marker of such a rule (the whole extent) would fall outside
  every region, an error;
- the kit deck switches tiling on for a layout of more than 1 mm2 (en_tiles): build() keeps
  the merged layout below it, as every small layout alone is;
- the substrate (the layout's extent less NWell) is one shape across the gaps, so the
  substrate ties of all regions are one net: the checks that compare nets (NW.b, NW.b1, NBL.d)
  still only compare shapes closer than 2.2 um, inside one region.

Cells of the same name are shared between regions when they draw the same shapes (the library's
cells); a damaged copy under a library cell's name (a cell with its Metal1 moved, the fill with
its pSD removed) becomes a cell of its own, `<name>__<case>`."""
from dataclasses import dataclass, field
from collections import Counter
from pathlib import Path

import klayout.db as db

from .layout.array import DBU

REACH_UM = 150.0          # LBE.d: the largest distance between two shapes any check measures
GAP_UM = 200.0            # regions at least this far apart along x or y
CHIP_AREA_MAX_UM2 = 1e6   # ihp-sg13g2.drc: en_tiles = chip_area > 1_000_000 um2
CHIP_SCOPE_LAYERS = {     # layers of the rules per chip (layers_def.drc)
    "Passiv": (9, 0), "TRANS": (26, 0), "EmWind": (33, 0), "MIM": (36, 0),
    "EdgeSeal": (39, 0), "dfpad": (41, 0), "EmWiHV": (156, 0), "LBE": (157, 0)}
# numbers of the kit deck above REACH_UM that are no distance between two shapes (what each is);
# kit_numbers_above() lists every number of the deck above a limit, and the gate holds that list
# to this one, so that a kit with a longer reach fails instead of being trusted
NOT_A_DISTANCE = {
    "LBE_b": "LBE.b: the largest LBE polygon (its bounding box)",
    "LBE_b1": "LBE.b1: an area (um2)",
    "GFil_i": "GFil.i: the largest GatPoly:nofill polygon (its bounding box)",
    "Mim_g": "MIM.g: an area per MIM device (um2)",
    "Mim_gR": "MIM.gR: the total MIM area per chip (um2)",
    "npn13G2_bR": "npn13G2.bR: emitters per chip (a count)",
    "npn13G2L_cR": "npn13G2L.cR: emitters per chip (a count)",
    "npn13G2V_cR": "npn13G2V.cR: emitters per chip (a count)",
    "MFil_g": "not used by any rule deck",
    "AFil_g_w": "a density window (density.drc, not run: --no_density)",
    "MFil_h_w": "a density window (density.drc, not run: --no_density)",
    "Ant_a": "an antenna ratio (antenna.drc, not run without --antenna)",
    "Ant_b": "an antenna ratio (antenna.drc, not run without --antenna)",
    "Ant_e": "an antenna ratio (antenna.drc, not run without --antenna)",
    "Ant_f": "an antenna ratio (antenna.drc, not run without --antenna)",
}
PREFIX = "region__"       # the merged layout's cell for case X is region__X


def kit_numbers_above(limit_um):
    """{name: value} of every number above limit_um in the kit deck: the rule values of its
    table (rule_decks/sg13g2_tech_default.json) and the lengths written in its maximal deck
    (rule_decks/sg13g2_maximal.drc, `<n>.um`, areas `um2` left out), the latter as
    'sg13g2_maximal.drc:<line>'."""
    import json
    import re
    from .kit import kit
    decks = kit().drc_script.parent / "rule_decks"
    rules = json.loads((decks / "sg13g2_tech_default.json").read_text())["drc_rules"]
    out = {k: v for k, v in rules.items() if isinstance(v, (int, float)) and v > limit_um}
    text = (decks / "sg13g2_maximal.drc").read_text().splitlines()
    for i, line in enumerate(text, 1):
        for m in re.finditer(r"(?<![\w.])([0-9]+(?:\.[0-9]+)?)\.um(?!2)\b", line):
            if float(m.group(1)) > limit_um:
                out[f"sg13g2_maximal.drc:{i}"] = float(m.group(1))
    return out


class MergeError(ValueError):
    """A merged layout that cannot give each case its own verdict."""


@dataclass
class Region:
    name: str
    box: tuple            # (x1, y1, x2, y2) um in the merged layout
    offset: tuple         # (dx, dy) um: the case's origin in the merged layout


@dataclass
class Merged:
    gds: Path
    top: str
    regions: dict         # name -> Region, in placement order (left to right)
    source: dict = field(default_factory=dict)   # merged cell name -> the case's own cell name


def _signature(layout, cell):
    """What a cell draws (every layer, its subcells flattened, each shape as drawn, and its
    texts)."""
    out = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        reg = db.Region(cell.begin_shapes_rec(li))
        texts = sorted(str(t) for t in db.Texts(cell.begin_shapes_rec(li)).each())
        if not reg.is_empty() or texts:
            out.append((info.layer, info.datatype, tuple(sorted(str(p) for p in reg.each())),
                        tuple(texts)))
    return tuple(sorted(out))


class _Builder:
    def __init__(self):
        self.lay = db.Layout()
        self.lay.dbu = DBU
        self.sig = {}          # merged cell name -> signature
        self.source = {}

    def copy(self, src, cell, case, name=None, memo=None):
        """The merged layout's cell for `cell` of layout `src` (its subcells first); a cell of
        the same name already there with the same shapes (a library cell) is reused, one with
        other shapes gets a name of its own (<name>__<case>)."""
        memo = {} if memo is None else memo
        if cell.cell_index() in memo:
            return memo[cell.cell_index()]
        kids = {}
        for inst in cell.each_inst():
            if inst.cell_index not in kids:
                kids[inst.cell_index] = self.copy(src, src.cell(inst.cell_index), case, None, memo)
        want = name or cell.name
        sig = None
        if name is None:
            sig = _signature(src, cell)
            have = self.lay.cell(want)
            if have is not None and self.sig.get(want) == sig:
                memo[cell.cell_index()] = have.cell_index()
                return have.cell_index()
            if have is not None:
                want = f"{cell.name}__{case}"
        if self.lay.cell(want) is not None:
            raise MergeError(f"case {case}: a cell named {want} is there already")
        t = self.lay.create_cell(want)
        self.sig[want] = sig
        self.source[want] = cell.name
        for li in src.layer_indexes():
            shapes = cell.shapes(li)
            if not shapes.is_empty():
                t.shapes(self.lay.layer(src.get_info(li))).insert(shapes)
        for inst in cell.each_inst():
            ca = inst.cell_inst.dup()
            ca.cell_index = kids[inst.cell_index]
            t.insert(ca)
        memo[cell.cell_index()] = t.cell_index()
        return t.cell_index()


def build(cases, out, top="drc_merged", gap_um=GAP_UM):
    """Write the cases ({name: (gds, top cell)}, placed left to right in that order, bottoms
    aligned, gap_um apart) as one layout `out` with top cell `top`; returns a Merged with every
    region read back from the written file (check())."""
    if not gap_um > REACH_UM:
        raise MergeError(f"regions {gap_um} um apart: not more than the reach of the kit deck "
                         f"({REACH_UM} um, LBE.d); checks could see from one case into another")
    if not cases:
        raise MergeError("no case to merge")
    b = _Builder()
    t = b.lay.create_cell(top)
    gap = int(round(gap_um / DBU))
    x = 0
    for name, (gds, cell) in cases.items():
        src = db.Layout()
        src.read(str(gds))
        sc = src.cell(cell)
        if sc is None:
            raise MergeError(f"{gds} holds no cell '{cell}'")
        for lname, (ln, dt) in CHIP_SCOPE_LAYERS.items():
            li = src.find_layer(ln, dt)
            if li is not None and not sc.bbox_per_layer(li).empty():
                raise MergeError(f"case {name} draws {lname} ({ln}/{dt}), a layer of a rule per "
                                 f"chip that no gap separates")
        box = sc.bbox()
        if box.empty():
            raise MergeError(f"case {name}: cell {cell} is empty")
        ci = b.copy(src, sc, name, PREFIX + name)
        b.source[PREFIX + name] = cell
        dx, dy = x - box.left, -box.bottom
        dx += (-dx) % 10          # on a 10 nm grid (the kit's grid is 5 nm)
        dy += (-dy) % 10
        t.insert(db.CellInstArray(ci, db.Trans(dx, dy)))
        x = dx + box.right + gap
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    b.lay.write(str(out))
    return Merged(Path(out), top, check(out, top, gap_um), dict(b.source))


def check(gds, top, gap_um=GAP_UM):
    """The regions of a merged layout as written: each instance of the top cell is one region
    (cell region__<name>, placed once, unrotated); nothing else in the top cell; every two
    regions at least gap_um apart along x or y (gap_um above REACH_UM); the layout below
    CHIP_AREA_MAX_UM2.  Returns {name: Region} left to right; raises MergeError otherwise."""
    if not gap_um > REACH_UM:
        raise MergeError(f"a gap of {gap_um} um is not more than the deck's reach {REACH_UM} um")
    lay = db.Layout()
    lay.read(str(gds))
    t = lay.cell(top)
    if t is None:
        raise MergeError(f"{gds} holds no cell '{top}'")
    for li in lay.layer_indexes():
        if not t.shapes(li).is_empty():
            raise MergeError(f"{gds}: shapes in the top cell {top}, outside every region")
    regs = []
    for inst in t.each_inst():
        name = inst.cell.name
        tr = inst.cell_inst
        if not name.startswith(PREFIX) or tr.is_regular_array() or tr.trans.rot != 0 \
                or tr.is_complex():
            raise MergeError(f"{gds}: {name} placed {tr}, not a region (one {PREFIX}<case> "
                             f"placed unrotated)")
        b = inst.bbox()
        d = tr.trans.disp
        regs.append(Region(name[len(PREFIX):],
                           (b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU),
                           (d.x * DBU, d.y * DBU)))
    names = [r.name for r in regs]
    if len(set(names)) != len(names):
        twice = sorted({n for n in names if names.count(n) > 1})
        raise MergeError(f"{gds}: a case placed twice: {twice}")
    if not regs:
        raise MergeError(f"{gds}: no region")
    gap = int(round(gap_um / DBU))
    for i, a in enumerate(regs):
        for c in regs[i + 1:]:
            (ax1, ay1, ax2, ay2), (cx1, cy1, cx2, cy2) = (
                [int(round(v / DBU)) for v in r.box] for r in (a, c))
            dx = max(0, cx1 - ax2, ax1 - cx2)
            dy = max(0, cy1 - ay2, ay1 - cy2)
            if max(dx, dy) < gap:
                raise MergeError(f"{gds}: regions {a.name} and {c.name} {max(dx, dy) * DBU:.2f} "
                                 f"um apart, less than {gap_um} um")
    area = t.dbbox().area()
    if area >= CHIP_AREA_MAX_UM2:
        raise MergeError(f"{gds}: {area:.0f} um2, not below {CHIP_AREA_MAX_UM2:.0f} um2 (the "
                         f"kit deck would tile it)")
    regs.sort(key=lambda r: (r.box[0], r.box[1]))
    return {r.name: r for r in regs}


# ---- verdicts --------------------------------------------------------------------------------

@dataclass
class RegionResult:
    """One case's verdict in a merged run: the markers inside its region, boxes in the case's
    own coordinates, each with the case's cell it was reported in."""
    name: str
    markers: list         # (rule, cell, (x1, y1, x2, y2) um)
    run_dir: Path = None
    wall: float = 0.0

    @property
    def by_rule(self):
        return dict(Counter(rule for rule, _, _ in self.markers))

    @property
    def count(self):
        return len(self.markers)

    @property
    def clean(self):
        return not self.markers

    def summary(self):
        if self.clean:
            return "DRC clean"
        rules = ", ".join(f"{k}:{v}" for k, v in sorted(self.by_rule.items()))
        return f"DRC {self.count} error(s): {rules}"


def _placements(lay, top):
    """{cell index: [ICplxTrans (dbu) from the cell to the top, one per placement]}."""
    out = {top.cell_index(): [db.ICplxTrans()]}
    for ci in lay.each_cell_top_down():      # every parent before its children
        for t_parent in out.get(ci, []):
            for inst in lay.cell(ci).each_inst():
                for tr in inst.cell_inst.each_cplx_trans():
                    out.setdefault(inst.cell_index, []).append(t_parent * tr)
    return out


def _to_top(tr, box, dbu):
    """A marker box (um, in its cell) at one placement `tr` (dbu): its box (um) in the top."""
    b = db.DBox(*box).transformed(db.DCplxTrans(tr.mag, tr.angle, tr.is_mirror(),
                                                tr.disp.x * dbu, tr.disp.y * dbu))
    return b


def split(run_dir, merged, markers):
    """({name: RegionResult}, [markers outside every region]) of a merged run: every marker
    (rule, cell, box) of `markers` (lurdet.verify.drc.markers of the run) taken to the merged
    layout's top at each placement of its cell; a placement inside a region (box within the
    region's bounding box) counts for that case, one outside every region (or without a box,
    or in a cell not in the layout) is returned apart."""
    lay = db.Layout()
    lay.read(str(merged.gds))
    top = lay.cell(merged.top)
    place = _placements(lay, top)
    per = {n: [] for n in merged.regions}
    outside = []
    for rule, cell, box in markers:
        c = lay.cell(cell)
        if c is None and ":" in cell:            # a variant of the deck's deep mode: name:variant
            c = lay.cell(cell.rsplit(":", 1)[0])
        if c is None or box is None or c.cell_index() not in place:
            outside.append((rule, cell, box))
            continue
        src = merged.source.get(c.name, c.name)
        for tr in place[c.cell_index()]:
            b = _to_top(tr, box, lay.dbu)
            hit = [r for r in merged.regions.values()
                   if r.box[0] <= b.left + 1e-6 and b.right <= r.box[2] + 1e-6
                   and r.box[1] <= b.bottom + 1e-6 and b.top <= r.box[3] + 1e-6]
            if len(hit) != 1:
                outside.append((rule, cell, (b.left, b.bottom, b.right, b.top)))
                continue
            r = hit[0]
            dx, dy = r.offset
            per[r.name].append((rule, src, (round(b.left - dx, 4), round(b.bottom - dy, 4),
                                            round(b.right - dx, 4), round(b.top - dy, 4))))
    res = {n: RegionResult(n, m, Path(run_dir)) for n, m in per.items()}
    return res, outside


def verdicts(result, merged, markers):
    """Each case's RegionResult of a merged DRC run (a lurdet.verify.drc DrcResult); a marker
    outside every region raises MergeError (never ignored), as does a marker count that is not
    the run's."""
    res, outside = split(result.run_dir, merged, markers)
    if outside:
        raise MergeError(f"{len(outside)} DRC marker(s) outside every region of {merged.gds}: "
                         + "; ".join(f"{r} in {c} at {b}" for r, c, b in outside[:10]))
    if len(markers) != result.count:
        raise MergeError(f"{len(markers)} markers read, the run counted {result.count}")
    return res
