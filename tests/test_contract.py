"""One statement of the double-edge flops' Liberty contract: tech/spec.yaml seq_contract (and
the char_seq entries the other benches read as the conditions the figures are made in).  The
characterizer (lurdet.char.seq), the independent bench (indep.seq, indep.seqleak: it reads the
file as data, no code of lurdet/) and the sequential gate (lurdet.simgate.seq) each read every
entry they use from it:

* the section is there and each bench holds the spec's value of each entry it reads;
* each entry missing, for each bench that reads it, is a clear error naming the entry (never a
  default), the complete spec passing;
* each entry changed moves each reader's deck (or criterion) by exactly what the entry says:
  the long setup, the storing edges, the watch, the CLK->Q program, the push-out, the
  leakage window, edge slew and shunt;
* where an entry has a valid range, a value just inside passes and one just past fails;
* indep/gate.yaml refuses a copy of an entry it now reads from the spec;
* the two helpers indep/seqleak.py repeated (the output level of a state, the energy gate's
  tolerance comparison) are one function each, which both of their users call.

No ngspice: decks are written, not run (build/pex netlists, the committed lib/ Liberty).
Runs in seconds.
"""
import ast
import copy
import re

import pytest
import yaml

from conftest import BUILD, REPO, need
from lurdet import tech
from lurdet.char import CharError
from lurdet.char import seq as cseq
from lurdet.char.measure import Corner, Grid
from lurdet.simgate import seq as sg
from indep import bench as ib, energy as ie, libread as ilr, seq as iseq, seqleak as isl, seqpower as isp
from indep.__main__ import REMOVED_SEQ_KEYS, load_config

PEX = BUILD / "pex"
FLOP, RFLOP = "hvdetffk_1", "hvdetffr_1"
LIB = REPO / "lib" / "lurdet_hv_typ_3p30V_25C.lib"
KEYS = ("long_setup_ns", "history_edges", "watch_ns", "clkq_edges", "leak_window_us",
        "leak_edge_slew_ns", "leak_shunt_ohm", "clock_steady_edges", "clock_power_load_pf")
SETUPS = {k: (0.1 + 0.2 * i) * 1e-9 for i, k in enumerate(sg.CASE_KEYS)}
RESETS = {("recovery", "rise"): 0.13e-9, ("recovery", "fall"): 0.01e-9,
          ("removal", "rise"): -0.06e-9, ("removal", "fall"): 0.05e-9}


@pytest.fixture
def spec(monkeypatch):
    """A copy of tech/spec.yaml that all three benches read from now on (lurdet.tech.spec and
    indep.bench.spec): edit it in the test."""
    d = copy.deepcopy(tech.spec())
    monkeypatch.setattr(tech, "spec", lambda: d)
    monkeypatch.setattr(ib, "spec", lambda: d)
    return d


# ---- each bench's reading --------------------------------------------------------------------

def char_spec(cell=FLOP):
    return cseq.SeqSpec.for_cell(cseq.seq_cell(cell))


def char_deck(modes, cell=FLOP, x=None):
    """The characterizer's constraint deck of the first chain's probes of these modes (x: None,
    the references; else every probe at x)."""
    need(PEX / f"{cell}.spice")
    sc, grid, spec = cseq.seq_cell(cell), Grid.from_spec(), char_spec(cell)
    jobs = [(f"r{n}", p, x) for n, p in enumerate(cseq.probes(spec, grid, 0, sc))
            if p.mode in modes]
    text = cseq.constraint_deck(sc, cseq.check(cell, PEX), Corner.get("typ"), grid, jobs, spec)
    return text, jobs, spec


def pwl_of(text, name):
    """[(t, v)] of the char deck's source line `name`."""
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    nums = [float(v) for v in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(nums[::2], nums[1::2]))


def ramps(pts):
    """Ramps of a PWL (level changes between consecutive points)."""
    return [(a, b) for a, b in zip(pts, pts[1:]) if a[1] != b[1]]


