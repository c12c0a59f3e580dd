"""reports/detff.md: the port (hvdetffs_1), its rival (hvdetffk_1) and the kit's sg13g2_dfrbp_1
(1.2 V) side by side.  python -m lurdet.detff_report OUT_DIR

Figures and where they come from:
- transistors: the hand schematics (ours) and the kit's netlist (libs.ref .../spice);
- area, CLK->Q per edge, setup / hold per edge, min pulse width, leakage: the committed typ
  Liberty (lib/) and the kit's typ Liberty, read at CLK and D transitions of
  tech/spec.yaml clock.input_transition_ns and a Q load of LOAD_PF;
- energy per clock cycle at CLOCK_HZ: an ngspice run on the extraction (build/pex) and on the
  kit's netlist (cornerMOSlv, mos_tt, 1.2 V): the charge drawn from VDD over N_CYCLES cycles
  after one settling cycle, times VDD, per cycle; Q loaded with LOAD_PF; D from an ideal source
  that changes half-way between edges, before every capturing edge (both edges for a DETFF, the
  rising edge for dfrbp_1: every capture takes a new bit) or once, in the settling cycle (D
  steady: the mean of D held at 0 and at 1);  Energy per bit
  = the toggling energy per cycle over the bits a cycle carries (2 for a DETFF, 1 for dfrbp_1);
- retention at slow: the simulation gate's measurement (lurdet.simgate.seq.retention), "> bound"
  where the output held to the end of it;
- the Schmitt stages: lurdet.schmitt (the equations' targets and the ngspice switching points);
- the paper's claims (the keeperless Schmitt-trigger DETFF paper, Sec. III): the port's power and Tc-q against the conventional
  DETFF, recomputed here as energy per cycle (D toggling) and CLK->Q (mean of edges and senses).
"""
import json
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import REPO, cdl, schmitt, tech
from .kit import KitError, kit
from .simgate.netlist import subckt_ports
from .verify.common import ToolError
from .verify.sim import sim

PORT, RIVAL, KIT = "hvdetffs_1", "hvdetffk_1", "sg13g2_dfrbp_1"
PROD = "hvdetffr_1"         # the production flop (static, reset), once it is in tech/cells.txt


def ours():
    """Our DETFFs in the report (the seq cells of tech/cells.txt), in column order: the port,
    the rival, the production flop, then any other in the order of tech/cells.txt."""
    seq = [c for c in tech.cells() if tech.cell(c).get("kind") == "seq"]
    first = [c for c in (PORT, RIVAL, PROD) if c in seq]
    return tuple(first + [c for c in seq if c not in first])


def columns():
    return ours() + (KIT,)
CLOCK_HZ = 50e6
N_CYCLES = 4
LOAD_PF = 0.010
PAPER = {"power_pct": -31.71, "tcq_pct": -43.57}    # port vs conventional DETFF (Sec. III)


def slew_ns():
    return float(tech.spec()["clock"]["input_transition_ns"])


# ---- Liberty ----------------------------------------------------------------------------------

def _s(v):
    return str(getattr(v, "value", v)).strip().strip('"')


def _floats(v):
    return np.array([float(x) for x in _s(v[0] if isinstance(v, list) else v).split(",")])


class Lib:
    def __init__(self, path):
        self.path = Path(path)
        self.lib = parse_liberty(self.path.read_text())
        u = _s(self.lib["leakage_power_unit"])
        num = float("".join(ch for ch in u if ch.isdigit() or ch == ".") or 1)
        self.leak_pw = num * {"f": 1e-3, "p": 1.0, "n": 1e3, "u": 1e6, "m": 1e9}[
            u.rstrip("W").lstrip("0123456789.")]
        t = _s(self.lib["time_unit"])
        self.time_ps = {"1ns": 1e3, "1ps": 1.0}[t]
        v = self.lib["capacitive_load_unit"]
        self.cap_pf = float(v[0]) * {"ff": 1e-3, "pf": 1.0}[str(v[1]).lower()]
        self.templates = {}
        for kind in ("lu_table_template",):
            for g in self.lib.get_groups(kind):
                self.templates[_s(g.args[0])] = g

    def cell(self, name):
        c = self.lib.get_group("cell", name)
        if c is None:
            raise ToolError(f"{self.path.name}: no cell {name}")
        return c

    def table(self, g):
        """(index_1, index_2, values) of a table group, indices from the table or its template."""
        tpl = self.templates.get(_s(g.args[0])) if g.args else None
        idx = []
        for k in ("index_1", "index_2"):
            src = g if g.get(k) is not None else tpl
            if src is None or src.get(k) is None:
                if k == "index_2" and idx:          # a one-dimensional table
                    idx.append(np.array([0.0]))
                    continue
                raise ToolError(f"{self.path.name}: table {g.group_name} has no {k}")
            idx.append(_floats(src[k]))
        vals = np.array(g.get_array("values"), dtype=float)
        return idx[0], idx[1], vals.reshape(len(idx[0]), len(idx[1]))

    def arcs(self, cell, pin, related, ttype):
        c = self.cell(cell)
        p = c.get_group("pin", pin)
        if p is None:
            raise ToolError(f"{self.path.name}: {cell} has no pin {pin}")
        out = [t for t in p.get_groups("timing")
               if _s(t["related_pin"]) == related and _s(t["timing_type"]) == ttype]
        return out


def lookup(tab, x1, x2):
    """Bilinear lookup with linear extrapolation, as STA does."""
    i1, i2, v = tab

    def seg(ix, x):
        if len(ix) == 1:
            return 0, 0.0
        k = int(np.clip(np.searchsorted(ix, x) - 1, 0, len(ix) - 2))
        return k, (x - ix[k]) / (ix[k + 1] - ix[k])

    a, fa = seg(i1, x1)
    b, fb = seg(i2, x2)
    a1, b1 = min(a + 1, len(i1) - 1), min(b + 1, len(i2) - 1)
    return (v[a, b] * (1 - fa) * (1 - fb) + v[a, b1] * (1 - fa) * fb + v[a1, b] * fa * (1 - fb)
            + v[a1, b1] * fa * fb)


def _variables(lib, g):
    tpl = lib.templates.get(_s(g.args[0])) if g.args else None
    if tpl is None:
        return None
    return _s(tpl["variable_1"]), _s(tpl.get("variable_2") or "")


def _at(lib, g, clk_slew, other):
    """Look a table up at the CLK transition and `other` (load or D transition), whichever
    order its template gives the variables in."""
    tab = lib.table(g)
    var = _variables(lib, g)
    if var and var[0] in ("total_output_net_capacitance", "constrained_pin_transition"):
        return lookup(tab, other, clk_slew)
    return lookup(tab, clk_slew, other)


