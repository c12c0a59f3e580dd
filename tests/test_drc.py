"""Kit DRC (run_drc.py --no_density, extra rules on): each cell between two taps; the abutment
gate (lurdet.abutment: every pair side by side, every cell over every cell across both rails,
every 2x2 corner around a shared rail, packed into a few large layouts, and a seeded random
block built as a placer builds rows), with its coverage read back from the written GDS; and
damaged copies that must be caught.  Counts and wall times go to build/reports/abutment.txt."""
import shutil
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

import toolslots
from conftest import BUILD, need
from lurdet import abutment, cellcheck, tech
from lurdet.layout import array
from lurdet.verify import drc
from lurdet.verify.drc import markers
from tests.cases import damage

RUN = BUILD / "run" / "test_drc"
REPORT = BUILD / "reports" / "abutment.txt"
# DRC runs at a time: the run's bound (toolslots: JOBS, make's -jN, nproc), whose slots each run
# takes, so that the modules beside this one share the same cores without oversubscribing them
WORKERS = toolslots.bound()
PSD_RULES = {"pSD.a", "pSD.b"}


@pytest.fixture(scope="module")
def lib():
    need(*(BUILD / "gds" / f"{c}.gds" for c in tech.cells()))
    return abutment.Library(BUILD / "gds")


@pytest.fixture(scope="module")
def layouts(lib):
    """The abutment layouts as written, and what they hold read back from the GDS."""
    out = {}
    for name in abutment.LAYOUTS:
        gds, top = abutment.build(lib, name, RUN / "in")
        insts, found, problems = abutment.coverage(lib, gds, top)
        out[name] = {"gds": gds, "top": top, "insts": insts, "cases": found,
                     "problems": problems}
    return out


@pytest.fixture(scope="module")
def psd_case():
    need(*(BUILD / "gds" / f"{c}.gds" for c in tech.cells()))
    return damage.psd_corner(BUILD / "gds", RUN / "in" / "psd_corner")


@pytest.fixture(scope="module")
def spine_corners():
    """The corner layout built, by the same code, from the library with the spine's edges;
    around the VDD rail only, where the spine's corners fail, and over the spine's cells only
    (hvinv_1, the tap, the fill: every corner among them; with all the library's cells it took
    164 s of DRC to say the same)."""
    need(*(BUILD / "gds" / f"{c}.gds" for c in tech.cells()))
    d = damage.spine_edges(BUILD / "gds", RUN / "in" / "spine")
    spine = [damage.PSD_LOGIC, tech.row()["tap"]["cell"]] + \
        [c for c in tech.cells() if tech.cell(c)["kind"] == "fill"]
    return abutment.build(abutment.Library(d, cells=spine), "abut_corners", d / "layout",
                          rails=("VDD",))


@pytest.fixture(scope="module")
def results(lib, layouts, psd_case, spine_corners):
    jobs = {}
    # the large layouts first, so that the two workers finish together
    for name in ("abut_corners", "abut_random", "abut_pairs"):
        jobs[name] = (layouts[name]["gds"], layouts[name]["top"])
    jobs["spine_corners"] = spine_corners
    jobs["psd_corner"] = psd_case[:2]
    for c in tech.cells():
        jobs[c] = cellcheck.context_gds(c, out_dir=RUN / "in")
    m1b = tech.rule("M1.b")
    good = BUILD / "gds" / "hvinv_1.gds"
    for tag, gap in (("m1b_under", m1b - 0.01), ("m1b_at", m1b)):
        d = RUN / "in" / tag
        d.mkdir(parents=True, exist_ok=True)
        shutil.copy(BUILD / "gds" / "hvtap.gds", d / "hvtap.gds")
        damage.metal1_gap(good, d / "hvinv_1.gds", "hvinv_1", gap)
        jobs[tag] = cellcheck.context_gds("hvinv_1", gds_dir=d, out_dir=d)

    def timed(k, g, top):
        t = time.monotonic()
        r = drc(g, top, RUN / k)
        r.wall = time.monotonic() - t
        return r

    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(timed, k, g, top) for k, (g, top) in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    _report(lib, layouts, res)
    return res


