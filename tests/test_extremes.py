"""Every worst, least, greatest and mean value that the project judges, reports or writes to a
Liberty, on unequal synthetic inputs given in both orders.

Each test would fail if its code took min for max (or max for min, or a mean for either): the
values are chosen so that the other pick gives another answer, and the docstrings say which
code line a swap would break.  Pure Python: no simulator runs (the functions that run ngspice
are handed synthetic results through monkeypatch, or their pure selection is a small function
of the same module).  Runs in seconds.
"""
import re
from pathlib import Path
from types import SimpleNamespace as NS

import numpy as np
import pytest

from lurdet import REPO, tech
from lurdet.char import CharError
from lurdet.char import build
from lurdet.char import compare
from lurdet.char import seq as cseq
from lurdet.char import verilog as cverilog
from lurdet.char.liberty import Group
from lurdet.char.measure import ArcResult, CellResult, Corner, Grid

ORDERS = pytest.mark.parametrize("order", [0, 1], ids=["ab", "ba"])


def both(order, a, b):
    """[a, b] or [b, a]."""
    return [a, b] if order == 0 else [b, a]


def approx(x, rel=2e-4):
    """The Liberty writes 5 significant digits (relative only: pytest.approx's default absolute
    tolerance, 1e-12, would swallow figures in F, W or s)."""
    return pytest.approx(x, rel=rel, abs=0)


def same(x):
    """Equal but for rounding (relative only, as approx)."""
    return pytest.approx(x, rel=1e-9, abs=0)


LIMIT = float(tech.spec()["limits"]["max_transition_ns"])


# ============================================================ lurdet.char.build: max_capacitance

@ORDERS
def test_max_capacitance_worse_of_rise_and_fall(order):
    """max_capacitance takes, per load, the worse (larger) of the rise and fall transitions:
    `worst = [max(vals) ...]` as min would cross the limit between other loads."""
    loads = [0.001, 0.01, 0.1]
    a = [1.0, LIMIT + 0.1, LIMIT + 0.2]     # over the limit from the second load
    b = [LIMIT - 0.1, 2.0, LIMIT + 0.5]     # the worse one at the first load
    # worst = [LIMIT - 0.1, LIMIT + 0.1, ...]: crosses halfway between loads 0 and 1
    got = build.max_capacitance(loads, both(order, a, b), LIMIT)
    assert got == same(0.001 + 0.5 * (0.01 - 0.001))


@ORDERS
def test_max_capacitance_smallest_load_over_limit_either_edge(order):
    """An output whose worse edge exceeds the limit already at the smallest load is an error,
    whichever edge it is (min would accept it)."""
    with pytest.raises(CharError, match="already at the smallest load"):
        build.max_capacitance([0.001, 0.01], both(order, [LIMIT + 0.01, LIMIT + 1],
                                                  [0.1, 0.2]), LIMIT)


@ORDERS
def test_max_capacitance_all_within_is_largest_load(order):
    """Both edges within the limit at every load: the largest load of the table."""
    assert build.max_capacitance([0.001, 0.01, 0.1], both(order, [0.1, 0.5, 1.0],
                                                          [0.2, 0.4, 2.0]), LIMIT) == 0.1


def _grid():
    return NS(slews=[0.2, 2.5], loads=[0.001, 0.01, 0.1], lower=0.2, upper=0.8, mid=0.5)


def _const(v, n=2, m=3):
    return [[v] * m for _ in range(n)]


def _logic_arc(related, rise_last, fall_last):
    """An arc of hvnand2_1 whose transitions at the smallest slew are all tiny (a max_capacitance
    taken there would be the largest load) and at the largest slew are the given rows."""
    small = [0.1, 0.1, 0.1]
    tables = {"cell_rise": _const(0.2), "cell_fall": _const(0.2),
              "rise_transition": [small, list(rise_last)],
              "fall_transition": [small, list(fall_last)],
              "rise_power": _const(0.01), "fall_power": _const(0.01)}
    return ArcResult(NS(pin="Y", related=related, sense="negative_unate", when=None,
                        simulated=True), tables)


# arc A: worst [1.0, 2.0, 3.0] -> crosses LIMIT 2.5 at 0.01 + 0.5 / 1.0 * 0.09 = 0.055 pF
ARC_A = ([1.0, 2.0, 3.0], [0.5, 1.0, 2.0])
# arc B: worst [1.2, 2.4, 3.5] -> crosses at 0.01 + 0.1 / 1.1 * 0.09 pF
ARC_B = ([1.0, 1.5, 2.2], [1.2, 2.4, 3.5])
CAP_B = 0.01 + 0.1 / 1.1 * 0.09


def _logic_result(order):
    arcs = both(order, _logic_arc("A", *ARC_A), _logic_arc("B", *ARC_B))
    leak = [({"A": 0, "B": 0}, 10.0), ({"A": 0, "B": 1}, 30.0), ({"A": 1, "B": 0}, 20.0),
            ({"A": 1, "B": 1}, 60.0)]
    if order:
        leak = leak[::-1]
    r = both(order, 0.002, 0.006) + [0.004]
    f = both(order, 0.003, 0.001) + [0.005]
    cap = {"A": {"rise": r, "fall": f}, "B": {"rise": list(r), "fall": list(f)}}
    return CellResult("hvnand2_1", None, arcs, cap, leak, 0.0)


@ORDERS
def test_logic_pin_max_capacitance_least_over_arcs_at_largest_slew(order):
    """The output's max_capacitance is the least of its arcs' (logic_cell `min(caps)`; max would
    give arc A's 0.055 pF), each from the transitions at the largest input slew (the tables'
    last row; the first row would give the largest load)."""
    lib = Group("library", ["t"])
    c = build.logic_cell(lib, _logic_result(order), _grid(), 1.0)
    assert c.find("pin", "Y").num("max_capacitance") == approx(CAP_B)


@ORDERS
def test_logic_cell_leakage_power_is_mean(order):
    """cell_leakage_power is the mean of the states' leakage (30 pW), not the least (10) nor the
    greatest (60)."""
    c = build.logic_cell(Group("library", ["t"]), _logic_result(order), _grid(), 1.0)
    assert c.num("cell_leakage_power") == approx(30.0)


@ORDERS
def test_logic_input_capacitance_means_and_ranges(order):
    """An input's rise_/fall_capacitance are the means of its ramps' figures, capacitance their
    mean, and each range (least, greatest) in that order."""
    c = build.logic_cell(Group("library", ["t"]), _logic_result(order), _grid(), 1.0)
    for p in ("A", "B"):
        g = c.find("pin", p)
        assert g.num("rise_capacitance") == approx(0.004)
        assert g.num("fall_capacitance") == approx(0.003)
        assert g.num("capacitance") == approx(0.0035)
        assert g.complex("rise_capacitance_range").numbers() == [approx(0.002), approx(0.006)]
        assert g.complex("fall_capacitance_range").numbers() == [approx(0.001), approx(0.005)]


# ================================================================ lurdet.char.seq / build.seq_cell

RESET_SC = cseq.seq_cell("hvdetffr_1")      # CLK, D, RESET_B (active low, state 0), Q = IQ
PLAIN_SC = cseq.seq_cell("hvdetffk_1")      # no reset