def liberty_figures(lib, cell, out_pin, edges):
    """CLK->Q (Q rise / fall, ps), setup / hold (D rise / fall, ps) per edge in `edges`
    ('rising', 'falling'), min pulse widths (ps), area, leakage (pW)."""
    s = slew_ns() / lib.time_ps * 1e3
    load = LOAD_PF / lib.cap_pf
    c = lib.cell(cell)
    f = {"area_um2": float(c["area"]), "leak_pw": float(c["cell_leakage_power"]) * lib.leak_pw}
    for e in edges:
        arc = lib.arcs(cell, out_pin, "CLK", f"{e}_edge")
        if len(arc) != 1:
            raise ToolError(f"{lib.path.name}: {cell}.{out_pin} has {len(arc)} {e}_edge arcs")
        for sense, tname in (("rise", "cell_rise"), ("fall", "cell_fall")):
            f[f"clkq_{e}_{sense}_ps"] = _at(lib, arc[0].get_group(tname), s, load) * lib.time_ps
        for kind in ("setup", "hold"):
            g = lib.arcs(cell, "D", "CLK", f"{kind}_{e}")
            if len(g) != 1:
                raise ToolError(f"{lib.path.name}: {cell}.D has {len(g)} {kind}_{e} groups")
            for sense in ("rise", "fall"):
                f[f"{kind}_{e}_{sense}_ps"] = (_at(lib, g[0].get_group(f"{sense}_constraint"), s, s)
                                               * lib.time_ps)
    clk = c.get_group("pin", "CLK")
    # the CLK pin's rise capacitance: the charge a clock driver delivers from its supply at the
    # rising edge / VDD (the falling edge returns it to ground), and its range over the states
    rc, rng = clk.get("rise_capacitance"), clk.get("rise_capacitance_range")
    if rc is None or rng is None or len(rng) != 2:
        raise ToolError(f"{lib.path.name}: {cell}.CLK has no rise_capacitance and its range")
    f["clk_cap_ff"] = float(_s(rc)) * lib.cap_pf * 1e3
    f["clk_cap_range_ff"] = tuple(float(_s(x)) * lib.cap_pf * 1e3 for x in rng)
    for hl in ("high", "low"):
        v = clk.get(f"min_pulse_width_{hl}")
        if v is not None:
            f[f"mpw_{hl}_ps"] = float(_s(v)) * lib.time_ps
    if "mpw_high_ps" not in f:       # the kit gives min_pulse_width as a timing group
        for t in clk.get_groups("timing"):
            if _s(t["timing_type"]) == "min_pulse_width":
                f["mpw_high_ps"] = _at(lib, t.get_group("rise_constraint"), s, s) * lib.time_ps
                f["mpw_low_ps"] = _at(lib, t.get_group("fall_constraint"), s, s) * lib.time_ps
    rst = next((g for g in c.get_groups("pin") if _s(g.args[0]) == "RESET_B"), None)
    if rst is not None:                 # the reset: clear arc, recovery / removal, pulse width
        arc = lib.arcs(cell, out_pin, "RESET_B", "clear")
        if len(arc) != 1:
            raise ToolError(f"{lib.path.name}: {cell}.{out_pin} has {len(arc)} clear arcs")
        f["clear_ps"] = _at(lib, arc[0].get_group("cell_fall"), s, load) * lib.time_ps
        for kind in ("recovery", "removal"):
            for e in edges:
                g = lib.arcs(cell, "RESET_B", "CLK", f"{kind}_{e}")
                if len(g) != 1:
                    raise ToolError(f"{lib.path.name}: {cell}.RESET_B has {len(g)} {kind}_{e} "
                                    f"groups")
                f[f"{kind}_{e}_ps"] = _at(lib, g[0].get_group("rise_constraint"), s, s) * lib.time_ps
        v = rst.get("min_pulse_width_low")
        if v is not None:
            f["mpw_reset_ps"] = float(_s(v)) * lib.time_ps
        else:                           # the kit: a min_pulse_width timing group on RESET_B
            for t in rst.get_groups("timing"):
                if _s(t["timing_type"]) == "min_pulse_width":
                    f["mpw_reset_ps"] = _at(lib, t.get_group("fall_constraint"), s, s) * lib.time_ps
    return f


# ---- transistors ------------------------------------------------------------------------------

def transistors_ours(cell):
    return sum(1 for ln in cdl.schematic(cell).read_text().splitlines()
               if ln[:1].upper() == "M")


def transistors_kit(spice, name):
    n, inside = 0, False
    for ln in Path(spice).read_text().splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == name
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][:1].upper() in "XM":
            n += 1
    return n


# ---- energy -----------------------------------------------------------------------------------

def activity_spec():
    """(edges, {activity: [capturing edges before which D changes]}) from tech/spec.yaml
    detff_energy; activity 0 and 1 are the D steady and D toggling runs."""
    n = int(tech.spec_entry("detff_energy", "activity_edges"))
    ch = tech.spec_entry("detff_energy", "activity_changes")
    out = {}
    for a, pos in ch.items():
        pos = [int(x) for x in pos]
        if sorted(set(pos)) != pos or not pos or pos[0] < 1 or pos[-1] > n:
            raise ToolError(f"tech/spec.yaml detff_energy.activity_changes {a}: {pos} is not a "
                            f"rising list of edges 1..{n}")
        if abs(len(pos) / n - float(a)) > 1e-9:
            raise ToolError(f"tech/spec.yaml detff_energy.activity_changes {a}: {len(pos)} "
                            f"changes over {n} edges is not activity {a}")
        out[float(a)] = pos
    return n, out


def clock_gated(cell):
    """A clock-gated flop (cell.yaml clock_gated): its energy depends on its internal clock C."""
    return cell != KIT and "clock_gated" in tech.cell(cell)


def d_moves(T, both_edges, n_edges, changes, d0):
    """D's moves [(time, level)] and its level at 0: D starts at 1 - d0 and moves to d0 at T/4
    (before the settling cycle's first capturing edge, T/2); then it changes a quarter period
    before capturing edge j (j in `changes`, 1..n_edges): a DETFF's edge j at T + j T/2 (edge 0,
    at T, the window's start: D changes before it when before edge n_edges, so the window holds
    one edge's response and one D change per edge), the kit's flop's edge j at T/2 + j T."""
    moves, lvl = [(T / 4, d0)], d0
    if both_edges:
        edge = [T + j * T / 2 for j in range(n_edges + 1)]
        which = ([0] if n_edges in changes else []) + sorted(changes)
    else:
        edge = [T / 2 + j * T for j in range(n_edges + 1)]
        which = sorted(changes)
    for j in which:
        lvl = 1 - lvl
        moves.append((edge[j] - T / 4, lvl))
    return 1 - d0, moves


