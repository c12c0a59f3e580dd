import os
import sys
import time
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
# as the Makefile does: the machine may preset PDK for another kit; the gates run on ours
os.environ["PDK"] = "ihp-sg13g2"
os.environ["OMP_NUM_THREADS"] = "1"

BUILD = REPO / "build"


def need(*paths):
    """Inputs a test reads from the build: a missing one fails with the command that makes it."""
    for p in paths:
        if not Path(p).exists():
            pytest.fail(f"{p} is missing: run `make all` first")
    return paths


def unbuilt_listed(cell, gaps=None):
    """A cell folder (cells/<cell>/cell.yaml) that is not in tech/cells.txt: a listed miss only
    while GAPS.md holds an open row naming `cell` and 'no layout' (the row's figure says what is
    built); returns that row, or fails the test naming the cell."""
    text = (REPO / "GAPS.md").read_text() if gaps is None else gaps
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("| G") and len(cells) == 5 and cell in line and "no layout" in cells[3]:
            print(f"listed miss (GAPS.md {cells[0]}): {cell} is not in tech/cells.txt")
            return line
    pytest.fail(f"cells/{cell} is not in tech/cells.txt and GAPS.md has no open row naming it "
                f"with 'no layout': the gates do not see it")


_mod_time = {}


def pytest_runtest_logreport(report):
    mod = report.nodeid.split("::")[0]
    _mod_time[mod] = _mod_time.get(mod, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_line("wall time per test module (s):")
    for m, t in sorted(_mod_time.items()):
        terminalreporter.write_line(f"  {m}: {t:.0f}")
