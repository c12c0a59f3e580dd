"""The sequential gate (lurdet.simgate.seq) on every seq cell of tech/cells.txt, at typ (mos_tt
3.30 V 25 C) and slow (mos_ss 3.00 V 125 C), on build/pex/<cell>.spice.  Assumes `make all lib
verilog` ran; fails, naming the file, if not.

1. Bounds on numbers: the 10 % CLK->Q push-out, the output bands over a whole interval (one
   sample out of band in the middle fails), the 10 us retention, the supply bound; the Liberty's
   setup read and interpolated (tests/cases/sim/seq_setup.lib), and its errors.
2. The edge program: every reference and case starts from a state written with a long setup,
   D at the Liberty setup + SETUP_MARGIN_S, four transparency windows at both clock levels
   with both states.
3. End to end, per cell and corner:
   - the four D-before-edge cases with D at the Liberty setup + 50 ps pass (just inside), and
     each of them fails with D at the Liberty setup - 50 ps (just past);
   - the transparency windows pass;
   - Q holds 10 us with the clock stopped high and low; the retention is measured to 640 us;
   - the supply current per state, under the cell's bound;
   - the Verilog model (Icarus -gspecify) gives the SPICE levels before and after every edge.
   A cell with a reset (cell.yaml `reset:`, hvdetffr_1) runs the same with the reset held
   released, and its edge program goes on with the reset segment: the reset clears Q with the
   clock steady low and high and D at 1 and 0, holds it across a rising and a falling edge with
   D = 1, and is released at the Liberty's recovery + 50 ps before each edge (the edge takes D)
   and at its removal + 50 ps after each edge (the edge is ignored); at recovery - 50 ps and
   removal - 50 ps every one of these four cases fails.  Its supply states include the reset
   asserted.  Until the characterized Liberty holds such a cell, its figures come from the
   reference Liberty tests/cases/sim/seq_reset_<corner>.lib (the gate's own bisection on the
   stand-in netlist); test_liberty_of_the_gate_has_every_seq_cell fails until then.
4. Damaged copies (tests/cases/sim/damages.yaml) that must fail: hvdetffs_1 with node 4 cut
   from MP2 (the four-case gate), a leak across its input pass device (retention), a rail leak
   just past the supply bound (and one just inside, which passes), a single-edge Verilog model;
   hvdetffr_1 with the gate of latch A's reset nMOS (MNA2) cut off RESET_B (the reset segment).
"""
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from conftest import need, unbuilt_listed
from lurdet import REPO, tech
from lurdet.simgate import netlist as nl
from lurdet.simgate import seq
from lurdet.simgate.functional import HIGH_FRAC, LOW_FRAC

CASES = REPO / "tests" / "cases" / "sim"
RUN = REPO / "build" / "run" / "sim" / "seq" / "tests"
DAMAGES = yaml.safe_load((CASES / "damages.yaml").read_text())
CORNERS = list(tech.corners())
SEQ = seq.seq_cells()
PAIRS = [(c, k) for c in SEQ for k in CORNERS]


def pex(cell):
    return need(seq.PEX / f"{cell}.spice")[0]


def reference_lib(corner):
    return CASES / f"seq_reset_{corner}.lib"


def gate_lib(cell, corner):
    """The Liberty the gate reads (build/lib, else lib/) when it holds the cell; else, for a cell
    the reference Liberty holds (a flop with reset before its characterization), that one."""
    lib = seq.liberty_path(corner)
    if f"cell ({cell})" in lib.read_text():
        return lib
    ref = reference_lib(corner)
    if f"cell ({cell})" in ref.read_text():
        print(f"{lib.relative_to(REPO)} has no {cell}: its figures from {ref.relative_to(REPO)}")
        return ref
    return lib


def test_every_seq_cell_is_in_the_library():
    folders = sorted(p.parent.name for p in (REPO / "cells").glob("*/cell.yaml")
                     if yaml.safe_load(p.read_text()).get("kind") == "seq")
    assert folders, "no seq cell in cells/"
    # a seq cell folder not in tech/cells.txt: a listed miss while GAPS.md names it (no layout)
    for c in folders:
        if c not in tech.cells():
            unbuilt_listed(c)
    assert [c for c in folders if c in tech.cells()], "no seq cell of cells/ in tech/cells.txt"
    for c in SEQ:
        p = seq.pins_of(c)
        assert (p.clock, p.data) == ("CLK", "D") and p.out in ("Q", "Q_N")
        assert p.inverted == (p.out == "Q_N")