def energy_deck(netlist, sub, models_lib, models, vdd, temp, out_pin, cycles, d_start, moves,
                reset_pulse=None, watch_c=False, what=""):
    """One ngspice deck: the flop clocked at CLOCK_HZ (CLK rises at T/2 + k T, falls at k T),
    D at d_start and then moving as `moves` [(time, level)] gives, the energy drawn from VDD per
    cycle over `cycles` cycles after one settling cycle.  reset_pulse (t0, t1): RESET_B low
    from t0 to t1 (else tied to VDD) and the window one cycle later; watch_c: measure the
    internal clock C (a clock-gated flop) T/8 after the window's first and last falling CLK
    edges (CLK low)."""
    ports = subckt_ports(Path(netlist).read_text(), sub)
    T = 1.0 / CLOCK_HZ
    tr = slew_ns() * 1e-9 / 0.6                       # 20-80 % slew -> 0-100 % ramp
    t0 = T if reset_pulse is None else 2 * T
    total = t0 + cycles * T
    pts = [f"0 {d_start * vdd}"]
    cur = d_start
    for t, v in moves:
        if v == cur:
            continue
        pts += [f"{t:.6e} {cur * vdd}", f"{t + tr:.6e} {v * vdd}"]
        cur = v
    conn = {"CLK": "clk", "D": "d", "VDD": "vdd", "VSS": "0", "VNW": "vdd", "VPW": "0",
            "RESET_B": "vdd" if reset_pulse is None else "rb", "Q": "q", "Q_N": "qn"}
    inst = f"Xdut {' '.join(conn.get(p, p.lower()) for p in ports)} {sub}"
    lines = [f"* lurdet detff_report: energy of {sub}, D {what}",
             f".lib {models_lib} {models}", f".include {Path(netlist).resolve()}",
             f".temp {temp}", f"Vvdd vdd 0 {vdd}",
             f"Vclk clk 0 PULSE(0 {vdd} {T / 2 - tr / 2:.6e} {tr:.6e} {tr:.6e} "
             f"{T / 2 - tr:.6e} {T:.6e})",
             f"Vd d 0 PWL({' '.join(pts)})", inst]
    if reset_pulse is not None:
        a, b = reset_pulse
        lines.append(f"Vrb rb 0 PWL(0 {vdd} {a:.6e} {vdd} {a + tr:.6e} 0 {b:.6e} 0 "
                     f"{b + tr:.6e} {vdd})")
    lines += [f"Cload {conn[out_pin]} 0 {LOAD_PF}p",
              f".tran 5p {total:.6e}",
              f".meas tran qvdd integ i(Vvdd) from={t0:.6e} to={total:.6e}"]
    if watch_c:     # T/8 after a falling CLK edge (C settled, CLK low)
        lines += [f".meas tran cstart find v(xdut.c) at={t0 + T / 8:.6e}",
                  f".meas tran cend find v(xdut.c) at={total - T + T / 8:.6e}"]
    return "\n".join(lines + [".end", ""])


def _run_energy(deck, run_dir, vdd, cycles, watch_c):
    """(energy per cycle in fJ, (C at the window's start, at its end) or None)."""
    m = sim(deck, run_dir, "energy").measures
    e = -m["qvdd"] * vdd / cycles * 1e15
    if not watch_c:
        return e, None
    lv = []
    for k in ("cstart", "cend"):
        v = m[k] / vdd
        if not (v < 0.1 or v > 0.9):
            raise ToolError(f"{run_dir}: the internal clock C at {v * vdd:.3g} V ({k}), not a level")
        lv.append(int(v > 0.5))
    return e, tuple(lv)


def _cycles(n_edges, both_edges):
    return n_edges // 2 if both_edges else n_edges


def energy_fj(netlist, sub, models_lib, models, vdd, temp, out_pin, both_edges, toggle, run_dir,
              watch_c=False):
    """Energy per cycle (fJ) over N_CYCLES: D toggling before every capturing edge, or steady
    (the mean of D held at 0 and at 1).  With watch_c also [(D, (C at the window's start, end),
    fJ)] per run."""
    T = 1.0 / CLOCK_HZ
    n = 2 * N_CYCLES if both_edges else N_CYCLES
    out, runs = [], []
    for level in ((0,) if toggle else (0, 1)):
        start, mv = d_moves(T, both_edges, n, list(range(1, n + 1)) if toggle else [],
                            1 if toggle else level)
        deck = energy_deck(netlist, sub, models_lib, models, vdd, temp, out_pin, N_CYCLES, start,
                           mv, watch_c=watch_c, what="toggling" if toggle else "steady")
        e, c = _run_energy(deck, Path(run_dir) / f"level{level}", vdd, N_CYCLES, watch_c)
        out.append(e)
        runs.append((level, c, e))
    mean = sum(out) / len(out)
    return (mean, runs) if watch_c else mean


def activity_fj(netlist, sub, models_lib, models, vdd, temp, out_pin, both_edges, run_dir,
                watch_c=False):
    """{activity: energy per cycle (fJ)} of the partial activities (tech/spec.yaml
    detff_energy), one run each, D 0 before the first change; with watch_c also
    {activity: (C at the window's start, at its end)}."""
    T = 1.0 / CLOCK_HZ
    n, pats = activity_spec()
    cycles = _cycles(n, both_edges)
    out, cl = {}, {}
    for a, pos in sorted(pats.items()):
        start, mv = d_moves(T, both_edges, n, pos, 0)
        deck = energy_deck(netlist, sub, models_lib, models, vdd, temp, out_pin, cycles, start,
                           mv, watch_c=watch_c,
                           what=f"activity {a:g} ({len(pos)} changes over {n} edges)")
        out[a], cl[a] = _run_energy(deck, Path(run_dir) / f"activity{a:g}", vdd, cycles,
                                    watch_c)
    return (out, cl) if watch_c else out


