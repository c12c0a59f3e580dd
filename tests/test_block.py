"""The routed block (`make block`, lurdet.flow.run): its gates held, and damaged copies of its
layout, netlist and placement are caught by the same checks.  The kit's deep LVS runs on the
merged GDS as placed (build/block/chain.gds: every library cell an instance) against
build/block/chain.cdl (the cells' hand-written subcircuits, then write_cdl's netlist)."""
import json
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import BUILD, REPO, need
from lurdet import tech
from lurdet.flow import chain, config, minarea
from lurdet.flow.run import body_tie_problems, def_components, tap_check
from lurdet.kit import kit
from lurdet.verify import drc, lvs

RUN = BUILD / "run" / "block" / "flow"
GDS = BUILD / "block" / "chain.gds"
CDL = BUILD / "block" / "chain.cdl"
REPORT = BUILD / "reports" / "block.json"
CASES = REPO / "tests" / "cases" / "block"
NEG = BUILD / "run" / "block" / "test"


@pytest.fixture(scope="module")
def result():
    return json.loads(need(REPORT)[0].read_text())


@pytest.fixture(scope="module")
def widths():
    from lurdet.layout.lef import CellView
    return {c: CellView(c, BUILD / "gds" / f"{c}.gds").boundary().width() for c in tech.cells()}


def test_all_gates_held(result):
    assert result["gate_failures"] == []


def test_signoff(result):
    assert result["drc"]["clean"] and result["drc"]["count"] == 0
    assert result["lvs"] == {"status": "PASS", "mode": "deep"}
    assert result["drt_violations"] == 0
    assert result["minarea_unpatched"] == 0


def test_block_contents(result):
    cells = result["cells"]
    for c, n in chain.counts().items():
        assert cells[c] == n
    assert sum(chain.counts().values()) == chain.STAGES >= 50
    assert cells["hvtap"] >= 2 * (round((result["core_um"][3] - result["core_um"][1])
                                        / tech.site()["height"]))
    assert cells["hvfill_1"] > 0
    assert set(cells) == set(tech.cells())
    assert result["cell_count"] == sum(cells.values())
    assert result["wirelength_um"] > 0


def test_timing_reported_per_corner(result):
    assert sorted(result["timing"]) == sorted(tech.spec()["corners"])
    for c, t in result["timing"].items():
        assert result["corners"][c]["rc"] == tech.spec()["corners"][c]["rc"]
        assert result["corners"][c]["lib"] == tech.spec()["corners"][c]["lib"]
        for k in ("wns_ns", "tns_ns", "hold_wns_ns"):
            assert isinstance(t[k], float)
        assert t["tns_ns"] <= 0.0
    for c in tech.spec()["corners"]:
        rpt = need(BUILD / "reports" / "block" / f"checks_max.{c}.rpt")[0].read_text()
        assert f"Corner: {c}" in rpt or c in rpt


def test_ports_are_labelled_where_the_kit_lvs_reads(result):
    labels = result["port_labels"]
    assert chain.ports()[0] == "in" and chain.ports()[-1] == "out"
    for port in chain.ports() + ["VDD", "VSS"]:
        assert port in labels
        assert all(l.endswith("/25") for l in labels[port]), labels[port]


def test_netlist_is_the_generated_chain():
    text = (REPO / "block" / "chain.v").read_text()
    assert text == chain.verilog(), "block/chain.v is stale: run `make block-src`"
    insts = re.findall(r"^\s+(\w+) u\d+ \(", text, re.M)
    logic = [c for c in tech.cells() if tech.cell(c)["kind"] == "logic"]
    assert len(insts) == chain.STAGES >= 50 and set(insts) == set(logic)
    assert insts[:len(logic)] == logic                 # the stages cycle through them in order


def test_chain_rejects_bad_stage_count():
    with pytest.raises(ValueError):
        chain.verilog(0)
    with pytest.raises(ValueError, match="each of the 2 logic cells"):
        chain.verilog(1, cells={**FAKE, "hvinv_1": tech.cell("hvinv_1")})


# A second logic cell (hvnand2_1 is on its way) and a NOR, given to the generator only here
FAKE = {
    "fake_nand2": {"kind": "logic", "pins": {"A": "input", "B": "input", "Y": "output"},
                   "function": {"Y": "!(A&B)"}},
}
FAKE_NOR = {
    "fake_nor2": {"kind": "logic", "pins": {"A": "input", "B": "input", "Y": "output"},
                  "function": {"Y": "!(A|B)"}},
}
MODELS = """module fake_nand2 (A, B, Y);
  input A, B;
  output Y;
  nand (Y, A, B);
endmodule
module fake_nor2 (A, B, Y);
  input A, B;
  output Y;
  nor (Y, A, B);
endmodule
"""