def _seq_result(sc, order, trans=None, mpw=None, rpw=None, leak=None):
    """A SeqResult of synthetic figures for build.seq_cell (2 x 3 tables as _grid())."""
    s = cseq.SeqSpec.from_spec()
    n, m = 2, 3
    trans = trans or {"rising_edge": ([1.0, 1.0, 1.0], [1.0, 1.0, 1.0]),
                      "falling_edge": ([1.0, 1.0, 1.0], [1.0, 1.0, 1.0])}
    tables = {}
    for edge, (r, f) in trans.items():
        tables[(edge, "cell_rise")] = _const(0.5)
        tables[(edge, "cell_fall")] = _const(0.5)
        tables[(edge, "rise_transition")] = [[0.1] * m, list(r)]
        tables[(edge, "fall_transition")] = [[0.1] * m, list(f)]
    pw = {"rise_power": _const(0.02), "fall_power": _const(0.02)}
    row = {"rise_power": [0.01] * n, "fall_power": [0.01] * n}
    cap = {sc.clock: {"rise": [0.002, 0.004], "fall": [0.003, 0.003]},
           sc.data: {"rise": [0.001, 0.001], "fall": [0.001, 0.001]}}
    if leak is None:
        leak = [(st, 5.0) for st in cseq.leak_states(sc)]
    clear = clear_power = reset_power = None
    cons = {}
    for typ in cseq.TYPES:
        for ddir in ("rise", "fall"):
            for i in range(len(s.slews)):
                for j in range(len(s.slews)):
                    cons[(typ, ddir, i, j)] = 0.1
    mpw = mpw or {"high": (0.3, 0.3), "low": (0.3, 0.3)}
    for pulse in ("high", "low"):
        for new, v in zip((0, 1), both(order, *mpw[pulse])):
            cons[("mpw", pulse, new)] = v
    if sc.reset:
        cap[sc.reset] = {"rise": [0.001, 0.001], "fall": [0.001, 0.001]}
        clear = {"cell_fall": _const(0.4), "fall_transition": _const(0.3)}
        clear_power = {"fall_power": _const(0.01)}
        reset_power = {lvl: dict(row) for lvl in (0, 1)}
        for typ in cseq.RESET_TYPES:
            for i in range(len(s.slews)):
                for j in range(len(s.slews)):
                    cons[(typ, "rise", i, j)] = 0.1
        rpw = rpw or (0.2, 0.2)
        for lvl, v in zip((0, 1), both(order, *rpw)):
            cons[("rpw", "low", lvl)] = v
    arcs = cseq.ArcsResult(tables, pw, {0: dict(row), 1: dict(row)}, {0: dict(row), 1: dict(row)},
                           cap, leak, clear, clear_power, reset_power)
    return cseq.SeqResult(sc.name, None, sc, arcs, cons)


@ORDERS
@pytest.mark.parametrize("sc", [PLAIN_SC, RESET_SC], ids=["plain", "reset"])
def test_seq_pin_max_capacitance_least_over_edges(order, sc):
    """A flop's Q max_capacitance is the least over its rising_edge and falling_edge arcs
    (seq_cell `min(caps)`; max would give the other edge's), at the largest CLK slew."""
    tight = ([1.0, 2.0, 3.0], [0.5, 1.0, 2.0])       # 0.055 pF
    loose = ([1.0, 1.0, 1.0], [1.0, 1.0, 2.0])       # within at every load: 0.1 pF
    trans = dict(zip(both(order, "rising_edge", "falling_edge"), (tight, loose)))
    c = build.seq_cell(Group("library", ["t"]), _seq_result(sc, order, trans=trans), _grid(), 1.0)
    assert c.find("pin", sc.out).num("max_capacitance") == approx(0.055)


@ORDERS
def test_seq_min_pulse_width_larger_of_data_values(order):
    """CLK's min_pulse_width_high / _low are the larger of the searches with D = 0 and D = 1
    (SeqResult.mpw `max`)."""
    res = _seq_result(PLAIN_SC, order, mpw={"high": (0.25, 0.4), "low": (0.6, 0.1)})
    assert res.mpw("high") == 0.4 and res.mpw("low") == 0.6
    c = build.seq_cell(Group("library", ["t"]), res, _grid(), 1.0)
    clk = c.find("pin", "CLK")
    assert clk.num("min_pulse_width_high") == approx(0.4)
    assert clk.num("min_pulse_width_low") == approx(0.6)


@ORDERS
def test_reset_min_pulse_width_larger_of_clk_levels(order):
    """RESET_B's min_pulse_width_low is the larger of the CLK-low and CLK-high values
    (SeqResult.rpw `max`; RESET-CONTRACT.md)."""
    res = _seq_result(RESET_SC, order, rpw=(0.15, 0.35))
    assert res.rpw() == 0.35
    c = build.seq_cell(Group("library", ["t"]), res, _grid(), 1.0)
    assert c.find("pin", "RESET_B").num("min_pulse_width_low") == approx(0.35)


@ORDERS
def test_seq_cell_leakage_power_is_mean(order):
    """A flop's cell_leakage_power is the mean of its states' leakage."""
    vals = [1.0, 2.0, 4.0, 8.0, 3.0, 5.0, 6.0, 11.0]
    leak = [((c, d, q), v) for (c, d, q), v in
            zip([(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)],
                vals if order == 0 else vals[::-1])]
    c = build.seq_cell(Group("library", ["t"]), _seq_result(PLAIN_SC, order, leak=leak),
                       _grid(), 1.0)
    assert c.num("cell_leakage_power") == approx(sum(vals) / len(vals))


@ORDERS
def test_seq_input_capacitance_mean_and_range(order):
    """A flop input's capacitance: means and (least, greatest) ranges (build._input_caps)."""
    g = Group("pin", ["CLK"])
    build._input_caps(g, both(order, 0.002, 0.006), both(order, 0.005, 0.001))
    assert g.num("rise_capacitance") == approx(0.004)
    assert g.num("fall_capacitance") == approx(0.003)
    assert g.num("capacitance") == approx(0.0035)
    assert g.complex("rise_capacitance_range").numbers() == [approx(0.002), approx(0.006)]
    assert g.complex("fall_capacitance_range").numbers() == [approx(0.001), approx(0.005)]


def _clear_runs(order):
    """Two arcs runs (CLK slews 0, 1) of a reset flop with unequal clear figures at the two CLK
    levels: at load 0 the p0 / p1 instances, at load 1 the m1 instance's events 2 / 'h'."""
    runs = []
    for i in range(2):
        m = {}
        lo, hi = 0.3e-9 + i * 1e-10, 0.7e-9 + i * 1e-10
        # the clear delay and transition of each event
        m["d2_p0"], m["d2_p1"] = both(order, lo, hi)
        m["t2_p0"], m["t2_p1"] = both(order, 0.2e-9, 0.5e-9)
        m["d2_m1"], m["dh_m1"] = both(order, lo * 2, hi * 2)
        m["t2_m1"], m["th_m1"] = both(order, 0.4e-9, 0.9e-9)
        # energies (pJ, the fake energy() returns them): clear events and release events
        m["E2_p0"], m["E2_p1"] = both(order, 1.0, 3.0)
        m["E2_m1"], m["Eh_m1"] = both(order, 2.0, 6.0)
        for lvl in (0, 1):
            m[f"E4_p{lvl}"] = 0.5
            m[f"E3_p{lvl}"], m[f"E5_p{lvl}"] = both(order, 0.2, 1.0)
        for k, es in (("p0", (2, 3, 4, 5)), ("p1", (2, 3, 4, 5)), ("m1", (2, 3, "h"))):
            for e in es:
                m[f"q{e}_{k}"] = 1e-15
        runs.append(NS(i=i, window=4e-9, m=m))
    return runs


@ORDERS
def test_clear_arc_larger_of_clk_levels_energy_their_mean(order):
    """_clear_tables: the clear delay and transition are the larger of the CLK-low and CLK-high
    events (`max(get(...))`), their energy the mean of both, and the release energy the mean
    of both releases (min or max in place of any of them changes its figure)."""
    grid = _grid()
    grid.loads = [0.001, 0.01]
    runs = _clear_runs(order)
    get = lambda run, key: run.m[key]                               # noqa: E731
    energy = lambda run, key, st, w, load, rc: run.m[f"E{key}"]     # noqa: E731
    clear, power, rpow = cseq._clear_tables(RESET_SC, grid, 3.3, runs, get, energy, {})
    for i in range(2):
        assert clear["cell_fall"][i][0] == same((0.7e-9 + i * 1e-10) * 1e9)
        assert clear["cell_fall"][i][1] == same((0.7e-9 + i * 1e-10) * 2e9)
        assert clear["fall_transition"][i] == same([0.5, 0.9])
        assert power["fall_power"][i] == same([2.0, 4.0])
        for lvl in (0, 1):
            assert rpow[lvl]["rise_power"][i] == same(0.6)     # release: (0.2 + 1) / 2
            assert rpow[lvl]["fall_power"][i] == same(0.5)     # assertion, e = 4