def other_c(netlist, sub, models, vdd, temp, out_pin, run_dir, toggle):
    """The gated flop's D steady (toggle False) or D toggling runs at the internal clock's other
    level: D starts as in the run of the figure (the same operating point), is 1 at the first
    edge (T/2), RESET_B is low from 0.6 T to 0.65 T (Q 0 with C kept: C xor Q, which every edge
    keeps, flips), D is at its level (steady) or 0 (toggling) from 0.75 T and toggling changes
    before every edge from then on; the N_CYCLES window starts at 2 T.  D steady: C holds, so
    the level is C's; D toggling: C moves with CLK and the level is C's with CLK low (then
    C = CLK xor PH, the phase latch's).  [(D, (C at the window's start, end), fJ)]."""
    T = 1.0 / CLOCK_HZ
    total = (2 + N_CYCLES) * T
    out = []
    for level in ((0,) if toggle else (0, 1)):
        moves = [(T / 4, 1), (0.75 * T, 0 if toggle else level)]
        if toggle:
            t, v = 1.25 * T, 1
            while t < total:
                moves.append((t, v))
                t, v = t + T / 2, 1 - v
        deck = energy_deck(netlist, sub, "cornerMOShv.lib", models, vdd, temp, out_pin, N_CYCLES,
                           0 if toggle else 1 - level, moves,
                           reset_pulse=(0.6 * T, 0.65 * T), watch_c=True,
                           what=f"{'toggling' if toggle else 'steady'}, the internal clock's "
                                "other level")
        e, c = _run_energy(deck, Path(run_dir) / f"otherc{level}", vdd, N_CYCLES, True)
        out.append((level, c, e))
    return out


def clk_cap_deck(netlist, sub, models, vdd, temp, out_pin):
    """The gated flop's CLK pin at a rising edge (ramp at the spec's transition), one instance
    per (history, gated / enabled), each on its own CLK source.  All start at the same
    operating point (CLK 0, D 0, RESET_B 1); edges at 5 ns (rising, takes D), 15 ns (falling,
    takes D) and 25 ns (rising, measured).  Histories: h0 D 0 (Q 0); h1 D 1 at 5 ns, RESET_B
    low 8-9 ns, D 0 at 15 ns (Q 0, C at h0's other level: the reset clears Q and keeps C);
    h2 D 1 (Q 1); h3 D 1, RESET_B low 8-9 ns, D 1 at 15 ns (Q 1, C at h2's other level).  At the
    measured edge D equals Q (gated) or D moved to the other value at 20 ns (enabled).
    Returns (deck, [(key, Q before, gated)])."""
    ports = subckt_ports(Path(netlist).read_text(), sub)
    tr = slew_ns() / 0.6                                # ns, 0-100 % ramp
    hist = {"h0": (0, 0, False), "h1": (1, 0, True), "h2": (1, 1, False), "h3": (1, 1, True)}
    lines = [f"* lurdet detff_report: CLK pin charge of {sub} at a rising edge",
             f".lib cornerMOShv.lib {models}", f".include {Path(netlist).resolve()}",
             f".temp {temp}", f"Vvdd vdd 0 {vdd}"]
    keys = []
    for h, (d1, d2, rst) in hist.items():
        for gated in (True, False):
            k = f"{h}{'g' if gated else 'e'}"
            q = d2
            dm = d2 if gated else 1 - d2
            conn = {"CLK": f"c{k}", "D": f"d{k}", "VDD": "vdd", "VSS": "0", "VNW": "vdd",
                    "VPW": "0", "RESET_B": f"r{k}", "Q": f"q{k}"}
            pts, cur = ["0 0"], 0
            for t, v in ((2, d1), (11, d2), (20, dm)):
                if v != cur:
                    pts += [f"{t}n {cur * vdd}", f"{t + tr:.4f}n {v * vdd}"]
                    cur = v
            r = (f"PWL(0 {vdd} 8n {vdd} {8 + tr:.4f}n 0 9n 0 {9 + tr:.4f}n {vdd})" if rst
                 else f"{vdd}")
            lines += [f"X{k} {' '.join(conn[p] for p in ports)} {sub}",
                      f"Vc{k} c{k} 0 PWL(0 0 {5 - tr / 2:.4f}n 0 {5 + tr / 2:.4f}n {vdd} "
                      f"{15 - tr / 2:.4f}n {vdd} {15 + tr / 2:.4f}n 0 {25 - tr / 2:.4f}n 0 "
                      f"{25 + tr / 2:.4f}n {vdd})",
                      f"Vd{k} d{k} 0 PWL({' '.join(pts)})", f"Vr{k} r{k} 0 {r}",
                      f"Cl{k} q{k} 0 {LOAD_PF}p",
                      f".meas tran qc_{k} integ i(Vc{k}) from={25 - tr / 2:.4f}n "
                      f"to={25 + tr / 2:.4f}n",
                      f".meas tran c_{k} find v(x{k}.c) at={25 - tr / 2 - 0.1:.4f}n",
                      f".meas tran qa_{k} find v(q{k}) at=29.5n"]
            keys.append((k, q, gated))
    lines += [".tran 5p 30n", ".end", ""]
    return "\n".join(lines), keys


def clk_cap_ff(netlist, sub, models, vdd, temp, out_pin, run_dir):
    """{"gated": {C level: [fF]}, "enabled": {C level: [fF]}}: the charge the CLK source delivers
    over the rising ramp / VDD, by whether the edge finds D = Q (gated) or not, and by the
    internal clock's level before the edge; every level of each kind must occur."""
    deck, keys = clk_cap_deck(netlist, sub, models, vdd, temp, out_pin)
    m = sim(deck, Path(run_dir) / "clkcap", "clkcap").measures
    out = {"gated": {0: [], 1: []}, "enabled": {0: [], 1: []}}
    for k, q, gated in keys:
        c, qa = m[f"c_{k}"] / vdd, m[f"qa_{k}"] / vdd
        want = q if gated else 1 - q
        if not (c < 0.1 or c > 0.9) or not (qa < 0.1 if want == 0 else qa > 0.9):
            raise ToolError(f"{sub}: CLK capacitance instance {k}: C at {c * vdd:.3g} V, Q at "
                            f"{qa * vdd:.3g} V after the edge (expected Q {want})")
        out["gated" if gated else "enabled"][int(c > 0.5)].append(-m[f"qc_{k}"] / vdd * 1e15)
    for kind, d in out.items():
        if not d[0] or not d[1]:
            raise ToolError(f"{sub}: the CLK capacitance instances reached only one internal "
                            f"clock level with the clock {kind}")
    return out


def spread(values):
    """(least, greatest) of a list of numbers."""
    vals = list(values)
    if not vals:
        raise ToolError("spread of no values")
    return min(vals), max(vals)


def aim(value, ref, max_ratio):
    """(value / ref, met): met while the ratio is at most max_ratio."""
    r = value / ref
    return r, r <= max_ratio


# ---- retention --------------------------------------------------------------------------------

