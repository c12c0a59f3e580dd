"""reports/<cell>.md (every entry of lurdet.report.REPORTS): regenerated from the committed
Liberty each equals the committed copy, and each figure it shows is checked.  Area against the
cell's GDS boundary.  The simulated figures against an independent ngspice bench (shares no code
with lurdet/char): per input and per side state that sensitizes it (cell.yaml's function,
evaluated here), an FO4 chain of copies of the cell driven through that input (FO4 delays and
slew, the charge into the input) and one instance at the fixed point (a linear input ramp of
DRIVE_SLEW_NS 20-80 %, DRIVE_LOAD_PF; delay and output transition per output edge); the power
the supply and the inputs at 1 deliver in every input state, output open (a tie cell: its one
state).  Our max_capacitance
against the characterizer's rule, simulated at the spec's largest input slew; the kit's
against its own Liberty (quoted, not simulated).  The kit column is checked on the kit's own
netlist at 1.2 V.  The ratio columns and the Drive section against the reports' own figures.
Tolerances catch a factor of two, a swapped edge and min for max, not model-to-table noise."""
import functools
import itertools
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import BUILD, REPO, need
from lurdet import report, tech
from lurdet.kit import kit
from lurdet.simgate.netlist import subckt_ports
from lurdet.verify import sim

RUN = BUILD / "run" / "test_report"
REPORTS = REPO / "reports"
# Bench against report (python3 -m pytest tests/test_report.py on every cell of REPORTS), the
# worst relative difference of each row kind, ours | the kit's:
#   FO4 delay (mean, rise, fall)  6.0 %, 5.6 %, 14.1 % (hvnor2_1 B) | 21.1 %, 26.4 %, 36.9 %
#   FO4 slew                      27.3 % (hvmux2_1 S)  | 21.4 %
#   input capacitance             9.6 %                | 23.5 %
#   delay and transition at the fixed point  0.05 %   | 20.6 % (sg13g2_inv_1 fall transition)
#   leakage                       0.04 % (ties: 3e-6 pW against 0) | 5.2 %
# The fixed point is a grid point simulated as the characterizer does (one instance, a linear
# ramp, a lumped load): 5 % there catches a swapped edge wherever rise and fall differ by more
# than 5 % (test_rise_fall_not_swapped covers the rest).  The FO4 slew from the mux's select
# is the one figure past 20 %: in state !A0&A1 its loads' S pins take 12.1 fF (7.9 fF in
# A0&!A1; the Liberty's and the report's load is their mean, 9.9 fF) and step as their SB
# switches (Miller), which stretches the chain's 20-80 % edge (401 ps rise against 285 ps at
# the fixed point); 30 % for that row, still a factor of two out either way.
TOL = {"fo4_ps": 0.20, "fo4_rise_ps": 0.20, "fo4_fall_ps": 0.20, "fo4_slew_ps": 0.30,
       "cin_ff": 0.15, "leak_pw": 0.25,
       "pt_rise_ps": 0.05, "pt_fall_ps": 0.05, "pt_rise_tr_ps": 0.05, "pt_fall_tr_ps": 0.05}
# The kit column comes from IHP's own characterization of its cells; our bench on the kit's
# schematic netlist (no parasitics, our thresholds) differs from it by up to 37 % (above), so
# the kit column is held to 40%: still a factor of two out either way.
TOL_KIT = 0.40
# Our tie cells have no DC path: the characterizer writes their leakage as 0 within 1e-3 pW of
# zero (what the operating point resolves), so our leakage is also held to an absolute 1e-3 pW
# (the kit's is not: its ties leak tens of pW).
LEAK_FLOOR_PW = 1e-3
# max_capacitance (ours): the worst output transition of every arc at the spec's largest input
# slew with the reported max_capacitance as load, against limits.max_transition_ns: equal to it
# within 10 % (the characterizer interpolates linearly between grid loads), or, where the
# reported value is the grid's largest load, at most 10 % above it (model-to-table noise).
# A max_capacitance twice too large or too small moves the transition far past 10 %.
TOL_MAXCAP = 0.10
CELLS = sorted(report.REPORTS)
POOL = ThreadPoolExecutor(1)
CORNER = tech.corners()["typ"]
SPEC = tech.spec()


def within(rep, sim_value, tol, floor=0.0):
    """The report's figure agrees with the simulation to a fraction `tol` of the simulation (or
    to `floor` absolute)."""
    return abs(rep - sim_value) <= max(tol * abs(sim_value), floor)