def indep_inst(kind, x=0.1e-9, mode="test", cell=FLOP, phase=20e-9, win=3.5e-9):
    """(Inst, t_chk, Contract, lib) of one independent-bench instance (typ, 0.2 ns slews)."""
    lib = ilr.read(LIB)
    sc = ilr.seq_cell(lib, cell)
    ct = iseq.Contract.from_spec()
    s = iseq.Search(kind, 0.0, 1e-9, 0.2e-9, 0.2e-9)
    ins, t = iseq._constraint_inst(0, s, x, sc, lib, 3.3, 15e-15, win, phase, "p", mode, ct)
    return ins, t, ct, lib


def indep_clkq_deck(monkeypatch, cell=FLOP):
    """The independent bench's CLK->Q deck at CLK slew 0.2 ns, 5 fF (ngspice not run)."""
    need(PEX / f"{cell}.spice")
    lib = ilr.read(LIB)
    net = PEX / f"{cell}.spice"
    texts = []
    monkeypatch.setattr(iseq, "run", lambda make, *a: texts.append(make(5e-12)) or {})
    iseq.clk_q(cell, net, ib.subckt_ports(net.read_text(), cell), ilr.seq_cell(lib, cell), lib,
               {"vdd": 3.3, "models": "mos_tt", "temp": 25}, [(0.2e-9, 5e-15)],
               iseq.Contract.from_spec(), "cornerMOShv.lib", BUILD / "run" / "contract")
    return texts[0]