# ---- 1. the bounds on numbers -----------------------------------------------------------------

def test_pushout_bound():
    frac, floor = seq.pushout()
    assert frac == 0.10 and 0 <= floor <= 0.05e-9
    for ref in (0.3e-9, 1.0e-9, floor / frac / 2 if floor else 0.05e-9):
        allow = max(frac * ref, floor)
        assert not seq.pushout_fails(ref, ref)
        assert not seq.pushout_fails(ref + allow, ref)       # 'at most' passes
        assert not seq.pushout_fails(ref + allow - 1e-13, ref)
        assert seq.pushout_fails(ref + allow + 1e-13, ref)
    assert seq.pushout_fails(None, 0.3e-9)                   # never crossed 50 %
    assert seq.pushout_fails(0.3e-9, None)                   # no reference


@pytest.mark.parametrize("want", ["0", "1"])
def test_band_is_checked_at_every_point(want):
    vdd = 3.0
    t = np.arange(0, 10e-9, 10e-12)
    v = np.full_like(t, 0.0 if want == "0" else vdd)
    assert seq.band_exit(t, v, 0, 10e-9, want, vdd) is None
    # one point out of band in the middle (a glitch) fails; the end sample alone would pass
    g = v.copy()
    j = len(t) // 2
    edge = LOW_FRAC * vdd if want == "0" else HIGH_FRAC * vdd
    g[j] = edge + (1e-3 if want == "0" else -1e-3)
    x = seq.band_exit(t, g, 0, 10e-9, want, vdd)
    assert x is not None and x[0] == pytest.approx(t[j], rel=1e-9, abs=0)
    # just inside the band at that point passes
    g[j] = edge - (1e-3 if want == "0" else -1e-3)
    assert seq.band_exit(t, g, 0, 10e-9, want, vdd) is None
    # outside the checked interval it does not count
    g[j] = vdd - v[j]
    assert seq.band_exit(t, g, 0, t[j - 1], want, vdd) is None


def test_crossing():
    t = np.linspace(0, 1e-9, 101)
    v = 3.0 * t / 1e-9
    assert seq.crossing(t, v, 0, 1e-9, 1.5, rising=True) == pytest.approx(0.5e-9, rel=1e-9, abs=0)
    assert seq.crossing(t, v, 0, 1e-9, 1.5, rising=False) is None
    assert seq.crossing(t, v, 0.6e-9, 1e-9, 1.5, rising=True) is None


def test_retention_bound():
    assert seq.RETENTION_MIN_S == 10e-6
    assert not seq.retention_fails(None)                     # held to the measurement bound
    assert not seq.retention_fails(10e-6)
    assert not seq.retention_fails(10.001e-6)
    assert seq.retention_fails(9.999e-6)
    assert seq.RETENTION_MIN_S * 2 ** seq.RETENTION_DOUBLINGS == pytest.approx(640e-6, rel=1e-9, abs=0)


def test_supply_bound():
    b = 1e-9
    assert not seq.supply_fails(0.999e-9, -0.999e-9, b)
    assert seq.supply_fails(1.001e-9, 0.0, b) and seq.supply_fails(0.0, -1.001e-9, b)
    assert seq.supply_fails(b, 0.0, b)                       # 'below': the bound itself fails
    for c in SEQ:
        bound, why = seq.supply_bound(c)
        assert bound > 0 and why


