"""reports/<cell>.md (hvinv_1, hvnand2_1): regenerated from the committed Liberty each equals the
committed copy, and each figure agrees with an independent ngspice bench (shares no code with
lurdet/char): per input, an FO4 chain of extracted cells driven through that input (the other
inputs held where the output follows), the charge into the input; the supply current of every
input state.  The kit column is checked the same way on the kit's own netlist at 1.2 V.  Tolerances catch
a factor of two, a swapped edge and min for max, not model-to-table noise."""
import itertools
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import BUILD, REPO, need
from lurdet import report, tech
from lurdet.kit import kit
from lurdet.simgate.netlist import subckt_ports
from lurdet.verify import sim

RUN = BUILD / "run" / "test_report"
TOL = {"fo4_ps": 0.20, "fo4_rise_ps": 0.20, "fo4_fall_ps": 0.20, "cin_ff": 0.15, "leak_pw": 0.25}
# The kit column comes from IHP's own characterization of its cells; our bench on the kit's
# schematic netlist (no parasitics, our thresholds) differs from it by up to ~31% (input
# capacitance), so the kit column is held to 40%: still a factor of two out either way.
TOL_KIT = 0.40
CELLS = sorted(report.REPORTS)
POOL = ThreadPoolExecutor(1)


def within(rep, sim_value, tol):
    """The report's figure agrees with the simulation to a fraction `tol` of the simulation."""
    return abs(rep - sim_value) <= tol * abs(sim_value)

CORNER = tech.corners()["typ"]


def pins_of(cell):
    return [p for p, d in tech.cell(cell)["pins"].items() if d == "input"]


def side_value(cell, pin):
    """The value of the other inputs that lets Y follow `pin` inverted (every reported cell is
    inverting), found from cell.yaml's function by trying each constant."""
    fn = tech.cell(cell)["function"]["Y"]
    expr = fn.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    for v in (1, 0):
        env = {p: bool(v) for p in pins_of(cell)}
        if all(eval(expr, {}, {**env, pin: bool(x)}) == (not x) for x in (0, 1)):
            return v
    raise AssertionError(f"{cell}: no constant side input makes Y = !{pin}")


def keys(cell):
    """{(label, key)} of the report's rows for `cell`, key as 'fo4_ps.A'."""
    return {label: key for label, key, _ in report.rows(pins_of(cell))}


def reported(cell):
    """{key: (ours, kit)} read back from the committed report."""
    lab = keys(cell)
    out = {}
    for line in (REPO / "reports" / f"{cell}.md").read_text().splitlines():
        c = [x.strip() for x in line.strip("|").split("|")]
        if len(c) == 4 and c[0] in lab:
            out[lab[c[0]]] = (float(c[1]), float(c[2]))
    assert set(out) == set(lab.values()), f"{cell}: report rows missing"
    return out


def _ports(netlist, name):
    return subckt_ports(Path(netlist).read_text(), name)


def bench(netlist, sub, lib, corner, vdd, temp, tag, cell):
    """Per input X of `sub` (pins as `cell`'s): FO4 delays from X (ps) and X's capacitance (fF);
    and the mean leakage over every input state (pW)."""
    ports = _ports(netlist, sub)
    pins = pins_of(cell)
    h = vdd / 2
    res = {}

    def inst(name, conn):
        return f"X{name} {' '.join(conn[p] for p in ports)} {sub}"

    for x in pins:
        side = "VDD" if side_value(cell, x) else "0"
        P = lambda n, a, y: inst(n, {**{p: side for p in pins}, x: a, "Y": y, "VDD": "VDD",
                                     "VSS": "0"})
        lines = [f"* independent FO4 bench: {sub} from {x}", f".lib {lib} {corner}",
                 f".include {Path(netlist).resolve()}", f".temp {temp}", f"VDD VDD 0 {vdd}",
                 f"Vin in 0 PWL(0 0 2n 0 2.4n {vdd} 12n {vdd} 12.4n 0)",
                 P("s1", "in", "n1"), P("s2", "n1", "n2"),
                 *[P(f"l2{i}", "n2", f"m{i}") for i in range(3)],
                 "Vq n2 n2q 0", P("dut", "n2q", "out"),
                 *[P(f"l{i}", "out", f"o{i}") for i in range(4)],
                 *[P(f"ll{i}{j}", f"o{i}", f"p{i}{j}") for i in range(4) for j in range(4)],
                 ".tran 2p 14n",
                 f".meas tran tf trig v(n2) val={h} rise=1 targ v(out) val={h} fall=1",
                 f".meas tran tr trig v(n2) val={h} fall=1 targ v(out) val={h} rise=1",
                 ".meas tran qr integ i(Vq) from=2n to=8n",
                 ".end", ""]
        m = sim("\n".join(lines), RUN / tag / x, "fo4").measures
        res.update({f"fo4_rise_ps.{x}": m["tr"] * 1e12, f"fo4_fall_ps.{x}": m["tf"] * 1e12,
                    f"fo4_ps.{x}": (m["tr"] + m["tf"]) / 2 * 1e12,
                    f"cin_ff.{x}": abs(m["qr"]) / vdd * 1e15})
    # leakage: one instance per input state, each on its own supply
    states = list(itertools.product((0, 1), repeat=len(pins)))
    lines = [f"* independent leakage bench: {sub}", f".lib {lib} {corner}",
             f".include {Path(netlist).resolve()}", f".temp {temp}", f"VH VH 0 {vdd}"]
    for k, st in enumerate(states):
        conn = {p: ("VH" if v else "0") for p, v in zip(pins, st)}
        lines += [f"VL{k} VL{k} 0 {vdd}", inst(f"k{k}", {**conn, "Y": f"y{k}", "VDD": f"VL{k}",
                                                          "VSS": "0"})]
    lines += [".tran 10p 20n", *[f".meas tran il{k} avg i(VL{k}) from=15n to=20n"
                                for k in range(len(states))], ".end", ""]
    m = sim("\n".join(lines), RUN / tag / "leak", "leak").measures
    res["leak_pw"] = -sum(m[f"il{k}"] for k in range(len(states))) / len(states) * vdd * 1e12
    return res


