"""reports/detff.md: regenerated it equals the committed copy, and its figures agree with an
independent ngspice bench written here (no code shared with lurdet.char or the report's own
energy deck): CLK->Q per edge and output sense at the report's point (10 fF, the spec's
transition), and the energy per clock cycle with D toggling and with D steady, for the port,
the rival (extractions) and the kit's flop (its netlist, 1.2 V).  Tolerances catch a factor of
two, a swapped edge (where the two edges differ by more than the tolerance; the test says where
they do not) or sense, and min for max."""
import json
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, REPO, need
from lurdet import detff_report as rep, tech
from lurdet.kit import kit
from lurdet.simgate.netlist import subckt_ports
from lurdet.verify import sim

RUN = BUILD / "run" / "test_detff_report"
TOL = {"clkq": 0.10, "energy": 0.10}
TOL_KIT = 0.40          # the kit column's timing is IHP's characterization; ours is our bench
CELLS = rep.columns()     # the port, the rival, the production flop (once in tech/cells.txt), the kit


def within(a, b, tol):
    return abs(a - b) <= tol * abs(b)


def reported():
    """{cell: {row label: [values]}} read back from the committed report's main table."""
    text = (REPO / "reports" / "detff.md").read_text().splitlines()
    head = [i for i, ln in enumerate(text) if ln.startswith("| figure |")][0]
    out = {c: {} for c in CELLS}
    for ln in text[head + 2:]:
        if not ln.startswith("|"):
            break
        c = [x.strip() for x in ln.strip("|").split("|")]
        for cell, v in zip(CELLS, c[1:]):
            # '> x': held to the end of a measurement of x
            # 'a / n/a': a pair of which the kit's flop has one (no falling edge)
            out[cell][c[0]] = None if v == "n/a" else [
                None if x.strip() == "n/a" else float(x.replace(">", ""))
                for x in v.split(" / ")]
    return out


def setup_of(cell):
    if cell == rep.KIT:
        return kit().ref / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice", \
            "cornerMOSlv.lib", "mos_tt", 1.2, 25, "Q"
    c = tech.corners()["typ"]
    pin = [p for p, d in tech.cell(cell)["pins"].items() if d == "output"][0]
    return BUILD / "pex" / f"{cell}.spice", "cornerMOShv.lib", c["models"], c["vdd"], c["temp"], pin