def test_liberty_setups_are_read_and_interpolated(tmp_path):
    lib = CASES / "seq_setup.lib"
    s = seq.liberty_setups("hvdetffs_1", "typ", lib)
    assert seq.bench()[0] == pytest.approx(0.2e-9, rel=1e-9, abs=0)
    # bilinear at D transition 0.2 ns, CLK transition 0.2 ns between the grid points 0.05, 0.6
    f = (0.2 - 0.05) / 0.55
    lin = lambda a, b: a + (b - a) * f   # noqa: E731
    want = {("rise", "rise"): lin(lin(0.10, 0.21), lin(0.32, 0.43)),
            ("rise", "fall"): lin(lin(1.0, 1.1), lin(1.2, 1.3)),
            ("fall", "rise"): 0.40,
            ("fall", "fall"): lin(lin(-0.05, 0.06), lin(0.06, 0.17))}
    for k, v in want.items():
        assert s[k] == pytest.approx(v * 1e-9, abs=1e-15), k
    text = lib.read_text()
    bad = tmp_path / "no_falling.lib"
    bad.write_text(text.replace("setup_falling", "hold_falling"))
    with pytest.raises(seq.SeqError, match="lacks setup for D fall before CLK fall, D rise before CLK fall$"):
        seq.liberty_setups("hvdetffs_1", "typ", bad)
    bad.write_text(text.replace('related_pin : "CLK";\n        timing_type : setup_rising',
                                'related_pin : "D";\n        timing_type : setup_rising'))
    with pytest.raises(seq.SeqError, match="not CLK"):
        seq.liberty_setups("hvdetffs_1", "typ", bad)
    bad.write_text(text.replace("cell (hvdetffs_1)", "cell (other)"))
    with pytest.raises(seq.SeqError, match="no cell hvdetffs_1"):
        seq.liberty_setups("hvdetffs_1", "typ", bad)
    with pytest.raises(seq.SeqError, match="no such Liberty"):
        seq.liberty_setups("hvdetffs_1", "typ", tmp_path / "none.lib")


def test_liberty_of_the_gate_has_every_seq_cell():
    for c in SEQ:
        for k in CORNERS:
            s = seq.liberty_setups(c, k)
            assert set(s) == set(seq.CASE_KEYS)
            if seq.pins_of(c).reset:
                r = seq.liberty_resets(c, k)
                assert set(r) == set(seq.RESET_KEYS)
                s.update(r)
            print(c, k, seq.liberty_path(k).relative_to(REPO),
                  {seq.case_name(key): f"{v * 1e9:.4f} ns" for key, v in s.items()})


def test_liberty_resets_are_read(tmp_path):
    """The reset pin's recovery / removal (rise_constraint of an active-low reset's release) from
    the reference Liberty, and its errors."""
    lib = reference_lib("typ")
    r = seq.liberty_resets("hvdetffr_1", "typ", lib)
    assert set(r) == set(seq.RESET_KEYS)
    text = lib.read_text()
    for tt, key in seq.RESET_TYPES.items():
        i = text.index(f"timing_type : {tt};")
        v = float(text[text.index('values ("', i) + 9:].split('"')[0])
        assert r[key] == pytest.approx(v * 1e-9, abs=1e-16), tt
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("removal_falling", "hold_falling"))
    with pytest.raises(seq.SeqError, match="lacks removal_falling$"):
        seq.liberty_resets("hvdetffr_1", "typ", bad)
    i = text.index("timing_type : recovery_rising")
    j = text.rindex('related_pin : "CLK"', 0, i)
    bad.write_text(text[:j] + 'related_pin : "D"' + text[j + len('related_pin : "CLK"'):])
    with pytest.raises(seq.SeqError, match="recovery_rising is related to"):
        seq.liberty_resets("hvdetffr_1", "typ", bad)
    bad.write_text(text.replace("pin (RESET_B)", "pin (RST)"))
    with pytest.raises(seq.SeqError, match="has no pin RESET_B"):
        seq.liberty_resets("hvdetffr_1", "typ", bad)
    with pytest.raises(seq.SeqError, match="no reset pin"):
        seq.liberty_resets("hvdetffk_1", "typ", lib)


# ---- 2. the edge program ----------------------------------------------------------------------

