"""The spacing gate (lurdet/radiation/spacing.py): the least distance between the junctions of
each pair of sensitive nodes, from the layout.  Test layouts with known distances
(tests/cases/spacing/layouts.py, written into build/run/test_spacing), one database unit either
way, damaged copies of the real flops, and every flop of tech/cells.txt.  About 1 s on one core."""
import itertools
import json
import math
import re

import klayout.db as db
import pytest

from conftest import BUILD, need
from lurdet import cdl, tech
from lurdet.radiation import spacing
from tests.cases.spacing import layouts

RUN = BUILD / "run" / "test_spacing"
ABC = ["A", "B", "C"]


def _gds(name, fn, **kw):
    RUN.mkdir(parents=True, exist_ok=True)
    return fn(RUN / f"{name}.gds", **kw)


def _by_pair(rows):
    return {(r["a"], r["b"]): r for r in rows}


def _flop_gds(cell):
    return need(BUILD / "gds" / f"{cell}.gds")[0]


# ---------------------------------------------------------------- (a) known distances

def test_known_distances_to_the_dbu():
    g = _gds("spc", layouts.known)
    rows = spacing.pairs(layouts.CELL, g, storage=ABC, comps=[])
    assert [(r["a"], r["b"]) for r in rows] == [("A", "B"), ("A", "C"), ("B", "C")]   # sorted
    p = _by_pair(rows)
    assert p["A", "B"]["dbu"] == 1230 and p["A", "B"]["um"] == 1.23
    assert (p["A", "B"]["kind_a"], p["A", "B"]["kind_b"]) == ("N+", "N+")
    assert p["A", "B"]["box_a"] == [0.0, 0.0, 0.4, 0.74]
    assert p["A", "B"]["box_b"] == [1.63, 0.1, 2.03, 0.64]
    assert p["A", "C"]["dbu"] == 2345 and (p["A", "C"]["kind_a"], p["A", "C"]["kind_b"]) == ("N+", "P+")
    assert p["B", "C"]["dbu"] == pytest.approx(math.hypot(1230, 2445), abs=1e-3)
    assert (p["B", "C"]["kind_a"], p["B", "C"]["kind_b"]) == ("N+", "P+")
    # A's second junction (P+, over Metal2) is found; B was named by a pin text (8/25)
    nodes = spacing.node_table(layouts.CELL, g, storage=ABC)
    assert {n: (v["N+"], v["P+"]) for n, v in nodes.items()} == {"A": (1, 1), "B": (1, 0), "C": (0, 1)}
    assert nodes["A"]["area_um2"] == pytest.approx(2 * 0.4 * 0.74)
    assert nodes["B"]["area_um2"] == pytest.approx(0.4 * 0.54)


def test_a_closer_diffusion_of_another_net_is_ignored():
    """X (D1's other side) lies 0.63 um from B, closer than A: not a storage node, not counted."""
    g = _gds("spc", layouts.known)
    assert spacing.pairs(layouts.CELL, g, storage=["X", "B"], comps=[])[0]["dbu"] == 630
    assert _by_pair(spacing.pairs(layouts.CELL, g, storage=ABC, comps=[]))["A", "B"]["dbu"] == 1230
    # a complement pair names a node outside the storage list: measured too, marked as such
    rows = spacing.pairs(layouts.CELL, g, storage=["A", "B"], comps=[("B", "X")])
    assert [(r["a"], r["b"], r["why"], r["dbu"]) for r in rows] == [
        ("B", "X", "complement", 630), ("A", "B", "storage", 1230)]


# ---------------------------------------------------------------- (b) one dbu either way

@pytest.mark.parametrize("shift", [-1, 0, 1])
def test_one_dbu_closer_is_one_dbu_closer(shift):
    g = _gds(f"spc_shift{shift}", layouts.known, shift_b=shift)
    p = _by_pair(spacing.pairs(layouts.CELL, g, storage=ABC, comps=[]))
    assert p["A", "B"]["dbu"] == 1230 - shift
    assert p["A", "B"]["um"] == round((1230 - shift) / 1000, 6)
    assert p["B", "C"]["dbu"] == pytest.approx(math.hypot(1230 - shift, 2445), abs=1e-3)


@pytest.mark.parametrize("gap, dbu, kinds", [(1744, 2344, ("P+", "P+")), (1746, 2345, ("N+", "P+"))])
def test_the_closest_kinds_switch_one_dbu_past_the_tie(gap, dbu, kinds):
    """A's P+ junction 600 + gap from C: one dbu inside 2345 it is the closest, one past it
    the N+ one (2345 below C) is."""
    g = _gds(f"spc_gap{gap}", layouts.known, gap_a2=gap)
    r = _by_pair(spacing.pairs(layouts.CELL, g, storage=ABC, comps=[]))["A", "C"]
    assert (r["dbu"], (r["kind_a"], r["kind_b"])) == (dbu, kinds)


# ---------------------------------------------------------------- bad input

