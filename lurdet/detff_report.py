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
    """Our DETFFs in the report, in column order: the port, the rival, the production flop."""
    return tuple(c for c in (PORT, RIVAL, PROD) if c in tech.cells())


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

def energy_deck(netlist, sub, models_lib, models, vdd, temp, out_pin, both_edges, toggle,
                level=0):
    """One ngspice deck: the flop clocked at CLOCK_HZ, D toggling before every capturing edge
    (or steady at `level`, reached by one move in the settling cycle: a level held since the
    operating point would leave the port's pass-device nodes at the rail, which no data stream
    does), the energy drawn from VDD per cycle over N_CYCLES after one settling cycle."""
    ports = subckt_ports(Path(netlist).read_text(), sub)
    T = 1.0 / CLOCK_HZ
    tr = slew_ns() * 1e-9 / 0.6                       # 20-80 % slew -> 0-100 % ramp
    total = (N_CYCLES + 1) * T
    # CLK rises at T/2 + k T, falls at k T (k >= 1); D changes half-way between edges
    changes = []
    start = 0 if toggle else 1 - level
    if toggle:
        step = T / 2 if both_edges else T
        t, v = T / 4, 1
        while t < total:
            changes.append((t, v))
            t, v = t + step, 1 - v
    else:
        changes.append((T / 4, level))
    pts = [f"0 {start * vdd}"]
    cur = start
    for t, v in changes:
        pts += [f"{t:.6e} {cur * vdd}", f"{t + tr:.6e} {v * vdd}"]
        cur = v
    conn = {"CLK": "clk", "D": "d", "VDD": "vdd", "VSS": "0", "VNW": "vdd", "VPW": "0",
            "RESET_B": "vdd", "Q": "q", "Q_N": "qn"}
    inst = f"Xdut {' '.join(conn.get(p, p.lower()) for p in ports)} {sub}"
    lines = [f"* lurdet detff_report: energy of {sub}, D {'toggling' if toggle else 'steady'}",
             f".lib {models_lib} {models}", f".include {Path(netlist).resolve()}",
             f".temp {temp}", f"Vvdd vdd 0 {vdd}",
             f"Vclk clk 0 PULSE(0 {vdd} {T / 2 - tr / 2:.6e} {tr:.6e} {tr:.6e} "
             f"{T / 2 - tr:.6e} {T:.6e})",
             f"Vd d 0 PWL({' '.join(pts)})", inst,
             f"Cload {conn[out_pin]} 0 {LOAD_PF}p",
             f".tran 5p {total:.6e}",
             f".meas tran qvdd integ i(Vvdd) from={T:.6e} to={total:.6e}",
             ".end", ""]
    return "\n".join(lines)


def energy_fj(netlist, sub, models_lib, models, vdd, temp, out_pin, both_edges, toggle, run_dir):
    """Energy per cycle (fJ); D steady: the mean of D held at 0 and at 1."""
    out = []
    for level in ((0,) if toggle else (0, 1)):
        deck = energy_deck(netlist, sub, models_lib, models, vdd, temp, out_pin, both_edges,
                           toggle, level)
        m = sim(deck, Path(run_dir) / f"level{level}", "energy").measures
        out.append(-m["qvdd"] * vdd / N_CYCLES * 1e15)
    return sum(out) / len(out)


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
        for tog in (True, False):
            f[f"energy_{'toggle' if tog else 'steady'}_fj"] = energy_fj(
                net, cell, "cornerMOShv.lib", typ["models"], typ["vdd"], typ["temp"], pin, True,
                tog, Path(run_dir) / cell / ("toggle" if tog else "steady"))
        f["energy_bit_fj"] = f["energy_toggle_fj"] / 2
        f["retention_us"], f["retention_held"] = retention_us(cell, run_dir)
        f["out_pin"] = pin
        out[cell] = f
    f = liberty_figures(theirs, KIT, "Q", ("rising",))
    f["transistors"] = transistors_kit(kspice, KIT)
    for tog in (True, False):
        f[f"energy_{'toggle' if tog else 'steady'}_fj"] = energy_fj(
            kspice, KIT, "cornerMOSlv.lib", "mos_tt", 1.2, 25, "Q", False, tog,
            Path(run_dir) / KIT / ("toggle" if tog else "steady"))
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
    out = ["# The DETFFs: port, rival, production flop and the kit's flop", "",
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
    return "\n".join(out)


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