def retention_us(cell, run_dir):
    """The retention time at slow with the clock stopped (the simulation gate's own measurement,
    lurdet.simgate.seq.retention: the least over clock high / low and 0 / 1 stored), in us, and
    whether the output held to the measurement's bound (then the figure is that bound)."""
    from .simgate import seq as sseq
    r = sseq.retention(cell, "slow", run_dir=Path(run_dir) / cell / "retention")
    if r.retention_s is None:
        return r.bound_s * 1e6, True
    return r.retention_s * 1e6, False


# ---- report -----------------------------------------------------------------------------------

def energies(f, net, sub, models_lib, models, vdd, temp, pin, both_edges, run_dir, gated):
    """The energy figures of one flop into f: D toggling, D steady, the partial activities,
    the clock driver's energy on CLK (its Liberty rise capacitance x VDD^2) per cycle; a
    clock-gated flop also its runs' internal-clock levels and the D steady runs at the other
    level."""
    rd = Path(run_dir)
    if gated:
        f["energy_toggle_fj"], runs = energy_fj(net, sub, models_lib, models, vdd, temp, pin,
                                                both_edges, True, rd / "toggle", watch_c=True)
        f["toggle_runs"] = runs + other_c(net, sub, models, vdd, temp, pin, rd / "toggle", True)
        f["energy_steady_fj"], runs = energy_fj(net, sub, models_lib, models, vdd, temp, pin,
                                                both_edges, False, rd / "steady", watch_c=True)
        f["steady_runs"] = runs + other_c(net, sub, models, vdd, temp, pin, rd / "steady",
                                          False)
        f["energy_activity_fj"], f["activity_c"] = activity_fj(
            net, sub, models_lib, models, vdd, temp, pin, both_edges, rd / "activity",
            watch_c=True)
    else:
        f["energy_toggle_fj"] = energy_fj(net, sub, models_lib, models, vdd, temp, pin,
                                          both_edges, True, rd / "toggle")
        f["energy_steady_fj"] = energy_fj(net, sub, models_lib, models, vdd, temp, pin,
                                          both_edges, False, rd / "steady")
        f["energy_activity_fj"] = activity_fj(net, sub, models_lib, models, vdd, temp, pin,
                                              both_edges, rd / "activity")
    f["energy_activity_fj"][0.0] = f["energy_steady_fj"]
    f["energy_activity_fj"][1.0] = f["energy_toggle_fj"]
    f["clk_pin_fj"] = f["clk_cap_ff"] * vdd ** 2


def figures(run_dir):
    k = kit()
    typ = tech.corners()["typ"]
    mine = Lib(REPO / "lib" / f"lurdet_hv_{typ['name']}.lib")
    theirs = Lib(k.stdcell_lib_typ)
    kspice = k.ref / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    out = {}
    for cell in ours():
        pin = [p for p, d in tech.cell(cell)["pins"].items() if d == "output"][0]
        f = liberty_figures(mine, cell, pin, ("rising", "falling"))
        f["transistors"] = transistors_ours(cell)
        net = REPO / "build" / "pex" / f"{cell}.spice"
        energies(f, net, cell, "cornerMOShv.lib", typ["models"], typ["vdd"], typ["temp"], pin,
                 True, Path(run_dir) / cell, clock_gated(cell))
        if clock_gated(cell):
            f["clk_cap_sim_ff"] = clk_cap_ff(net, cell, typ["models"], typ["vdd"], typ["temp"],
                                             pin, Path(run_dir) / cell)
        f["energy_bit_fj"] = f["energy_toggle_fj"] / 2
        f["retention_us"], f["retention_held"] = retention_us(cell, run_dir)
        f["out_pin"] = pin
        out[cell] = f
    f = liberty_figures(theirs, KIT, "Q", ("rising",))
    f["transistors"] = transistors_kit(kspice, KIT)
    energies(f, kspice, KIT, "cornerMOSlv.lib", "mos_tt", 1.2, 25, "Q", False,
             Path(run_dir) / KIT, False)
    f["energy_bit_fj"] = f["energy_toggle_fj"]
    f["retention_us"], f["retention_held"] = None, False
    f["out_pin"] = "Q"
    out[KIT] = f
    sp = {}
    for corner in tech.corners():
        for stage in schmitt.STAGES:
            sp[(stage, corner)] = schmitt.switching_points(PORT, stage, corner,
                                                           run_dir=Path(run_dir) / "schmitt")
    return out, sp


ROWS = [
    ("transistors", "transistors", "{:d}"),
    ("area (um2)", "area_um2", "{:.2f}"),
    ("CLK->Q, rising edge, Q rise / fall (ps)", ("clkq_rising_rise_ps", "clkq_rising_fall_ps"), "{:.0f}"),
    ("CLK->Q, falling edge, Q rise / fall (ps)", ("clkq_falling_rise_ps", "clkq_falling_fall_ps"), "{:.0f}"),
    ("setup, rising edge, D rise / fall (ps)", ("setup_rising_rise_ps", "setup_rising_fall_ps"), "{:.0f}"),
    ("hold, rising edge, D rise / fall (ps)", ("hold_rising_rise_ps", "hold_rising_fall_ps"), "{:.0f}"),
    ("setup, falling edge, D rise / fall (ps)", ("setup_falling_rise_ps", "setup_falling_fall_ps"), "{:.0f}"),
    ("hold, falling edge, D rise / fall (ps)", ("hold_falling_rise_ps", "hold_falling_fall_ps"), "{:.0f}"),
    ("min pulse width, CLK high / low (ps)", ("mpw_high_ps", "mpw_low_ps"), "{:.0f}"),
    ("energy per cycle at 50 MHz, D toggling (fJ)", "energy_toggle_fj", "{:.1f}"),
    ("energy per cycle at 50 MHz, D steady (fJ)", "energy_steady_fj", "{:.1f}"),
    ("energy per bit, D toggling (fJ)", "energy_bit_fj", "{:.1f}"),
    ("CLK pin, rise capacitance (fF)", "clk_cap_ff", "{:.2f}"),
    ("clock driver's energy on CLK per cycle, rise capacitance x VDD^2 (fJ)", "clk_pin_fj",
     "{:.1f}"),
    ("leakage, mean over states (pW)", "leak_pw", "{:.3g}"),
    ("retention at slow, CLK stopped high or low (us)", "retention_us", "{:.0f}"),
    ("clear, RESET_B falls -> Q falls (ps)", "clear_ps", "{:.0f}"),
    ("recovery, rising / falling edge (ps)", ("recovery_rising_ps", "recovery_falling_ps"), "{:.0f}"),
    ("removal, rising / falling edge (ps)", ("removal_rising_ps", "removal_falling_ps"), "{:.0f}"),
    ("min pulse width, RESET_B low (ps)", "mpw_reset_ps", "{:.0f}"),
]


