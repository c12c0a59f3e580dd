"""python -m lurdet.simgate [functional|ties|leakage|tielevel|seq|all] [--cells C1,C2]
                          [--corners typ,slow] [--report FILE]

Runs the simulation gates on build/pex (and, for ties, on build/gds) and prints one line per
check; exits 1 when any check fails, 2 on bad input or a missing tool or input.  functional,
ties (the body ties of the tap context) and leakage take the logic cells; tielevel the tie cells
(kind: tie: the output's level with tech/spec.yaml tie.current_a drawn, lurdet.simgate.dc.
tie_level); seq takes the seq cells (lurdet.simgate.seq: the four
D-before-edge cases, transparency, a reset's clear, hold, recovery and removal cases, retention,
supply current per state, the Verilog model on the same edges; lurdet.simgate.seqcases: the
asynchronous sampling grid, gated then changed, the reset near each edge and with the clock
gated, and for a clock-gated cell the energy per gated edge)."""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import REPO, tech
from ..kit import KitError, kit
from ..verify.common import ToolError
from . import dc, functional, seq, seqcases
from .model import ModelError
from .netlist import NetlistError
from .seq import SeqError

JOBS = 2   # at most two ngspice processes at a time


def run_functional(cells, corners, out):
    cases = functional.cases(cells, corners)
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        results = list(ex.map(lambda cc: functional.check(*cc), cases))
    for r in results:
        out.append(r.summary())
    return all(r.ok for r in results)


def run_ties(cells, out):
    ok = True
    for c in cells:
        pos = dc.body_ties(c, "hvtap")
        neg = dc.body_ties(c, "hvfill_1")
        good = pos.tied() and neg.untied()
        ok &= good
        out.append(f"body ties {c}: {'PASS' if good else 'FAIL'}\n  {pos.summary()} "
                   f"(must be VSS/VDD)\n  {neg.summary()} (must NOT be the rails)")
    return ok


def run_leakage(corners, out):
    ok = True
    for k in corners:
        r = dc.leakage(k)
        ok &= r.ok
        out.append(r.summary())
    return ok


def run_tielevel(cells, corners, out):
    ok = True
    for k in corners:
        r = dc.tie_level(k, cells)
        ok &= r.ok
        out.append(r.summary())
    return ok


