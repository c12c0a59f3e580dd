"""Kit DRC (run_drc.py --no_density, extra rules on): each cell between two taps; the abutment
gate (lurdet.abutment: every pair side by side, every cell over every cell across both rails,
every 2x2 corner around a shared rail, packed into a few large layouts, and a seeded random
block built as a placer builds rows), with its coverage read back from the written GDS; and
damaged copies that must be caught.

The small layouts (each cell between taps, the Metal1 spacing pair, the spine's corners, the
random block) share one DRC run: lurdet.drcmerge places each in its own region of one layout,
further apart than any check of the kit deck reaches, and each gets the verdict of the markers
inside its region; a marker outside every region fails the run.  Planted layouts hold that
attribution to account.  Counts and wall times go to build/reports/abutment.txt."""
import dataclasses
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

import toolslots
from conftest import BUILD, need
from lurdet import abutment, cellcheck, drcmerge, tech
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
MERGED_LAYOUTS = ("abut_random",)      # abutment layouts checked in the merged run
OWN_RUN = [n for n in abutment.LAYOUTS if n not in MERGED_LAYOUTS]
PLANT_CELLS = tech.cells()[:4]         # the planted merged layouts: four cells between taps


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


def _metal1_gap(tag, gap):
    """hvinv_1 between taps with Metal1 added `gap` um from its output stripe."""
    d = RUN / "in" / tag
    d.mkdir(parents=True, exist_ok=True)
    need(BUILD / "gds" / "hvtap.gds", BUILD / "gds" / "hvinv_1.gds")
    (d / "hvtap.gds").write_bytes((BUILD / "gds" / "hvtap.gds").read_bytes())
    damage.metal1_gap(BUILD / "gds" / "hvinv_1.gds", d / "hvinv_1.gds", "hvinv_1", gap)
    return cellcheck.context_gds("hvinv_1", gds_dir=d, out_dir=d)


@pytest.fixture(scope="module")
def small(layouts, psd_case, spine_corners):
    """The merged layout of the small cases, one region each, in this order: every cell
    between taps, m1b_under (Metal1 0.01 um closer than M1.b: must fail), m1b_at (exactly M1.b:
    clean), psd_corner, spine_corners, the random block."""
    need(*(BUILD / "gds" / f"{c}.gds" for c in tech.cells()))
    cases = {c: cellcheck.context_gds(c, out_dir=RUN / "in") for c in tech.cells()}
    m1b = tech.rule("M1.b")
    cases["m1b_under"] = _metal1_gap("m1b_under", m1b - 0.01)
    cases["m1b_at"] = _metal1_gap("m1b_at", m1b)
    cases["psd_corner"] = psd_case[:2]
    cases["spine_corners"] = spine_corners
    for n in MERGED_LAYOUTS:
        cases[n] = (layouts[n]["gds"], layouts[n]["top"])
    return drcmerge.build(cases, RUN / "in" / "merged.gds")


@pytest.fixture(scope="module")
def planted():
    """Merged layouts of PLANT_CELLS between taps where one region holds, under its cell's
    name, hvinv_1 between taps with Metal1 0.01 um closer than M1.b: 'middle' (the second
    region) and 'last' (the last region; its copy also holds a stray M1.b fault in the top
    cell, between the first two regions).  {kind: (Merged, gds to run, faulty region)}."""
    need(*(BUILD / "gds" / f"{c}.gds" for c in tech.cells()))
    d = RUN / "in" / "planted"
    fault = _metal1_gap("planted_fault", tech.rule("M1.b") - 0.01)
    out = {}
    for kind, k in (("middle", 1), ("last", len(PLANT_CELLS) - 1)):
        cases = {c: cellcheck.context_gds(c, out_dir=d) for c in PLANT_CELLS}
        cases[PLANT_CELLS[k]] = fault
        m = drcmerge.build(cases, d / f"planted_{kind}.gds", top=f"planted_{kind}")
        gds = m.gds
        if kind == "last":
            a, b = list(m.regions.values())[:2]
            gds = damage.stray_metal1_gap(m.gds, d / "planted_last_stray.gds", m.top,
                                          ((a.box[2] + b.box[0]) / 2, a.box[1] + 1.0),
                                          tech.rule("M1.b") - 0.01)
            m = dataclasses.replace(m, gds=gds)
        out[kind] = (m, gds, PLANT_CELLS[k])
    return out


