"""`make test`: build every view from source, then run every gate, in the issue's order (the
central cells and the routed block first, sequential cells and their Liberty arcs next, more
cells after), with the wall time of each stage and the list of figures not yet met (GAPS.md)."""
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import toolslots

from . import REPO
from .verify.common import waited

# build stages: make targets, in order
BUILD = ["gds", "pex", "cdl", "lef", "lib", "verilog", "block", "reports", "radiation"]

# test stages: pytest modules, in order (the groups name where each belongs), each its own pytest
# process with its own JUnit file and temporary folder, up to workers() of them at a time,
# started in this order: the modules share no run folder (each writes under build/run/<its own>),
# and every tool process of every module takes one of the run's N tool slots (toolslots), so N
# modules at a time keep the cores busy without more than N tools at once.
GROUPS = {
    "physical": [
        "tests/test_kit.py",
        "tests/test_pex.py",
        "tests/test_drc.py",
        "tests/test_lvs.py",
        "tests/test_spacing.py",
        "tests/test_lef.py",
        "tests/test_block.py",
        "tests/test_sta.py",
        "tests/test_sta_edges.py",
        "tests/test_edges.py",
        "tests/test_spec.py",
        "tests/test_contract.py",
        "tests/test_xor.py",
        "tests/test_sim_seq.py",
        "tests/test_sim_seqcases.py",
        "tests/test_gaps.py",
        "tests/test_docs.py",
        "tests/test_jobs.py",
    ],
    "simulation": [
        "tests/test_pex_indep.py",
        "tests/test_extremes.py",
        "tests/test_sim.py",
        "tests/test_sim_edges.py",
        "tests/test_schmitt.py",
        "tests/test_qcrit.py",
        "tests/test_holding.py",
        "tests/test_liberty.py",
        "tests/test_char_search.py",
        "tests/test_char_window.py",
        "tests/test_simcache.py",
        "tests/test_cicost.py",
        "tests/test_verilog.py",
        "tests/test_resim.py",
        "tests/test_resim_seq.py",
        "tests/test_report.py",
        "tests/test_detff_report.py",
    ],
}
TESTS = [t for g in GROUPS.values() for t in g]
# the longest modules start first, so that the pool does not end on one of them (wall times of
# a 6-core run of issue 14, two groups side by side: resim_seq 940 s, drc 800, sim_seq 647,
# detff_report 488, report 416, resim 368)
FIRST = ["tests/test_resim_seq.py", "tests/test_drc.py", "tests/test_sim_seq.py",
         "tests/test_detff_report.py", "tests/test_report.py", "tests/test_resim.py"]
LOCK = threading.Lock()


def run_order():
    """TESTS with FIRST at the front (each verdict is its own: the order is wall time only)."""
    missing = [m for m in FIRST if m not in TESTS]
    if missing:
        raise ValueError(f"lurdet.ci FIRST names modules not in GROUPS: {missing}")
    return FIRST + [m for m in TESTS if m not in FIRST]


def junit(module):
    """The JUnit file of one test module (tests/test_x.py -> build/test-results/test_x.xml)."""
    return REPO / "build" / "test-results" / f"{Path(module).stem}.xml"


def counts():
    """(passed, failed) from the modules' JUnit reports; a module that did not reach its tests
    counts as one failure."""
    import xml.etree.ElementTree as ET
    n = f = missing = 0
    for m in TESTS:
        if not junit(m).exists():
            missing += 1
            continue
        for ts in ET.parse(junit(m)).getroot().iter("testsuite"):
            n += int(ts.get("tests", 0))
            f += int(ts.get("failures", 0)) + int(ts.get("errors", 0)) + int(ts.get("skipped", 0))
    return n - f, f + missing


def jobs():
    """N, the run's bound on tool processes (toolslots.bound(): JOBS, else the -jN of the make
    that started this run (`make -j3 test`), else the cores this process may use), as text."""
    return str(toolslots.bound())


def enter_env(n):
    """This process's environment becomes child_env(n), so that every stage and module, and
    every process they start, reads this N; every other variable (PDK_ROOT, PATH ...) is kept."""
    env = child_env(n)
    os.environ.clear()
    os.environ.update(env)


def child_env(n, env=None):
    """The environment of every build stage and test module: JOBS=n, so that every process of
    the run reads the same bound whatever -j the stages' own make gets, and MAKEFLAGS without the
    outer make's -j and jobserver (the stage's `make -j n` starts a jobserver of its own; left in,
    each stage warns "-jN forced in submake")."""
    env = dict(os.environ if env is None else env)
    env["JOBS"] = str(n)
    words = env.get("MAKEFLAGS", "").split()
    keep, skip = [], False
    for i, w in enumerate(words):
        if skip:
            skip = False
            continue
        if w == "--":
            keep += words[i:]
            break
        if w in ("-j", "--jobs"):
            skip = i + 1 < len(words) and words[i + 1].isdigit()
            continue
        if w.startswith(("-j", "--jobs=", "--jobserver-auth=", "--jobserver-fds=")):
            continue
        keep.append(w)
    if keep:
        env["MAKEFLAGS"] = " ".join(keep)
    else:
        env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    return env