def _report(lib, layouts, res):
    """build/reports/abutment.txt: the layouts, their cases and DRC counts, the wall time of
    every DRC run, the corner groups."""
    req = {"side": abutment.required_side(lib), "vertical": abutment.required_vertical(lib),
           "corner": abutment.required_corner(lib)}
    L = [f"abutment gate: kit DRC (run_drc.py --no_density, extra rules on), {len(res)} runs, "
         f"{WORKERS} at a time, {sum(r.wall for r in res.values()):.0f} s of DRC in all"]
    for name, lay in layouts.items():
        c, r = lay["cases"], res[name]
        rows = abutment.rows_of(lay["insts"])
        gate = ", ".join(f"{k} {len(set(c[k]) & req[k])}/{len(req[k])}"
                         for k in abutment.GATES[name]) or (
            f"none (placer-style block, seed {abutment.RANDOM_SEED}, {abutment.RANDOM_ROWS} rows "
            f"of {abutment.RANDOM_ROW_SITES} sites, taps at most {tech.tap_distance():.2f} um "
            f"apart)")
        nwin = sum(len(v) for v in c["corner"].values())
        L.append(f"{name}: {len(rows)} rows, {len(lay['insts'])} cells, {nwin} 2x2 windows; "
                 f"required cases held: {gate}; {r.summary()} ({r.count} errors) in "
                 f"{r.wall:.0f} s")
    r = res["psd_corner"]
    L.append(f"psd_corner (must fail, pSD.a/pSD.b): {r.summary()} in {r.wall:.0f} s")
    r = res["spine_corners"]
    L.append(f"spine_corners (abut_corners around VDD of the spine's fill and tap, must fail, "
             f"pSD.a/pSD.b): "
             f"{r.summary()} in {r.wall:.0f} s")
    for k in res:
        if k not in layouts and k not in ("psd_corner", "spine_corners"):
            L.append(f"{k}: {res[k].summary()} in {res[k].wall:.0f} s")
    L.append(f"corner groups (same shapes on every layer within {abutment.reach():.2f} um of the "
             f"corner, after mirroring onto one frame):")
    for rail in abutment.RAILS:
        L.append(f"  {rail}: " + "; ".join(lib.groups[rail]))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L) + "\n")
    print("\n" + "\n".join(L))


def _where(lay, r):
    """The DRC markers of a layout, each with the cells around it."""
    out = []
    for rule, cell, box in markers(r.run_dir):
        if cell != lay["top"] or box is None:
            out.append(f"{rule} inside {cell} {box}")
        else:
            out.append(f"{rule} at {box}: " + ", ".join(
                abutment.near(lay["insts"], box, abutment.reach())[:6]))
    return "\n  ".join([r.summary()] + out[:20])


# ---- each cell in its row context ------------------------------------------------------------

@pytest.mark.parametrize("cell", tech.cells())
def test_cell_between_taps_is_clean(results, cell):
    r = results[cell]
    assert r.clean, r.summary()


# ---- the abutment layouts: grouping, rows, coverage (read back from the GDS) -----------------

def test_corner_groups_come_from_the_layouts(lib):
    """Corners grouped together draw the same shapes within reach (an XOR of the layouts,
    independent of the signature that grouped them); corners in different groups do not."""
    why = []
    for rail in abutment.RAILS:
        groups = lib.groups[rail]
        assert sum(len(m) for m in groups.values()) == 2 * len(lib.cells)
        for name, members in groups.items():
            a = members[0]
            for b in members[1:]:
                diff = _xor(lib, a + (rail,), b + (rail,))
                assert not diff, f"{rail} {a} and {b} grouped but differ on {diff}"
            if len(members) > 1:
                why.append(f"{rail} {name}: same shapes within {abutment.reach():.2f} um")
        firsts = [m[0] for m in groups.values()]
        for i, a in enumerate(firsts):
            for b in firsts[i + 1:]:
                assert _xor(lib, a + (rail,), b + (rail,)), f"{rail} {a} and {b} alike, not grouped"
    print("\n".join(why))


def _xor(lib, a, b):
    sa, sb = lib.shapes[a], lib.shapes[b]
    return sorted(k for k in set(sa) | set(sb)
                  if k not in sa or k not in sb or not (sa[k] ^ sb[k]).is_empty())


@pytest.mark.parametrize("name", abutment.LAYOUTS)
def test_rows_begin_and_end_with_taps_within_the_tap_distance(layouts, name):
    assert layouts[name]["problems"] == []


def test_every_pair_side_by_side(lib, layouts):
    missing = abutment.required_side(lib) - layouts["abut_pairs"]["cases"]["side"]
    assert not missing, sorted(missing)[:10]
    assert len(abutment.required_side(lib)) == 8 * len(lib.cells) ** 2


def test_every_cell_over_every_cell_across_both_rails(lib, layouts):
    missing = abutment.required_vertical(lib) - layouts["abut_pairs"]["cases"]["vertical"]
    assert not missing, sorted(missing)[:10]
    assert {k[0] for k in abutment.required_vertical(lib)} == {"VDD", "VSS"}


