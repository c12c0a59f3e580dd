"""make block: the chain through OpenROAD, merged to GDS, signed off with the kit's DRC and deep
LVS, drawn, and summed up.

    python -m lurdet.flow.run [--run-dir DIR] [--no-signoff]

Writes into the run folder (build/run/block/flow): params.tcl, flow.log, chain.def, chain.v,
chain.cdl (write_cdl's netlist), chain.<corner>.spef, gls/, drc/ and lvs/; at stable paths
build/block/chain.gds (the merged GDS: every library cell an instance, as placed) and
build/block/chain.cdl (the schematic the LVS reads: the cells' hand-written subcircuits, then the
netlist); into build/reports: block.png, block.json, block.txt and block/ (timing per corner,
router report).

Exit 0 only when every gate holds: the flow ran, the router left no violation, every row
starts and ends with a tap and no two taps of a row lie more than tap_distance() apart, every
cell's well pins are tied to their rails in the netlist, timing is met at every corner (setup
and hold, the clock propagated through the tree clock_tree_synthesis built) with both clock
edges launching and capturing, the gate-level simulation of the routed netlist (lurdet.flow.gls)
sees the data move on every edge, the kit DRC of the merged GDS is clean and the kit's deep LVS
of that GDS, cells kept as cells, says PASS against the schematic."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .. import REPO, cdl, tech
from ..kit import KitError, kit
from ..verify.common import ToolError, require, tool_run
from . import chain, config, gls, merge

FLOW_TCL = REPO / "block" / "flow.tcl"


def run_openroad(s, run_dir):
    require("openroad")
    params = run_dir / "params.tcl"
    params.write_text(config.params_tcl(s, run_dir))
    env = dict(kit().env())
    env["LURDET_PARAMS"] = str(params)
    env["PYTHONPATH"] = str(REPO) + os.pathsep + env.get("PYTHONPATH", "")
    env.setdefault("OMP_NUM_THREADS", "1")
    log = run_dir / "flow.log"
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = tool_run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                      str(FLOW_TCL)], cwd=run_dir, stdout=f, stderr=subprocess.STDOUT, env=env)
    dt = time.monotonic() - t0
    text = log.read_text(errors="replace")
    if p.returncode != 0 or "LURDET-STEP done" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise ToolError(f"openroad flow failed (exit {p.returncode}); see {log}\n{tail}")
    return text, dt


def parse_log(text):
    out = {"timing": {}, "step_time_s": {}}
    steps = re.findall(r"^LURDET-STEP (\S+) (\d+)", text, re.M)
    for (a, ta), (_, tb) in zip(steps, steps[1:]):
        out["step_time_s"][a] = round((int(tb) - int(ta)) / 1000, 3)
    m = re.search(r"^LURDET-DRT-VIOLATIONS (\d+)", text, re.M)
    out["drt_violations"] = int(m.group(1)) if m else None
    for c, wns, tns, whs, ths in re.findall(
            r"^LURDET-TIMING (\S+) wns (\S+) tns (\S+) hold_wns (\S+) hold_tns (\S+)", text, re.M):
        out["timing"][c] = {"wns_ns": float(wns), "tns_ns": float(tns), "hold_wns_ns": float(whs),
                            "hold_tns_ns": float(ths), "edges": {}}
    # worst slack per launch -> capture edge pair: setup (max) and hold (min)
    for c, mm, l, k, v in re.findall(
            r"^LURDET-EDGE (\S+) (max|min) (rise|fall) (rise|fall) (\S+)", text, re.M):
        if c in out["timing"]:
            e = out["timing"][c]["edges"].setdefault(f"{l}->{k}", {})
            e["setup_ns" if mm == "max" else "hold_ns"] = float(v)
    m = re.search(r"^LURDET-REGISTERS rise (\d+) fall (\d+)", text, re.M)
    out["registers"] = {"rise": int(m.group(1)), "fall": int(m.group(2))} if m else None
    m = re.search(r"^LURDET-CTS sinks (\d+)", text, re.M)
    out["clock_sinks"] = int(m.group(1)) if m else None
    m = re.search(r"Inserted (\d+) hold buffers", text)
    out["hold_buffers"] = int(m.group(1)) if m else 0
    wl = re.findall(r"^Total wire length = ([\d.]+) um", text, re.M)
    out["wirelength_um"] = float(wl[-1]) if wl else None
    m = re.search(r"minarea: (\d+) patch\(es\), (\d+) island", text)
    out["minarea_patches"] = int(m.group(1)) if m else None
    out["minarea_unpatched"] = int(m.group(2)) if m else None
    return out


def def_components(def_path):
    """(rows [(name, x, y, orient, sites, step)], comps [(name, master, x, y, orient)]), DEF units."""
    text = Path(def_path).read_text()
    rows = [(n, int(x), int(y), o, int(nx), int(sx)) for n, x, y, o, nx, sx in re.findall(
        r"^ROW (\S+) \S+ (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0", text, re.M)]
    sect = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    comps = [(n, m, int(x), int(y), o) for n, m, x, y, o in re.findall(
        r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
        sect.group(1) if sect else "")]
    return rows, comps


def tap_check(def_path, cell_widths, dbu=1000):
    """Problems with the taps: each row must start and end with a tap cell and no two taps of a
    row (centre to centre) may be more than tap_distance() apart."""
    tap = tech.row()["tap"]["cell"]
    dmax = tech.tap_distance()
    rows, comps = def_components(def_path)
    problems, worst = [], 0.0
    if not rows:
        return ["no ROW in the DEF"], worst
    for name, x0, y, _, n, step in rows:
        x1 = x0 + n * step
        inrow = sorted((cx, m) for _, m, cx, cy, _ in comps if cy == y and x0 <= cx < x1)
        if not inrow:
            problems.append(f"row {name}: empty")
            continue
        if inrow[0][1] != tap or inrow[0][0] != x0:
            problems.append(f"row {name}: starts with {inrow[0][1]} at {inrow[0][0] / dbu}, "
                            f"not a {tap}")
        last_x, last_m = inrow[-1]
        if last_m != tap or last_x + cell_widths[last_m] != x1:
            problems.append(f"row {name}: ends with {last_m}, not a {tap}")
        centres = [(cx + cell_widths[m] / 2) / dbu for cx, m in inrow if m == tap]
        for a, b in zip(centres, centres[1:]):
            worst = max(worst, b - a)
            if b - a > dmax + 1e-6:
                problems.append(f"row {name}: taps {b - a:.2f} um apart (> {dmax:.2f})")
    return problems, worst


def lvs_cdl(netlist_cdl, out):
    """The schematic for LVS: our hand CDL masters, then the netlist write_cdl wrote."""
    parts = [cdl.schematic(c).read_text() for c in tech.cells()]
    parts.append(Path(netlist_cdl).read_text())
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(parts))
    return out


def body_tie_problems(netlist_cdl):
    """Instances of the netlist whose well pins (VNW, VPW) are not on their rails (VDD, VSS):
    write_cdl writes each master's pins in the order of its hand-written .SUBCKT line."""
    order = {c: cdl.pins(c) for c in tech.cells()}
    ties = tech.body_ties()
    problems, lines = [], []
    for raw in Path(netlist_cdl).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        t = line.split()
        if not t or not t[0].upper().startswith("X") or t[-1] not in order:
            continue
        pins = order[t[-1]]
        if len(t) - 2 != len(pins):
            problems.append(f"{t[0]} ({t[-1]}): {len(t) - 2} nets for pins {' '.join(pins)}")
            continue
        for pin, net in zip(pins, t[1:-1]):
            if pin in ties and net != ties[pin]:
                problems.append(f"{t[0]} ({t[-1]}): {pin} on {net}, not {ties[pin]}")
    return problems