def make_cmd(target, n):
    """A build stage: make of one target with the run's bound as its -j."""
    return [os.environ.get("MAKE", "make"), "-j", str(n), target]


COST = REPO / "build" / "cost"


def timed(cmd, cost_name, **kw):
    """Run cmd (subprocess.Popen keywords kw) with its tool processes' cost ledger at
    build/cost/<cost_name>.jsonl; return (exit code, wall s, CPU s of it and its descendants)."""
    COST.mkdir(parents=True, exist_ok=True)
    led = COST / f"{cost_name}.jsonl"
    led.unlink(missing_ok=True)
    env = dict(kw.pop("env", None) or os.environ)
    env["LURDET_COST_LOG"] = str(led)
    t = time.time()
    p = subprocess.Popen(cmd, cwd=REPO, env=env, **kw)
    rc, cpu = waited(p)
    return rc, time.time() - t, cpu


def stage(name, cmd, times):
    print(f"\n=== stage {name}: {' '.join(cmd)}", flush=True)
    rc, wall, cpu = timed(cmd, "stage-" + name.replace(" ", "-"))
    times.append((name, wall, rc, cpu))
    print(f"=== stage {name}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in {wall:.0f} s "
          f"({cpu:.0f} CPU s)", flush=True)
    return rc


def workers():
    """Test modules at a time: N (jobs()); their tools share the run's N slots."""
    return int(jobs())


def tests(times, modules):
    """Every module in its own pytest process, workers() at a time, in TESTS order; each one's
    output to build/tests/<module>.log, printed when it ends; one stage time for all."""
    print(f"\n=== stage tests: {len(TESTS)} pytest modules, {workers()} at a time", flush=True)
    t = time.time()
    logs = REPO / "build" / "tests"
    logs.mkdir(parents=True, exist_ok=True)
    (REPO / "build" / "pytest").mkdir(parents=True, exist_ok=True)

    def one(mod):
        name = Path(mod).stem
        junit(mod).parent.mkdir(parents=True, exist_ok=True)
        junit(mod).unlink(missing_ok=True)
        cmd = [sys.executable, "-m", "pytest", "-v", "-p", "no:cacheprovider",
               f"--junitxml={junit(mod)}", f"--basetemp={REPO / 'build' / 'pytest' / name}", mod]
        log = logs / f"{name}.log"
        with open(log, "w") as out:
            rc, wall, cpu = timed(cmd, "test-" + name, stdout=out, stderr=subprocess.STDOUT)
        with LOCK:
            modules.append((mod, wall, rc, cpu))
            print(f"\n=== tests {mod}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in "
                  f"{wall:.0f} s, {cpu:.0f} CPU s (build/tests/{name}.log)", flush=True)
            print(log.read_text(errors="replace"), flush=True)
        return rc

    order = run_order()
    with ThreadPoolExecutor(workers()) as ex:
        rcs = dict(zip(order, ex.map(one, order)))
    rc = max(rcs.values())
    times.append(("tests", time.time() - t, rc, sum(m[3] for m in modules)))
    bad = [m for m, r in rcs.items() if r]
    print(f"=== stage tests: {'ok' if rc == 0 else 'FAILED ' + str(bad)} in {time.time() - t:.0f} s",
          flush=True)
    return rc


def print_gaps():
    print("\n=== figures not yet met (GAPS.md)")
    print((REPO / "GAPS.md").read_text().rstrip())


def main():
    times, modules = [], []
    t_start = time.time()
    try:
        n = int(jobs())
    except toolslots.SlotError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    enter_env(n)
    for m in TESTS:
        junit(m).unlink(missing_ok=True)
    print_gaps()
    print(f"\n=== at most {n} tool processes at once (JOBS={n}; tool slots in "
          f"{toolslots.folder()}), {toolslots.nproc()} cores", flush=True)
    for target in BUILD:
        if stage(f"build {target}", make_cmd(target, n), times) != 0:
            break
    else:
        missing = [t for t in TESTS if not (REPO / t).exists()]
        if missing:
            print(f"test modules missing: {missing}")
            times.append(("tests present", 0.0, 1, 0.0))
        else:
            tests(times, modules)
    print("\n=== wall and CPU time per stage")
    for name, t, rc, cpu in times:
        print(f"  {name:<20} {t:7.0f} s {cpu:8.0f} CPU s  {'ok' if rc == 0 else 'FAILED'}")
    print(f"  {'total':<20} {sum(x[1] for x in times):7.0f} s {sum(x[3] for x in times):8.0f} CPU s")
    from . import cicost
    try:
        out = cicost.write_run(times, modules, time.time() - t_start, toolslots.nproc())
        print(f"cost profile: {out}")
        cost_rc = cicost.main(["--json", str(out)])
    except (cicost.CostError, OSError) as e:
        print(f"error: the cost profile: {e}")
        cost_rc = 1
    times.append(("cost profile", 0.0, cost_rc, 0.0))
    print_gaps()
    passed, failed = counts()
    print(f"\ntests: {passed} passed, {failed} failed")
    return 0 if failed == 0 and times and all(x[2] == 0 for x in times) else 1


if __name__ == "__main__":
    sys.exit(main())
