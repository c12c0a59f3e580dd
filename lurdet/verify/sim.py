"""ngspice in batch mode, one thread, in its own run folder with the kit's .spiceinit."""
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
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

_SLOTS = None       # limit(): at most this many ngspice processes at once, over all threads


def limit(n):
    """At most n ngspice processes at once from this process's threads (None: no limit, and
    sim_split runs a deck's instances one after the other).  This is a cap of this process
    only (the characterizer's --jobs); every run also takes a tool slot in common.run
    (toolslots: the bound over every process of the build or test run).  A thread takes this
    semaphore first and the slot second, and holds neither while it waits for anything else:
    the two never wait on each other."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(n) if n else None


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
    # (written to a file of this thread's own and renamed: runs of other threads in the same
    # folder read it meanwhile)
    init = k.spiceinit.read_text() + "\nset num_threads=1\n"
    tmp = run_dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(init)
    tmp.replace(run_dir / ".spiceinit")
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    log = run_dir / f"{name}.out"
    env = k.env()
    env["OMP_NUM_THREADS"] = "1"
    slots = _SLOTS
    if slots is None:
        rc = run(["ngspice", "-b", deck.name], run_dir, log, env=env)
    else:
        with slots:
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


# ---- decks of independent instances ------------------------------------------------------------

INSTANCE = re.compile(r"^x(\w+)\s", re.I)
REFS = re.compile(r"\b[vi]\(\s*([\w.#]+)\s*\)")


def split_instances(deck_text):
    """{key: deck} for a deck of independent instances, one deck per instance.  An instance
    `x<key>` owns every element and node named `<prefix>_<key>` (the longest such key) and
    every `.meas` that reads its nodes or sources;
    every other line (title, models, shared sources, options, analysis) goes in each deck.
    Alone, an instance's run steps only where it moves: with the instances of a deck in one
    run every instance takes every time step any of them needs, and ngspice's work grows
    faster than the instance count (a flop's 86-instance bisection run: 234 s in one deck,
    about 1.6 s an instance alone)."""
    lines = deck_text.splitlines()
    keys = [m.group(1).lower() for ln in lines if (m := INSTANCE.match(ln))]
    if len(set(keys)) != len(keys):
        raise ToolError("deck names an instance twice: cannot split it")
    own = set(keys)

    def suffix(name):
        """The instance a name ends in: the longest suffix after a "_" that is a key (keys may
        hold "_" themselves)."""
        for i, ch in enumerate(name):
            if ch == "_" and name[i + 1:] in own:
                return name[i + 1:]
        return None

    def owner(ln):
        t = ln.split()
        if not t or t[0].startswith("*"):
            return None
        name = t[0].lower()
        if name == ".meas":
            # a measure belongs to the instance of the nodes and sources it reads
            refs = {suffix(r) for r in REFS.findall(ln.lower())} - {None}
            if len(refs) > 1:
                raise ToolError(f"a measure reads two instances: {ln.strip()}")
            return refs.pop() if refs else None
        if name[:1] == "x" and name[1:] in own:
            return name[1:]
        return suffix(name)

    tags = [owner(ln) for ln in lines]
    return {k: "\n".join(ln for ln, t in zip(lines, tags) if t in (None, k)) + "\n" for k in keys}


def sim_split(deck_text, run_dir, name="deck", failed_meas_ok=False):
    """sim() of a deck of independent instances (split_instances), each instance its own run
    `<name>_<key>`, at most limit() of them at once (one after the other without a limit);
    the measures of all of them in one result, whose log names the runs' logs."""
    decks = split_instances(deck_text)
    workers = 1 if _SLOTS is None else max(1, len(decks))
    with ThreadPoolExecutor(workers) as ex:
        futs = {k: ex.submit(sim, t, run_dir, f"{name}_{k}", failed_meas_ok)
                for k, t in decks.items()}
        res = {k: f.result() for k, f in futs.items()}
    m = {}
    for r in res.values():
        m.update(r.measures)
    return SimResult(rc=0, log=Path(run_dir).resolve() / f"{name}_*.out", measures=m)
