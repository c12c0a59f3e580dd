"""Independent re-simulation of Liberty timing, power, leakage and capacitance.

  python -m indep gate [--config indep/gate.yaml] [--report FILE]
      every cell of gate.yaml's cells_file, at every corner, in every Liberty directory of
      gate.yaml (build/lib and lib): for a logic cell, every timing arc (cell_rise, cell_fall,
      rise_transition, fall_transition at the configured (slew, load) index points, and the
      timing_sense), rise_power and fall_power at the power points, every leakage_power state,
      cell_leakage_power and each input pin's capacitances; for a sequential cell (a clock pin or
      a state group), CLK->Q of both edges, the four constraints, both pulse widths, every
      leakage_power state and cell_leakage_power.
  python -m indep check LIB CELL PIN RELATED --corner typ|slow [--point=0,0 --point=-1,-1 ...]
                 [--when W]
      one timing arc of one Liberty file (a non-unate input's conditional arc by its when, else
      its default arc, held to the largest over its sensitizing states).
  python -m indep energy LIB CELL --corner typ|slow
      the energy and charge figures of one cell of one Liberty file.
  python -m indep seq LIB CELL --corner typ|slow [--netlist N]
      a double-edge flop: CLK->Q of both edges, setup and hold of both edges, min_pulse_width,
      leakage per state and cell_leakage_power.

Exit 0 when every check passes, 1 when one fails, 2 on bad input (missing Liberty or netlist,
unreadable file, missing tool or kit)."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from . import bench, energy, seq
from .boolfn import FunctionError, depends, expected_arcs
from . import libread
from .libread import LibertyError

CONFIG = bench.REPO / "indep" / "gate.yaml"
# gate.yaml seq keys that the bench reads from tech/spec.yaml (seq_contract, char_seq) now: a
# copy here would be a second statement of the contract that the bench ignores
REMOVED_SEQ_KEYS = {"pushout_floor_ns": "char_seq.pushout_floor_ns",
                    "load_pf": "char_seq.constraint_load_pf",
                    "clkq_d_slew_ns": "char_seq.data_slew_ns",
                    "pulse_clk_slew_ns": "char_seq.mpw_clock_slew_ns",
                    "leak_window_us": "seq_contract.leak_window_us",
                    "leak_edge_slew_ns": "seq_contract.leak_edge_slew_ns",
                    "leak_shunt_ohm": "seq_contract.leak_shunt_ohm"}


def load_config(path):
    path = Path(path)
    if not path.exists():
        raise bench.BenchError(f"gate configuration {path} does not exist")
    cfg = yaml.safe_load(path.read_text())
    for k in ("corners", "cells_file", "lib_dirs", "tables", "points", "tolerance",
              "power_points", "energy_tolerance", "seq", "seq_tolerance", "seq_leakage"):
        if k not in cfg:
            raise bench.BenchError(f"{path}: no '{k}'")
    for name, c in cfg["corners"].items():
        c["name"] = name
    stale = [k for k in (cfg["seq"] or {}) if k in REMOVED_SEQ_KEYS]
    if stale:
        raise bench.BenchError(f"{path}: seq {', '.join(stale)}: the bench reads "
                               + ", ".join(f"tech/spec.yaml {REMOVED_SEQ_KEYS[k]}" for k in stale)
                               + " (the one statement of the flops' contract); remove the copy")
    t = cfg["seq_leakage"]
    if not isinstance(t, dict) or not {"rel", "floor", "floor_default_tol"} <= set(t):
        raise bench.BenchError(f"{path}: seq_leakage needs rel, floor and floor_default_tol")
    for k in energy.KINDS:
        t = cfg["energy_tolerance"].get(k)
        if not isinstance(t, dict) or not {"rel", "floor"} <= set(t):
            raise bench.BenchError(f"{path}: energy_tolerance.{k} needs rel and floor")
    return cfg


def cells(cfg):
    """The cell names of cells_file (one a line, '#' starts a comment)."""
    f = bench.REPO / cfg["cells_file"]
    if not f.exists():
        raise bench.BenchError(f"cell list {f} does not exist")
    names = [ln.split("#")[0].strip() for ln in f.read_text().splitlines()]
    names = [n for n in names if n]
    if not names:
        raise bench.BenchError(f"cell list {f} names no cell")
    return names


def netlist(cfg, cell):
    return bench.REPO / cfg.get("netlist_dir", "build/pex") / f"{cell}.spice"


def signal_ports(cfg, cell):
    """The extracted netlist's ports other than the rails: a logic cell has some."""
    net = netlist(cfg, cell)
    if not net.exists():
        raise bench.BenchError(f"extracted netlist {net} does not exist (run `make pex`)")
    return [p for p in bench.subckt_ports(net.read_text(), cell) if p not in ("VDD", "VSS")]


