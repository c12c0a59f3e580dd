"""The run's bound on tool processes (toolslots): N from JOBS, make's -jN or nproc; N slot files
that never admit N + 1 tool processes over several processes and threads; a killed holder frees
its slot; a waiter is not starved; `make -jN` and JOBS=N bound the characterizer's ngspice; the
bound passes from `make -jN test` through lurdet.ci to every stage's make.

Every check of a bound comes with its pair just inside: N processes run at once, N + 1 never.
The tools here are fakes (a Python script that counts how many of it run at once in a counter
file under an flock); each case has its own slot folder (TOOLSLOTS_DIR) in its temporary folder,
apart from the slots of the run that runs this module."""
import os
import select
import shutil
import signal
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import pytest

import toolslots
from conftest import BUILD, REPO, need
from lurdet import ci, tech

PY = sys.executable
# the environment of a new user's shell: no bound, no make, no slots of an enclosing run
OUTER = ("JOBS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKE_TERMOUT", "MAKE_TERMERR",
         "TOOLSLOTS_DIR", toolslots.HELD, "LURDET_COST_LOG")

# the fake tool: argv counter-file hold-seconds [exit-code]; the counter file holds
# "<running now> <most at once> <runs>", updated under an flock
FAKE = textwrap.dedent("""\
    import fcntl, os, sys, time

    def bump(path, d):
        fd = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        fcntl.flock(fd, fcntl.LOCK_EX)
        cur, most, runs = map(int, (os.read(fd, 100).decode().split() or ["0", "0", "0"]))
        cur += d
        if d > 0:
            most, runs = max(most, cur), runs + 1
        os.lseek(fd, 0, 0)
        os.ftruncate(fd, 0)
        os.write(fd, f"{cur} {most} {runs}".encode())
        os.close(fd)

    def main(counter, hold, code):
        bump(counter, 1)
        try:
            time.sleep(hold)
        finally:
            bump(counter, -1)
        return code
    """)


def clean_env(**extra):
    env = {k: v for k, v in os.environ.items() if k not in OUTER}
    env["PYTHONPATH"] = str(REPO)
    env.update({k: str(v) for k, v in extra.items()})
    return env


def fake_tool(d):
    """A fake tool script in d, run as `python fake.py COUNTER HOLD`."""
    p = d / "fake.py"
    p.write_text(FAKE + "\nraise SystemExit(main(sys.argv[1], float(sys.argv[2]), 0))\n")
    return p


def counted(counter):
    """(running now, most at once, runs) of a fake tool's counter file."""
    return tuple(map(int, Path(counter).read_text().split()))


# ---- N: JOBS, make's -jN, nproc -----------------------------------------------------------------

@pytest.mark.parametrize("flags,n", [
    (" -j3 --jobserver-auth=fifo:/tmp/GMfifo1", 3),        # make -j3, make -j 3, make --jobs=3
    ("k -j3 -l2 --jobserver-auth=fifo:/tmp/GMfifo1", 3),   # one-letter flags first, a load limit
    (" -j 3", 3), ("--jobs=3", 3), ("--jobs 3", 3),         # written by hand in MAKEFLAGS
    (" -j2 -j3", 3),                                         # the last one counts, as for make
    (" -j2 -- JOBS=5", 2),                                   # command-line variables are not read
    ("", None), ("s", None), (" -j", None),                  # no -j; make -j (no count): nproc
])
def test_make_jobs_reads_every_form(flags, n):
    assert toolslots.make_jobs(flags) == n


@pytest.mark.parametrize("flags", [" -jx", " -j0", "--jobs=", "--jobs=three", " -j3x", " -j-1",
                                   f" -j{toolslots.MAX_SLOTS + 1}"])
def test_make_jobs_garbage_is_an_error(flags):
    with pytest.raises(toolslots.SlotError, match="not a job count"):
        toolslots.make_jobs(flags)


