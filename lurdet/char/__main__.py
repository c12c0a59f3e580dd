"""python -m lurdet.char CORNER OUT.lib [CORNER OUT.lib ...] [--jobs N] [--pex-dir D] [--gds-dir D]

Characterize every cell of tech/cells.txt at each CORNER (typ | slow, tech/row.yaml) from its
extracted netlist build/pex/<cell>.spice and write the Liberty OUT.lib: logic cells (one run per
cell and corner), seq cells (the double-edge flops: leakage, one arcs run per CLK slew and one
bisection chain per constraint group, lurdet/char/seq.py).  Every input is checked before any
simulation; runs go in parallel, at most --jobs ngspice processes at once (default: the run's
bound on tool processes, JOBS, else make's -jN, else the cores this process may use; at most
MAX_JOBS), and never more than that bound over every process of the run (toolslots).
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import toolslots

from .. import tech
from ..kit import KitError, kit
from ..verify.common import ToolError
from ..verify.sim import hits, limit, runs
from . import CharError
from .build import GDS_DIR, area, kind, library, text
from . import seq
from .measure import RUN, Corner, Grid, characterize, characterize_tie, tie_value
from .netlist import PEX_DIR, check

MAX_JOBS = 8


def default_jobs():
    """The run's bound on tool processes (toolslots.bound(): JOBS, else make's -jN, else nproc),
    at most MAX_JOBS: `make -j3 lib` runs 3 ngspice processes at most, a 2-core machine 2."""
    return min(MAX_JOBS, toolslots.bound())


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m lurdet.char", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("pairs", nargs="+", metavar="CORNER OUT.lib")
    ap.add_argument("--jobs", type=int, default=None,
                    help=f"ngspice processes (1..{MAX_JOBS}; default: JOBS, else make's -jN, else "
                         "the cores this process may use)")
    ap.add_argument("--pex-dir", default=str(PEX_DIR), help="folder of the extracted <cell>.spice")
    ap.add_argument("--gds-dir", default=str(GDS_DIR), help="folder of <cell>.gds (area)")
    ap.add_argument("--run-root", default=str(RUN), help="ngspice run folders")
    ap.add_argument("--seed-dir", default=str(seq.SEED_DIR),
                    help="folder of the Liberty files whose constraints seed the searches (their "
                         "cost only, README: constraint searches); 'none': plain bisections")
    a = ap.parse_args(argv)
    try:
        if a.jobs is None:
            a.jobs = default_jobs()
        if len(a.pairs) % 2:
            raise CharError("arguments come in pairs: CORNER OUT.lib [CORNER OUT.lib ...]")
        if not 1 <= a.jobs <= MAX_JOBS:
            raise CharError(f"--jobs must be 1..{MAX_JOBS}")
        pairs = list(zip(a.pairs[::2], a.pairs[1::2]))
        corners = [Corner.get(c).key for c, _ in pairs]
        if len(set(corners)) != len(corners):
            raise CharError(f"a corner is named twice: {corners}")
        for _, out in pairs:
            if not out.endswith(".lib"):
                raise CharError(f"output '{out}' must end in .lib")
        kit()
        cells = tech.cells()
        if not cells:
            raise CharError("tech/cells.txt lists no cell")
        areas = {}
        for c in cells:
            kind(c)
            check(c, a.pex_dir)
            areas[c] = area(c, a.gds_dir)
        logic = [c for c in cells if kind(c) == "logic"]
        flops = [c for c in cells if kind(c) == "seq"]
        ties = [c for c in cells if kind(c) == "tie"]
        for c in ties:
            tie_value(c)
        grid = Grid.from_spec()
        if flops:
            seq.SeqSpec.from_spec()
        # each flop's spec and constraint searches (checked before any simulation)
        specs = {c: (seq.SeqSpec.for_cell(seq.seq_cell(c)), seq.seq_cell(c)) for c in flops}
        searches = {c: seq.searches(sp, grid, sc) for c, (sp, sc) in specs.items()}
        # the longest first: the constraint chains, then the runs of one deck each; the largest
        # flop (most devices in its extraction) first, both corners
        big = sorted(flops, key=lambda c: -sum(1 for ln in (Path(a.pex_dir) / f"{c}.spice")
                                               .read_text().splitlines() if ln[:1] in "Xx"))
        jobs = []
        for c in big:
            for k in corners:
                jobs += [(("cons", k, c, g, n), seq.run_constraints, (c, k, g),
                          {"probe": n, "seed_dir": None if a.seed_dir == "none" else a.seed_dir})
                         for g, n in searches[c]]
        for c in big:
            for k in corners:
                jobs += [(("arcs", k, c, i), seq.run_arcs, (c, k, i), {}) for i in range(len(grid.slews))]
                jobs.append((("leak", k, c), seq.run_leak, (c, k), {}))
        for k in corners:
            jobs += [(("logic", k, c), characterize, (c, k), {}) for c in logic]
            jobs += [(("logic", k, c), characterize_tie, (c, k), {}) for c in ties]
        t0 = time.time()
        # every job a thread of its own; at most a.jobs ngspice processes at once over all of
        # them (a run of independent instances is one process per instance: sim_split)
        limit(a.jobs)
        with ThreadPoolExecutor(max(1, len(jobs))) as ex:
            futs = {key: ex.submit(fn, *args, a.pex_dir, a.run_root, **kw)
                    for key, fn, args, kw in jobs}
            done = {key: f.result() for key, f in futs.items()}
        res = {(key[1], key[2]): v for key, v in done.items() if key[0] == "logic"}
        for k in corners:
            for c in flops:
                arcs = seq.arcs_result(c, k, [done[("arcs", k, c, i)] for i in range(len(grid.slews))],
                                       done[("leak", k, c)])
                cons = {}
                for key, v in done.items():
                    if key[:3] == ("cons", k, c):
                        cons.update(v)
                res[(k, c)] = seq.SeqResult(c, Corner.get(k), seq.seq_cell(c), arcs, cons)
        for (k, out) in zip(corners, (o for _, o in pairs)):
            lib = library(k, {c: res[(k, c)] for c in logic + flops + ties}, areas, cells)
            out = Path(out)
            out.parent.mkdir(parents=True, exist_ok=True)
            tmp = out.with_name(out.name + ".tmp")
            tmp.write_text(text(lib))
            tmp.replace(out)
            print(f"wrote {out} ({len(cells)} cells, corner {Corner.get(k).name})")
        print(f"characterized {len(logic)} logic, {len(ties)} tie and {len(flops)} seq cell(s) x "
              f"{len(corners)} corner(s) in {time.time() - t0:.0f} s ({runs()} ngspice runs, "
              f"{hits()} decks from the cache)")
    except (CharError, KitError, ToolError, toolslots.SlotError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