def clock_failures(res):
    """The clocked block's gates on a flow result: timing met at every corner (setup and hold
    slack >= 0), both edges launching and capturing (a rising -> falling and a falling -> rising
    path timed), every flop a register of both edges and a sink of the clock, and the
    gate-level simulation right on every checked edge of both kinds."""
    fails = []
    for c, t in res["timing"].items():
        if t["wns_ns"] < 0 or t["hold_wns_ns"] < 0:
            fails.append(f"timing not met at {c}: setup WNS {t['wns_ns']:.3f} ns, hold WNS "
                         f"{t['hold_wns_ns']:.3f} ns")
        for pair in ("rise->fall", "fall->rise"):
            if "setup_ns" not in t.get("edges", {}).get(pair, {}):
                fails.append(f"no {pair} flop path timed at {c} (both edges must launch and "
                             f"capture)")
    flops = sum(n for c, n in chain.counts().items() if tech.cell(c).get("kind") == "seq")
    if res.get("registers") != {"rise": flops, "fall": flops}:
        fails.append(f"registers per clock edge {res.get('registers')}, not {flops} on each")
    if res.get("clock_sinks") != flops:
        fails.append(f"the clock reaches {res.get('clock_sinks')} sinks, not the {flops} flops")
    g = res.get("gls") or {}
    if not (g.get("pass") and g.get("rising") and g.get("falling")):
        fails.append(f"gate-level simulation: {g.get('mismatch_count')} of {g.get('checked')} "
                     f"samples wrong {g.get('mismatches')}")
    return fails