def timing_arcs(lib_path, cell):
    """(output, related input, when) of every arc the functions ask for: each input an output's
    function depends on, one arc (when None) where the output is unate in it, else one per
    sensitizing state (its when) and the default (when None) (boolfn.expected_arcs)."""
    lib = libread.read(lib_path)
    ins, outs, funcs = libread.directions(libread.cell(lib, cell))
    if not outs:
        raise LibertyError(f"{lib_path}: logic cell {cell} has no output pin")
    for o in outs:
        if not funcs[o]:
            raise LibertyError(f"{lib_path}: {cell}/{o} has no function")
    return [(o, r, w) for o in outs for r in ins if depends(funcs[o], ins, r)
            for w, _ in expected_arcs(funcs[o], ins, r)]


def arc_count_misses(lib_path, cell):
    """Timing groups of the Liberty beyond or short of those the functions ask for, per
    (output, related input)."""
    lib = libread.read(lib_path)
    c = libread.cell(lib, cell)
    ins, outs, funcs = libread.directions(c)
    out = []
    for p in c.get_groups("pin"):
        o = libread.text(p.args[0]) if p.args else None
        if o not in outs:
            continue
        for r in ins:
            have = sum(1 for t in p.get_groups("timing")
                       if libread.text(t.get("related_pin")) == r)
            want = len(expected_arcs(funcs[o], ins, r))
            if have != want:
                out.append(f"{cell}: {have} timing group(s) {r}->{o} in the Liberty, the "
                           f"function asks for {want}")
    return out


def gate_jobs(cfg):
    """[(kind, lib, cell, corner, extra)]: for a logic cell one timing job per arc and one energy
    job, for a sequential cell (a clock pin or a state group in the Liberty) one seq job, per
    corner and Liberty directory; a failure Result for a cell that the Liberty lacks."""
    jobs, fails = [], []
    names = cells(cfg)
    logic = {c: bool(signal_ports(cfg, c)) for c in names}
    for cname, c in cfg["corners"].items():
        for d in cfg["lib_dirs"]:
            lib = bench.REPO / d / c["lib"]
            have = {libread.text(g.args[0]): g for g in libread.read(lib).group.get_groups("cell")
                    if g.args}
            for cell in names:
                if cell not in have:
                    fails.append(energy.Result(lib, cell, cname, failures=[
                        f"cell {cell} of {cfg['cells_file']} is not in the Liberty"]))
                    continue
                if libread.is_seq(have[cell]):
                    if not logic[cell]:
                        fails.append(energy.Result(lib, cell, cname, failures=[
                            f"{cell} has only rails in its netlist but is sequential in the "
                            f"Liberty"]))
                        continue
                    jobs.append(("seq", lib, cell, c, None))
                    continue
                if not logic[cell]:
                    if have[cell].get_groups("pin"):
                        fails.append(energy.Result(lib, cell, cname, failures=[
                            f"{cell} has only rails in its netlist but signal pins in the "
                            f"Liberty"]))
                    continue
                miss = arc_count_misses(lib, cell)
                if miss:
                    fails.append(energy.Result(lib, cell, cname, failures=miss))
                for o, r, w in timing_arcs(lib, cell):
                    jobs.append(("timing", lib, cell, c, (o, r, w)))
                jobs.append(("energy", lib, cell, c, None))
    return jobs, fails


def run_job(cfg, kind, lib, cell, c, arc):
    rd = bench.REPO / "build" / "run" / "resim" / "gate" / f"{lib.parent.name}_{c['name']}_{cell}"
    ml = cfg.get("model_lib", "cornerMOShv.lib")
    if kind == "seq":
        # the decks depend on the Liberty's indices and thresholds only: build/lib and lib share
        # one run folder and each deck runs once
        return seq.check(lib, cell, c, cfg, netlist=netlist(cfg, cell),
                         run_dir=rd.parent / f"seq_{c['name']}_{cell}")
    if kind == "energy":
        return energy.check(lib, cell, c, [tuple(p) for p in cfg["power_points"]],
                            cfg["energy_tolerance"], netlist=netlist(cfg, cell),
                            run_dir=rd.parent / f"energy_{c['name']}_{cell}", model_lib=ml)
    tol = cfg["tolerance"]
    o, r, w = arc
    return bench.check(lib, cell, o, r, c, [tuple(p) for p in cfg["points"]],
                       tables=cfg["tables"], netlist=netlist(cfg, cell), run_dir=rd,
                       model_lib=ml, rel=float(tol["rel"]), abs_s=float(tol["abs_s"]), when=w)


