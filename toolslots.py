"""Tool slots: one bound on the tool processes (ngspice, magic, klayout, openroad, sta, iverilog,
vvp, yosys) that all processes of one build or test run start, whatever starts them.

The bound N (bound()): JOBS in the environment, else the -jN that make puts in MAKEFLAGS
(`make -j3`: " -j3 --jobserver-auth=..."), else the cores this process may use (nproc,
os.sched_getaffinity).  `make -j` without a count and no -j at all both give nproc.  A JOBS or
-j that is not a whole number from 1 to MAX_SLOTS is an error (SlotError), never a default.

The slots: N files slot.0 .. slot.<N-1> in one folder, TOOLSLOTS_DIR if set, else build/run/slots
of this repository, shared by every process of the repository's builds and tests (a run with a
smaller N uses the first of them: two runs at once start at most the larger N tools).  A tool
starts only while its starter holds an exclusive flock on one slot file; the locked descriptor is
passed to the tool, so the slot stays taken until the tool and its starter have both ended (or
died: the kernel drops a flock with the last descriptor, so a killed holder frees its slot, and
nothing is left to clean up).  The lock is per open file, so threads of one process count apart.

Waiting: a waiter first takes the `queue` file's flock (blocking, in the kernel, no CPU), so one
waiter at a time is at the head; the head tries every slot without blocking, starting at a
different one each time, and sleeps 5 ms, doubling to 50 ms at most, between rounds; it frees the
queue once it holds a slot.  A later waiter cannot take a freed slot before the head does, so no
waiter is starved by a faster one; no time-out: a wait ends with a slot.

No deadlock: a thread that already holds a slot does not take a second one (slot() nests as a
no-op), and a tool started under a slot gets TOOLSLOTS_HELD in its environment: any of our code
it runs (a Tcl `exec` of python, a kit script) runs its own tools under that same slot.  Only
processes that run tools take slots; a Python process that only starts Python processes (make,
lurdet.ci, pytest) takes none.

Standalone (the standard library only): lurdet and the independent bench (indep/) both import it.
"""
import fcntl
import os
import re
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

REPO = Path(__file__).resolve().parent
MAX_SLOTS = 1024
HELD = "TOOLSLOTS_HELD"
_local = threading.local()
_turn = [0]
_turn_lock = threading.Lock()


class SlotError(RuntimeError):
    """A bound that is not a job count (JOBS, make's -j), or a slot folder that cannot be used."""


def nproc():
    """The cores this process may use (not the machine's count)."""
    return max(1, len(os.sched_getaffinity(0)))


def _count(text, what):
    if not re.fullmatch(r"[0-9]+", text or "") or not 1 <= int(text) <= MAX_SLOTS:
        raise SlotError(f"{what}: {text!r} is not a job count (a whole number 1..{MAX_SLOTS})")
    return int(text)


def make_jobs(makeflags):
    """The job count of a MAKEFLAGS value: None without -j (or with -j and no count: make's
    unlimited), else N of the last -jN, -j N, --jobs=N or --jobs N.  GNU make 4.4 writes
    " -j3 --jobserver-auth=fifo:..." for `make -j3`, `make -j 3` and `make --jobs=3`, and
    " -j" for `make -j`; the first word holds the one-letter flags ("ks"); variables given on
    make's command line follow a " -- " and are not read."""
    words = (makeflags or "").split()
    n = None
    i = 0
    while i < len(words):
        w = words[i]
        if w == "--":
            break
        nxt = words[i + 1] if i + 1 < len(words) else None
        if w in ("-j", "--jobs"):
            if nxt is not None and re.fullmatch(r"[0-9]+", nxt):
                n = _count(nxt, f"MAKEFLAGS {w} {nxt}")
                i += 1
            else:
                n = None            # -j alone: no count given
        elif w.startswith("--jobs="):
            n = _count(w[len("--jobs="):], f"MAKEFLAGS {w}")
        elif w.startswith("-j"):
            n = _count(w[2:], f"MAKEFLAGS {w}")
        i += 1
    return n


def bound(env=None):
    """N: JOBS, else make's -jN (MAKEFLAGS), else nproc()."""
    env = os.environ if env is None else env
    jobs = env.get("JOBS", "").strip()
    if jobs:
        return _count(jobs, "JOBS")
    n = make_jobs(env.get("MAKEFLAGS", ""))
    return n if n is not None else nproc()


def folder(env=None):
    env = os.environ if env is None else env
    return Path(env.get("TOOLSLOTS_DIR") or REPO / "build" / "run" / "slots")


class Held:
    """A slot held (fd the locked descriptor, index its number, waited the seconds it took);
    fd None: a nested or inherited slot (no descriptor of its own)."""

    def __init__(self, fd, index, waited, path):
        self.fd, self.index, self.waited, self.path = fd, index, waited, path

    def popen(self, kw):
        """subprocess keywords kw for the tool: the slot's descriptor passed to it, and
        TOOLSLOTS_HELD in its environment."""
        kw = dict(kw)
        env = dict(kw.get("env") or os.environ)
        env[HELD] = str(self.path)
        kw["env"] = env
        if self.fd is not None:
            kw["pass_fds"] = tuple(kw.get("pass_fds", ())) + (self.fd,)
        return kw


def _open(path):
    try:
        return os.open(path, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o644)
    except OSError as e:
        raise SlotError(f"tool slots: cannot open {path}: {e}") from e


def acquire(n=None, where=None):
    """Wait for a free slot of n (bound()) in folder `where` (folder()); a Held."""
    n = bound() if n is None else n
    d = Path(where) if where is not None else folder()
    try:
        d.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise SlotError(f"tool slots: cannot make {d}: {e}") from e
    with _turn_lock:
        start = (_turn[0] + os.getpid()) % n
        _turn[0] += 1
    t0 = time.monotonic()
    q = _open(d / "queue")
    try:
        fcntl.flock(q, fcntl.LOCK_EX)           # one waiter at the head; the others sleep here
        pause = 0.005
        while True:
            for i in range(n):
                k = (start + i) % n
                path = d / f"slot.{k}"
                fd = _open(path)
                try:
                    fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    os.close(fd)
                    continue
                return Held(fd, k, time.monotonic() - t0, path)
            time.sleep(pause)
            pause = min(0.05, pause * 2)
    finally:
        os.close(q)                              # frees the queue: the next waiter is the head


@contextmanager
def slot(n=None, where=None):
    """Hold one slot for the block's tool process; nested in a thread that holds one already, or
    in a process started under a slot (TOOLSLOTS_HELD), it holds nothing more."""
    if getattr(_local, "depth", 0) or os.environ.get(HELD):
        _local.depth = getattr(_local, "depth", 0) + 1
        try:
            yield Held(None, None, 0.0, os.environ.get(HELD) or getattr(_local, "path", ""))
        finally:
            _local.depth -= 1
        return
    h = acquire(n, where)
    _local.depth, _local.path = 1, h.path
    try:
        yield h
    finally:
        _local.depth = 0
        os.close(h.fd)                           # the tool has ended: its copy is closed too


def run(cmd, **kw):
    """subprocess.run(cmd, **kw) under a slot."""
    with slot() as h:
        return subprocess.run(cmd, **h.popen(kw))


def main(argv=None):
    """python3 toolslots.py [bound | run CMD...]: print N, or run one command under a slot."""
    import sys
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["bound"] and len(argv) == 1:
            print(bound())
            return 0
        if argv[:1] == ["run"] and len(argv) > 1:
            return run(argv[1:]).returncode
    except SlotError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("usage: python3 toolslots.py bound | run CMD [ARG...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    raise SystemExit(main())