class _Measures(dict):
    """ngspice's measures of an arcs run, every name answered: delays and transitions 0.1 ns,
    charges 1 fC, and each edge's VDD energy from `energy_of(e)` (pJ) with the static
    currents 0."""

    def __init__(self, energy_of, V):
        super().__init__()
        self.energy_of, self.V = energy_of, V

    def __contains__(self, key):
        return True

    def __getitem__(self, key):
        kind = key.split("_")[0].rstrip("0123456789h")
        e = key.split("_")[0][len(kind):]
        if kind in ("d", "t"):
            return 1e-10
        if kind == "q":
            return 1e-15
        if kind == "e":         # integ i(vs): -E_VDD / V (C); energy() halves E_VDD + E_VSS
            return -2 * self.energy_of(int(e)) * 1e-12 / self.V
        return 0.0              # g, a, b, pa, pb, v


@ORDERS
def test_output_internal_power_mean_of_both_edges(order):
    """arcs_result: the output's rise_power (fall_power) is the mean of the rising-edge and
    falling-edge events that raise (lower) Q (the contract's clkq_edges: Q rises on edges 1 and
    4, falls on 2 and 5), not the least or the greatest."""
    V = Corner.get("typ").vdd
    E = dict(zip((1, 4), both(order, 2.0, 6.0)))
    E.update(zip((2, 5), both(order, 1.0, 9.0)))
    E[3] = 0.7
    grid = Grid.from_spec()
    runs = [cseq.ArcsRun(i, _Measures(E.get, V), 4e-9, Path("x.log"))
            for i in range(len(grid.slews))]
    if order:
        runs = runs[::-1]
    res = cseq.arcs_result("hvdetffk_1", "typ", runs, [])
    for i in range(len(grid.slews)):
        for j, load in enumerate(grid.loads):
            term = load * V * V / 2
            assert res.out_power["rise_power"][i][j] == same(4.0 - term)
            assert res.out_power["fall_power"][i][j] == same(5.0 - term)


def test_within_pushout_larger_of_fraction_and_floor():
    """A probe's CLK->Q may exceed its reference by the larger of pushout x |ref| and the floor
    (within_pushout `max`): each regime, just inside passes and just past fails."""
    spec = NS(pushout=0.1, floor=0.02)          # floor 20 ps
    for ref in (1e-9, -1e-9):                   # the fraction dominates: 100 ps
        assert cseq.within_pushout(ref + 0.99e-10, ref, spec)
        assert not cseq.within_pushout(ref + 1.01e-10, ref, spec)
    for ref in (0.05e-9, -0.05e-9):             # the floor dominates: 20 ps (the fraction 5 ps)
        assert cseq.within_pushout(ref + 1.9e-11, ref, spec)
        assert not cseq.within_pushout(ref + 2.1e-11, ref, spec)


@ORDERS
def test_constraint_run_timeline_latest_need_and_last_event(order):
    """timeline: the capturing edge comes when every instance allows (the latest need:
    `max(need)`), the run ends after every instance's last event (`max(last)`)."""
    slow = cseq.Probe(("setup_rising", "rise", 0, 0), "R", 0, 1, "setup", 2e-9, 3e-9, 0, 1e-9)
    fast = cseq.Probe(("setup_rising", "rise", 1, 0), "R", 0, 1, "setup", 0.1e-9, 0.2e-9, 0, 1e-9)
    jobs = [(f"r{n}", p, None) for n, p in enumerate(both(order, slow, fast))]
    spec = cseq.SeqSpec.from_spec()
    t_c, t_end = cseq.timeline(jobs, spec)
    assert t_c == same(spec.history_times()[1] + 2e-9 + spec.long_setup)
    assert t_end == same(t_c + 3e-9 / 2 + spec.watch)


# ================================================================ lurdet.char: compare, verilog

def test_compare_tolerance_larger_of_relative_and_floor():
    """Gate.number: the tolerance is the larger of REL x |regenerated| and the time floor; in
    each regime a figure just inside passes and one just past is a miss."""
    g = compare.Gate(0.0005)
    r = 1.0                                      # REL dominates: 0.01
    g.number("p", r + 0.0099, r, True)
    g.number("p", r - 0.0099, r, True)
    assert not g.misses
    g.number("p", r + 0.0101, r, True)
    assert len(g.misses) == 1
    g = compare.Gate(0.0005)
    r = 0.01                                     # the floor dominates: 0.0005 (REL 0.0001)
    g.number("p", r + 0.00049, r, True)
    g.number("p", r - 0.00049, r, True)
    assert not g.misses
    g.number("p", r + 0.00051, r, True)
    assert len(g.misses) == 1


@ORDERS
def test_compare_exact_index_scale_is_larger_magnitude(order):
    """Index values compare to 1e-9 of the larger magnitude, whichever file has it."""
    g = compare.Gate(0.0005)
    a, b = both(order, "1000", "1000.0000005")
    g.tokens("p", [a], [b], False, True)
    assert not g.misses
    g.tokens("p", both(order, "1000", "1000.00001")[:1], both(order, "1000", "1000.00001")[1:],
             False, True)
    assert len(g.misses) == 1


@ORDERS
def test_verilog_grid_point_and_figure_scale(order):
    """verilog._index matches a grid point to 1e-9 of the larger of |x| and 1, and _same to 1e-9
    of the larger of |want| and 1e-12 (min would demand 1e-21 of a 1000 ns figure)."""
    a, b = both(order, 1000.0, 1000.0000005)
    assert cverilog._index([a], b, "load") == 0
    a, b = both(order, 1e-3, 1e-3 + 5e-10)
    assert cverilog._index([a], b, "load") == 0
    misses = []
    a, b = both(order, 1000.0, 1000.0000005)
    cverilog._same(repr(a), b, "x", misses)
    assert not misses
    cverilog._same(repr(a), b + 2e-6, "x", misses)
    assert len(misses) == 1


# ================================================================ lurdet.radiation

from lurdet.radiation import qcrit as rq          # noqa: E402
from lurdet.radiation import report as rrep       # noqa: E402
from lurdet.radiation import spacing as rsp       # noqa: E402


def _rec(node, phase, stored, q, bound=""):
    return {"node": node, "phase": phase, "stored": stored, "qcrit_fc": q, "bound": bound,
            "level_v": 1.0}


@ORDERS
def test_qcrit_weakest_least_charge(order):
    """weakest(): the least critical charge (`min`), a '<' bound before any figure, a '>' bound
    only when nothing else is there."""
    a, b = _rec("n1", "high", 0, 7.5), _rec("n2", "low", 1, 3.2)
    assert rq.weakest(both(order, a, b)) is b
    lt, fig = _rec("n1", "high", 0, 0.5, "<"), _rec("n2", "low", 1, 0.3)
    assert rq.weakest(both(order, lt, fig)) is lt
    gt, fig = _rec("n1", "high", 0, 200.0, ">"), _rec("n2", "low", 1, 150.0)
    assert rq.weakest(both(order, gt, fig)) is fig
    assert rq.weakest([]) is None


def test_qcrit_record_is_upper_end_of_bracket():
    """A search's figure is the upper end of its last bracket (the least charge seen to upset);
    'below' reports the range's low end ('<'), 'above' its high end ('>'), 'pruned' the charge
    it survived ('>')."""
    s = rq.Search("n1", "high", 0, 0.05e-9, 50e-12, 2e-15, 3e-15, 3.3, state="figure")
    assert (s.record()["qcrit_fc"], s.record()["bound"]) == (3.0, "")
    s.state = "below"
    assert (s.record()["qcrit_fc"], s.record()["bound"]) == (2.0, "<")
    s.state = "above"
    assert (s.record()["qcrit_fc"], s.record()["bound"]) == (3.0, ">")
    s.state = "pruned"
    assert (s.record()["qcrit_fc"], s.record()["bound"]) == (2.0, ">")


@ORDERS
def test_qcrit_pull_towards_sibling_level(order):
    """The strike pulls a node down when it sits above its sibling's level, else up."""
    hi, lo = 2.5, 0.4
    cc = rq.CellCorner("c", "typ", "typ", "m", 3.3, 25, "n", [])
    cc.levels[("n1", "high", 0)] = both(order, hi, lo)
    assert cc.to_json()["levels"][0]["pull"] == ("down" if order == 0 else "up")


