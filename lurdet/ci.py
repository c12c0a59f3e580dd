"""`make test`: build every view from source, then run every gate, in the issue's order (the
central cells and the routed block first, sequential cells and their Liberty arcs next, more
cells after), with the wall time of each stage and the list of figures not yet met (GAPS.md)."""
import os
import subprocess
import sys
import time

from . import REPO

# build stages: make targets, in order
BUILD = ["gds", "pex", "cdl", "lef", "lib", "verilog", "block", "reports", "radiation"]

# test stages: pytest modules, in order, in two groups that run side by side (one pytest
# process each, with its own JUnit file and temporary folder): most gates run one tool process at
# a time, and on a 2-core machine one group alone leaves a core idle.  The groups share no run
# folder (each module writes under build/run/<its own>): the physical views, the block and the
# seq cells' simulation gate (about 22 min of tests on 2 cores, one group at a time: DRC 8,
# simulation gate 11, block 2), and the other simulations (Liberty, Verilog, the independent
# bench, the reports: about 18 min).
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
        "tests/test_xor.py",
        "tests/test_sim_seq.py",
        "tests/test_gaps.py",
        "tests/test_docs.py",
    ],
    "simulation": [
        "tests/test_pex_indep.py",
        "tests/test_extremes.py",
        "tests/test_sim.py",
        "tests/test_sim_edges.py",
        "tests/test_schmitt.py",
        "tests/test_qcrit.py",
        "tests/test_liberty.py",
        "tests/test_verilog.py",
        "tests/test_resim.py",
        "tests/test_resim_seq.py",
        "tests/test_report.py",
        "tests/test_detff_report.py",
    ],
}
TESTS = [t for g in GROUPS.values() for t in g]


def junit(group):
    return REPO / "build" / f"test-results-{group}.xml"


def counts():
    """(passed, failed) from the groups' JUnit reports; a group that did not reach its tests
    counts as one failure."""
    import xml.etree.ElementTree as ET
    n = f = 0
    for g in GROUPS:
        if not junit(g).exists():
            f += 1
            continue
        for ts in ET.parse(junit(g)).getroot().iter("testsuite"):
            n += int(ts.get("tests", 0))
            f += int(ts.get("failures", 0)) + int(ts.get("errors", 0)) + int(ts.get("skipped", 0))
    return n - f, f


def jobs():
    """The cores this process may use (nproc), not the machine's count."""
    return str(max(1, len(os.sched_getaffinity(0))))


def stage(name, cmd, times):
    print(f"\n=== stage {name}: {' '.join(cmd)}", flush=True)
    t = time.time()
    rc = subprocess.run(cmd, cwd=REPO).returncode
    times.append((name, time.time() - t, rc))
    print(f"=== stage {name}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in {time.time() - t:.0f} s",
          flush=True)
    return rc


def tests(times):
    """Both groups side by side: the first one's output to the terminal as it comes, the
    second's to build/tests-<group>.log, printed when it ends; one stage time for both."""
    print(f"\n=== stage tests: {len(GROUPS)} pytest groups side by side: "
          + "; ".join(f"{g} ({len(m)} modules)" for g, m in GROUPS.items()), flush=True)
    t = time.time()
    procs = {}
    (REPO / "build" / "pytest").mkdir(parents=True, exist_ok=True)
    for n, (g, mods) in enumerate(GROUPS.items()):
        junit(g).unlink(missing_ok=True)
        cmd = [sys.executable, "-m", "pytest", "-v", "-p", "no:cacheprovider",
               f"--junitxml={junit(g)}", f"--basetemp={REPO / 'build' / 'pytest' / g}", *mods]
        log = REPO / "build" / f"tests-{g}.log"
        out = None if n == 0 else open(log, "w")
        procs[g] = (subprocess.Popen(cmd, cwd=REPO, stdout=out, stderr=subprocess.STDOUT
                                     if out else None), out, log)
    rcs = {}
    for g, (p, out, log) in procs.items():
        rcs[g] = p.wait()
        if out:
            out.close()
            print(f"\n=== tests of group {g} (build/tests-{g}.log)", flush=True)
            print(log.read_text(errors="replace"), flush=True)
    rc = max(rcs.values())
    times.append(("tests", time.time() - t, rc))
    print(f"=== stage tests: {'ok' if rc == 0 else 'FAILED ' + str(rcs)} in {time.time() - t:.0f} s",
          flush=True)
    return rc


def print_gaps():
    print("\n=== figures not yet met (GAPS.md)")
    print((REPO / "GAPS.md").read_text().rstrip())


def main():
    times = []
    for g in GROUPS:
        junit(g).unlink(missing_ok=True)
    print_gaps()
    make = os.environ.get("MAKE", "make")
    for target in BUILD:
        if stage(f"build {target}", [make, "-j", jobs(), target], times) != 0:
            break
    else:
        missing = [t for t in TESTS if not (REPO / t).exists()]
        if missing:
            print(f"test modules missing: {missing}")
            times.append(("tests present", 0.0, 1))
        else:
            tests(times)
    print("\n=== wall time per stage")
    for name, t, rc in times:
        print(f"  {name:<20} {t:7.0f} s  {'ok' if rc == 0 else 'FAILED'}")
    print(f"  {'total':<20} {sum(t for _, t, _ in times):7.0f} s")
    print_gaps()
    passed, failed = counts()
    print(f"\ntests: {passed} passed, {failed} failed")
    return 0 if failed == 0 and times and all(rc == 0 for _, _, rc in times) else 1


if __name__ == "__main__":
    sys.exit(main())
