import os
import shutil
import subprocess
import sys
from pathlib import Path

import toolslots


class ToolError(RuntimeError):
    """A tool is missing or could not run."""


def require(tool):
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"required tool '{tool}' is not on PATH (see README: install)")
    return path


def waited(p):
    """(exit code, CPU seconds) of a started process: user + system time of it and of every
    descendant it waited for (os.wait4's rusage)."""
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, ru.ru_utime + ru.ru_stime


def ledger(tool, cwd, name, cpu, wall, wait=0.0):
    """One line of the cost ledger (LURDET_COST_LOG, a JSON-lines file; nothing without it):
    a tool process, its run folder and deck or log name, its CPU and wall seconds, and the
    seconds it waited for a tool slot before it started (toolslots).  One write of one short
    line in append mode: lines of concurrent writers do not interleave."""
    path = os.environ.get("LURDET_COST_LOG")
    if not path:
        return
    import json
    line = json.dumps({"tool": tool, "dir": str(cwd), "name": name,
                       "cpu": round(cpu, 3), "wall": round(wall, 3),
                       "wait": round(wait, 3)}) + "\n"
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, line.encode())
    finally:
        os.close(fd)


def run(cmd, cwd, log, env=None, stdin=None):
    """Run cmd in cwd, stdout+stderr to log, under a tool slot (toolslots: at most JOBS / make's
    -jN / nproc tool processes at once over every process of the run); return the exit code.
    Its CPU and wall time (from its start, not from the slot wait) go to the cost ledger
    (ledger())."""
    import time
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    e = dict(env or os.environ)
    e.setdefault("OMP_NUM_THREADS", "1")
    try:
        with toolslots.slot() as held, open(log, "w") as f:
            t0 = time.time()
            p = subprocess.Popen([str(c) for c in cmd], **held.popen(dict(
                cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=e,
                stdin=subprocess.PIPE if stdin is not None else None,
                text=True if stdin is not None else None)))
            if stdin is not None:
                try:
                    p.stdin.write(stdin)
                    p.stdin.close()
                except BrokenPipeError:     # the tool exited before reading it all: its code says why
                    pass
            rc, cpu = waited(p)
            wall = time.time() - t0
    except toolslots.SlotError as err:
        raise ToolError(str(err)) from err
    ledger(Path(str(cmd[0])).name, cwd, Path(log).name, cpu, wall, held.waited)
    return rc


def tool_run(cmd, **kw):
    """subprocess.run(cmd, **kw) of a tool under a tool slot (toolslots), for the tools whose
    output a caller reads itself (openroad, iverilog, vvp); no cost ledger line."""
    try:
        return toolslots.run([str(c) for c in cmd], **kw)
    except toolslots.SlotError as e:
        raise ToolError(str(e)) from e


def python():
    """The Python that runs the kit's scripts (it must import klayout.db)."""
    return os.environ.get("PYTHON_EXE") or sys.executable