@ORDERS
def test_qcrit_timeline_most_edges(order):
    """timeline(): the deck's first edge leaves room for the instance with the most CLK edges
    and the longest strike time (`max` of each): the strike comes that many phases less one,
    and that time, after it."""
    f = NS(clock_levels=lambda level: [1, 0, 1] if level else [1, 0, 1, 0])
    jobs = [dict(phase=ph, t_after=t) for ph, t in
            both(order, ("high", 0.5e-9), ("low", 0.1e-9))]
    t0, ts = rq.timeline(f, jobs)
    assert ts - t0 == same(3 * rq.PHASE + 0.5e-9)


def _qcrit_data(order):
    def least(node, phase, stored, q, bound=""):
        return {"node": node, "phase": phase, "stored": stored, "qcrit_fc": q, "bound": bound,
                "t_after_ns": 0.05, "tf_ps": 20.0, "at": [{}], "searches": 4, "pruned": 2}
    recs = [least("LA", "high", 1, 5.0), least("LB", "low", 1, 3.2)]
    s = {"write": "w", "load_pf": 0.015, "strike": "s", "upset": "u", "scale": "log",
         "range_fc": [0.5, 200], "steps": 8, "resolution": 0.024, "ngspice": "n",
         "tf_ps": [20, 50, 100], "seed": {"t_after_ns": 0.05, "tf_ps": 50}, "tf_sweep": "t"}
    return {"settings": s, "cells": {"hvdetffr_1": {"kind": "ours", "corners": {
        "typ": {"vdd": 3.3, "ngspice_runs": 10, "instance_runs": 40,
                "least": recs if order == 0 else recs[::-1]}}}}}


@ORDERS
def test_radiation_report_weakest_node_and_closest_pair_first(order):
    """reports/radiation.md: the weakest node of the flop is the least figure (LB, 3.20 fC); the
    pairs are listed closest first; each pair's Qcrit is each node's least."""
    pairs = [dict(a="LA", b="LAB", um=0.5, kind_a="N+", kind_b="N+", why="storage"),
             dict(a="LB", b="LBB", um=0.3, kind_a="P+", kind_b="N+", why="storage")]
    text = rrep.markdown(_qcrit_data(order), {"hvdetffr_1": both(order, *pairs)})
    assert "| hvdetffr_1 | Q | 3.30 V, LB (low, 1, 0.05 ns, 20 ps) | 3.20 |" in text
    rows = [ln for ln in text.splitlines() if ln.startswith("| LA | N+") or
            ln.startswith("| LB | P+")]
    assert rows == ["| LB | P+ | LBB | N+ | 0.300 | storage | 3.20 / - |",
                    "| LA | N+ | LAB | N+ | 0.500 | storage | 5.00 / - |"]
    assert rrep.node_weakest(_qcrit_data(order), "hvdetffr_1", "typ", "LB")["qcrit_fc"] == 3.2


def _box(l, b, r, t):
    return rsp.db.Polygon(rsp.db.Box(l, b, r, t))


@ORDERS
def test_spacing_closest_junctions(order):
    """closest(): the least distance over every pair of junctions (the P+ pair, 50 dbu, not the
    N+ pair's 200), with the kinds of those two; poly_distance the least over edge pairs."""
    ja = [("N+", _box(0, 0, 100, 100)), ("P+", _box(0, 1000, 100, 1100))]
    jb = [("N+", _box(300, 0, 400, 100)), ("P+", _box(150, 1000, 250, 1100))]
    if order:
        ja, jb = ja[::-1], jb[::-1]
    d, (ka, pa), (kb, pb) = rsp.closest(ja, jb)
    assert (d, ka, kb) == (50.0, "P+", "P+")
    assert rsp.poly_distance(*both(order, _box(0, 0, 100, 100), _box(130, 140, 200, 300))) == 50.0


@ORDERS
def test_spacing_segment_clamped_to_its_ends(order):
    """_seg_point clamps the foot of the perpendicular to the segment (min(1, max(0, t))): a point
    beyond either end is measured to that end."""
    P = rsp.db.Point
    a, b = both(order, P(0, 0), P(100, 0))
    assert rsp._seg_point(P(-30, 40), a, b) == 2500
    assert rsp._seg_point(P(130, 40), a, b) == 2500
    assert rsp._seg_point(P(50, 40), a, b) == 1600


@ORDERS
def test_spacing_pairs_closest_first(order, monkeypatch):
    """pairs(): every pair with its least distance, sorted closest first."""
    near, far = both(order, 300, 900)
    J = {"a": [("N+", _box(0, 0, 100, 100))], "b": [("N+", _box(100 + near, 0, 200 + near, 100))],
         "c": [("N+", _box(100 + far, 0, 200 + far, 100))]}
    monkeypatch.setattr(rsp, "junctions", lambda cell, gds, nodes: (J, NS(dbu=0.001)))
    rows = rsp.pairs("t", storage=["a", "b", "c"], comps=[])
    assert [r["um"] for r in rows] == sorted(r["um"] for r in rows)
    assert rows[0]["um"] == same(0.3) and {rows[0]["a"], rows[0]["b"]} == \
        ({"a", "b"} if order == 0 else {"a", "c"})


# ============================================================ lurdet.detff_report, lurdet.report

from lurdet import detff_report as dr             # noqa: E402
from lurdet import report as crep                 # noqa: E402

CLKQ_KEYS = [f"clkq_{e}_{x}_ps" for e in ("rising", "falling") for x in ("rise", "fall")]


def _clkq(vals):
    return dict(zip(CLKQ_KEYS, vals))


@ORDERS
def test_detff_tcq_mean_of_edges_and_senses(order):
    """_tcq: CLK->Q, the mean of both edges and senses (400 ps), not the least or greatest."""
    vals = [100.0, 700.0, 300.0, 500.0]
    assert dr._tcq(_clkq(vals if order == 0 else vals[::-1])) == same(400.0)


def _detff_figs(order, prod_fast):
    port = _clkq(both(order, 100.0, 300.0) + both(order, 500.0, 700.0))      # mean 400
    rival = _clkq(both(order, 200.0, 600.0) + both(order, 1000.0, 600.0))   # mean 600
    prod = _clkq(both(order, 300.0, 900.0) + both(order, 500.0, 300.0) if prod_fast
                 else both(order, 500.0, 900.0) + both(order, 700.0, 500.0))  # 500 | 650
    figs = {}
    for c in dr.columns():
        figs[c] = {"out_pin": "Q", "energy_toggle_fj": 50.0, "energy_bit_fj": 25.0,
                   "area_um2": 40.0, "transistors": 30, "leak_pw": 1e6, "retention_us": 100.0,
                   "energy_activity_fj": {a: 10.0 + 40.0 * a for a in [0.0, 1.0, *dr.activity_spec()[1]]},
                   "clk_pin_fj": 5.0, "clk_pin_ff": 1.0}
    figs[dr.PORT].update(port)
    figs[dr.RIVAL].update(rival)
    if dr.PROD in figs:
        figs[dr.PROD].update(prod)
        figs[dr.PROD]["energy_bit_fj"] = 20.0 if prod_fast else 30.0
    return figs


@ORDERS
@pytest.mark.parametrize("prod_fast", [True, False], ids=["prod_faster", "prod_slower"])
def test_detff_markdown_means_and_no_worse(order, prod_fast, monkeypatch):
    """reports/detff.md: the Tc-q claim compares the means of both edges and senses (400 against
    600 ps); the production flop's CLK->Q mean (500 | 650 ps) and energy per bit are 'met' when
    no worse than the rival's, 'not met' otherwise."""
    monkeypatch.setattr(dr.schmitt, "size", lambda cell: {"VTHP": 1.0, "VTHN": 1.0, "MP4": 1.0,
                                                          "MN4": 1.0, "MP5": 1.0})
    text = dr.markdown(_detff_figs(order, prod_fast), {})
    assert "mean of both edges and senses: 400 ps against 600 ps" in text
    if dr.PROD in dr.columns():
        want = "500 | 600 | -16.7 % (met" if prod_fast else "650 | 600 | +8.3 % (not met"
        assert f"| CLK->Q, mean of both edges and senses (ps) | {want}" in text
        e = "(met: no worse" if prod_fast else "(not met: no worse"
        assert [ln for ln in text.splitlines() if ln.startswith("| energy per bit, D toggling")
                and e in ln]


