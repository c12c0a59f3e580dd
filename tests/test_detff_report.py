"""reports/detff.md: regenerated it equals the committed copy, and its figures agree with an
independent ngspice bench written here (no code shared with lurdet.char or the report's own
energy deck): CLK->Q per edge and output sense at the report's point (10 fF, the spec's
transition), and the energy per clock cycle with D toggling and with D steady, for the port,
the rival (extractions) and the kit's flop (its netlist, 1.2 V).  Tolerances catch a factor of
two, a swapped edge (where the two edges differ by more than the tolerance; the test says where
they do not) or sense, and min for max.  Also: the energy at the partial data activities
(tech/spec.yaml detff_energy) on a bench of its own (one run a cell, an instance per activity),
the clock driver's energy on CLK against the Liberty read here, and for a clock-gated flop
(cell.yaml clock_gated) the D steady energy per internal-clock level (one run) and the CLK pin
capacitance gated and enabled (one run), and the aims' met / not met."""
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
TOL = {"clkq": 0.10, "energy": 0.10, "cap": 0.05}
# cap: two simulations of the same charge on the same netlist and ramp; 5 % tells the gated
# from the enabled edge at each internal-clock level (8-12 % apart on the schematic)
TOL_KIT = 0.40          # the kit column's timing is IHP's characterization; ours is our bench
CELLS = rep.columns()     # the port, the rival, the production flop (once in tech/cells.txt), the kit


def within(a, b, tol):
    return abs(a - b) <= tol * abs(b)


def gated(cell):
    return cell != rep.KIT and "clock_gated" in tech.cell(cell)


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
              f".meas tran iavg avg i(Vv) from={2 * T:.5e} to={5 * T:.5e}",
              # the internal clock T/8 after a falling CLK edge (CLK low)
              *([f".meas tran cl find v(x1.c) at={4 * T + T / 8:.5e}"] if gated(cell) else []),
              ".end", ""]
        mm = sim("\n".join(ls), RUN / cell / f"energy_{tog}_{hold}", "energy").measures
        e = -mm["iavg"] * vdd * T * 1e15
        if tog:
            res["toggle"] = e
            if gated(cell):
                res["toggle_c"] = int(mm["cl"] > vdd / 2)
        else:
            res["steady"] = res.get("steady", 0) + e / 2
            if gated(cell):         # the internal clock's level the run held
                res.setdefault("steady_dc", {})[(hold, int(mm["cl"] > vdd / 2))] = e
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
    """D toggling and D steady.  A clock-gated flop's D steady energy depends on its internal
    clock's level, which a run reaches from its operating point: there each run of this bench
    is held to the report's figure for the same D and C (test_gated_levels holds every level
    and the table's figures to their runs)."""
    cell, s = sims
    got = reported()[cell]
    tol = TOL["energy"]
    tog = "energy per cycle at 50 MHz, D toggling (fJ)"
    st = "energy per cycle at 50 MHz, D steady (fJ)"
    if not gated(cell):
        assert within(got[tog][0], s["toggle"], tol), (cell, got[tog][0], s["toggle"])
        assert within(got[st][0], s["steady"], tol), (cell, got[st][0], s["steady"])
        return
    rows = gated_level_rows(cell)
    assert within(rows[("toggling", s["toggle_c"])][0], s["toggle"], tol), (cell, rows, s)
    for (d, c), e in s["steady_dc"].items():
        assert within(rows[(d, c)][0], e, tol), (cell, d, c, rows[(d, c)], e)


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


# ---- data activity, the clock driver's energy, the clock-gated flop --------------------------

def table_after(marker, start=None):
    """The rows (lists of cells) of the first table after the first line starting with
    `marker` (after the line starting with `start`, when given)."""
    text = (REPO / "reports" / "detff.md").read_text().splitlines()
    i = 0
    if start is not None:
        i = [k for k, ln in enumerate(text) if ln.startswith(start)][0]
    i = [k for k in range(i, len(text)) if text[k].startswith(marker)][0]
    while not text[i].startswith("|"):
        i += 1
    rows = []
    for ln in text[i + 2:]:
        if not ln.startswith("|"):
            break
        rows.append([x.strip() for x in ln.strip("|").split("|")])
    return rows


