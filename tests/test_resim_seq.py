"""The independent bench on the double-edge flops (indep/seq.py): CLK->Q of both edges, setup and
hold of both edges, min_pulse_width high and low, and (indep/seqleak.py) the leakage of every
`when` state and cell_leakage_power, against ngspice on the extracted netlist
(build/pex/<cell>.spice of every `kind: seq` cell in cells/).

* A reference Liberty per flop and corner (tests/cases/resim/seq_template.lib), filled from the
  bench's own simulation: CLK->Q over 2 x 2 points of tech/spec.yaml's grid, each constraint at
  one (D slew, CLK slew) point, both pulse widths, the leakage of every state (its `when`
  written here from cell.yaml) and their mean.  It passes; so do its copies with every
  figure of one kind moved by 0.9 of its tolerance either way, and at 1.1 of it every figure of
  that kind misses.
* Damaged copies (tests/cases/resim/seq_damages.yaml): CLK->Q tables halved, the rising_edge and
  falling_edge groups swapped, setup halved (optimistic), hold values where setup belongs (min
  for max), the leakage halved and doubled (every state and the mean), the smallest and the
  largest state exchanged, cell_leakage_power alone x 1.5.  Each is caught at every entry the damage moves past its tolerance, and at no other;
  an entry the damage leaves within it (the two edges, or setup and hold, agree that closely) is
  printed, never skipped.  The same damages are applied to the built Liberty of every seq cell
  that tech/cells.txt lists.
* The gate (python -m indep gate) gives every seq cell of tech/cells.txt one seq job per corner
  and Liberty directory, and the built and committed Liberty pass it.
* Structural damages (an ff group, a single-edge statetable, a missing pulse width or edge group,
  a `when` naming two states or an unknown pin, a state no group names, no cell_leakage_power)
  and bad input fail with clear messages.

Cost: the four reference runs (15 ngspice runs each) and the checks, about 5 min on one core;
every damaged copy reuses the reference's decks.  The flop with a reset (hvdetffr_1) adds a
reset's entries to its reference (tests/cases/resim/seq_template.lib), its damages
(clear_halved, recovery_removal_swapped, reset_row_dropped), tolerance edges and structure, and
its two reference runs (16 ngspice runs each, its clear instances in the CLK->Q decks, its reset
searches in the bisection decks): about 400 s per corner on one core on the stand-in netlist.
"""
import re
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
from conftest import unbuilt_listed
from lurdet import REPO, tech
from indep import bench, libread, seq, seqleak, seqpower
from indep.__main__ import gate_jobs, load_config

CASES = REPO / "tests" / "cases" / "resim"
RUN = REPO / "build" / "run" / "resim" / "tests_seq"
CFG = load_config(REPO / "indep" / "gate.yaml")
DAMAGES = yaml.safe_load((CASES / "seq_damages.yaml").read_text())
FOLDERS = sorted(p.parent.name for p in (REPO / "cells").glob("*/cell.yaml")
                 if yaml.safe_load(p.read_text()).get("kind") == "seq")
# the seq cells the library builds; a folder not in tech/cells.txt is a listed miss (GAPS.md,
# no layout: test_there_are_seq_cells), with no netlist or Liberty to re-simulate
SEQ = [c for c in FOLDERS if c in tech.cells()]
UNBUILT = [c for c in FOLDERS if c not in tech.cells()]
LISTED = [c for c in tech.cells() if tech.cell(c)["kind"] == "seq"]
CORNERS = list(CFG["corners"])
GRID = tech.spec()["char"]
# the reference Liberty's grid: CLK->Q at slews [0], [2] x loads [0], [1] of the char grid; the
# constraints at D slew = CLK slew = slew [1]
REF_SLEWS = [GRID["slew_ns"][0], GRID["slew_ns"][2]]
REF_LOADS = [GRID["load_pf"][0], GRID["load_pf"][1]]
REF_CSLEW = GRID["slew_ns"][1]
REF_POINTS = [(i, j) for i in range(len(REF_SLEWS)) for j in range(len(REF_LOADS))]
REF_CPOINTS = [(0, 0)]
EDGE_TT = ("rising_edge", "falling_edge")
CONS_TT = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


RESET = [c for c in SEQ if tech.cell(c).get("reset")]     # flops with a reset (the reset contract)
GATED = [c for c in SEQ if tech.cell(c).get("clock_gated")]   # CLK's power split by D = Q / D != Q
# every clock-gated folder: an unbuilt one is a listed miss in each test over it, never an empty set
GATED_ALL = [c for c in FOLDERS if tech.cell(c).get("clock_gated")]


def test_there_are_seq_cells():
    assert FOLDERS == ["hvdetffcg_1", "hvdetffk_1", "hvdetffr_1", "hvdetffs_1"], FOLDERS
    assert [c for c in FOLDERS if tech.cell(c).get("reset")] == ["hvdetffcg_1", "hvdetffr_1"]
    assert [c for c in FOLDERS if tech.cell(c).get("clock_gated")] == ["hvdetffcg_1"]
    assert RESET == [c for c in SEQ if c in ("hvdetffcg_1", "hvdetffr_1")], RESET
    assert GATED == [c for c in SEQ if c == "hvdetffcg_1"], GATED
    assert SEQ, "no seq cell in tech/cells.txt"
    for c in UNBUILT:
        unbuilt_listed(c)


def netlist(cell):
    p = REPO / "build" / "pex" / f"{cell}.spice"
    if not p.exists():
        pytest.fail(f"missing input {p}: run `make pex` (PDK=ihp-sg13g2) first")
    return p


