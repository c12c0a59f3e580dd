"""Kit DRC: run_drc.py --no_density with the extra (maximal) rules on."""
import re
import shutil
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import kit
from .common import ToolError, python, require, run


@dataclass
class DrcResult:
    clean: bool
    count: int
    by_rule: dict = field(default_factory=dict)
    rc: int = 0
    run_dir: Path = None

    def summary(self):
        if self.clean:
            return "DRC clean"
        rules = ", ".join(f"{k}:{v}" for k, v in sorted(self.by_rule.items()))
        return f"DRC {self.count} error(s): {rules}"


def _items(path):
    """The items of one KLayout report database: (rule, element) pairs."""
    items = ET.parse(path).getroot().find("items")
    return [((it.findtext("category") or "?").strip().strip("'"), it)
            for it in ([] if items is None else items.findall("item"))]


def count_lyrdb(path):
    """Violations per rule in one KLayout report database."""
    return Counter(rule for rule, _ in _items(path))


_SHAPES = ("polygon", "edge-pair", "edge", "box", "path", "point")
_NUM = re.compile(r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?")


def markers(run_dir):
    """Every item of a run's report databases: (rule, cell, (x1, y1, x2, y2)) with the box (um,
    in that cell's coordinates) around the item's shapes."""
    out = []
    for path in sorted(Path(run_dir).glob("*.lyrdb")):
        for rule, it in _items(path):
            cell = (it.findtext("cell") or "").strip()
            xs, ys = [], []
            for v in it.iter("value"):
                kind, _, text = (v.text or "").partition(":")
                if kind.strip() not in _SHAPES:
                    continue
                nums = [float(n) for n in _NUM.findall(text)]
                xs += nums[0::2]
                ys += nums[1::2]
            box = (min(xs), min(ys), max(xs), max(ys)) if xs and ys else None
            out.append((rule, cell, box))
    return out


# Threads of KLayout's DRC engine: the kit script passes --density_thr as its `threads` for every
# table (default: every core).  One thread: with 8, KLayout 0.30.8 once crashed (SIGSEGV freeing
# its deep shape store, after the run had completed; exit 11), and one thread was also faster on
# the routed block (27 s against 32 s).  The gates run DRC processes side by side instead.
THREADS = 1


def drc(gds, top, run_dir):
    require("klayout")
    k = kit()
    gds = Path(gds).resolve()
    if not gds.exists():
        raise ToolError(f"DRC input {gds} does not exist")
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    rc = run([python(), k.drc_script, f"--path={gds}", f"--topcell={top}", "--no_density",
              f"--density_thr={THREADS}", f"--run_dir={run_dir}"], run_dir, run_dir / "run_drc.out",
             env=k.env())
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise ToolError(f"kit DRC wrote no report for {gds.name} (exit {rc}); see {run_dir}/run_drc.out")
    c = Counter()
    for db in dbs:
        c.update(count_lyrdb(db))
    n = sum(c.values())
    if rc not in (0, 1) or (rc == 1) != (n > 0):
        raise ToolError(f"kit DRC exit {rc} disagrees with its report ({n} items) for {gds.name}; "
                        f"see {run_dir}/run_drc.out")
    return DrcResult(clean=(n == 0 and rc == 0), count=n, by_rule=dict(c), rc=rc, run_dir=run_dir)