def bench(cell):
    """CLK->Q (ps) after each edge for both data values, and energy per cycle (fJ)."""
    net, lib, models, vdd, temp, out = setup_of(cell)
    need(net)
    ports = subckt_ports(Path(net).read_text(), cell)
    # our reset flop: RESET_B on its own source (the clear at the end); the kit's held high
    reset = "RESET_B" in ports and cell != rep.KIT
    conn = {"CLK": "c", "D": "d", "VDD": "v", "VSS": "0", "VNW": "v", "VPW": "0",
            "RESET_B": "r" if reset else "v", "Q": "q", "Q_N": "qn"}
    x = f"X1 {' '.join(conn.get(p, p) for p in ports)} {cell}"
    ramp = float(tech.spec()["clock"]["input_transition_ns"]) / 0.6
    h = vdd / 2
    o = conn[out]
    # CLK starts high and falls at 10 ns with D low (a known state), then edges at 20, 40, ...,
    # 120 ns (rise, fall, ...); D before each: 1, 0, 1, 1, 0, 1, so the output senses are
    # rising edge: up (e0), down (e4); falling edge: down (e1), up (e5) (for Q; Q_N inverted)
    dseq = [1, 0, 1, 1, 0, 1]
    pts = ["0 0"]
    lvl = 0
    for k, b in enumerate(dseq):
        if b != lvl:
            t = 12 + 20 * k
            pts += [f"{t}n {lvl * vdd}", f"{t + ramp}n {b * vdd}"]
            lvl = b
    clk = [f"0 {vdd}", f"10n {vdd}", f"{10 + ramp}n 0"]
    for k in range(len(dseq)):
        a, b = (0, vdd) if k % 2 == 0 else (vdd, 0)
        clk += [f"{20 + 20 * k}n {a}", f"{20 + 20 * k + ramp}n {b}"]
    lines = [f"* independent DETFF bench: {cell}", f".lib {lib} {models}",
             f".include {Path(net).resolve()}", f".temp {temp}", f"Vv v 0 {vdd}",
             f"Vc c 0 PWL({' '.join(clk)})",
             f"Vd d 0 PWL({' '.join(pts)})", x, f"Cl {o} 0 {rep.LOAD_PF}p",
             ".tran 2p 140n"]
    if reset:
        # the clear: Q holds 1 after edge 5 (D = 1, CLK low); RESET_B falls at 130 ns
        lines.append(f"Vr r 0 PWL(0 {vdd} 130n {vdd} {130 + ramp}n 0)")
        lines.append(f".meas tran tclear when v({o})={h} fall=1 from=129n to=140n")
    # (edge index, edge, sense of D's new value): the output crosses h once after the edge
    picks = [(0, "rising", "up"), (4, "rising", "down"), (1, "falling", "down"),
             (5, "falling", "up")]
    if cell == rep.KIT:
        picks = picks[:2]
    meas = {}
    for k, edge, sense in picks:
        tc = 20 + 20 * k + ramp / 2
        lines.append(f".meas tran t{k} when v({o})={h} cross=1 from={tc - 1}n to={tc + 15}n")
        meas[k] = (edge, sense, tc)
    lines.append(".end")
    m = sim("\n".join(lines + [""]), RUN / cell / "clkq", "clkq").measures
    res = {}
    for k, (edge, sense, tc) in meas.items():
        res[(edge, sense)] = (m[f"t{k}"] - tc * 1e-9) * 1e12
    if reset:
        res["clear"] = (m["tclear"] - (130 + ramp / 2) * 1e-9) * 1e12
    # energy: period 20 ns (50 MHz), D changes at 1/4 and 3/4 of the period (both edges) or
    # once a cycle (the kit's flop), over cycles 2..4 measured as the mean current
    T = 1 / rep.CLOCK_HZ
    both = cell != rep.KIT
    # D steady: D moves once in the first cycle to the level it then keeps; mean of 0 and 1
    for tog, hold in ((True, None), (False, 0), (False, 1)):
        dpts = ["0 0"]
        if tog:
            lvl, t = 0, T / 4
            while t < 5 * T:
                dpts += [f"{t:.5e} {lvl * vdd}", f"{t + ramp * 1e-9:.5e} {(1 - lvl) * vdd}"]
                lvl, t = 1 - lvl, t + (T / 2 if both else T)
        else:
            dpts = [f"0 {(1 - hold) * vdd}", f"{0.3 * T:.5e} {(1 - hold) * vdd}",
                    f"{0.3 * T + ramp * 1e-9:.5e} {hold * vdd}"]
        ls = [f"* independent DETFF energy: {cell}", f".lib {lib} {models}",
              f".include {Path(net).resolve()}", f".temp {temp}", f"Vv v 0 {vdd}",
              f"Vc c 0 PULSE({vdd} 0 0 {ramp}n {ramp}n {T / 2 * 1e9 - ramp}n {T * 1e9}n)",
              f"Vd d 0 PWL({' '.join(dpts)})", x, f"Cl {o} 0 {rep.LOAD_PF}p",
              *([f"Vr r 0 {vdd}"] if reset else []),        # the reset released throughout
              f".tran 5p {5 * T:.5e}",
              f".meas tran iavg avg i(Vv) from={2 * T:.5e} to={5 * T:.5e}", ".end", ""]
        mm = sim("\n".join(ls), RUN / cell / f"energy_{tog}_{hold}", "energy").measures
        e = -mm["iavg"] * vdd * T * 1e15
        if tog:
            res["toggle"] = e
        else:
            res["steady"] = res.get("steady", 0) + e / 2
    return res


@pytest.fixture(scope="module", params=CELLS)
def sims(request):
    return request.param, bench(request.param)


def test_report_regenerates(tmp_path):
    need(*(BUILD / "pex" / f"{c}.spice" for c in rep.ours()))
    r = subprocess.run(["python3", "-m", "lurdet.detff_report", str(tmp_path)], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "detff.md").read_text() == (REPO / "reports" / "detff.md").read_text()


def test_clk_to_q_matches_independent_sim(sims):
    cell, s = sims
    got = reported()[cell]
    tol = TOL_KIT if cell == rep.KIT else TOL["clkq"]
    bad = []
    for edge in ("rising", "falling"):
        row = got.get(f"CLK->Q, {edge} edge, Q rise / fall (ps)")
        if cell == rep.KIT and edge == "falling":
            assert row is None, "the kit's flop has no falling-edge arc"
            continue
        # D going up makes Q rise and Q_N fall
        inv = setup_of(cell)[5] == "Q_N"
        sim_rise = s[(edge, "down" if inv else "up")]
        sim_fall = s[(edge, "up" if inv else "down")]
        for r, v in zip(row, (sim_rise, sim_fall)):
            if not within(r, v, tol):
                bad.append(f"{edge}: report {r:.1f} ps, simulation {v:.1f} ps")
    assert not bad, f"{cell}: {bad}"


def test_clear_matches_independent_sim(sims):
    """The reset flop's clear delay (RESET_B falls -> Q falls, CLK low): report against the
    bench; the flops without reset and the kit's column (IHP's Liberty) are not ours to bench."""
    cell, s = sims
    row = reported()[cell].get("clear, RESET_B falls -> Q falls (ps)")
    if "clear" not in s:
        assert cell == rep.KIT or row is None, (cell, row)
        return
    assert row is not None and within(row[0], s["clear"], TOL["clkq"]), (cell, row, s["clear"])


