"""The sequential gate's data cases (lurdet.simgate.seqcases) on every seq cell of tech/cells.txt
and the gated-edge energy check on every clock-gated one (cell.yaml clock_gated:), at typ and
slow, on build/pex/<cell>.spice.  Assumes `make pex`; fails, naming the file, if not.

1. The case list and the program: the fixed list and its counts; every case's preconditions (CLK
   level, the state, the run of edges with D = Q) hold in the program, D moves where it says, the
   reset cases assert near their edge and release mid-phase.
2. The verdict on numbers, every case: on an ideal output all pass; a point of Q just past its
   band between the edges of one case fails that case alone, just inside passes; Q entering its
   band just past the settle bound after the case's last edge fails that case alone, just inside
   passes.  The energy bound: at the limit passes, just past fails, unmeasured fails.
3. End to end: every case passes on every seq cell; the energy check passes on every clock-gated
   cell (the figures printed).
4. Damaged copies (tests/cases/sim/damages.yaml comparator_stuck_*), written by
   tests/cases/sim/comparator.py from the extraction: the comparator's output stuck disabling
   fails the data cases (the edges that must take D do not); stuck enabling fails the energy
   check (C moves with D = Q).
"""
import numpy as np
import pytest
import yaml

from conftest import need, unbuilt_listed
from lurdet import REPO, tech
from lurdet.simgate import seq, seqcases as sc
from lurdet.simgate.functional import HIGH_FRAC, LOW_FRAC, SETTLE_BOUND_S
from tests.cases.sim import comparator

CASES = REPO / "tests" / "cases" / "sim"
RUN = REPO / "build" / "run" / "sim" / "seq" / "tests_cases"
DAMAGES = yaml.safe_load((CASES / "damages.yaml").read_text())
CORNERS = list(tech.corners())
SEQ = seq.seq_cells()
GATED = sc.clock_gated_cells()
# every clock-gated cell folder: one not in tech/cells.txt (no layout) is a listed miss in each
# test below (conftest.unbuilt_listed), never an empty parameter set
GATED_ALL = sorted(p.parent.name for p in (REPO / "cells").glob("*/cell.yaml")
                   if yaml.safe_load(p.read_text()).get("clock_gated"))


def pex(cell):
    return need(seq.PEX / f"{cell}.spice")[0]


# ---- 1. the list and the program ------------------------------------------------------------------

def test_case_list():
    for rst in (False, True):
        cs = sc.case_list(rst)
        kinds = {k: sum(c.kind == k for c in cs) for k in ("async", "gated_changed", "reset_near",
                                                            "reset_gated")}
        assert kinds["async"] == len(sc.GRID_S) * 2 * 2 * 2 == 40
        assert kinds["gated_changed"] == len(sc.GATED_RUNS) * 2 * 2 == 8
        assert kinds["reset_near"] == (4 if rst else 0) and kinds["reset_gated"] == (2 if rst else 0)
        assert len({c.name for c in cs}) == len(cs)          # every name tells one case
    # the grid spans the half-period up to the four D-before-edge cases' 3 ns
    assert sc.GRID_S[0] <= 0.1 * sc.HALF_S and sc.HALF_S - sc.GRID_S[-1] == pytest.approx(3e-9)
    assert sc.HALF_S - sc.GRID_S[-1] > 2.29e-9


