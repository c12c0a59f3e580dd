"""ngspice in batch mode, one thread, in its own run folder with the kit's .spiceinit."""
import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import kit
from .common import ToolError, require, run


@dataclass
class SimResult:
    rc: int
    log: Path
    measures: dict

    def __getitem__(self, k):
        return self.measures[k]


MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


FAILED_MEAS = re.compile(r"^error: measure\s+\S+\s", re.I)


def sim(deck_text, run_dir, name="deck", failed_meas_ok=False):
    """Run a deck; return the values it prints as 'name = value' lines (meas and print).
    With failed_meas_ok a `.meas` that finds no value (ngspice: "Error: measure NAME ...") is
    only absent from the measures (a bisection's failing instance: Q never crossed); any other
    error line still fails the run."""
    require("ngspice")
    k = kit()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit, plus one thread: ngspice starts two OpenMP threads whatever
    # OMP_NUM_THREADS says, unless num_threads is set
    (run_dir / ".spiceinit").write_text(k.spiceinit.read_text() + "\nset num_threads=1\n")
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    log = run_dir / f"{name}.out"
    env = k.env()
    env["OMP_NUM_THREADS"] = "1"
    rc = run(["ngspice", "-b", deck.name], run_dir, log, env=env)
    text = log.read_text(errors="replace")
    if rc != 0:
        raise ToolError(f"ngspice failed on {deck} (exit {rc}); see {log}")
    errors = [ln for ln in text.splitlines() if ln.lower().startswith(("error", "fatal"))
              and not (failed_meas_ok and FAILED_MEAS.match(ln))]
    if errors:
        raise ToolError(f"ngspice reported errors on {deck}: {errors[:3]}; see {log}")
    m = {}
    for key, val in MEAS.findall(text):
        try:
            m[key.lower()] = float(val)
        except ValueError:
            pass
    return SimResult(rc=rc, log=log, measures=m)