def flow(run_dir, signoff=True):
    from ..verify import drc, lvs
    t_all = time.monotonic()
    s = config.settings()
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    out_dir = config.OUT
    out_gds, out_cdl = out_dir / f"{s['design']}.gds", out_dir / f"{s['design']}.cdl"
    for stale in (out_gds, out_cdl):       # never leave a previous run's result at these paths
        stale.unlink(missing_ok=True)
    rep = config.REPORTS
    (rep / "block").mkdir(parents=True, exist_ok=True)
    for c in tech.cells():
        if not (config.GDS_DIR / f"{c}.gds").exists():
            raise ToolError(f"{config.GDS_DIR / c}.gds is missing (run `make gds`)")
    if not config.CELL_LEF.exists():
        raise ToolError(f"{config.CELL_LEF} is missing (run `make lef`)")
    text, t_or = run_openroad(s, run_dir)
    res = parse_log(text)
    design = s["design"]
    res.update({"design": design, "die_um": list(s["die"]), "core_um": list(s["core"]),
                "views": str(config.VIEWS), "clock": dict(tech.spec()["clock"]),
                "corners": {c: {"lib": s["lib"][c].name, "rc": s["rc"][c].name}
                            for c in s["corners"]},
                "tap_distance_um": s["tap_distance"], "time_s": {"openroad": round(t_or, 1)}})
    d = run_dir / f"{design}.def"
    widths = {}
    from ..layout.lef import CellView
    for c in tech.cells():
        b = CellView(c, config.GDS_DIR / f"{c}.gds").boundary()
        widths[c] = b.width()
    _, comps = def_components(d)
    count = {}
    for _, m, *_ in comps:
        count[m] = count.get(m, 0) + 1
    res["cells"] = dict(sorted(count.items()))
    res["cell_count"] = sum(count.values())
    # instances the flow added to the register: the clock tree's buffers and the hold buffers
    # (OpenROAD names them clkbuf_* and hold*)
    res["clock_buffers"] = sum(1 for n, m, *_ in comps if n.startswith("clkbuf_"))
    res["hold_buffer_instances"] = sum(1 for n, m, *_ in comps if re.match(r"hold\d+$", n))
    t0 = time.monotonic()
    res["gls"] = gls.gate(run_dir / f"{design}.v", run_dir=run_dir / "gls")
    res["time_s"]["gls"] = round(time.monotonic() - t0, 1)
    tp, worst = tap_check(d, widths)
    res["tap_problems"], res["tap_worst_um"] = tp, round(worst, 3)
    t0 = time.monotonic()
    gds = merge.merged(d, out_gds, design, merge.lefs(), run_dir=run_dir)
    cdl_lvs = lvs_cdl(run_dir / f"{design}.cdl", out_cdl)
    res["body_tie_problems"] = body_tie_problems(run_dir / f"{design}.cdl")
    labels = merge.port_labels(gds, design)
    res["port_labels"] = {k: sorted(set(f"{a}/{b}" for a, b in v)) for k, v in labels.items()}
    res["time_s"]["merge"] = round(time.monotonic() - t0, 1)
    from ..layout.render import png
    png(gds, rep / "block.png", 800, 720)
    if signoff:
        t0 = time.monotonic()
        r = drc(gds, design, run_dir / "drc")
        res["drc"] = {"clean": r.clean, "count": r.count, "by_rule": r.by_rule}
        res["time_s"]["drc"] = round(time.monotonic() - t0, 1)
        t0 = time.monotonic()
        r = lvs(gds, cdl_lvs, design, run_dir / "lvs", deep=True)
        res["lvs"] = {"status": r.status, "mode": "deep"}
        res["time_s"]["lvs"] = round(time.monotonic() - t0, 1)
    res["time_s"]["total"] = round(time.monotonic() - t_all, 1)
    fails = []
    if res["drt_violations"] != 0:
        fails.append(f"router left {res['drt_violations']} violation(s)")
    if res["minarea_unpatched"]:
        fails.append(f"{res['minarea_unpatched']} min-area island(s) left unpatched")
    fails += tp
    fails += [f"well pin not tied: {p}" for p in res["body_tie_problems"]]
    lim = (rep / "block" / "limits.rpt").read_text()
    if "VIOLATED" in lim:
        fails.append(f"slew / capacitance / fanout / pulse width / period limits violated (see "
                     f"{rep / 'block' / 'limits.rpt'})")
    par = (rep / "block" / "parasitics.rpt").read_text()
    if not ("Found 0 unannotated drivers" in par and "Found 0 partially unannotated" in par):
        fails.append(f"nets without extracted parasitics (see {rep / 'block' / 'parasitics.rpt'})")
    if set(res["timing"]) != set(s["corners"]):
        fails.append(f"timing reported for {sorted(res['timing'])}, not {s['corners']}")
    fails += clock_failures(res)
    for port in chain.ports() + [s["vdd"], s["vss"]]:
        if port not in labels:
            fails.append(f"merged GDS has no label for port {port}")
    if signoff:
        if not res["drc"]["clean"]:
            fails.append(f"kit DRC: {res['drc']['count']} error(s) {res['drc']['by_rule']}")
        if res["lvs"]["status"] != "PASS":
            fails.append(f"kit deep LVS: {res['lvs']['status']} (see {run_dir / 'lvs'})")
    if config.VIEWS != config.VIEWS_DEFAULT:
        fails.append(f"cell views from {config.VIEWS} (LURDET_VIEWS), not build/: development "
                     f"only")
    res["gate_failures"] = fails
    (rep / "block.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    (rep / "block.txt").write_text(summary(res))
    return res


def summary(r):
    die = r["die_um"]
    L = [f"block {r['design']}: {r['cell_count']} cells {r['cells']}"]
    if r.get("views") != str(config.VIEWS_DEFAULT):
        L.append(f"VIEWS {r.get('views')} (LURDET_VIEWS: development stand-ins, not sign-off)")
    L += [f"die {die[2] - die[0]:.2f} x {die[3] - die[1]:.2f} um, core {r['core_um']}",
          f"routed wirelength {r['wirelength_um']} um, router violations {r['drt_violations']}, "
          f"min-area patches {r['minarea_patches']}",
          f"taps: worst spacing {r['tap_worst_um']} um (limit {r['tap_distance_um']:.2f})"]
    ck = r.get("clock", {})
    L.append(f"clock {ck.get('name')} on {ck.get('port')}, period {ck.get('period_ns')} ns, both "
             f"edges: {r.get('clock_sinks')} sinks, {r.get('clock_buffers')} clock buffer(s), "
             f"{r.get('hold_buffer_instances')} hold buffer(s); registers per edge "
             f"{r.get('registers')}")
    for c, t in r["timing"].items():
        cc = r["corners"].get(c, {})
        L.append(f"timing {c} ({cc.get('lib')}, {cc.get('rc')}): WNS {t['wns_ns']:.3f} ns, "
                 f"TNS {t['tns_ns']:.3f} ns, hold WNS {t['hold_wns_ns']:.3f} ns, hold TNS "
                 f"{t['hold_tns_ns']:.3f} ns")
        L.append(f"  per launch->capture edge (setup / hold ns): " + ", ".join(
            f"{k} {e.get('setup_ns', float('nan')):.3f} / {e.get('hold_ns', float('nan')):.3f}"
            for k, e in sorted(t["edges"].items())))
    g = r.get("gls")
    if g:
        L.append(f"gate-level simulation (Icarus, routed netlist): {g['edges']} edges, "
                 f"{g['checked']} samples checked ({g['rising']} after rising, {g['falling']} "
                 f"after falling edges), {g['mismatch_count']} wrong: "
                 f"{'PASS' if g['pass'] else 'FAIL'}")
    if "drc" in r:
        L.append(f"kit DRC: {'clean' if r['drc']['clean'] else r['drc']}")
        L.append(f"kit LVS ({r['lvs']['mode']}): {r['lvs']['status']}")
    L.append("run time (s): " + ", ".join(f"{k} {v}" for k, v in r["time_s"].items()))
    L.append("gates: " + ("all hold" if not r["gate_failures"] else "; ".join(r["gate_failures"])))
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run-dir", default=str(config.RUN / "flow"))
    ap.add_argument("--no-signoff", action="store_true", help="skip the kit DRC and LVS")
    a = ap.parse_args(argv)
    try:
        kit()
        r = flow(a.run_dir, signoff=not a.no_signoff)
    except (KitError, ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    sys.stdout.write(summary(r))
    return 1 if r["gate_failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