@pytest.mark.parametrize("rst", [False, True], ids=["no_reset", "reset"])
def test_program(rst):
    p = sc.program(rst)
    assert sorted(c.name for c in p.cases) == sorted(c.name for c in sc.case_list(rst))
    assert [e.edge for e in p.edges] == (["rise", "fall"] * len(p.edges))[:len(p.edges)]
    d_at = lambda t: ([v for tt, v in p.d_ev if tt < t] or [0])[-1]      # noqa: E731
    low_at = lambda t: ([a for tt, a in p.r_ev if tt < t] or [0])[-1]    # noqa: E731
    assert [x.t for x in p.events] == sorted(x.t for x in p.events)
    for c in p.cases:
        own = [e for e in p.edges if e.owner == c.name]
        ev = [e for e in p.events if c.name in e.owner]
        if c.kind in ("async", "gated_changed"):
            e0, e1 = ev
            k = [e.t for e in p.edges].index(e0.t)
            assert len(own) == 1 and own[0].t == e1.t and e1.t - e0.t == pytest.approx(sc.HALF_S)
            assert p.edges[k].edge == ("rise" if c.level else "fall")
            # D moved once, c.x after the edge, to c.new; it was 1 - c.new through the run
            moves = [(t, v) for t, v in p.d_ev if e0.t < t < e1.t]
            assert moves == [(pytest.approx(e0.t + c.x), c.new)]
            assert e0.want == 1 - c.new and e1.want == c.new
            run = [p.edges[k - j] for j in range(c.gated + 1)]
            assert all(d_at(e.t) == 1 - c.new for e in run)
            # the edge before the run changed Q (from c.new, set by an edge or the reset)
            first = p.edges[k - c.gated]
            assert [x.want for x in p.events if x.t < first.t][-1] == c.new, c.name
        elif c.kind == "reset_near":
            ta = [t for t, a in p.r_ev if a and abs(t - own[0].t) <= sc.RST_NEAR_S + 1e-15]
            assert len(ta) == 1 and own[0].edge == ("rise" if c.level else "fall")
            assert ta[0] - own[0].t == pytest.approx(c.near)
            assert d_at(own[0].t) == 1 and [x.want for x in ev][-1] == 1
            rel = [t for t, a in p.r_ev if not a and own[0].t < t < own[1].t]
            assert rel == [pytest.approx(own[0].t + sc.MID_S)] and d_at(rel[0]) == 1
        else:
            assert own[0].reset_low and not own[1].reset_low and d_at(own[0].t) == 0
            rel = [t for t, a in p.r_ev if not a and own[0].t < t < own[1].t]
            assert rel == [pytest.approx(own[0].t + sc.MID_S)] and d_at(rel[0]) == 0
            assert own[0].edge == ("rise" if c.level else "fall")   # released in CLK level c.level
            assert [x.want for x in ev] == [0, 0, 1]                # assert, the edge keeps, takes
    assert p.fillers < len(p.cases)                                  # the order keeps it short


# ---- 2. the verdict on numbers ----------------------------------------------------------------------

VDD = 3.0
STEP = 10e-12
ENTRY = 0.5e-9          # the ideal output enters its new band this long after an event


def ideal(p, entry=None):
    """Q of program `p`: after each event that changes the state a linear ramp reaching the band
    edge `entry[k]` (default ENTRY) after event k, then the rail."""
    t = np.arange(0.0, p.tstop + STEP / 2, STEP)
    q = np.zeros_like(t)
    cur = None
    for k, e in enumerate(p.events):
        if cur is not None and e.want == cur:
            continue
        en = (entry or {}).get(k, ENTRY)
        frac = HIGH_FRAC if e.want else 1 - LOW_FRAC
        x = np.clip((t - e.t) / en * frac, 0, 1)
        m = t >= e.t
        q[m] = VDD * (x[m] if e.want else 1 - x[m]) if cur is not None else VDD * e.want
        cur = e.want
    return t, q


@pytest.fixture(scope="module", params=[False, True], ids=["no_reset", "reset"])
def prog(request):
    p = sc.program(request.param)
    t, q = ideal(p)
    rows, fails = sc.judge(p, t, q, VDD)
    assert not fails and all(r.ok for r in rows) and len(rows) == len(p.cases)
    return p, t, q


def _only(rows, owners):
    """The failing cases are exactly those owning the planted event."""
    return sorted(r.case.name for r in rows if not r.ok) == sorted(set(owners) - {"filler", "init"})