def cell_text(f, key, fmt):
    keys = key if isinstance(key, tuple) else (key,)
    vals = [f.get(k) for k in keys]
    if all(v is None for v in vals):
        return "n/a"
    text = " / ".join("n/a" if v is None else fmt.format(v) for v in vals)
    if key == "retention_us" and f.get("retention_held"):
        text = "> " + text           # held to the end of the measurement
    return text


def pct(a, b):
    return (a - b) / b * 100


def markdown(figs, sp):
    typ = tech.corners()["typ"]
    port, rival, kitf = figs[PORT], figs[RIVAL], figs[KIT]
    cols = columns()
    prod = f"{PROD}: the production flop (static, asynchronous active-low reset, output " \
        f"{figs[PROD]['out_pin']}). " if PROD in figs else ""
    for c in ours():
        if c not in (PORT, RIVAL, PROD):
            prod += (f"{c}: {str(tech.cell(c)['description']).split(':')[0].strip()}, output "
                     f"{figs[c]['out_pin']}. ")
    gated = [c for c in ours() if clock_gated(c)]
    title = "port, rival, production flop" + (", clock-gated flop" if gated else "")
    out = [f"# The DETFFs: {title} and the kit's flop", "",
           "Generated by `python -m lurdet.detff_report` (`make reports`); do not edit.", "",
           f"{PORT}: the keeperless Schmitt-trigger DETFF (its paper, Fig. 3), output "
           f"{port['out_pin']}. {RIVAL}: the keeper-and-CKB DETFF (Fig. 2), output "
           f"{rival['out_pin']}. {prod}{KIT}: the kit's single-edge flop with reset (1.2 V, "
           "typ_1p20V_25C, from its Liberty and netlist; no falling-edge figures).", "",
           f"Timing from the typ Liberty at a CLK and D transition of {slew_ns():g} ns "
           f"(20-80 %) and a {LOAD_PF * 1e3:g} fF load. Energy: ngspice, {CLOCK_HZ / 1e6:g} MHz, "
           f"{LOAD_PF * 1e3:g} fF on the output, the mean of {N_CYCLES} cycles; D changes "
           "half-way between edges before every capturing edge (D toggling) or moves once, before "
           "the cycles measured, and stays (D steady: the mean of 0 and 1). Energy per bit: a "
           "DETFF carries two bits a cycle, the kit's flop one.", "",
           "| figure | " + " | ".join(f"{c} ({typ['vdd']:.1f} V)" for c in ours()) +
           f" | {KIT} (1.2 V) |",
           "|---" * len(cols) + "|---|"]
    for label, key, fmt in ROWS:
        out.append(f"| {label} | " + " | ".join(cell_text(figs[c], key, fmt)
                                                for c in cols) + " |")
    s = tech.cell(PORT)["schmitt"]
    sz = schmitt.size(PORT)
    out += ["", "## Schmitt stages of the port: the equations' targets and ngspice", "",
            f"Eq. (1) and (2) with VTHP {sz['VTHP']:.3f} V and VTHN {sz['VTHN']:.3f} V "
            f"(constant current, {float(s['vth_current_a']) * 1e9:g} nA x W/L, |VDS| = VDD, typ) "
            f"give MP4 = MP7 = {sz['MP4']} um and MN4 = MN7 = {sz['MN4']} um against "
            f"{sz['MP5']} um feedback devices. ngspice: a slow transient ramp of each stage's "
            "input, up and back (`python -m lurdet.schmitt`).", "",
            "| stage | corner | target VSPL (V) | ngspice VSPL (V) | target VSPH (V) | ngspice VSPH (V) |",
            "|---|---|---|---|---|---|"]
    for (stage, corner), v in sorted(sp.items()):
        out.append(f"| {stage} | {corner} | {float(s['vspl']):.2f} | {v['VSPL']:.3f} | "
                   f"{float(s['vsph']):.2f} | {v['VSPH']:.3f} |")
    tcq = {c: np.mean([figs[c][f"clkq_{e}_{x}_ps"] for e in ("rising", "falling")
                       for x in ("rise", "fall")]) for c in (PORT, RIVAL)}
    out += ["", "## The paper's claims, recomputed", "",
            "| claim (port against the conventional DETFF) | paper (40 nm, 0.9 V, 32-bit register, 60 pF) "
            "| here (one flop, typ, 10 fF) |", "|---|---|---|",
            f"| power | {PAPER['power_pct']:+.2f} % | "
            f"{pct(port['energy_toggle_fj'], rival['energy_toggle_fj']):+.1f} % (energy per cycle, D toggling) |",
            f"| Tc-q | {PAPER['tcq_pct']:+.2f} % | {pct(tcq[PORT], tcq[RIVAL]):+.1f} % "
            f"(CLK->Q, mean of both edges and senses: {tcq[PORT]:.0f} ps against {tcq[RIVAL]:.0f} ps) |",
            ""]
    if PROD in figs:
        out += why_production(figs)
    out += activity_section(figs)
    for g in gated:
        out += gated_section(figs, g)
    return "\n".join(out)


def _edges_text(pos):
    return ", ".join(str(x) for x in pos)


def activity_section(figs):
    typ = tech.corners()["typ"]
    n, pats = activity_spec()
    cols = columns()
    acts = [0.0] + sorted(pats) + [1.0]
    what = {0.0: "none (the D steady figure)", 1.0: "every edge (the D toggling figure)"}
    what.update({a: f"before edges {_edges_text(p)}" for a, p in pats.items()})
    head = ("| data activity | D changes | " + " | ".join(
        f"{c} ({typ['vdd']:.1f} V)" for c in ours()) + f" | {KIT} (1.2 V) |")
    rule = "|---|---" + "|---" * len(cols) + "|"
    out = ["## Energy against data activity", "",
           f"Data activity: the fraction of capturing edges at which D differs from Q. Over {n} "
           f"capturing edges (a DETFF: both edges, {n // 2} cycles, numbered from the start of "
           f"the window, odd edges rising, even edges falling; the kit's flop: rising edges, {n} "
           "cycles) D changes a quarter period before the edges listed (half-way between "
           "edges), 0 before the first change; the edges listed keep the clock-gated flop's "
           "gated edges about even over its internal clock's two levels. Activity 0 and 1 are "
           f"the D steady and D toggling figures of the table above ({N_CYCLES} cycles: both "
           f"periodic). Energy from VDD at {CLOCK_HZ / 1e6:g} MHz, typ, {LOAD_PF * 1e3:g} fF on "
           "the output, as above.", "",
           "The clock driver's energy: the bench's CLK is an ideal source, which takes back at "
           "the falling edge most of the charge it gave at the rising edge, so its own energy is "
           "not what a clock tree pays. A driver draws the pin's charge from its supply at each "
           "rising edge and dumps it to ground at the falling one: the Liberty's CLK "
           "rise_capacitance x VDD^2 per cycle (its mean over the states it characterizes).", "",
           "Energy per cycle from VDD (fJ):", "", head, rule]
    for a in acts:
        out.append(f"| {a:g} | {what[a]} | " + " | ".join(
            f"{figs[c]['energy_activity_fj'][a]:.1f}" for c in cols) + " |")
    out += ["", "With the clock driver's energy on CLK (fJ per cycle):", "", head, rule]
    for a in acts:
        out.append(f"| {a:g} | {what[a]} | " + " | ".join(
            f"{figs[c]['energy_activity_fj'][a] + figs[c]['clk_pin_fj']:.1f}" for c in cols)
            + " |")
    return out + [""]


