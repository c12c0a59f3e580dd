"""The characterizer's constraint search (lurdet.char.seq.GridSearch) against the plain bisection it
replaces: the same grid point on every monotone outcome, whatever the seed; the plain bisection's
figure where outcomes are not monotone; the range ends judged as before; and on ngspice, one probe
of each flop seeded and plain giving the same figure."""
import math

import pytest

from lurdet.char import seq
from lurdet.char.seq import GridSearch, SearchError

LO, HI, STEPS = -4e-9, 4e-9, 10
N = 2 ** STEPS
H = (HI - LO) / N


def plain_bisection(passes, lo=LO, hi=HI, steps=STEPS, zero_ok=False):
    """The characterizer's search before issue 16, as it was written: both ends, then `steps`
    mid points; the figure is the passing end.  (value, evaluations)."""
    n = 2
    if passes(lo):
        if zero_ok and lo <= 0:
            return lo, n
        raise SearchError("passes at the failing end")
    if not passes(hi):
        raise SearchError("fails at the passing end")
    for _ in range(steps):
        x = (lo + hi) / 2
        n += 1
        if passes(x):
            hi = x
        else:
            lo = x
    return hi, n


def drive(s, passes):
    """Run a GridSearch on an outcome function of x; (value, evaluations, rounds)."""
    evals = rounds = 0
    while True:
        ks = s.asks()
        if not ks:
            return s.value, evals, rounds
        rounds += 1
        for k in ks:
            evals += 1
            s.tell(k, passes(s.x(k)))


def step_at(b):
    """Monotone outcome: passes from grid point b on."""
    return lambda x: x >= LO + b * H - H / 4


@pytest.mark.parametrize("b", [1, 2, 3, 511, 512, 513, 700, N - 1, N])
@pytest.mark.parametrize("seed_k", [None, 1, 0, 5, 511, 512, 513, 700, 701, 699, N - 1, N, N + 3, -2])
def test_seeded_equals_plain_on_monotone_outcomes(b, seed_k):
    f = step_at(b)
    want, _ = plain_bisection(f)
    seed = None if seed_k is None else LO + seed_k * H
    got, evals, _ = drive(GridSearch(LO, HI, STEPS, seed), f)
    assert math.isclose(got, want, rel_tol=0, abs_tol=H / 100), (b, seed_k)
    assert math.isclose(got, LO + b * H, rel_tol=0, abs_tol=H / 100)


def test_every_boundary_and_seed_distance():
    """Every boundary of the grid, seeds 0, 1, 2 and 100 points off on either side: the figure
    is the boundary's grid point each time."""
    for b in range(1, N + 1):
        for off in (0, 1, -1, 2, -2, 100, -100):
            seed = LO + (b + off) * H
            got, _, _ = drive(GridSearch(LO, HI, STEPS, seed), step_at(b))
            assert abs(got - (LO + b * H)) < H / 100, (b, off)


def test_exact_seed_costs_two_points_in_one_round():
    got, evals, rounds = drive(GridSearch(LO, HI, STEPS, LO + 600 * H), step_at(600))
    assert (evals, rounds) == (2, 1)
    # one grid point off on either side: more than two points
    assert drive(GridSearch(LO, HI, STEPS, LO + 601 * H), step_at(600))[1] > 2
    assert drive(GridSearch(LO, HI, STEPS, LO + 599 * H), step_at(600))[1] > 2


def test_a_far_seed_costs_no_more_than_twice_the_plain_bisection():
    for b in (1, 300, N):
        for seed_k in (1, N):
            _, evals, _ = drive(GridSearch(LO, HI, STEPS, LO + seed_k * H), step_at(b))
            assert evals <= 2 * (STEPS + 2), (b, seed_k, evals)


def test_seed_is_snapped_to_the_grid():
    """A seed as the Liberty writes it (5 significant digits) lands on its grid point."""
    for b in (3, 517, 1000):
        x = LO + b * H
        seed = float(f"{x * 1e9:.5g}") * 1e-9
        assert drive(GridSearch(LO, HI, STEPS, seed), step_at(b))[1] == 2


