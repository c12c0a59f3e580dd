"""The independent re-simulation bench (indep/) and its gate.  Assumes `make all` ran
(build/pex/hvinv_1.spice) and `make lib` (build/lib/*.lib, and the committed lib/*.lib); fails,
naming the file, when an input is missing.

* The gate: hvinv_1 A->Y at typ and slow, in build/lib and lib/: cell_rise, cell_fall,
  rise_transition, fall_transition at [0][0], [-1][-1] and [2][1] of each table, and the
  timing_sense, against ngspice on the extracted netlist; pass when
  |sim - table| <= max(5 % of table, 2 ps).
* The bench catches damaged Liberty copies (tests/cases/resim/damages.yaml): a halved table, rise
  and fall swapped, positive_unate on the inverter, rows and columns reversed.  The damages are
  made from a reference Liberty whose hvinv_1 tables the test fills from the bench's own
  simulation on the tech/spec.yaml grid (template tests/cases/resim/selfref_template.lib), so
  these tests do not depend on the characterizer; they are also applied to the built Liberty.
* Tolerance edges (tests/cases/resim/tolerance.yaml): +-5.5 % fails, +-4.5 % passes; a small
  value (5 % below 2 ps) off by 2.2 ps fails, by 1.8 ps passes; on the comparison function and
  through the whole bench.
* One delay checked by hand: the 50 % crossings interpolated from the raw waveform agree with
  ngspice's .meas.
* Energy and charge (indep/energy.py): rise_power / fall_power at [0][0] and [-1][-1], every
  leakage_power state and cell_leakage_power, each input's capacitance, rise/fall_capacitance
  and ranges, on build/lib and lib at typ and slow; pass when |sim - table| <=
  max(1.5 % of table, floor).  Damaged copies (power halved, rise/fall swapped, reversed tables;
  leakage halved, states swapped, min for the mean; capacitance halved, range min/max swapped)
  are caught on the self-referenced and the built Liberty; tolerance edges at +-1.4 / +-1.6 %
  and at 0.9 / 1.1 floors (tests/cases/resim/energy_tolerance.yaml).
* The gate covers every logic cell of tech/cells.txt (all its arcs), whatever its input count,
  and gives every seq cell one seq job (tests/test_resim_seq.py tests that bench).
"""
import ast
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import yaml
from liberty.parser import parse_liberty

import toolslots
from lurdet import REPO, tech
from indep import bench, boolfn, energy, libread
from indep.__main__ import gate_jobs, load_config

CASES = REPO / "tests" / "cases" / "resim"
RUN = REPO / "build" / "run" / "resim" / "tests"
CFG = load_config(REPO / "indep" / "gate.yaml")
DAMAGES = yaml.safe_load((CASES / "damages.yaml").read_text())
TOL = yaml.safe_load((CASES / "tolerance.yaml").read_text())
ETOL = yaml.safe_load((CASES / "energy_tolerance.yaml").read_text())
ARC = {"cell": "hvinv_1", "pin": "Y", "related": "A"}     # the cell these tests damage
TIMING_DAMAGES = [n for n, r in DAMAGES.items() if r.get("bench", "timing") == "timing"]
ENERGY_DAMAGES = [n for n, r in DAMAGES.items() if r.get("bench") == "energy"]
POWER_POINTS = [tuple(p) for p in CFG["power_points"]]
POINTS = [tuple(p) for p in CFG["points"]]
TABLES = CFG["tables"]


def need(path):
    path = Path(path)
    if not path.exists():
        pytest.fail(f"missing input {path.relative_to(REPO)}: run `make all` and `make lib` "
                    f"(PDK=ihp-sg13g2) first")
    return path


def run_check(lib, corner, name, points=POINTS):
    return bench.check(lib, ARC["cell"], ARC["pin"], ARC["related"], CFG["corners"][corner],
                       points, tables=TABLES, run_dir=RUN / name)


def run_energy(lib, corner, name):
    """The energy bench on hvinv_1 (each distinct deck simulates once per test session)."""
    return energy.check(lib, ARC["cell"], CFG["corners"][corner], POWER_POINTS,
                        CFG["energy_tolerance"], run_dir=RUN / f"energy_{corner}")