def test_every_corner_around_both_rails(lib, layouts):
    req = abutment.required_corner(lib)
    missing = req - set(layouts["abut_corners"]["cases"]["corner"])
    assert not missing, sorted(missing)[:10]
    k = {rail: len(lib.groups[rail]) for rail in abutment.RAILS}
    assert len(req) == sum(n ** 4 for n in k.values())
    # issue 5's failing corner: hvinv_1 (R0, its right corner) diagonally across VDD from hvinv_1
    # (MX, its left corner), hvfill_1 or hvtap on the other diagonal
    g = {(c, s): lib.group_of[(c, s, "VDD")] for c in lib.cells for s in "LR"}
    for other in ("hvfill_1", "hvtap"):
        assert ("VDD", g["hvinv_1", "R"], g[other, "L"], g[other, "R"], g["hvinv_1", "L"]) in req


def test_coverage_check_sees_a_missing_case(lib, layouts):
    """Take out the lower-left cell of every window of one case: the read-back no longer finds
    that case, so the coverage tests above would fail."""
    lay = layouts["abut_corners"]
    found = lay["cases"]["corner"]
    key = min(found, key=lambda k: (len(found[k]), k))
    gone = {i for i in lay["insts"] for x, y in found[key] if (i.x + i.w, i.y + i.h) == (x, y)}
    assert len(gone) == len(found[key])
    rest = [i for i in lay["insts"] if i not in gone]
    assert key not in abutment.cases(lib, rest)["corner"]
    assert key in abutment.required_corner(lib)


def test_random_block_is_built_as_a_placer_builds_rows(lib, layouts):
    lay = layouts["abut_random"]
    rows = abutment.rows_of(lay["insts"])
    assert len(rows) >= 4
    flips = [r[0].flipped for r in rows.values()]
    assert all(all(i.flipped == f for i in r) for f, r in zip(flips, rows.values()))
    assert flips == [k % 2 == 1 for k in range(len(rows))]
    ys = list(rows)
    assert all(b - a == array.height() for a, b in zip(ys, ys[1:]))
    assert len({r[-1].x + r[-1].w for r in rows.values()}) == 1
    want = {(c, o) for c in lib.cells for f in (False, True) for o in lib.allowed(c, f)}
    assert want <= {(i.cell, i.orient) for i in lay["insts"]}


# ---- kit DRC of the abutment layouts --------------------------------------------------------

@pytest.mark.parametrize("name", abutment.LAYOUTS)
def test_abutment_layout_is_clean(results, layouts, name):
    r = results[name]
    assert r.clean, _where(layouts[name], r)


def test_spine_edges_in_the_diagonal_corner_are_caught(results, psd_case):
    """hvinv_1 meets hvinv_1 diagonally across a shared VDD rail, the other diagonal held by the
    fill as the spine drew it (no pSD) or the tap with no pSD in its upper half: pSD.a and
    pSD.b, exactly, at those two corners and nowhere else (not at the controls)."""
    r = results["psd_corner"]
    _, top, corners = psd_case
    assert set(r.by_rule) == PSD_RULES, r.summary()
    d = abutment.reach()
    hit = {case: set() for case in corners}
    for rule, cell, box in markers(r.run_dir):
        assert cell == top and box is not None, (rule, cell, box)
        at = [case for case, (x, y) in corners.items()
              if box[0] - d <= x <= box[2] + d and box[1] - d <= y <= box[3] + d]
        assert len(at) == 1, (rule, box, at)
        hit[at[0]].add(rule)
    assert hit == {"fill": PSD_RULES, "tap": PSD_RULES, "fill_control": set(),
                   "tap_control": set()}, hit


def test_corner_layout_catches_the_spine_edges(results, spine_corners):
    """The corner layout (VDD rail), generated from the library with the spine's fill and tap,
    fails with pSD.a and pSD.b (and nothing else) in the top cell: its windows hold the failing
    corner."""
    r = results["spine_corners"]
    assert set(r.by_rule) == PSD_RULES, r.summary()
    assert {cell for _, cell, _ in markers(r.run_dir)} == {spine_corners[1]}


def test_metal1_spacing_below_rule_is_caught(results):
    # hvinv_1 between taps with Metal1 0.01 um closer than M1.b
    r = results["m1b_under"]
    assert set(r.by_rule) == {"M1.b"}, r.summary()


def test_metal1_spacing_at_rule_passes(results):
    # the same added Metal1 exactly M1.b away: clean
    r = results["m1b_at"]
    assert r.clean, r.summary()