@pytest.mark.parametrize("seed_k", [None, 1, 512, N])
def test_range_ends_judged_as_the_plain_bisection(seed_k):
    seed = None if seed_k is None else LO + seed_k * H
    with pytest.raises(SearchError, match="passing end"):
        drive(GridSearch(LO, HI, STEPS, seed), lambda x: False)
    with pytest.raises(SearchError, match="failing end"):
        drive(GridSearch(LO, HI, STEPS, seed), lambda x: True)
    # just inside: the boundary at the last and at the first grid point above the failing end
    assert abs(drive(GridSearch(LO, HI, STEPS, seed), step_at(N))[0] - HI) < H / 100
    assert abs(drive(GridSearch(LO, HI, STEPS, seed), step_at(1))[0] - (LO + H)) < H / 100


@pytest.mark.parametrize("seed_k", [None, 1, 3, 512])
def test_a_pulse_that_captures_at_no_width(seed_k):
    """A pulse-width search whose narrowest pulse (0) captures: the figure is 0, as before; a
    setup search whose failing end passes is an error."""
    lo, hi = 0.0, 4e-9
    h = (hi - lo) / N
    seed = None if seed_k is None else lo + seed_k * h
    assert drive(GridSearch(lo, hi, STEPS, seed, zero_ok=True), lambda x: True)[0] == 0.0
    assert plain_bisection(lambda x: True, lo, hi, zero_ok=True)[0] == 0.0
    with pytest.raises(SearchError, match="failing end"):
        drive(GridSearch(lo, hi, STEPS, seed, zero_ok=False), lambda x: True)
    # just inside: the first grid point above 0 is the boundary
    f = lambda x: x >= h * 0.75
    assert abs(drive(GridSearch(lo, hi, STEPS, seed, zero_ok=True), f)[0] - h) < h / 100


NON_MONOTONE = [
    # passes, fails again in a window, then passes for good
    lambda x: x >= LO + 300 * H - H / 4 and not (LO + 400 * H - H / 4 <= x < LO + 410 * H - H / 4),
    # a passing island below the boundary
    lambda x: x >= LO + 700 * H - H / 4 or (LO + 100 * H - H / 4 <= x < LO + 102 * H - H / 4),
    # alternating near the boundary
    lambda x: x >= LO + 520 * H - H / 4 or (x >= LO + 510 * H - H / 4 and round((x - LO) / H) % 2 == 0),
]


@pytest.mark.parametrize("f", range(len(NON_MONOTONE)))
@pytest.mark.parametrize("seed_k", [None, 405, 101, 515, 516, 700, 300])
def test_not_monotone_gives_the_plain_bisections_figure_or_a_true_boundary(f, seed_k):
    """Where outcomes rise and fall, a search that meets the contradiction falls back to the
    plain bisection (its figure exactly); one that does not meet it ends on a true boundary (a
    passing grid point above a failing one), which the plain bisection may not have found."""
    fn = NON_MONOTONE[f]
    seed = None if seed_k is None else LO + seed_k * H
    s = GridSearch(LO, HI, STEPS, seed)
    got, _, _ = drive(s, fn)
    if s.full:
        assert abs(got - plain_bisection(fn)[0]) < H / 100
    else:
        assert fn(got) and not fn(got - H)


def test_a_contradiction_switches_to_the_plain_bisection():
    fn = NON_MONOTONE[0]                    # fails in [400, 410): seed 405 sees pass at 404?
    s = GridSearch(LO, HI, STEPS, LO + 402 * H)
    # 402 fails, 401 fails -> gallop up; passes at 410+ ... then a pass below a failure is not
    # met; force one: tell a pass below a known failure
    s.asks()
    s.tell(402, False)
    s.tell(401, True)
    s.asks()
    assert s.full


def test_bad_ranges_are_errors():
    with pytest.raises(SearchError):
        GridSearch(1e-9, 1e-9, STEPS)
    with pytest.raises(SearchError):
        GridSearch(1e-9, -1e-9, STEPS)


# ---- the seeds and the search on ngspice ------------------------------------------------------

from lurdet import REPO, tech  # noqa: E402
from lurdet.char.measure import Grid  # noqa: E402