@pytest.fixture(scope="module", params=CELLS)
def sims(request):
    cell = request.param
    need(BUILD / "pex" / f"{cell}.spice")
    c = CORNER
    # ours in a second thread while the kit's runs: two ngspice processes at most
    ours = POOL.submit(bench, BUILD / "pex" / f"{cell}.spice", cell, "cornerMOShv.lib",
                       c["models"], c["vdd"], c["temp"], f"{cell}/ours", cell)
    kspice = kit().ref / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    theirs = bench(kspice, report.REPORTS[cell], "cornerMOSlv.lib", "mos_tt", 1.2, 25,
                   f"{cell}/kit", cell)
    return cell, ours.result(), theirs


def test_report_regenerates_from_committed_liberty(tmp_path):
    need(*(BUILD / "gds" / f"{c}.gds" for c in CELLS))
    r = subprocess.run(["python3", "-m", "lurdet.report", str(tmp_path)], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    for c in CELLS:
        assert (tmp_path / f"{c}.md").read_text() == (REPO / "reports" / f"{c}.md").read_text(), c


@pytest.mark.parametrize("cell", CELLS)
def test_area_is_the_cell_boundary(cell):
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(need(BUILD / "gds" / f"{cell}.gds")[0]))
    b = lay.top_cell().bbox_per_layer(lay.layer(189, 0))
    assert reported(cell)["area_um2"][0] == pytest.approx(b.width() * b.height() * lay.dbu ** 2,
                                                          abs=1e-3)


def _checked(cell):
    """(key, tolerance key) of every simulated figure of the cell's report."""
    return [(k, k.split(".")[0]) for k in keys(cell).values() if k.split(".")[0] in TOL]


def test_our_figures_match_independent_sim(sims):
    cell, ours, _ = sims
    rep = reported(cell)
    bad = [f"{k}: report {rep[k][0]}, simulation {ours[k]}" for k, t in _checked(cell)
           if not within(rep[k][0], ours[k], TOL[t])]
    assert not bad, f"{cell}: {bad}"


def test_kit_figures_match_independent_sim(sims):
    cell, _, theirs = sims
    rep = reported(cell)
    bad = [f"{k}: report {rep[k][1]}, simulation {theirs[k]}" for k, t in _checked(cell)
           if not within(rep[k][1], theirs[k], TOL_KIT)]
    assert not bad, f"{cell}: {bad}"


def test_every_reported_figure_is_simulated(sims):
    # all rows but area and slew are compared with the bench
    cell, ours, _ = sims
    assert {k for k, _ in _checked(cell)} == set(ours), cell


def test_rise_fall_not_swapped(sims):
    # the hv pMOS is the weaker device: our rising edge is the slower one, in report and bench
    cell, ours, _ = sims
    rep = reported(cell)
    for x in pins_of(cell):
        r, f = f"fo4_rise_ps.{x}", f"fo4_fall_ps.{x}"
        assert (rep[r][0] > rep[f][0]) == (ours[r] > ours[f]), (cell, x)


@pytest.mark.parametrize("tol", sorted(set(TOL.values())) + [TOL_KIT])
def test_tolerance_edges(tol):
    # just past the bound on each side fails, just inside passes
    s = 183.5
    assert not within(s * (1 + tol + 0.01), s, tol)
    assert not within(s * (1 - tol - 0.01), s, tol)
    assert within(s * (1 + tol - 0.01), s, tol)
    assert within(s * (1 - tol + 0.01), s, tol)


def test_tolerances_catch_a_factor_of_two():
    for t in list(TOL.values()) + [TOL_KIT]:
        assert abs(2 - 1) > t and abs(0.5 - 1) > t