def gate(cfg):
    missing = sorted({str(Path(d) / c["lib"]) for c in cfg["corners"].values()
                      for d in cfg["lib_dirs"] if not (bench.REPO / d / c["lib"]).exists()})
    if missing:
        raise bench.BenchError("Liberty file(s) missing: " + ", ".join(missing)
                               + " (run `make lib`; lib/ holds the committed copies)")
    jobs, fails = gate_jobs(cfg)
    # the energy decks are the long runs and shared by the Liberty directories (energy.simulate
    # runs each deck once): start one per corner first, the copies' checks last
    first = {}
    for n, j in enumerate(jobs):
        if j[0] in ("energy", "seq"):
            first.setdefault((j[0], j[2], j[3]["name"]), n)
    order = sorted(range(len(jobs)), key=lambda n: (0 if n in first.values() else
                                                   1 if jobs[n][0] == "timing" else 2, n))
    # a seq job's copy waits for its first run's decks (the memo's locks): it then runs none
    with ThreadPoolExecutor(max_workers=2) as ex:     # two ngspice processes at a time
        res = dict(zip(order, ex.map(lambda n: run_job(cfg, *jobs[n]), order)))
    return fails + [res[n] for n in range(len(jobs))]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m indep", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("gate")
    g.add_argument("--config", default=str(CONFIG))
    g.add_argument("--report", default=str(bench.REPO / "build" / "reports" / "resim.txt"))
    c = sub.add_parser("check")
    c.add_argument("lib")
    c.add_argument("cell")
    c.add_argument("pin")
    c.add_argument("related")
    c.add_argument("--corner", required=True)
    c.add_argument("--point", action="append", metavar="I,J",
                   help="a slew,load index pair, repeatable; write --point=-1,-1 for negative "
                        "indices (default: gate.yaml's points)")
    c.add_argument("--config", default=str(CONFIG))
    c.add_argument("--netlist")
    c.add_argument("--when", help="a conditional arc's when (e.g. '!A0&A1'); without it a "
                                  "non-unate input's default arc")
    e = sub.add_parser("energy")
    e.add_argument("lib")
    e.add_argument("cell")
    e.add_argument("--corner", required=True)
    e.add_argument("--config", default=str(CONFIG))
    e.add_argument("--netlist")
    q = sub.add_parser("seq")
    q.add_argument("lib")
    q.add_argument("cell")
    q.add_argument("--corner", required=True)
    q.add_argument("--config", default=str(CONFIG))
    q.add_argument("--netlist")
    a = ap.parse_args(argv)
    try:
        cfg = load_config(a.config)
        if a.cmd == "gate":
            results = gate(cfg)
        elif a.corner not in cfg["corners"]:
            raise bench.BenchError(f"unknown corner '{a.corner}' "
                                   f"(known: {', '.join(cfg['corners'])})")
        elif a.cmd == "seq":
            results = [seq.check(a.lib, a.cell, cfg["corners"][a.corner], cfg,
                                 netlist=a.netlist)]
        elif a.cmd == "energy":
            results = [energy.check(a.lib, a.cell, cfg["corners"][a.corner],
                                    [tuple(p) for p in cfg["power_points"]],
                                    cfg["energy_tolerance"], netlist=a.netlist,
                                    model_lib=cfg.get("model_lib", "cornerMOShv.lib"))]
        else:
            pts = ([tuple(int(x) for x in p.split(",")) for p in a.point] if a.point
                   else [tuple(p) for p in cfg["points"]])
            tol = cfg["tolerance"]
            results = [bench.check(a.lib, a.cell, a.pin, a.related, cfg["corners"][a.corner], pts,
                                   tables=cfg["tables"], netlist=a.netlist,
                                   model_lib=cfg.get("model_lib", "cornerMOShv.lib"),
                                   rel=float(tol["rel"]), abs_s=float(tol["abs_s"]),
                                   when=a.when)]
    except (bench.BenchError, LibertyError, FunctionError, ValueError) as e:
        print(f"indep: error: {e}", file=sys.stderr)
        return 2
    ok = all(r.ok for r in results)
    text = "\n".join(r.summary() for r in results) + f"\nresim: {'PASS' if ok else 'FAIL'}\n"
    if a.cmd == "gate":
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(text)
    print(text, end="")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
