"""Spacing of sensitive node pairs of the double-edge flops, measured from the layout.

A particle strike deposits charge along its track; every source/drain junction within the
track's reach collects some.  Two storage nodes whose junctions lie close together can both be
upset by one strike (a multiple-node upset), so the least distance between the junctions of
each pair of sensitive nodes is the layout's figure of merit.  This module measures it on the
cell's GDS, not on the schematic:

1. Layers and derivations as the kit's LVS deck makes them (libs.tech/klayout/tech/lvs/
   rule_decks/general_derivations.lvs): nactiv = Activ - (pSD + nSD block), pactiv = Activ & pSD,
   gates = GatPoly & Activ; N+ source/drain = nactiv outside NWell, touching an nMOS gate, less
   the gates; P+ source/drain = pactiv inside NWell, touching a pMOS gate, less the gates (taps
   are not source/drain and are left out).
2. Connectivity (klayout.db.LayoutToNetlist): N+/P+ source/drain - Cont - Metal1 - Via1 -
   Metal2, GatPoly - Cont.  Each text on Metal1 (8/0: the internal nodes' schematic names) and
   on Metal1.text (8/25: the pins) names the net of the Metal1 under it.
3. The charge-collecting junctions of a node are the N+ and P+ source/drain pieces of its net
   (after merging); a node on the VDD or VSS net, or without any junction, is an error.
4. For each pair, the least edge-to-edge (Euclidean) distance between any junction of one node
   and any junction of the other, computed exactly on the integer database units (segment to
   segment), with the kinds (N+/P+) of the closest two pieces.

The pairs: every pair of state-holding or clock nets (cell.yaml `storage:`, the CLK levels in
which each node holds the state, which lurdet.radiation.holding checks against the extraction;
until a cell has that map, the keys of its `nodes:` table; and the clock pin with every net the
switch-level walk finds constant at different values in the two CLK levels, CKB) and each storage
node with its complement where the cell has one (COMPLEMENTS below, or a `complements:` list of
pairs in cell.yaml): hvdetffs_1 n1/n2 and n3/n4 (each Schmitt stage's input and output), nq/nqb
(the output inverter); hvdetffk_1 N21/N22 and N23/N24 (I21, I22), N25/Q (I23); hvdetffr_1
LA/LAB, LB/LBB (each latch's NAND), QB/Q (the output inverter).

Cross-checked by hand (tests/test_spacing.py holds each):
- hvdetffk_1 N22/N23 = 0.210 um, N+/N+, its closest pair: the recipe (cells/hvdetffk_1/
  hvdetffk_1.py) places the pass devices' second Activ MNPO (MN23 + MN24: N22 | CKB | N25 | CLK |
  N24) at right(MNPI) + Act.b from the first, MNPI (MN21 + MN22: N21 | CLK | D | CKB | N23); N23
  is MNPI's last column (x 5.16-5.50 um), N22 MNPO's first (x 5.71-6.05 um), both full columns
  to their Activ's edge: 5.71 - 5.50 = 0.21 um = Act.b (tech/rules.yaml).
- two sides of one device are its gate length apart: hvdetffs_1 n2/nq = 0.450 um (MN2, l 0.45),
  n4/nq = 0.400 um (MP2, l 0.40), as the hand schematic gives them.
- every distance agrees to the dbu with KLayout's own Euclidean separation check
  (Region.separation_check) of the same junctions, and every node's junction kinds (N+, P+)
  with the source/drain terminals of the hand schematic.

`python -m lurdet.radiation.spacing [CELL ...]` (default: the seq cells of tech/cells.txt)
prints the table and writes build/reports/spacing.json.
"""
import argparse
import itertools
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from lurdet import REPO, tech
from lurdet.layout.layers import LAYERS

NSD_BLOCK = (7, 21)        # the kit LVS deck's nsd_block (not drawn by this library's cells)
REPORT = REPO / "build" / "reports" / "spacing.json"

# each storage node's complement, where the cell has one (a cell.yaml `complements:` list wins)
COMPLEMENTS = {
    "hvdetffs_1": [("n1", "n2"), ("n3", "n4"), ("nq", "nqb")],
    "hvdetffk_1": [("N21", "N22"), ("N23", "N24"), ("N25", "Q")],
    "hvdetffr_1": [("LA", "LAB"), ("LB", "LBB"), ("QB", "Q")],
}


class SpacingError(Exception):
    """Bad input: unknown cell, missing or unreadable GDS, a node not found in the layout."""


