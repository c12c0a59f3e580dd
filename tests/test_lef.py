"""The library LEF (lurdet.layout.lef): the committed lef/lurdet_hv.lef is exactly what the
layout gives, every pin RECT lies on its GDS pin shape, and a damaged copy is caught."""
import re
import shutil
import subprocess
import sys

import pytest

import toolslots
from conftest import BUILD, REPO, need
from lurdet import cdl, tech
from lurdet.layout import lef
from lurdet.verify.common import ToolError

COMMITTED = REPO / "lef" / "lurdet_hv.lef"
CASES = REPO / "tests" / "cases" / "lef"


@pytest.fixture(scope="module")
def gds():
    need(*(BUILD / "gds" / f"{c}.gds" for c in tech.cells()))
    return BUILD / "gds"


@pytest.fixture(scope="module")
def text(gds):
    return lef.lef(gds)


def test_committed_equals_regenerated(text):
    assert COMMITTED.exists(), "lef/lurdet_hv.lef is not committed"
    assert COMMITTED.read_text() == text, \
        "lef/lurdet_hv.lef differs from the layout: run `make lef` and commit build/lef/lurdet_hv.lef"


def test_make_lef_output_equals_committed():
    built = need(BUILD / "lef" / "lurdet_hv.lef")[0]
    assert built.read_text() == COMMITTED.read_text()


def test_deterministic(gds, text):
    assert lef.lef(gds) == text


def test_committed_pins_lie_on_gds_pin_shapes(gds):
    assert lef.check(COMMITTED, gds) == []


def test_damaged_case_pin_moved_is_caught(gds):
    problems = lef.check(CASES / "pin_moved.lef", gds)
    assert any("hvinv_1.A" in p and "not covered" in p for p in problems), problems