def indep_pwl(text, name):
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    nums = [float(v) for v in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return list(zip(nums[::2], nums[1::2]))


def gate_reads():
    """Every reading of the sequential gate's: the edge program with its reset segment, the
    push-out and the bench's load."""
    edges, d_ev, t = sg.program(SETUPS)
    sg.reset_program(edges, d_ev, t, RESETS)
    return sg.pushout(), sg.bench()


# ---- the section and the values each bench holds ---------------------------------------------

def test_the_contract_section_is_there():
    c = tech.spec()["seq_contract"]
    assert set(c) == set(KEYS)
    # the independent bench reads the same file (as data), not a copy of its own
    assert ib.SPEC == REPO / "tech" / "spec.yaml" and ib.spec() == tech.spec()
    g = yaml.safe_load((REPO / "indep" / "gate.yaml").read_text())
    assert not set(g["seq"]) & set(REMOVED_SEQ_KEYS)


def test_each_bench_holds_the_spec_values():
    c, cs = tech.spec()["seq_contract"], tech.spec()["char_seq"]
    ch = char_spec()
    assert ch.long_setup == pytest.approx(c["long_setup_ns"] * 1e-9, rel=1e-12)
    assert ch.watch == pytest.approx(c["watch_ns"] * 1e-9, rel=1e-12)
    assert ch.history == c["history_edges"]
    assert [list(x) for x in ch.clkq] == c["clkq_edges"]
    assert ch.leak_window == pytest.approx([x * 1e-6 for x in c["leak_window_us"]], rel=1e-12)
    assert (ch.leak_slew, ch.leak_shunt) == (c["leak_edge_slew_ns"], c["leak_shunt_ohm"])
    assert [list(x) for x in ch.steady] == c["clock_steady_edges"]
    assert ch.clk_power_load == c["clock_power_load_pf"]
    assert isp.clock_load() == pytest.approx(c["clock_power_load_pf"] * 1e-12, rel=1e-12)
    assert list(isp.steady_program(iseq.Contract.from_spec())) == \
        [d for _, d in c["clock_steady_edges"]]
    ct = iseq.Contract.from_spec()
    assert ct.long_setup == pytest.approx(c["long_setup_ns"] * 1e-9, rel=1e-12)
    assert ct.watch == pytest.approx(c["watch_ns"] * 1e-9, rel=1e-12)
    assert ct.history == c["history_edges"]
    assert [[{"rise": "R", "fall": "F"}[e], d] for e, d in zip(ct.edges, ct.capture)] == \
        c["clkq_edges"]
    assert (ct.pushout, ct.floor) == pytest.approx((cs["pushout"], cs["pushout_floor_ns"] * 1e-9))
    assert (ct.load, ct.d_slew, ct.mpw_slew, ct.rpw_slew) == pytest.approx(
        (cs["constraint_load_pf"] * 1e-12, cs["data_slew_ns"] * 1e-9,
         cs["mpw_clock_slew_ns"] * 1e-9, cs["reset_pulse_slew_ns"] * 1e-9))
    cond = isl.Cond.from_spec()
    assert cond.window == pytest.approx([x * 1e-6 for x in c["leak_window_us"]], rel=1e-12)
    assert (cond.edge_slew, cond.shunt) == pytest.approx(
        (c["leak_edge_slew_ns"] * 1e-9, c["leak_shunt_ohm"]))
    assert sg.long_setup_s() == pytest.approx(c["long_setup_ns"] * 1e-9, rel=1e-12)
    assert sg.watch_s() == pytest.approx(c["watch_ns"] * 1e-9, rel=1e-12)
    assert sg.history_edges() == c["history_edges"]
    assert sg.pushout() == pytest.approx((cs["pushout"], cs["pushout_floor_ns"] * 1e-9))
    assert sg.bench()[2] == pytest.approx(cs["constraint_load_pf"] * 1e-12)
    # the values the three held in their own code before (the decks were compared byte for byte
    # with these): 5 ns, 2 edges, 5 ns, 10 % / 20 ps
    assert (c["long_setup_ns"], c["history_edges"], c["watch_ns"]) == (5.0, 2, 5.0)


# ---- a missing entry is a clear error in every bench that reads it ---------------------------

READERS = {
    "char": (lambda: cseq.SeqSpec.from_spec(), CharError),
    "indep": (lambda: (iseq.Contract.from_spec(), isl.Cond.from_spec(), isp.clock_load(),
                       isp.steady_program(iseq.Contract.from_spec())), ib.BenchError),
    "simgate": (gate_reads, sg.SeqError),
}
USES = [("seq_contract", k, b) for k in ("long_setup_ns", "history_edges", "watch_ns")
        for b in ("char", "indep", "simgate")] \
    + [("seq_contract", k, b) for k in ("clkq_edges", "leak_window_us", "leak_edge_slew_ns",
                                        "leak_shunt_ohm", "clock_steady_edges",
                                        "clock_power_load_pf") for b in ("char", "indep")] \
    + [("char_seq", k, b) for k in ("pushout", "pushout_floor_ns", "constraint_load_pf")
       for b in ("indep", "simgate")] \
    + [("char_seq", k, "indep") for k in ("data_slew_ns", "mpw_clock_slew_ns",
                                          "reset_pulse_slew_ns")]


@pytest.mark.parametrize("section,key,bench", USES, ids=[f"{b}-{k}" for _, k, b in USES])
def test_a_missing_entry_is_a_clear_error(spec, section, key, bench):
    read, err = READERS[bench]
    read()                                      # the whole spec: no error
    del spec[section][key]
    with pytest.raises(err, match=re.escape(key)):
        read()


@pytest.mark.parametrize("bench", sorted(READERS))
def test_a_missing_section_is_a_clear_error(spec, bench):
    read, err = READERS[bench]
    read()
    del spec["seq_contract"]
    with pytest.raises(err, match="seq_contract"):
        read()


# ---- the long setup ----------------------------------------------------------------------------

def test_long_setup_moves_every_bench(spec, monkeypatch):
    need(PEX / f"{FLOP}.spice")
    old_deck, jobs, old = char_deck(("setup",))
    old_t = cseq.timeline(jobs, old)
    old_arcs, old_h = cseq.arcs_deck(cseq.seq_cell(FLOP), cseq.check(FLOP, PEX),
                                     Corner.get("typ"), Grid.from_spec(), old, 0, 4e-9)
    old_ins = indep_inst(("setup", "rise", "rise"), mode="ref")[0]
    old_clkq = indep_clkq_deck(monkeypatch)
    old_prog = sg.program(SETUPS)
    spec["seq_contract"]["long_setup_ns"] = 4.0
    # the characterizer: the references' capturing edge 1 ns earlier (D settled 4 ns before
    # it), the arcs runs' half period 1 ns shorter
    new_deck, _, new = char_deck(("setup",))
    assert new.long_setup == pytest.approx(4e-9, rel=1e-12) and new_deck != old_deck
    assert cseq.timeline(jobs, new)[0] == pytest.approx(old_t[0] - 1e-9, rel=1e-12)
    _, h = cseq.arcs_deck(cseq.seq_cell(FLOP), cseq.check(FLOP, PEX), Corner.get("typ"),
                          Grid.from_spec(), new, 0, 4e-9)
    assert h == pytest.approx(old_h - 1e-9, rel=1e-12)
    # the independent bench: the reference's D 1 ns closer to the edge; the CLK->Q deck's
    # phase 1 ns shorter
    ins = indep_inst(("setup", "rise", "rise"), mode="ref")[0]
    (a, _), = ramps(ins.d.pts)
    (b, _), = ramps(old_ins.d.pts)
    assert a[0] - b[0] == pytest.approx(1e-9, rel=1e-9)
    clk_new = ramps(indep_pwl(indep_clkq_deck(monkeypatch), "Vc0"))
    clk_old = ramps(indep_pwl(old_clkq, "Vc0"))
    assert (clk_new[2][0][0] - clk_new[1][0][0]) - (clk_old[2][0][0] - clk_old[1][0][0]) == \
        pytest.approx(-1e-9, rel=1e-9)
    # the gate: each reference's D 4 ns before its edge
    edges, d_ev, _ = sg.program(SETUPS)
    refs = [e for e in edges if e.role == "ref"]
    assert refs and all(e.setup == pytest.approx(4e-9, rel=1e-12) for e in refs)
    assert all(any(abs(t - (e.t - 4e-9)) < 1e-15 for t, _ in d_ev) for e in refs)
    assert sg.program(SETUPS)[0] != old_prog[0]


def test_long_setup_moves_the_gate_deck(spec, monkeypatch):
    """The gate's edge deck itself (its D source) follows the spec's long setup."""
    need(PEX / f"{FLOP}.spice")

    class Stop(Exception):
        pass

    def deck():
        got = []

        def fake(text, *a, **k):
            got.append(text)
            raise Stop()
        monkeypatch.setattr(sg, "sim", fake)
        with pytest.raises(Stop):
            sg.edges(FLOP, "typ", netlist=PEX / f"{FLOP}.spice", setups=SETUPS,
                     run_dir=BUILD / "run" / "contract" / "sg")
        return next(l for l in got[0].splitlines() if l.startswith("Vd "))
    before = deck()
    spec["seq_contract"]["long_setup_ns"] = 4.5
    assert deck() != before


# ---- the storing edges -------------------------------------------------------------------------

@pytest.mark.parametrize("n", [2, 3])
def test_history_edges_move_every_bench(spec, n):
    spec["seq_contract"]["history_edges"] = n
    # the characterizer: a setup reference's CLK makes n storing ramps, then the capturing one,
    # and sits at the capturing edge's other level before it (R: low)
    text, jobs, s = char_deck(("setup",))
    for k, p, _ in jobs:
        clk = pwl_of(text, f"vc_{k}")
        assert len(ramps(clk)) == n + 1
        assert clk[-3][1] == (0.0 if p.edge == "R" else Corner.get("typ").vdd)
    assert s.history_times()[1] == pytest.approx(
        cseq.T_PRE + n * (cseq.R_INIT + cseq.INIT_SETTLE), rel=1e-12)
    # the independent bench: the same for its setup and removal instances and its clear
    # instances; the measured edge comes n phases after T0
    for kind, cell in ((("setup", "rise", "rise"), FLOP), (("removal", "fall", "rise"), RFLOP)):
        ins, _, ct, _ = indep_inst(kind, cell=cell, phase=20e-9)
        r = ramps(ins.clk.pts)
        assert len(r) == n + 1 and r[-1][0][0] == pytest.approx(iseq.T0 + n * 20e-9, rel=1e-12)
        assert r[-1][1][1] == (3.3 if kind[1] == "rise" else 0.0)
    lib = ilr.read(LIB)
    rc = {e: 0.1e-9 for e in ("rise", "fall")}
    for lv in (0, 1):
        ins, _, _ = iseq._clear_inst(0, lv, ilr.seq_cell(lib, RFLOP), lib, 3.3, 5e-15, rc, rc,
                                     3e-9, 20e-9, iseq.Contract.from_spec())
        r = ramps(ins.clk.pts)
        assert len(r) == n and r[-1][1][1] == 3.3 * lv
    # the gate: every reference and case after n (or n + 1) edges that store the old value
    edges, _, _ = sg.program(SETUPS)
    for k, e in enumerate(edges):
        if e.role in ("ref", "case"):
            run = 0
            while k - run - 1 >= 0 and edges[k - run - 1].role == "init" and \
                    edges[k - run - 1].state == 1 - e.state:
                run += 1
            assert run in (n, n + 1), (k, run)


@pytest.mark.parametrize("n,ok", [(2, True), (1, False), (0, False), (2.0, False), (True, False)])
def test_history_edges_just_inside_and_past(spec, n, ok):
    """Two storing edges (one of each kind) at least: 2 passes, 1 (one kind only) fails in
    each bench; a number that is not a whole one fails."""
    spec["seq_contract"]["history_edges"] = n
    for read, err in READERS.values():
        if ok:
            read()
        else:
            with pytest.raises(err, match="history_edges"):
                read()


def test_the_characterizer_keeps_two_storing_edges_for_a_reset_flop(spec):
    """Its clear instances store the state by the arcs runs' first two edges: a reset flop with
    another count is a clear error there (the other benches follow the count)."""
    char_spec(RFLOP)
    spec["seq_contract"]["history_edges"] = 3
    char_spec(FLOP)
    with pytest.raises(CharError, match="history_edges 3"):
        char_spec(RFLOP)


# ---- the watch ---------------------------------------------------------------------------------

def test_watch_moves_every_bench(spec):
    _, jobs, old = char_deck(("setup", "hold"), x=0.1e-9)
    old_end = cseq.timeline(jobs, old)[1]
    old_t = indep_inst(("removal", "rise", "rise"), cell=RFLOP)[1]
    spec["seq_contract"]["watch_ns"] = 7.0
    # the characterizer: the run ends 7 ns after its last event
    text, _, new = char_deck(("setup", "hold"), x=0.1e-9)
    assert cseq.timeline(jobs, new)[1] == pytest.approx(old_end + 2e-9, rel=1e-12)
    assert f".tran 1e-12 {old_end + 2e-9:.6e} " in text
    # the independent bench: a removal instance watched 7 ns after its release
    assert indep_inst(("removal", "rise", "rise"), cell=RFLOP)[1] == \
        pytest.approx(old_t + 2e-9, rel=1e-12)
    # the gate: the contract's watch plus its own 1 ns after each removal release
    assert sg.rst_watch_s() == pytest.approx(7e-9 + sg.RST_WATCH_MARGIN_S, rel=1e-12)
    edges, d_ev, t = sg.program(SETUPS)
    _, rst, _ = sg.reset_program(edges, d_ev, t, RESETS)
    for e in (e for e in edges if e.role == "rem"):
        nxt = min([x.t for x in rst if x.t > e.t + e.release + 1e-15]
                  + [x.t for x in edges if x.t > e.t])
        assert nxt - (e.t + e.release) >= 8e-9 - 1e-15


def test_the_gates_watch_is_the_contracts_and_one_ns():
    """RST_WATCH_S was 6 ns in the gate's own code: the contract's 5 ns and its 1 ns margin."""
    assert sg.rst_watch_s() == 6e-9 == sg.watch_s() + sg.RST_WATCH_MARGIN_S


# ---- the CLK->Q program --------------------------------------------------------------------------

OTHER_PROGRAM = [["F", 1], ["R", 0], ["F", 1], ["R", 1], ["F", 0], ["R", 1]]   # R down, F up, ...


def test_clkq_program_moves_both_readers(spec, monkeypatch):
    need(PEX / f"{FLOP}.spice")
    sc, sub, grid = cseq.seq_cell(FLOP), cseq.check(FLOP, PEX), Grid.from_spec()
    old = cseq.arcs_deck(sc, sub, Corner.get("typ"), grid, char_spec(), 0, 4e-9)[0]
    old_i = indep_clkq_deck(monkeypatch)
    spec["seq_contract"]["clkq_edges"] = OTHER_PROGRAM
    new = cseq.arcs_deck(sc, sub, Corner.get("typ"), grid, char_spec(), 0, 4e-9)[0]
    V = Corner.get("typ").vdd
    for text, first in ((old, 0.0), (new, V)):
        d = pwl_of(text, "vd_c0")
        assert d[0][1] == first                          # D before the first edge
        assert len(ramps(d)) == 4                        # D moves before each edge it changes
    assert new != old
    # the independent bench: D starts at the first edge's value, its measured edges' outputs
    # follow the program
    d_new = indep_pwl(indep_clkq_deck(monkeypatch), "Vd0")
    assert indep_pwl(old_i, "Vd0")[-1][1] == 0.0 and d_new[-1][1] == 3.3
    ct = iseq.Contract.from_spec()
    assert ct.capture == (1, 0, 1, 1, 0, 1) and ct.measured == (1, 2, 4, 5)


@pytest.mark.parametrize("program,ok", [
    (OTHER_PROGRAM, True),
    ([["F", 0], ["R", 1], ["F", 1], ["R", 0], ["F", 0], ["R", 0]], False),   # F never rises
    ([["F", 0], ["R", 1], ["R", 0], ["F", 0], ["F", 1], ["R", 0]], False),   # not alternate
    ([["F", 0], ["R", 1], ["F", 0], ["R", 0], ["F", 1], ["R", 2]], False),   # D 2
], ids=["other", "one_way", "not_alternate", "bad_d"])
def test_clkq_program_just_inside_and_past(spec, program, ok):
    spec["seq_contract"]["clkq_edges"] = program
    for bench in ("char", "indep"):
        read, err = READERS[bench]
        if ok:
            read()
        else:
            with pytest.raises(err, match="clkq_edges"):
                read()


# ---- the push-out ------------------------------------------------------------------------------

def pushout_verdicts(delay, ref):
    """(char, indep, gate) pass of a CLK->Q `delay` against its reference."""
    ct = iseq.Contract.from_spec()
    return (cseq.within_pushout(delay, ref, char_spec()),
            delay <= ref + iseq.pushout_allowed(ref, ct.pushout, ct.floor),
            not sg.pushout_fails(delay, ref))


@pytest.mark.parametrize("floor_ns,frac", [(None, None), (0.05, None), (None, 0.2)])
def test_pushout_is_the_same_in_every_bench(spec, floor_ns, frac):
    """The three benches read one push-out (char_seq pushout, pushout_floor_ns): in the floor's
    regime and in the fraction's, a delay just inside passes in all three, just past fails."""
    cs = spec["char_seq"]
    if floor_ns is not None:
        cs["pushout_floor_ns"] = floor_ns
    if frac is not None:
        cs["pushout"] = frac
    floor, f = cs["pushout_floor_ns"] * 1e-9, cs["pushout"]
    for ref, allow in ((0.1e-9, floor), (2e-9, f * 2e-9), (-0.05e-9, floor)):
        assert allow == pytest.approx(max(f * abs(ref), floor), rel=1e-12)
        assert pushout_verdicts(ref + 0.99 * allow, ref) == (True, True, True)
        assert pushout_verdicts(ref + 1.01 * allow, ref) == (False, False, False)


def test_indep_floor_is_the_spec_floor():
    """The independent bench had a floor of 0 of its own (gate.yaml); it reads the spec's now."""
    assert iseq.Contract.from_spec().floor == pytest.approx(
        tech.spec()["char_seq"]["pushout_floor_ns"] * 1e-9) and \
        tech.spec()["char_seq"]["pushout_floor_ns"] > 0


# ---- the leakage's conditions ------------------------------------------------------------------

def indep_leak_deck(cell=FLOP):
    need(PEX / f"{cell}.spice")
    lib = ilr.read(LIB)
    sc = ilr.seq_cell(lib, cell)
    net = PEX / f"{cell}.spice"
    return isl.deck(cell, net, ib.subckt_ports(net.read_text(), cell), sc,
                    {"vdd": 3.3, "models": "mos_tt", "temp": 25}, lib, isl.states(sc)[1],
                    isl.Cond.from_spec(), "cornerMOShv.lib",
                    *next(t[1:] for t in isl.TOLERANCES if t[0] == "default"))


def char_leak_deck(cell=FLOP):
    need(PEX / f"{cell}.spice")
    return cseq.leak_deck(cseq.seq_cell(cell), cseq.check(cell, PEX), Corner.get("typ"),
                          Grid.from_spec(), char_spec(cell))


def test_leakage_conditions_move_both_readers(spec):
    c0, (i0, a0, b0) = char_leak_deck(), indep_leak_deck()
    assert ".meas tran l0 avg i(vs_l0) from=9.500000e-05 to=1.000000e-04" in c0
    assert ".option rshunt=1e15" in c0 and ".options rshunt=1e+15" in i0
    assert b0 - a0 == pytest.approx(5e-6, rel=1e-9)
    k = spec["seq_contract"]
    k["leak_window_us"], k["leak_edge_slew_ns"], k["leak_shunt_ohm"] = [45.0, 50.0], 0.1, 1e14
    c1, (i1, a1, b1) = char_leak_deck(), indep_leak_deck()
    assert ".meas tran l0 avg i(vs_l0) from=4.500000e-05 to=5.000000e-05" in c1
    assert ".option rshunt=1e14" in c1 and ".options rshunt=1e+14" in i1
    # (the window starts after the last event, which the faster edges bring a little earlier)
    assert (a1 - a0, b1 - b0) == pytest.approx((-50e-6, -50e-6), abs=1e-9)
    # the state-setting edges at half the slew: the char CLK ramp, the indep CLK ramp
    r0 = ramps(pwl_of(c0, "vc_l0"))[0]
    r1 = ramps(pwl_of(c1, "vc_l0"))[0]
    assert (r1[1][0] - r1[0][0]) == pytest.approx((r0[1][0] - r0[0][0]) / 2, rel=1e-6)
    q0, q1 = ramps(indep_pwl(i0, "vc")), ramps(indep_pwl(i1, "vc"))
    assert (q1[0][1][0] - q1[0][0][0]) == pytest.approx((q0[0][1][0] - q0[0][0][0]) / 2,
                                                        rel=1e-6)


@pytest.mark.parametrize("key,value,ok", [
    ("leak_window_us", [95.0, 100.0], True), ("leak_window_us", [100.0, 95.0], False),
    ("leak_window_us", [95.0, 95.0], False), ("leak_edge_slew_ns", 0.2, True),
    ("leak_edge_slew_ns", 0.0, False), ("leak_shunt_ohm", 1e15, True),
    ("leak_shunt_ohm", 0.0, False), ("long_setup_ns", 0.001, True),
    ("long_setup_ns", 0.0, False), ("watch_ns", 0.001, True), ("watch_ns", 0.0, False)])
def test_values_just_inside_and_past(spec, key, value, ok):
    """The ranges the characterizer and the independent bench check (the gate reads the numbers
    into its own edge program, whose timing checks are its own)."""
    spec["seq_contract"][key] = value
    for b in ("char", "indep"):
        read, err = READERS[b]
        if ok:
            read()
        else:
            with pytest.raises(err, match=key):
                read()


# ---- indep/gate.yaml holds no copy -------------------------------------------------------------

@pytest.mark.parametrize("key", sorted(REMOVED_SEQ_KEYS))
def test_gate_yaml_refuses_a_copy_of_the_contract(tmp_path, key):
    cfg = yaml.safe_load((REPO / "indep" / "gate.yaml").read_text())
    p = tmp_path / "gate.yaml"
    p.write_text(yaml.safe_dump(cfg))
    load_config(p)                               # as committed: no copy, loads
    cfg["seq"][key] = 0.2
    p.write_text(yaml.safe_dump(cfg))
    with pytest.raises(ib.BenchError, match=re.escape("tech/spec.yaml " + REMOVED_SEQ_KEYS[key])):
        load_config(p)


# ---- the two helpers indep/seqleak.py repeated, one each ------------------------------------

def _defs(path):
    return {n.name for n in ast.walk(ast.parse(path.read_text())) if isinstance(n, ast.FunctionDef)}


def test_the_output_level_is_one_function():
    assert iseq.outval is ilr.outval and isl.outval is ilr.outval
    assert "outval" not in _defs(REPO / "indep" / "seq.py") | _defs(REPO / "indep" / "seqleak.py")
    for inv in (False, True):
        sc = type("SC", (), {"invert": inv})()
        assert [ilr.outval(sc, q) for q in (0, 1)] == ([1, 0] if inv else [0, 1])


def test_seqleak_compares_with_the_energy_gates_function(monkeypatch, tmp_path):
    """seqleak.check_into holds a state to energy.within (the logic cells' leakage too) and words
    a miss with energy.miss: just inside passes, just past fails."""
    calls = []
    real = ie.within
    monkeypatch.setattr(ie, "within", lambda *a: calls.append(a) or real(*a))
    sc = type("SC", (), {"invert": False, "reset": None, "clock": "CLK", "data": "D",
                         "out": "Q", "state": "IQ"})()
    st = isl.State(0, 0, 0)
    monkeypatch.setattr(isl.libread, "seq_cell", lambda lib, cell: sc)
    monkeypatch.setattr(ib, "subckt_ports", lambda text, cell: [])
    monkeypatch.setattr(isl.Cond, "from_spec", classmethod(lambda cls: None))
    net = tmp_path / "c.spice"
    net.write_text(".subckt c CLK D Q VDD VSS\n.ends\n")
    cfg = {"seq_leakage": {"rel": 0.2, "floor": 1e-12, "floor_default_tol": 2e-11}}
    for frac, ok in ((0.99, True), (1.01, False)):
        table = 10e-12
        sim = {st: isl.Figure(table + frac * 0.2 * table, "tight", 0.0)}
        monkeypatch.setattr(isl, "simulate", lambda *a, sim=sim: sim)
        monkeypatch.setattr(isl.libread, "leakage", lambda lib, cell: (table, [("!CLK", table)]))
        monkeypatch.setattr(isl, "states_where", lambda sc, w: [st])
        monkeypatch.setattr(isl, "states", lambda sc: [st])
        res = iseq.Result(lib=tmp_path / "x.lib", cell="c", corner="typ")
        calls.clear()
        isl.check_into(res, iseq.Check, None, "c", {"vdd": 3.3}, cfg, net, tmp_path, "m.lib")
        c = [x for x in res.checks if x.entry == "leakage_power when !CLK"]
        assert len(c) == 1 and c[0].ok is ok and calls
        miss = [f for f in res.failures if f.startswith("leakage_power when !CLK")]
        assert bool(miss) is not ok
        if miss:
            assert miss[0] == ie.miss("leakage_power when !CLK", table, sim[st].power,
                                      c[0].allowed, "pW", 1e-12)