def cell_info(cell):
    try:
        return tech.cell(cell)
    except KeyError:
        raise SpacingError(f"unknown cell '{cell}' (no cells/{cell}/cell.yaml)") from None


def clock_nets(cell):
    """The cell's clock nets: its clock pin and every net that the switch-level walk of
    lurdet.radiation.holding finds constant in each CLK level, at different values (CKB), on
    its extraction."""
    from . import holding, qcrit
    from ..simgate import netlist as nl
    y = cell_info(cell)
    if y.get("kind") != "seq":
        return []
    f = qcrit.flop(cell)
    devs = nl.devices(Path(f.netlist).read_text(errors="replace"), f.name)
    const = {}
    for lvl in ("high", "low"):
        term = {"VDD": 1, "VSS": 0, f.clock: qcrit.LEVELS[lvl]}
        term.update({p: 1 if r == "VDD" else 0 for p, r in f.rails.items()})
        term.update(f.ties)
        const[lvl] = holding.structure(devs, term, inputs_x=[f.data])[0]
    derived = sorted(n for n in const["high"] if n in const["low"]
                     and const["high"][n] != const["low"][n])
    return [f.clock] + derived


def sensitive_nets(cell):
    """Every state-holding net (the storage map) and every clock net of the cell."""
    st = storage_nodes(cell)
    return st + [n for n in clock_nets(cell) if n not in st]


def storage_nodes(cell):
    """The cell's storage nodes: the keys of cell.yaml `storage:` when present, else of
    `nodes:`."""
    y = cell_info(cell)
    nodes = y.get("storage") or y.get("nodes")
    if not nodes:
        raise SpacingError(f"cell '{cell}' lists no storage nodes (cell.yaml has neither "
                           f"'storage:' nor 'nodes:')")
    return list(nodes)


def complements(cell):
    """[(node, complement)] of the cell: cell.yaml `complements:` when present, else
    COMPLEMENTS."""
    y = cell_info(cell)
    if "complements" in y:
        return [tuple(p) for p in y["complements"]]
    return list(COMPLEMENTS.get(cell, []))


def node_pairs(storage, comps=()):
    """[(a, b, why)]: every pair of storage nodes ('storage'), then each pair of `comps` with a
    storage node in it that is not among them ('complement')."""
    out = [(a, b, "storage") for a, b in itertools.combinations(storage, 2)]
    seen = {frozenset(p[:2]) for p in out}
    for a, b in comps:
        if (a in storage or b in storage) and frozenset((a, b)) not in seen:
            out.append((a, b, "complement"))
            seen.add(frozenset((a, b)))
    return out


# ---------------------------------------------------------------- extraction

def default_gds(cell):
    return REPO / "build" / "gds" / f"{cell}.gds"


def _read(gds_path, cell):
    p = Path(gds_path)
    if not p.exists():
        try:
            rel = p.resolve().relative_to(REPO)
        except ValueError:
            raise SpacingError(f"{p} is missing") from None
        raise SpacingError(f"{rel} is missing: run `make {rel}`")
    lay = db.Layout()
    try:
        lay.read(str(p))
    except RuntimeError as e:
        raise SpacingError(f"{p} is not a readable GDS: {str(e).splitlines()[0]}") from None
    tops = lay.top_cells()
    if len(tops) != 1:
        raise SpacingError(f"{p}: expected one top cell, found {len(tops)} "
                           f"({', '.join(t.name for t in tops) or 'none'})")
    if tops[0].name != cell:
        raise SpacingError(f"{p}: top cell is '{tops[0].name}', not '{cell}'")
    return lay, tops[0]