def test_chain_is_generic_over_the_logic_cells(tmp_path):
    """With a NAND and a NOR beside hvinv_1 the stages cycle through the three; each other input
    is tied to the port holding its sensitizing value (NAND B = en held at 1, NOR B = en_n held
    at 0), and in Icarus `out` follows `in` as the header states."""
    cells = {"hvinv_1": tech.cell("hvinv_1"), **FAKE, **FAKE_NOR}
    stages = 7
    text = chain.verilog(stages, cells=cells)
    assert chain.ports(stages, cells) == ["in", "en", "en_n", "out"]
    assert "module chain (in, en, en_n, out);" in text
    assert "// fake_nand2: A -> Y (inverting); B = en (held at 1)" in text
    assert "// fake_nor2: A -> Y (inverting); B = en_n (held at 0)" in text
    assert "// out = !in while en = 1, en_n = 0" in text
    assert "  hvinv_1 u0 (.A(in), .Y(n1));" in text
    assert "  fake_nand2 u1 (.A(n1), .B(en), .Y(n2));" in text
    assert "  fake_nor2 u2 (.A(n2), .B(en_n), .Y(n3));" in text
    assert "  hvinv_1 u6 (.A(n6), .Y(out));" in text
    assert chain.counts(stages, cells) == {"hvinv_1": 3, "fake_nand2": 2, "fake_nor2": 2}
    # only the ports a chain uses
    assert chain.ports(4, {"hvinv_1": tech.cell("hvinv_1"), **FAKE}) == ["in", "en", "out"]
    (tmp_path / "chain.v").write_text(text)
    (tmp_path / "models.v").write_text(MODELS)
    tb = tmp_path / "tb.v"
    tb.write_text("""module tb;
  reg in, en, en_n;
  wire out;
  chain dut (.in(in), .en(en), .en_n(en_n), .out(out));
  initial begin
    en = 1; en_n = 0;
    in = 0; #1 $display("IN0 %b", out);
    in = 1; #1 $display("IN1 %b", out);
    en = 0; in = 0; #1 $display("BLOCKED0 %b", out);
    in = 1; #1 $display("BLOCKED1 %b", out);
    $finish;
  end
endmodule
""")
    p = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(tb),
                        str(tmp_path / "chain.v"), str(tmp_path / "models.v"),
                        str(REPO / "cells" / "hvinv_1" / "hvinv_1.v")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    got = dict(re.findall(r"^(\w+) ([01x])$", p.stdout, re.M))
    assert got["IN0"] == "1" and got["IN1"] == "0", p.stdout + p.stderr     # out = !in
    assert got["BLOCKED0"] == got["BLOCKED1"] != "x", p.stdout   # en = 0: out no longer follows


def test_chain_refuses_a_cell_it_cannot_pass(tmp_path):
    with pytest.raises(ValueError, match="never follows input A"):
        chain.verilog(2, cells={"const": {"pins": {"A": "input", "Y": "output"},
                                          "function": {"Y": "0"}}})
    with pytest.raises(ValueError, match="exactly one output"):
        chain.verilog(2, cells={"two": {"pins": {"A": "input", "Y": "output", "Z": "output"},
                                        "function": {"Y": "A", "Z": "!A"}}})


def test_taps_in_every_row(widths, result):
    problems, worst = tap_check(need(RUN / "chain.def")[0], widths)
    assert problems == []
    assert 0 < worst <= tech.tap_distance()
    assert result["tap_worst_um"] == pytest.approx(worst, abs=1e-3)


def _case(name, tmp_path):
    """A hand-written DEF case (stored as .def.in: the repository keeps no .def files)."""
    p = tmp_path / name
    shutil.copy(CASES / f"{name}.in", p)
    return p


def test_tap_case_is_caught(widths, tmp_path):
    problems, _ = tap_check(_case("taps_far.def", tmp_path), widths)
    assert any("ROW_0" in p and "apart" in p for p in problems), problems
    assert any("ROW_1" in p and "starts" in p for p in problems), problems
    assert any("ROW_1" in p and "ends" in p for p in problems), problems