def _worst(f, kind, edges=("rising", "falling")):
    return max(f[f"{kind}_{e}_{x}_ps"] for e in edges for x in ("rise", "fall"))


def gated_section(figs, g):
    """The clock-gated flop beside the production flop and the rival: area, timing, the CLK
    pin with the clock gated and not, the energy's dependence on the internal clock's level,
    and the aims (tech/spec.yaml detff_energy)."""
    f = figs[g]
    others = [c for c in (PROD, RIVAL) if c in figs]
    cols = [g] + others
    vdd = tech.corners()["typ"]["vdd"]
    sim_c = f["clk_cap_sim_ff"]

    def lv(d):
        return " / ".join(f"{np.mean(d[x]):.2f}" for x in (0, 1))

    gat = [v for lv in (0, 1) for v in sim_c["gated"][lv]]
    ena = [v for lv in (0, 1) for v in sim_c["enabled"][lv]]
    rows = [
        ("area (um2)", lambda c: f"{figs[c]['area_um2']:.2f}"),
        ("transistors", lambda c: f"{figs[c]['transistors']}"),
        ("CLK->Q, mean of both edges and senses (ps)", lambda c: f"{_tcq(figs[c]):.0f}"),
        ("CLK->Q, largest over edges and senses (ps)",
         lambda c: f"{_worst(figs[c], 'clkq'):.0f}"),
        ("setup, largest over edges and D senses (ps)",
         lambda c: f"{_worst(figs[c], 'setup'):.0f}"),
        ("hold, largest over edges and D senses (ps)",
         lambda c: f"{_worst(figs[c], 'hold'):.0f}"),
        ("CLK pin, Liberty rise capacitance (range) (fF)",
         lambda c: f"{figs[c]['clk_cap_ff']:.2f} ({figs[c]['clk_cap_range_ff'][0]:.2f}-"
                   f"{figs[c]['clk_cap_range_ff'][1]:.2f})"),
        ("CLK pin, simulated, clock gated (D = Q), C 0 / C 1 (fF)",
         lambda c: lv(sim_c["gated"]) if c == g else "n/a"),
        ("CLK pin, simulated, clock enabled (D != Q), C 0 / C 1 (fF)",
         lambda c: lv(sim_c["enabled"]) if c == g else "n/a"),
        ("CLK pin, simulated, gated / enabled, mean over states (fF)",
         lambda c: f"{np.mean(gat):.2f} / {np.mean(ena):.2f}" if c == g else "n/a"),
        ("energy per cycle, D steady / D toggling (fJ)",
         lambda c: f"{figs[c]['energy_steady_fj']:.1f} / {figs[c]['energy_toggle_fj']:.1f}"),
        ("with the clock driver's energy on CLK, D steady / D toggling (fJ)",
         lambda c: f"{figs[c]['energy_steady_fj'] + figs[c]['clk_pin_fj']:.1f} / "
                   f"{figs[c]['energy_toggle_fj'] + figs[c]['clk_pin_fj']:.1f}"),
    ]
    out = [f"## {g}: the clock-gated flop", "",
           f"{g} clocks {PROD}'s latches with an internal clock C that moves at an edge of CLK "
           "only while D differs from Q: with D = Q the edge moves only the phase latch and the "
           "clock devices at the CLK pin. Timing from the typ Liberty as above. The CLK pin "
           "simulated: the charge the CLK source delivers over a rising ramp (the spec's "
           f"transition, {slew_ns():g} ns 20-80 %) / VDD, one instance per state: Q 0 and 1 with "
           "C at each of its levels before the edge (reached through a RESET_B pulse, which "
           "clears Q and keeps C), D equal to Q at the edge (gated) or not (enabled); a figure "
           "per C level is the mean over Q 0 and 1. The Liberty's figure is the mean over the "
           "characterizer's edges, gated and enabled.", "",
           "| figure | " + " | ".join(cols) + " |", "|---" * (len(cols) + 1) + "|"]
    for label, fn in rows:
        out.append(f"| {label} | " + " | ".join(fn(c) for c in cols) + " |")
    # D steady and D toggling by the internal clock's level
    out += ["", "The energy also depends on the internal clock's level, which a run reaches from "
            "its operating point: with D steady C holds through the gated edges (the level is "
            "C's), with D toggling C moves at every edge (the level is C's while CLK is low, "
            "C xor CLK being the phase latch's). The figures of the tables above are the runs "
            "marked as theirs (D steady: the mean of D held 0 and 1); the other level is reached "
            "through a RESET_B pulse in the settling cycle (one more settling cycle, the same "
            f"{N_CYCLES}-cycle window; C read T/8 after a falling CLK edge):", "",
            "| D | C (CLK low) | energy per cycle (fJ) | run |", "|---|---|---|---|"]
    worst = {}
    for kind, key, fig in (("held", "steady_runs", "the D steady figure"),
                           ("toggling", "toggle_runs", "the D toggling figure")):
        runs = f[key]
        nown = 2 if kind == "held" else 1
        for i, (lvl, c, e) in enumerate(runs):
            if c[0] != c[1]:
                raise ToolError(f"{g}: C with CLK low moved in a D {kind} run (D {lvl}: "
                                f"{c[0]} -> {c[1]})")
            d = f"{lvl} held" if kind == "held" else "toggling"
            out.append(f"| {d} | {c[0]} | {e:.1f} | "
                       f"{fig if i < nown else 'RESET_B pulse, the other level'} |")
        for lvl in {d for d, _, _ in runs}:
            lv = {c[0] for d, c, e in runs if d == lvl}
            if lv != {0, 1}:
                raise ToolError(f"{g}: the D {kind} runs (D {lvl}) reached C {sorted(lv)} only")
        worst[kind] = spread(e for _, _, e in runs)
    lo, hi = worst["held"]
    tlo, thi = worst["toggling"]
    out += ["", f"Spread over D and C: D steady {lo:.1f}-{hi:.1f} fJ (the D steady figure "
            f"{f['energy_steady_fj']:.1f} fJ, the mean of all four "
            f"{np.mean([e for _, _, e in f['steady_runs']]):.1f} fJ); D toggling {tlo:.1f}-"
            f"{thi:.1f} fJ (the D toggling figure {f['energy_toggle_fj']:.1f} fJ). The partial "
            "activities' runs (D 0 before the first change) start with C at "
            + ", ".join(f"{f['activity_c'][a][0]} (activity {a:g})"
                        for a in sorted(f["activity_c"])) + " (CLK low).", ""]
    if PROD in figs:
        out += aims_rows(figs, g, hi, thi)
    return out