def test_program():
    setups = {k: (0.1 + 0.2 * i) * 1e-9 for i, k in enumerate(seq.CASE_KEYS)}
    edges, d_ev, tstop = seq.program(setups)
    assert [e.edge for e in edges] == ["rise", "fall"] * (len(edges) // 2)
    d_at = lambda t: ([v for tt, v in d_ev if tt < t] or [0])[-1]    # noqa: E731
    for role in ("ref", "case"):
        rows = [(k, e) for k, e in enumerate(edges) if e.role == role]
        assert sorted(e.key for _, e in rows) == sorted(seq.CASE_KEYS)
        for k, e in rows:
            prev = edges[k - 1]
            edge, ddir = e.key
            new = 1 if ddir == "rise" else 0
            assert e.edge == edge and e.state == new and prev.state == 1 - new
            # the old state was written with D settled a long setup before
            assert prev.role == "init" and d_at(prev.t - seq.long_setup_s() + 1e-15) == 1 - new
            want = seq.long_setup_s() if role == "ref" else setups[e.key] + seq.SETUP_MARGIN_S
            assert e.setup == pytest.approx(want, rel=1e-9, abs=0)
            td = [tt for tt, v in d_ev if prev.t < tt < e.t + 1e-9 and v == new]
            assert td == [pytest.approx(e.t - want, rel=1e-9, abs=0)]
    holds = [(e.edge, e.state, len(e.toggles)) for e in edges if e.toggles]
    assert sorted(holds) == sorted([("rise", 0, seq.TOGGLES), ("fall", 1, seq.TOGGLES),
                                    ("rise", 1, seq.TOGGLES), ("fall", 0, seq.TOGGLES)])
    for k, e in enumerate(edges):
        if e.toggles:
            t_next = edges[k + 1].t if k + 1 < len(edges) else tstop
            assert e.t + seq.SETTLE_BOUND_S <= e.toggles[0] and e.toggles[-1] < t_next
            assert d_at(t_next - seq.long_setup_s() - 1e-12) == e.state   # D came back
    # a setup so long that D would change before the previous edge is a clear error
    with pytest.raises(seq.SeqError, match="not after the previous edge"):
        seq.program({k: seq.PERIOD_S for k in seq.CASE_KEYS})


def test_reset_program():
    """The reset segment: the clear cases (1 stored by two edges, the clock steady, D 1 and 0),
    the edges the reset holds, each recovery reference and case released its time before its
    edge and each removal case after it, with D = 1 and the reset asserted before."""
    setups = {k: 0.2e-9 for k in seq.CASE_KEYS}
    resets = {("recovery", "rise"): 0.13e-9, ("recovery", "fall"): 0.01e-9,
              ("removal", "rise"): -0.06e-9, ("removal", "fall"): 0.05e-9}
    edges, d_ev, t0 = seq.program(setups)
    base = len(edges)
    r_ev, rst, tstop = seq.reset_program(edges, d_ev, t0, resets, margin=seq.SETUP_MARGIN_S)
    assert edges[base].t == pytest.approx(t0, rel=1e-9, abs=0) and tstop > edges[-1].t
    assert [e.edge for e in edges] == (["rise", "fall"] * len(edges))[:len(edges)]
    assert [a for _, a in r_ev] == [1, 0] * (len(r_ev) // 2)      # asserted, released, ...
    assert [x.t for x in rst] == sorted(x.t for x in rst) == [t for t, _ in r_ev]
    d_at = lambda t: ([v for tt, v in d_ev if tt < t] or [0])[-1]    # noqa: E731
    low_at = lambda t: bool([a for tt, a in r_ev if tt < t][-1:] == [1])   # noqa: E731
    clears = [x for x in rst if x.role == "clear"]
    assert sorted((x.clock, x.d) for x in clears) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for x in clears:
        prev = [e for e in edges if e.t < x.t]
        assert prev[-1].state == 1 and prev[-2].state == 1 and not prev[-1].reset_low
        assert (prev[-1].edge == "rise") == bool(x.clock) and d_at(x.t) == x.d
    held = [e for e in edges if e.role == "rst_hold"]
    assert sorted(e.edge for e in held) == ["fall", "rise"]
    assert all(e.reset_low and e.state == 0 and d_at(e.t) == 1 for e in held)
    for role, keys in (("rec_ref", [k for k in seq.RESET_KEYS if k[0] == "recovery"]),
                       ("rec", [k for k in seq.RESET_KEYS if k[0] == "recovery"]),
                       ("rem", [k for k in seq.RESET_KEYS if k[0] == "removal"])):
        rows = [e for e in edges if e.role == role]
        assert sorted(e.key for e in rows) == sorted(keys)
        for e in rows:
            want = seq.long_setup_s() if role == "rec_ref" else resets[e.key] + seq.SETUP_MARGIN_S
            assert e.edge == e.key[1] and e.release == pytest.approx(want, rel=1e-9, abs=0)
            assert d_at(e.t - seq.long_setup_s() + 1e-15) == 1          # D = 1 settled
            tr = e.t - want if role != "rem" else e.t + want
            assert any(abs(t - tr) < 1e-15 and a == 0 for t, a in r_ev)
            # a removal case's edge is one the reset holds (its release may come just before
            # it where the Liberty's removal is negative)
            assert e.reset_low == (role == "rem")
            assert low_at(e.t) == (role == "rem" and e.release > 0)
            # asserted before: the state is the reset's 0 when the release comes
            ta = max(t for t, a in r_ev if a == 1 and t < min(tr, e.t))
            assert min(tr, e.t) - ta >= seq.RST_LOW_S - 1e-15
            assert e.state == (1 if role != "rem" else 0)
    # a removal case's output is watched rst_watch_s() after its release before the next event
    for e in (e for e in edges if e.role == "rem"):
        nxt = min([x.t for x in rst if x.t > e.t + e.release + 1e-15]
                  + [x.t for x in edges if x.t > e.t])
        assert nxt - (e.t + e.release) >= seq.rst_watch_s() - 1e-15
    # a recovery so long that the release would come before the assertion is a clear error
    big = dict(resets)
    big[("recovery", "rise")] = 7e-9
    edges, d_ev, t0 = seq.program(setups)
    with pytest.raises(seq.SeqError, match="not after its previous change"):
        seq.reset_program(edges, d_ev, t0, big)


# ---- 3. end to end ------------------------------------------------------------------------------

_edges = {}


def edges_result(cell, corner):
    if (cell, corner) not in _edges:
        _edges[(cell, corner)] = seq.edges(cell, corner, netlist=pex(cell),
                                           lib_path=gate_lib(cell, corner),
                                           run_dir=RUN / f"edges_{cell}_{corner}")
    return _edges[(cell, corner)]


@pytest.mark.parametrize("cell,corner", PAIRS)
def test_four_cases_just_inside_the_setup(cell, corner):
    r = edges_result(cell, corner)
    print(r.summary())
    assert r.ok, r.summary()
    assert sorted(c.key for c in r.cases) == sorted(seq.CASE_KEYS)
    assert all(c.ok and not seq.pushout_fails(c.delay_s, c.ref_s) for c in r.cases)
    assert r.hold_windows == 4
    assert set(seq.CASE_KEYS) <= set(r.refs) and all(v > 0 for v in r.refs.values())
    if seq.pins_of(cell).reset:
        assert [c.key for c in r.reset_cases] == seq.RESET_KEYS and all(c.ok for c in r.reset_cases)
        assert sorted((c.clock, c.d) for c in r.clears) == [(0, 0), (0, 1), (1, 0), (1, 1)]
        assert all(c.ok and 0 < c.delay_s < seq.SETTLE_BOUND_S for c in r.clears)
        assert r.reset_held_edges == 2
    else:
        assert not r.reset_cases and not r.clears and not r.r_events


@pytest.mark.parametrize("cell,corner", PAIRS)
def test_four_cases_just_past_the_setup_fail(cell, corner):
    r = seq.edges(cell, corner, netlist=pex(cell), margin=-seq.SETUP_MARGIN_S,
                  lib_path=gate_lib(cell, corner), run_dir=RUN / f"past_{cell}_{corner}")
    print(r.summary())
    assert not r.ok
    bad = [seq.case_name(c.key) for c in r.cases if c.ok]
    assert not bad, f"with D {seq.SETUP_MARGIN_S * 1e12:.0f} ps inside the Liberty setup these " \
                    f"cases still pass (the Liberty's setup is pessimistic by more): {bad}"
    names = [seq.case_name(k) for k in seq.CASE_KEYS]
    if seq.pins_of(cell).reset:
        # the reset released 50 ps inside the Liberty's recovery / removal: each case fails
        assert [c.key for c in r.reset_cases] == seq.RESET_KEYS
        bad = [seq.case_name(c.key) for c in r.reset_cases if c.ok]
        assert not bad, f"released {seq.SETUP_MARGIN_S * 1e12:.0f} ps inside the Liberty's " \
                        f"recovery / removal these cases still pass: {bad}"
        assert all(c.ok for c in r.clears) and len(r.clears) == 4
        names += [seq.case_name(k) for k in seq.RESET_KEYS]
    # every failure belongs to a case (the reference edges, the holds and the clears are unharmed)
    assert all(any(f.startswith(n + ":") for n in names) for f in r.failures), r.failures


@pytest.mark.parametrize("cell,corner", PAIRS)
def test_verilog_model_on_the_same_edges(cell, corner):
    r = edges_result(cell, corner)
    v = seq.verilog(r, run_dir=RUN / f"verilog_{cell}_{corner}")
    print(v.summary())
    assert v.ok, v.summary()
    # two samples per edge (after the settle bound, before the next event); with a reset, two per
    # reset change as well where the next event leaves room
    if not r.resets:
        assert v.compared == len(r.samples) == 2 * len(r.edges) and not v.not_compared
    else:
        # only a removal case released before its edge (a negative removal: the zero-delay model
        # takes the edge) is not compared, from its edge to the next assertion
        neg = [e for e in r.edges if e.role == "rem" and e.release <= 0]
        assert len(v.not_compared) == len(neg)
        ends = [min(x.t for x in r.resets if x.asserted and x.t > e.t) for e in neg]
        blind = [x for x in r.samples if any(e.t < x[2] < t1 for e, t1 in zip(neg, ends))]
        assert v.compared == len(r.samples) - len(blind) > 2 * len(r.edges)
    lib_v = REPO / "build" / "verilog" / "lurdet_hv.v"
    if lib_v.exists() and re.search(rf"\bmodule\s+{cell}\b", lib_v.read_text()):
        assert v.model == lib_v


@pytest.mark.parametrize("cell,corner", PAIRS)
def test_retention(cell, corner):
    r = seq.retention(cell, corner, netlist=pex(cell), run_dir=RUN / f"ret_{cell}_{corner}")
    print(r.summary())
    assert r.ok, r.summary()
    assert len(r.rows) == 4 and {(x.clock, x.stored) for x in r.rows} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert r.bound_s == pytest.approx(640e-6, rel=1e-9, abs=0)
    assert r.retention_s is None or r.retention_s >= seq.RETENTION_MIN_S


_supply = {}


def supply_result(cell, corner):
    if (cell, corner) not in _supply:
        _supply[(cell, corner)] = seq.supply(cell, corner, netlist=pex(cell),
                                             run_dir=RUN / f"supply_{cell}_{corner}")
    return _supply[(cell, corner)]


@pytest.mark.parametrize("cell,corner", PAIRS)
def test_supply_per_state(cell, corner):
    r = supply_result(cell, corner)
    print(r.summary())
    pins = seq.pins_of(cell)
    assert len(r.rows) == (8 if not pins.reset else 12)
    if pins.reset:       # with the reset asserted: its state only, every (CLK, D)
        on = [x for x in r.rows if x.rst == pins.reset_level(True)]
        assert sorted((x.clk, x.d, x.iq) for x in on) == [(c, d, 0) for c in (0, 1) for d in (0, 1)]
    assert r.ok, r.summary()


# ---- 4. damaged copies --------------------------------------------------------------------------

def _nets(d):
    return d["nets"]


def output_pass_devices(text, cell):
    """The pMOS and nMOS whose gate is the clock and whose channel does not touch D: the
    port's output pass devices MP2 and MN2 (possibly several fingers each)."""
    pins = seq.pins_of(cell)
    devs = nl.devices(text, cell)
    pick = lambda t: [d for d in devs if d["type"] == t and _nets(d)["g"] == pins.clock   # noqa: E731
                      and pins.data not in (_nets(d)["d"], _nets(d)["s"])]
    return pick("p"), pick("n")


def node4_by_devices(text, cell):
    """Node 4 of the port: the channel net of MP2 (the pMOS output pass device) that MN2 does
    not share (their shared net is nq)."""
    mp2, mn2 = output_pass_devices(text, cell)
    assert mp2 and mn2, f"{cell}: no output pass devices on the clock"
    n_side = {_nets(d)[x] for d in mn2 for x in "ds"}
    cand = {_nets(d)[x] for d in mp2 for x in "ds"} - n_side
    assert len(cand) == 1, f"{cell}: MP2's channel nets outside MN2's: {cand}"
    return cand.pop()


def cut_node4(text, cell, node, new):
    """Every MP2 terminal on `node` (N, N.t0 ...) renamed to `new`: n4 severed from MP2."""
    mp2, _ = output_pass_devices(text, cell)
    names = {d["name"] for d in mp2}
    out, n = [], 0
    for line in text.splitlines():
        tok = line.split(" ")
        if tok and tok[0] in names:
            for i in (1, 3):                                    # drain and source
                if nl.base_net(tok[i]) == node:
                    tok[i] = new
                    n += 1
            line = " ".join(tok)
        out.append(line)
    assert n >= 1, f"no MP2 terminal on {node}"
    return "\n".join(out) + "\n"


def add_resistor(text, a, b, ohm, name="Rdmg"):
    out = []
    for line in text.splitlines():
        if line.strip().lower().startswith(".ends"):
            out.append(f"{name} {a} {b} {ohm:.6g}")
        out.append(line)
    return "\n".join(out) + "\n"


def write(name, text):
    p = RUN / "damaged" / f"{name}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def test_node4_is_found_by_its_devices():
    d = DAMAGES["cut_node4"]
    text = pex(d["cell"]).read_text()
    n4 = node4_by_devices(text, d["cell"])
    nets = seq.netlist_nets(text, d["cell"])
    if d["node"] in nets:              # the layout labels the paper's node names
        assert n4 == d["node"]
    # and on the hand schematic, whose names are the paper's
    cdl = (REPO / "cells" / d["cell"] / f"{d['cell']}.cdl").read_text()
    xs = re.sub(r"^M", "X", cdl, flags=re.M)
    assert node4_by_devices(xs, d["cell"]) == d["node"]


@pytest.mark.parametrize("corner", CORNERS)
def test_node4_cut_fails_the_four_cases(corner):
    d = DAMAGES["cut_node4"]
    cell = d["cell"]
    good = pex(cell).read_text()
    n4 = node4_by_devices(good, cell)
    bad = cut_node4(good, cell, n4, "n4_cut")
    assert bad != good
    assert sum(a != b for a, b in zip(good.splitlines(), bad.splitlines())) == \
        len(output_pass_devices(good, cell)[0])                # only MP2's lines changed
    r = seq.edges(cell, corner, netlist=write(f"cut_node4_{corner}", bad),
                  run_dir=RUN / f"cut_node4_{corner}")
    print(r.summary())
    assert not r.ok
    # n4 reaches nq through MP2 while the clock is low: the falling-edge cases cannot land
    failed = {c.key for c in r.cases if not c.ok}
    assert {("fall", "rise"), ("fall", "fall")} <= failed, r.summary()


@pytest.mark.parametrize("corner", CORNERS)
def test_leaky_input_pass_device_fails_retention(corner):
    d = DAMAGES["leaky_pass"]
    cell = d["cell"]
    good = pex(cell).read_text()
    pins = seq.pins_of(cell)
    devs = nl.devices(good, cell)
    mp1 = [x for x in devs if x["type"] == "p" and _nets(x)["g"] == pins.clock
           and pins.data in (_nets(x)["d"], _nets(x)["s"])]
    assert mp1, "no input pMOS pass device"
    n1 = {_nets(x)[t] for x in mp1 for t in "ds"} - {pins.data}
    assert len(n1) == 1
    n1 = n1.pop()
    bad = add_resistor(good, pins.data, n1, float(d["ohm"]))
    r = seq.retention(cell, corner, netlist=write(f"leaky_pass_{corner}", bad), doublings=0,
                      run_dir=RUN / f"leaky_pass_{corner}")
    print(r.summary())
    assert not r.ok
    # the clock stopped high with 0 stored and D at 1: n1 floats and the leak charges it
    row = [x for x in r.rows if (x.clock, x.stored) == (1, 0)][0]
    assert row.held_s is not None and row.held_s < seq.RETENTION_MIN_S
    assert any(f.startswith("clock stopped high storing 0") for f in r.failures), r.failures


@pytest.mark.parametrize("side", ["pass", "fail"])
@pytest.mark.parametrize("cell,corner", PAIRS)
def test_supply_bound_end_to_end(cell, corner, side):
    """A resistor between the rails adds V/R to every state: sized from the clean run's worst
    state so that it lands 5 % of the bound inside or past it."""
    clean = supply_result(cell, corner)
    # the resistor's current adds to I(VDD) and I(VSS) alike (signed): size it on the state
    # whose larger signed rail current is the largest
    row = max(clean.rows, key=lambda r: max(r.idd, r.iss))
    worst = max(row.idd, row.iss)
    bound = clean.bound_a
    target = bound * (0.95 if side == "pass" else 1.05)
    assert target > max(abs(r[k]) for r in clean.rows for k in (3, 4)), \
        f"{cell}: a clean state's current is above the target {target:.3e} A"
    vdd = float(tech.corners()[corner]["vdd"])
    ohm = vdd / (target - worst)
    bad = add_resistor(pex(cell).read_text(), "VDD", "VSS", ohm, name="Rdmg_leak")
    r = seq.supply(cell, corner, netlist=write(f"supply_{side}_{cell}_{corner}", bad),
                   states=[tuple(row[:3]) + ((row.rst,) if row.rst is not None else ())],
                   run_dir=RUN / f"supply_{side}_{cell}_{corner}")
    print(r.summary())
    got = max(abs(r.rows[0][3]), abs(r.rows[0][4]))
    assert got == pytest.approx(target, rel=0.01)
    assert r.ok == (side == "pass"), r.summary()


@pytest.mark.parametrize("cell,corner", PAIRS)
def test_single_edge_verilog_model_fails(cell, corner, tmp_path):
    d = DAMAGES["single_edge_model"]
    src = seq.verilog_model(cell).read_text()
    # the cell's own module (the library Verilog holds every cell's)
    i = src.index(f"module {cell} ")
    j = src.index("endmodule", i)
    mod = src[i:j]
    pairs = [(a, b) for a, b in d["replace"] if a in mod]
    assert pairs, f"{cell}'s model in {seq.verilog_model(cell)} holds none of {d['replace']}: " \
        f"extend the recipe"
    old, new = pairs[0]
    bad = tmp_path / f"{cell}.v"
    bad.write_text(src[:i] + mod.replace(old, new) + src[j:])
    r = edges_result(cell, corner)
    v = seq.verilog(r, model_v=bad, run_dir=RUN / f"verilog_bad_{cell}_{corner}")
    print(v.summary())
    assert not v.ok
    # only what the falling edges should have written is missed
    for f in v.failures:
        assert f.startswith("edge "), f
        k = int(f.split()[1])
        assert r.edges[k].edge == "fall", f


def reset_nmos_a(text, cell, pins, node):
    """Latch A's reset nMOS (MNA2): gate on the reset pin, its other channel net shared with an
    nMOS gated by `node` (LA); every finger of it."""
    devs = nl.devices(text, cell)
    la = [d for d in devs if d["type"] == "n" and _nets(d)["g"] == node]
    shared = {_nets(d)[x] for d in la for x in "ds"}
    out = [d for d in devs if d["type"] == "n" and _nets(d)["g"] == pins.reset
           and ({_nets(d)["d"], _nets(d)["s"]} & shared) and "VSS" in (_nets(d)["d"], _nets(d)["s"])]
    assert out, f"{cell}: no nMOS on {pins.reset} in series with the nMOS gated by {node}"
    return out


def cut_gate(text, names, new):
    out, n = [], 0
    for line in text.splitlines():
        tok = line.split(" ")
        if tok and tok[0] in names:
            tok[2] = new                                   # X d g s b model ...
            n += 1
            line = " ".join(tok)
        out.append(line)
    assert n == len(names)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("corner", CORNERS)
def test_reset_gate_cut_fails_the_reset_segment(corner):
    d = DAMAGES["reset_gate_cut"]
    cell = d["cell"]
    pins = seq.pins_of(cell)
    good = pex(cell).read_text()
    devs = reset_nmos_a(good, cell, pins, d["node"])
    # on the hand schematic it is MNA2
    cdl = (REPO / "cells" / cell / f"{cell}.cdl").read_text()
    xs = re.sub(r"^M", "X", cdl, flags=re.M)
    assert [x["name"] for x in reset_nmos_a(xs, cell, pins, d["node"])] == ["XNA2"]
    bad = cut_gate(good, {x["name"] for x in devs}, f"{pins.reset}_cut")
    assert sum(a != b for a, b in zip(good.splitlines(), bad.splitlines())) == len(devs)
    r = seq.edges(cell, corner, netlist=write(f"reset_gate_cut_{corner}", bad),
                  lib_path=gate_lib(cell, corner), run_dir=RUN / f"reset_gate_cut_{corner}")
    print(r.summary())
    assert not r.ok
    failed = {c.key for c in r.reset_cases if not c.ok}
    assert ("recovery", "rise") in failed, r.summary()