def pool(jobs, fn=run_check):
    """{key: Result} of fn(*args) for {key: args}, up to the run's bound of ngspice runs at a
    time (toolslots.bound(); each run takes one of the run's tool slots)."""
    with ThreadPoolExecutor(max_workers=toolslots.bound()) as ex:
        futs = {k: ex.submit(fn, *a) for k, a in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


# ---- the reference Liberty, filled from the bench's own simulation ---------------------------

def _fmt(a, spec=".6f"):
    return ", ".join('"' + ", ".join(f"{x:{spec}}" for x in row) + '"' for row in a)


def _selfref(corner):
    c = CFG["corners"][corner]
    grid = tech.spec()["char"]
    slews, loads = grid["slew_ns"], grid["load_pf"]
    tpl = string.Template((CASES / "selfref_template.lib").read_text())
    base = dict(libname=f"selfref_{corner}", vdd=c["vdd"], temp=c["temp"],
                slews=", ".join(map(str, slews)), loads=", ".join(map(str, loads)),
                sense="negative_unate")
    zero = _fmt(np.zeros((len(slews), len(loads))))
    d = RUN / "selfref"
    d.mkdir(parents=True, exist_ok=True)
    empty = d / f"empty_{corner}.lib"
    figs = ("cell_leakage_power", "leakage_a0", "leakage_a1", "capacitance", "rise_capacitance",
            "fall_capacitance")
    empty.write_text(tpl.substitute(base, **{t: zero for t in TABLES + ["rise_power", "fall_power"]},
                                    **{f: 0 for f in figs}, rise_capacitance_range="0, 0",
                                    fall_capacitance_range="0, 0"))
    tabs, sense = bench.simulate_grid(empty, ARC["cell"], ARC["pin"], ARC["related"], c,
                                      [s * 1e-9 for s in slews], [x * 1e-12 for x in loads],
                                      run_dir=RUN / f"grid_{corner}")
    assert sense == "negative_unate"
    # energies in pJ (1 V x 1 pF), leakage in pW, capacitance in pF; 8 significant digits
    e = energy.simulate_grid(empty, ARC["cell"], c, run_dir=RUN / f"energy_{corner}")
    pw = e["power"][(ARC["related"], ARC["pin"])]
    leak = {dict(k)["A"]: v * 1e12 for k, v in e["leakage"].items()}
    cap = e["cap"]["A"]
    out = d / f"selfref_{corner}.lib"
    out.write_text(tpl.substitute(
        base, **{t: _fmt(v * 1e9) for t, v in tabs.items()},
        **{t: _fmt(np.array(pw[t]) * 1e12, ".8g") for t in ("rise_power", "fall_power")},
        cell_leakage_power=f"{(leak[0] + leak[1]) / 2:.8g}", leakage_a0=f"{leak[0]:.8g}",
        leakage_a1=f"{leak[1]:.8g}",
        **{k: f"{cap[k] * 1e12:.8g}" for k in ("capacitance", "rise_capacitance",
                                                "fall_capacitance")},
        **{k: ", ".join(f"{x * 1e12:.8g}" for x in cap[k])
           for k in ("rise_capacitance_range", "fall_capacitance_range")}))
    return out


@pytest.fixture(scope="module")
def selfref():
    need(REPO / "build" / "pex" / f"{ARC['cell']}.spice")
    with ThreadPoolExecutor(max_workers=2) as ex:
        libs = dict(zip(CFG["corners"], ex.map(_selfref, CFG["corners"])))
    return libs


# ---- damage recipes (applied with liberty-parser) -------------------------------------------

def _timing(g):
    cell = [c for c in g.get_groups("cell") if libread.text(c.args[0]) == ARC["cell"]][0]
    pin = [p for p in cell.get_groups("pin") if libread.text(p.args[0]) == ARC["pin"]][0]
    return [t for t in pin.get_groups("timing")
            if libread.text(t.get("related_pin")) == ARC["related"]][0]


def _cell(g):
    return [c for c in g.get_groups("cell") if libread.text(c.args[0]) == ARC["cell"]][0]


def _power_tables(g):
    return [x for p in _cell(g).get_groups("pin") for ip in p.get_groups("internal_power")
            for x in ip.groups if x.group_name in ("rise_power", "fall_power")]


def _energy_damage(g, r):
    """Apply the energy keys of a recipe (damages.yaml) to the parsed Liberty `g`."""
    c = _cell(g)
    for x in _power_tables(g):
        if "power_scale" in r:
            x.set_array("values", x.get_array("values") * r["power_scale"])
        if r.get("power_reverse"):
            x.set_array("values", x.get_array("values")[::-1, ::-1])
        if "power_swap" in r:
            a, b = r["power_swap"]
            x.group_name = {a: b, b: a}.get(x.group_name, x.group_name)
    lp = c.get_groups("leakage_power")
    vals = [float(x["value"]) for x in lp]
    if "leakage_scale" in r:
        for x, v in zip(lp, vals):
            x["value"] = v * r["leakage_scale"]
        c["cell_leakage_power"] = float(c["cell_leakage_power"]) * r["leakage_scale"]
    if "leakage_rotate" in r:
        n = r["leakage_rotate"]
        for x, v in zip(lp, vals[-n:] + vals[:-n]):
            x["value"] = v
    if r.get("cell_leakage") == "min":
        c["cell_leakage_power"] = min(vals)
    for p in c.get_groups("pin"):
        if libread.text(p.get("direction")) != "input":
            continue
        if "cap_scale" in r:
            for k in libread.CAP_ATTRS:
                p[k] = float(p[k]) * r["cap_scale"]
            for k in libread.CAP_RANGES:
                p[k] = [float(v) * r["cap_scale"] for v in p[k]]
        if r.get("cap_range_swap"):
            for k in libread.CAP_RANGES:
                lo, hi = p[k]
                p[k] = [hi, lo]


def damage(src, name, out, scale=None, offset=None, escale=None):
    """Write a damaged copy of Liberty `src`: a recipe of damages.yaml, or (for tolerance
    tests) every checked table scaled, or one table entry offset {(table, i, j): seconds}, or
    the figures of one energy kind scaled (escale=(kind, factor))."""
    g = parse_liberty(Path(src).read_text())
    t = _timing(g)
    tabs = {x.group_name: x for x in t.groups if x.group_name in TABLES}
    tu = libread.TIME_UNITS[libread.text(g.get("time_unit"))]
    r = DAMAGES.get(name, {})
    if "scale" in r or scale is not None:
        for x in tabs.values():
            x.set_array("values", x.get_array("values") * (scale if scale is not None else r["scale"]))
    if "swap" in r:
        a, b = r["swap"]
        tabs[a].group_name, tabs[b].group_name = b, a
    if "timing_sense" in r:
        t["timing_sense"] = r["timing_sense"]
    if r.get("reverse"):
        for x in tabs.values():
            x.set_array("values", x.get_array("values")[::-1, ::-1])
    for (tn, i, j), ds in (offset or {}).items():
        v = tabs[tn].get_array("values")
        v[i, j] += ds / tu
        tabs[tn].set_array("values", v)
    _energy_damage(g, r)
    if escale:
        kind, f = escale
        key = {"internal_power": "power_scale", "leakage_power": "leakage_scale",
               "capacitance": "cap_scale"}[kind]
        _energy_damage(g, {key: f})
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(str(g) + "\n")
    return out


# ---- the gate on the built Liberty and its committed copy ------------------------------------

@pytest.mark.parametrize("libdir", CFG["lib_dirs"])
@pytest.mark.parametrize("corner", list(CFG["corners"]))
def test_gate(corner, libdir):
    lib = need(REPO / libdir / CFG["corners"][corner]["lib"])
    need(REPO / "build" / "pex" / f"{ARC['cell']}.spice")
    r = run_check(lib, corner, f"gate_{Path(libdir).name}_{corner}")
    print(r.summary())
    assert r.ok, r.summary()
    assert len(r.checks) == len(TABLES) * len(POINTS)
    assert r.observed_sense == r.liberty_sense == "negative_unate"


@pytest.fixture(scope="module")
def energy_gate():
    """The energy bench on every (corner, Liberty directory); the two corners' decks run side by
    side, and the directories share them."""
    need(REPO / "build" / "pex" / f"{ARC['cell']}.spice")
    return pool({(corner, libdir): (need(REPO / libdir / CFG["corners"][corner]["lib"]), corner,
                                    f"egate_{Path(libdir).name}_{corner}")
                 for libdir in CFG["lib_dirs"] for corner in CFG["corners"]}, run_energy)


@pytest.mark.parametrize("libdir", CFG["lib_dirs"])
@pytest.mark.parametrize("corner", list(CFG["corners"]))
def test_energy_gate(energy_gate, corner, libdir):
    """Internal power, leakage and input capacitance of the built Liberty and its committed
    copy against the bench's own deck."""
    r = energy_gate[(corner, libdir)]
    print(r.summary())
    assert r.ok, r.summary()
    kinds = [c.kind for c in r.checks]
    assert kinds.count("internal_power") == 2 * len(POWER_POINTS)     # rise and fall
    assert kinds.count("leakage_power") == 2 + 1                      # !A, A, cell
    assert kinds.count("capacitance") == 3 + 4                        # 3 figures, 2 ranges


def test_gate_covers_every_logic_cell():
    """`python -m indep gate` checks every logic cell of tech/cells.txt, each arc its function
    asks for and one energy job per cell, at every corner and in every Liberty directory; tap
    and fill cells need no simulation."""
    for libdir in CFG["lib_dirs"]:
        for c in CFG["corners"].values():
            need(REPO / libdir / c["lib"])
    jobs, fails = gate_jobs(CFG)
    assert not fails, [f.summary() for f in fails]
    logic = [c for c in tech.cells() if tech.cell(c)["kind"] in ("logic", "tie")]
    n = len(CFG["corners"]) * len(CFG["lib_dirs"])
    for cell in tech.cells():
        mine = [j for j in jobs if j[2] == cell]
        if tech.cell(cell)["kind"] == "seq":        # indep/seq.py: one job per corner and lib
            assert sorted(j[0] for j in mine) == ["seq"] * n, (cell, mine)
            continue
        if cell not in logic:
            assert not mine, cell
            continue
        meta = tech.cell(cell)
        ins = sorted(p for p, d in meta["pins"].items() if d == "input")
        # a unate input one arc (no when); a non-unate one (a mux's select) one per sensitizing
        # state and the default: S of hvmux2_1 three; a tie cell (no input) none, its leakage
        # in the energy job
        arcs = {(o, r, w) for o, f in meta["function"].items() for r in ins
                if boolfn.depends(f, ins, r) for w, _ in boolfn.expected_arcs(f, ins, r)}
        assert len([j for j in mine if j[0] == "energy"]) == n, cell
        timing = [j[4] for j in mine if j[0] == "timing"]
        assert len(timing) == n * len(arcs) and set(timing) == arcs, (cell, timing)
    mux = {j[4] for j in jobs if j[2] == "hvmux2_1" and j[0] == "timing"}
    assert mux == {("Y", "A0", None), ("Y", "A1", None), ("Y", "S", "!A0&A1"),
                   ("Y", "S", "A0&!A1"), ("Y", "S", None)}
    assert not [j for j in jobs if j[2] in ("hvtiehi", "hvtielo") and j[0] == "timing"]


def test_gate_names_a_cell_the_liberty_lacks(tmp_path):
    cfg = dict(CFG, lib_dirs=[str(tmp_path)])      # an absolute directory
    for c in CFG["corners"].values():
        text = need(REPO / "lib" / c["lib"]).read_text()
        (tmp_path / c["lib"]).write_text(text.replace("cell (hvinv_1)", "cell (hvinv_x)"))
    jobs, fails = gate_jobs(cfg)
    assert not [j for j in jobs if j[2] == "hvinv_1"]
    assert len(fails) == len(CFG["corners"])
    assert all(not f.ok and "hvinv_1" in f.failures[0] and "not in the Liberty" in f.failures[0]
               for f in fails)


def test_gate_corners_agree_with_the_row_and_spec():
    """gate.yaml is the bench's own statement of the corners: it must say what tech/ says."""
    for k, c in CFG["corners"].items():
        row = tech.corners()[k]
        assert (c["models"], float(c["vdd"]), float(c["temp"])) == \
            (row["models"], float(row["vdd"]), float(row["temp"]))
        assert c["lib"] == tech.spec()["corners"][k]["lib"]
    assert sorted(CFG["corners"]) == sorted(tech.corners())


def test_indep_shares_no_code_with_lurdet():
    for py in (REPO / "indep").glob("*.py"):
        tree = ast.parse(py.read_text())
        for node in ast.walk(tree):
            names = ([a.name for a in node.names] if isinstance(node, ast.Import)
                     else [node.module or ""] if isinstance(node, ast.ImportFrom) else [])
            assert not any(n.split(".")[0] == "lurdet" for n in names), f"{py.name} imports lurdet"


# ---- the mux's select: its conditional arcs and its default, each re-simulated -------------

MUX = "hvmux2_1"
MUX_ARCS = [("S", "!A0&A1"), ("S", "A0&!A1"), ("S", None), ("A0", None), ("A1", None)]


def _mux_timing(g, related, when):
    c = [x for x in g.get_groups("cell") if libread.text(x.args[0]) == MUX][0]
    y = [p for p in c.get_groups("pin") if libread.text(p.args[0]) == "Y"][0]
    ts = [t for t in y.get_groups("timing") if libread.text(t.get("related_pin")) == related
          and (libread.text(t.get("when")) or None) == when]
    assert len(ts) == 1, (related, when)
    return ts[0]


def _mux_damaged(src, what, out):
    """A copy of a Liberty with hvmux2_1's S arcs damaged: 'cond_halved' (the positive
    conditional arc's four tables x 0.5), 'default_min' (the default arc's tables the smaller of
    the two conditional arcs' at each point, where the larger is right), 'whens_swapped' (the
    two conditional arcs' `when`s exchanged, each then names the other sense's state)."""
    g = parse_liberty(Path(src).read_text())
    pos, neg = _mux_timing(g, "S", "!A0&A1"), _mux_timing(g, "S", "A0&!A1")
    dft = _mux_timing(g, "S", None)
    tabs = lambda t: {x.group_name: x for x in t.groups if x.group_name in TABLES}
    if what == "cond_halved":
        for x in tabs(pos).values():
            x.set_array("values", x.get_array("values") * 0.5)
    elif what == "default_min":
        for n, x in tabs(dft).items():
            x.set_array("values", np.minimum(tabs(pos)[n].get_array("values"),
                                             tabs(neg)[n].get_array("values")))
    elif what == "whens_swapped":
        pos["when"], neg["when"] = neg["when"], pos["when"]
    else:
        raise AssertionError(what)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(str(g) + "\n")
    return out


def _wtag(when):
    return {None: "default", "!A0&A1": "pos", "A0&!A1": "neg"}[when]


def _mux_check(lib, corner, related, when, name):
    return bench.check(lib, MUX, "Y", related, CFG["corners"][corner], POINTS, tables=TABLES,
                       run_dir=RUN / "mux" / name, when=when)


@pytest.fixture(scope="module")
def mux_runs():
    """Every arc of hvmux2_1 at both corners on the committed Liberty, and the damaged copies'
    S arcs; two ngspice runs at a time (each distinct deck runs once)."""
    need(REPO / "build" / "pex" / f"{MUX}.spice")
    jobs = {}
    for corner in CFG["corners"]:
        lib = need(REPO / "lib" / CFG["corners"][corner]["lib"])
        for r, w in MUX_ARCS:
            jobs[("good", corner, r, w)] = (lib, corner, r, w, f"good_{corner}_{r}_{_wtag(w)}")
        for what in ("cond_halved", "default_min", "whens_swapped"):
            bad = _mux_damaged(lib, what, RUN / "mux" / f"{what}_{corner}.lib")
            for w in ("!A0&A1", "A0&!A1", None):
                jobs[(what, corner, "S", w)] = (bad, corner, "S", w,
                                                f"{what}_{corner}_S_{_wtag(w)}")
    return pool(jobs, _mux_check)


@pytest.mark.parametrize("corner", list(CFG["corners"]))
@pytest.mark.parametrize("related,when", MUX_ARCS)
def test_mux_arcs_resimulated(mux_runs, corner, related, when):
    """Each of hvmux2_1's arcs, the select's two conditional ones (both senses) and its default
    (the larger of both side states at each point), and A0, A1, agree with the bench."""
    r = mux_runs[("good", corner, related, when)]
    print(r.summary())
    assert r.ok, r.summary()
    assert len(r.checks) == len(TABLES) * len(POINTS)
    want = {"!A0&A1": "positive_unate", "A0&!A1": "negative_unate"}.get(
        when, "non_unate" if related == "S" else "positive_unate")
    assert r.observed_sense == r.liberty_sense == want


@pytest.mark.parametrize("corner", list(CFG["corners"]))
@pytest.mark.parametrize("what,fails", [("cond_halved", {"!A0&A1"}),
                                        ("default_min", {None}),
                                        ("whens_swapped", {"!A0&A1", "A0&!A1"})])
def test_mux_damaged_select_arcs_are_caught(mux_runs, corner, what, fails):
    """Each damage fails exactly the arcs it touches; the select's other arcs still pass."""
    got = {w for w in ("!A0&A1", "A0&!A1", None) if not mux_runs[(what, corner, "S", w)].ok}
    assert got == fails, {w: mux_runs[(what, corner, "S", w)].summary() for w in got ^ fails}


# ---- the reference Liberty passes; each damaged copy fails ----------------------------------

@pytest.mark.parametrize("corner", list(CFG["corners"]))
def test_reference_liberty_passes(selfref, corner):
    r = run_check(selfref[corner], corner, f"ref_{corner}")
    print(r.summary())
    assert r.ok, r.summary()


# ---- one deck per point, held to the one-deck form ------------------------------------------

AGREE = 0.1     # a figure of the per-point decks agrees with its one-deck reference within this
                # share of the gate's tolerance (max(5 %, 2 ps) of the reference)


def share(sim, ref):
    """|sim - ref| as a share of the gate's tolerance of ref."""
    return abs(sim - ref) / max(float(CFG["tolerance"]["rel"]) * abs(ref),
                                float(CFG["tolerance"]["abs_s"]))


def _one_deck_meas(cell, netlist, ports, arc, lib, corner, pts, model_lib, side, run_dir, name):
    """bench.point_meas's measures from the former form: every point in one deck, whose window
    is the longest of the points' (their slowest ramp and largest load)."""
    text, side = bench.deck(cell, netlist, ports, arc, lib, corner, pts, model_lib, side=side)
    got = bench.run_once(text, netlist, run_dir, name.format(k="all"))
    if isinstance(got, bench.BenchError):
        raise got
    return dict(got, side=side)


# (cell, related pin, corner): hvinv_1 at both corners; hvmux2_1 A0 at slow, of the arcs and
# corners measured the one where the two forms differ most (0.026 of the tolerance)
FORMS = [("hvinv_1", "A", "typ"), ("hvinv_1", "A", "slow"), (MUX, "A0", "slow")]


@pytest.mark.parametrize("cell,related,corner", FORMS)
def test_point_decks_agree_with_one_deck(selfref, mux_runs, monkeypatch, cell, related, corner):
    """bench.check simulates each point in a deck of its own, its window from its own ramp and
    load; the former form, the three points in one deck (each with the longest window of the
    three, every time step any of them needs), is the reference: every figure the gate compares
    (each table at each point) agrees with it within AGREE of the tolerance."""
    if cell == MUX:
        new = mux_runs[("good", corner, related, None)]
        run = lambda: _mux_check(need(REPO / "lib" / CFG["corners"][corner]["lib"]),  # noqa: E731
                                 corner, related, None, f"one_deck_{corner}_{related}")
    else:
        new = run_check(selfref[corner], corner, f"ref_{corner}")
        run = lambda: run_check(selfref[corner], corner, f"one_deck_{corner}")  # noqa: E731
    monkeypatch.setattr(bench, "point_meas", _one_deck_meas)
    old = run()
    assert new.ok and old.ok, (new.summary(), old.summary())
    assert len(new.checks) == len(TABLES) * len(POINTS)
    ref = {(c.table, c.index): c.sim_value for c in old.checks}
    assert sorted(ref) == sorted((c.table, c.index) for c in new.checks)
    got = max(share(c.sim_value, ref[(c.table, c.index)]) for c in new.checks)
    print(f"{cell} {related} {corner}: per-point decks against one deck, worst {got:.4f} of the "
          f"tolerance")
    assert got <= AGREE


def test_a_coarser_step_is_caught_by_the_agreement(selfref, monkeypatch):
    """The agreement test can fail: the per-point decks at a step of 5 ps (2.5 x the bench's)
    move hvinv_1's rise_transition at [0][0] (typ) by 0.14 of its tolerance from the reference
    Liberty (the bench's figures at its 2 ps step), past AGREE."""
    monkeypatch.setattr(bench, "TMAX", 5e-12)
    r = run_check(selfref["typ"], "typ", "coarse_step_typ")
    got = max(share(c.sim_value, c.table_value) for c in r.checks)
    print(f"hvinv_1 typ at a 5 ps step: worst {got:.4f} of the tolerance")
    assert got > AGREE


@pytest.fixture(scope="module")
def damaged_selfref(selfref):
    return pool({(name, corner): (damage(selfref[corner], name,
                                         RUN / "damaged" / f"{name}_{corner}.lib"),
                                  corner, f"dmg_{name}_{corner}")
                 for corner in CFG["corners"] for name in TIMING_DAMAGES})


@pytest.mark.parametrize("corner", list(CFG["corners"]))
@pytest.mark.parametrize("name", TIMING_DAMAGES)
def test_damaged_liberty_is_caught(damaged_selfref, corner, name):
    r = damaged_selfref[(name, corner)]
    print(r.summary())
    assert not r.ok
    if name == "positive_unate":
        assert any("timing_sense positive_unate" in f and "falls" in f for f in r.failures)
    if name == "min_for_max":
        missed = {(c.table, c.index) for c in r.checks if not c.ok}
        assert all((t, (0, 0)) in missed for t in TABLES), missed


@pytest.mark.parametrize("corner", list(CFG["corners"]))
def test_damaged_built_liberty_is_caught(corner):
    """The same damages on the characterizer's Liberty (build/lib)."""
    lib = need(REPO / "build" / "lib" / CFG["corners"][corner]["lib"])
    res = pool({name: (damage(lib, name, RUN / "damaged_built" / f"{name}_{corner}.lib"),
                       corner, f"dmgb_{name}_{corner}") for name in TIMING_DAMAGES})
    for name, r in res.items():
        assert not r.ok, f"{name}: {r.summary()}"


# ---- energy and charge: the reference passes, each damaged copy fails ------------------------

@pytest.mark.parametrize("corner", list(CFG["corners"]))
def test_reference_liberty_passes_energy(selfref, corner):
    r = run_energy(selfref[corner], corner, f"eref_{corner}")
    print(r.summary())
    assert r.ok, r.summary()
    # the reference holds the bench's own figures (8 digits): they agree all but exactly
    assert all(abs(c.sim_value - c.table_value) <= 1e-6 * abs(c.table_value) for c in r.checks)


def _assert_caught(r, name):
    """The damage fails the bench, every entry its recipe lists misses, and nothing of another
    kind does."""
    assert not r.ok, f"{name}: {r.summary()}"
    missed = [c.entry for c in r.missed()]
    for want in DAMAGES[name]["missed"]:
        assert any(want in m for m in missed), f"{name}: '{want}' not missed: {r.summary()}"
    kinds = {c.kind for c in r.missed()}
    assert len(kinds) == 1, f"{name}: misses of several kinds {kinds}: {r.summary()}"


@pytest.mark.parametrize("corner", list(CFG["corners"]))
@pytest.mark.parametrize("name", ENERGY_DAMAGES)
def test_energy_damage_is_caught(selfref, corner, name):
    lib = damage(selfref[corner], name, RUN / "damaged" / f"{name}_{corner}.lib")
    r = run_energy(lib, corner, f"edmg_{name}_{corner}")
    print(r.summary())
    _assert_caught(r, name)


@pytest.mark.parametrize("corner", list(CFG["corners"]))
@pytest.mark.parametrize("name", ENERGY_DAMAGES)
def test_energy_damage_of_the_built_liberty_is_caught(corner, name):
    """The same damages on the characterizer's Liberty (build/lib)."""
    src = need(REPO / "build" / "lib" / CFG["corners"][corner]["lib"])
    lib = damage(src, name, RUN / "damaged_built" / f"{name}_{corner}.lib")
    r = run_energy(lib, corner, f"edmgb_{name}_{corner}")
    print(r.summary())
    _assert_caught(r, name)


def test_energy_damage_recipes_change_what_they_name(selfref):
    """Each recipe changes the figures it names and leaves the timing tables alone."""
    ref = libread.read(selfref["typ"])
    for name in ENERGY_DAMAGES:
        d = libread.read(damage(selfref["typ"], name, RUN / "damaged" / f"{name}_check.lib"))
        before = (libread.internal_power(ref, "hvinv_1"), libread.leakage(ref, "hvinv_1"),
                  libread.capacitances(ref, "hvinv_1"))
        after = (libread.internal_power(d, "hvinv_1"), libread.leakage(d, "hvinv_1"),
                 libread.capacitances(d, "hvinv_1"))
        changed = [k for k, a, b in zip(energy.KINDS, before, after) if repr(a) != repr(b)]
        assert len(changed) == 1, (name, changed)
        t0 = libread.arc(ref, "hvinv_1", "Y", "A", TABLES).tables
        t1 = libread.arc(d, "hvinv_1", "Y", "A", TABLES).tables
        assert all(np.array_equal(t0[k].values, t1[k].values) for k in TABLES), name


# ---- tolerance edges ------------------------------------------------------------------------

def test_comparison_function_edges(selfref):
    lib = libread.read(selfref["typ"])
    arc = libread.arc(lib, ARC["cell"], ARC["pin"], ARC["related"], TABLES)
    big = float(arc.tables["cell_rise"].values[-1, -1])          # 5 % of it is over 2 ps
    assert 0.05 * big > 2e-12
    for e in TOL["scale"]:
        assert bench.within(big, big * (1 + e["pct"] / 100)) is e["pass"], e
    small = float(arc.tables["fall_transition"].values[0, 0])    # 5 % of it is under 2 ps
    assert 0.05 * small < 2e-12
    for e in TOL["offset"]:
        assert bench.within(small, small + e["off_ps"] * 1e-12) is e["pass"], e


OFF_KEY = ("fall_transition", 0, 0)


@pytest.fixture(scope="module")
def tolerance_runs(selfref):
    jobs = {}
    for e in TOL["scale"]:
        pct = e["pct"]
        jobs[("scale", pct)] = (damage(selfref["typ"], "scale", RUN / "tol" / f"scale_{pct:+}.lib",
                                       scale=1 + pct / 100), "typ", f"tol_scale_{pct:+}")
    for e in TOL["offset"]:
        off = e["off_ps"]
        jobs[("offset", off)] = (damage(selfref["typ"], "offset", RUN / "tol" / f"off_{off:+}.lib",
                                        offset={OFF_KEY: off * 1e-12}), "typ", f"tol_off_{off:+}")
    return pool(jobs)


@pytest.mark.parametrize("pct,passes", [(e["pct"], e["pass"]) for e in TOL["scale"]])
def test_bench_tolerance_scaled_table(tolerance_runs, pct, passes):
    r = tolerance_runs[("scale", pct)]
    print(r.summary())
    assert r.ok is passes, r.summary()
    if not passes:      # the large values fail; those where 5 % is under 2 ps still pass
        assert any(not c.ok and c.table_value > 40e-12 for c in r.checks)


@pytest.mark.parametrize("off,passes", [(e["off_ps"], e["pass"]) for e in TOL["offset"]])
def test_bench_tolerance_small_value(tolerance_runs, off, passes):
    r = tolerance_runs[("offset", off)]
    print(r.summary())
    assert r.ok is passes, r.summary()
    missed = {(c.table, *c.index) for c in r.checks if not c.ok}
    assert missed == (set() if passes else {OFF_KEY})
    assert 0.05 * [c.table_value for c in r.checks if (c.table, *c.index) == OFF_KEY][0] < 2e-12


# ---- energy tolerance edges -------------------------------------------------------------------

def test_energy_tolerance_cases_bracket_the_gate():
    for kind in energy.KINDS:
        rel = 100 * float(CFG["energy_tolerance"][kind]["rel"])
        inside = [abs(e["pct"]) for e in ETOL["scale"] if e["pass"]]
        past = [abs(e["pct"]) for e in ETOL["scale"] if not e["pass"]]
        assert max(inside) < rel < min(past), (kind, rel)


@pytest.mark.parametrize("kind", energy.KINDS)
def test_energy_comparison_function_edges(selfref, kind):
    """On the bench's own figures of each kind (typ): the relative edge, and the floor on a
    figure too small for the relative bound."""
    r = run_energy(selfref["typ"], "typ", "etol_fn")
    tol = CFG["energy_tolerance"][kind]
    rel, floor = float(tol["rel"]), float(tol["floor"])
    figs = [c.sim_value for c in r.checks if c.kind == kind]
    assert figs and all(rel * abs(v) > floor for v in figs)       # the relative bound decides
    for v in figs:
        for e in ETOL["scale"]:
            assert energy.within(v, v * (1 + e["pct"] / 100), rel, floor) is e["pass"], (v, e)
    small = floor / 2                                             # rel * small < floor
    for e in ETOL["floor"]:
        assert energy.within(small + e["frac"] * floor, small, rel, floor) is e["pass"], e


@pytest.fixture(scope="module")
def energy_tolerance_runs(selfref):
    jobs = {}
    for kind in energy.KINDS:
        for e in ETOL["scale"]:
            pct = e["pct"]
            lib = damage(selfref["typ"], "escale", RUN / "tol" / f"{kind}_{pct:+}.lib",
                         escale=(kind, 1 + pct / 100))
            jobs[(kind, pct)] = (lib, "typ", f"etol_{kind}_{pct:+}")
    return pool(jobs, run_energy)


@pytest.mark.parametrize("pct,passes", [(e["pct"], e["pass"]) for e in ETOL["scale"]])
@pytest.mark.parametrize("kind", energy.KINDS)
def test_energy_bench_tolerance_scaled(energy_tolerance_runs, kind, pct, passes):
    """Every figure of one kind scaled in the reference Liberty: through the whole bench."""
    r = energy_tolerance_runs[(kind, pct)]
    print(r.summary())
    assert r.ok is passes, r.summary()
    mine = [c for c in r.checks if c.kind == kind]
    assert all(c.ok is passes for c in mine), r.summary()
    assert all(c.ok for c in r.checks if c.kind != kind), r.summary()


# ---- generic cells: N inputs and when states ------------------------------------------------

def test_when_states_and_arcs_of_n_inputs():
    inv = {"Y": "!A"}
    assert boolfn.states_where("A&!Y", ["A"], inv) == [{"A": 1}]       # the kit's style
    assert boolfn.states_where("!A&Y", ["A"], inv) == [{"A": 0}]
    nand = {"Y": "!(A&B)"}
    assert boolfn.states_where("!A&B", ["A", "B"], nand) == [{"A": 0, "B": 1}]
    assert boolfn.states_where("Y", ["A", "B"], nand) == [{"A": 0, "B": 0}, {"A": 0, "B": 1},
                                                         {"A": 1, "B": 0}]
    assert len(boolfn.states_where(None, ["A", "B", "C"], {})) == 8
    assert boolfn.depends("!(A&B)", ["A", "B"], "B")
    assert not boolfn.depends("A|!A", ["A", "B"], "B")


# ---- a two-input case: the bench on a NAND (tests/cases/resim/nand2_case.spice) -------------

NAND = CASES / "nand2_case.spice"
LEAK_WHEN = {"00": "!A&!B&Y", "01": "!A&B&Y", "10": "A&!B&Y", "11": "A&B&!Y"}


def _nand2_lib(path, corner, figs):
    c = CFG["corners"][corner]
    tpl = string.Template((CASES / "nand2_case_template.lib").read_text())
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(tpl.substitute(figs, corner=corner, vdd=c["vdd"], temp=c["temp"]))
    return path


@pytest.fixture(scope="module")
def nand2_case():
    """A NAND Liberty filled with the bench's own figures (typ) and its simulated figures."""
    zero = {"cell_leakage_power": 0, **{f"leak_{k}": 0 for k in LEAK_WHEN}}
    for p in "AB":
        zero.update({f"{p}_{k}": 0 for k in ("capacitance", "rise_capacitance",
                                             "fall_capacitance")})
        zero.update({f"{p}_{k}": "0, 0" for k in libread.CAP_RANGES})
        zero.update({f"{p}_{k}": '"0, 0", "0, 0"' for k in ("rise_power", "fall_power")})
    empty = _nand2_lib(RUN / "nand2" / "empty.lib", "typ", zero)
    e = energy.simulate_grid(empty, "nand2_case", CFG["corners"]["typ"], netlist=NAND,
                             run_dir=RUN / "nand2")
    leak = {"".join(str(v) for _, v in k): w * 1e12 for k, w in e["leakage"].items()}
    figs = {"cell_leakage_power": f"{sum(leak.values()) / 4:.8g}",
            **{f"leak_{k}": f"{leak[k]:.8g}" for k in LEAK_WHEN}}
    for p in "AB":
        cap = e["cap"][p]
        figs.update({f"{p}_{k}": f"{cap[k] * 1e12:.8g}" for k in ("capacitance",
                     "rise_capacitance", "fall_capacitance")})
        figs.update({f"{p}_{k}": ", ".join(f"{x * 1e12:.8g}" for x in cap[k])
                     for k in libread.CAP_RANGES})
        pw = e["power"][(p, "Y")]
        figs.update({f"{p}_{k}": _fmt(np.array(pw[k]) * 1e12, ".8g")
                     for k in ("rise_power", "fall_power")})
    return _nand2_lib(RUN / "nand2" / "ref.lib", "typ", figs), figs, leak


def run_nand2(lib):
    return energy.check(lib, "nand2_case", CFG["corners"]["typ"], POWER_POINTS,
                        CFG["energy_tolerance"], netlist=NAND, run_dir=RUN / "nand2")


def test_nand2_case_passes_with_every_state_and_arc(nand2_case):
    ref, figs, leak = nand2_case
    print({k: f"{v:.4g} pW" for k, v in leak.items()})
    lib = libread.read(ref)
    plan = energy.plan(lib, "nand2_case", POWER_POINTS)
    grids = plan[4]
    assert {k: dict(v[0]) for k, v in grids.items()} == {("A", "Y"): {"B": 1},
                                                          ("B", "Y"): {"A": 1}}
    r = run_nand2(ref)
    print(r.summary())
    assert r.ok, r.summary()
    kinds = [c.kind for c in r.checks]
    assert kinds.count("internal_power") == 2 * 2 * len(POWER_POINTS)   # 2 arcs, rise and fall
    assert kinds.count("leakage_power") == 4 + 1
    assert kinds.count("capacitance") == 2 * 7
    assert sorted(c.entry for c in r.checks if c.entry.startswith("when")) == \
        sorted(f"when {w}" for w in LEAK_WHEN.values())


def test_nand2_case_damages_are_caught(nand2_case):
    ref, figs, leak = nand2_case
    # the four leakage values move one state on; power tables of A and B exchanged
    rot = dict(figs, **{f"leak_{k}": figs[f"leak_{j}"] for k, j in zip(LEAK_WHEN,
                                                                        ["11", "00", "01", "10"])})
    r = run_nand2(_nand2_lib(RUN / "nand2" / "leak_rotated.lib", "typ", rot))
    print(r.summary())
    assert not r.ok and {c.kind for c in r.missed()} == {"leakage_power"}
    assert len(r.missed()) >= 3, r.summary()
    halved = dict(figs, **{f"{p}_{k}": _fmt(np.array([[float(x) for x in row.strip('"').split(",")]
                                                       for row in figs[f"{p}_{k}"].split('", "')])
                                             * 0.5, ".8g")
                           for p in "AB" for k in ("rise_power", "fall_power")})
    r = run_nand2(_nand2_lib(RUN / "nand2" / "power_halved.lib", "typ", halved))
    assert not r.ok and len(r.missed("internal_power")) == 2 * 2 * len(POWER_POINTS)


def test_nand2_case_leakage_when_must_name_one_state(nand2_case):
    ref, figs, leak = nand2_case
    bad = ref.read_text().replace('when : "!A&B&Y";', 'when : "!A&Y";')
    (RUN / "nand2" / "when_two.lib").write_text(bad)
    r = run_nand2(RUN / "nand2" / "when_two.lib")
    assert not r.ok
    assert any("holds in 2 input states" in f for f in r.failures), r.failures
    assert any("named by 0 leakage_power groups" in f for f in r.failures), r.failures


# ---- one delay by hand ----------------------------------------------------------------------

def test_meas_delay_matches_the_waveform(selfref):
    """cell_fall at slew 0.6 ns, load 5 fF (typ): the bench's .meas against the 50 % crossings
    interpolated from the waveform ngspice wrote; and the Liberty entry against both."""
    c = CFG["corners"]["typ"]
    lib = libread.read(selfref["typ"])
    arc = libread.arc(lib, ARC["cell"], ARC["pin"], ARC["related"], ["cell_fall"])
    net = need(REPO / "build" / "pex" / f"{ARC['cell']}.spice")
    ports = bench.subckt_ports(net.read_text(), ARC["cell"])
    t = arc.tables["cell_fall"]
    i, j = 2, 1
    text, _ = bench.deck(ARC["cell"], net, ports, arc, lib, c,
                         [bench.Point(float(t.slews[i]), float(t.loads[j]))], "cornerMOShv.lib",
                         wave="wave.txt")
    meas, _ = bench.run_ngspice(text, RUN / "hand", "hand")
    w = np.loadtxt(RUN / "hand" / "wave.txt", skiprows=1)
    time, vin, vout = w[:, 0], w[:, 1], w[:, 2]
    half = c["vdd"] / 2

    def first_cross(v, rising):
        s = (v[:-1] < half) & (v[1:] >= half) if rising else (v[:-1] > half) & (v[1:] <= half)
        k = np.nonzero(s)[0][0]
        return time[k] + (half - v[k]) * (time[k + 1] - time[k]) / (v[k + 1] - v[k])

    by_hand = first_cross(vout, False) - first_cross(vin, True)
    print(f"cell_fall[2][1] typ: .meas {meas['drf_0'] * 1e12:.3f} ps, waveform "
          f"{by_hand * 1e12:.3f} ps, table {t.values[i, j] * 1e12:.3f} ps")
    assert abs(by_hand - meas["drf_0"]) < 0.05e-12
    assert bench.within(by_hand, float(t.values[i, j]))
    # input ramp: 20-80 % time equals the slew index
    lo = time[np.nonzero(vin >= 0.2 * c["vdd"])[0][0]]
    hi = time[np.nonzero(vin >= 0.8 * c["vdd"])[0][0]]
    assert hi - lo == pytest.approx(float(t.slews[i]), rel=0.01)


# ---- bad input ------------------------------------------------------------------------------

def test_bad_input_is_a_clear_error(selfref):
    with pytest.raises(libread.LibertyError, match="not a readable Liberty"):
        libread.read(CASES / "malformed.lib")
    with pytest.raises(libread.LibertyError, match="does not exist"):
        libread.read(RUN / "no_such.lib")
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.check(selfref["typ"], ARC["cell"], ARC["pin"], ARC["related"],
                    CFG["corners"]["typ"], POINTS, netlist=RUN / "no_such.spice")
    p = subprocess.run([sys.executable, "-m", "indep", "check", str(CASES / "malformed.lib"),
                        "hvinv_1", "Y", "A", "--corner", "typ"], cwd=REPO, capture_output=True,
                       text=True)
    assert p.returncode == 2 and "not a readable Liberty" in p.stderr
    p = subprocess.run([sys.executable, "-m", "indep", "energy", str(CASES / "malformed.lib"),
                        "hvinv_1", "--corner", "typ"], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 2 and "not a readable Liberty" in p.stderr
    with pytest.raises(bench.BenchError, match="does not exist"):
        energy.check(selfref["typ"], ARC["cell"], CFG["corners"]["typ"], POWER_POINTS,
                     CFG["energy_tolerance"], netlist=RUN / "no_such.spice")
    bad = RUN / "no_unit.lib"
    bad.write_text(selfref["typ"].read_text().replace('leakage_power_unit : "1pW";', ""))
    with pytest.raises(libread.LibertyError, match="no leakage_power_unit"):
        libread.leakage(libread.read(bad), ARC["cell"])


def test_side_inputs_from_the_liberty_function():
    from indep import boolfn
    assert boolfn.sensitizing("!A", ["A"], "A") == {}
    assert boolfn.sensitizing("!(A&B)", ["A", "B"], "A") == {"B": 1}
    assert boolfn.sensitizing("(A B)+C", ["A", "B", "C"], "B") == {"A": 1, "C": 0}
    assert boolfn.sensitizing("A+B", ["A", "B"], "A", when="!B") == {"B": 0}
    with pytest.raises(boolfn.FunctionError):
        boolfn.sensitizing("A", ["A", "B"], "B")
    with pytest.raises(boolfn.FunctionError):
        boolfn.parse("(A")