def run_seq(cells, corners, out, figures):
    """Every seq gate of every seq cell at every corner; retention is measured to its bound at
    every corner (the slow figure is the one reports/detff.md names).  `figures` gains the
    numbers for build/reports/simgate.json."""
    ok = True
    for c in cells:
        for k in corners:
            e = seq.edges(c, k)
            v = seq.verilog(e)
            r = seq.retention(c, k)
            s = seq.supply(c, k)
            dcs = seqcases.cases(c, k)
            more = [seqcases.gated_energy(c, k)] if tech.cell(c).get("clock_gated") else []
            for res in (e, v, r, s, dcs, *more):
                ok &= res.ok
                out.append(res.summary())
            for g in more:
                figures.setdefault("gated_energy", {}).setdefault(c, {})[k] = {
                    "taking_fj": g.taking_fj, "limit_fj": g.limit_fj,
                    "gated_fj": {f"Q={x.q} C={x.c_level}": x.fj_per_edge for x in g.rows}}
            rt = r.retention_s
            figures.setdefault("retention", {}).setdefault(c, {}).update({
                f"{k}_us": (rt if rt is not None else r.bound_s) * 1e6,
                f"{k}_held_to_bound": rt is None, "bound_us": r.bound_s * 1e6})
            figures.setdefault("supply", {}).setdefault(c, {})[k] = {
                "worst_a": s.worst(), "bound_a": s.bound_a,
                "states": {x.label(s.reset_pin): max(abs(x.idd), abs(x.iss))
                           for x in s.rows}}
            figures.setdefault("cases", {}).setdefault(c, {})[k] = {
                seq.case_name(x.key): {"liberty_setup_ns": x.liberty_s * 1e9,
                                       "d_before_clk_ns": x.setup_s * 1e9,
                                       "clk_q_ns": None if x.delay_s is None else x.delay_s * 1e9,
                                       "ref_ns": None if x.ref_s is None else x.ref_s * 1e9,
                                       "ok": x.ok} for x in e.cases}
            if e.reset_pin:
                figures.setdefault("reset", {}).setdefault(c, {})[k] = {
                    "clear_ns": {f"CLK={x.clock} D={x.d}": None if x.delay_s is None
                                 else x.delay_s * 1e9 for x in e.clears},
                    "cases": {seq.case_name(x.key): {
                        "liberty_ns": x.liberty_s * 1e9, "released_ns": x.applied_s * 1e9,
                        "clk_q_ns": None if x.delay_s is None else x.delay_s * 1e9,
                        "ref_ns": None if x.ref_s is None else x.ref_s * 1e9,
                        "peak_v": x.peak, "ok": x.ok} for x in e.reset_cases}}
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m lurdet.simgate", description=__doc__.split("\n\n")[0])
    ap.add_argument("what", nargs="?", default="all",
                    choices=["functional", "ties", "leakage", "tielevel", "seq", "all"])
    ap.add_argument("--cells", help="comma-separated logic, tie or seq cells (default: every "
                                    "logic, tie and seq cell of tech/cells.txt)")
    ap.add_argument("--corners", help="comma-separated corners (default: every corner of row.yaml)")
    ap.add_argument("--report", default=str(REPO / "build" / "reports" / "simgate.txt"))
    a = ap.parse_args(argv)
    try:
        kit()
        corners = a.corners.split(",") if a.corners else list(tech.corners())
        for k in corners:
            if k not in tech.corners():
                raise ToolError(f"unknown corner '{k}' (known: {', '.join(tech.corners())})")
        if a.cells:
            cells = a.cells.split(",")
            for c in cells:
                if tech.cell(c).get("kind") not in ("logic", "tie", "seq"):
                    raise ToolError(f"'{c}' is neither a logic, a tie nor a seq cell")
            logic = [c for c in cells if tech.cell(c).get("kind") == "logic"]
            ties = [c for c in cells if tech.cell(c).get("kind") == "tie"]
            seqs = [c for c in cells if tech.cell(c).get("kind") == "seq"]
        else:
            logic, ties, seqs = functional.logic_cells(), dc.tie_cells(), seq.seq_cells()
        if a.what == "seq" and not seqs:
            raise ToolError("no seq cell to check (tech/cells.txt lists none, or --cells named none)")
        if a.what == "tielevel" and not ties:
            raise ToolError("no tie cell to check (tech/cells.txt lists none, or --cells named none)")
        if a.what in ("functional", "ties") and not logic:
            raise ToolError(f"no logic cell to check for '{a.what}'")
        cells = logic
        out, ok, figures = [], True, {}
        if a.what in ("functional", "all") and cells:
            ok &= run_functional(cells, corners, out)
        if a.what in ("ties", "all") and cells + ties:
            ok &= run_ties(cells + ties, out)
        if a.what in ("leakage", "all"):
            ok &= run_leakage(corners, out)
        if a.what in ("tielevel", "all") and ties:
            ok &= run_tielevel(ties, corners, out)
        if a.what in ("seq", "all") and seqs:
            ok &= run_seq(seqs, corners, out, figures)
    except (KitError, ToolError, ModelError, NetlistError, SeqError, KeyError) as e:
        print(f"simgate: error: {e}", file=sys.stderr)
        return 2
    text = "\n".join(out) + f"\nsimgate {a.what}: {'PASS' if ok else 'FAIL'}\n"
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(text)
    if figures:
        # the seq figures for reports/detff.md (lurdet.detff_report reads retention.<cell>.slow_us)
        Path(a.report).with_suffix(".json").write_text(json.dumps(figures, indent=1) + "\n")
    print(text, end="")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