def pins_of(cell):
    return [p for p, d in tech.cell(cell)["pins"].items() if d == "input"]


def out_of(cell):
    outs = [p for p, d in tech.cell(cell)["pins"].items() if d == "output"]
    assert len(outs) == 1, f"{cell}: outputs {outs}"
    return outs[0]


LOGIC = [c for c in CELLS if pins_of(c)]        # cells with inputs: timing and max_capacitance
TIES = [c for c in CELLS if not pins_of(c)]     # area and leakage only


def evaluate(expr, env):
    """0 or 1: a cell.yaml function in Liberty syntax ('!' over '&' over '^' over '|',
    parentheses, 0 and 1) at the input values `env`; our own small evaluator."""
    toks = re.findall(r"[A-Za-z_]\w*|[01]|[!&|^()]", expr)
    assert "".join(toks) == re.sub(r"\s", "", expr), f"unsupported function syntax: {expr}"
    pos = [0]

    def take(t=None):
        k = toks[pos[0]] if pos[0] < len(toks) else None
        if t is not None and k != t:
            raise AssertionError(f"{expr}: expected {t!r} at token {pos[0]}")
        pos[0] += 1
        return k

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def orx():
        v = xor()
        while peek() == "|":
            take()
            v = xor() | v
        return v

    def xor():
        v = andx()
        while peek() == "^":
            take()
            v = andx() ^ v
        return v

    def andx():
        v = unary()
        while peek() == "&":
            take()
            v = unary() & v
        return v

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        t = take()
        if t == "(":
            v = orx()
            take(")")
            return v
        if t in ("0", "1"):
            return int(t)
        return int(env[t])

    v = orx()
    assert pos[0] == len(toks), f"{expr}: trailing tokens"
    return v


def side_states(cell, pin):
    """[(side state {other input: 0|1}, positive)] of `pin`: the states of the other inputs
    (binary order, the first input of cell.yaml the most significant bit) in which the output
    follows `pin`, and whether it follows it positively.  A unate input: the first such state
    only (the characterizer's choice, lurdet/char/logic.py); a non-unate one (a mux's select):
    all of them, the report's default arc being the worst of them."""
    fn = str(tech.cell(cell)["function"][out_of(cell)])
    others = [q for q in pins_of(cell) if q != pin]
    sens = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, bits))
        lo, hi = evaluate(fn, {**st, pin: 0}), evaluate(fn, {**st, pin: 1})
        if lo != hi:
            sens.append((st, hi > lo))
    assert sens, f"{cell}: {out_of(cell)} does not depend on {pin}"
    if len({p for _, p in sens}) == 1:
        return sens[:1]
    return sens


def keys(cell):
    """{label: key} of the report's rows for `cell`, key as 'fo4_ps.A'."""
    return {label: key for label, key, _ in report.rows(pins_of(cell))}


def table(cell):
    """[[cell text, ...]] of every table row of the report (the header rows included)."""
    out = []
    for line in (REPORTS / f"{cell}.md").read_text().splitlines():
        if line.startswith("|"):
            out.append([x.strip() for x in line.strip().strip("|").split("|")])
    return out


def reported(cell):
    """{key: (ours, kit)} read back from the report."""
    lab = keys(cell)
    out = {}
    for c in table(cell):
        if len(c) == 4 and c[0] in lab:
            out[lab[c[0]]] = (float(c[1]), float(c[2]))
    assert set(out) == set(lab.values()), f"{cell}: report rows missing"
    return out


def _ports(netlist, name):
    return subckt_ports(Path(netlist).read_text(), name)


def ramp(name, node, vdd, t_rise, t_fall, slew_ns):
    """A linear ramp up at t_rise and down at t_fall (ns) whose 20-80 % time is slew_ns."""
    full = slew_ns / 0.6
    return (f"{name} {node} 0 PWL(0 0 {t_rise}n 0 {t_rise + full:.6g}n {vdd} {t_fall}n {vdd} "
            f"{t_fall + full:.6g}n 0)")