def test_bound_jobs_first_then_make_then_nproc():
    nproc = len(os.sched_getaffinity(0))
    assert toolslots.bound({}) == nproc
    assert toolslots.bound({"MAKEFLAGS": " -j"}) == nproc
    assert toolslots.bound({"MAKEFLAGS": " -j5 --jobserver-auth=fifo:/x"}) == 5
    assert toolslots.bound({"JOBS": "3", "MAKEFLAGS": " -j5"}) == 3
    assert toolslots.bound({"JOBS": " 4 "}) == 4
    assert toolslots.bound({"JOBS": "", "MAKEFLAGS": " -j2"}) == 2
    assert toolslots.bound({"JOBS": "1"}) == 1
    assert toolslots.bound({"JOBS": str(toolslots.MAX_SLOTS)}) == toolslots.MAX_SLOTS
    for bad in ("abc", "0", "-2", "2.5", "3 4", str(toolslots.MAX_SLOTS + 1)):
        with pytest.raises(toolslots.SlotError, match="JOBS: .* is not a job count"):
            toolslots.bound({"JOBS": bad})


def test_bound_is_what_make_really_passes(tmp_path):
    """The MAKEFLAGS that this machine's make gives a recipe, read by toolslots."""
    (tmp_path / "Makefile").write_text(f"all:\n\t@{PY} {REPO / 'toolslots.py'} bound\n")
    nproc = len(os.sched_getaffinity(0))
    for args, env, n in [(["-j3"], {}, 3), (["-j", "3"], {}, 3), (["--jobs=3"], {}, 3),
                         (["-j4"], {}, 4), ([], {}, nproc), (["-j"], {}, nproc),
                         (["-j5"], {"JOBS": "2"}, 2), (["-j5", "JOBS=2"], {}, 2)]:
        r = subprocess.run(["make", "-s", *args, "all"], cwd=tmp_path, capture_output=True,
                           text=True, env=clean_env(**env))
        assert r.returncode == 0, r.stderr
        assert r.stdout.split() == [str(n)], (args, env, r.stdout, r.stderr)
    r = subprocess.run(["make", "-s", "all"], cwd=tmp_path, capture_output=True, text=True,
                       env=clean_env(JOBS="x"))
    assert r.returncode != 0 and "JOBS: 'x' is not a job count" in r.stderr


# ---- the slots --------------------------------------------------------------------------------

DRIVER = textwrap.dedent("""\
    import subprocess, sys, threading
    import toolslots
    mode, fake, counter, hold, threads, runs = sys.argv[1:7]
    bad = []

    def work():
        for _ in range(int(runs)):
            cmd = [sys.executable, fake, counter, hold]
            r = toolslots.run(cmd) if mode == "slots" else subprocess.run(cmd)
            if r.returncode:
                bad.append(r.returncode)

    ts = [threading.Thread(target=work) for _ in range(int(threads))]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    sys.exit(1 if bad else 0)
    """)


def drive(tmp_path, mode, n, procs, threads, runs, hold):
    """procs processes of `threads` threads, each running the fake tool `runs` times (under the
    slots of a bound n, or without them): the counter (now, most at once, runs)."""
    fake = fake_tool(tmp_path)
    drv = tmp_path / "driver.py"
    drv.write_text(DRIVER)
    counter = tmp_path / f"count_{mode}_{n}"
    env = clean_env(JOBS=n, TOOLSLOTS_DIR=tmp_path / f"slots_{n}")
    ps = [subprocess.Popen([PY, str(drv), mode, str(fake), str(counter), str(hold), str(threads),
                            str(runs)], env=env) for _ in range(procs)]
    assert [p.wait() for p in ps] == [0] * procs
    return counted(counter)


@pytest.mark.parametrize("n", [1, 3, 4])
def test_n_slots_run_n_tools_at_once_never_n_plus_one(tmp_path, n):
    """Three processes of two threads each want six fakes at once: the slots run exactly n."""
    now, most, runs = drive(tmp_path, "slots", n, procs=3, threads=2, runs=3, hold=0.3)
    assert now == 0 and runs == 18
    assert most == n, f"{most} fake tools ran at once under {n} slots"


def test_the_counter_sees_more_without_slots(tmp_path):
    """The same demand without the slots: more than 4 at once (the count above is not blind)."""
    now, most, runs = drive(tmp_path, "free", 4, procs=3, threads=2, runs=1, hold=1.0)
    assert now == 0 and runs == 6 and most > 4


def _probe(d, n):
    """The slots of folder d (of n) free now: tried without blocking, released at once."""
    free = []
    for k in range(n):
        fd = os.open(d / f"slot.{k}", os.O_RDWR | os.O_CREAT, 0o644)
        try:
            toolslots.fcntl.flock(fd, toolslots.fcntl.LOCK_EX | toolslots.fcntl.LOCK_NB)
            free.append(k)
        except BlockingIOError:
            pass
        finally:
            os.close(fd)
    return free