@ORDERS
def test_detff_energy_steady_mean_of_both_levels(order, tmp_path, monkeypatch):
    """energy_fj with D steady: the mean of D held at 0 and at 1 (20 fJ), not either."""
    E = dict(zip((0, 1), both(order, 10.0, 30.0)))
    vdd = 3.3

    def fake_sim(deck, run_dir, name):
        level = int(Path(run_dir).name[-1])
        return NS(measures={"qvdd": -E[level] * dr.N_CYCLES / vdd * 1e-15})

    monkeypatch.setattr(dr, "sim", fake_sim)
    net = tmp_path / "f.spice"
    net.write_text(".subckt hvdetffs_1 CLK D Q VDD VSS\n.ends\n")
    got = dr.energy_fj(net, "hvdetffs_1", "cornerMOShv.lib", "mos_tt", vdd, 25, "Q", True, False,
                       tmp_path / "run")
    assert got == same(20.0)


def _lib_text(r, f, tr, tf):
    def tbl(name, v):
        return (f'{name} (t2) {{ index_1 ("0.1, 1.0"); index_2 ("0.001, 0.1"); '
                f'values ("{v}, {v}", "{v}, {v}"); }}')
    return f"""library (t) {{
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (c) {{
    area : 2.0;
    cell_leakage_power : 7.0;
    pin (A) {{ direction : input; capacitance : 0.002; }}
    pin (Y) {{ direction : output; max_capacitance : 0.2;
      timing () {{ related_pin : "A";
        {tbl("cell_rise", r)} {tbl("cell_fall", f)}
        {tbl("rise_transition", tr)} {tbl("fall_transition", tf)} }} }}
  }}
}}
"""


@ORDERS
def test_cell_report_fo4_mean_of_rise_and_fall(order, tmp_path):
    """reports/<cell>.md: the FO4 delay is the mean of the output's rise and fall (0.3 ns), the
    self-consistent slew the mean of both transitions (0.5 ns)."""
    r, f = both(order, 0.1, 0.5)
    tr, tf = both(order, 0.2, 0.8)
    p = tmp_path / "t.lib"
    p.write_text(_lib_text(r, f, tr, tf))
    fig = crep.figures(p, "c")
    assert fig["fo4_ps.A"] == same(300.0)
    assert fig["fo4_slew_ps.A"] == same(500.0)
    assert fig["fo4_rise_ps.A"] == same(r * 1e3)
    assert fig["leak_pw"] == same(7.0)


@ORDERS
def test_default_arc_tables_largest_of_conditional_arcs(order):
    """A non-unate input's default arc (a mux's select, no `when`) carries at each point the
    largest of its conditional arcs' values (measure.default_tables `max(vals)`; min would give
    the faster arc's), table by table: the larger comes from a different arc at each point."""
    from lurdet.char.measure import default_tables
    a = {k: [[1.0, 4.0], [2.0, 3.0]] for k in ("cell_rise", "rise_transition", "cell_fall",
                                                 "fall_transition")}
    b = {k: [[2.0, 3.0], [1.0, 5.0]] for k in a}
    a["cell_fall"] = [[9.0, 0.5], [0.5, 0.5]]
    got = default_tables(both(order, a, b))
    assert got["cell_rise"] == [[2.0, 4.0], [2.0, 5.0]]
    assert got["cell_fall"] == [[9.0, 3.0], [1.0, 5.0]]
    assert set(got) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}


@ORDERS
def test_indep_default_arc_largest_over_side_states(order, monkeypatch, tmp_path):
    """indep's default-arc check holds the Liberty to the largest simulated value over the
    sensitizing side states (bench.check `max(vals)`): with the states' delays 1 ns and 3 ns in
    either order, a table of 3 ns passes and one of 1 ns fails."""
    from indep import bench
    from indep import libread as lr
    lib = tmp_path / "m.lib"
    lib.write_text(_mux_lib_text(3.0))
    seen = []

    def fake_run(text, run_dir, name):
        side = re.search(r"_A0(\d)A1(\d)$", name)
        k = len(seen)
        seen.append(name)
        d = both(order, 1e-9, 3e-9)[k]
        pos = side.group(1) == "0"         # !A0&A1: the output follows S (positive)
        lv = {"lv0_0": 0.0, "lv1_0": 3.3, "lv2_0": 0.0} if pos else \
            {"lv0_0": 3.3, "lv1_0": 0.0, "lv2_0": 3.3}
        m = dict(lv)
        for e in ("r", "f"):
            for o in ("r", "f"):
                m[f"d{e}{o}_0"] = d
                m[f"s{e}{o}_0"] = d
        return m, ""
    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    monkeypatch.setattr(bench, "subckt_ports", lambda t, n: ["A0", "A1", "S", "Y", "VDD", "VSS"])
    net = tmp_path / "m.spice"
    net.write_text("* stub\n")
    corner = {"vdd": 3.3, "temp": 25, "models": "mos_tt", "name": "typ"}
    r = bench.check(lib, "m", "Y", "S", corner, [(0, 0)], tables=["cell_rise"], netlist=net,
                    run_dir=tmp_path / "run")
    assert len(seen) == 2 and r.ok, r.summary()
    lib.write_text(_mux_lib_text(1.0))
    seen.clear()
    r = bench.check(lib, "m", "Y", "S", corner, [(0, 0)], tables=["cell_rise"], netlist=net,
                    run_dir=tmp_path / "run")
    assert not r.ok and "largest of 2 side states" in " ".join(r.failures)
    assert lr.same_when("!A0&A1", "A1&!A0", ["A0", "A1", "S"])


def _mux_lib_text(default_ns):
    def arc(when, sense, v):
        w = f'when : "{when}";' if when else ""
        return (f'timing () {{ related_pin : "S"; timing_sense : {sense}; {w} '
                f'cell_rise (t1) {{ index_1 ("0.1"); index_2 ("0.01"); values ("{v}"); }} }}')
    return f"""library (m) {{
  time_unit : "1ns"; capacitive_load_unit (1, pf); leakage_power_unit : "1pW";
  voltage_unit : "1V"; nom_voltage : 3.3; nom_temperature : 25; slew_derate_from_library : 1;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  lu_table_template (t1) {{ variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance; index_1 ("0.1"); index_2 ("0.01"); }}
  cell (m) {{
    pin (A0) {{ direction : input; }} pin (A1) {{ direction : input; }}
    pin (S) {{ direction : input; }}
    pin (Y) {{ direction : output; function : "(!S&A0)|(S&A1)";
      {arc("!A0&A1", "positive_unate", 1.0)} {arc("A0&!A1", "negative_unate", 3.0)}
      {arc(None, "non_unate", default_ns)} }}
  }}
}}
"""


# ================================================================ lurdet.simgate

from lurdet.simgate import __main__ as sg_main    # noqa: E402
from lurdet.simgate import dc as sgdc              # noqa: E402
from lurdet.simgate import functional as sgf       # noqa: E402
from lurdet.simgate import seq as sgseq            # noqa: E402


@ORDERS
def test_rail_current_bounds_take_the_larger_rail(order):
    """leak_fails / supply_fails judge the larger of |I(VDD)| and |I(VSS)| (`max`): either rail
    over the bound fails; both under it pass."""
    B = sgdc.LEAK_BOUND_A
    assert sgdc.leak_fails(*both(order, 2 * B, 0.1 * B))
    assert not sgdc.leak_fails(*both(order, 0.5 * B, -0.9 * B))
    assert sgseq.supply_fails(*both(order, -3e-6, 1e-9), 2e-6)
    assert not sgseq.supply_fails(*both(order, 1.9e-6, -1e-9), 2e-6)


def test_simgate_pushout_larger_of_fraction_and_floor():
    """pushout_fails: CLK->Q may exceed the reference by the larger of fraction x |ref| and the
    floor; each regime just inside passes, just past fails."""
    frac, floor = sgseq.pushout()
    ref = 10 * floor / frac                      # the fraction dominates (10 x the floor)
    assert not sgseq.pushout_fails(ref + 0.99 * frac * ref, ref)
    assert sgseq.pushout_fails(ref + 1.01 * frac * ref, ref)
    ref = 0.1 * floor / frac                     # the floor dominates
    assert not sgseq.pushout_fails(ref + 0.99 * floor, ref)
    assert sgseq.pushout_fails(ref + 1.01 * floor, ref)


