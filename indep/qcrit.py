"""The independent check of the flops' critical charges (build/reports/qcrit.json, made by
lurdet.radiation.qcrit): for one storage node per flop and corner (the weakest per-node least with a figure, at its
strike time and tf),
a strike of FACTORS[0] x Qcrit must not upset the flop and one of FACTORS[1] x Qcrit must.

    python3 -m indep.qcrit [--json build/reports/qcrit.json] [--cells C1,C2] [--corners typ,slow]

Shares no code with lurdet/ (its own cell reading, deck, strike and ngspice call through
bench.run_ngspice).  Of qcrit.json it takes the figures, the node, CLK level and stored value
they belong to, and the direction the figure was found with (`pull`); the conditions of the
strike it states itself (COND) and checks that the file was made under them.

One deck per flop and corner, three instances of the cell, each with its own sources:
  - the supply and every source's start level ramp up from 0 V over COND t_pu (no operating
    point: `uic`); D starts at the other value, comes to the stored one over a linear ramp
    and stays; CLK's storing edges (a double-edge flop: two, one of each kind, the last leaving
    CLK at the node's level; a rising-edge flop: rising, falling, rising and, for CLK low, a last
    falling edge) follow `history` after D's ramp ends, `phase` apart; the strike comes the record's
    t_after_ns after the last edge starts (one of SWEEP's times);
  - the strike: an independent EXP current source (V1 0, V2 I0, TD1 = TD2 = the strike, TAU1 tr,
    TAU2 tf, the record's tf_ps: I0 (exp(-t/tf) - exp(-t/tr)), charge I0 (tf - tr)) between the node and ground,
    out of the node when `pull` is down, into it when up;
  - a third instance stores the other value with no strike: the node's level there and in the
    struck ones, read `sample_lead` before the strike, must lie on the sides `pull` says (the
    struck node above the other when pulled down), else the check fails (a wrong direction);
  - upset: the output, `check` after the strike, is not within VDD / 2 of the rail of the state
    (a Q_N output is the inverse of the state); before the strike it must be within it.
Time steps: ngspice chooses (.tran TSTOP/50 TSTOP), with a time point forced every 2 ps for
the first 40 ps of the strike, every 10 ps to 300 ps and every 100 ps to 1.5 ns (a 0 V PWL
source's corners), a grid of its own (the characterizer's breakpoints differ).

Cost: one ngspice run per flop and corner (3 instances), about 1.5 to 3 s each on one core.
"""
import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import bench

FACTORS = (0.9, 1.1)
JSON = bench.REPO / "build" / "reports" / "qcrit.json"
CONFIG = bench.REPO / "indep" / "gate.yaml"
# the conditions of the figures (lurdet.radiation.qcrit's docstring), stated again here; the
# file's settings must equal them
COND = {"tr_ps": 5.0, "check_ns": 10.0, "supply_ramp_ns": 0.1, "d_settle_ns": 0.1,
        "ramp_ps": 50.0 / 0.6, "history_ns": 2.0, "phase_ns": 0.05 / 0.6 + 2.5,
        "sample_lead_ps": 10.0, "load_pf": 0.015}
# the sweep: strike times after the last edge starts (ns) and fall times (ps) of the figures
SWEEP = {"strike_times_ns": [0.02, 0.05, 0.1, 0.2, 0.5, 1.0, round(0.05 / 0.6 + 2.5, 6)],
         "tf_ps": [20.0, 50.0, 100.0]}
# the kit's flop (its 1.2 V library): netlist, models and the inputs other than CLK and D
KIT = {"sg13g2_dfrbp_1": {
    "netlist": "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    "model_lib": "cornerMOSlv.lib",
    "corners": {"typ": {"models": "mos_tt", "vdd": 1.20, "temp": 25},
                "slow": {"models": "mos_ss", "vdd": 1.08, "temp": 125}},
    "clock": "CLK", "data": "D", "out": "Q", "invert": False, "ties": {"RESET_B": 1},
    "edges": "rising"}}
GRID_PS = ([2.0 * k for k in range(21)] + [40.0 + 10 * k for k in range(1, 27)]
           + [300.0 + 100 * k for k in range(1, 13)])


@dataclass
class Flop:
    name: str
    netlist: Path
    model_lib: str
    corners: dict
    clock: str
    data: str
    out: str
    invert: bool
    ties: dict
    edges: str