def activity_table(with_clk):
    """{activity: {cell: fJ}} of the report's energy-against-activity tables."""
    marker = "With the clock driver's energy" if with_clk else "Energy per cycle from VDD"
    return {float(r[0]): {c: float(v) for c, v in zip(CELLS, r[2:])}
            for r in table_after(marker)}


def gated_level_rows(cell):
    """{(D held 0 / 1 or "toggling", C with CLK low): (fJ, run)} of the clock-gated flop's
    table of internal-clock levels."""
    rows = table_after("| D | C (CLK low) |", start=f"## {cell}: the clock-gated flop")
    out = {}
    for r in rows:
        d = "toggling" if r[0] == "toggling" else int(r[0].split()[0])
        assert (d, int(r[1])) not in out, r
        out[(d, int(r[1]))] = (float(r[2]), r[3])
    return out


def activity_bench(cell):
    """Energy per cycle at each partial activity of tech/spec.yaml detff_energy: one run, an
    instance per activity on its own VDD source.  CLK starts high and falls at 0 (edges every
    half period, the ramp's middle at k T/2 + ramp/2), D 0 from the start; after `settle`
    capturing edges the window holds the next 20 (a DETFF: both edges, the odd ones rising;
    the kit's flop: rising edges), D changing a quarter period before each edge listed; the
    window runs from 3/8 period before its first edge to 3/8 period before the edge after
    its last (the last edge's response in, the first one's D change in).  {activity: fJ}."""
    net, lib, models, vdd, temp, out = setup_of(cell)
    need(net)
    ports = subckt_ports(Path(net).read_text(), cell)
    sp = tech.spec()["detff_energy"]
    n = int(sp["activity_edges"])
    pats = {float(a): [int(x) for x in v] for a, v in sp["activity_changes"].items()}
    T = 1 / rep.CLOCK_HZ
    ramp = float(tech.spec()["clock"]["input_transition_ns"]) * 1e-9 / 0.6
    both = cell != rep.KIT
    step = T / 2 if both else T
    settle = 4 if both else 2

    def edge(i):               # capturing edge i >= 1, the ramp's middle
        return (i * T / 2 if both else (i - 0.5) * T) + ramp / 2

    t_from = edge(settle + 1) - 3 * T / 8
    t_to = t_from + n * step
    cycles = n // 2 if both else n
    ls = [f"* independent activity bench: {cell}", f".lib {lib} {models}",
          f".include {Path(net).resolve()}", f".temp {temp}",
          f"Vc c 0 PULSE({vdd} 0 0 {ramp:.5e} {ramp:.5e} {T / 2 - ramp:.5e} {T:.5e})"]
    acts = sorted(pats)
    for k, a in enumerate(acts):
        conn = {"CLK": "c", "D": f"d{k}", "VDD": f"v{k}", "VSS": "0", "VNW": f"v{k}",
                "VPW": "0", "RESET_B": f"v{k}", "Q": f"q{k}", "Q_N": f"qn{k}"}
        pts, lvl = ["0 0"], 0
        for j in pats[a]:
            t = edge(settle + j) - T / 4
            pts += [f"{t:.5e} {lvl * vdd}", f"{t + ramp:.5e} {(1 - lvl) * vdd}"]
            lvl = 1 - lvl
        ls += [f"X{k} {' '.join(conn[p] for p in ports)} {cell}", f"Vv{k} v{k} 0 {vdd}",
               f"Vd{k} d{k} 0 PWL({' '.join(pts)})", f"Cl{k} {conn[out]} 0 {rep.LOAD_PF}p",
               f".meas tran q{k} integ i(Vv{k}) from={t_from:.5e} to={t_to:.5e}"]
    ls += [f".tran 5p {t_to + T / 8:.5e}", ".end", ""]
    m = sim("\n".join(ls), RUN / cell / "activity", "activity").measures
    return {a: -m[f"q{k}"] * vdd / cycles * 1e15 for k, a in enumerate(acts)}