def test_every_case_fails_alone_just_past_its_band(prog):
    p, t, q = prog
    for c in p.cases:
        ks = [k for k, e in enumerate(p.events) if c.name in e.owner]
        k = ks[0]
        t0 = p.events[k].t
        t1 = p.events[k + 1].t if k + 1 < len(p.events) else p.tstop
        tg = (t0 + t1) / 2
        assert tg > t0 + ENTRY or p.events[k].want == (p.events[k - 1].want if k else None)
        j = int(round(tg / STEP))
        want = p.events[k].want
        edge = LOW_FRAC * VDD if want == 0 else HIGH_FRAC * VDD
        for eps, fails in ((1e-3, True), (-1e-3, False)):
            g = q.copy()
            g[j] = edge + (eps if want == 0 else -eps)
            rows, f = sc.judge(p, t, g, VDD)
            if fails:
                assert _only(rows, p.events[k].owner), (c.name, f)
                assert len(f) == 1 and "left its" in f[0]
            else:
                assert all(r.ok for r in rows) and not f, (c.name, f)


def test_every_case_fails_alone_just_past_the_settle_bound(prog):
    p, _, _ = prog
    for c in p.cases:
        k = max(k for k, e in enumerate(p.events) if c.name in e.owner)
        assert p.events[k].want != p.events[k - 1].want       # the case's last event changes Q
        for dt, fails in ((4 * STEP, True), (-4 * STEP, False)):
            t, q = ideal(p, {k: SETTLE_BOUND_S + dt})
            rows, f = sc.judge(p, t, q, VDD)
            if fails:
                assert _only(rows, p.events[k].owner), (c.name, f)
                assert len(f) == 1 and "entered its" in f[0]
            else:
                assert all(r.ok for r in rows) and not f, (c.name, dt, f)


def test_inverted_output(prog):
    p, t, q = prog
    rows, f = sc.judge(p, t, VDD - q, VDD, out_inverted=True)
    assert not f
    rows, f = sc.judge(p, t, q, VDD, out_inverted=True)
    assert f and not any(r.ok for r in rows)


def test_energy_bound():
    frac, why = sc.energy_limit()
    assert 0 < frac < 1 and why
    taking = 400.0
    lim = frac * taking
    assert not sc.energy_fails(lim, lim)                     # 'at most': the limit passes
    assert not sc.energy_fails(lim - 0.01, lim)
    assert sc.energy_fails(lim + 0.01, lim)
    assert sc.energy_fails(None, lim) and sc.energy_fails(1.0, None)
    # the worst of the rows, in both orders
    for a, b in ((10.0, 90.0), (90.0, 10.0)):
        r = sc.EnergyResult(cell="x", corner="y", fraction=frac, why=why)
        r.rows = [sc.EnergyRow(0, 0, a, 0.0), sc.EnergyRow(1, 1, b, 0.0)]
        assert r.worst() == 90.0


def test_energy_program():
    for rst in (False, True):
        segs, taking, clk, d_ev, r_ev, tstop = sc.energy_program(rst)
        assert len(segs) == (4 if rst else 2) and bool(r_ev) == rst
        d_at = lambda t: ([v for tt, v in d_ev if tt < t] or [0])[-1]    # noqa: E731
        for q, t_set, a, b in segs:
            inside = [t for t, _ in clk if a < t < b]
            assert len(inside) == sc.ENERGY_EDGES and b - a == pytest.approx(sc.ENERGY_EDGES * sc.HALF_S)
            assert all(d_at(t) == q for t in inside)                  # D = Q at every counted edge
            assert not [t for t, _ in d_ev if t_set < t < b and d_at(t + 1e-12) != q]
        _, _, a, b = taking
        inside = [t for t, _ in clk if a < t < b]
        assert len(inside) == sc.ENERGY_EDGES
        assert all(d_at(t) != d_at(t - sc.HALF_S) for t in inside)   # every edge takes new data
        assert len([t for t, _ in d_ev if a < t < b]) == sc.ENERGY_EDGES   # and its D change
        assert tstop >= b