def test_clear_errors(tmp_path):
    floating = _gds("spc_floating", layouts.floating)
    cases = [
        (lambda: spacing.pairs("nocell"), "unknown cell 'nocell'"),
        (lambda: spacing.pairs("hvinv_1", _flop_gds("hvinv_1")), "lists no storage nodes"),
        (lambda: spacing.pairs("hvdetffs_1", tmp_path / "none.gds"), "none.gds is missing"),
        (lambda: spacing.pairs("hvdetffs_1", floating), "top cell is 'spc', not 'hvdetffs_1'"),
        (lambda: spacing.pairs("spc", floating, storage=["A", "E"]),
         "node 'E' has no source/drain junction"),
        (lambda: spacing.pairs("spc", floating, storage=["A", "R"]), "node 'R' is on the rail net VSS"),
        (lambda: spacing.pairs("spc", floating, storage=["A", "U"]),
         r"node .U. is not in the layout .* \(its text lies on no Metal1"),
        (lambda: spacing.pairs("spc", floating, storage=["A", "Q"]), "node 'Q' is not in the layout"),
    ]
    bad = tmp_path / "bad.gds"
    bad.write_text("not a GDS\n")
    cases.append((lambda: spacing.pairs("hvdetffs_1", bad), "bad.gds is not a readable GDS"))
    for fn, msg in cases:
        with pytest.raises(spacing.SpacingError, match=msg):
            fn()


def test_cli(tmp_path, capsys):
    assert spacing.main(["nocell", "--out", str(tmp_path / "x.json")]) == 2
    assert "error: unknown cell 'nocell'" in capsys.readouterr().err
    assert not (tmp_path / "x.json").exists()
    flops = spacing.flops()
    for c in flops:
        _flop_gds(c)
    assert spacing.main(["--out", str(tmp_path / "s.json")]) == 0
    out = capsys.readouterr().out
    rep = json.loads((tmp_path / "s.json").read_text())
    assert list(rep) == flops
    for c in flops:
        assert f"{c}: least junction-to-junction distance" in out
        assert rep[c]["pairs"] == spacing.pairs(c)


# ---------------------------------------------------------------- (c) damaged copies

@pytest.mark.parametrize("cell, a, b", [("hvdetffs_1", "n3", "n4"), ("hvdetffk_1", "N22", "N23")])
def test_a_junction_grown_towards_another_is_reported_closer(cell, a, b):
    """Damaged copy: the Activ of a's closest junction grown 0.1 um towards b's (the nets and
    the junction counts stay): the pair is 100 dbu closer, no pair is farther."""
    g = _flop_gds(cell)
    good = _by_pair(spacing.pairs(cell, g))
    r = spacing.pairs(cell, g, storage=[a, b], comps=[])[0]
    out = RUN / f"{cell}_grown.gds"
    RUN.mkdir(parents=True, exist_ok=True)
    layouts.extend_junction(g, out, cell, r["box_a"], r["box_b"], 0.1)
    d = spacing.pairs(cell, out, storage=[a, b], comps=[])[0]
    assert d["dbu"] == r["dbu"] - 100 and d["um"] < r["um"]
    bad = _by_pair(spacing.pairs(cell, out))
    assert bad.keys() == good.keys() and all(bad[k]["dbu"] <= good[k]["dbu"] for k in good)
    assert min(v["dbu"] for v in bad.values()) <= min(v["dbu"] for v in good.values())
    count = lambda t: {n: (v["N+"], v["P+"]) for n, v in t.items()}  # noqa: E731
    assert count(spacing.node_table(cell, out)) == count(spacing.node_table(cell, g))


def test_the_damage_keeps_the_nets():
    """The damage refuses a growth over a gate (it would make a device) or between pieces that
    do not face each other."""
    g = _flop_gds("hvdetffs_1")
    p = _by_pair(spacing.pairs("hvdetffs_1", g, storage=["n1", "n2", "n3", "nq"], comps=[]))
    RUN.mkdir(parents=True, exist_ok=True)
    with pytest.raises(ValueError, match="GatPoly"):
        layouts.extend_junction(g, RUN / "x.gds", "hvdetffs_1", p["n2", "nq"]["box_a"],
                                p["n2", "nq"]["box_b"], 0.1)
    with pytest.raises(ValueError, match="do not face"):
        layouts.extend_junction(g, RUN / "x.gds", "hvdetffs_1", p["n1", "n3"]["box_a"],
                                p["n1", "n3"]["box_b"], 0.1)


# ---------------------------------------------------------------- (d) every flop

def _schematic_kinds(cell):
    """{net: {'N+', 'P+'}}: the kinds of the source/drain terminals on each net of the hand
    schematic (M lines: name d g s b model)."""
    kinds = {}
    for line in cdl.schematic(cell).read_text().splitlines():
        t = line.split()
        if t and t[0][:1].upper() == "M":
            k = "N+" if "nmos" in t[5] else "P+"
            for n in (t[1], t[3]):
                kinds.setdefault(n, set()).add(k)
    return kinds