@pytest.mark.parametrize("cell", CELLS)
def test_activity_energy_matches_independent_sim(cell):
    got = activity_table(False)
    s = activity_bench(cell)
    bad = [(a, got[a][cell], v) for a, v in s.items() if not within(got[a][cell], v, TOL["energy"])]
    assert not bad, f"{cell}: (activity, report, simulation) {bad}"
    # activity 0 and 1 are the main table's D steady and D toggling figures
    main = reported()[cell]
    assert got[0.0][cell] == main["energy per cycle at 50 MHz, D steady (fJ)"][0]
    assert got[1.0][cell] == main["energy per cycle at 50 MHz, D toggling (fJ)"][0]
    assert set(got) == {0.0, 1.0} | set(s), sorted(got)


def liberty_clk_rise_cap_ff(cell):
    """The CLK pin's rise_capacitance (fF) read from the Liberty text here."""
    import re
    if cell == rep.KIT:
        path, unit = kit().stdcell_lib_typ, None
    else:
        path = REPO / "lib" / f"lurdet_hv_{tech.corners()['typ']['name']}.lib"
    text = Path(path).read_text()
    u = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
    unit = float(u.group(1)) * {"ff": 1.0, "pf": 1e3}[u.group(2).lower()]
    i = re.search(r"cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)", text).end()
    j = re.search(r"pin\s*\(\s*\"?CLK\"?\s*\)", text[i:]).end() + i
    v = re.search(r"\brise_capacitance\s*:\s*([-+\d.eE]+)", text[j:])
    return float(v.group(1)) * unit


@pytest.mark.parametrize("cell", CELLS)
def test_clock_driver_energy(cell):
    """The CLK pin's rise capacitance against the Liberty, its energy = C x VDD^2 per cycle,
    and the with-CLK table = the VDD table + that energy."""
    vdd = 1.2 if cell == rep.KIT else float(tech.corners()["typ"]["vdd"])
    c = liberty_clk_rise_cap_ff(cell)
    row = reported()[cell]
    assert abs(row["CLK pin, rise capacitance (fF)"][0] - c) <= 0.006, (cell, c)
    e = row["clock driver's energy on CLK per cycle, rise capacitance x VDD^2 (fJ)"][0]
    assert abs(e - c * vdd ** 2) <= 0.051 + 0.005 * vdd ** 2, (cell, e, c * vdd ** 2)
    plain, withclk = activity_table(False), activity_table(True)
    for a in plain:
        assert abs(withclk[a][cell] - plain[a][cell] - e) <= 0.151, (cell, a)


def gated_cells():
    return [c for c in rep.ours() if gated(c)]


def test_gated_sections_are_the_gated_cells():
    """A clock-gated flop's section is there for each such cell and for no other (with none in
    tech/cells.txt the gated tests below check that there is none)."""
    text = (REPO / "reports" / "detff.md").read_text()
    import re
    found = re.findall(r"^## (\S+): the clock-gated flop$", text, re.M)
    assert found == gated_cells(), (found, gated_cells())