class Extraction:
    """The nets of a cell's GDS with their N+ / P+ source/drain pieces and their names."""

    def __init__(self, gds_path, cell):
        self.gds = Path(gds_path)
        self.cell = cell
        lay, top = _read(gds_path, cell)
        top.flatten(-1, True)      # one circuit: every net and every piece in the top's frame
        self.dbu = lay.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(lay, top, []))
        self.l2n = l2n

        def L(name, ld=None):
            ld = ld or LAYERS[name]
            return l2n.make_polygon_layer(lay.layer(*ld), name)

        activ, poly, cont = L("Activ"), L("GatPoly"), L("Cont")
        m1, via1, m2 = L("Metal1"), L("Via1"), L("Metal2")
        psd, nwell, nsdb = L("pSD"), L("NWell"), L("nSDblock", NSD_BLOCK)
        nactiv = activ - (psd + nsdb)
        pactiv = activ & psd
        tgate = poly & activ
        ngate, pgate = nactiv & tgate, pactiv & tgate
        nsd = (nactiv - nwell).interacting(ngate) - ngate
        psd_fet = (pactiv & nwell).interacting(pgate) - pgate
        self.layers = {"N+": nsd, "P+": psd_fet}
        for n, r in (("nsd", nsd), ("psd", psd_fet)):
            l2n.register(r, n)
        for r in (nsd, psd_fet, poly, cont, m1, via1, m2):
            l2n.connect(r)
        for r in (nsd, psd_fet, poly, m1):
            l2n.connect(r, cont)
        l2n.connect(m1, via1)
        l2n.connect(via1, m2)
        l2n.extract_netlist()
        self.metal1 = m1

        # names: every text on Metal1 (8/0) and Metal1.text (8/25), probed on Metal1, and on
        # Activ (1/0: a stack's series node, which has no Metal1), probed on its N+ / P+ piece
        self.names = {}            # name -> net cluster id
        self.unplaced = []         # texts on no Metal1 (or, on Activ, no source/drain)
        self._nets = {}
        for ld, probe in ((LAYERS["Metal1"], [m1]), (LAYERS["Metal1.text"], [m1]),
                          (LAYERS["Activ"], [nsd, psd_fet])):
            li = lay.find_layer(*ld)
            if li is None:
                continue
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    name = s.text.string
                    pt = it.trans() * s.text.trans.disp
                    net = None
                    for reg in probe:
                        net = net or l2n.probe_net(reg, db.Point(pt.x, pt.y))
                    if net is None:
                        self.unplaced.append(name)
                    else:
                        old = self.names.get(name)
                        if old is not None and old != net.cluster_id:
                            raise SpacingError(f"{self.gds}: text '{name}' names two different "
                                               f"nets")
                        self.names[name] = net.cluster_id
                        self._nets[net.cluster_id] = net
                it.next()

    def aliases(self, name):
        cid = self.names[name]
        return sorted(n for n, c in self.names.items() if c == cid)

    def junctions(self, name):
        """[(kind, Polygon)] of the named net, merged per kind."""
        if name not in self.names:
            where = (" (its text lies on no Metal1 shape)" if name in self.unplaced else
                     " (no text on Metal1 8/0 or Metal1.text 8/25 names it)")
            raise SpacingError(f"{self.cell}: node '{name}' is not in the layout {self.gds}{where}")
        rails = {tech.row()["rails"]["vdd"], tech.row()["rails"]["vss"]}
        if rails & set(self.aliases(name)) and name not in rails:
            raise SpacingError(f"{self.cell}: node '{name}' is on the rail net "
                               f"{'/'.join(sorted(rails & set(self.aliases(name))))} in {self.gds}")
        net = self._nets[self.names[name]]
        out = []
        for kind, r in self.layers.items():
            shapes = self.l2n.shapes_of_net(net, r, True).merged()
            out += [(kind, p) for p in shapes.each()]
        return out


# ---------------------------------------------------------------- distance

def _seg_point(p, a, b):
    """Squared distance from point p to segment a-b (integers in, float out)."""
    dx, dy = b.x - a.x, b.y - a.y
    L2 = dx * dx + dy * dy
    if L2 == 0:
        return (p.x - a.x) ** 2 + (p.y - a.y) ** 2
    t = ((p.x - a.x) * dx + (p.y - a.y) * dy) / L2
    t = min(1.0, max(0.0, t))
    x, y = a.x + t * dx - p.x, a.y + t * dy - p.y
    return x * x + y * y


def _edges(poly):
    return [(e.p1, e.p2) for e in poly.each_edge()]


def poly_distance(pa, pb):
    """Least Euclidean distance between two polygons, in database units (0 when they touch or
    overlap)."""
    if pa.bbox().touches(pb.bbox()) and not db.Region(pa).interacting(db.Region(pb)).is_empty():
        return 0.0
    best = math.inf
    ea, eb = _edges(pa), _edges(pb)
    for a1, a2 in ea:
        for b1, b2 in eb:
            best = min(best, _seg_point(a1, b1, b2), _seg_point(a2, b1, b2),
                       _seg_point(b1, a1, a2), _seg_point(b2, a1, a2))
    return math.sqrt(best)


def closest(ja, jb):
    """(distance in dbu, (kind_a, poly_a), (kind_b, poly_b)) of two junction lists."""
    best = None
    for ka, pa in ja:
        for kb, pb in jb:
            d = poly_distance(pa, pb)
            if best is None or d < best[0]:
                best = (d, (ka, pa), (kb, pb))
    return best


