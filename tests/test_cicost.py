"""The CI cost profile (lurdet.cicost, issue 16): the characterizer's runs are told apart by table
kind from their names, the ledger and the JSON are read strictly (a garbled line or a missing
section is an error, never a zero), the rendering sums and orders what it is given, and
`lurdet.ci` writes the profile of every run."""
import json

import pytest

from lurdet import cicost
from lurdet.cicost import CostError


@pytest.mark.parametrize("name,cell,kind", [
    ("arcs3_c1.out", "hvdetffr_1", "delay/power (flop arcs)"),
    ("leak_l4.out", "hvdetffk_1", "leakage"),
    ("c0p12-setup_03_k0x517.out", "hvdetffs_1", "setup/hold"),
    ("c1p02-hold_00_r0.out", "hvdetffs_1", "setup/hold"),
    ("c0p00-mpw_01_k0x3.out", "hvdetffk_1", "pulse width"),
    ("c0p40-rpw_00_r0.out", "hvdetffr_1", "pulse width"),
    ("c1p33-recovery_02_k0x9.out", "hvdetffr_1", "recovery/removal"),
    ("c1p35-removal_00_k0x9.out", "hvdetffr_1", "recovery/removal"),
    ("hvnand2_1_1_4_2.out", "hvnand2_1", "delay/power and leakage (logic)"),
    ("hvnand2_1_w1_1_4_2.out", "hvnand2_1", "delay/power and leakage (logic)"),
    ("hvtiehi.out", "hvtiehi", "leakage (tie)"),
])
def test_table_kind_from_the_run_name(name, cell, kind):
    assert cicost.table_kind(name, cell) == kind


@pytest.mark.parametrize("name", ["c0p12-bogus_03_k0x5.out", "something.out", "hvinv_1x.out"])
def test_an_unknown_run_name_is_an_error(name):
    with pytest.raises(CostError):
        cicost.table_kind(name, "hvinv_1")


def _ledger(tmp_path, rows):
    p = tmp_path / "l.jsonl"
    p.write_text("".join(json.dumps(r) + "\n" for r in rows))
    return p


def test_char_rows_sum_by_cell_corner_kind(tmp_path):
    rows = [{"tool": "ngspice", "dir": "/x/build/run/char/typ/hvinv_1", "name": "hvinv_1_0_0_0.out",
             "cpu": 1.5, "wall": 2},
            {"tool": "ngspice", "dir": "/x/build/run/char/typ/hvinv_1", "name": "hvinv_1_0_0_1.out",
             "cpu": 2.5, "wall": 2},
            {"tool": "ngspice", "dir": "/x/build/run/char/slow/hvinv_1", "name": "hvinv_1_leak0.out",
             "cpu": 0.25, "wall": 1},
            {"tool": "magic", "dir": "/x/build/run/char/typ/hvinv_1", "name": "m.out", "cpu": 9, "wall": 9},
            {"tool": "ngspice", "dir": "/x/build/run/sim/typ", "name": "a.out", "cpu": 7, "wall": 7}]
    got = cicost.char_rows(cicost.read_ledger(_ledger(tmp_path, rows)))
    assert got == {("hvinv_1", "typ", "delay/power and leakage (logic)"): [2, 4.0],
                   ("hvinv_1", "slow", "delay/power and leakage (logic)"): [1, 0.25]}
    assert cicost.tools(cicost.read_ledger(_ledger(tmp_path, rows))) == \
        {"ngspice": [4, 11.25], "magic": [1, 9.0]}


@pytest.mark.parametrize("line", ['{"tool": "ngspice", "dir": "d", "name": "n", "cpu": "x", "wall": 1}',
                                  '{"tool": "ngspice", "dir": "d"}', "not json"])
def test_a_garbled_ledger_line_is_an_error(tmp_path, line):
    p = tmp_path / "l.jsonl"
    p.write_text(line + "\n")
    with pytest.raises(CostError, match=":1:"):
        cicost.read_ledger(p)


def _data(modules):
    return {"commit": "abc", "cores": 2, "date": "d", "wall": 10,
            "stages": [{"name": "build lib", "wall": 5, "rc": 0, "cpu": 8, "tools": {}},
                       {"name": "tests", "wall": 5, "rc": 0, "cpu": 3, "tools": {}}],
            "modules": modules,
            "char": [{"cell": "a", "corner": "typ", "kind": "leakage", "runs": 2, "cpu": 1.0},
                     {"cell": "b", "corner": "typ", "kind": "leakage", "runs": 1, "cpu": 6.0},
                     {"cell": "a", "corner": "slow", "kind": "leakage", "runs": 3, "cpu": 2.0}]}


def test_render_totals_and_orders(tmp_path):
    big = {"name": "tests/test_big.py", "wall": 3, "rc": 0, "cpu": 2.0, "tools": {}}
    small = {"name": "tests/test_small.py", "wall": 1, "rc": 0, "cpu": 1.0, "tools": {}}
    text = cicost.render(_data([big, small]))
    assert "Total: wall 10 s, CPU 11 s." in text
    # per cell: most CPU first, both orders of the input give the same order
    for order in ([0, 1, 2], [2, 1, 0]):
        d = _data([big, small])
        d["char"] = [d["char"][i] for i in order]
        t = cicost.render(d)
        assert t.index("| b | 1 | 6 |") < t.index("| a | 5 | 3 |")
        assert "| all | 6 | 9 |" in t


def test_write_run_orders_modules_by_cpu_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setattr(cicost, "COST", tmp_path / "cost")
    times = [("build lib", 5.0, 0, 8.0)]
    for mods in ([("tests/test_a.py", 1.0, 0, 1.0), ("tests/test_b.py", 1.0, 0, 9.0)],
                 [("tests/test_b.py", 1.0, 0, 9.0), ("tests/test_a.py", 1.0, 0, 1.0)]):
        out = cicost.write_run(times, mods, 6.0, 2, tmp_path / "c.json")
        names = [m["name"] for m in json.loads(out.read_text())["modules"]]
        assert names == ["tests/test_b.py", "tests/test_a.py"]


def test_missing_or_garbled_profile_fails(tmp_path):
    assert cicost.main(["--json", str(tmp_path / "none.json"), "--out", str(tmp_path / "o.md")]) == 2
    (tmp_path / "bad.json").write_text("{")
    assert cicost.main(["--json", str(tmp_path / "bad.json"), "--out", str(tmp_path / "o.md")]) == 2
    (tmp_path / "short.json").write_text(json.dumps({"commit": "x"}))
    assert cicost.main(["--json", str(tmp_path / "short.json"), "--out", str(tmp_path / "o.md")]) == 2
    assert not (tmp_path / "o.md").exists()


def test_ci_writes_the_profile():
    from lurdet import REPO
    text = (REPO / "lurdet" / "ci.py").read_text()
    assert "cicost.write_run" in text and "LURDET_COST_LOG" in text