def _gone(pid):
    """Wait (in the kernel) until process pid has ended, child or not."""
    fd = os.pidfd_open(pid)
    try:
        select.select([fd], [], [])
    finally:
        os.close(fd)


def test_a_killed_holder_frees_its_slot(tmp_path):
    d = tmp_path / "slots"
    env = clean_env(JOBS=2, TOOLSLOTS_DIR=d)
    holder = subprocess.Popen([PY, "-c", "import time, toolslots\nh = toolslots.acquire()\n"
                               "print(h.index, flush=True)\ntime.sleep(3600)"],
                              env=env, stdout=subprocess.PIPE, text=True)
    k = int(holder.stdout.readline())
    assert _probe(d, 2) == [1 - k]                  # one of two taken: the other still free
    holder.kill()
    holder.wait()
    assert _probe(d, 2) == [0, 1]
    h = toolslots.acquire(1, d)                     # and a waiter gets it
    os.close(h.fd)


def test_a_tool_keeps_its_slot_when_its_starter_dies(tmp_path):
    """The slot's descriptor goes to the tool: killing the Python that started it leaves the
    slot taken while the tool runs (no N + 1 behind an orphan); the tool's end frees it."""
    d = tmp_path / "slots"
    env = clean_env(JOBS=1, TOOLSLOTS_DIR=d)
    starter = subprocess.Popen(
        [PY, "-c", "import sys, toolslots\ntoolslots.run([sys.executable, '-c', "
         "'import os, time; print(os.getpid(), flush=True); time.sleep(3600)'])"],
        env=env, stdout=subprocess.PIPE, text=True)
    tool = int(starter.stdout.readline())
    assert _probe(d, 1) == []
    starter.kill()
    starter.wait()
    assert _probe(d, 1) == [], "the slot was freed while its tool still ran"
    os.kill(tool, signal.SIGKILL)
    _gone(tool)
    assert _probe(d, 1) == [0]


def test_a_waiter_is_not_starved(tmp_path):
    """One slot; A takes it, holds it 10 ms and takes it again at once, 150 times; B asks for it
    meanwhile.  B gets it within two of A's turns after it asked (the queue), not when A is done."""
    d = tmp_path / "slots"
    log = tmp_path / "log"
    env = clean_env(JOBS=1, TOOLSLOTS_DIR=d)
    code = textwrap.dedent(f"""\
        import os, sys, time, toolslots
        who = sys.argv[1]

        def say(s):
            fd = os.open({str(log)!r}, os.O_WRONLY | os.O_APPEND | os.O_CREAT)
            os.write(fd, (s + "\\n").encode())
            os.close(fd)

        if who == "A":
            for i in range(150):
                with toolslots.slot():
                    say("A")
                    time.sleep(0.01)
        else:
            while not os.path.exists({str(log)!r}) or open({str(log)!r}).read().count("A") < 5:
                time.sleep(0.01)
            say("B asks")
            with toolslots.slot():
                say("B")
        """)
    a = subprocess.Popen([PY, "-c", code, "A"], env=env)
    b = subprocess.Popen([PY, "-c", code, "B"], env=env)
    assert a.wait() == 0 and b.wait() == 0
    lines = log.read_text().split("\n")
    assert lines.count("A") == 150 and lines.count("B") == 1
    i, j = lines.index("B asks"), lines.index("B")
    assert 0 <= lines[i:j].count("A") <= 2, f"B waited through {lines[i:j].count('A')} of A's turns"