def _box_um(poly, dbu):
    b = poly.bbox()
    return [round(v * dbu, 6) for v in (b.left, b.bottom, b.right, b.top)]


# ---------------------------------------------------------------- API

def _need(ex, n):
    j = ex.junctions(n)
    if not j:
        raise SpacingError(f"{ex.cell}: node '{n}' has no source/drain junction (N+ or P+) "
                           f"in the layout {ex.gds}")
    return j


def junctions(cell, gds_path=None, nodes=None):
    """({node: [(kind, klayout Polygon in dbu)]}, Extraction) of the cell's storage nodes (or
    of `nodes`)."""
    if nodes is None:
        nodes = storage_nodes(cell)
    ex = Extraction(gds_path or default_gds(cell), cell)
    return {n: _need(ex, n) for n in nodes}, ex


def pairs(cell, gds_path=None, storage=None, comps=None):
    """Every sensitive pair of the cell with its least junction-to-junction distance:
    [dict(a, b, um, dbu, kind_a, kind_b, why, box_a, box_b)] sorted by distance (then names).
    um: the distance in um (rounded to 1e-6), dbu: in database units; kind_a / kind_b: 'N+' or
    'P+', the closest two junctions; box_a / box_b: their bounding boxes (um); why: 'storage' or
    'complement'.  storage / comps (the storage nodes, the complement pairs) default to the
    cell's cell.yaml and COMPLEMENTS; given, cell.yaml is not read (a test layout)."""
    clocks = []
    if storage is None:
        storage = storage_nodes(cell)
        clocks = [n for n in clock_nets(cell) if n not in storage]
    if comps is None:
        comps = complements(cell) if (REPO / "cells" / cell / "cell.yaml").exists() else []
    if clocks:
        # a clock net that only drives gates here (CLK: its junctions are its driver's, outside
        # the cell) collects no charge in this layout: it makes no pair
        ex0 = Extraction(gds_path or default_gds(cell), cell)
        clocks = [n for n in clocks if ex0.junctions(n)]
        storage = list(storage) + clocks
    np_ = node_pairs(storage, comps)
    want = list(dict.fromkeys(list(storage) + [n for a, b, _ in np_ for n in (a, b)]))
    J, ex = junctions(cell, gds_path, want)
    out = []
    for a, b, why in np_:
        d, (ka, pa), (kb, pb) = closest(J[a], J[b])
        if why == "storage" and (a in clocks or b in clocks):
            why = "clock"
        out.append(dict(a=a, b=b, um=round(d * ex.dbu, 6), dbu=round(d, 3), kind_a=ka, kind_b=kb,
                        why=why, box_a=_box_um(pa, ex.dbu), box_b=_box_um(pb, ex.dbu)))
    out.sort(key=lambda r: (r["um"], r["a"], r["b"]))
    return out


def node_table(cell, gds_path=None, storage=None):
    """{node: {'N+': count, 'P+': count, 'area_um2': total}} of the storage nodes."""
    J, ex = junctions(cell, gds_path, storage)
    return {n: {"N+": sum(1 for k, _ in j if k == "N+"), "P+": sum(1 for k, _ in j if k == "P+"),
                "area_um2": round(sum(p.area() for _, p in j) * ex.dbu ** 2, 4)}
            for n, j in J.items()}


def table(cell, rows):
    lines = [f"{cell}: least junction-to-junction distance of each sensitive pair",
             f"  {'a':<6} {'b':<6} {'um':>7}  {'kinds':<7} {'why':<10} closest pieces (um)"]
    for r in rows:
        lines.append(f"  {r['a']:<6} {r['b']:<6} {r['um']:7.3f}  {r['kind_a']}/{r['kind_b']:<4} "
                     f"{r['why']:<10} {r['box_a']} {r['box_b']}")
    return "\n".join(lines)


def flops():
    return [c for c in tech.cells() if tech.cell(c).get("kind") == "seq"]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m lurdet.radiation.spacing",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cells (default: the seq cells of tech/cells.txt)")
    ap.add_argument("--out", default=str(REPORT), help="JSON report (default %(default)s)")
    args = ap.parse_args(argv)
    try:
        report = {}
        for c in args.cells or flops():
            rows = pairs(c)
            report[c] = {"gds": str(default_gds(c).relative_to(REPO)),
                         "storage": storage_nodes(c), "clock": clock_nets(c),
                         "nodes": node_table(c),
                         "pairs": rows}
            print(table(c, rows))
            print()
    except SpacingError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