def test_energy_matches_independent_sim(sims):
    cell, s = sims
    got = reported()[cell]
    tol = TOL["energy"]
    for key, label in (("toggle", "energy per cycle at 50 MHz, D toggling (fJ)"),
                       ("steady", "energy per cycle at 50 MHz, D steady (fJ)")):
        assert within(got[label][0], s[key], tol), (cell, key, got[label][0], s[key])


def test_edges_distinguishable_or_said(sims, capsys):
    """A swapped edge is caught where the edges differ by more than the tolerance; where they do
    not, say so (the test cannot tell a swap there)."""
    cell, s = sims
    if cell == rep.KIT:
        return
    r = (s[("rising", "up")] + s[("rising", "down")]) / 2
    f = (s[("falling", "up")] + s[("falling", "down")]) / 2
    if within(r, f, TOL["clkq"]):
        print(f"{cell}: rising and falling edge CLK->Q within {TOL['clkq']:.0%} "
              f"({r:.0f} / {f:.0f} ps): a swap of the two could not be told apart")


@pytest.mark.parametrize("tol", sorted(set(TOL.values())) + [TOL_KIT])
def test_tolerance_edges(tol):
    s = 731.0
    assert not within(s * (1 + tol + 0.01), s, tol) and not within(s * (1 - tol - 0.01), s, tol)
    assert within(s * (1 + tol - 0.01), s, tol) and within(s * (1 - tol + 0.01), s, tol)


def retention_bench(cell, t_end):
    """Independent retention bench at slow: four instances (CLK stopped low / high, 0 / 1
    stored), the state written by one CLK edge with D settled, then D turned to the other value;
    returns [(clk level, stored, first time the output leaves its level's half, or None)]."""
    c = tech.corners()["slow"]
    net = BUILD / "pex" / f"{cell}.spice"
    need(net)
    ports = subckt_ports(Path(net).read_text(), cell)
    out = [p for p, d in tech.cell(cell)["pins"].items() if d == "output"][0]
    inv = out == "Q_N"
    vdd = float(c["vdd"])
    lines = [f"* independent retention bench: {cell}", f".lib cornerMOShv.lib {c['models']}",
             f".include {Path(net).resolve()}", f".temp {c['temp']}", f"Vv v 0 {vdd}"]
    cases = [(lvl, s) for lvl in (0, 1) for s in (0, 1)]
    for k, (lvl, s) in enumerate(cases):
        conn = {"CLK": f"c{k}", "D": f"d{k}", "VDD": "v", "VSS": "0", "Q": f"q{k}", "Q_N": f"q{k}",
                "RESET_B": "v"}
        c0 = (1 - lvl) * vdd
        lines += [f"X{k} {' '.join(conn[p] for p in ports)} {cell}",
                  f"Vc{k} c{k} 0 PWL(0 {c0} 5n {c0} 5.3n {lvl * vdd})",
                  f"Vd{k} d{k} 0 PWL(0 {s * vdd} 10n {s * vdd} 10.3n {(1 - s) * vdd})",
                  f"Cl{k} q{k} 0 {rep.LOAD_PF}p"]
    lines.append(f".tran {t_end / 4000:.4e} {t_end:.4e} 0 {t_end / 4000:.4e}")
    for k, (lvl, s) in enumerate(cases):
        high = bool(s) != inv                        # the output's level while it holds
        lines.append(f".meas tran t{k} when v(q{k})={vdd / 2} {'fall' if high else 'rise'}=1 "
                     f"from=20n")
    lines += [".option rshunt=1e15 method=gear", ".end", ""]
    m = sim("\n".join(lines), RUN / cell / "retention", "retention", failed_meas_ok=True).measures
    return [(lvl, s, m.get(f"t{k}")) for k, (lvl, s) in enumerate(cases)]


@pytest.mark.parametrize("cell", rep.ours())
def test_retention_matches_independent_sim(cell):
    """The report's retention at slow: a finite figure r is the least time any stop loses the
    output (the bench finds it within 25 %); '> b' means every stop holds to b."""
    row = reported()[cell]["retention at slow, CLK stopped high or low (us)"][0] * 1e-6
    text = (REPO / "reports" / "detff.md").read_text()
    lost = [t for _, _, t in retention_bench(cell, 1.25 * row)]
    first = min((t for t in lost if t is not None), default=None)
    line = [ln for ln in text.splitlines() if ln.startswith("| retention at slow")][0]
    value = [x.strip() for x in line.strip("|").split("|")][1 + CELLS.index(cell)]
    if value.startswith(">"):
        assert first is None or first > row, (cell, first, row)
    else:
        assert first is not None and within(first, row, 0.25), (cell, first, row)