@pytest.mark.parametrize("pin", ["A", "Y", "VDD", "VSS"])
def test_each_pin_moved_is_caught(gds, tmp_path, pin):
    """Move the first RECT of one pin of hvinv_1 by one site: the check must report that pin."""
    t = COMMITTED.read_text()
    m = re.search(rf"(MACRO hvinv_1.*?PIN {pin}\n.*?RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                  t, re.S)
    x1, y1, x2, y2 = (float(v) for v in m.groups()[1:])
    dx = 0.48 if pin in ("A", "Y") else 0.0
    dy = 0.0 if pin in ("A", "Y") else 0.3
    moved = f"{x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f}"
    bad = t[:m.start(2)] + moved + t[m.end(5):]
    p = tmp_path / "moved.lef"
    p.write_text(bad)
    problems = lef.check(p, gds)
    assert any(f"hvinv_1.{pin}:" in q for q in problems), problems


def test_check_cli_exit_codes(gds):
    env_cmd = [sys.executable, "-m", "lurdet.layout.lef", "--check"]
    ok = subprocess.run(env_cmd + [str(COMMITTED), "--gds-dir", str(gds)], cwd=REPO,
                        capture_output=True, text=True)
    bad = subprocess.run(env_cmd + [str(CASES / "pin_moved.lef"), "--gds-dir", str(gds)], cwd=REPO,
                         capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert bad.returncode == 1 and "hvinv_1.A" in bad.stderr


def test_site_and_macros(text):
    site = tech.site()
    assert (f"SITE {site['name']}\n  CLASS CORE ;\n  SYMMETRY {site['symmetry']} ;\n"
            f"  SIZE {site['width']:.3f} BY {site['height']:.3f} ;") in text
    m = lef.parse(text)
    assert sorted(m) == sorted(tech.cells())
    want = {"logic": "CORE", "seq": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER",
            "tie": {"1": "CORE TIEHIGH", "0": "CORE TIELOW"}}
    assert {tech.cell(c)["kind"] for c in tech.cells()} == set(want)
    for c in tech.cells():
        w = want[tech.cell(c)["kind"]]
        if isinstance(w, dict):               # a tie cell: by the constant it holds
            w = w[str(list(tech.cell(c)["function"].values())[0])]
        assert m[c]["class"] == w, c
        assert m[c]["size"][1] == pytest.approx(site["height"])
        n = m[c]["size"][0] / site["width"]
        assert n == pytest.approx(round(n)) and round(n) >= 1
        block = text[text.index(f"MACRO {c}\n"):text.index(f"END {c}\n")]
        assert "SYMMETRY X Y ;" in block and f"SITE {site['name']} ;" in block


def test_pin_directions_and_rails(text):
    r = tech.row()["rails"]
    for c in tech.cells():
        block = text[text.index(f"MACRO {c}\n"):text.index(f"END {c}\n")]
        pins = dict(re.findall(r"PIN (\S+)\n    DIRECTION (\w+) ;", block))
        declared = {p: d.upper() for p, d in (tech.cell(c).get("pins") or {}).items()}
        body = {p: "INOUT" for p in cdl.body_pins(c)}
        assert pins == {**declared, r["vdd"]: "INOUT", r["vss"]: "INOUT", **body}, c
        for rail, use in ((r["vdd"], "POWER"), (r["vss"], "GROUND")):
            pb = block[block.index(f"PIN {rail}\n"):block.index(f"END {rail}\n")]
            assert f"USE {use} ;" in pb and "SHAPE ABUTMENT ;" in pb
        clock = tech.cell(c).get("clock") if tech.cell(c)["kind"] == "seq" else None
        for p in declared:
            pb = block[block.index(f"PIN {p}\n"):block.index(f"END {p}\n")]
            use = "CLOCK" if p == clock else "SIGNAL"
            assert f"USE {use} ;" in pb and "LAYER Metal1 ;" in pb, (c, p)


SEQ = [c for c in tech.cells() if tech.cell(c)["kind"] == "seq"]


def test_flops_are_core_cells_with_a_clock_pin(text):
    """Each seq cell (the DETFFs) is a CORE macro whose clock pin (cell.yaml 'clock') is USE
    CLOCK, an input with its gate area; every other signal pin is USE SIGNAL."""
    assert SEQ, "no seq cell in tech/cells.txt"
    m = lef.parse(text)
    for c in SEQ:
        clock = tech.cell(c)["clock"]
        assert m[c]["class"] == "CORE"
        assert m[c]["use"][clock] == "CLOCK", c
        assert [p for p, u in m[c]["use"].items() if u == "CLOCK"] == [clock], c
        block = text[text.index(f"MACRO {c}\n"):text.index(f"END {c}\n")]
        pb = block[block.index(f"PIN {clock}\n"):block.index(f"END {clock}\n")]
        assert "DIRECTION INPUT ;" in pb and "ANTENNAGATEAREA" in pb, c


def test_a_flop_without_its_clock_pin_is_a_clear_error(gds, monkeypatch):
    """A seq cell whose cell.yaml names no clock pin of its own (here 'CK') cannot be written."""
    c = SEQ[0]
    meta = dict(tech.cell(c), clock="CK")
    real = tech.cell
    monkeypatch.setattr(tech, "cell", lambda n: meta if n == c else real(n))
    with pytest.raises(ToolError, match="clock pin"):
        lef.macro(c, gds)


def test_rails_span_the_cell(text):
    hw = tech.row()["rails"]["width"] / 2
    H = tech.site()["height"]
    m = lef.parse(text)
    for c in tech.cells():
        w = m[c]["size"][0]
        assert ("Metal1", (0.0, -hw, w, hw)) in m[c]["pins"]["VSS"]
        assert ("Metal1", (0.0, H - hw, w, H + hw)) in m[c]["pins"]["VDD"]


def test_inverter_antenna_data(text):
    block = text[text.index("MACRO hvinv_1\n"):text.index("END hvinv_1\n")]
    gate = float(re.search(r"PIN A\n.*?ANTENNAGATEAREA ([\d.]+)", block, re.S).group(1))
    # hand CDL: nMOS 0.74 x 0.45 and pMOS 1.50 x 0.40
    assert gate == pytest.approx(0.74 * 0.45 + 1.50 * 0.40, abs=0.002)
    assert re.search(r"PIN Y\n.*?ANTENNADIFFAREA [\d.]+", block, re.S)


def test_openroad_reads_it_cleanly(tmp_path):
    from lurdet.kit import kit
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {kit().tech_lef}\nread_lef {COMMITTED}\n")
    p = toolslots.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, cwd=tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert f"created {len(tech.cells())} library cells" in out, out
    assert "ERROR" not in out and "WARNING" not in out, out


def test_missing_gds_is_a_clear_error(tmp_path):
    for c in tech.cells()[1:]:
        shutil.copy(BUILD / "gds" / f"{c}.gds", tmp_path / f"{c}.gds")
    with pytest.raises(ToolError, match="missing"):
        lef.lef(tmp_path)
    p = subprocess.run([sys.executable, "-m", "lurdet.layout.lef", str(tmp_path / "x.lef"),
                        "--gds-dir", str(tmp_path)], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 2 and "missing" in p.stderr
    assert not (tmp_path / "x.lef").exists()


BODY = {"VNW": "POWER", "VPW": "GROUND"}


def test_body_pins_carry_no_geometry(text):
    """VNW / VPW: on every cell whose schematic has them (the tapless logic cells and the fill),
    USE POWER / GROUND, no PORT (the kit's tech LEF has no NWell or substrate layer)."""
    m = lef.parse(text)
    assert list(tech.body_ties()) == list(BODY)
    for c in tech.cells():
        body = cdl.body_pins(c)
        assert body == (list(BODY) if tech.cell(c)["kind"] in ("logic", "seq", "tie", "fill")
                        else []), c
        for p in body:
            assert m[c]["pins"][p] == [] and m[c]["use"][p] == BODY[p], (c, p)
            block = text[text.index(f"MACRO {c}\n"):text.index(f"END {c}\n")]
            pb = block[block.index(f"PIN {p}\n"):block.index(f"END {p}\n")]
            assert "PORT" not in pb, (c, p)


@pytest.mark.parametrize("damage", ["dropped", "with_rect", "wrong_use"])
def test_a_wrong_body_pin_is_caught(gds, tmp_path, damage):
    t = COMMITTED.read_text()
    pin = "    DIRECTION INOUT ;\n    USE POWER ;\n  END VNW\n"
    i = t.index("MACRO hvinv_1\n")
    j = t.index("  PIN VNW\n" + pin, i)
    k = j + len("  PIN VNW\n" + pin)
    new = {"dropped": "",
           "with_rect": "  PIN VNW\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n"
                        "      LAYER Metal1 ;\n        RECT 0.000 4.400 1.440 4.840 ;\n    END\n"
                        "  END VNW\n",
           "wrong_use": "  PIN VNW\n    DIRECTION INOUT ;\n    USE GROUND ;\n  END VNW\n"}[damage]
    p = tmp_path / "bad.lef"
    p.write_text(t[:j] + new + t[k:])
    problems = lef.check(p, gds)
    want = {"dropped": "hvinv_1: LEF pins", "with_rect": "hvinv_1.VNW: a body pin has no RECT",
            "wrong_use": "hvinv_1.VNW: USE GROUND"}[damage]
    assert any(q.startswith(want) for q in problems), problems


def test_openroad_ties_and_writes_the_body_pins(tmp_path):
    """OpenROAD takes a pin without PORT: global_connect ties VNW / VPW to the rails by name
    and write_cdl writes them in the schematic's pin order (as block/flow.tcl does)."""
    from lurdet.kit import kit
    libs = [REPO / "lib" / tech.spec()["corners"][k]["lib"] for k in ("typ",)]
    (tmp_path / "t.v").write_text("module t (a, y);\n  input a;\n  output y;\n"
                                  "  hvinv_1 u0 (.A(a), .Y(y));\n  hvfill_1 f0 ();\n"
                                  "  hvtap t0 ();\nendmodule\n")
    masters = " ".join(str(REPO / "cells" / c / f"{c}.cdl") for c in tech.cells())
    ties = "".join(f"add_global_connection -net {r} -pin_pattern {{^{p}$}} "
                   f"-{'power' if BODY[p] == 'POWER' else 'ground'}\n"
                   for p, r in tech.body_ties().items())
    script = tmp_path / "t.tcl"
    script.write_text(f"read_lef {kit().tech_lef}\nread_lef {COMMITTED}\n"
                      + "".join(f"read_liberty {x}\n" for x in libs)
                      + "read_verilog t.v\nlink_design t\n"
                      "add_global_connection -net VDD -pin_pattern {^VDD$} -power\n"
                      "add_global_connection -net VSS -pin_pattern {^VSS$} -ground\n"
                      + ties + "global_connect\n"
                      f"write_cdl -include_fillers -masters {{{masters}}} t.cdl\n")
    p = toolslots.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                        str(script)], capture_output=True, text=True, cwd=tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "ERROR" not in out and "WARNING" not in out, out
    lines = {ln.split()[0]: ln.split()[1:] for ln in (tmp_path / "t.cdl").read_text().splitlines()
             if ln.startswith("X")}
    assert lines == {"Xu0": ["a", "y", "VDD", "VSS", "VDD", "VSS", "hvinv_1"],
                     "Xf0": ["VDD", "VSS", "VDD", "VSS", "hvfill_1"],
                     "Xt0": ["VDD", "VSS", "hvtap"]}, lines