@ORDERS
def test_retention_is_shortest_hold(order):
    """retention_s: the shortest hold of the cases that ended (`min`); None when all held."""
    rows = [sgseq.HoldRow(0, 0, 30e-6), sgseq.HoldRow(1, 1, 12e-6), sgseq.HoldRow(0, 1, None),
            sgseq.HoldRow(1, 0, 50e-6)]
    r = sgseq.RetentionResult("c", "slow", 640e-6, rows=rows if order == 0 else rows[::-1])
    assert r.retention_s == 12e-6
    held = sgseq.RetentionResult("c", "slow", 640e-6, rows=[sgseq.HoldRow(0, 0, None)])
    assert held.retention_s is None


def _supply(order):
    rows = [sgseq.SupplyRow(0, 0, 0, *both(order, 1e-9, -3e-9), "0"),
            sgseq.SupplyRow(1, 1, 1, *both(order, -2e-9, 0.5e-9), "1")]
    return sgseq.SupplyResult("c", "typ", 1e-8, "b", rows=rows if order == 0 else rows[::-1])


@ORDERS
def test_supply_worst_is_largest_magnitude(order):
    """SupplyResult.worst(): the largest |I| over both rails and every state (3 nA)."""
    assert _supply(order).worst() == same(3e-9)


@ORDERS
def test_simgate_figures_supply_states_and_retention(order, monkeypatch):
    """build/reports/simgate.json (run_seq): each state's current is the larger of its rails, the
    worst the largest, the retention the shortest hold."""
    ok = NS(ok=True, summary=lambda: "", cases=[], reset_pin=None)
    holds = [sgseq.HoldRow(0, 0, 30e-6), sgseq.HoldRow(1, 1, 12e-6)]
    ret = sgseq.RetentionResult("c", "typ", 640e-6, rows=holds if order == 0 else holds[::-1])
    monkeypatch.setattr(sgseq, "edges", lambda c, k: ok)
    monkeypatch.setattr(sgseq, "verilog", lambda e: ok)
    monkeypatch.setattr(sgseq, "retention", lambda c, k: ret)
    monkeypatch.setattr(sgseq, "supply", lambda c, k: _supply(order))
    monkeypatch.setattr(sg_main.seqcases, "cases", lambda c, k: ok)
    real_cell = sg_main.tech.cell
    monkeypatch.setattr(sg_main.tech, "cell", lambda c: {"kind": "seq"} if c == "c" else real_cell(c))
    figs = {}
    assert sg_main.run_seq(["c"], ["typ"], [], figs)
    sup = figs["supply"]["c"]["typ"]
    assert sup["worst_a"] == same(3e-9)
    assert sup["states"]["CLK=0 D=0 IQ=0"] == same(3e-9)
    assert sup["states"]["CLK=1 D=1 IQ=1"] == same(2e-9)
    assert figs["retention"]["c"]["typ_us"] == same(12.0)


@ORDERS
def test_removal_peak_is_largest_excursion(order):
    """excursion(): the largest distance from the old level inside the window (0.5 V, below it),
    the points outside the window left out."""
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, -0.5, 0.1, 3.0])
    if order:
        v = np.array([0.0, 0.1, 0.5, -0.2, 3.0])
    assert sgseq.excursion(t, v, 1.0, 3.0, 0.0) == same(0.5)
    assert sgseq.excursion(t, v, 5.0, 6.0, 0.0) is None


@ORDERS
def test_functional_max_settle_is_slowest_change(order, tmp_path, monkeypatch):
    """functional.check: max settle is the slowest of the output's settles (1.2 ns, against
    0.4 ns), whichever change it follows."""
    vdd = float(tech.corners()["typ"]["vdd"])
    st = dict(zip((1, 2), both(order, 0.4e-9, 1.2e-9)))
    seq = sgf.euler_sequence(1)                       # A: 0, 1, 0
    assert [v[0] for v in seq] == [0, 1, 0]
    want = ["1", "0", "1"]                            # an inverter
    t, v = [0.0], [vdd]
    for k in (1, 2):
        t0 = k * sgf.HOLD_S
        old, new = (vdd, 0.0) if want[k] == "0" else (0.0, vdd)
        t += [t0, t0 + st[k], t0 + st[k] + 1e-12]
        v += [old, old, new]
    t.append(3 * sgf.HOLD_S)
    v.append(v[-1])
    log = tmp_path / "spice" / "x.log"
    log.parent.mkdir()
    log.write_text("")
    meas = {f"lvl_y_{k}": (vdd if want[k] == "1" else 0.0) for k in range(3)}
    monkeypatch.setattr(sgf, "pins_of", lambda cell: (["A"], ["Y"]))
    monkeypatch.setattr(sgf.nl, "read", lambda netlist, cell: ("", ["A", "Y", "VDD", "VSS"]))
    monkeypatch.setattr(sgf.vmodel, "evaluate", lambda *a: [{"Y": w} for w in want])
    monkeypatch.setattr(sgf, "deck", lambda *a: "")
    monkeypatch.setattr(sgf, "sim", lambda *a, **k: NS(log=log, measures=meas))
    monkeypatch.setattr(sgf, "read_wave", lambda p: {"time": np.array(t),
                                                     "v(y)": np.array(v)})
    r = sgf.check("hvinv_1", "typ", netlist=tmp_path / "n.spice", run_dir=tmp_path)
    assert not r.failures
    assert r.max_settle_s == pytest.approx(1.2e-9, abs=2e-12)


# ================================================================ lurdet.flow

from lurdet.flow import minarea as fmin           # noqa: E402
from lurdet.flow import run as frun               # noqa: E402


@ORDERS
def test_minarea_spacing_worst_over_widths(order):
    """minarea.spacing: the spacing of the widest parallel-run column that `run` reaches, the
    worst (largest) over the neighbour's width rows."""
    prl = [0.0, 0.5, 1.5]
    rows = both(order, (0.1, [0.2, 0.25, 0.3]), (0.4, [0.2, 0.45, 0.5]))
    assert fmin.spacing((prl, rows), 1.0) == 0.45
    assert fmin.spacing((prl, rows), 0.2) == 0.2
    assert fmin.spacing((prl, rows), 2.0) == 0.5


@ORDERS
def test_tap_check_worst_is_widest_gap(order, tmp_path):
    """tap_check: the worst tap spacing is the widest of a row's centre-to-centre gaps."""
    tap = tech.row()["tap"]["cell"]
    w = 1000                                           # DEF units
    g1, g2 = both(order, 10000, 25000)
    xs = [0, g1, g1 + g2]
    comps = "\n".join(f"- t{n} {tap} + PLACED ( {x} 0 ) N ;" for n, x in enumerate(xs))
    total = xs[-1] + w
    d = tmp_path / "t.def"
    d.write_text(f"ROW r0 site 0 0 N DO {total // 10} BY 1 STEP 10 0 ;\n"
                 f"COMPONENTS {len(xs)} ;\n{comps}\nEND COMPONENTS\n")
    problems, worst = frun.tap_check(d, {tap: w})
    assert not problems
    assert worst == same(25.0)


@ORDERS
def test_flow_log_setup_from_max_hold_from_min(order):
    """parse_log: the per-edge setup slack comes from the max-delay paths, the hold slack from
    the min-delay paths, in whichever order the log gives them."""
    lines = ["LURDET-EDGE typ max rise fall 1.2500", "LURDET-EDGE typ min rise fall 0.0300"]
    text = "\n".join(["LURDET-TIMING typ wns 1.0 tns 0.0 hold_wns 0.03 hold_tns 0.0"]
                     + both(order, *lines)) + "\n"
    e = frun.parse_log(text)["timing"]["typ"]["edges"]["rise->fall"]
    assert e == {"setup_ns": 1.25, "hold_ns": 0.03}


# ================================================================ indep (the independent bench)

from indep import bench as ib                     # noqa: E402
from indep import energy as ie                    # noqa: E402
from indep import qcrit as iq                     # noqa: E402
from indep import seq as iseq                     # noqa: E402
from indep import seqleak as isl                  # noqa: E402