def test_nested_slots_do_not_deadlock(tmp_path):
    """One slot: a thread holding it asks again, and a tool started under it (a process that
    runs a tool itself, as a kit script or a Tcl exec of Python would) starts its own tool."""
    d = tmp_path / "slots"
    with toolslots.slot(1, d) as outer:
        with toolslots.slot(1, d) as inner:
            assert outer.fd is not None and inner.fd is None
        assert _probe(d, 1) == []
    assert _probe(d, 1) == [0]
    env = clean_env(JOBS=1, TOOLSLOTS_DIR=d)
    r = subprocess.run([PY, str(REPO / "toolslots.py"), "run", PY, "-c",
                        "import sys, toolslots\nr = toolslots.run([sys.executable, '-c', 'print(7)'],"
                        " capture_output=True, text=True)\nprint(r.stdout.strip())"],
                       env=env, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0 and r.stdout.split() == ["7"], r.stderr


PROBE = textwrap.dedent("""\
    import fcntl, os, sys
    d, n = sys.argv[1], int(sys.argv[2])
    free = []
    for k in range(n):
        fd = os.open(os.path.join(d, f"slot.{k}"), os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            free.append(k)
        except BlockingIOError:
            pass
        os.close(fd)
    print("held" if os.environ.get("TOOLSLOTS_HELD") else "free", len(free))
    """)


def test_common_run_and_the_bench_take_a_slot(tmp_path, monkeypatch):
    """lurdet.verify.common.run, common.tool_run and the independent bench's ngspice run their
    tool under a slot: the tool sees TOOLSLOTS_HELD and the one slot taken; each frees it at its
    end; a bad JOBS is their error, not a default."""
    from lurdet.verify import common
    from indep import bench
    d = tmp_path / "slots"
    for k in OUTER:
        monkeypatch.delenv(k, raising=False)
    monkeypatch.setenv("TOOLSLOTS_DIR", str(d))
    monkeypatch.setenv("JOBS", "1")
    probe = tmp_path / "probe.py"
    probe.write_text(PROBE)
    assert common.run([PY, probe, d, 1], tmp_path / "run", tmp_path / "probe.out") == 0
    assert (tmp_path / "probe.out").read_text().split() == ["held", "0"]
    r = common.tool_run([PY, probe, d, 1], capture_output=True, text=True)
    assert r.stdout.split() == ["held", "0"]
    r = subprocess.run([PY, str(probe), str(d), "1"], capture_output=True, text=True)  # no slot
    assert r.stdout.split() == ["free", "1"]
    # the bench's ngspice: a fake on PATH that probes the slots
    fakebin = tmp_path / "bin"
    fakebin.mkdir()
    (fakebin / "ngspice").write_text(f"#!/bin/sh\nexec {PY} {probe} {d} 1\n")
    (fakebin / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fakebin}{os.pathsep}{os.environ['PATH']}")
    _, out = bench.run_ngspice("* empty\n.end\n", tmp_path / "bench", "deck")
    assert out.split() == ["held", "0"]
    assert _probe(d, 1) == [0]                          # each freed its slot at its end
    monkeypatch.setenv("JOBS", "many")
    with pytest.raises(common.ToolError, match="JOBS: 'many' is not a job count"):
        common.run([PY, "-c", "pass"], tmp_path / "run", tmp_path / "x.out")
    with pytest.raises(common.ToolError, match="JOBS: 'many' is not a job count"):
        common.tool_run([PY, "-c", "pass"])
    with pytest.raises(bench.BenchError, match="JOBS: 'many' is not a job count"):
        bench.run_ngspice("* empty\n.end\n", tmp_path / "bench", "deck")


# ---- make -jN and JOBS=N bound the characterizer's ngspice ---------------------------------------

# the cells of the copy: two logic cells (one deck of many instances each, sim_split) keep the
# fake runs few (every cell of tech/cells.txt: about 1800 of them, two minutes a case)
CELLS = ["hvinv_1", "hvnand2_1"]


def copy_repo(dst):
    """The sources `make lib` reads (tech/cells.txt cut to CELLS), then their build/gds and
    build/pex (newer, so that make runs only the characterizer), into dst."""
    need(*(BUILD / "gds" / f"{c}.gds" for c in CELLS), *(BUILD / "pex" / f"{c}.spice" for c in CELLS))
    ign = shutil.ignore_patterns("__pycache__", "*.pyc")
    for sub in ("lurdet", "tech", "cells", "mk", "indep"):
        shutil.copytree(REPO / sub, dst / sub, ignore=ign)
    for f in ("Makefile", "toolslots.py", "requirements.txt"):
        shutil.copy(REPO / f, dst / f)
    assert set(CELLS) <= set(tech.cells())
    (dst / "tech" / "cells.txt").write_text("\n".join(CELLS) + "\n")
    t = time.time() - 1000
    for p in dst.rglob("*"):
        os.utime(p, (t, t))
    for k, (sub, ext) in enumerate((("gds", "gds"), ("pex", "spice"))):
        (dst / "build" / sub).mkdir(parents=True)
        for c in CELLS:
            shutil.copy(BUILD / sub / f"{c}.{ext}", dst / "build" / sub / f"{c}.{ext}")
            os.utime(dst / "build" / sub / f"{c}.{ext}", (t + 100 * (k + 1),) * 2)


@pytest.fixture(scope="module")
def lib_tree(tmp_path_factory):
    """A copy of the repository with build/gds and build/pex, and a fake ngspice that counts
    itself and fails (the characterizer stops with an error after every started run ended)."""
    root = tmp_path_factory.mktemp("make_lib")
    repo = root / "repo"
    copy_repo(repo)
    fakebin = root / "bin"
    fakebin.mkdir()
    (fakebin / "ngspice").write_text(f"#!{PY}\n" + FAKE + textwrap.dedent("""\
        print("fake ngspice")
        raise SystemExit(main(os.environ["FAKE_COUNTER"], 0.15, 1))
        """))
    (fakebin / "ngspice").chmod(0o755)
    return repo, fakebin


def make_lib(lib_tree, args, **env):
    """`make ARGS lib` in the copy, a new user's environment plus env: (result, counter)."""
    repo, fakebin = lib_tree
    counter = repo.parent / f"count_{'_'.join(args) or 'none'}_{'_'.join(env.values()) or 'none'}"
    e = clean_env(PATH=f"{fakebin}{os.pathsep}{os.environ['PATH']}", FAKE_COUNTER=counter, **env)
    shutil.rmtree(repo / "build" / "run", ignore_errors=True)
    dry = subprocess.run(["make", "-n", *args, "lib"], cwd=repo, capture_output=True, text=True, env=e)
    assert dry.returncode == 0, dry.stderr
    assert "-m lurdet.char typ" in dry.stdout
    assert "lurdet.layout.build" not in dry.stdout and "-m lurdet pex" not in dry.stdout, \
        "the copy's gds/pex are not up to date: make would rebuild them"
    r = subprocess.run(["make", *args, "lib"], cwd=repo, capture_output=True, text=True, env=e)
    return r, counted(counter)


@pytest.mark.parametrize("args,env,n", [
    (["-j3"], {}, 3),                      # the case: make -j3 started 8
    (["-j4"], {}, 4),                      # just inside: 4 when the user gives 4
    ([], {"JOBS": "3"}, 3),                # JOBS=3 make lib
    (["-j5"], {"JOBS": "2"}, 2),           # JOBS over make's -j
])
def test_make_j_bounds_the_characterizer(lib_tree, args, env, n):
    r, (now, most, runs) = make_lib(lib_tree, args, **env)
    assert r.returncode != 0 and "error: ngspice failed" in r.stderr, r.stderr[-2000:]
    assert now == 0 and runs > n, f"only {runs} fake ngspice runs: the bound was never tested"
    assert most == n, f"{most} ngspice at once under make {' '.join(args)} {env}"


def test_make_with_a_bad_jobs_stops_before_any_run(lib_tree):
    repo, fakebin = lib_tree
    counter = repo.parent / "count_bad"
    e = clean_env(PATH=f"{fakebin}{os.pathsep}{os.environ['PATH']}", FAKE_COUNTER=counter,
                  JOBS="lots")
    r = subprocess.run(["make", "-j3", "lib"], cwd=repo, capture_output=True, text=True, env=e)
    assert r.returncode != 0 and "error: JOBS: 'lots' is not a job count" in r.stderr, r.stderr
    assert not counter.exists(), "an ngspice ran under a bad JOBS"


# ---- lurdet.ci: the outer bound reaches every stage ------------------------------------------------

def test_ci_passes_the_outer_bound_down(tmp_path):
    """`make -jN test` runs lurdet.ci, which runs `make -j N <stage>`: the stage's recipes read N
    (JOBS), and the stage's make has a jobserver of its own (no "forced in submake" warning)."""
    (tmp_path / "Makefile").write_text(textwrap.dedent(f"""\
        test:
        \t@{PY} -c "import subprocess, sys; from lurdet import ci; n = int(ci.jobs()); \\
        sys.exit(subprocess.run(ci.make_cmd('stage', n), env=ci.child_env(n)).returncode)"
        stage:
        \t@{PY} {REPO / 'toolslots.py'} bound
        \t@echo "JOBS=$$JOBS MAKEFLAGS=$$MAKEFLAGS"
        """))
    nproc = len(os.sched_getaffinity(0))
    for args, env, n in [(["-j3"], {}, 3), (["-j4"], {}, 4), ([], {}, nproc),
                         (["-j6"], {"JOBS": "2"}, 2)]:
        r = subprocess.run(["make", "-s", *args, "test"], cwd=tmp_path, capture_output=True,
                           text=True, env=clean_env(**env))
        assert r.returncode == 0, r.stderr
        out = r.stdout.split("\n")
        assert out[0] == str(n), (args, env, r.stdout)
        assert out[1].startswith(f"JOBS={n} MAKEFLAGS=") and f" -j{n}" in out[1], out[1]
        assert out[1].count("--jobserver-auth") <= 1 and "forced in submake" not in r.stderr, r.stderr


def test_ci_stage_command_and_environment():
    env = ci.child_env(3, {"MAKEFLAGS": "k -j8 --jobserver-auth=fifo:/tmp/GMfifo9 -- X=1",
                           "MFLAGS": "-k -j8", "JOBS": "8"})
    assert env["JOBS"] == "3" and env["MAKEFLAGS"] == "k -- X=1" and "MFLAGS" not in env
    assert "MAKEFLAGS" not in ci.child_env(3, {"MAKEFLAGS": " -j 8 --jobserver-auth=fifo:/x"})
    assert ci.make_cmd("lib", 3)[1:] == ["-j", "3", "lib"]


def test_ci_runs_n_modules_at_once(monkeypatch):
    monkeypatch.setenv("JOBS", "3")
    assert ci.workers() == 3
    monkeypatch.delenv("JOBS")
    monkeypatch.setenv("MAKEFLAGS", " -j5 --jobserver-auth=fifo:/x")
    assert ci.workers() == 5
    monkeypatch.delenv("MAKEFLAGS")
    assert ci.workers() == len(os.sched_getaffinity(0))
    assert "tests/test_jobs.py" in ci.TESTS


def test_ci_with_a_bad_jobs_stops_at_once():
    r = subprocess.run([PY, "-m", "lurdet.ci"], cwd=REPO, capture_output=True, text=True,
                       env=clean_env(JOBS="0"))
    assert r.returncode == 2 and "error: JOBS: '0' is not a job count" in r.stderr, r.stderr
    assert "=== stage" not in r.stdout


def test_char_with_a_bad_jobs_is_an_error(tmp_path):
    r = subprocess.run([PY, "-m", "lurdet.char", "typ", str(tmp_path / "x.lib")], cwd=REPO,
                       capture_output=True, text=True, env=clean_env(JOBS="2x"))
    assert r.returncode == 2 and "error: JOBS: '2x' is not a job count" in r.stderr, r.stderr
    assert not (tmp_path / "x.lib").exists()


def test_ci_keeps_the_callers_environment(monkeypatch):
    """lurdet.ci's own environment becomes child_env(N) with every other variable kept: a
    stage that lost PDK_ROOT stopped the whole run (0 passed, 33 failed) before this test."""
    from lurdet import ci
    monkeypatch.setenv("PDK_ROOT", "/some/pdk/root")
    monkeypatch.setenv("LURDET_TEST_MARK", "kept")
    monkeypatch.setenv("MAKEFLAGS", " -j5 --jobserver-auth=fifo:/tmp/x")
    import os
    before = dict(os.environ)
    try:
        ci.enter_env(3)
        assert os.environ["PDK_ROOT"] == "/some/pdk/root"
        assert os.environ["LURDET_TEST_MARK"] == "kept"
        assert os.environ["JOBS"] == "3" and "MAKEFLAGS" not in os.environ
        assert "PATH" in os.environ
    finally:
        os.environ.clear()
        os.environ.update(before)


def test_every_test_module_runs_in_ci():
    """Each tests/test_*.py is a module of lurdet.ci's GROUPS (a module left out would never run)."""
    mods = sorted(f"tests/{p.name}" for p in (REPO / "tests").glob("test_*.py"))
    missing = [m for m in mods if m not in ci.TESTS]
    assert not missing, f"test modules not in lurdet.ci GROUPS: {missing}"
    assert len(set(ci.TESTS)) == len(ci.TESTS)