@pytest.fixture(scope="module")
def runs(layouts, small, planted):
    """One kit DRC run each: the abutment layouts of OWN_RUN, the merged small layouts, the
    planted merged layouts; WORKERS at a time, the longest first."""
    jobs = {n: (layouts[n]["gds"], layouts[n]["top"]) for n in
            sorted(OWN_RUN, key=lambda n: -len(layouts[n]["insts"]))}
    jobs["merged"] = (small.gds, small.top)
    for kind, (m, gds, _) in planted.items():
        jobs[f"planted_{kind}"] = (gds, m.top)

    def timed(k, g, top):
        t = time.monotonic()
        r = drc(g, top, RUN / k)
        r.wall = time.monotonic() - t
        return r

    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(timed, k, g, top) for k, (g, top) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.fixture(scope="module")
def results(lib, layouts, small, runs):
    """Every layout's verdict: its own run's, or its region's in the merged run (a marker of
    the merged run outside every region raises: no test of this module then passes)."""
    r = runs["merged"]
    try:
        per = drcmerge.verdicts(r, small, markers(r.run_dir))
    except drcmerge.MergeError:
        _report(lib, layouts, small, runs)
        raise
    res = {k: v for k, v in runs.items() if k in OWN_RUN}
    for k, v in per.items():
        v.wall = r.wall
        res[k] = v
    _report(lib, layouts, small, runs, res)
    return res


def _report(lib, layouts, small, runs, res=None):
    """build/reports/abutment.txt: the layouts, their cases and DRC counts, the wall time of
    every DRC run, the corner groups."""
    req = {"side": abutment.required_side(lib), "vertical": abutment.required_vertical(lib),
           "corner": abutment.required_corner(lib)}
    m = runs["merged"]
    L = [f"abutment gate: kit DRC (run_drc.py --no_density, extra rules on), {len(runs)} runs, "
         f"{WORKERS} at a time, {sum(r.wall for r in runs.values()):.0f} s of DRC in all",
         f"merged run: {len(small.regions)} small layouts, each in its own region, regions "
         f"{drcmerge.GAP_UM:.0f} um apart (the kit deck reaches {drcmerge.REACH_UM:.0f} um), "
         f"{m.summary()} in {m.wall:.0f} s"]
    if res is None:
        L.append("merged run: markers outside every region (see the test's error)")
        res = {}
    for name, lay in layouts.items():
        c = lay["cases"]
        rows = abutment.rows_of(lay["insts"])
        gate = ", ".join(f"{k} {len(set(c[k]) & req[k])}/{len(req[k])}"
                         for k in abutment.GATES[name]) or (
            f"none (placer-style block, seed {abutment.RANDOM_SEED}, {abutment.RANDOM_ROWS} rows "
            f"of {abutment.RANDOM_ROW_SITES} sites, taps at most {tech.tap_distance():.2f} um "
            f"apart)")
        nwin = sum(len(v) for v in c["corner"].values())
        r = res.get(name) or runs.get(name)
        how = "in the merged run" if name in MERGED_LAYOUTS else f"in {r.wall:.0f} s" if r else ""
        L.append(f"{name}: {len(rows)} rows, {len(lay['insts'])} cells, {nwin} 2x2 windows; "
                 f"required cases held: {gate}; "
                 f"{r.summary() + f' ({r.count} errors) ' if r else ''}{how}")
    if "psd_corner" in res:
        L.append(f"psd_corner (must fail, pSD.a/pSD.b): {res['psd_corner'].summary()}")
        L.append(f"spine_corners (abut_corners around VDD of the spine's fill and tap, must "
                 f"fail, pSD.a/pSD.b): {res['spine_corners'].summary()}")
    for k in small.regions:
        if k not in layouts and k not in ("psd_corner", "spine_corners") and k in res:
            L.append(f"{k}: {res[k].summary()} (merged run)")
    for k, r in runs.items():
        if k.startswith("planted_"):
            L.append(f"{k} (planted): {r.summary()} in {r.wall:.0f} s")
    L.append(f"corner groups (same shapes on every layer within {abutment.reach():.2f} um of the "
             f"corner, after mirroring onto one frame):")
    for rail in abutment.RAILS:
        L.append(f"  {rail}: " + "; ".join(lib.groups[rail]))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L) + "\n")
    print("\n" + "\n".join(L))