def test_indep_tolerances_larger_of_relative_and_floor():
    """bench.within / energy.within / seq.pushout_allowed: the larger of the relative part and the
    floor; in each regime just inside passes and just past fails."""
    for within in (lambda s, t, r, a: ib.within(s, t, r, a), ie.within):
        assert within(1e-9 * 1.049, 1e-9, 0.05, 2e-12)          # rel 50 ps > 2 ps
        assert not within(1e-9 * 1.051, 1e-9, 0.05, 2e-12)
        assert within(10e-12 + 1.9e-12, 10e-12, 0.05, 2e-12)    # floor 2 ps > rel 0.5 ps
        assert not within(10e-12 + 2.1e-12, 10e-12, 0.05, 2e-12)
    assert iseq.pushout_allowed(1e-9, 0.1, 2e-11) == same(0.1 * 1e-9)
    assert iseq.pushout_allowed(-1e-9, 0.1, 2e-11) == same(0.1 * 1e-9)
    assert iseq.pushout_allowed(1e-11, 0.1, 2e-11) == 2e-11


@ORDERS
def test_indep_qcrit_pick_least_figure(order):
    """indep.qcrit.pick: the weakest record with a figure (`min`), bounds left out."""
    a, b = _rec("n1", "high", 0, 7.5), _rec("n2", "low", 1, 3.2)
    lt = _rec("n3", "low", 0, 0.5, "<")
    levels = [{"node": n, "phase": p, "stored": st, "pull": "up"}
              for n, p, st in (("n1", "high", 0), ("n2", "low", 1), ("n3", "low", 0))]
    got = iq.pick({"least": both(order, a, b) + [lt], "levels": levels})
    assert got["node"] == "n2" and got["qcrit_fc"] == 3.2 and got["pull"] == "up"
    assert iq.pick({"least": [lt], "levels": levels}) is None


def _net(tmp_path, cell):
    p = tmp_path / f"{cell}.spice"
    p.write_text(f".subckt {cell} A Y VDD VSS\n.ends\n")
    return p


@ORDERS
def test_indep_seq_clear_larger_of_clk_levels(order, tmp_path, monkeypatch):
    """indep.seq.measure: the clear arc's simulated figure is the larger of the CLK-low and
    CLK-high instances (`max(sv, v)`; the contract)."""
    vdd = 3.3
    sc = NS(reset="RESET_B", reset_active=0, clock="CLK")
    cq = [("clear", "cell_fall", (0, 0), 0.2e-9, 0.01e-12, 0.5e-9),
          ("clear", "fall_transition", (0, 0), 0.2e-9, 0.01e-12, 0.3e-9)]
    d = dict(zip((0, 1), both(order, 0.3e-9, 0.6e-9)))
    tr = dict(zip((0, 1), both(order, 0.5e-9, 0.2e-9)))
    sim = {(0.2e-9, 0.01e-12): {("clear", lv): {"levels": (vdd, 0.0), "want": (1, 0),
                                                "delay": d[lv], "trans": tr[lv]}
                                for lv in (0, 1)}}
    monkeypatch.setattr(iseq, "plan", lambda lib, cell, p, c: (sc, cq, [], {}, []))
    monkeypatch.setattr(iseq, "clk_q", lambda *a, **k: sim)
    monkeypatch.setattr(iseq, "bisect", lambda cell, net, ports, sc, lib, corner, searches, *a:
                        ({s.key: iseq.SearchResult(1e-10, 1e-12, s) for s in searches}, None))
    monkeypatch.setattr(ib, "subckt_ports", lambda text, cell: [])
    cfg = {"seq": {"steps": 4, "constraint_range_ns": [-1, 1], "pulse_range_ns": [0, 1]}}
    m = iseq.measure(None, "c", {"vdd": vdd}, cfg, _net(tmp_path, "c"), tmp_path, [], [])
    got = {name: sv for tt, name, idx, s, c, tv, sv, problem in m.clk_q}
    assert got == {"cell_fall": same(0.6e-9), "fall_transition": same(0.5e-9)}


def _sr(key, value, resolution=1e-12, bound=False):
    s = iseq.Search(key, 0.0, 1e-9, 0.2e-9, 0.2e-9)
    s.bound = bound
    return iseq.SearchResult(value, resolution, s)


@ORDERS
def test_indep_seq_pulse_width_the_wider_counts(order, tmp_path, monkeypatch):
    """indep.seq.check: a pulse width is compared with the wider of its searches (D = 0 / 1 for
    the clock, CLK low / high for the reset)."""
    rs = both(order, _sr(("mpw", "high", 0), 0.2e-9), _sr(("mpw", "high", 1), 0.5e-9))
    rr = both(order, _sr(("rmpw", "low", 0), 0.45e-9), _sr(("rmpw", "low", 1), 0.15e-9))
    m = iseq.Measured(cell=NS(clock="CLK"), pulse={"high": (0.5e-9, rs),
                                                   "RESET_B low": (0.45e-9, rr)})
    monkeypatch.setattr(iseq.libread, "read", lambda p: NS())
    monkeypatch.setattr(ib, "corner_mismatch", lambda lib, corner: [])
    monkeypatch.setattr(iseq, "measure", lambda *a: m)
    monkeypatch.setattr(isl, "check_into", lambda *a: None)
    import indep.seqpower as isp
    monkeypatch.setattr(isp, "clock_gated", lambda cell: False)
    cfg = {"tolerance": {"rel": 0.05, "abs_s": 2e-12},
           "seq_tolerance": {"resolution_s": 1e-12, "rel": 0.01, "abs_s": 1e-12}}
    res = iseq.check("x.lib", "c", {"name": "typ", "vdd": 3.3}, cfg, netlist=_net(tmp_path, "c"),
                     run_dir=tmp_path, points=[(0, 0)], cpoints=[(0, 0)])
    got = {c.entry: c.sim_value for c in res.checks}
    assert got == {"min_pulse_width_high": 0.5e-9, "RESET_B min_pulse_width_low": 0.45e-9}
    assert not res.failures


@ORDERS
def test_indep_seq_grid_pulse_widest_and_coarsest_resolution(order, tmp_path, monkeypatch):
    """indep.seq.simulate_grid: each pulse width the widest of its searches, the resolution the
    coarsest (largest) of the constraint searches'."""
    cons = [("setup_rising", "rise_constraint", (0, 0), 0.2e-9, 0.2e-9, 0.1e-9,
             _sr(("setup", "rise", "rise"), 0.1e-9, r)) for r in both(order, 1e-12, 4e-12)]
    cons[1] = ("hold_rising",) + cons[1][1:]
    m = iseq.Measured(cell=None, constraints=cons, pulse={
        "high": (None, both(order, _sr(("mpw", "high", 0), 0.3e-9),
                            _sr(("mpw", "high", 1), 0.7e-9)))})
    lr = iseq.libread
    monkeypatch.setattr(lr, "read", lambda p: NS())
    monkeypatch.setattr(lr, "seq_cell", lambda lib, cell: NS(out="Q", clock="CLK", data="D"))
    monkeypatch.setattr(lr, "timing_group", lambda *a: None)
    monkeypatch.setattr(lr, "table", lambda *a: NS(slews=[0.2], loads=[0.01]))
    monkeypatch.setattr(lr, "constraint_table", lambda *a: NS(d_slews=[0.2], clk_slews=[0.2]))
    monkeypatch.setattr(iseq, "measure", lambda *a: m)
    monkeypatch.setattr(ib, "subckt_ports", lambda text, cell: [])
    monkeypatch.setattr(isl, "simulate", lambda *a: {})
    monkeypatch.setattr(isl.Cond, "from_spec", classmethod(lambda cls: None))
    out = iseq.simulate_grid("x.lib", "c", {"vdd": 3.3}, {}, _net(tmp_path, "c"), tmp_path)
    assert out["pulse"]["high"] == 0.7e-9
    assert out["resolution"] == 4e-12