def levels_bench(cell):
    """The gated flop at both internal-clock levels, D held and D toggling: six instances on
    their own VDD and RESET_B sources, CLK starting high (falls at 0, edges every half period).
    D is 1 before the first edges (0 and T/2: Q 1); in one of each pair RESET_B is low from
    T/2 + 3 ns to + 4 ns (Q 0, C kept, so C xor Q, which every edge keeps, differs between the
    pair); D moves to its level (held) or to 0 (toggling, then before every edge) a quarter
    period before T; the window: 4 cycles from 3/8 period before the edge at 2.5 T; C read at
    its start and end, T/8 after a falling CLK edge.  {(D held 0 / 1 or "toggling", C): fJ}."""
    net, lib, models, vdd, temp, out = setup_of(cell)
    need(net)
    ports = subckt_ports(Path(net).read_text(), cell)
    T = 1 / rep.CLOCK_HZ
    ramp = float(tech.spec()["clock"]["input_transition_ns"]) * 1e-9 / 0.6
    t_from, t_to = 2.5 * T - 3 * T / 8 + ramp / 2, 6.5 * T - 3 * T / 8 + ramp / 2
    ls = [f"* independent levels bench: {cell}", f".lib {lib} {models}",
          f".include {Path(net).resolve()}", f".temp {temp}",
          f"Vc c 0 PULSE({vdd} 0 0 {ramp:.5e} {ramp:.5e} {T / 2 - ramp:.5e} {T:.5e})"]
    inst = [(d, r) for d in (0, 1, "toggling") for r in (False, True)]
    for k, (d, r) in enumerate(inst):
        conn = {"CLK": "c", "D": f"d{k}", "VDD": f"v{k}", "VSS": "0", "VNW": f"v{k}",
                "VPW": "0", "RESET_B": f"r{k}", "Q": f"q{k}", "Q_N": f"qn{k}"}
        td = T - T / 4
        lvl = 0 if d == "toggling" else d
        pts = [f"0 {vdd}", f"{td:.5e} {vdd}", f"{td + ramp:.5e} {lvl * vdd}"]
        t = td + T / 2
        while d == "toggling" and t < t_to:
            pts += [f"{t:.5e} {lvl * vdd}", f"{t + ramp:.5e} {(1 - lvl) * vdd}"]
            lvl, t = 1 - lvl, t + T / 2
        t1 = T / 2 + 3e-9
        rp = (f"PWL(0 {vdd} {t1:.5e} {vdd} {t1 + ramp:.5e} 0 {t1 + 1e-9:.5e} 0 "
              f"{t1 + 1e-9 + ramp:.5e} {vdd})" if r else f"{vdd}")
        ls += [f"X{k} {' '.join(conn[p] for p in ports)} {cell}", f"Vv{k} v{k} 0 {vdd}",
               f"Vd{k} d{k} 0 PWL({' '.join(pts)})", f"Vr{k} r{k} 0 {rp}",
               f"Cl{k} {conn[out]} 0 {rep.LOAD_PF}p",
               f".meas tran e{k} integ i(Vv{k}) from={t_from:.5e} to={t_to:.5e}",
               f".meas tran ca{k} find v(x{k}.c) at={t_from:.5e}",
               f".meas tran cb{k} find v(x{k}.c) at={t_to:.5e}"]
    ls += [f".tran 5p {t_to + T / 8:.5e}", ".end", ""]
    m = sim("\n".join(ls), RUN / cell / "levels", "levels").measures
    res = {}
    for k, (d, r) in enumerate(inst):
        ca, cb = int(m[f"ca{k}"] > vdd / 2), int(m[f"cb{k}"] > vdd / 2)
        assert ca == cb, (cell, d, r, "C with CLK low moved")
        res[(d, ca)] = -m[f"e{k}"] * vdd / 4 * 1e15
    assert len(res) == 6, (cell, sorted(res, key=str), "both C levels not reached for each D")
    return res


def test_gated_levels():
    """Each (D, C) figure against the bench; the spreads' least and greatest; the D steady
    figure = the mean of the two runs marked as its own, the D toggling figure its run."""
    import re
    for cell in gated_cells():
        rows = gated_level_rows(cell)
        s = levels_bench(cell)
        assert set(rows) == set(s), (cell, sorted(rows, key=str), sorted(s, key=str))
        bad = [(k, rows[k][0], v) for k, v in s.items() if not within(rows[k][0], v, TOL["energy"])]
        assert not bad, f"{cell}: (D, C), report, simulation: {bad}"
        text = (REPO / "reports" / "detff.md").read_text()
        for kind, keys in (("D steady", [k for k in s if k[0] != "toggling"]),
                           ("D toggling", [k for k in s if k[0] == "toggling"])):
            m = re.search(kind + r" ([\d.]+)-([\d.]+) fJ", text)
            assert within(float(m.group(1)), min(s[k] for k in keys), TOL["energy"]), m.group(0)
            assert within(float(m.group(2)), max(s[k] for k in keys), TOL["energy"]), m.group(0)
        main = reported()[cell]
        own = {k: v[0] for k, v in rows.items() if v[1] == "the D steady figure"}
        assert sorted(d for d, c in own) == [0, 1], own
        assert abs(main["energy per cycle at 50 MHz, D steady (fJ)"][0]
                   - sum(own.values()) / 2) <= 0.1, (cell, own)
        own = [v[0] for k, v in rows.items() if v[1] == "the D toggling figure"]
        assert own == [main["energy per cycle at 50 MHz, D toggling (fJ)"][0]], own