FLOPS = [c for c in tech.cells() if tech.cell(c).get("kind") == "seq"]
CORNERS = list(tech.spec()["corners"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_committed_liberty_seeds_every_search(cell, corner):
    """Every constraint probe of every flop finds its seed in the committed Liberty, at its
    table's entry (setup_rising rise at (0, 0) read back as the table holds it)."""
    from lurdet.char.liberty import read, table_values
    sc = seq.seq_cell(cell)
    spec = seq.SeqSpec.for_cell(sc)
    grid = Grid.from_spec()
    seeds = seq.committed_seeds(cell, corner, sc, spec)
    keys = [p.key for g in seq.groups(spec) for p in seq.probes(spec, grid, g, sc)]
    assert keys and set(keys) <= set(seeds), sorted(set(keys) - set(seeds), key=str)[:5]
    lib = read(REPO / "lib" / tech.spec()["corners"][corner]["lib"])
    c = [c for c in lib.groups("cell") if c.args[0].strip('"') == cell][0]
    d = [p for p in c.groups("pin") if p.args[0].strip('"') == sc.data][0]
    t = [t for t in d.groups("timing") if t.get("timing_type") == "setup_rising"][0]
    v = table_values(t.groups("rise_constraint")[0])[2]
    assert seeds[("setup_rising", "rise", 0, 1)] == pytest.approx(v[0][1] * 1e-9, rel=1e-12, abs=0)
    assert seeds[("setup_rising", "rise", 1, 0)] == pytest.approx(v[1][0] * 1e-9, rel=1e-12, abs=0)


def test_no_seeds_from_a_missing_or_garbled_liberty(tmp_path, capsys):
    cell = FLOPS[0]
    sc = seq.seq_cell(cell)
    spec = seq.SeqSpec.for_cell(sc)
    assert seq.committed_seeds(cell, "typ", sc, spec, tmp_path) == {}
    assert seq.committed_seeds(cell, "typ", sc, spec, None) == {}
    name = tech.spec()["corners"]["typ"]["lib"]
    (tmp_path / name).write_text("library (x) { cell (" + cell + ") { pin (D) { timing ( {\n")
    seq._LIBS.clear()
    assert seq.committed_seeds(cell, "typ", sc, spec, tmp_path) == {}
    assert "unreadable" in capsys.readouterr().err
    seq._LIBS.clear()


def test_a_table_on_another_grid_seeds_nothing(tmp_path):
    """A committed table whose index is not the spec's constraint grid gives no seeds (its
    entries would sit at other points)."""
    cell = FLOPS[0]
    sc = seq.seq_cell(cell)
    spec = seq.SeqSpec.for_cell(sc)
    name = tech.spec()["corners"]["typ"]["lib"]
    text = (REPO / "lib" / name).read_text()
    slews = ", ".join(f"{x:g}" for x in spec.slews)
    other = ", ".join(f"{x * 1.5:g}" for x in spec.slews)
    assert f'index_1 ("{slews}")' in text
    (tmp_path / name).write_text(text.replace(f'index_1 ("{slews}")', f'index_1 ("{other}")'))
    seq._LIBS.clear()
    try:
        seeds = seq.committed_seeds(cell, "typ", sc, spec, tmp_path)
    finally:
        seq._LIBS.clear()
    assert not any(k[0] in seq.TYPES for k in seeds)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_seeded_search_gives_the_plain_bisections_figure_on_ngspice(cell, corner, tmp_path):
    """One probe per flop and corner (hold_falling, D falling, at the slow D slew and the fast
    CLK slew: the reference whose timeline moved with issue 16), characterized seeded from the
    committed Liberty and by the plain bisection: the same figure; the seeded one in fewer
    ngspice runs (runs and the deck cache's hits counted alike: a deck the plain search ran is
    read back by the seeded one)."""
    import importlib
    vsim = importlib.import_module("lurdet.verify.sim")
    sc = seq.seq_cell(cell)
    spec = seq.SeqSpec.for_cell(sc)
    grid = Grid.from_spec()
    group = len(spec.slews) - 1
    ps = seq.probes(spec, grid, group, sc)
    n = next(i for i, p in enumerate(ps) if p.key == ("hold_falling", "fall", group, 0))
    vsim.limit(2)
    count = lambda: vsim.runs() + vsim.hits()
    try:
        r0 = count()
        plain = seq.run_constraints(cell, corner, group, REPO / "build" / "pex", tmp_path / "plain",
                                    probe=n, seed_dir=None)
        r1 = count()
        seeded = seq.run_constraints(cell, corner, group, REPO / "build" / "pex", tmp_path / "seeded",
                                     probe=n)
        r2 = count()
    finally:
        vsim.limit(None)
    assert plain == seeded
    assert r1 - r0 == 1 + 2 + spec.steps
    assert r2 - r1 < r1 - r0
    print(f"{cell} {corner} {ps[n].key}: {seeded} ns; plain {r1 - r0} runs, seeded {r2 - r1}")