@ORDERS
@pytest.mark.parametrize("mixed", [True, False], ids=["one_default", "all_tight"])
def test_indep_seqleak_mean_and_looser_floor(order, mixed, tmp_path, monkeypatch):
    """indep.seqleak.check_into: cell_leakage_power is held to the mean of the states' leakage
    (6 pW), with the looser floor when any state needed ngspice's default tolerances."""
    tols = both(order, "tight", "default" if mixed else "tight")
    pw = both(order, 2e-12, 10e-12)
    sim = {isl.State(0, 0, 0): isl.Figure(pw[0], tols[0], 0.0),
           isl.State(1, 1, 1): isl.Figure(pw[1], tols[1], 3.3)}
    monkeypatch.setattr(isl.libread, "seq_cell", lambda lib, cell: NS(invert=False, reset=None,
                                                                      clock="CLK", data="D"))
    monkeypatch.setattr(ib, "subckt_ports", lambda text, cell: [])
    monkeypatch.setattr(isl.Cond, "from_spec", classmethod(lambda cls: None))
    monkeypatch.setattr(isl.libread, "leakage", lambda lib, cell: (6e-12, []))
    monkeypatch.setattr(isl, "simulate", lambda *a: sim)
    monkeypatch.setattr(isl, "label", lambda sc, st: str(st))
    res = iseq.Result(lib=Path("x.lib"), cell="c", corner="typ")
    cfg = {"seq_leakage": {"rel": 0.01, "floor": 0.1e-12, "floor_default_tol": 5e-12}}
    isl.check_into(res, iseq.Check, None, "c", {"vdd": 3.3}, cfg, _net(tmp_path, "c"), tmp_path,
                   "m.lib")
    c = [x for x in res.checks if x.entry.startswith("cell_leakage_power")]
    assert len(c) == 1 and c[0].sim_value == same(6e-12) and c[0].ok
    assert c[0].floor == (5e-12 if mixed else 0.1e-12)


def _energy_setup(order, monkeypatch):
    slews, loads = [0.1e-9, 1e-9], [0.01e-12]
    grids = {("A", "Y"): ((), slews, loads)}
    rise = both(order, 2e-15, 6e-15)
    fall = both(order, 5e-15, 1e-15)
    sim = ie.Sim(cap={ie.Switch("A", "Y", (), s, loads[0]): {"rise": r, "fall": f}
                      for s, r, f in zip(slews, rise, fall)},
                 energy={ie.Switch("A", "Y", (), s, loads[0]): {"rise": 1e-15, "fall": 1e-15}
                         for s in slews},
                 leakage=dict(zip([(("A", 0),), (("A", 1),)], both(order, 10e-12, 50e-12))))
    monkeypatch.setattr(ie.libread, "read", lambda p: NS())
    monkeypatch.setattr(ib, "subckt_ports", lambda text, cell: [])
    monkeypatch.setattr(ib, "corner_mismatch", lambda lib, corner: [])
    monkeypatch.setattr(ie, "plan", lambda lib, cell, points: (["A"], ["Y"], {"Y": "!A"}, [1],
                                                               grids, [], []))
    monkeypatch.setattr(ie, "simulate", lambda *a: sim)


@ORDERS
def test_indep_energy_means_and_ranges(order, tmp_path, monkeypatch):
    """indep.energy.check: cell_leakage_power against the mean of the states (30 pW); an input's
    rise_/fall_capacitance against the means of its ramps, capacitance their mean, each range's
    ends against the least and greatest."""
    _energy_setup(order, monkeypatch)
    caps = {"A": {"capacitance": 3.5e-15, "rise_capacitance": 4e-15, "fall_capacitance": 3e-15,
                  "rise_capacitance_range": (2e-15, 6e-15),
                  "fall_capacitance_range": (1e-15, 5e-15)}}
    monkeypatch.setattr(ie.libread, "leakage", lambda lib, cell: (30e-12, []))
    monkeypatch.setattr(ie.libread, "capacitances", lambda lib, cell: caps)
    tol = {k: {"rel": 0.01, "floor": 1e-20} for k in ie.KINDS}
    res = ie.check("x.lib", "c", {"name": "typ", "vdd": 3.3}, [], tol,
                   netlist=_net(tmp_path, "c"), run_dir=tmp_path)
    got = {c.entry: c.sim_value for c in res.checks}
    assert got == {"cell_leakage_power (mean of states)": same(30e-12),
                   "A capacitance": same(3.5e-15),
                   "A rise_capacitance": same(4e-15),
                   "A fall_capacitance": same(3e-15),
                   "A rise_capacitance_range min": 2e-15, "A rise_capacitance_range max": 6e-15,
                   "A fall_capacitance_range min": 1e-15, "A fall_capacitance_range max": 5e-15}
    assert all(c.ok for c in res.checks)


@ORDERS
def test_indep_energy_grid_capacitance_figures(order, tmp_path, monkeypatch):
    """indep.energy.simulate_grid: the same capacitance figures (means, least, greatest)."""
    _energy_setup(order, monkeypatch)
    out = ie.simulate_grid("x.lib", "c", {"name": "typ", "vdd": 3.3},
                           netlist=_net(tmp_path, "c"), run_dir=tmp_path)
    assert out["cap"]["A"] == {"capacitance": same(3.5e-15),
                               "rise_capacitance": same(4e-15),
                               "fall_capacitance": same(3e-15),
                               "rise_capacitance_range": (2e-15, 6e-15),
                               "fall_capacitance_range": (1e-15, 5e-15)}


@ORDERS
def test_flow_cts_root_buffer_is_widest(order, monkeypatch):
    """config.settings: the clock tree's root buffer is the widest buffer cell (`max` by
    width)."""
    from lurdet.flow import config as fcfg
    widths = dict(zip(both(order, "hvbuf_1", "hvbuf_4"), (1.9, 5.3)))
    monkeypatch.setattr(fcfg, "kit", lambda: NS(tech_lef="t.lef"))
    monkeypatch.setattr(fcfg, "floorplan", lambda: {"die": (0, 0, 1, 1), "core": (0, 0, 1, 1)})
    monkeypatch.setattr(fcfg, "cts_buffers", lambda: list(widths))
    monkeypatch.setattr(fcfg, "_cell_area", lambda c: (widths[c], 3.78))
    monkeypatch.setattr(fcfg, "library_file", lambda c: f"{c}.lib")
    monkeypatch.setattr(fcfg, "rc_rules", lambda c: f"{c}.rules")
    s = fcfg.settings()
    assert s["cts_root_buffer"] == ("hvbuf_4" if order == 0 else "hvbuf_1")


# ---- the block flow's worst slack per edge pair (Tcl, block/flow.tcl) ------------------------

def _tcl_proc(name):
    """The text of proc `name` in block/flow.tcl (from 'proc name' to its closing brace at the
    start of a line)."""
    text = (REPO / "block" / "flow.tcl").read_text()
    m = re.search(rf"(?ms)^proc {name} .*?^}}$", text)
    assert m, f"block/flow.tcl has no proc {name}"
    return m.group(0)


def _tclsh(script):
    import shutil
    import toolslots
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        f = Path(d) / "t.tcl"                  # a script file: tclsh exits 1 on an error in it
        f.write_text(script)
        r = toolslots.run([tclsh, str(f)], capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout.strip(), r.stderr


@pytest.mark.parametrize("slacks", [[0.3, -0.1, 0.2], [0.2, -0.1, 0.3], [-0.1, 0.3], [0.3, -0.1]])
def test_flow_edge_worst_slack_is_the_least_in_either_order(slacks):
    """LURDET-EDGE reports the least slack of an edge pair's path groups: on unequal slacks in
    both orders the proc gives the least (the greatest, were min and max swapped, is 0.3)."""
    rc, out, err = _tclsh(_tcl_proc("lurdet_worst") + f"\nputs [lurdet_worst {{{' '.join(map(str, slacks))}}}]\n")
    assert rc == 0, err
    assert float(out) == -0.1


def test_flow_edge_worst_slack_refuses_no_slack():
    rc, _, err = _tclsh(_tcl_proc("lurdet_worst") + "\nputs [lurdet_worst {}]\n")
    assert rc != 0 and "no slack" in err


def test_flow_edge_lines_use_the_proc():
    text = (REPO / "block" / "flow.tcl").read_text()
    assert "set worst [lurdet_worst [lmap pe $pes {$pe slack}]]" in text
    assert "tcl::mathfunc::min" not in text.replace(_tcl_proc("lurdet_worst"), "")