# ---- 3. end to end -----------------------------------------------------------------------------------

_cases = {}


def cases_result(cell, corner):
    if (cell, corner) not in _cases:
        _cases[(cell, corner)] = sc.cases(cell, corner, netlist=pex(cell),
                                          run_dir=RUN / f"cases_{cell}_{corner}")
    return _cases[(cell, corner)]


@pytest.mark.parametrize("cell,corner", [(c, k) for c in SEQ for k in CORNERS])
def test_data_cases(cell, corner):
    r = cases_result(cell, corner)
    print(r.summary())
    assert r.ok, r.summary()
    assert len(r.rows) == len(sc.case_list(bool(seq.pins_of(cell).reset)))


_energy = {}


def energy_result(cell, corner):
    if (cell, corner) not in _energy:
        _energy[(cell, corner)] = sc.gated_energy(cell, corner, netlist=pex(cell),
                                                  run_dir=RUN / f"energy_{cell}_{corner}")
    return _energy[(cell, corner)]


def test_there_is_a_clock_gated_cell():
    """Every cell folder whose cell.yaml has clock_gated: is in tech/cells.txt (else its energy
    check and its damaged copies would not run), and there is one."""
    folders = sorted(p.parent.name for p in (REPO / "cells").glob("*/cell.yaml")
                     if yaml.safe_load(p.read_text()).get("clock_gated"))
    assert folders, "no clock-gated cell folder (cell.yaml clock_gated:) in cells/"
    # one not in tech/cells.txt: its energy check and damaged copies do not run, a listed miss
    # only while GAPS.md names it (no layout)
    for c in folders:
        if c not in GATED:
            unbuilt_listed(c)


@pytest.mark.parametrize("cell,corner", [(c, k) for c in GATED_ALL for k in CORNERS])
def test_gated_energy(cell, corner):
    if cell not in GATED:
        unbuilt_listed(cell)
        return
    r = energy_result(cell, corner)
    print(r.summary())
    assert r.ok, r.summary()
    assert all(x.c_moved is None for x in r.rows)
    assert r.worst() <= r.limit_fj == pytest.approx(r.fraction * r.taking_fj)


# ---- 4. damaged copies -------------------------------------------------------------------------------

def test_comparator_is_found_by_its_devices():
    for cell in GATED:
        text = pex(cell).read_text()
        en, enb = comparator.nets(text, cell)
        nets = seq.netlist_nets(text, cell)
        if "EN" in nets and "ENB" in nets:       # the layout labels cell.yaml's node names
            assert (en, enb) == ("EN", "ENB")
        cdl = (REPO / "cells" / cell / f"{cell}.cdl").read_text()
        assert comparator.nets(comparator.as_instances(cdl), cell) == ("EN", "ENB")


def _damaged(name, cell, corner):
    d = DAMAGES[name]
    good = pex(cell).read_text()
    bad, n = comparator.stuck(good, cell, d["rail"])
    assert n >= 2 and bad != good
    assert bad.splitlines()[0].startswith("* DELIBERATE TEST BUG")
    p = RUN / "damaged" / f"{name}_{cell}_{corner}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(bad)
    return p


@pytest.mark.parametrize("cell,corner", [(c, k) for c in GATED_ALL for k in CORNERS])
def test_comparator_stuck_disabling_fails_the_data_cases(cell, corner):
    if cell not in GATED:
        unbuilt_listed(cell)
        return
    p = _damaged("comparator_stuck_disabling", cell, corner)
    r = sc.cases(cell, corner, netlist=p, run_dir=RUN / f"stuck_dis_{cell}_{corner}")
    print(r.summary())
    assert not r.ok
    # C never moves: no edge takes D, every asynchronous case fails
    bad = {x.case.kind for x in r.rows if not x.ok}
    assert "async" in bad and "gated_changed" in bad, r.summary()
    assert any("entered its" in f for f in r.failures)