def edge_meas(name, inp, out, h, positive):
    """.meas lines: delay (inp 50 % to out 50 %) to the output's rise (name_r) and fall
    (name_f), and its 20-80 % rise and fall transitions (name_rt, name_ft); the input rises
    first, then falls, so `positive` says which input edge makes which output edge."""
    up, dn = ("rise", "fall") if positive else ("fall", "rise")
    lo, hi = 2 * h * 0.2, 2 * h * 0.8
    return [f".meas tran {name}_r trig v({inp}) val={h} {up}=1 targ v({out}) val={h} rise=1",
            f".meas tran {name}_f trig v({inp}) val={h} {dn}=1 targ v({out}) val={h} fall=1",
            f".meas tran {name}_rt trig v({out}) val={lo} rise=1 targ v({out}) val={hi} rise=1",
            f".meas tran {name}_ft trig v({out}) val={hi} fall=1 targ v({out}) val={lo} fall=1"]


def bench(netlist, sub, lib, corner, vdd, temp, tag, cell, out, maxcap_pf=None):
    """Per input X of `sub` (pins as `cell`'s, its output `out`): FO4 delays and slew from X
    (ps) and X's capacitance (fF), the delay and output transition at the fixed point (ps);
    the mean leakage over every input state (pW); with maxcap_pf, the worst output transition
    (ns) of every arc at the spec's largest input slew with that load ('maxcap_tr_ns')."""
    ports = _ports(netlist, sub)
    pins = pins_of(cell)
    h = vdd / 2
    res = {}
    slew_max = float(SPEC["char"]["slew_ns"][-1])
    maxcap_tr = []

    def inst(name, conn):
        return f"X{name} {' '.join(conn[p] for p in ports)} {sub}"

    for x in pins:
        per = []                                 # one {kind: value} per sensitizing state
        for i, (st, positive) in enumerate(side_states(cell, x)):
            side = {p: ("VDD" if v else "0") for p, v in st.items()}
            P = lambda n, a, y: inst(n, {**side, x: a, out: y, "VDD": "VDD", "VSS": "0"})
            head = [f".lib {lib} {corner}", f".include {Path(netlist).resolve()}",
                    f".temp {temp}", f"VDD VDD 0 {vdd}"]
            lines = [f"* independent FO4 and fixed-point bench: {sub} from {x}, side {st}",
                     *head,
                     f"Vin in 0 PWL(0 0 2n 0 2.4n {vdd} 12n {vdd} 12.4n 0)",
                     P("s1", "in", "n1"), P("s2", "n1", "n2"),
                     *[P(f"l2{j}", "n2", f"m{j}") for j in range(3)],
                     "Vq n2 n2q 0", P("dut", "n2q", "fo"),
                     *[P(f"l{j}", "fo", f"o{j}") for j in range(4)],
                     *[P(f"ll{j}{k}", f"o{j}", f"p{j}{k}") for j in range(4) for k in range(4)],
                     ramp("Vpt", "pin", vdd, 2, 12, report.DRIVE_SLEW_NS),
                     P("pt", "pin", "pout"), f"Cpt pout 0 {report.DRIVE_LOAD_PF}p",
                     ".tran 2p 14n",
                     *edge_meas("fo", "n2", "fo", h, positive),
                     *edge_meas("pt", "pin", "pout", h, positive),
                     ".meas tran qr integ i(Vq) from=2n to=8n",
                     ".end", ""]
            m = sim("\n".join(lines), RUN / tag / f"{x}_{i}", "fo4").measures
            per.append({"fo4_rise_ps": m["fo_r"] * 1e12, "fo4_fall_ps": m["fo_f"] * 1e12,
                        "fo4_rise_tr_ps": m["fo_rt"] * 1e12, "fo4_fall_tr_ps": m["fo_ft"] * 1e12,
                        "pt_rise_ps": m["pt_r"] * 1e12, "pt_fall_ps": m["pt_f"] * 1e12,
                        "pt_rise_tr_ps": m["pt_rt"] * 1e12, "pt_fall_tr_ps": m["pt_ft"] * 1e12,
                        "cin_ff": abs(m["qr"]) / vdd * 1e15})
            if maxcap_pf is not None:
                lines = [f"* independent max_capacitance bench: {sub} from {x}, side {st}",
                         *head, ramp("Vm", "min", vdd, 1, 25, slew_max),
                         P("mc", "min", "mout"), f"Cmc mout 0 {maxcap_pf:.9g}p",
                         ".tran 5p 50n", *edge_meas("mc", "min", "mout", h, positive),
                         ".end", ""]
                m = sim("\n".join(lines), RUN / tag / f"{x}_{i}", "maxcap").measures
                maxcap_tr += [m["mc_rt"] * 1e9, m["mc_ft"] * 1e9]
        # per output edge the worst state (the default arc's rule; one state for a unate
        # input); the capacitance is the mean over the states (the Liberty pin's, a mean over
        # its arcs)
        w = {k: max(d[k] for d in per) for k in per[0] if k != "cin_ff"}
        res.update({f"{k}.{x}": w[k] for k in ("fo4_rise_ps", "fo4_fall_ps", "pt_rise_ps",
                                               "pt_fall_ps", "pt_rise_tr_ps", "pt_fall_tr_ps")})
        res[f"fo4_ps.{x}"] = (w["fo4_rise_ps"] + w["fo4_fall_ps"]) / 2
        res[f"fo4_slew_ps.{x}"] = (w["fo4_rise_tr_ps"] + w["fo4_fall_tr_ps"]) / 2
        res[f"cin_ff.{x}"] = sum(d["cin_ff"] for d in per) / len(per)
    # leakage: one instance per input state, the output open, each on its own supply and its
    # inputs at 1 on their own supply: the power both deliver (the kit's Liberty counts the
    # gate current of its thin-oxide inputs: its per-state figures are VDD's plus the inputs'
    # within 7 %; without the inputs' its sg13g2_nor2_1 reads 54 % above the bench); inputs at
    # 0 deliver none
    states = list(itertools.product((0, 1), repeat=len(pins)))
    lines = [f"* independent leakage bench: {sub}", f".lib {lib} {corner}",
             f".include {Path(netlist).resolve()}", f".temp {temp}"]
    for k, st in enumerate(states):
        conn = {p: (f"VH{k}" if v else "0") for p, v in zip(pins, st)}
        lines += [f"VL{k} VL{k} 0 {vdd}", f"VH{k} VH{k} 0 {vdd}",
                  inst(f"k{k}", {**conn, out: f"y{k}", "VDD": f"VL{k}", "VSS": "0"})]
    lines += [".tran 10p 20n", *[f".meas tran il{k} avg i(VL{k}) from=15n to=20n"
                                for k in range(len(states))],
              *[f".meas tran ih{k} avg i(VH{k}) from=15n to=20n" for k in range(len(states))],
              ".end", ""]
    m = sim("\n".join(lines), RUN / tag / "leak", "leak").measures
    res["leak_pw"] = -sum(m[f"il{k}"] + m[f"ih{k}"]
                          for k in range(len(states))) / len(states) * vdd * 1e12
    if maxcap_pf is not None:
        res["maxcap_tr_ns"] = max(maxcap_tr)
    return res


