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
_RUNS = [0]         # ngspice processes started by sim() in this process (runs())
_RUNS_LOCK = threading.Lock()


def runs():
    """How many ngspice processes sim() has started in this process (not its cache's hits)."""
    return _RUNS[0]


def hits():
    """How many decks sim() took from its cache in this process."""
    return _HITS[0]


# ---- the deck cache: one runs a deck, every later sim() of the same deck reads its log ----------
# Key: the deck's text, the .spiceinit, the ngspice binary (path, size, time), the content of every
# file the deck includes (.include / .lib, found as ngspice finds them: by path, else in the kit's
# model folder, whose every file's size and time count too).  A deck whose included file cannot be
# found, or whose .control block writes a file (wrdata, write, ... or a redirection), is not cached:
# its log is not all it leaves.  Only runs that exited 0 are kept; each caller parses the log as if it had
# run it (its own error rules).  LURDET_SIM_CACHE=0 turns the cache off; the folder is
# build/cache/ngspice of the checkout (build/ is never committed, and a fresh clone starts empty).
CACHE = Path(__file__).resolve().parents[2] / "build" / "cache" / "ngspice"
_HITS = [0]
_DIGESTS = {}
INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\S+)", re.I | re.M)
WRITES = re.compile(r"^[ \t]*(wrdata|write|wrs2p|wrnodev|hardcopy|gnuplot|shell|sh|fprintf|"
                    r"plot|asciiplot|print[^\n]*>|echo[^\n]*>)", re.I | re.M)


def _digest(path):
    st = path.stat()
    key = (str(path), st.st_size, st.st_mtime_ns)
    if key not in _DIGESTS:
        import hashlib
        _DIGESTS[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _DIGESTS[key]


def _folder_print(folder):
    key = ("dir", str(folder))
    if key not in _DIGESTS:
        _DIGESTS[key] = ";".join(f"{q.name}:{q.stat().st_size}:{q.stat().st_mtime_ns}"
                                 for q in sorted(folder.iterdir()) if q.is_file())
    return _DIGESTS[key]


def cache_key(deck_text, run_dir, init_text, models):
    """The deck's cache key, or None when it cannot be made (an included file not found)."""
    import hashlib
    import shutil
    exe = shutil.which("ngspice")
    if not exe:
        return None
    low = deck_text.lower()
    if ".control" in low and WRITES.search(deck_text[low.index(".control"):]):
        return None
    st = os.stat(exe)
    h = hashlib.sha256()
    for part in (deck_text, init_text, f"{exe}:{st.st_size}:{st.st_mtime_ns}"):
        h.update(part.encode())
        h.update(b"\0")
    for m in INCLUDE.finditer(deck_text):
        name = m.group(2).strip("'\"")
        p = Path(name) if os.path.isabs(name) else Path(run_dir) / name
        if not p.is_file():
            p = Path(models) / name
        if not p.is_file():
            return None
        h.update(_digest(p).encode())
        if m.group(1).lower() == "lib":         # a corner library includes the folder's model files
            h.update(_folder_print(p.parent).encode())
    return h.hexdigest()


def _cache_on():
    return os.environ.get("LURDET_SIM_CACHE", "1") != "0"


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
    key = cache_key(deck_text, run_dir, init, k.tech / "ngspice" / "models") if _cache_on() else None
    cached = CACHE / f"{key}.out" if key else None
    if cached is not None and cached.is_file():
        text = cached.read_text(errors="replace")
        log.write_text(text)
        rc = 0
        with _RUNS_LOCK:
            _HITS[0] += 1
    else:
        slots = _SLOTS
        with _RUNS_LOCK:
            _RUNS[0] += 1
        if slots is None:
            rc = run(["ngspice", "-b", deck.name], run_dir, log, env=env)
        else:
            with slots:
                rc = run(["ngspice", "-b", deck.name], run_dir, log, env=env)
        text = log.read_text(errors="replace")
        if rc == 0 and cached is not None:
            cached.parent.mkdir(parents=True, exist_ok=True)
            tmp_c = cached.with_name(f"{cached.name}.{os.getpid()}.{threading.get_ident()}")
            tmp_c.write_text(text)
            tmp_c.replace(cached)
    if rc != 0:
        raise ToolError(f"ngspice failed on {deck} (exit {rc}); see {log}")
    errors = [ln for ln in text.splitlines() if ln.lower().startswith(("error", "fatal"))
              and not (failed_meas_ok and FAILED_MEAS.match(ln))]
    if errors:
        raise ToolError(f"ngspice reported errors on {deck}: {errors[:3]}; see {log}")
    m = {}
    for name_, val in MEAS.findall(text):
        try:
            m[name_.lower()] = float(val)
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


def sim_many(decks, run_dir, failed_meas_ok=False):
    """sim() of each deck of {name: text}, at most limit() of them at once (one after the
    other without a limit); the measures of all of them in one result, whose log names the
    runs' logs (the common prefix of their names, then *)."""
    workers = 1 if _SLOTS is None else max(1, len(decks))
    with ThreadPoolExecutor(workers) as ex:
        futs = {k: ex.submit(sim, t, run_dir, k, failed_meas_ok) for k, t in decks.items()}
        res = {k: f.result() for k, f in futs.items()}
    m = {}
    for r in res.values():
        m.update(r.measures)
    stem = os.path.commonprefix(list(decks)) if decks else ""
    return SimResult(rc=0, log=Path(run_dir).resolve() / f"{stem}*.out", measures=m)


def sim_split(deck_text, run_dir, name="deck", failed_meas_ok=False):
    """sim() of a deck of independent instances (split_instances), each instance its own run
    `<name>_<key>`, at most limit() of them at once (one after the other without a limit);
    the measures of all of them in one result, whose log names the runs' logs."""
    decks = split_instances(deck_text)
    r = sim_many({f"{name}_{k}": t for k, t in decks.items()}, run_dir, failed_meas_ok)
    return SimResult(rc=0, log=Path(run_dir).resolve() / f"{name}_*.out", measures=r.measures)