def test_storage_nodes_fall_back_to_the_node_table():
    for c in spacing.flops() + ["hvdetffr_1"]:
        y = tech.cell(c)
        assert spacing.storage_nodes(c) == list(y.get("storage") or y["nodes"])
    st = spacing.storage_nodes("hvdetffr_1")           # has its storage map: CKB holds nothing
    assert st == ["LA", "LAB", "LB", "LBB", "QB", "FNA", "FPA", "FNB", "FPB"]
    assert ("LA", "LAB", "storage") in spacing.node_pairs(st, spacing.complements("hvdetffr_1"))
    assert ("QB", "Q", "complement") in spacing.node_pairs(st, spacing.complements("hvdetffr_1"))


@pytest.mark.parametrize("cell", [c for c in tech.cells() if tech.cell(c).get("kind") == "seq"])
def test_every_flop_has_its_table(cell):
    g = _flop_gds(cell)
    rows = spacing.pairs(cell)
    st = spacing.storage_nodes(cell)
    assert rows and len(rows) >= len(st) * (len(st) - 1) // 2
    assert set(st) <= {n for r in rows for n in (r["a"], r["b"])}
    assert all(r["um"] > 0 for r in rows)
    assert [r["um"] for r in rows] == sorted(r["um"] for r in rows)
    # the junction kinds of every node measured agree with the hand schematic
    sch = _schematic_kinds(cell)
    ex = spacing.Extraction(g, cell)
    for n in {n for r in rows for n in (r["a"], r["b"])}:
        assert {k for k, _ in ex.junctions(n)} == sch[n], n
    # KLayout's own separation check (Euclidean) on the same junctions agrees to the dbu
    for r in rows:
        ra = db.Region([p for _, p in ex.junctions(r["a"])])
        rb = db.Region([p for _, p in ex.junctions(r["b"])])
        ep = ra.separation_check(rb, 20000, False, db.Metrics.Euclidian, None, None, None, False)
        assert abs(min(e.distance() for e in ep) - r["dbu"]) <= 0.5, r


def test_hand_checked_distances():
    """Figures derivable by hand (module docstring): hvdetffk_1's pass-device pairs MNPI and
    MNPO sit Act.b apart (the recipe places MNPO at right(MNPI) + Act.b), N23 the first's last
    column and N22 the second's first; two sides of one device are its gate length apart
    (hvdetffs_1 MN2: n2 | nq, MP2: n4 | nq)."""
    k = spacing.pairs("hvdetffk_1", _flop_gds("hvdetffk_1"), storage=["N22", "N23"], comps=[])[0]
    assert k["um"] == tech.rule("Act.b") == 0.21
    sch = cdl.schematic("hvdetffs_1").read_text()
    L = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(M\w+) .* l=([\d.]+)u", sch, re.M)}
    for a, b, dev in (("n2", "nq", "MN2"), ("n4", "nq", "MP2")):
        r = spacing.pairs("hvdetffs_1", _flop_gds("hvdetffs_1"), storage=[a, b], comps=[])[0]
        assert r["um"] == L[dev], (a, b, dev)


@pytest.mark.parametrize("cell,clocks", [("hvdetffr_1", ["CLK", "CKB"]), ("hvdetffk_1", ["CLK", "CKB"]),
                                         ("hvdetffs_1", ["CLK"])])
def test_clock_nets_and_their_pairs(cell, clocks):
    """The clock nets from the switch-level walk (CKB: constant at opposite values in the two
    CLK levels); every pair of state-holding or clock nets is measured, CLK (gates only in the
    cells) makes none.  hvdetffr_1's closest pairs are CKB's: LBB 0.21 um (N+), LAB 0.26 um (P+)."""
    assert spacing.clock_nets(cell) == clocks
    rows = spacing.pairs(cell)
    names = spacing.storage_nodes(cell) + [c for c in clocks if c != "CLK"]
    have = {frozenset((r["a"], r["b"])) for r in rows}
    for a, b in itertools.combinations(names, 2):
        assert frozenset((a, b)) in have, (a, b)
    assert not any("CLK" in (r["a"], r["b"]) for r in rows)
    if cell == "hvdetffr_1":
        p = {frozenset((r["a"], r["b"])): r for r in rows}
        assert p[frozenset(("LBB", "CKB"))]["um"] == 0.21 and p[frozenset(("LBB", "CKB"))]["why"] == "clock"
        assert p[frozenset(("LAB", "CKB"))]["um"] == 0.26
        assert rows[0]["um"] == 0.21


def test_an_activ_text_off_the_diffusion_is_unplaced(tmp_path):
    """A stack node's Activ text moved off its source/drain names nothing: the node is missing."""
    lay = db.Layout()
    lay.read(str(_flop_gds("hvdetffr_1")))
    top = lay.top_cell()
    li = lay.find_layer(1, 0)
    for sh in list(top.shapes(li).each()):
        if sh.is_text() and sh.text.string == "FNA":
            t = sh.text.dup()
            t.trans = db.Trans(db.Point(t.trans.disp.x, 0))   # on the VSS rail's row edge
            sh.text = t
    p = tmp_path / "hvdetffr_1.gds"
    lay.write(str(p))
    with pytest.raises(spacing.SpacingError, match="FNA"):
        spacing.pairs("hvdetffr_1", p)