def _markers(r):
    """(rule, cell, box) of a result: a region's own (in its case's coordinates) or a run's."""
    return r.markers if isinstance(r, drcmerge.RegionResult) else markers(r.run_dir)


def _where(lay, r):
    """The DRC markers of a layout, each with the cells around it."""
    out = []
    for rule, cell, box in _markers(r):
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
    pSD.b, exactly, at those two corners and nowhere else (not at the controls); two of each
    at each corner."""
    r = results["psd_corner"]
    _, top, corners = psd_case
    assert set(r.by_rule) == PSD_RULES, r.summary()
    assert r.by_rule == {"pSD.a": 4, "pSD.b": 4}, r.summary()
    d = abutment.reach()
    hit = {case: set() for case in corners}
    for rule, cell, box in _markers(r):
        assert cell == top and box is not None, (rule, cell, box)
        at = [case for case, (x, y) in corners.items()
              if box[0] - d <= x <= box[2] + d and box[1] - d <= y <= box[3] + d]
        assert len(at) == 1, (rule, box, at)
        hit[at[0]].add(rule)
    assert hit == {"fill": PSD_RULES, "tap": PSD_RULES, "fill_control": set(),
                   "tap_control": set()}, hit


def test_corner_layout_catches_the_spine_edges(results, spine_corners):
    """The corner layout (VDD rail), generated from the library with the spine's edges, fails
    with pSD.a and pSD.b (and nothing else) in its top cell: its windows hold the failing
    corner, two markers of each rule at every window that holds it (issue 5's corner: hvinv_1
    diagonally across VDD from hvinv_1, the spine's fill or tap on the other diagonal)."""
    r = results["spine_corners"]
    assert set(r.by_rule) == PSD_RULES, r.summary()
    assert {cell for _, cell, _ in _markers(r)} == {spine_corners[1]}
    n = len(_failing_spine_windows(*spine_corners))
    assert n > 0
    assert r.by_rule == {"pSD.a": 2 * n, "pSD.b": 2 * n}, (r.summary(), n)


def _failing_spine_windows(gds, top):
    """Windows around VDD of the spine's corner layout with hvinv_1 (either corner: its pSD
    reaches both sides) on one diagonal and the fill or the tap (no pSD at their upper
    corners) on the other: the implants touch at the point (read back from the GDS)."""
    logic = damage.PSD_LOGIC
    lib = abutment.Library(gds.parent.parent, cells=[logic, tech.row()["tap"]["cell"]]
                           + [c for c in tech.cells() if tech.cell(c)["kind"] == "fill"])
    g = {(c, s): lib.group_of[(c, s, "VDD")] for c in lib.cells for s in "LR"}
    inv = {g[logic, s] for s in "LR"}
    other = {g[c, s] for c in lib.cells if c != logic for s in "LR"}
    out = []
    for (rail, bl, br, tl, tr), where in abutment.cases(
            lib, array.read_back(gds, top))["corner"].items():
        if rail == "VDD" and ({bl, tr} <= inv and {br, tl} <= other or
                              {br, tl} <= inv and {bl, tr} <= other):
            out += where
    return out


def test_metal1_spacing_below_rule_is_caught(results):
    # hvinv_1 between taps with Metal1 0.01 um closer than M1.b: exactly one M1.b in its region
    r = results["m1b_under"]
    assert set(r.by_rule) == {"M1.b"}, r.summary()
    assert r.count == 1, r.summary()


def test_metal1_spacing_at_rule_passes(results):
    # the same added Metal1 exactly M1.b away: clean
    r = results["m1b_at"]
    assert r.clean, r.summary()


# ---- the merged run: regions apart, each verdict its own -------------------------------------

def test_merged_layout_holds_every_small_layout_in_its_own_region(small):
    want = list(tech.cells()) + ["m1b_under", "m1b_at", "psd_corner", "spine_corners"] + \
        list(MERGED_LAYOUTS)
    assert list(small.regions) == want
    # read back again from the written file: every two regions more than the reach apart
    assert drcmerge.check(small.gds, small.top) == small.regions


def test_region_gap_is_beyond_every_distance_of_the_kit_deck():
    """Every number of the kit deck above REACH_UM is one drcmerge names as no distance between
    shapes (an area, a count, one polygon's size, a deck not run); the gap is above the reach;
    the latch-up distance of the row (tech/rules.yaml LU.a, LU.b) is within it."""
    above = drcmerge.kit_numbers_above(drcmerge.REACH_UM)
    assert set(above) <= set(drcmerge.NOT_A_DISTANCE), sorted(set(above) -
                                                              set(drcmerge.NOT_A_DISTANCE))
    assert drcmerge.GAP_UM > drcmerge.REACH_UM >= max(tech.rule("LU.a"), tech.rule("LU.b"))


def test_region_too_close_is_refused(small):
    """A merged layout with one region moved to REACH_UM of its neighbour is refused when read
    back; a gap not above REACH_UM is refused when building."""
    names = list(small.regions)
    a, b = small.regions[names[0]], small.regions[names[1]]
    move = (b.box[0] - a.box[2]) - drcmerge.REACH_UM
    bad = damage.region_moved(small.gds, RUN / "in" / "merged_too_close.gds", small.top, b.name,
                              -move)
    with pytest.raises(drcmerge.MergeError, match=f"{a.name} and {b.name}"):
        drcmerge.check(bad, small.top)
    # the same layout moved back by what it lacked is accepted again
    ok = damage.region_moved(bad, RUN / "in" / "merged_moved_back.gds", small.top, b.name,
                             drcmerge.GAP_UM - drcmerge.REACH_UM)
    assert list(drcmerge.check(ok, small.top)) == names
    cases = {c: cellcheck.context_gds(c, out_dir=RUN / "in" / "close") for c in PLANT_CELLS[:2]}
    with pytest.raises(drcmerge.MergeError, match="reach"):
        drcmerge.build(cases, RUN / "in" / "close" / "m.gds", gap_um=drcmerge.REACH_UM)


def test_a_layer_of_a_rule_per_chip_is_refused():
    """A case drawing MIM (MIM.gR counts the area of the whole chip: no gap separates it)."""
    d = RUN / "in" / "chip_layer"
    gds, top = cellcheck.context_gds(PLANT_CELLS[0], out_dir=d)
    bad = damage.chip_layer_drawn(gds, d / "with_mim.gds", top, drcmerge.CHIP_SCOPE_LAYERS["MIM"])
    with pytest.raises(drcmerge.MergeError, match="MIM"):
        drcmerge.build({"a": (gds, top), "b": (bad, top)}, d / "m.gds")


def _planted_verdicts(runs, planted, kind):
    m, _, bad = planted[kind]
    r = runs[f"planted_{kind}"]
    per, outside = drcmerge.split(r.run_dir, m, markers(r.run_dir))
    return per, outside, bad, r


def test_planted_fault_fails_only_its_region(runs, planted):
    """The second of four regions holds hvinv_1 with the Metal1 fault (under that region's cell
    name): its verdict is M1.b, once; the three others are clean; nothing outside."""
    per, outside, bad, r = _planted_verdicts(runs, planted, "middle")
    assert bad == PLANT_CELLS[1] and list(per) == PLANT_CELLS
    assert outside == []
    assert {k: v.by_rule for k, v in per.items()} == \
        {k: ({"M1.b": 1} if k == bad else {}) for k in PLANT_CELLS}, r.summary()
    assert drcmerge.verdicts(r, planted["middle"][0], markers(r.run_dir))[bad].count == 1


def test_planted_fault_in_the_last_region_fails_only_it(runs, planted):
    per, outside, bad, r = _planted_verdicts(runs, planted, "last")
    assert bad == PLANT_CELLS[-1] and list(per)[-1] == bad
    assert {k: v.by_rule for k, v in per.items()} == \
        {k: ({"M1.b": 1} if k == bad else {}) for k in PLANT_CELLS}, r.summary()


def test_a_marker_outside_every_region_fails_the_run(runs, planted):
    """The stray M1.b fault between the first two regions of the 'last' planted layout: one
    marker outside every region, which the verdicts refuse (and the layout's own read-back
    refuses its shapes in the top cell)."""
    m, gds, _ = planted["last"]
    per, outside, _, r = _planted_verdicts(runs, planted, "last")
    assert [rule for rule, _, _ in outside] == ["M1.b"], outside
    a, b = list(m.regions.values())[:2]
    (_, _, box), = outside
    assert a.box[2] < box[0] and box[2] < b.box[0]
    assert r.count == 2
    with pytest.raises(drcmerge.MergeError, match="outside every region"):
        drcmerge.verdicts(r, m, markers(r.run_dir))
    with pytest.raises(drcmerge.MergeError, match="outside every region"):
        drcmerge.check(gds, m.top)
