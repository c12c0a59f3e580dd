"""The logic cells' per-instance window (lurdet.char.measure.window_for) and largest time step
(measure.TSTEP, 2 ps), both issue 16, against what every instance had before (the slowest ramp +
8 ns, 1 ps): delays, transitions, input charge and edge energies within the Liberty gate's
tolerance (lurdet.char.compare: 1 %, 0.5 ps for times) at the grid's corners of the arcs with the
longest tails (hvmux2_1's S, hvnor2_1's A and B, hvnand2_1's B) and of the largest drive; a step
of 5 ps misses it; and the settle criterion that doubles a window: a window just too short fails
it, the rule's passes."""
import pytest

from lurdet import REPO, tech
from lurdet.char import compare, measure
from lurdet.char.logic import arcs as find_arcs
from lurdet.char.netlist import cell_pins, check
from lurdet.verify.sim import sim

TYP = "typ"
# (cell, related input): the S arcs of the mux (three stages), the NOR's A (its series pMOS: the
# slowest rise of the library) and B, the NAND's B (the stacks' inner nodes move below threshold
# long after the output settled: the largest differences, measure.SETTLE_MIN), the inverter of
# the largest drive
ARCS = [("hvmux2_1", "S", "typ"), ("hvnor2_1", "A", "typ"), ("hvnor2_1", "B", "typ"),
        ("hvnor2_1", "B", "slow"), ("hvnand2_1", "B", "typ"), ("hvnand2_1", "B", "slow"),
        ("hvinv_4", "A", "slow")]
POINTS = [(0, 0), (0, -1), (-1, 0), (-1, -1)]     # slew x load: the grid's corners


def _arcs(cell, related):
    inputs, outputs = cell_pins(cell)
    arcs = [a for a in find_arcs(cell, inputs, outputs, tech.cell(cell).get("function") or {})
            if a.simulated and a.related == related]
    assert arcs, (cell, related)
    return arcs


REF_TSTEP = 1e-12       # the reference: the characterizer's step before issue 16


def _run(cell, arc, a, i, j, window, run_dir, name, corner=TYP, tstep=None):
    """One arc instance's measures with the window and step given (step: the characterizer's)."""
    import importlib
    m_ = importlib.import_module("lurdet.char.measure")
    keep = m_.TSTEP
    if tstep is not None:
        m_.TSTEP = tstep
    try:
        return _run1(cell, arc, a, i, j, window, run_dir, name, corner)
    finally:
        m_.TSTEP = keep


def _run1(cell, arc, a, i, j, window, run_dir, name, corner):
    sub = check(cell, REPO / "build" / "pex")
    corner = measure.Corner.get(corner)
    grid = measure.Grid.for_cell(cell)
    ln, me, t_end = measure._arc_instance(cell, sub, corner, grid, arc, a, i, j, window)
    return sim(measure.instance_deck(cell, sub, corner, ln, me, t_end), run_dir, name).measures


def _energy(m, e, k, window, V):
    """The edge's rail charges as energies less nothing (the static part is pW x ns: below
    1e-6 of these)."""
    return (-m[f"e{e}_{k}"] * V + m[f"g{e}_{k}"] * V) / 2


def _close(new, ref, time):
    tol = max(compare.REL * abs(ref), compare.TIME_FLOOR_PS * 1e-12 if time else 0.0)
    return abs(new - ref) <= tol


@pytest.mark.parametrize("cell,related,corner", ARCS)
def test_rule_window_agrees_with_the_long_window(cell, related, corner, tmp_path):
    grid = measure.Grid.for_cell(cell)
    V = measure.Corner.get(corner).vdd
    long_w = max(grid.slews) * 1e-9 / (grid.upper - grid.lower) + measure.SETTLE
    d = measure.drive(cell)
    worst = []
    for a, arc in enumerate(_arcs(cell, related)):
        for i, j in POINTS:
            i, j = i % len(grid.slews), j % len(grid.loads)
            k = f"{a}_{i}_{j}"
            w = measure.window_for(grid, i, j, d)
            first_high = arc.sense == "positive_unate"
            # as the characterizer does: the window doubled while the output does not settle
            for _ in range(measure.MAX_TRIES):
                new = _run(cell, arc, a, i, j, w, tmp_path / "rule", f"r{k}_{w * 1e12:.0f}", corner)
                if all(abs(new[f"v{e}_{k}"] - (V if high else 0)) <= measure.SETTLE_TOL * V
                       for e, high in ((1, first_high), (2, not first_high))):
                    break
                w *= 2
            ref = _run(cell, arc, a, i, j, long_w, tmp_path / "long", f"l{k}", corner, REF_TSTEP)
            for e, high in ((1, first_high), (2, not first_high)):
                # the window the characterizer would keep settles
                assert abs(new[f"v{e}_{k}"] - (V if high else 0)) <= measure.SETTLE_TOL * V, (k, e)
                for x in "dt":
                    assert _close(new[f"{x}{e}_{k}"], ref[f"{x}{e}_{k}"], True), (k, x, e)
                assert _close(new[f"q{e}_{k}"], ref[f"q{e}_{k}"], False), (k, "q", e)
                # the Liberty's figure: the edge's energy less the load's C V^2 / 2
                load = grid.loads[j] * 1e-12 * V * V / 2
                en, er = _energy(new, e, k, w, V) - load, _energy(ref, e, k, long_w, V) - load
                assert _close(en, er, False), (k, "energy", e, en, er)
                worst.append(abs(en - er) / abs(er))
    print(f"{cell} {related} {corner}: largest internal energy difference {max(worst) * 100:.3f} %")