def test_tap_removed_from_the_routed_block_is_caught(widths, tmp_path):
    d = need(RUN / "chain.def")[0].read_text()
    rows, comps = def_components(RUN / "chain.def")
    last = max((c for c in comps if c[1] == "hvtap" and c[3] == rows[0][2]), key=lambda c: c[2])
    bad = re.sub(rf"^\s*- {re.escape(last[0])} hvtap .*?;\n", "", d, flags=re.M)
    assert bad != d
    (tmp_path / "bad.def").write_text(bad)
    problems, _ = tap_check(tmp_path / "bad.def", widths)
    assert any(rows[0][0] in p for p in problems), problems


def test_the_die_is_the_planned_one(result):
    fp = config.floorplan()
    assert result["die_um"] == list(fp["die"])
    die = need(RUN / "chain.def")[0].read_text()
    m = re.search(r"^DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", die, re.M)
    assert [int(v) / 1000 for v in m.groups()] == list(fp["die"])


def test_minarea_case(tmp_path):
    rules = minarea.lef_rules(kit().tech_lef)
    out, left = minarea.patches(_case("island.def", tmp_path), kit().tech_lef, "island")
    got = {p[0]: p for p in out}
    assert sorted(got) == ["a", "b"]
    for net, layer, x, y, x1, y1, x2, y2 in out:
        assert layer == "Metal2"
        assert (x2 - x1) * (y2 - y1) * 1e-6 >= rules["Metal2"][0] - 1e-9
        assert x1 <= -105 and x2 >= 105 and y1 <= -145 and y2 >= 145   # covers the landing
    assert got["a"][7] - got["a"][5] > got["a"][6] - got["a"][4]    # grown vertically
    assert got["b"][6] - got["b"][4] > got["b"][7] - got["b"][5]    # grown horizontally
    assert len(left) == 1 and left[0][0] == "Metal2" and "no room" in left[0][2]


def test_minarea_guard_on_the_routed_block(tmp_path):
    """The router's own min-area RECTs taken out of the routed DEF leave Metal2 islands below
    AREA: the guard must find and patch each; the DEF as routed has none."""
    d = need(RUN / "chain.route.def")[0].read_text()
    stripped = re.sub(r"\n\s+NEW Metal\d \( -?\d+ -?\d+ \) RECT \( [-\d ]+\)", "", d)
    assert stripped != d, "the routed DEF holds no patch RECT"
    p = tmp_path / "stripped.def"
    p.write_text(stripped)
    out, left = minarea.patches(p, kit().tech_lef, "chain")
    assert out and left == []
    ok, left = minarea.patches(RUN / "chain.def", kit().tech_lef, "chain")
    assert ok == [] and left == []


def _gds_copy(name):
    NEG.mkdir(parents=True, exist_ok=True)
    lay = db.Layout()
    lay.read(str(need(GDS)[0]))
    return lay, lay.cell("chain"), NEG / name


def _lvs(lay, path, schematic=CDL):
    lay.write(str(path))
    return lvs(path, need(schematic)[0], "chain", path.with_suffix(""), deep=True).status


def _cdl_copy(name, edit):
    """A copy of the block's LVS schematic with `edit(text) -> text` applied (it must change)."""
    NEG.mkdir(parents=True, exist_ok=True)
    text = need(CDL)[0].read_text()
    bad = edit(text)
    assert bad != text
    p = NEG / name
    p.write_text(bad)
    return p


def test_the_merged_gds_keeps_every_cell_as_a_cell(result):
    """The GDS the LVS reads is the one the flow placed: one instance per placed cell, nothing
    flattened into the top (no device layer there) and no separate LVS view."""
    lay = db.Layout()
    lay.read(str(need(GDS)[0]))
    top = lay.cell("chain")
    count = {}
    for i in top.each_inst():
        if not i.cell.name.startswith("VIA_"):
            count[i.cell.name] = count.get(i.cell.name, 0) + 1
    assert count == result["cells"]
    for name in ("Activ", "GatPoly", "NWell", "Cont"):
        from lurdet.layout.layers import LAYERS
        li = lay.find_layer(*LAYERS[name])
        assert li is None or top.shapes(li).is_empty(), name
    assert not (RUN / "chain.lvs.gds").exists()
    schem = need(CDL)[0].read_text()
    for c in tech.cells():
        assert f".SUBCKT {c} " in schem or f".SUBCKT {c}\n" in schem, c