@functools.lru_cache(maxsize=None)
def sims(cell):
    """(ours, the kit's) bench figures of `cell`, simulated once per session."""
    need(BUILD / "pex" / f"{cell}.spice")
    c = CORNER
    maxcap = reported(cell)["maxcap_ff"][0] * 1e-3 if pins_of(cell) else None
    # ours in a second thread while the kit's runs: two ngspice processes at most
    ours = POOL.submit(bench, BUILD / "pex" / f"{cell}.spice", cell, "cornerMOShv.lib",
                       c["models"], c["vdd"], c["temp"], f"{cell}/ours", cell, out_of(cell),
                       maxcap)
    kit_cell = report.REPORTS[cell]
    kspice = kit().ref / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    theirs = bench(kspice, kit_cell, "cornerMOSlv.lib", "mos_tt", 1.2, 25, f"{cell}/kit", cell,
                   report.OUTPUTS.get(kit_cell, out_of(cell)))
    return ours.result(), theirs


def test_report_regenerates_from_committed_liberty(tmp_path):
    need(*(BUILD / "gds" / f"{c}.gds" for c in CELLS))
    r = subprocess.run(["python3", "-m", "lurdet.report", str(tmp_path)], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    for c in CELLS:
        assert (tmp_path / f"{c}.md").read_text() == (REPORTS / f"{c}.md").read_text(), c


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


@pytest.mark.parametrize("cell", CELLS)
def test_our_figures_match_independent_sim(cell):
    ours, _ = sims(cell)
    rep = reported(cell)
    bad = [f"{k}: report {rep[k][0]}, simulation {ours[k]}" for k, t in _checked(cell)
           if not within(rep[k][0], ours[k], TOL[t], LEAK_FLOOR_PW if t == "leak_pw" else 0.0)]
    assert not bad, f"{cell}: {bad}"


@pytest.mark.parametrize("cell", CELLS)
def test_kit_figures_match_independent_sim(cell):
    _, theirs = sims(cell)
    rep = reported(cell)
    bad = [f"{k}: report {rep[k][1]}, simulation {theirs[k]}" for k, t in _checked(cell)
           if not within(rep[k][1], theirs[k], TOL_KIT)]
    assert not bad, f"{cell}: {bad}"


@pytest.mark.parametrize("cell", CELLS)
def test_every_reported_figure_is_checked(cell):
    # area against the GDS, max_capacitance by its rule (ours) and the kit's Liberty, every
    # other row against the bench, ours and the kit's
    ours, theirs = sims(cell)
    bench_keys = {k for k, _ in _checked(cell)}
    other = {"area_um2"} | ({"maxcap_ff"} if pins_of(cell) else set())
    assert bench_keys | other == set(keys(cell).values()), cell
    assert set(ours) - {"maxcap_tr_ns"} == bench_keys == set(theirs), cell


@pytest.mark.parametrize("cell", LOGIC)
def test_side_states_are_the_liberty_arcs(cell):
    # the bench's arcs are the Liberty's: a unate input one arc of the same sense; a non-unate
    # one a conditional arc per sensitizing state (its `when`, its sense) and a default
    # non_unate arc without `when`
    lib = parse_liberty((REPO / "lib" / f"lurdet_hv_{CORNER['name']}.lib").read_text())
    pin = lib.get_group("cell", cell).get_group("pin", out_of(cell))
    for x in pins_of(cell):
        ts = [t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == x]
        got = sorted(((str(t["when"]).strip('"') if t["when"] is not None else None,
                       str(t["timing_sense"])) for t in ts), key=str)
        sens = side_states(cell, x)
        sense = lambda p: "positive_unate" if p else "negative_unate"
        if len(sens) == 1:
            want = [(None, sense(sens[0][1]))]
        else:
            want = sorted([("&".join(q if v else f"!{q}" for q, v in st.items()), sense(p))
                           for st, p in sens] + [(None, "non_unate")], key=str)
        assert got == want, (cell, x)


def _pairs(cell):
    """(rise key, fall key) of each figure the report gives per output edge."""
    return [(f"{a}_rise{b}.{x}", f"{a}_fall{b}.{x}") for x in pins_of(cell)
            for a, b in (("fo4", "_ps"), ("pt", "_ps"), ("pt", "_tr_ps"))]


@pytest.mark.parametrize("cell", LOGIC)
def test_rise_fall_not_swapped(cell):
    # the report and the bench order each rise/fall pair alike (FO4 delay, delay and transition
    # at the fixed point; edges measured by direction, inverting or not).  Ours only: the
    # kit's FO4 pair is IHP's characterization and our bench on its schematic orders
    # sg13g2_inv_1's the other way (report 64.1 / 58.5 ps, bench 75.0 / 80.4 ps)
    ours, _ = sims(cell)
    rep = reported(cell)
    for r, f in _pairs(cell):
        assert (rep[r][0] > rep[f][0]) == (ours[r] > ours[f]), \
            (cell, r, f, (rep[r][0], rep[f][0]), (ours[r], ours[f]))


def grid_loads(cell):
    """The load index of the cell (pF): the spec's, extended for a cell of drive d (cell.yaml
    `drive`, 1 when absent) by its largest load times 2, 4 ... up to d."""
    loads = [float(v) for v in SPEC["char"]["load_pf"]]
    d, k = int(tech.cell(cell).get("drive", 1)), 2
    top = loads[-1]
    while k <= d:
        loads.append(top * k)
        k *= 2
    return loads


def maxcap_rule_ok(cap_ff, tr_ns, top_ff, limit_ns):
    """The characterizer's rule, to TOL_MAXCAP: the reported max_capacitance is within the
    grid (it interpolates between grid loads and stops at the largest) and the transition there
    is max_transition, or that load is the grid's largest (printed to 0.1 fF) and the
    transition within max_transition."""
    at_top = abs(cap_ff - top_ff) <= 0.05 + 1e-9
    in_grid = cap_ff <= top_ff + 0.05 + 1e-9
    return in_grid and (within(tr_ns, limit_ns, TOL_MAXCAP)
                        or (at_top and tr_ns <= limit_ns * (1 + TOL_MAXCAP)))


def test_maxcap_rule_both_branches():
    # every cell of ours now sits at its grid's largest load (0.71-1.51 ns there): the other
    # branch, an interpolated max_capacitance, is held here on made-up figures
    assert maxcap_rule_ok(63.2, 2.5 * 1.09, 100.0, 2.5)         # interpolated, at the limit
    assert maxcap_rule_ok(63.2, 2.5 * 0.91, 100.0, 2.5)
    assert not maxcap_rule_ok(63.2, 2.5 * 1.11, 100.0, 2.5)     # too large a load
    assert not maxcap_rule_ok(63.2, 1.2, 100.0, 2.5)            # too small, not the grid's top
    assert maxcap_rule_ok(100.0, 1.2, 100.0, 2.5)               # the grid's top, within
    assert maxcap_rule_ok(100.04, 1.2, 100.0, 2.5)
    assert not maxcap_rule_ok(100.1, 1.2, 100.0, 2.5)
    assert not maxcap_rule_ok(100.0, 2.5 * 1.11, 100.0, 2.5)    # the grid's top, past it
    assert not maxcap_rule_ok(200.0, 1.2, 400.0, 2.5)           # a drive-4 cell left at 200 fF
    assert not maxcap_rule_ok(200.0, 2.5, 100.0, 2.5)           # past the grid (hvnor2_1 at
                                                                # 200 fF reads 2.64 ns)


@pytest.mark.parametrize("cell", LOGIC)
def test_our_max_capacitance_is_the_characterizer_rule(cell):
    # the worst output transition of every arc at the largest input slew, the reported
    # max_capacitance as load: at max_transition, or the load is the grid's largest and the
    # transition within max_transition
    ours, _ = sims(cell)
    cap = reported(cell)["maxcap_ff"][0]
    limit = float(SPEC["limits"]["max_transition_ns"])
    tr = ours["maxcap_tr_ns"]
    print(f"{cell}: max_capacitance {cap:g} fF: output transition {tr:.3f} ns at "
          f"{SPEC['char']['slew_ns'][-1]} ns input transition")
    assert maxcap_rule_ok(cap, tr, grid_loads(cell)[-1] * 1e3, limit), \
        f"{cell}: max_capacitance {cap} fF gives {tr:.3f} ns at {SPEC['char']['slew_ns'][-1]} " \
        f"ns (limit {limit} ns; the grid's largest load {grid_loads(cell)[-1] * 1e3:g} fF)"


@pytest.mark.parametrize("cell", LOGIC)
def test_kit_max_capacitance_is_its_liberty(cell):
    # the kit's max_capacitance is quoted from its own Liberty (IHP's figure, not re-simulated):
    # read it here from the kit's typical Liberty and compare to the printed precision
    lib = parse_liberty(Path(kit().stdcell_lib_typ).read_text())
    num, unit = lib["capacitive_load_unit"]
    ff = float(num) * {"ff": 1.0, "pf": 1e3}[str(unit).lower()]
    kc = report.REPORTS[cell]
    o = report.OUTPUTS.get(kc, out_of(cell))
    want = float(lib.get_group("cell", kc).get_group("pin", o)["max_capacitance"]) * ff
    assert abs(reported(cell)["maxcap_ff"][1] - want) <= 0.05 + 1e-9, (cell, want)


def _decimals(s):
    return len(s.split(".")[1]) if "." in s else 0


def _ratio_ok(shown, a, b):
    """`shown` (text) is a / b (texts) to the printed precision: within the range of ratios
    the rounded figures allow, widened by half a unit of the shown ratio's last digit."""
    ha, hb, hr = (0.5 * 10 ** -_decimals(s) for s in (a, b, shown))
    x, y = float(a), float(b)
    assert y - hb > 0, (a, b)
    lo = min((x - ha) / (y - hb), (x - ha) / (y + hb))
    hi = max((x + ha) / (y - hb), (x + ha) / (y + hb))
    return lo - hr - 1e-12 <= float(shown) <= hi + hr + 1e-12


@pytest.mark.parametrize("cell", CELLS)
def test_ratio_column_is_ours_over_the_kit(cell):
    lab = keys(cell)
    rows = [c for c in table(cell) if len(c) == 4 and c[0] in lab]
    assert len(rows) == len(lab), cell
    bad = [c for c in rows if not _ratio_ok(c[3], c[1], c[2])]
    assert not bad, f"{cell}: {bad}"


def drive_section(cell):
    """{label: (ours text, kit text)} of the report's Drive section, None if it has none."""
    text = (REPORTS / f"{cell}.md").read_text().splitlines()
    heads = [i for i, ln in enumerate(text) if ln.startswith("## Drive")]
    if not heads:
        return None
    assert len(heads) == 1, cell
    out = {}
    for ln in text[heads[0] + 1:]:
        if ln.startswith("#") or (out and not ln.startswith("|")):
            break
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(c) == 3 and not c[0].startswith("---") and c[0] != "figure":
            out[c[0]] = (c[1], c[2])
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_drive_section_only_for_a_drive_family(cell):
    assert (drive_section(cell) is not None) == (cell in report.DRIVES), cell


@pytest.mark.parametrize("cell", sorted(report.DRIVES))
def test_drive_ratios_are_the_reports_figures(cell):
    # each ratio is this report's figure over the base cell's report's, ours and the kit's
    # (the figures themselves are checked against the bench above)
    base = report.DRIVES[cell]
    sec = drive_section(cell)
    want = {"max_capacitance of the output": "maxcap_ff"}
    for x in pins_of(cell):
        for k in ("rise", "fall"):
            want[f"delay from {x}, output {k}"] = f"pt_{k}_ps.{x}"
            want[f"output {k} transition from {x}"] = f"pt_{k}_tr_ps.{x}"
    assert set(sec) == set(want), (cell, sorted(sec))
    inv = {v: k for k, v in keys(cell).items()}
    mine = {c[0]: c for c in table(cell) if len(c) == 4}
    theirs = {c[0]: c for c in table(base) if len(c) == 4}
    bad = []
    for label, k in want.items():
        row, brow = mine[inv[k]], theirs[inv[k]]
        for col in (0, 1):
            if not _ratio_ok(sec[label][col], row[1 + col], brow[1 + col]):
                bad.append((label, col, sec[label][col], row[1 + col], brow[1 + col]))
    assert not bad, f"{cell}: {bad}"


def test_evaluator_and_side_states():
    # the evaluator against hand values; the mux's select has both senses, its data inputs one
    f = "(!S&A0)|(S&A1)"
    assert [evaluate(f, {"S": s, "A0": a, "A1": b}) for s, a, b in
            itertools.product((0, 1), repeat=3)] == [0, 0, 1, 1, 0, 1, 0, 1]
    assert evaluate("!(A|B)", {"A": 0, "B": 0}) == 1 and evaluate("!A&B", {"A": 0, "B": 1}) == 1
    assert evaluate("A^B", {"A": 1, "B": 1}) == 0 and evaluate("1", {}) == 1
    assert side_states("hvmux2_1", "S") == [({"A0": 0, "A1": 1}, True),
                                             ({"A0": 1, "A1": 0}, False)]
    assert side_states("hvmux2_1", "A0") == [({"A1": 0, "S": 0}, True)]
    assert side_states("hvnor2_1", "A") == [({"B": 0}, False)]
    assert side_states("hvnand2_1", "B") == [({"A": 1}, False)]


@pytest.mark.parametrize("tol", sorted(set(TOL.values())) + [TOL_KIT, TOL_MAXCAP])
def test_tolerance_edges(tol):
    # just past the bound on each side fails, just inside passes
    s = 183.5
    assert not within(s * (1 + tol + 0.01), s, tol)
    assert not within(s * (1 - tol - 0.01), s, tol)
    assert within(s * (1 + tol - 0.01), s, tol)
    assert within(s * (1 - tol + 0.01), s, tol)


def test_leakage_floor_edges():
    # the absolute floor of our leakage: 1e-3 pW from zero passes, past it fails, and it hides
    # no factor of two on the smallest leakage of a logic cell (hvinv_1, ~0.8 pW)
    assert within(LEAK_FLOOR_PW * 0.99, 0.0, TOL["leak_pw"], LEAK_FLOOR_PW)
    assert not within(LEAK_FLOOR_PW * 1.01, 0.0, TOL["leak_pw"], LEAK_FLOOR_PW)
    assert not within(-LEAK_FLOOR_PW * 1.01, 0.0, TOL["leak_pw"], LEAK_FLOOR_PW)
    assert not within(0.4, 0.8, TOL["leak_pw"], LEAK_FLOOR_PW)


def test_tolerances_catch_a_factor_of_two():
    for t in list(TOL.values()) + [TOL_KIT, TOL_MAXCAP]:
        assert abs(2 - 1) > t and abs(0.5 - 1) > t