def _ours(cell, cfg, netlist=None):
    y = bench.REPO / "cells" / cell / "cell.yaml"
    if not y.exists():
        raise bench.BenchError(f"unknown cell {cell}: no {y}")
    m = yaml.safe_load(y.read_text())
    pins = m.get("pins") or {}
    outs = [p for p, d in pins.items() if d == "output"]
    if m.get("kind") != "seq" or len(outs) != 1:
        raise bench.BenchError(f"{cell}: not a flop with one output ({y})")
    fn = str((m.get("function") or {}).get(outs[0], "")).replace(" ", "")
    if fn not in ("IQ", "!IQ"):
        raise bench.BenchError(f"{cell}: output function '{fn}'")
    clock, data = m.get("clock"), str(m.get("next_state"))
    ties = {}
    for p, d in pins.items():
        if d == "input" and p not in (clock, data):
            r = m.get("reset") or {}
            if r.get("pin") != p or r.get("active") not in ("low", "high"):
                raise bench.BenchError(f"{cell}: input {p} has no level the bench knows")
            ties[p] = 1 if r["active"] == "low" else 0
    return Flop(cell, Path(netlist) if netlist else
                bench.REPO / cfg.get("netlist_dir", "build/pex") / f"{cell}.spice",
                cfg.get("model_lib", "cornerMOShv.lib"), cfg["corners"], clock, data, outs[0],
                fn == "!IQ", ties, "both" if m.get("edges") == "both" else str(m.get("edges")))


def flop_of(cell, cfg, netlist=None):
    if cell in KIT:
        k = KIT[cell]
        root = bench.spiceinit().parents[2]          # <PDK_ROOT>/ihp-sg13g2
        return Flop(cell, Path(netlist) if netlist else root / k["netlist"], k["model_lib"],
                    k["corners"], k["clock"], k["data"], k["out"], k["invert"], dict(k["ties"]),
                    k["edges"])
    return _ours(cell, cfg, netlist)


def clock_levels(f, level):
    if f.edges == "both":
        return [1 - level, level]
    if f.edges == "rising":
        return [1, 0, 1] + ([] if level else [0])
    raise bench.BenchError(f"{f.name}: edges '{f.edges}'")


def pick(corner_rec):
    """The weakest per-node least that has a figure (bound ''), with the direction of its
    (node, CLK level, stored value) from the file's levels, or None."""
    fig = [n for n in corner_rec.get("least") or [] if n.get("bound", "") == ""]
    if not fig:
        return None
    rec = dict(min(fig, key=lambda n: n["qcrit_fc"]))
    lv = [x for x in corner_rec.get("levels") or [] if (x["node"], x["phase"], x["stored"])
          == (rec["node"], rec["phase"], rec["stored"])]
    if len(lv) != 1:
        raise bench.BenchError(f"no level record of {rec['node']} (CLK {rec['phase']}, IQ "
                               f"{rec['stored']})")
    rec["pull"] = lv[0]["pull"]
    return rec


@dataclass
class Result:
    cell: str
    corner: str
    node: str = ""
    phase: str = ""
    stored: int = 0
    qcrit_fc: float = 0.0
    upsets: dict = field(default_factory=dict)      # factor -> bool
    levels: dict = field(default_factory=dict)      # 'struck' / 'other' -> V
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures

    def summary(self):
        up = ", ".join(f"{x:g} x: {'upset' if u else 'no upset'}" for x, u in self.upsets.items())
        return (f"qcrit {self.cell} @ {self.corner}: {self.node} CLK {self.phase} IQ {self.stored} "
                f"Qcrit {self.qcrit_fc:.3f} fC ({up}): {'PASS' if self.ok else 'FAIL'}"
                + "".join(f"\n  {f}" for f in self.failures))


def _pwl(pts):
    return "PWL(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in pts) + ")"


def check_settings(data, path):
    s = data.get("settings") or {}
    bad = [k for k, v in COND.items() if k not in s or abs(float(s[k]) - v) > 1e-6 * max(1, v)]
    for k, v in SWEEP.items():
        got = s.get(k)
        if not isinstance(got, list) or len(got) != len(v) or any(
                abs(float(a) - b) > 1e-6 * max(1, b) for a, b in zip(got, v)):
            raise bench.BenchError(f"{path}: made under other conditions than the bench's "
                                   f"({k} {got}, bench {v})")
    if bad:
        raise bench.BenchError(f"{path}: made under other conditions than the bench's "
                               f"({', '.join(f'{k} {s.get(k)} (bench {COND[k]:g})' for k in bad)})")


