"""The cost profile of a `make test` run (issue 16): wall and CPU seconds per build stage and per
test module, the tool processes each started, and the characterizer's ngspice runs and CPU per
cell, corner and table kind.

    python3 -m lurdet.cicost [--json build/reports/ci-cost.json] [--out build/reports/ci-cost.md]

`lurdet.ci` writes the JSON at the end of every run (write_run): the commit, the cores the run
could use, each stage's and module's wall time, exit code and CPU (user + system of the process
and every descendant it waited for, os.wait4), and the tool processes of each, read from the
cost ledgers build/cost/*.jsonl that `lurdet.verify.common.run` appends to (one line per ngspice,
klayout, magic ... process: run folder, deck or log name, CPU, wall).  Tool processes started
outside `lurdet.verify.common.run` (openroad, iverilog, the independent bench's ngspice) have no
ledger line: their CPU is in their stage's or module's figure only.  The committed
reports/ci-cost.md is the rendering of the run it names.
"""
import argparse
import json
import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

from . import REPO

JSON = REPO / "build" / "reports" / "ci-cost.json"
COST = REPO / "build" / "cost"

# characterizer deck names (lurdet.char): arcs<i>_<inst>, leak_<inst>, c<g>p<nn>-<mode>_<step>_<inst>,
# <cell>_<inst> (a logic cell's arcs and leakage in one deck), <cell> (a tie)
KINDS = {"setup": "setup/hold", "hold": "setup/hold", "mpw": "pulse width", "rpw": "pulse width",
         "recovery": "recovery/removal", "removal": "recovery/removal"}
CONS = re.compile(r"^c\d+p\d+-(\w+?)_\d+_")


class CostError(RuntimeError):
    """The profile cannot be read or rendered."""


def table_kind(name, cell):
    """The Liberty table kind a characterizer ngspice run (its log's name) belongs to."""
    if name.startswith("arcs"):
        return "delay/power (flop arcs)"
    if name.startswith("leak_"):
        return "leakage"
    m = CONS.match(name)
    if m:
        if m.group(1) not in KINDS:
            raise CostError(f"unknown constraint mode in run name {name!r}")
        return KINDS[m.group(1)]
    if name.startswith(cell + "_"):
        return "delay/power and leakage (logic)"
    if name == cell + ".out":
        return "leakage (tie)"
    raise CostError(f"characterizer run {name!r} of {cell} has no known table kind")


def read_ledger(path):
    rows = []
    for n, ln in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            r = json.loads(ln)
            rows.append((r["tool"], r["dir"], r["name"], float(r["cpu"]), float(r["wall"])))
        except (ValueError, KeyError, TypeError) as e:
            raise CostError(f"{path}:{n}: unreadable ledger line ({e}): {ln[:80]!r}") from e
    return rows


def char_rows(ledger_rows):
    """{(cell, corner, kind): [runs, CPU s]} of the characterizer's ngspice runs (run folders
    build/run/char/<corner>/<cell>)."""
    out = defaultdict(lambda: [0, 0.0])
    for tool, d, name, cpu, _ in ledger_rows:
        parts = Path(d).parts
        if tool != "ngspice" or "char" not in parts:
            continue
        i = len(parts) - 1 - parts[::-1].index("char")
        if len(parts) < i + 3:
            raise CostError(f"characterizer run folder {d} is not char/<corner>/<cell>")
        corner, cell = parts[i + 1], parts[i + 2]
        k = (cell, corner, table_kind(name, cell))
        out[k][0] += 1
        out[k][1] += cpu
    return dict(out)


def tools(ledger_rows):
    """{tool: [processes, CPU s]}."""
    out = defaultdict(lambda: [0, 0.0])
    for tool, _, _, cpu, _ in ledger_rows:
        out[tool][0] += 1
        out[tool][1] += cpu
    return dict(out)


