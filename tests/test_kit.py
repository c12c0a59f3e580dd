"""An unknown kit, a PDK_ROOT without the kit, or a missing tool: a clear error that names it,
a non-zero exit, and nothing written."""
import os
import subprocess

from conftest import REPO

BUILD = REPO / "build"
# what `make all` writes: its outputs and the run folders of their tools (the other test group,
# running beside this one, writes its own run folders and reports meanwhile)
MADE = ["gds", "pex", "cdl", "lef", "lib", "verilog", "run/layout", "run/pex", "run/char"]


def _snapshot(root):
    out = {}
    for d in MADE:
        out[d] = (root / d).exists()
        if out[d]:
            out.update({str(p): p.stat().st_mtime_ns for p in (root / d).rglob("*")})
    return out


def _run(cmd, **env):
    e = dict(os.environ)
    e.update(env)
    return subprocess.run(cmd, cwd=REPO, env=e, capture_output=True, text=True)


def test_nokit_on_make_command_line():
    before = _snapshot(BUILD)
    r = _run(["make", "PDK=nokit", "all"])
    assert r.returncode != 0
    assert "unknown kit 'nokit'" in r.stderr
    assert _snapshot(BUILD) == before


def test_nokit_in_environment_of_a_tool(tmp_path):
    out = tmp_path / "x.gds"
    r = _run(["python3", "-m", "lurdet.layout.build", "hvinv_1", str(out)], PDK="nokit",
             PYTHONPATH=str(REPO))
    assert r.returncode == 2
    assert "unknown kit 'nokit'" in r.stderr
    assert not out.exists() and list(tmp_path.iterdir()) == []


def test_pdk_root_without_the_kit(tmp_path):
    before = _snapshot(BUILD)
    r = _run(["make", "all"], PDK_ROOT=str(tmp_path))
    assert r.returncode != 0
    assert "ihp-sg13g2" in r.stderr and str(tmp_path) in r.stderr
    assert _snapshot(BUILD) == before


def test_machine_preset_pdk_is_not_taken(tmp_path):
    # the machine presets PDK=sky130A; the Makefile builds on ihp-sg13g2 unless told otherwise
    r = _run(["make", "-s", "kitcheck"], PDK="sky130A")
    assert r.returncode == 0, r.stderr
    assert "ihp-sg13g2" in r.stdout


def test_missing_tool_is_named(tmp_path):
    # PATH without Magic: the layout build says which tool is missing and writes nothing
    out = tmp_path / "x.gds"
    py = subprocess.run(["python3", "-c", "import sys; print(sys.executable)"], capture_output=True,
                        text=True).stdout.strip()
    r = _run([py, "-m", "lurdet.layout.build", "hvinv_1", str(out), "--run-root", str(tmp_path / "run")],
             PATH="/nonexistent", PYTHONPATH=str(REPO), PDK="ihp-sg13g2")
    assert r.returncode == 2
    assert "'magic'" in r.stderr
    assert not out.exists()