def deck(f, corner, rec, factors):
    """(text, strike time): instances 0..n-1 struck with factor x Qcrit, instance n the other
    value, unstruck."""
    V = float(corner["vdd"])
    c = {k: v for k, v in COND.items()}
    tpu, r, ph = c["supply_ramp_ns"] * 1e-9, c["ramp_ps"] * 1e-12, c["phase_ns"] * 1e-9
    lv = 1 if rec["phase"] == "high" else 0
    levels = clock_levels(f, lv)
    t_first = tpu + c["d_settle_ns"] * 1e-9 + r + c["history_ns"] * 1e-9
    t_after = float(rec["t_after_ns"]) * 1e-9
    if not any(abs(t_after - x * 1e-9) < 1e-15 for x in SWEEP["strike_times_ns"]):
        raise bench.BenchError(f"strike time {rec['t_after_ns']} ns is not one of the sweep's")
    ts = t_first + (len(levels) - 1) * ph + t_after     # the last edge, then t_after
    t_chk = ts + c["check_ns"] * 1e-9
    t_end = t_chk + 0.1e-9
    tr, tf = c["tr_ps"] * 1e-12, float(rec["tf_ps"]) * 1e-12
    ports = bench.subckt_ports(f.netlist.read_text(errors="replace"), f.name)
    want = {f.clock, f.data, f.out, "VDD", "VSS", *f.ties}
    missing = sorted(want - set(ports))
    if missing:
        raise bench.BenchError(f"{f.netlist}: {f.name} lacks port(s) {missing}")
    L = [f"* indep qcrit: {f.name} at {corner['models']} {V} V {corner['temp']} C",
         f".lib {f.model_lib} {corner['models']}",
         f".include {f.netlist.resolve()}",
         f".temp {corner['temp']}",
         f"Vsupply vdd 0 {_pwl([(0, 0), (tpu, V)])}",
         "Vgrid grid 0 " + _pwl([(ts + g * 1e-12, 0) for g in GRID_PS]), "Rgrid grid 0 1"]
    M = []
    runs = [(k, rec["stored"], x) for k, x in enumerate(factors)] + \
        [(len(factors), 1 - rec["stored"], None)]
    for k, iq, x in runs:
        nodes = {"VDD": "vdd", "VSS": "0", "VNW": "vdd", "VPW": "0", f.clock: f"c{k}",
                 f.data: f"d{k}", f.out: f"q{k}"}
        for p, t in f.ties.items():
            nodes[p] = f"t{k}_{p}"
            L.append(f"Vt{k}_{p} t{k}_{p} 0 {_pwl([(0, 0), (tpu, t * V)])}")
        clk = [(0, 0), (tpu, (1 - levels[0]) * V)]
        cur = 1 - levels[0]
        for e, lvl in enumerate(levels):
            t = t_first + e * ph
            clk += [(t, cur * V), (t + r, lvl * V)]
            cur = lvl
        td = t_first - c["history_ns"] * 1e-9 - r
        dat = [(0, 0), (tpu, (1 - iq) * V), (td, (1 - iq) * V), (td + r, iq * V)]
        L += [f"Vc{k} c{k} 0 {_pwl(clk)}", f"Vd{k} d{k} 0 {_pwl(dat)}",
              f"X{k} " + " ".join(nodes.get(p, f"open{k}_{p}") for p in ports) + f" {f.name}",
              f"Cl{k} q{k} 0 {c['load_pf']}p"]
        node = nodes[rec["node"]] if rec["node"] in ports else f"x{k}.{rec['node']}"
        if x is not None:
            i0 = x * rec["qcrit_fc"] * 1e-15 / (tf - tr)
            a, b = (node, "0") if rec["pull"] == "down" else ("0", node)
            L.append(f"Istrike{k} {a} {b} EXP(0 {i0:.6e} {ts:.6e} {tr:.6e} {ts:.6e} {tf:.6e})")
        M += [f".meas tran lvl{k} FIND v({node}) AT={ts - c['sample_lead_ps'] * 1e-12:.9e}",
              f".meas tran pre{k} FIND v(q{k}) AT={ts - 1e-12:.9e}",
              f".meas tran post{k} FIND v(q{k}) AT={t_chk:.9e}"]
    L += [".option rshunt=1e15", f".tran {t_end / 50:.4e} {t_end:.9e} uic"]
    return "\n".join(L + M + [".end", ""]), len(runs)