def aims_rows(figs, g, steady_worst, toggle_worst):
    """The issue's aims for the clock-gated flop against the production flop, met or not with
    the figures: D steady at most gated_steady_max_ratio of hvdetffr_1's energy per cycle, D
    toggling every edge at most gated_toggle_max_ratio of it; from VDD and with the clock
    driver's energy on CLK."""
    f, r = figs[g], figs[PROD]
    ks = float(tech.spec_entry("detff_energy", "gated_steady_max_ratio"))
    kt = float(tech.spec_entry("detff_energy", "gated_toggle_max_ratio"))
    cases = [
        ("D steady, from VDD", f["energy_steady_fj"], r["energy_steady_fj"], ks),
        ("D steady at the internal clock's costlier level (the spread's greatest), from VDD",
         steady_worst, r["energy_steady_fj"], ks),
        ("D steady, with the clock driver's energy on CLK", f["energy_steady_fj"] + f["clk_pin_fj"],
         r["energy_steady_fj"] + r["clk_pin_fj"], ks),
        ("D steady at the costlier level, with the clock driver's energy on CLK",
         steady_worst + f["clk_pin_fj"], r["energy_steady_fj"] + r["clk_pin_fj"], ks),
        ("D toggling every edge, from VDD", f["energy_toggle_fj"], r["energy_toggle_fj"], kt),
        ("D toggling every edge at the costlier level, from VDD", toggle_worst,
         r["energy_toggle_fj"], kt),
        ("D toggling every edge, with the clock driver's energy on CLK",
         f["energy_toggle_fj"] + f["clk_pin_fj"], r["energy_toggle_fj"] + r["clk_pin_fj"], kt),
        ("D toggling every edge at the costlier level, with the clock driver's energy on CLK",
         toggle_worst + f["clk_pin_fj"], r["energy_toggle_fj"] + r["clk_pin_fj"], kt),
    ]
    out = [f"### {g} against {PROD}: the aims", "",
           f"Energy per cycle at {CLOCK_HZ / 1e6:g} MHz (tech/spec.yaml detff_energy: D steady "
           f"at most {ks:g} x, D toggling every edge at most {kt:g} x {PROD}'s).", "",
           f"| aim | {g} (fJ) | {PROD} (fJ) | ratio | limit | |", "|---|---|---|---|---|---|"]
    for label, v, ref, k in cases:
        ratio, ok = aim(v, ref, k)
        out.append(f"| {label} | {v:.1f} | {ref:.1f} | {ratio:.3f} | <= {k:g} | "
                   f"{'met' if ok else 'not met'} |")
    return out + [""]


def _tcq(f):
    return float(np.mean([f[f"clkq_{e}_{x}_ps"] for e in ("rising", "falling")
                          for x in ("rise", "fall")]))


def why_production(figs):
    """The production flop's topology and its figures against the rival's (the issue's aim:
    CLK->Q and energy per bit no worse than the rival's; storage nodes hardened:
    reports/radiation.md)."""
    port, rival, prod = figs[PORT], figs[RIVAL], figs[PROD]
    t = {c: _tcq(figs[c]) for c in (PORT, RIVAL, PROD)}
    ok_t = t[PROD] <= t[RIVAL]
    ok_e = prod["energy_bit_fj"] <= rival["energy_bit_fj"]
    return [
        f"## {PROD}: why this topology", "",
        f"The port ({PORT}) keeps its state as charge behind pass devices that leave degraded "
        f"levels: it draws a static current ({port['leak_pw'] * 1e-6:.3g} uA mean over states at "
        f"typ), its timing depends on its history, and its floating nodes 1 and 3 hold no "
        f"restoring drive against a strike. The rival ({RIVAL}) restores only the high level "
        f"(pMOS keepers), its low levels float behind nMOS pass devices (retention "
        f"{rival['retention_us']:.0f} us at slow), and its keepers fight every write. "
        f"{PROD} keeps both latches static with full CMOS levels: a transmission gate into a "
        f"NAND with RESET_B and a clocked inverter closing the loop in each latch, one latch "
        f"holding in each clock phase, and a clocked transmission-gate mux into the output "
        f"inverter. Every storage node is driven by a full CMOS stage in its holding phase (a strike "
        f"must overcome a restoring current, not only a node capacitance), no node floats "
        f"(retention: the cell holds with CLK stopped), nothing fights, and RESET_B clears "
        f"both latches at once whatever CLK.", "",
        f"| figure | {PROD} | {RIVAL} | {PROD} against {RIVAL} |", "|---|---|---|---|",
        f"| CLK->Q, mean of both edges and senses (ps) | {t[PROD]:.0f} | {t[RIVAL]:.0f} | "
        f"{pct(t[PROD], t[RIVAL]):+.1f} % ({'met' if ok_t else 'not met'}: no worse than the rival) |",
        f"| energy per bit, D toggling (fJ) | {prod['energy_bit_fj']:.1f} | "
        f"{rival['energy_bit_fj']:.1f} | {pct(prod['energy_bit_fj'], rival['energy_bit_fj']):+.1f} % "
        f"({'met' if ok_e else 'not met'}: no worse than the rival) |",
        f"| area (um2) | {prod['area_um2']:.2f} | {rival['area_um2']:.2f} | "
        f"{pct(prod['area_um2'], rival['area_um2']):+.1f} % |",
        f"| transistors | {prod['transistors']} | {rival['transistors']} | |",
        "", "Critical charge of every storage node: reports/radiation.md.", ""]


def main(argv):
    out = (Path(argv[0]) if argv else REPO / "build" / "reports").resolve()
    try:
        kit()
        figs, sp = figures(REPO / "build" / "run" / "detff_report")
    except (KitError, ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    (out / "detff.md").write_text(markdown(figs, sp))
    (out / "detff.json").write_text(json.dumps({c: {k: v for k, v in f.items()}
                                                for c, f in figs.items()}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