@pytest.mark.parametrize("cell,corner", [(c, k) for c in GATED_ALL for k in CORNERS])
def test_comparator_stuck_enabling_fails_the_energy_check(cell, corner):
    if cell not in GATED:
        unbuilt_listed(cell)
        return
    p = _damaged("comparator_stuck_enabling", cell, corner)
    r = sc.gated_energy(cell, corner, netlist=p, run_dir=RUN / f"stuck_en_{cell}_{corner}")
    good = energy_result(cell, corner)
    print(r.summary())
    print(f"good: worst {good.worst():.1f} fJ per gated edge, damaged: worst {r.worst():.1f} fJ")
    assert not r.ok
    # C moves at every gated edge, in every segment
    assert len(r.rows) == len(good.rows) and all(x.c_moved is not None for x in r.rows)
    assert r.worst() > good.worst()


# ---- 5. inputs removed or garbled: a clear error, never a pass -------------------------------------

def test_missing_or_garbled_inputs_fail(tmp_path, monkeypatch):
    from lurdet.simgate.netlist import NetlistError
    cell = SEQ[0]
    with pytest.raises(NetlistError, match="does not exist"):
        sc.cases(cell, "typ", netlist=tmp_path / "none.spice", run_dir=tmp_path / "r")
    bad = tmp_path / "garbled.spice"
    bad.write_text(pex(cell).read_text().replace(".ends", "", 1).replace(".ENDS", "", 1))
    with pytest.raises(NetlistError):
        sc.cases(cell, "typ", netlist=bad, run_dir=tmp_path / "r")
    # the energy check of a cell that is not clock-gated, or of an extraction without C
    with pytest.raises(seq.SeqError, match="not a clock-gated cell"):
        sc.gated_energy(cell, "typ", netlist=pex(cell), run_dir=tmp_path / "r")
    for g in GATED:
        noc = tmp_path / f"{g}_noc.spice"
        text = pex(g).read_text()
        import re
        noc.write_text(re.sub(r"(?<=[ (])C(?=[ .)\n])", "C_unnamed", text))
        with pytest.raises(seq.SeqError, match="does not name the internal clock C"):
            sc.gated_energy(g, "typ", netlist=noc, run_dir=tmp_path / "r")
    # the spec entry removed or garbled
    spec = tech.spec()
    for entry in (None, {"max_fraction": 0.5}, {"max_fraction": 1.5, "why": "x"}):
        s = dict(spec)
        s["seq"] = dict(spec["seq"])
        if entry is None:
            s["seq"].pop("gated_edge_energy")
        else:
            s["seq"]["gated_edge_energy"] = entry
        monkeypatch.setattr(tech, "spec", lambda s=s: s)
        with pytest.raises(seq.SeqError):
            sc.energy_limit()


def test_an_unreadable_wave_fails(tmp_path, monkeypatch):
    """ngspice writes no waveform (a crash): a ToolError, never a pass."""
    from lurdet.verify.common import ToolError
    import lurdet.simgate.seqcases as mod
    real = mod.sim

    def no_wave(deck, run_dir, name="deck"):
        r = real(deck.replace("wrdata wave.txt", "* wrdata wave.txt"), run_dir, name=name)
        (r.log.parent / "wave.txt").unlink(missing_ok=True)
        return r
    monkeypatch.setattr(mod, "sim", no_wave)
    cell = SEQ[0]
    short = [c for c in sc.case_list(bool(seq.pins_of(cell).reset)) if c.kind == "async"][:1]
    with pytest.raises(ToolError, match="no waveform"):
        sc.cases(cell, "typ", netlist=pex(cell), run_dir=tmp_path / "r", case_subset=short)