def check_one(f, corner_name, corner, rec, factors=FACTORS, run_dir=None):
    res = Result(f.name, corner_name, rec["node"], rec["phase"], rec["stored"], rec["qcrit_fc"])
    V = float(corner["vdd"])
    text, n = deck(f, corner, rec, factors)
    rd = Path(run_dir or bench.REPO / "build" / "run" / "resim" / "qcrit")
    meas, _ = bench.run_ngspice(text, rd, f"qcrit_{f.name}_{corner_name}")
    for k in range(n):
        if any(f"{m}{k}" not in meas for m in ("lvl", "pre", "post")):
            raise bench.BenchError(f"no level for instance {k} in {rd}/qcrit_{f.name}_{corner_name}.log")
    res.levels = {"struck": meas["lvl0"], "other": meas[f"lvl{n - 1}"]}
    for k in range(n - 1):
        above = meas[f"lvl{k}"] > meas[f"lvl{n - 1}"]
        if above != (rec["pull"] == "down"):
            res.failures.append(f"direction: the node holds {meas[f'lvl{k}']:.3f} V, "
                                f"{meas[f'lvl{n - 1}']:.3f} V with the other value stored, but "
                                f"qcrit.json pulls it {rec['pull']}")
    for k in range(n):
        iq = rec["stored"] if k < n - 1 else 1 - rec["stored"]
        want = (1 - iq if f.invert else iq) * V
        if abs(meas[f"pre{k}"] - want) > V / 2:
            res.failures.append(f"instance {k}: the output reads {meas[f'pre{k}']:.3f} V before the "
                                f"strike, not the state written ({want:g} V)")
        if k < n - 1:
            res.upsets[factors[k]] = abs(meas[f"post{k}"] - want) > V / 2
        elif abs(meas[f"post{k}"] - want) > V / 2:
            res.failures.append("the unstruck instance lost its state")
    for x, u in res.upsets.items():
        if (x < 1) == u:
            res.failures.append(f"{x:g} x Qcrit ({x * rec['qcrit_fc']:.3f} fC): "
                                f"{'an upset' if u else 'no upset'}, expected "
                                f"{'none' if x < 1 else 'one'}")
    return res


def check(json_path=JSON, cells=None, corners=None, factors=FACTORS, netlists=None, run_dir=None,
          config=CONFIG):
    """[Result] for every flop and corner of the file (or those asked)."""
    path = Path(json_path)
    if not path.exists():
        raise bench.BenchError(f"{path} does not exist (run `make radiation`)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise bench.BenchError(f"{path}: not JSON ({e})") from None
    check_settings(data, path)
    cfg = yaml.safe_load(Path(config).read_text())
    out = []
    todo = data.get("cells") or {}
    for cell in cells or list(todo):
        if cell not in todo:
            raise bench.BenchError(f"{path}: no cell {cell}")
        f = flop_of(cell, cfg, (netlists or {}).get(cell))
        for cn, r in todo[cell]["corners"].items():
            if corners and cn not in corners:
                continue
            if cn not in f.corners:
                raise bench.BenchError(f"{cell}: corner {cn} unknown to the bench")
            corner = f.corners[cn]
            if abs(float(corner["vdd"]) - float(r["vdd"])) > 1e-9:
                raise bench.BenchError(f"{path}: {cell} @ {cn} at {r['vdd']} V, the bench's "
                                       f"corner at {corner['vdd']} V")
            rec = pick(r)
            if rec is None:
                out.append(Result(cell, cn, failures=["no storage node with a figure"]))
                continue
            out.append(check_one(f, cn, corner, rec, factors,
                                 Path(run_dir) / cell if run_dir else None))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m indep.qcrit", description=__doc__.split("\n\n")[0])
    ap.add_argument("--json", default=str(JSON))
    ap.add_argument("--cells")
    ap.add_argument("--corners")
    a = ap.parse_args(argv)
    try:
        res = check(a.json, a.cells.split(",") if a.cells else None,
                    a.corners.split(",") if a.corners else None)
    except (bench.BenchError, OSError, ValueError, KeyError) as e:
        print(f"indep: error: {e}", file=sys.stderr)
        return 2
    ok = all(r.ok for r in res)
    print("\n".join(r.summary() for r in res) + f"\nqcrit indep: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