def pool(jobs, fn):
    """{key: fn(*args)} for {key: args}, up to the run's bound of ngspice runs at a time
    (toolslots.bound(); each run takes one of the run's tool slots)."""
    with ThreadPoolExecutor(max_workers=toolslots.bound()) as ex:
        futs = {k: ex.submit(fn, *a) for k, a in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


# ---- the reference Liberty, filled from the bench's own simulation ---------------------------

def _rows(a):
    return ", ".join('"' + ", ".join(f"{x * 1e9:.6f}" for x in row) + '"' for row in a)


def _out_pin(cell):
    meta = tech.cell(cell)
    out = [p for p, d in meta["pins"].items() if d == "output"]
    assert len(out) == 1, meta["pins"]
    return out[0], meta["function"][out[0]]


RST_TT = ("recovery_rising", "recovery_falling", "removal_rising", "removal_falling")
CLEAR = ("cell_fall", "fall_transition")


def _reset_parts(cell, figs):
    """The statetable and, for a flop with a reset (active low, state 0, the reset contract),
    the reset pin group and the output's clear arc filled from figs."""
    r = tech.cell(cell).get("reset")
    if not r:
        return dict(statetable='"CLK D", "IQ"', statetable_rows="R L : - : L, R H : - : H, "
                    "F L : - : L, F H : - : H, L - : - : N, H - : - : N", reset_pin="",
                    clear_arc="")
    assert (r["active"], r["state"]) == ("low", 0), r
    pin = r["pin"]
    groups = "".join(f"""      timing () {{
        related_pin : "CLK";
        timing_type : {tt};
        rise_constraint (constraint_template) {{
          values ({_rows(figs["constraint"][tt]["rise_constraint"])});
        }}
      }}
""" for tt in RST_TT)
    reset_pin = f"""    pin ({pin}) {{
      direction : input;
      capacitance : 0.002;
      min_pulse_width_low : {figs["pulse"][f"{pin} low"] * 1e9:.6f};
{groups}    }}
"""
    clear_arc = f"""      timing () {{
        related_pin : "{pin}";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {{
          values ({_rows(figs["clk_q"]["clear"]["cell_fall"])});
        }}
        fall_transition (delay_template) {{
          values ({_rows(figs["clk_q"]["clear"]["fall_transition"])});
        }}
      }}
"""
    return dict(statetable=f'"CLK D {pin}", "IQ"',
                statetable_rows=f"- - L : - : L, R L H : - : L, R H H : - : H, F L H : - : L, "
                                f"F H H : - : H, L - H : - : N, H - H : - : N",
                reset_pin=reset_pin, clear_arc=clear_arc)


def _zero(cell):
    """Figures of zeros in the shape of the reference Liberty (its indices only matter to the
    bench's plan)."""
    z = {"clk_q": {tt: {n: np.zeros((2, 2)) for n in DELAYS} for tt in EDGE_TT},
         "constraint": {tt: {n: np.zeros((1, 1)) for n in ("rise_constraint", "fall_constraint")}
                        for tt in CONS_TT},
         "pulse": {"high": 0.0, "low": 0.0}}
    z["leakage"] = {st: 0.0 for st in _states(cell)}
    r = tech.cell(cell).get("reset")
    if r:
        z["clk_q"]["clear"] = {n: np.zeros((2, 2)) for n in CLEAR}
        z["constraint"].update({tt: {"rise_constraint": np.zeros((1, 1))} for tt in RST_TT})
        z["pulse"][f"{r['pin']} low"] = 0.0
    if cell in GATED:
        k = {"rise_power": 0.0, "fall_power": 0.0}
        z["clock_power"] = {s * 1e-9: {"gated": k, "enabled": k, "out": k} for s in REF_SLEWS}
    return z


def _states(cell):
    """The flop's leakage states from its cell.yaml, written here (not the bench's): (CLK, D,
    IQ) with the reset released, and with it asserted (CLK, D) and IQ at the reset's state."""
    r = tech.cell(cell).get("reset")
    out = []
    for c in (0, 1):
        for d in (0, 1):
            if r:
                on = int(r["active"] == "high")
                out += [seqleak.State(c, d, q, 1 - on) for q in (0, 1)]
                out.append(seqleak.State(c, d, r["state"], on))
            else:
                out += [seqleak.State(c, d, q) for q in (0, 1)]
    return out


def _when(cell, st):
    """The state's `when`, as the kit writes them: CLK, D, the reset, then the output pin."""
    out, sf = _out_pin(cell)
    r = tech.cell(cell).get("reset")
    q = st.iq ^ 1 if sf.replace(" ", "").startswith("!") else st.iq
    terms = [("CLK", st.clk), ("D", st.d)] + ([(r["pin"], st.rst)] if r else []) + [(out, q)]
    return "&".join(("" if v else "!") + n for n, v in terms)


def _leakage_parts(cell, leak):
    """cell_leakage_power (the mean) and the leakage_power groups, in pW, from {State: W}."""
    groups = "".join(f"""    leakage_power () {{
      value : {leak[st] * 1e12:.9g};
      when : "{_when(cell, st)}";
    }}
""" for st in _states(cell))
    return dict(cell_leakage=f"{sum(leak.values()) / len(leak) * 1e12:.9g}",
                leakage_groups=groups)


def _gated_whens(cell):
    """(`when` D = Q, `when` D != Q) of a clock-gated flop's CLK pin, written here from cell.yaml
    (the reset released): sums of the states' products."""
    out, _ = _out_pin(cell)
    r = tech.cell(cell).get("reset")
    rel = f"&{r['pin']}" if r else ""
    return (f"(D{rel}&{out})|(!D{rel}&!{out})", f"(D{rel}&!{out})|(!D{rel}&{out})")


def _power_parts(cell, figs):
    """A clock-gated flop's CLK internal_power (D = Q, D != Q) over the reference's slews and the
    output's internal_power related to CLK (rise: the mean of the rising-output captures, fall of
    the falling ones, the same at both loads: the bench reads the clock power load's column),
    from figs["clock_power"] {slew s: seqpower.simulate's figures}; nothing for another flop."""
    if cell not in GATED:
        return dict(power_template="", clock_power="", out_power="")
    cp = figs["clock_power"]
    sl = [cp[s] for s in sorted(cp)]
    one = lambda key, k: '"' + ", ".join(f"{x[key][k] * 1e12:.9g}" for x in sl) + '"'  # noqa
    groups = "".join(f"""      internal_power () {{
        when : "{w}";
        rise_power (power_1d) {{
          values ({one(key, "rise_power")});
        }}
        fall_power (power_1d) {{
          values ({one(key, "fall_power")});
        }}
      }}
""" for w, key in zip(_gated_whens(cell), ("gated", "enabled")))
    q = {k: [x["out"][k] * 1e12 for x in sl] for k in ("rise_power", "fall_power")}
    rows = lambda v: ", ".join('"' + f"{x:.9g}, {x:.9g}" + '"' for x in v)  # noqa: E731
    out = f"""      internal_power () {{
        related_pin : "CLK";
        rise_power (power_2d) {{
          values ({rows(q["rise_power"])});
        }}
        fall_power (power_2d) {{
          values ({rows(q["fall_power"])});
        }}
      }}
"""
    tpl = f"""  power_lut_template (power_1d) {{
    variable_1 : input_transition_time;
    index_1 ("{", ".join(map(str, REF_SLEWS))}");
  }}
  power_lut_template (power_2d) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{", ".join(map(str, REF_SLEWS))}");
    index_2 ("{", ".join(map(str, REF_LOADS))}");
  }}
"""
    return dict(power_template=tpl, clock_power=groups, out_power=out)


def _write_ref(cell, corner, figs, path):
    c = CFG["corners"][corner]
    out, sf = _out_pin(cell)
    d = dict(libname=f"seqref_{cell}_{corner}", vdd=c["vdd"], temp=c["temp"], cell=cell,
             out=out, sf=sf, slews=", ".join(map(str, REF_SLEWS)),
             loads=", ".join(map(str, REF_LOADS)), d_slews=REF_CSLEW, clk_slews=REF_CSLEW,
             mpw_high=f"{figs['pulse']['high'] * 1e9:.6f}",
             mpw_low=f"{figs['pulse']['low'] * 1e9:.6f}")
    d.update(_reset_parts(cell, figs))
    d.update(_leakage_parts(cell, figs["leakage"]))
    d.update(_power_parts(cell, figs))
    for tt in EDGE_TT:
        for n in DELAYS:
            d[f"{tt}_{n}"] = _rows(figs["clk_q"][tt][n])
    for tt in CONS_TT:
        for n in ("rise_constraint", "fall_constraint"):
            d[f"{tt}_{n}"] = _rows(figs["constraint"][tt][n])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(string.Template((CASES / "seq_template.lib").read_text()).substitute(d))
    return path


def _reference(cell, corner):
    empty = _write_ref(cell, corner, _zero(cell), RUN / "ref" / f"empty_{cell}_{corner}.lib")
    figs = seq.simulate_grid(empty, cell, CFG["corners"][corner], CFG, netlist(cell),
                             RUN / f"{cell}_{corner}")
    if cell in GATED:
        figs["clock_power"] = clock_power_figs(empty, cell, corner, netlist(cell),
                                               RUN / f"{cell}_{corner}")
    return _write_ref(cell, corner, figs, RUN / "ref" / f"ref_{cell}_{corner}.lib"), figs


def clock_power_figs(lib_path, cell, corner, net, run_dir):
    """seqpower.simulate's figures at the reference's slews, with "out": the output's arc a
    power tool adds for a capture (its mean over rise and fall is the mean capture; rise and fall
    written as that mean, the bench reads only the mean)."""
    lib = libread.read(lib_path)
    sc = libread.seq_cell(lib, cell)
    ports = bench.subckt_ports(Path(net).read_text(), cell)
    sim = seqpower.simulate(cell, net, ports, sc, CFG["corners"][corner] | {"name": corner}, lib,
                            [s * 1e-9 for s in REF_SLEWS], seq.Contract.from_spec(),
                            CFG.get("model_lib", "cornerMOShv.lib"), Path(run_dir) / "clkpow")
    for r in sim.values():
        m = (r["capture"]["rise_power"] + r["capture"]["fall_power"]) / 2
        r["out"] = {"rise_power": m, "fall_power": m}
    return sim


def run_ref(lib, cell, corner):
    return seq.check(lib, cell, CFG["corners"][corner], CFG, netlist=netlist(cell),
                     run_dir=RUN / f"{cell}_{corner}", points=REF_POINTS, cpoints=REF_CPOINTS)


@pytest.fixture(scope="module")
def refs():
    return pool({(c, k): (c, k) for c in SEQ for k in CORNERS}, _reference)


@pytest.fixture(scope="module")
def ref_results(refs):
    return pool({key: (lib, *key) for key, (lib, _) in refs.items()}, run_ref)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", SEQ)
def test_reference_passes(ref_results, cell, corner):
    r = ref_results[(cell, corner)]
    print(r.summary())
    assert r.ok, r.summary()
    kinds = [c.kind for c in r.checks]
    rst = cell in RESET
    assert kinds.count("clk_q") == 2 * len(DELAYS) * len(REF_POINTS)
    assert kinds.count("clear") == (len(CLEAR) * len(REF_POINTS) if rst else 0)
    assert kinds.count("constraint") == (4 * 2 + (4 if rst else 0)) * len(REF_CPOINTS)
    assert kinds.count("pulse_width") == 2 + rst
    assert kinds.count("leakage") == len(_states(cell)) + 1
    # the reference holds the bench's own figures (to 1 fs; leakage to 9 digits): they agree
    # all but exactly
    assert all(abs(c.sim_value - c.table_value) <= 2e-15 for c in r.checks
               if c.kind != "leakage"), r.summary()
    assert all(abs(c.sim_value - c.table_value) <= 1e-8 * abs(c.sim_value)
               for c in r.checks if c.kind == "leakage"), r.summary()


# ---- damage recipes (liberty-parser) -------------------------------------------------------

def _groups(g, cell):
    """(cell group, pins, the output's timing groups by type (rising_edge, falling_edge,
    clear), the D and reset pins' constraint groups by type)."""
    c = [x for x in g.get_groups("cell") if libread.text(x.args[0]) == cell][0]
    pins = {libread.text(p.args[0]): p for p in c.get_groups("pin")}
    out = [p for p in pins.values() if libread.text(p.get("direction")) == "output"][0]
    edges = {libread.text(t.get("timing_type")): t for t in out.get_groups("timing")
             if libread.text(t.get("timing_type")) in EDGE_TT + ("clear",)}
    cons = {libread.text(t.get("timing_type")): t for p in pins.values()
            for t in p.get_groups("timing")
            if libread.text(t.get("timing_type")) in CONS_TT + RST_TT}
    return c, pins, edges, cons


def _tab(t, name):
    return [x for x in t.groups if x.group_name == name][0]


def _leak_groups(c):
    """{when: leakage_power group} of a cell group."""
    return {libread.text(x.get("when")): x for x in c.get_groups("leakage_power")}


def _extremes(leak):
    """The whens of the smallest and the largest state value: {when: value}."""
    lo, hi = min(leak, key=leak.get), max(leak, key=leak.get)
    assert lo != hi, leak
    return lo, hi


def damage(src, cell, out, recipe=None, offsets=None):
    """A damaged copy of Liberty `src`: a recipe of seq_damages.yaml, or per-entry offsets
    {(kind, entry): seconds or W} (kind clk_q / constraint / pulse_width / leakage, entry as the
    bench names it)."""
    g = parse_liberty(Path(src).read_text())
    tu = libread.TIME_UNITS[libread.text(g.get("time_unit"))]
    lu = libread.LEAK_UNITS[libread.text(g.get("leakage_power_unit"))]
    c, pins, edges, cons = _groups(g, cell)
    r = DAMAGES[recipe] if recipe else {}
    lg = _leak_groups(c)
    if "scale_leakage" in r:
        for x in lg.values():
            x["value"] = float(x["value"]) * r["scale_leakage"]
        c["cell_leakage_power"] = float(c["cell_leakage_power"]) * r["scale_leakage"]
    if r.get("swap_leakage_extremes"):
        lo, hi = _extremes({w: float(x["value"]) for w, x in lg.items()})
        lg[lo]["value"], lg[hi]["value"] = float(lg[hi]["value"]), float(lg[lo]["value"])
    if "scale_cell_leakage" in r:
        c["cell_leakage_power"] = float(c["cell_leakage_power"]) * r["scale_cell_leakage"]
    if "scale_edges" in r:
        for tt in EDGE_TT:
            for n in ("cell_rise", "cell_fall"):
                x = _tab(edges[tt], n)
                x.set_array("values", x.get_array("values") * r["scale_edges"])
    if r.get("swap_edges"):
        for tt in EDGE_TT:
            edges[tt]["timing_type"] = EDGE_TT[1 - EDGE_TT.index(tt)]
    if "scale_setup" in r:
        for tt in ("setup_rising", "setup_falling"):
            for n in ("rise_constraint", "fall_constraint"):
                x = _tab(cons[tt], n)
                x.set_array("values", x.get_array("values") * r["scale_setup"])
    if r.get("hold_for_setup"):
        for e in ("rising", "falling"):
            for n in ("rise_constraint", "fall_constraint"):
                _tab(cons[f"setup_{e}"], n).set_array(
                    "values", _tab(cons[f"hold_{e}"], n).get_array("values"))
    if "scale_clear" in r:
        x = _tab(edges["clear"], "cell_fall")
        x.set_array("values", x.get_array("values") * r["scale_clear"])
    if r.get("swap_recovery_removal"):
        for e in ("rising", "falling"):
            cons[f"recovery_{e}"]["timing_type"] = f"removal_{e}"
            cons[f"removal_{e}"]["timing_type"] = f"recovery_{e}"
    if "drop_row" in r:
        st = c.get_groups("statetable")[0]
        rows = [x.strip() for x in libread.text(st.get("table")).split(",")]
        assert r["drop_row"] in rows, rows
        st["table"] = libread_quoted(", ".join(x for x in rows if x != r["drop_row"]))
    for (kind, entry), ds in (offsets or {}).items():
        if kind == "leakage":
            if entry.startswith("cell_leakage_power"):
                c["cell_leakage_power"] = float(c["cell_leakage_power"]) + ds / lu
            else:
                x = lg[entry.split(" when ", 1)[1]]
                x["value"] = float(x["value"]) + ds / lu
            continue
        if kind == "pulse_width":
            pin, att = entry.split() if " " in entry else ("CLK", entry)
            pins[pin][att] = float(pins[pin][att]) + ds / tu
            continue
        tt, name, idx = entry.split()
        i, j = (int(x) for x in idx.strip("[]").split("]["))
        x = _tab((edges if kind in ("clk_q", "clear") else cons)[tt], name)
        v = x.get_array("values")
        v[i, j] += ds / tu
        x.set_array("values", v)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(str(g) + "\n")
    return out


def libread_quoted(text):
    """A quoted Liberty string value for liberty-parser's writer."""
    from liberty.types import EscapedString
    return EscapedString(text)


def predicted_misses(good, recipe):
    """The entries a damage must make miss, from the good copy's checks (table and simulated
    values, tolerance): those whose damaged table value is past the tolerance of the simulated
    one."""
    by = {c.entry: c for c in good.checks}
    rel = {"clk_q": float(CFG["tolerance"]["rel"]), "clear": float(CFG["tolerance"]["rel"])}
    rel["constraint"] = rel["pulse_width"] = float(CFG["seq_tolerance"]["rel"])
    rel["leakage"] = float(CFG["seq_leakage"]["rel"])
    r = DAMAGES[recipe]
    miss, kept = set(), []
    states = {c.entry.split(" when ", 1)[1]: c.table_value for c in good.checks
              if c.kind == "leakage" and " when " in c.entry}
    swap = {}
    if r.get("swap_leakage_extremes"):
        lo, hi = _extremes(states)
        swap = {f"leakage_power when {lo}": states[hi], f"leakage_power when {hi}": states[lo]}
    for c in good.checks:
        if c.kind == "pulse_width":       # no recipe touches the pulse widths
            continue
        tt, name = c.entry.split()[:2]
        new = None
        if "scale_edges" in r and c.kind == "clk_q" and name.startswith("cell_"):
            new = c.table_value * r["scale_edges"]
        if r.get("swap_edges") and c.kind == "clk_q":
            other = EDGE_TT[1 - EDGE_TT.index(tt)]
            new = by[c.entry.replace(tt, other)].table_value
        if "scale_setup" in r and tt.startswith("setup_"):
            new = c.table_value * r["scale_setup"]
        if r.get("hold_for_setup") and tt.startswith("setup_"):
            new = by[c.entry.replace("setup_", "hold_")].table_value
        if "scale_clear" in r and c.kind == "clear" and name == "cell_fall":
            new = c.table_value * r["scale_clear"]
        if r.get("swap_recovery_removal") and tt in RST_TT:
            a, b = ("recovery_", "removal_") if tt.startswith("recovery_") else ("removal_",
                                                                                "recovery_")
            new = by[c.entry.replace(a, b)].table_value
        if c.kind == "leakage":
            if "scale_leakage" in r:
                new = c.table_value * r["scale_leakage"]
            if c.entry in swap:
                new = swap[c.entry]
            if "scale_cell_leakage" in r and tt == "cell_leakage_power":
                new = c.table_value * r["scale_cell_leakage"]
        if new is None:
            continue
        u = "pW" if c.kind == "leakage" else "ps"
        if abs(c.sim_value - new) > max(rel[c.kind] * abs(new), c.floor):
            miss.add(c.entry)
        else:
            kept.append(f"{c.entry}: damaged {new * 1e12:.4g} {u}, simulated "
                        f"{c.sim_value * 1e12:.4g} {u}")
    return miss, kept


def assert_caught(good, bad, recipe, label):
    miss, kept = predicted_misses(good, recipe)
    got = {c.entry for c in bad.missed()}
    print(bad.summary())
    for k in kept:
        print(f"NOT CAUGHT ({label}, {recipe}): within the tolerance, the damage does not move "
              f"it: {k}")
    if not miss:
        print(f"NOT CAUGHT ({label}, {recipe}): no checked entry moves past its tolerance")
    assert got == miss, (sorted(got), sorted(miss))
    assert bad.ok is (not miss)
    other = [f for f in bad.failures if not any(f.startswith(e + ":") for e in miss)]
    assert not other, other


# each recipe on every flop it applies to (the reset recipes on the flops with a reset)
RECIPES = [(recipe, cell) for recipe, d in DAMAGES.items() for cell in SEQ
           if not d.get("reset") or cell in RESET]


def assert_structure_caught(good, bad, recipe):
    """A structural damage: the bench fails it with the recipe's message, and every figure it
    compares is as in the good copy."""
    print(bad.summary())
    msg = DAMAGES[recipe]["caught_message"]
    assert not bad.ok and any(msg in f for f in bad.failures), bad.failures
    assert [(c.entry, c.ok) for c in bad.checks] == [(c.entry, c.ok) for c in good.checks]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("recipe,cell", RECIPES)
def test_damaged_reference_is_caught(refs, ref_results, cell, corner, recipe):
    lib = damage(refs[(cell, corner)][0], cell,
                 RUN / "damaged" / f"{recipe}_{cell}_{corner}.lib", recipe=recipe)
    bad = run_ref(lib, cell, corner)
    if "caught_message" in DAMAGES[recipe]:
        assert_structure_caught(ref_results[(cell, corner)], bad, recipe)
        return
    assert_caught(ref_results[(cell, corner)], bad, recipe, f"{cell} {corner} reference")
    if recipe == "clkq_halved":         # every CLK->Q delay is far above 2 x its tolerance
        delays = {c.entry for c in bad.checks if c.kind == "clk_q" and "cell_" in c.entry}
        assert delays and delays <= {c.entry for c in bad.missed()}
    if recipe == "edges_swapped":       # the port's edges differ (ratioed output stage)
        if cell == "hvdetffs_1":
            assert not bad.ok
    if recipe == "clear_halved":        # the clear delay is far above 2 x its tolerance
        cf = {c.entry for c in bad.checks if c.kind == "clear" and "cell_fall" in c.entry}
        assert len(cf) == len(REF_POINTS) and cf <= {c.entry for c in bad.missed()}
    if recipe == "recovery_removal_swapped":
        # assert_caught holds every entry the swap moves past its tolerance missed and no other;
        # the swap must be caught somewhere (recovery and removal of an edge may agree within
        # the tolerance at some points: those are printed, never skipped)
        assert {c.entry for c in bad.missed()} & \
            {c.entry for c in bad.checks if c.entry.split()[0] in RST_TT}
    assert_leakage_caught(ref_results[(cell, corner)], bad, recipe)


def assert_leakage_caught(good, bad, recipe):
    """Beyond assert_caught (every entry the damage moves past its tolerance, and no other):
    the leakage damages must be caught where the contract asks."""
    r = DAMAGES[recipe]
    missed = {c.entry for c in bad.missed()}
    clp = "cell_leakage_power (mean of states)"
    if "scale_leakage" in r or "scale_cell_leakage" in r:
        # the mean is above 3 pW on every flop and corner: x0.5, x2 and x1.5 move it past
        # 20 % and the floor
        assert next(c for c in good.checks if c.entry == clp).sim_value > 3e-12
        assert clp in missed
    if "scale_leakage" in r:
        # every state above 4 pW (the floor twice over, and the table's distance from the
        # simulation) is caught
        big = {c.entry for c in good.checks if c.kind == "leakage" and c.sim_value > 4e-12
               and c.floor == float(CFG["seq_leakage"]["floor"])}
        assert big and big <= missed, sorted(big - missed)
    if r.get("swap_leakage_extremes"):
        lk = [c for c in good.checks if c.kind == "leakage" and " when " in c.entry]
        lo, hi = min(lk, key=lambda c: c.table_value), max(lk, key=lambda c: c.table_value)
        assert {lo.entry, hi.entry} <= missed


# ---- tolerance edges -------------------------------------------------------------------------

@pytest.mark.parametrize("cell,kind", [("hvdetffk_1", "clk_q"), ("hvdetffk_1", "constraint"),
                                       ("hvdetffk_1", "pulse_width"), ("hvdetffr_1", "clear"),
                                       ("hvdetffr_1", "constraint"),
                                       ("hvdetffr_1", "pulse_width"), ("hvdetffk_1", "leakage"),
                                       ("hvdetffr_1", "leakage"), ("hvdetffs_1", "leakage")])
@pytest.mark.parametrize("frac,passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_tolerance_edges(refs, ref_results, cell, kind, frac, passes):
    """Every figure of one kind moved by frac x its tolerance (typ; on the flop with a reset its
    clear arc, its constraints with recovery and removal, its pulse widths with the reset's, its
    leakage with the reset's states): inside at 0.9, past it at 1.1, through the whole bench.
    The leakage's relative tolerance (20 %) is of the table value: the moved value t' is the
    one at frac x max(rel |t'|, floor) from the simulation."""
    corner = "typ"
    good = ref_results[(cell, corner)]
    mine = [c for c in good.checks if c.kind == kind]
    if kind == "leakage":
        rel = float(CFG["seq_leakage"]["rel"])
        offs = {(kind, c.entry): edge_value(c.sim_value, frac, rel, c.floor) - c.table_value
                for c in mine}
    else:
        offs = {(kind, c.entry): frac * c.allowed for c in mine}
    if cell in RESET and kind not in ("clear", "leakage"):
        assert any(c.entry.split()[0] in RST_TT or c.entry.startswith("RESET_B ")
                   for c in mine), [c.entry for c in mine]
    if cell in RESET and kind == "leakage":
        assert any("!RESET_B" in c.entry for c in mine), [c.entry for c in mine]
    lib = damage(refs[(cell, corner)][0], cell, RUN / "tol" / f"{cell}_{kind}_{frac:+}.lib",
                 offsets=offs)
    r = run_ref(lib, cell, corner)
    print(r.summary())
    assert r.ok is passes, r.summary()
    assert all(c.ok is passes for c in r.checks if c.kind == kind)
    assert all(c.ok for c in r.checks if c.kind != kind)


def edge_value(s, frac, rel, floor):
    """The table value t' on the side of sign(frac) of the simulation s with |t' - s| =
    |frac| x max(rel |t'|, floor) (bisection: the distance grows faster than the tolerance)."""
    f, sign = abs(frac), (1 if frac > 0 else -1)
    gap = lambda t: abs(t - s) - f * max(rel * abs(t), floor)      # noqa: E731
    lo, hi = s, s + sign * max(abs(s), floor)
    while gap(hi) < 0:
        hi = s + 2 * (hi - s)
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if gap(mid) < 0 else (lo, mid)
    return (lo + hi) / 2


def test_edge_value():
    """edge_value on both sides of both regimes: the moved value's distance is frac times its
    own tolerance."""
    for s, floor in ((10e-12, 1.5e-12), (2e-12, 1.5e-12), (5e-6, 2e-11), (0.3e-12, 1.5e-12)):
        for frac in (0.9, -0.9, 1.1, -1.1):
            t = edge_value(s, frac, 0.2, floor)
            assert (t - s) * frac > 0
            assert abs(t - s) == pytest.approx(abs(frac) * max(0.2 * abs(t), floor), rel=1e-9)
            assert (abs(t - s) <= max(0.2 * abs(t), floor)) is (abs(frac) < 1)


# ---- structure the contract asks for ----------------------------------------------------------

def _edit(src, out, old, new):
    text = Path(src).read_text()
    assert old in text, old
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.replace(old, new, 1))
    return out


STRUCTURE = {
    "ff_group": ('    pin (CLK) {', '    ff (IQ, IQN) {\n      next_state : "D";\n'
                 '      clocked_on : "CLK";\n    }\n    pin (CLK) {',
                 "ff group"),
    "single_edge": ("F L : - : L, F H : - : H", "F L : - : N, F H : - : N",
                    "statetable gives N for F"),
    "no_mpw_low": ("      min_pulse_width_low", "      /* removed */ dummy_low",
                   "no min_pulse_width_low"),
    "no_falling_edge": ("timing_type : falling_edge;", "timing_type : falling_edge_x;",
                        "timing_type falling_edge"),
    # leakage (the `when`s name one state each, every state once, and the mean is given)
    "leak_when_two_states": ('when : "!CLK&!D&!Q";', 'when : "!CLK&!D";',
                             "when '!CLK&!D' holds in 2 states"),
    "leak_state_unnamed": ('when : "CLK&D&Q";', 'when : "CLK&D&Q&!Q";',
                           "CLK=1 D=1 IQ=1 Q=1 is named by 0 leakage_power groups"),
    "leak_when_unknown_pin": ('when : "!CLK&!D&Q";', 'when : "!CLK&!DX&Q";',
                              "'DX', which is not an input"),
    "no_cell_leakage": ("    cell_leakage_power : ", "    dummy_leakage : ",
                        "has no cell_leakage_power"),
}


# the reset contract's structure, on the flop with a reset
STRUCTURE_RESET = {
    "no_reset_mpw": ("      min_pulse_width_low : ", "      dummy_low : ",
                     "RESET_B: no min_pulse_width_low"),
    "reset_released_rows": ("R L H : - : L", "R L - : - : L", "do not have RESET_B released"),
    "clear_sense": ("timing_sense : positive_unate;\n        timing_type : clear;",
                    "timing_sense : negative_unate;\n        timing_type : clear;",
                    "timing_sense is negative_unate, not positive_unate"),
}
# (each leaves the bench's decks as they are: they run once; a missing recovery / removal group
# or clear arc would ask for other searches, a full bisection more)


@pytest.mark.parametrize("name", list(STRUCTURE) + list(STRUCTURE_RESET))
def test_structure_is_checked(refs, name):
    cell, corner = ("hvdetffk_1", "typ") if name in STRUCTURE else ("hvdetffr_1", "typ")
    old, new, msg = STRUCTURE[name] if name in STRUCTURE else STRUCTURE_RESET[name]
    if name == "no_reset_mpw":              # the reset pin's, not the clock's
        text = Path(refs[(cell, corner)][0]).read_text()
        i = text.index("pin (RESET_B)")
        lib = RUN / "struct" / f"{name}.lib"
        lib.write_text(text[:i] + text[i:].replace(old, new, 1))
        r = run_ref(lib, cell, corner)
        print(r.summary())
        assert not r.ok and any(msg in f for f in r.failures), r.failures
        return
    lib = _edit(refs[(cell, corner)][0], RUN / "struct" / f"{name}.lib", old, new)
    r = run_ref(lib, cell, corner)
    print(r.summary())
    assert not r.ok and any(msg in f for f in r.failures), r.failures


def test_bad_input_is_a_clear_error(refs):
    cell = "hvdetffk_1"
    ref = refs[(cell, "typ")][0]
    noclk = _edit(ref, RUN / "bad" / "no_clock.lib", "clock : true;", "")
    with pytest.raises(libread.LibertyError, match="clock : true"):
        run_ref(noclk, cell, "typ")
    nounit = _edit(ref, RUN / "bad" / "no_leakage_unit.lib", 'leakage_power_unit : "1pW";', "")
    with pytest.raises(libread.LibertyError, match="no leakage_power_unit"):
        run_ref(nounit, cell, "typ")
    with pytest.raises(bench.BenchError, match="does not exist"):
        seq.check(ref, cell, CFG["corners"]["typ"], CFG, netlist=RUN / "no_such.spice")
    p = subprocess.run([sys.executable, "-m", "indep", "seq", str(CASES / "malformed.lib"),
                        cell, "--corner", "typ"], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 2 and "not a readable Liberty" in p.stderr
    p = subprocess.run([sys.executable, "-m", "indep", "seq", str(noclk), cell, "--corner",
                        "typ", "--netlist", str(netlist(cell))], cwd=REPO, capture_output=True,
                       text=True)
    assert p.returncode == 2 and "clock : true" in p.stderr, p.stderr


# ---- the gate: every seq cell of tech/cells.txt -----------------------------------------------

def test_gate_gives_seq_cells_a_seq_job(refs, tmp_path):
    """A cell that the Liberty makes sequential gets one seq job per corner and Liberty
    directory, and no combinational timing or energy job."""
    listed = tmp_path / "cells.txt"
    listed.write_text("\n".join(SEQ) + "\n")
    for corner, c in CFG["corners"].items():
        g = None
        for cell in SEQ:
            one = parse_liberty(refs[(cell, corner)][0].read_text())
            if g is None:
                g = one
            else:
                g.groups += one.get_groups("cell")
        (tmp_path / c["lib"]).write_text(str(g) + "\n")
    cfg = dict(CFG, cells_file=str(listed), lib_dirs=[str(tmp_path)])
    for cell in SEQ:
        netlist(cell)
    jobs, fails = gate_jobs(cfg)
    assert not fails, [f.summary() for f in fails]
    assert sorted((j[0], j[2], j[3]["name"]) for j in jobs) == \
        sorted(("seq", cell, k) for cell in SEQ for k in CORNERS)


@pytest.mark.parametrize("libdir", CFG["lib_dirs"])
@pytest.mark.parametrize("corner", CORNERS)
def test_gate_on_the_liberty(corner, libdir):
    """Every seq cell of tech/cells.txt in the built Liberty and its committed copy."""
    if not LISTED:
        print("tech/cells.txt lists no seq cell: nothing for the gate to check here")
    lib = REPO / libdir / CFG["corners"][corner]["lib"]
    for cell in LISTED:
        if not lib.exists():
            pytest.fail(f"missing {lib.relative_to(REPO)}: run `make lib` first")
        r = seq.check(lib, cell, CFG["corners"][corner], CFG, netlist=netlist(cell),
                      run_dir=RUN / f"gate_{cell}_{corner}")
        print(r.summary())
        assert r.ok, r.summary()


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_built_liberty_is_caught(corner):
    """The damages on the characterizer's Liberty (build/lib) of every listed seq cell."""
    if not LISTED:
        print("tech/cells.txt lists no seq cell: no built Liberty to damage")
    lib = REPO / "build" / "lib" / CFG["corners"][corner]["lib"]
    for cell in LISTED:
        if not lib.exists():
            pytest.fail(f"missing {lib.relative_to(REPO)}: run `make lib` first")
        run = lambda p: seq.check(p, cell, CFG["corners"][corner], CFG, netlist=netlist(cell),
                                  run_dir=RUN / f"gate_{cell}_{corner}")
        good = run(lib)
        assert good.ok, good.summary()
        for recipe in (r for r, c in RECIPES if c == cell):
            bad = run(damage(lib, cell, RUN / "damaged_built" / f"{recipe}_{cell}_{corner}.lib",
                             recipe=recipe))
            if "caught_message" in DAMAGES[recipe]:
                assert_structure_caught(good, bad, recipe)
            else:
                assert_caught(good, bad, recipe, f"{cell} {corner} built")
                assert_leakage_caught(good, bad, recipe)


# ---- the decks' forms, held to longer and finer references -------------------------------------

AGREE = 0.1     # a figure of the bench's deck form agrees with its reference's within this share
                # of the bench's tolerance of it


def share(sim, ref, rel, floor):
    """|sim - ref| as a share of the tolerance max(rel |ref|, floor)."""
    return abs(sim - ref) / max(rel * abs(ref), floor)


def _setup(refs, cell, corner):
    """(corner, Liberty, SeqCell, netlist, ports, model_lib) of a flop's reference Liberty."""
    lib = libread.read(refs[(cell, corner)][0])
    net = netlist(cell)
    return (CFG["corners"][corner], lib, libread.seq_cell(lib, cell), net,
            bench.subckt_ports(net.read_text(), cell), CFG.get("model_lib", "cornerMOShv.lib"))


def _clkq_share(got, ref, vdd):
    """The largest share of the CLK->Q tolerance between two clkq_figures of one point (levels
    on the same side of the thresholds, delays and transitions); inf where a figure is
    missing."""
    rel, floor = float(CFG["tolerance"]["rel"]), float(CFG["tolerance"]["abs_s"])
    worst = 0.0
    assert set(got) == set(ref)
    for key, r in ref.items():
        g = got[key]
        if [bench.level(x, vdd) if x is not None else None for x in g["levels"]] != \
                [bench.level(x, vdd) if x is not None else None for x in r["levels"]]:
            return float("inf")
        for f in ("delay", "trans"):
            if g[f] is None or r[f] is None:
                return float("inf")
            worst = max(worst, share(g[f], r[f], rel, floor))
    return worst


def test_clkq_instances_in_decks_of_their_own_agree_with_one_deck(refs):
    """The CLK->Q instance and the two clear instances of a point each run in a deck of their
    own that ends T_TAIL after the instance's last measure; the former form (the three in one
    deck, running to the end of the six edges' timeline) is the reference: hvdetffr_1 at typ,
    [0][0] (CLK 0.05 ns, 1 fF), every figure within AGREE of the tolerance."""
    cell, corner = "hvdetffr_1", "typ"
    c, lib, sc, net, ports, ml = _setup(refs, cell, corner)
    _, cq, _, _, _ = seq.plan(lib, cell, [(0, 0)], REF_CPOINTS)
    s, load = cq[0][3], cq[0][4]
    ct = seq.Contract.from_spec()
    new = seq.clk_q(cell, net, ports, sc, lib, c, [(s, load)], ct, ml, RUN / f"{cell}_{corner}",
                    clear={(s, load)})[(s, load)]
    insts, wants, t_end = seq.clkq_insts(sc, lib, c, s, load, ct, True)
    assert all(last + seq.T_TAIL < t_end for _, last in insts)
    meas = seq.run(lambda tm: seq.deck(cell, net, ports, sc, c, [i for i, _ in insts], t_end,
                                       ml, tm), net, RUN / "forms", f"clkq_one_deck_{cell}",
                   seq.TMAX_CLKQ)
    old = seq.clkq_figures(meas, sc, lib, wants, ct)
    assert len(old) == 6
    got = _clkq_share(new, old, float(c["vdd"]))
    print(f"{cell} {corner} CLK->Q and clear, decks of their own against one deck: worst "
          f"{got:.4f} of the tolerance")
    assert got <= AGREE


def test_a_coarser_clkq_step_is_caught_by_the_agreement(refs, monkeypatch):
    """The CLK->Q agreement can fail: hvdetffk_1 at typ, [0][0], at a 20 ps step (4 x the
    bench's) moves a figure past AGREE of its tolerance."""
    cell, corner = "hvdetffk_1", "typ"
    c, lib, sc, net, ports, ml = _setup(refs, cell, corner)
    _, cq, _, _, _ = seq.plan(lib, cell, [(0, 0)], REF_CPOINTS)
    s, load = cq[0][3], cq[0][4]
    ct = seq.Contract.from_spec()
    good = seq.clk_q(cell, net, ports, sc, lib, c, [(s, load)], ct, ml, RUN / f"{cell}_{corner}")
    monkeypatch.setattr(seq, "TMAX_CLKQ", (20e-12, 15e-12, 10e-12))
    coarse = seq.clk_q(cell, net, ports, sc, lib, c, [(s, load)], ct, ml, RUN / "forms")
    got = _clkq_share(coarse[(s, load)], good[(s, load)], float(c["vdd"]))
    print(f"{cell} {corner} CLK->Q at a 20 ps step: worst {got:.4f} of the tolerance")
    assert got > AGREE


def _bisect_probe(cell, c, lib, sc, net, ports, ml, s, x, mode, win, phase, end, name):
    """One bisection instance of search s at x (mode test or ref) in a deck ending at `end`:
    its measures."""
    ct = seq.Contract.from_spec()
    ins, _ = seq._constraint_inst(0, s, x, sc, lib, float(c["vdd"]), ct.load, win, phase, "p",
                                  mode, ct)
    ins.k = 0
    return seq.run(lambda tm: seq.deck(cell, net, ports, sc, c, [ins], end, ml, tm), net,
                   RUN / "forms", name, seq.TMAX_BISECT)


def test_bisection_decks_end_after_their_check(refs):
    """A setup, hold or recovery instance (and its reference) ends T_TAIL after its check time
    (pulse widths and removal, whose crossings are counted over the run, keep the searches'
    common end).  What the judge reads (the output before the edge and at the check, CLK->Q)
    agrees within AGREE of the tolerance with the common end's, for hvdetffr_1 at typ at both
    ends of the last bracket of setup_rising, hold_falling and recovery_rising (rise or fall as
    the search found them) and for the long-setup and long-recovery references; a deck that
    ends 1 ns before its check time loses the check (the comparison fails)."""
    cell, corner = "hvdetffr_1", "typ"
    c, lib, sc, net, ports, ml = _setup(refs, cell, corner)
    m = seq.measure(lib, cell, c, CFG, net, RUN / f"{cell}_{corner}", REF_POINTS, REF_CPOINTS)
    assert not m.failures, m.failures
    searches = [r.search for *_, r in m.constraints] + \
        [r.search for _, rs in m.pulse.values() for r in rs]
    ct = seq.Contract.from_spec()
    win, phase, t_end = seq.bisect_timeline(searches, lib, ct)
    rel, floor = float(CFG["tolerance"]["rel"]), float(CFG["tolerance"]["abs_s"])
    vdd, load = float(c["vdd"]), ct.load
    probes = []
    for tt, name, _, _, _, _, r in m.constraints:
        if (tt, name) in (("setup_rising", "rise_constraint"), ("hold_falling", "fall_constraint"),
                          ("recovery_rising", "rise_constraint")):
            probes += [(r.search, r.value - r.resolution, "test"), (r.search, r.value, "test")]
    ds = cs = probes[0][0].d_slew
    probes += [(seq.Search(("setup", "rise", "rise"), 0, 0, ds, cs), 0.0, "ref"),
               (seq.Search(("recovery", "rise", "rise"), 0, 0, ds, cs), 0.0, "ref")]
    assert len(probes) == 8
    worst = 0.0
    for n, (s, x, mode) in enumerate(probes):
        _, t_chk = seq._constraint_inst(0, s, x, sc, lib, vdd, load, win, phase, "p", mode, ct)
        own = seq.inst_end(s, t_chk, t_end)
        assert own < t_end - 1e-9, (s.key, own, t_end)
        a, b = (_bisect_probe(cell, c, lib, sc, net, ports, ml, s, x, mode, win, phase, e,
                              f"bisect_end_{n}_{w}") for e, w in ((own, "own"), (t_end, "common")))
        assert [bench.level(a[f"p{k}_0"], vdd) for k in "ba"] == \
            [bench.level(b[f"p{k}_0"], vdd) for k in "ba"], (s.key, x, a, b)
        assert ("pd_0" in a) == ("pd_0" in b), (s.key, x)
        if "pd_0" in b:
            worst = max(worst, share(a["pd_0"], b["pd_0"], rel, floor))
    print(f"{cell} {corner}: bisection decks ending after their check against the common end: "
          f"worst CLK->Q {worst:.4f} of the tolerance")
    assert worst <= AGREE
    s, x, mode = probes[0]
    _, t_chk = seq._constraint_inst(0, s, x, sc, lib, vdd, load, win, phase, "p", mode, ct)
    short = _bisect_probe(cell, c, lib, sc, net, ports, ml, s, x, mode, win, phase, t_chk - 1e-9,
                          "bisect_end_short")
    assert "pa_0" not in short


def test_leakage_step_agrees_with_a_finer_step(refs, monkeypatch):
    """seqleak's tight-tolerance decks take a largest step of 100 ns; at 20 ns every state of
    hvdetffk_1 at slow (whose states drift the most: one current grows towards a lost 0) gives
    the same figures within AGREE of the leakage tolerance; at 5 us a figure moves past it."""
    cell, corner = "hvdetffk_1", "slow"
    c, lib, sc, net, ports, ml = _setup(refs, cell, corner)
    cond = seqleak.Cond.from_spec()
    tol = CFG["seq_leakage"]
    assert seqleak.TOLERANCES[0][0] == "tight" and seqleak.TOLERANCES[0][2] == 100e-9
    mine = seqleak.simulate(cell, net, ports, sc, c, lib, cond, ml,
                            RUN / f"{cell}_{corner}" / "leak")

    orig = seqleak.TOLERANCES

    def at(step):
        monkeypatch.setattr(seqleak, "TOLERANCES", (("tight", orig[0][1], step),) + orig[1:])
        return seqleak.simulate(cell, net, ports, sc, c, lib, cond, ml,
                                RUN / "forms" / f"leak_{step * 1e9:g}ns")

    fine = at(20e-9)
    coarse = at(5e-6)
    assert set(mine) == set(fine) == set(coarse) and len(mine) == 8
    assert all(f.tolerances == "tight" for f in list(mine.values()) + list(fine.values()))

    def worst(figs):
        return max(share(figs[st].power, fine[st].power, float(tol["rel"]), float(tol["floor"]))
                   for st in fine)

    print(f"{cell} {corner} leakage: 100 ns step against 20 ns: worst {worst(mine):.4f} of the "
          f"tolerance; 5 us: {worst(coarse):.4f}")
    assert worst(mine) <= AGREE
    assert worst(coarse) > AGREE


# ---- by hand: the waveforms against the deck's intent and ngspice's .meas ----------------------

def test_stimulus_and_meas_by_hand():
    """hvdetffk_1 at typ, one deck written to a waveform file: a setup probe's D crosses 50 %
    x = 150 ps before CLK does, a hold probe's D returns x = 60 ps after, a pulse probe's CLK is
    120 ps wide at 50 % (a triangle at this 0.333 ns ramp) and 400 ps (a full swing), and the
    reference's CLK->Q from the interpolated 50 % crossings agrees with .meas within 0.05 ps."""
    cell, c = "hvdetffk_1", CFG["corners"]["typ"]
    net = netlist(cell)
    ports = bench.subckt_ports(net.read_text(), cell)
    lib = libread.read(_write_ref(cell, "typ", {
        "clk_q": {tt: {n: np.zeros((2, 2)) for n in DELAYS} for tt in EDGE_TT},
        "constraint": {tt: {n: np.zeros((1, 1)) for n in ("rise_constraint", "fall_constraint")}
                       for tt in CONS_TT}, "pulse": {"high": 0.0, "low": 0.0},
        "leakage": {st: 0.0 for st in _states(cell)}},
        RUN / "hand" / "empty.lib"))
    sc = libread.seq_cell(lib, cell)
    vdd, sl, load = float(c["vdd"]), 0.2e-9, 0.015e-12
    ramp = bench.ramp_time(sl, lib, "rise")
    win = bench.WINDOW_MIN + ramp + bench.WINDOW_PER_F * load
    ct = seq.Contract.from_spec()
    phase = win + ramp + ct.long_setup
    probes = [(seq.Search(("setup", "rise", "rise"), 0, 0, sl, sl), 150e-12, "test"),
              (seq.Search(("hold", "fall", "fall"), 0, 0, sl, sl), 60e-12, "test"),
              (seq.Search(("mpw", "high", 1), 0, 0, sl, sl), 120e-12, "test"),
              (seq.Search(("mpw", "low", 0), 0, 0, sl, sl), 400e-12, "test"),
              (seq.Search(("setup", "rise", "rise"), 0, 0, sl, sl), 0.0, "ref")]
    insts = [seq._constraint_inst(k, s, x, sc, lib, vdd, load, win, phase, "p", mode, ct)[0]
             for k, (s, x, mode) in enumerate(probes)]
    t_end = seq.T0 + ct.history * phase + ramp + 2 * win   # the storing edges, the measured one
    text = seq.deck(cell, net, ports, sc, c, insts, t_end, "cornerMOShv.lib", 2e-12,
                    wave="wave.txt")
    meas, _ = bench.run_ngspice(text, RUN / "hand", "hand")
    w = np.loadtxt(RUN / "hand" / "wave.txt", skiprows=1)
    t = w[:, 0]
    half = vdd / 2

    def crossings(v):
        s = np.sign(v - half)
        s[s == 0] = 1                   # a sample exactly at 50 % counts as above it
        k = np.nonzero(s[:-1] * s[1:] < 0)[0]
        return t[k] + (half - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])

    clk = {k: crossings(w[:, 1 + 3 * k]) for k in range(len(probes))}
    dat = {k: crossings(w[:, 2 + 3 * k]) for k in range(len(probes))}
    q = {k: crossings(w[:, 3 + 3 * k]) for k in range(len(probes))}
    te = clk[0][-1]                                   # the measured edge's 50 % point
    assert dat[0][-1] == pytest.approx(te - 150e-12, abs=0.1e-12)
    assert dat[1][-1] == pytest.approx(clk[1][-1] + 60e-12, abs=0.1e-12)
    assert clk[2][-1] - clk[2][-2] == pytest.approx(120e-12, abs=0.1e-12)
    assert clk[3][-1] - clk[3][-2] == pytest.approx(400e-12, abs=0.1e-12)
    ref = q[4][-1] - clk[4][-1]
    print(f"reference CLK->Q: waveform {ref * 1e12:.3f} ps, .meas {meas['pd_4'] * 1e12:.3f} ps; "
          f"setup probe D at {(dat[0][-1] - te) * 1e12:+.2f} ps")
    assert abs(ref - meas["pd_4"]) < 0.05e-12


# ---- a clock-gated flop's CLK internal_power (indep/seqpower.py) ------------------------------

def clock_check(lib_path, cell, corner, net=None):
    """The CLK pin's D = Q and D != Q checks alone (seqpower.check_into) on a Liberty, the
    reference's decks shared (one deck text runs once per process)."""
    lib = libread.read(lib_path)
    res = seq.Result(lib=Path(lib_path), cell=cell, corner=corner)
    seqpower.check_into(res, seq.Check, lib, cell, CFG["corners"][corner] | {"name": corner},
                        CFG, net or netlist(cell), RUN / f"{cell}_{corner}",
                        CFG.get("model_lib", "cornerMOShv.lib"), seq.Contract.from_spec())
    return res


def _drop_group(text, when):
    """The Liberty text without the internal_power group whose `when` is `when`."""
    import re
    pat = re.compile(r"      internal_power \(\) \{\n        when : \"" + re.escape(when)
                     + r"\";\n(?:.*\n)*?      \}\n")
    out, n = pat.subn("", text, count=1)
    assert n == 1, when
    return out


def gated_damage(figs, recipe):
    """figs with the clock power damaged: the two `when`s' values swapped, or one group halved
    (a deliberate test damage of a copy)."""
    import copy
    f = copy.deepcopy(figs)
    for r in f["clock_power"].values():
        if recipe == "when_swapped":
            r["gated"], r["enabled"] = r["enabled"], r["gated"]
        elif recipe in ("gated_halved", "enabled_halved"):
            key = recipe.split("_")[0]
            r[key] = {k: v * 0.5 for k, v in r[key].items()}
        else:
            raise ValueError(recipe)
    return f


GATED_RECIPES = ("when_swapped", "gated_halved", "enabled_halved")


@pytest.fixture(scope="module")
def gated_refs():
    return pool({(c, k): (c, k) for c in GATED for k in CORNERS}, _gated_reference)


def _gated_reference(cell, corner, net=None):
    """A reference Liberty whose CLK power and output arc are the bench's own figures (the rest
    zeros: only the clock power is checked here) and its figures."""
    net = net or netlist(cell)
    empty = _write_ref(cell, corner, _zero(cell), RUN / "ref" / f"cpempty_{cell}_{corner}.lib")
    figs = _zero(cell)
    figs["clock_power"] = clock_power_figs(empty, cell, corner, net, RUN / f"{cell}_{corner}")
    return _write_ref(cell, corner, figs, RUN / "ref" / f"cpref_{cell}_{corner}.lib"), figs


def gated_cases(cell, corner, ref, figs, net=None):
    """Every planted case of the clock power on one reference: {name: (Result, expected)}; the
    expectation is derived from the good copy's simulated values and allowances."""
    good = clock_check(ref, cell, corner, net)
    out = {"reference": (good, "pass")}
    for recipe in GATED_RECIPES:
        p = RUN / "ref" / f"cp_{recipe}_{cell}_{corner}.lib"
        _write_ref(cell, corner, gated_damage(figs, recipe), p)
        out[recipe] = (clock_check(p, cell, corner, net), "predicted")
    for key, w in zip(("gated", "enabled"), _gated_whens(cell)):
        p = RUN / "ref" / f"cp_{key}_missing_{cell}_{corner}.lib"
        p.write_text(_drop_group(Path(ref).read_text(), w))
        out[f"{key}_missing"] = (clock_check(p, cell, corner, net), "structure")
    for frac in (0.9, -0.9, 1.1, -1.1):
        # every D = Q entry moved by frac of its allowance from the simulated value (the
        # reference holds the simulation); a D != Q entry (checked through the sum with the
        # output's arc) likewise by frac of the sum's allowance
        import copy
        f = copy.deepcopy(figs)
        for s, r in f["clock_power"].items():
            for key in ("gated", "enabled"):
                for k in ("rise_power", "fall_power"):
                    base = r[key][k] + (0.0 if key == "gated" else r["out"][k])
                    tol = CFG["energy_tolerance"]["internal_power"]
                    r[key][k] += frac * max(float(tol["rel"]) * abs(base), float(tol["floor"]))
        p = RUN / "ref" / f"cp_edge{frac:+.1f}_{cell}_{corner}.lib"
        _write_ref(cell, corner, f, p)
        out[f"edge{frac:+.1f}"] = (clock_check(p, cell, corner, net),
                                   "pass" if abs(frac) < 1 else "every")
    return out


def assert_gated_cases(cases):
    good = cases["reference"][0]
    print(good.summary())
    assert good.ok, good.summary()
    assert [c.kind for c in good.checks].count("clock_power") == 2 * 2 * 2   # groups x kinds x slews
    assert all(abs(c.sim_value - c.table_value) <= 1e-21 for c in good.checks), good.summary()
    for name, (r, expect) in cases.items():
        print(r.summary())
        if expect == "pass":
            assert r.ok, (name, r.summary())
        elif expect == "every":
            assert len(r.missed("clock_power")) == len(good.checks), (name, r.summary())
        elif expect == "structure":
            assert not r.ok and any("has no internal_power group when" in f
                                    for f in r.failures), (name, r.summary())
        else:
            # a damage: caught at every entry it moves past its allowance (predicted from the good
            # copy's simulated values), at no other; the others printed as NOT CAUGHT
            bad = {c.entry: c for c in r.checks}
            want = set()
            for c in good.checks:
                d = bad.get(c.entry)
                assert d is not None, (name, c.entry)
                if abs(d.table_value - c.sim_value) > d.allowed:
                    want.add(c.entry)
                else:
                    print(f"NOT CAUGHT ({name}): {c.entry}: table {d.table_value * 1e15:.3f} fJ, "
                          f"simulated {c.sim_value * 1e15:.3f} fJ, allowed {d.allowed * 1e15:.3f}")
            assert {c.entry for c in r.missed("clock_power")} == want, (name, r.summary())
            eq = _gated_whens(good.cell)[0]
            if name == "when_swapped":          # both groups' values under the other `when`
                assert want == {c.entry for c in good.checks}, (name, want)
            elif name == "gated_halved":        # every D = Q entry
                assert {c.entry for c in good.checks if f" when {eq} " in c.entry} <= want, \
                    (name, want)
            # enabled_halved: the D != Q entry is the difference of the two edge kinds'
            # captures (about 1 fJ); halved, it moves the capture's sum by about 0.5 fJ of
            # 1.5 % of 300 fJ: predicted and printed, not resolved (seqpower's docstring)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", GATED_ALL)
def test_clock_power_planted_cases(request, cell, corner):
    if cell not in GATED:
        unbuilt_listed(cell)
        return
    gated_refs = request.getfixturevalue("gated_refs")
    ref, figs = gated_refs[(cell, corner)]
    assert_gated_cases(gated_cases(cell, corner, ref, figs))


@pytest.mark.parametrize("garbled", [False, True])
@pytest.mark.parametrize("cell", GATED_ALL)
def test_opensta_reads_the_clock_gated_whens(cell, garbled, tmp_path):
    if cell not in GATED:
        unbuilt_listed(cell)
        return
    """OpenSTA reads the CLK pin's `when` D = Q / D != Q groups (the reference's form, zeros: no
    simulation) without an error or a warning, and report_power evaluates the cell; a copy whose
    D != Q `when` is cut short (a deliberate test damage) is reported."""
    import shutil
    sta = shutil.which("sta")
    assert sta, "OpenSTA (`sta`) is not on PATH"
    lib = _write_ref(cell, "typ", _zero(cell), tmp_path / "ref.lib")
    assert all(f'when : "{w}"' in lib.read_text() for w in _gated_whens(cell))
    if garbled:
        w = _gated_whens(cell)[1]
        lib.write_text(lib.read_text().replace(f'when : "{w}"', f'when : "{w[:-4]}"'))
    ins = [p for p, d in tech.cell(cell)["pins"].items() if d == "input"]
    out, _ = _out_pin(cell)
    (tmp_path / "top.v").write_text(
        f"module top ({', '.join(ins + [out])});\n  input {', '.join(ins)};\n  output {out};\n"
        f"  {cell} u0 ({', '.join(f'.{p}({p})' for p in ins + [out])});\nendmodule\n")
    (tmp_path / "p.tcl").write_text(
        f"read_liberty {lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        f"create_clock -name clk -period 10 [get_ports CLK]\nreport_power -instances "
        f"[get_cells u0]\n")
    p = toolslots.run([sta, "-no_init", "-no_splash", "-exit", str(tmp_path / "p.tcl")],
                      cwd=tmp_path, capture_output=True, text=True)
    txt = p.stdout + p.stderr
    if garbled:
        assert p.returncode != 0 or re.search(r"\b(Error|Warning)\b", txt), txt
        return
    assert p.returncode == 0, txt
    assert not re.search(r"\b(Error|Warning)\b", txt), txt
    assert re.search(r"^\s*\S+\s+\S+\s+\S+\s+\S+\s+u0$", txt, re.M), txt