def commit():
    try:
        r = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=REPO,
                           capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                               capture_output=True, text=True).stdout.strip()
    except OSError:
        return "unknown (no git)"
    if r.returncode:
        return "unknown (not a git checkout)"
    return r.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_run(times, modules, wall, cores, out=JSON):
    """The JSON of one run of lurdet.ci (stages: (name, wall, rc, cpu); modules likewise)."""
    def ledger(name):
        p = COST / f"{name}.jsonl"
        return read_ledger(p) if p.exists() else []

    data = {
        "commit": commit(), "cores": cores, "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
        "wall": round(wall, 1),
        "stages": [{"name": n, "wall": round(t, 1), "rc": rc, "cpu": round(c, 1),
                    "tools": tools(ledger("stage-" + n.replace(" ", "-")))}
                   for n, t, rc, c in times],
        "modules": [{"name": m, "wall": round(t, 1), "rc": rc, "cpu": round(c, 1),
                     "tools": tools(ledger("test-" + Path(m).stem))}
                    for m, t, rc, c in sorted(modules, key=lambda x: -x[3])],
        "char": [{"cell": k[0], "corner": k[1], "kind": k[2], "runs": v[0], "cpu": round(v[1], 1)}
                 for k, v in sorted(char_rows(ledger("stage-build-lib")).items())],
    }
    return _write(out, json.dumps(data, indent=1) + "\n")


def _write(out, text):
    """Write text to out through a temporary file and a rename (a reader never sees half)."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return out


def _tools_text(t):
    return ", ".join(f"{k} {v[0]} ({v[1]:.0f} s)" for k, v in sorted(t.items(), key=lambda x: -x[1][1]))


def render(data):
    """The markdown of a run's JSON."""
    try:
        stages, modules, char = data["stages"], data["modules"], data["char"]
        lines = [
            "# CI cost profile",
            "",
            f"Run of `make test` (`python3 -m lurdet.ci`) at commit {data['commit']}, "
            f"{data['cores']} cores, {data['date']}; rendered by `python3 -m lurdet.cicost`.",
            "CPU is user + system time of each process and every descendant it waited for "
            "(os.wait4).  Tool processes: those started through `lurdet.verify.common.run` "
            "(count and CPU); others (openroad, iverilog, the independent bench's ngspice) are in "
            "their stage's or module's CPU only.",
            "",
            f"Total: wall {sum(s['wall'] for s in stages):.0f} s, CPU "
            f"{sum(s['cpu'] for s in stages):.0f} s.",
            "",
            "## Build stages",
            "",
            "| stage | wall s | CPU s | exit | tool processes (CPU s) |",
            "|---|---|---|---|---|",
        ]
        lines += [f"| {s['name']} | {s['wall']:.0f} | {s['cpu']:.0f} | {s['rc']} | "
                  f"{_tools_text(s['tools'])} |" for s in stages]
        lines += ["", "## Test modules (most CPU first)", "",
                  "| module | wall s | CPU s | exit | tool processes (CPU s) |", "|---|---|---|---|---|"]
        lines += [f"| {m['name']} | {m['wall']:.0f} | {m['cpu']:.0f} | {m['rc']} | "
                  f"{_tools_text(m['tools'])} |" for m in modules]
        lines += ["", "## The characterizer's ngspice runs (stage build lib)", "",
                  "| cell | corner | table kind | runs | CPU s |", "|---|---|---|---|---|"]
        lines += [f"| {c['cell']} | {c['corner']} | {c['kind']} | {c['runs']} | {c['cpu']:.0f} |"
                  for c in char]
        per_cell = defaultdict(lambda: [0, 0.0])
        for c in char:
            per_cell[c["cell"]][0] += c["runs"]
            per_cell[c["cell"]][1] += c["cpu"]
        lines += ["", "Per cell, both corners:", "", "| cell | runs | CPU s |", "|---|---|---|"]
        lines += [f"| {k} | {v[0]} | {v[1]:.0f} |" for k, v in sorted(per_cell.items(), key=lambda x: -x[1][1])]
        lines += [f"| all | {sum(v[0] for v in per_cell.values())} | "
                  f"{sum(v[1] for v in per_cell.values()):.0f} |", ""]
    except (KeyError, TypeError) as e:
        raise CostError(f"cost profile lacks {e}") from e
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m lurdet.cicost", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--json", default=str(JSON))
    ap.add_argument("--out", default=str(REPO / "build" / "reports" / "ci-cost.md"))
    a = ap.parse_args(argv)
    try:
        p = Path(a.json)
        if not p.exists():
            raise CostError(f"{p} does not exist: run `make test` first")
        try:
            data = json.loads(p.read_text())
        except ValueError as e:
            raise CostError(f"{p} is not JSON: {e}") from e
        text = render(data)
    except CostError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"wrote {_write(a.out, text)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