# Just past: the step at which a figure leaves the tolerance.  On hvinv_1's A at typ, the worst
# point (slew 0.05 ns, 1 fF; its transitions) against 1 ps, the largest share of the tolerance:
# 3 ps 0.24, 5 ps 0.66, 6 ps 0.83, 7 ps 0.81, 8 ps 1.42, 9 ps 1.58, 10 ps 2.11 (over the whole
# grid of hvnor2_1's B and hvmux2_1's A0 alike: 0.18 / 0.64 / 2.0 and 0.23 / 0.62 / 2.6 at 3, 5
# and 10 ps).  The characterizer's 2 ps: 0.09 at most.
PAST_TSTEP = 8e-12


def test_a_coarser_step_misses_the_reference(tmp_path):
    """Just past: hvinv_1 at PAST_TSTEP misses the gate's tolerance against the 1 ps reference at
    its worst grid point, at the rule's window; the characterizer's step there does not."""
    cell = "hvinv_1"
    grid = measure.Grid.for_cell(cell)
    arc = _arcs(cell, "A")[0]
    k = "0_0_0"
    w = measure.window_for(grid, 0, 0)
    ref = _run(cell, arc, 0, 0, 0, w, tmp_path / "r", f"r{k}", TYP, REF_TSTEP)
    for step, misses in ((measure.TSTEP, False), (PAST_TSTEP, True)):
        m = _run(cell, arc, 0, 0, 0, w, tmp_path / f"s{step * 1e12:.0f}", f"s{k}", TYP, step)
        miss = [(x, e) for x in "dt" for e in (1, 2)
                if not _close(m[f"{x}{e}_{k}"], ref[f"{x}{e}_{k}"], True)]
        assert bool(miss) == misses, (step, miss)


def test_settle_criterion_rejects_a_window_just_too_short(tmp_path):
    """hvnor2_1's A at the slowest ramp and the largest load: a window ending while the output
    is still moving fails the criterion that makes the characterizer double it; the rule's
    window passes it."""
    cell = "hvnor2_1"
    grid = measure.Grid.for_cell(cell)
    V = measure.Corner.get(TYP).vdd
    arc = _arcs(cell, "A")[0]
    i, j = len(grid.slews) - 1, len(grid.loads) - 1
    k = f"0_{i}_{j}"
    ramp = grid.slews[i] * 1e-9 / (grid.upper - grid.lower)
    first_high = arc.sense == "positive_unate"

    def settled(m):
        return all(abs(m[f"v{e}_{k}"] - (V if high else 0)) <= measure.SETTLE_TOL * V
                   for e, high in ((1, first_high), (2, not first_high)))

    short = _run(cell, arc, 0, i, j, ramp + 0.5e-9, tmp_path, "short")
    assert not settled(short)
    rule = _run(cell, arc, 0, i, j, measure.window_for(grid, i, j, measure.drive(cell)), tmp_path, "rule")
    assert settled(rule)


def test_characterizer_doubles_or_fails_an_unsettled_window(monkeypatch, tmp_path):
    """With no settle allowance and one try, hvinv_1's characterization stops with a clear
    error (an output that did not cross its thresholds within the window: no value; one that
    crossed and did not settle: not settled); it never writes figures from such a window.  With
    the tries the characterizer has, the windows are doubled until every output settles."""
    from lurdet.char import CharError
    from lurdet.verify.sim import limit
    monkeypatch.setattr(measure, "SETTLE_MIN", 0.0)
    monkeypatch.setattr(measure, "SETTLE_BASE", 0.0)
    monkeypatch.setattr(measure, "SETTLE_PER_PF", 0.0)
    monkeypatch.setattr(measure, "MAX_TRIES", 1)
    limit(2)
    try:
        with pytest.raises(CharError, match="no value for .* after 1 windows|not settled after 1"):
            measure.characterize("hvinv_1", TYP, REPO / "build" / "pex", tmp_path / "one")
        monkeypatch.setattr(measure, "SETTLE_BASE", 0.3e-9)
        monkeypatch.setattr(measure, "SETTLE_PER_PF", 1e-9)
        monkeypatch.setattr(measure, "MAX_TRIES", 5)
        r = measure.characterize("hvinv_1", TYP, REPO / "build" / "pex", tmp_path / "four")
        # some instance needed its window doubled at least once
        assert r.window >= 2 * measure.window_for(measure.Grid.for_cell("hvinv_1"), 4, 4) * (1 - 1e-12)
    finally:
        limit(None)


def test_window_rule_grows_with_ramp_and_load_over_drive():
    g = measure.Grid.from_spec()
    w = measure.window_for
    assert w(g, 1, 0) > w(g, 0, 0) and w(g, 0, 4) > w(g, 0, 0)
    assert w(g, 0, 4, 4) < w(g, 0, 4, 1)
    ramp = g.slews[0] * 1e-9 / (g.upper - g.lower)
    assert w(g, 0, 0) == pytest.approx(ramp + measure.SETTLE_MIN, rel=1e-12, abs=0)
    assert w(g, 0, 4) == pytest.approx(ramp + measure.SETTLE_BASE + measure.SETTLE_PER_PF * g.loads[4],
                                       rel=1e-12, abs=0)