def clk_cap_bench(cell):
    """The gated flop's CLK pin over a rising ramp, written here: CLK starts high, RESET_B is
    low for the first 2 ns in every instance (Q 0); edges (ramp middles) at 4 ns (falling),
    12 ns (rising), 20 ns (falling), 28 ns (rising, measured).  Histories: D 0 (Q 0); D 1 at the
    4 ns edge, RESET_B low again 6-7 ns, D 0 at 12 ns (Q 0, the other C); D 1 at 4 ns (Q 1);
    D 1 at 4 ns, RESET_B low 6-7 ns, D 1 at 12 ns (Q 1, the other C).  At 28 ns D equals Q
    (gated) or moved to the other value at 24 ns (enabled).  {(gated, C): [fF]}."""
    net, lib, models, vdd, temp, out = setup_of(cell)
    need(net)
    ports = subckt_ports(Path(net).read_text(), cell)
    r = float(tech.spec()["clock"]["input_transition_ns"]) / 0.6      # ns
    ls = [f"* independent CLK pin bench: {cell}", f".lib {lib} {models}",
          f".include {Path(net).resolve()}", f".temp {temp}", f"Vv v 0 {vdd}"]
    hist = [(0, 0, False), (1, 0, True), (1, 1, False), (1, 1, True)]
    k, keys = 0, []
    for d1, d2, rst in hist:
        for g in (True, False):
            d3 = d2 if g else 1 - d2
            conn = {"CLK": f"c{k}", "D": f"d{k}", "VDD": "v", "VSS": "0", "VNW": "v",
                    "VPW": "0", "RESET_B": f"r{k}", "Q": f"q{k}", "Q_N": f"qn{k}"}
            clk = [f"0 {vdd}"]
            for t, a, b in ((4, vdd, 0), (12, 0, vdd), (20, vdd, 0), (28, 0, vdd)):
                clk += [f"{t - r / 2:.4f}n {a}", f"{t + r / 2:.4f}n {b}"]
            dp, lvl = ["0 0"], 0
            for t, v in ((1, d1), (9, d2), (24, d3)):
                if v != lvl:
                    dp += [f"{t}n {lvl * vdd}", f"{t + r:.4f}n {v * vdd}"]
                    lvl = v
            rp = [f"0 0", f"2n 0", f"{2 + r:.4f}n {vdd}"]
            if rst:
                rp += [f"6n {vdd}", f"{6 + r:.4f}n 0", "7n 0", f"{7 + r:.4f}n {vdd}"]
            ls += [f"X{k} {' '.join(conn[p] for p in ports)} {cell}",
                   f"Vc{k} c{k} 0 PWL({' '.join(clk)})", f"Vd{k} d{k} 0 PWL({' '.join(dp)})",
                   f"Vr{k} r{k} 0 PWL({' '.join(rp)})", f"Cl{k} {conn[out]} 0 {rep.LOAD_PF}p",
                   f".meas tran q{k} integ i(Vc{k}) from={28 - r / 2:.4f}n to={28 + r / 2:.4f}n",
                   f".meas tran cl{k} find v(x{k}.c) at=27n",
                   f".meas tran o{k} find v({conn[out]}) at=31n"]
            keys.append((k, g, d3))
            k += 1
    ls += [".tran 5p 32n", ".end", ""]
    m = sim("\n".join(ls), RUN / cell / "clkcap", "clkcap").measures
    res = {}
    for k, g, d3 in keys:
        assert (m[f"o{k}"] > vdd / 2) == bool(d3), (cell, k, "Q did not take D")
        res.setdefault((g, int(m[f"cl{k}"] > vdd / 2)), []).append(-m[f"q{k}"] / vdd * 1e15)
    assert len(res) == 4, (cell, sorted(res))
    return res


def test_gated_clk_pin_capacitance():
    """Gated and enabled, per C level, against the bench (TOL cap: a gated / enabled swap is
    caught at each level); the means over states as well."""
    import numpy as np
    for cell in gated_cells():
        s = clk_cap_bench(cell)
        rows = {r[0]: r[1] for r in table_after("| figure |",
                                                start=f"## {cell}: the clock-gated flop")}
        for g, label in ((True, "gated (D = Q)"), (False, "enabled (D != Q)")):
            got = [float(x) for x in rows[f"CLK pin, simulated, clock {label}, C 0 / C 1 (fF)"]
                   .split(" / ")]
            for c in (0, 1):
                assert within(got[c], np.mean(s[(g, c)]), TOL["cap"]), (cell, g, c, got, s)
        got = [float(x) for x in
               rows["CLK pin, simulated, gated / enabled, mean over states (fF)"].split(" / ")]
        for i, g in enumerate((True, False)):
            assert within(got[i], np.mean(s[(g, 0)] + s[(g, 1)]), TOL["cap"]), (cell, got)