def test_the_netlist_ties_every_well_pin_to_its_rail():
    assert body_tie_problems(need(RUN / "chain.cdl")[0]) == []
    text = need(CDL)[0].read_text()
    assert re.search(r"^Xu0 in n1 VDD VSS VDD VSS hvinv_1$", text, re.M)
    assert re.search(r"^XFILLER\S* VDD VSS VDD VSS hvfill_1$", text, re.M)
    assert re.search(r"^X\S+ VDD VSS hvtap$", text, re.M)


def test_lvs_of_a_copy_of_the_block_passes():
    """The control for the damaged copies below: the same GDS and schematic, rewritten."""
    lay, t, p = _gds_copy("same.gds")
    assert _lvs(lay, p) == "PASS"


def test_lvs_catches_a_missing_via():
    lay, t, p = _gds_copy("cut.gds")
    via = next(i for i in t.each_inst() if i.cell.name.startswith("VIA_Via1"))
    via.delete()
    assert _lvs(lay, p) == "FAIL"


def test_lvs_catches_bodies_left_untied():
    """Without the hvtap cells the tapless cells' wells and substrate (their VNW / VPW pins)
    reach no rail, while the schematic ties them to VDD / VSS: this must fail."""
    lay, t, p = _gds_copy("notap.gds")
    for i in list(t.each_inst()):
        if i.cell.name == tech.row()["tap"]["cell"]:
            i.delete()
    assert _lvs(lay, p) == "FAIL"


def test_lvs_catches_a_wrong_port_label():
    lay, t, p = _gds_copy("label.gds")
    li = lay.layer(config.ROUTING_GDS["Metal2"], 25)
    li3 = lay.layer(config.ROUTING_GDS["Metal3"], 25)
    for layer in (li, li3):
        for s in list(t.shapes(layer).each(db.Shapes.STexts)):
            if s.text.string == "out":
                s.text = db.Text("out2", s.text.trans)
    assert _lvs(lay, p) == "FAIL"


def test_lvs_catches_the_well_pins_renamed_into_each_other():
    """hvinv_1's schematic with VNW and VPW swapped on its .SUBCKT line: the block then ties the
    pMOS body to VSS and the nMOS body to VDD."""
    bad = _cdl_copy("swapped_wells.cdl", lambda s: s.replace(
        ".SUBCKT hvinv_1 A Y VDD VSS VNW VPW", ".SUBCKT hvinv_1 A Y VDD VSS VPW VNW"))
    lay, t, p = _gds_copy("swapped_wells.gds")
    assert _lvs(lay, p, bad) == "FAIL"


def test_lvs_catches_a_renamed_input_pin():
    """hvinv_1's pin A renamed B on its .SUBCKT line (the devices still on A): the chain no
    longer reaches the gates."""
    bad = _cdl_copy("renamed_pin.cdl", lambda s: s.replace(
        ".SUBCKT hvinv_1 A Y VDD VSS VNW VPW", ".SUBCKT hvinv_1 B Y VDD VSS VNW VPW"))
    lay, t, p = _gds_copy("renamed_pin.gds")
    assert _lvs(lay, p, bad) == "FAIL"


def test_a_well_pin_tied_to_the_wrong_rail_is_caught():
    """One instance's VNW on VSS in the netlist: the flow's tie check and the deep LVS see it."""
    bad = _cdl_copy("wrong_tie.cdl", lambda s: re.sub(
        r"^(Xu6 \S+ \S+ VDD VSS) VDD (VSS hvinv_1)$", r"\1 VSS \2", s, flags=re.M))
    assert body_tie_problems(bad) == ["Xu6 (hvinv_1): VNW on VSS, not VDD"]
    lay, t, p = _gds_copy("wrong_tie.gds")
    assert _lvs(lay, p, bad) == "FAIL"


def test_drc_catches_a_small_metal2_island():
    lay, t, p = _gds_copy("island.gds")
    die = t.bbox()
    # a via-landing-sized Metal2 island (0.21 x 0.29 um) in the empty die margin
    x, y = die.left + 600, die.bottom + 3000
    t.shapes(lay.layer(config.ROUTING_GDS["Metal2"], 0)).insert(db.Box(x, y, x + 210, y + 290))
    lay.write(str(p))
    r = drc(p, "chain", NEG / "drc_island")
    assert not r.clean and r.by_rule.get("M2.d", 0) >= 1, r.by_rule


def test_picture_exists():
    png = need(BUILD / "reports" / "block.png")[0]
    assert png.stat().st_size > 10000