def test_gated_aims():
    """Each aim row: its figures are the report's (main table, D steady table, the CLK pin
    energy), its ratio theirs, and met exactly while the ratio is within the spec's limit."""
    sp = tech.spec()["detff_energy"]
    ks, kt = float(sp["gated_steady_max_ratio"]), float(sp["gated_toggle_max_ratio"])
    for cell in gated_cells():
        main = reported()
        g, r = main[cell], main[rep.PROD]
        pin = lambda f: f["clock driver's energy on CLK per cycle, rise capacitance x VDD^2 (fJ)"][0]
        st = lambda f: f["energy per cycle at 50 MHz, D steady (fJ)"][0]
        tg = lambda f: f["energy per cycle at 50 MHz, D toggling (fJ)"][0]
        lv = gated_level_rows(cell)
        worst = max(v[0] for k, v in lv.items() if k[0] != "toggling")
        tworst = max(v[0] for k, v in lv.items() if k[0] == "toggling")
        want = [(st(g), st(r), ks), (worst, st(r), ks), (st(g) + pin(g), st(r) + pin(r), ks),
                (worst + pin(g), st(r) + pin(r), ks), (tg(g), tg(r), kt), (tworst, tg(r), kt),
                (tg(g) + pin(g), tg(r) + pin(r), kt), (tworst + pin(g), tg(r) + pin(r), kt)]
        rows = table_after("| aim |", start=f"### {cell} against {rep.PROD}")
        assert len(rows) == len(want), rows
        for row, (v, ref, k) in zip(rows, want):
            a, b, ratio = float(row[1]), float(row[2]), float(row[3])
            assert abs(a - v) <= 0.21 and abs(b - ref) <= 0.21, (row, v, ref)
            assert abs(ratio - a / b) <= 0.002, row
            assert row[4] == f"<= {k:g}", row
            assert row[5] == ("met" if a / b <= k else "not met"), row


@pytest.mark.parametrize("value, ref, limit, met", [
    (0.51, 1.0, 0.5, False), (0.49, 1.0, 0.5, True), (0.5, 1.0, 0.5, True),
    (125.1, 100.0, 1.25, False), (124.9, 100.0, 1.25, True)])
def test_aim_planted(value, ref, limit, met):
    """The report's met / not met just past its limit on each side."""
    ratio, ok = rep.aim(value, ref, limit)
    assert ok == met and abs(ratio - value / ref) < 1e-12


@pytest.mark.parametrize("vals", [[3.0, 7.0], [7.0, 3.0], [5.0, 1.0, 9.0], [9.0, 5.0, 1.0]])
def test_spread_orders(vals):
    assert rep.spread(vals) == (min(vals), max(vals))
    with pytest.raises(Exception):
        rep.spread([])


@pytest.mark.parametrize("garble", [
    {"0.1": [5]},                      # 1 change over 20 edges is not activity 0.1
    {"0.1": [15, 5]},                  # not rising
    {"0.1": [0, 15]},                  # edge 0 is before the window
    {"0.1": [5, 21]},                  # past the last edge
    {"0.1": [5, 5]},                   # twice the same edge
])
def test_activity_spec_garbled_fails(monkeypatch, garble):
    """A garbled activity pattern in tech/spec.yaml stops the report (never a figure)."""
    real = tech.spec_entry

    def fake(section, key):
        if (section, key) == ("detff_energy", "activity_changes"):
            return garble
        return real(section, key)
    monkeypatch.setattr(tech, "spec_entry", fake)
    with pytest.raises(rep.ToolError):
        rep.activity_spec()


def test_activity_spec_missing_fails(monkeypatch):
    monkeypatch.setattr(tech, "spec", lambda: {})
    with pytest.raises(tech.SpecError):
        rep.activity_spec()
