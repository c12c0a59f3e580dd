"""The routed block (`make block`, lurdet.flow.run): its gates held, and damaged copies of its
layout, netlist and placement are caught by the same checks.  The kit's deep LVS runs on the
merged GDS as placed (build/block/chain.gds: every library cell an instance) against
build/block/chain.cdl (the cells' hand-written subcircuits, then write_cdl's netlist).  The block
is the double-edge shift register of lurdet.flow.chain, clocked through the tree OpenROAD built;
its gate-level simulation (lurdet.flow.gls) runs on the routed netlist.  Cost on 2 cores: about
36 s for `make block` (DRC 23 s, LVS 6 s, OpenROAD 6 s), about 110 s for this module (thirteen
deep LVS runs on copies, one stopped by a garbled schematic, a DRC, four Icarus runs of under a
second)."""
import json
import re
import shutil

import klayout.db as db
import pytest

import toolslots
from conftest import BUILD, REPO, need
from lurdet import tech
from lurdet.flow import chain, config, gls, minarea
from lurdet.flow.run import body_tie_problems, clock_failures, def_components, tap_check
from lurdet.verify.common import ToolError
from lurdet.kit import kit
from lurdet.verify import drc, lvs
from tests.cases import damage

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
    return {c: CellView(c, config.GDS_DIR / f"{c}.gds").boundary().width() for c in tech.cells()}


def test_all_gates_held(result):
    assert result["gate_failures"] == []


def test_signoff(result):
    assert result["drc"]["clean"] and result["drc"]["count"] == 0
    assert result["lvs"] == {"status": "PASS", "mode": "deep"}
    assert result["drt_violations"] == 0
    assert result["minarea_unpatched"] == 0


def test_block_contents(result):
    """The register's cells as planned, plus the buffers the flow added (clock tree, hold), taps
    and fills; every cell of the library placed."""
    cells = result["cells"]
    added = result["clock_buffers"] + result["hold_buffer_instances"]
    assert result["clock_buffers"] >= 1
    bufs = config.cts_buffers()
    for c, n in chain.counts().items():
        assert cells[c] == n or (c in bufs and cells[c] >= n), (c, cells[c], n)
    assert sum(cells[c] for c in bufs) - sum(chain.counts().get(c, 0) for c in bufs) == added
    stages = chain.counts()
    flops = sum(n for c, n in stages.items() if tech.cell(c)["kind"] == "seq")
    assert flops == chain.FLOPS and sum(stages.values()) - flops == (flops - 1) * chain.DEPTH
    assert cells["hvtap"] >= 2 * (round((result["core_um"][3] - result["core_um"][1])
                                        / tech.site()["height"]))
    assert cells["hvfill_1"] > 0
    assert set(cells) == set(tech.cells())
    assert result["cell_count"] == sum(cells.values())
    assert result["wirelength_um"] > 0


def test_clock_tree_and_both_edges(result):
    """The clock reaches every flop through a tree of buffers (more sinks than max_fanout), every
    flop is a register of both edges, and both edges launch and capture: at each corner a
    rising -> falling and a falling -> rising path is timed over the half period."""
    flops = chain.FLOPS
    assert result["clock_sinks"] == flops > tech.spec()["limits"]["max_fanout"]
    assert result["clock_buffers"] >= 2
    assert result["registers"] == {"rise": flops, "fall": flops}
    half = tech.spec()["clock"]["period_ns"] / 2
    for c, t in result["timing"].items():
        e = t["edges"]
        for pair in ("rise->fall", "fall->rise"):
            assert e[pair]["setup_ns"] < half          # timed against the next, opposite edge
        assert min(e[p]["setup_ns"] for p in e) == pytest.approx(t["wns_ns"], abs=1e-3)
        assert min(e[p]["hold_ns"] for p in e) == pytest.approx(t["hold_wns_ns"], abs=1e-3)
    skew = need(BUILD / "reports" / "block" / "clock_skew.rpt")[0].read_text()
    assert "skew" in skew


def test_timing_met_at_both_corners(result):
    for c, t in result["timing"].items():
        assert t["wns_ns"] >= 0 and t["tns_ns"] == 0, (c, t)
        assert t["hold_wns_ns"] >= 0 and t["hold_tns_ns"] == 0, (c, t)
    assert clock_failures(result) == []


def _damaged(result, corner, key, value):
    r = json.loads(json.dumps(result))
    r["timing"][corner][key] = value
    return r


def test_clock_gate_limits(result):
    """Slack 0 is met (just inside), -1 ps is not (just past), at either corner, setup or hold;
    a block whose flops only one edge triggers, or with no falling -> rising path, fails."""
    c = sorted(result["timing"])[-1]
    assert clock_failures(_damaged(result, c, "hold_wns_ns", 0.0)) == []
    assert clock_failures(_damaged(result, c, "wns_ns", 0.0)) == []
    for k in ("hold_wns_ns", "wns_ns"):
        f = clock_failures(_damaged(result, c, k, -0.001))
        assert len(f) == 1 and f[0].startswith(f"timing not met at {c}"), f
    one = json.loads(json.dumps(result))
    one["registers"]["fall"] = 0
    assert any("registers per clock edge" in f for f in clock_failures(one))
    no = json.loads(json.dumps(result))
    no["timing"][c]["edges"].pop("fall->rise")
    assert any("no fall->rise flop path" in f for f in clock_failures(no))
    lost = json.loads(json.dumps(result))
    lost["clock_sinks"] -= 1
    assert any("the clock reaches" in f for f in clock_failures(lost))
    wrong = json.loads(json.dumps(result))
    wrong["gls"].update({"pass": False, "mismatch_count": 1})
    assert any("gate-level simulation" in f for f in clock_failures(wrong))


def test_cts_needs_a_buffer():
    """With no buffer among the logic cells the flow stops with the reason (RSZ-0110)."""
    only = {"hvinv_1": tech.cell("hvinv_1"), **FAKE}
    with pytest.raises(ToolError, match="RSZ-0110"):
        config.cts_buffers(only)
    assert config.cts_buffers({**only, **FAKE_BUF}) == ["fake_buf"]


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
    assert chain.ports()[:2] == ["CLK", "in"] and chain.ports()[-1] == "out"
    for port in chain.ports() + ["VDD", "VSS"]:
        assert port in labels
        assert all(l.endswith("/25") for l in labels[port]), labels[port]


def _runs(seq):
    """[(value, length)] of the runs of equal values in seq, in order."""
    out = []
    for v in seq:
        if out and out[-1][0] == v:
            out[-1] = (v, out[-1][1] + 1)
        else:
            out.append((v, 1))
    return out


def test_gls_input_holds_d_for_stretches():
    """The gate-level simulation's input holds D for stretches longer than the register (every flop,
    the clock-gated one included, sees D equal to Q through several edges in turn, for both values),
    and alternates (every edge captures); both are fixed, not drawn."""
    b = gls.bits()
    assert b == gls.bits() and len(b) == gls.EDGES
    runs = _runs(b)
    for v in (0, 1):
        assert max(n for w, n in runs if w == v) >= chain.FLOPS + 2, (v, runs)
    assert sum(1 for _, n in runs if n == 1) >= 6, runs
    # the helper itself, on unequal inputs in both orders
    assert _runs([1, 1, 0]) == [(1, 2), (0, 1)] and _runs([0, 1, 1]) == [(0, 1), (1, 2)]


def test_netlist_is_the_generated_chain():
    text = (REPO / "block" / "chain.v").read_text()
    assert text == chain.verilog(), "block/chain.v is stale: run `make block-src`"
    insts = re.findall(r"^\s+(\w+) u\d+ \(", text, re.M)
    logic = [c for c in tech.cells() if tech.cell(c)["kind"] == "logic"]
    seq = [c for c in tech.cells() if tech.cell(c)["kind"] == "seq"]
    assert len(insts) == chain.FLOPS + (chain.FLOPS - 1) * chain.DEPTH
    assert set(insts) == set(logic) | set(seq)
    flops = insts[::chain.DEPTH + 1]
    assert set(flops) == set(seq) and flops[:len(seq)] == seq       # flops in turn
    between = [c for i, c in enumerate(insts) if i % (chain.DEPTH + 1)]
    assert between[:len(logic)] == logic                 # the stages cycle through them in order
    assert len(re.findall(r"\.CLK\(CLK\)", text)) == chain.FLOPS


def test_chain_rejects_bad_counts():
    with pytest.raises(ValueError, match="flops must be"):
        chain.verilog(0)
    with pytest.raises(ValueError, match="depth must be"):
        chain.verilog(3, -1)
    with pytest.raises(ValueError, match="each of the 2 logic cells"):
        chain.verilog(2, 1, cells={**FAKE, "hvinv_1": tech.cell("hvinv_1")}, seq=_seq())
    with pytest.raises(ValueError, match="each of the 2 seq cells"):
        chain.verilog(1, 2, seq=_seq())
    with pytest.raises(ValueError, match="no seq cell"):
        chain.verilog(3, 1, seq={})


# A NAND and a NOR beside hvinv_1, a buffer, and a single-edge flop, given to the generator only here
FAKE = {
    "fake_nand2": {"kind": "logic", "pins": {"A": "input", "B": "input", "Y": "output"},
                   "function": {"Y": "!(A&B)"}},
}
FAKE_NOR = {
    "fake_nor2": {"kind": "logic", "pins": {"A": "input", "B": "input", "Y": "output"},
                  "function": {"Y": "!(A|B)"}},
}
FAKE_BUF = {
    "fake_buf": {"kind": "logic", "pins": {"A": "input", "Y": "output"}, "function": {"Y": "A"}},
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


def _seq():
    return {c: tech.cell(c) for c in ("hvdetffs_1", "hvdetffk_1")}


def test_chain_is_generic_over_the_cells(tmp_path):
    """With a NAND and a NOR beside hvinv_1 the logic stages cycle through the three between the
    flops, which cycle through the two DETFFs; each other input is tied to the port holding its
    sensitizing value (NAND B = en held at 1, NOR B = en_n held at 0), and in Icarus `out`
    follows `in` on every edge of CLK with the latency and the polarity the header states."""
    cells = {"hvinv_1": tech.cell("hvinv_1"), **FAKE, **FAKE_NOR}
    seq = _seq()
    flops, depth = 3, 2
    text = chain.verilog(flops, depth, cells=cells, seq=seq)
    assert chain.ports(flops, depth, cells, seq) == ["CLK", "in", "en", "en_n", "out"]
    assert "module chain (CLK, in, en, en_n, out);" in text
    assert "// hvdetffs_1: D -> Q_N on both edges of CLK (inverting)" in text
    assert "// hvdetffk_1: D -> Q on both edges of CLK (non-inverting)" in text
    assert "// fake_nand2: A -> Y (inverting); B = en (held at 1)" in text
    assert "// fake_nor2: A -> Y (inverting); B = en_n (held at 0)" in text
    # hvdetffs_1, inv, nand, hvdetffk_1, nor, inv, hvdetffs_1: six inverting stages
    assert not chain.inverting(flops, depth, cells, seq)
    assert ("// after edge k of CLK (rising and falling edges counted alike): out = in as "
            "sampled at edge k - 2, while en = 1, en_n = 0") in text
    assert "  hvdetffs_1 u0 (.CLK(CLK), .D(in), .Q_N(n1));" in text
    assert "  hvinv_1 u1 (.A(n1), .Y(n2));" in text
    assert "  fake_nand2 u2 (.A(n2), .B(en), .Y(n3));" in text
    assert "  hvdetffk_1 u3 (.CLK(CLK), .D(n3), .Q(n4));" in text
    assert "  fake_nor2 u4 (.A(n4), .B(en_n), .Y(n5));" in text
    assert "  hvdetffs_1 u6 (.CLK(CLK), .D(n6), .Q_N(out));" in text
    assert chain.counts(flops, depth, cells, seq) == {
        "hvdetffs_1": 2, "hvdetffk_1": 1, "hvinv_1": 2, "fake_nand2": 1, "fake_nor2": 1}
    # only the ports a register uses
    assert chain.ports(2, 2, {"hvinv_1": tech.cell("hvinv_1"), **FAKE}, seq) == \
        ["CLK", "in", "en", "out"]
    (tmp_path / "chain.v").write_text(text)
    (tmp_path / "models.v").write_text(MODELS)
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    tb = ["`timescale 1ns / 1ps", "module tb;", "  reg CLK, in, en, en_n;", "  wire out;",
          "  chain dut (.CLK(CLK), .in(in), .en(en), .en_n(en_n), .out(out));",
          "  initial begin", f"    en = 1; en_n = 0; in = {bits[0]}; CLK = 0;"]
    for k in range(len(bits)):
        tb.append(f"    #5 CLK = {(k + 1) % 2};")
        tb.append(f"    #1 in = {bits[(k + 1) % len(bits)]};")
        tb.append(f'    #3 $display("S{k} %b", out);')
    tb += ["    #1 $finish;", "  end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb) + "\n")
    p = toolslots.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "tb.v"),
                        str(tmp_path / "chain.v"), str(tmp_path / "models.v")]
                       + [str(REPO / "cells" / c / f"{c}.v") for c in ("hvinv_1", *seq)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = toolslots.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    got = dict(re.findall(r"^S(\d+) ([01xz])$", p.stdout, re.M))
    for k in range(flops - 1, len(bits)):
        assert got[str(k)] == str(bits[k - (flops - 1)]), (k, p.stdout)   # out = in[k - 2]
    # the same register with a flop that takes only the rising edge: the samples differ
    one = (REPO / "cells" / "hvdetffk_1" / "hvdetffk_1.v").read_text().replace(
        "always @(posedge CLK or negedge CLK)", "always @(posedge CLK)")
    assert one != (REPO / "cells" / "hvdetffk_1" / "hvdetffk_1.v").read_text()
    (tmp_path / "one.v").write_text(one)
    p = toolslots.run(["iverilog", "-g2012", "-o", str(tmp_path / "one.vvp"), str(tmp_path / "tb.v"),
                        str(tmp_path / "chain.v"), str(tmp_path / "models.v"), str(tmp_path / "one.v"),
                        str(REPO / "cells" / "hvinv_1" / "hvinv_1.v"),
                        str(REPO / "cells" / "hvdetffs_1" / "hvdetffs_1.v")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = toolslots.run(["vvp", "-n", str(tmp_path / "one.vvp")], capture_output=True, text=True)
    bad = dict(re.findall(r"^S(\d+) ([01xz])$", p.stdout, re.M))
    assert any(bad[str(k)] != str(bits[k - (flops - 1)]) for k in range(flops - 1, len(bits)))


def test_chain_refuses_a_flop_it_cannot_shift_with():
    """A single-edge flop, one with two data inputs or an output that is no state."""
    base = tech.cell("hvdetffk_1")
    with pytest.raises(ValueError, match="both clock edges"):
        chain.verilog(2, 1, seq={"sff": {**base, "edges": "rising"}})
    with pytest.raises(ValueError, match="one data input"):
        chain.verilog(2, 1, seq={"two": {**base, "pins": {**base["pins"], "E": "input"}}})
    with pytest.raises(ValueError, match="not IQ or !IQ"):
        chain.verilog(2, 1, seq={"q": {**base, "function": {"Q": "D"}}})
    with pytest.raises(ValueError, match="clock 'CK' is not an input"):
        chain.verilog(2, 1, seq={"ck": {**base, "clock": "CK"}})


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
    assert 0 < worst <= tech.tap_distance() + 1e-6       # tap_check's own rounding margin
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
    i = _first("hvinv_1")
    assert re.search(rf"^Xu{i} n{i} n{i + 1} VDD VSS VDD VSS hvinv_1$", text, re.M)
    # the first flop: CLK from the clock tree, D from `in` (through a hold buffer, may be)
    assert re.search(rf"^Xu0 clknet\S+ \S+ n1 VDD VSS VDD VSS {chain.plan()[0].cell}$", text, re.M)
    assert re.search(r"^XFILLER\S* VDD VSS VDD VSS hvfill_1$", text, re.M)
    assert re.search(r"^X\S+ VDD VSS hvtap$", text, re.M)


def _first(cell):
    """The index of the register's first stage of `cell` (its instance is u<index>)."""
    return next(i for i, s in enumerate(chain.plan()) if s.cell == cell)


def test_lvs_catches_a_flop_with_data_and_clock_swapped():
    """The first flop's CLK and D swapped in the netlist's schematic: the flop's devices no
    longer meet the nets the layout wires to them."""
    flop = chain.plan()[0].cell
    bad = _cdl_copy("swapped_flop.cdl", lambda s: re.sub(
        rf"^Xu0 (\S+) (\S+) (n1 VDD VSS VDD VSS {flop})$", r"Xu0 \2 \1 \3", s, flags=re.M))
    lay, t, p = _gds_copy("swapped_flop.gds")
    assert _lvs(lay, p, bad) == "FAIL"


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


def _circuit_status(path):
    """{circuit name in upper case: the deep LVS cross-reference's status} of the copy at
    `path`."""
    l2s = db.LayoutVsSchematic()
    l2s.read(str(next(path.with_suffix("").glob("*.lvsdb"))))
    x = l2s.xref()
    return {(cp.second() or cp.first()).name.upper(): str(cp.status())
            for cp in x.each_circuit_pair()}


def _device_differences(path):
    """The devices the deep LVS of the copy at `path` did not match cleanly, with the circuit
    name in upper case (damage.lvs_device_differences)."""
    return [(c.upper(), *rest) for c, *rest in damage.lvs_device_differences(path.with_suffix(""))]


@pytest.mark.parametrize("w", ["745.00n", "735.00n"])
def test_lvs_catches_one_grid_step_in_a_cell_schematic(w):
    """hvinv_1's MN0 given w=745.00n (or 735.00n) in the block's schematic, one grid step (5 nm)
    wider (narrower) than every placed hvinv_1 draws it: the deep LVS fails, on that device of
    the hvinv_1 circuit alone."""
    bad = _cdl_copy(f"w_{w}.cdl", lambda s: damage.cdl_device_param(s, "hvinv_1", "MN0", "w", w))
    lay, t, p = _gds_copy(f"w_{w}.gds")
    assert _lvs(lay, p, bad) == "FAIL"
    # in the deep run the two stay unpaired: the layout's nMOS of W 740 and the schematic's N0
    # of W 745 (735), each 'Mismatch'; no other device of any circuit differs
    diff = _device_differences(p)
    assert {d[0] for d in diff} == {"HVINV_1"}, diff
    assert sorted(d[3] for d in diff if d[3]) == [(740.0, 450.0)], diff
    assert [(d[1][-2:], d[4]) for d in diff if d[4]] == [("N0", (float(w[:-1]), 450.0))], diff


def test_lvs_passes_the_same_w_written_another_way():
    """The step just inside the one above: MN0's w=0.74u written as w=740.00n passes, as the kit
    deck matches W and L exactly (tests/test_lvs.py: test_kit_deck_matches_mos_w_and_l_exactly)
    and no drawn value lies between."""
    same = _cdl_copy("w_same_value.cdl", lambda s: damage.cdl_device_param(
        s, "hvinv_1", "MN0", "w", "740.00n"))
    lay, t, p = _gds_copy("w_same_value.gds")
    assert _lvs(lay, p, same) == "PASS"
    assert _device_differences(p) == []


@pytest.mark.parametrize("cell, a, b", [("hvnand2_1", "A", "B"), ("hvinv_1", "A", "Y")])
def test_lvs_catches_signal_ports_swapped_on_a_subckt_line(result, cell, a, b):
    """Two signal ports of one cell swapped on its .SUBCKT line in the block's schematic (the
    devices keep their nets): write_cdl's instance lines connect by position, so every placed
    instance of the cell then has its nets on the other ports, and the deep LVS must fail.  The
    cell LVS passes this swap (its context connects the cell by pin name) and lurdet.cdl.pins
    refuses it (tests/test_lvs.py: test_ports_swapped_on_the_subckt_line_...)."""
    assert result["cells"].get(cell, 0) >= 1, cell        # placed in the block
    bad = _cdl_copy(f"ports_{cell}_{a}{b}.cdl", lambda s: damage.cdl_ports_swapped(s, cell, a, b))
    lay, t, p = _gds_copy(f"ports_{cell}_{a}{b}.gds")
    assert _lvs(lay, p, bad) == "FAIL"
    # the cell itself still matches (its pins pair up by the nets inside it); the top, where
    # the instances' nets meet the cell's ports by position, does not
    st = _circuit_status(p)
    assert st[cell.upper()] == "Match" and st["CHAIN"] == "NoMatch", st
    assert _device_differences(p) == []


def test_lvs_of_a_garbled_or_missing_block_schematic_is_an_error():
    """hvinv_1's .SUBCKT line in the block's schematic cut short (VPW dropped: the definition
    then has five pins, its instances six): the deck's netlist reader stops and lvs() raises,
    no verdict; a schematic that is not there raises before the deck runs."""
    bad = _cdl_copy("garbled.cdl", lambda s: s.replace(
        ".SUBCKT hvinv_1 A Y VDD VSS VNW VPW\n", ".SUBCKT hvinv_1 A Y VDD VSS VNW\n"))
    lay, t, p = _gds_copy("garbled.gds")
    with pytest.raises(ToolError, match="could not run"):
        _lvs(lay, p, bad)
    assert "Pin count mismatch" in (NEG / "garbled" / "run_lvs.out").read_text(errors="replace")
    with pytest.raises(ToolError, match="does not exist"):
        lvs(p, NEG / "no_such.cdl", "chain", NEG / "no_schematic", deep=True)


def test_a_well_pin_tied_to_the_wrong_rail_is_caught():
    """One instance's VNW on VSS in the netlist: the flow's tie check and the deep LVS see it."""
    i = _first("hvinv_1")
    bad = _cdl_copy("wrong_tie.cdl", lambda s: re.sub(
        rf"^(Xu{i} \S+ \S+ VDD VSS) VDD (VSS hvinv_1)$", r"\1 VSS \2", s, flags=re.M))
    assert body_tie_problems(bad) == [f"Xu{i} (hvinv_1): VNW on VSS, not VDD"]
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


# ---- gate-level simulation of the routed netlist --------------------------------------------

def test_gls_of_the_routed_block(result):
    """Icarus on the routed netlist (clock tree and hold buffers in) with the library Verilog:
    after every checked edge, rising and falling, `out` is the bit the first flop took
    FLOPS - 1 edges before."""
    g = result["gls"]
    assert g["pass"] and g["mismatch_count"] == 0
    want = gls.expected(gls.bits())
    assert g["edges"] == gls.EDGES and g["checked"] == sum(w is not None for w in want)
    assert g["checked"] >= gls.EDGES - (chain.FLOPS - 1)
    assert g["rising"] > 0 and g["falling"] > 0 and g["rising"] + g["falling"] == g["checked"]
    assert g["latency_edges"] == chain.FLOPS - 1 and g["inverting"] == chain.inverting()
    netlist = need(RUN / "chain.v")[0].read_text()
    assert re.search(r"^\s*\w+ clkbuf_\S+ \(", netlist, re.M)       # the tree is in it


def _gls_samples(tmp_path, netlist=None, library=None):
    return gls.simulate(netlist or need(RUN / "chain.v")[0],
                        library or need(config.CELL_VERILOG)[0], tmp_path)


def test_gls_latency_just_inside_and_just_past(tmp_path):
    """The samples the routed netlist gives match the stated latency and no other: one edge
    fewer or one more (a stage lost or added) and the opposite polarity all fail."""
    got = _gls_samples(tmp_path)
    inputs = gls.bits()
    n = chain.FLOPS - 1
    assert gls.check(got, gls.expected(inputs)) == []
    assert gls.check(got, gls.expected(inputs, latency=n - 1))
    assert gls.check(got, gls.expected(inputs, latency=n + 1))
    assert gls.check(got, gls.expected(inputs, invert=not chain.inverting()))


def test_gls_catches_a_single_edge_flop_model(tmp_path):
    """The library Verilog with each DETFF taking only the rising edge: the routed register
    then shifts half as often and the samples are wrong."""
    lib = need(config.CELL_VERILOG)[0].read_text()
    both = "always @(posedge CLK or negedge CLK"           # with or without "or negedge RESET_B"
    assert lib.count(both) >= len(chain.seq_cells())
    bad = lib.replace(both, "always @(posedge CLK")
    (tmp_path / "lib.v").write_text(bad)
    got = _gls_samples(tmp_path / "run", library=tmp_path / "lib.v")
    assert gls.check(got, gls.expected(gls.bits()))


def test_gls_catches_a_stage_bypassed(tmp_path):
    """One inverter of the routed netlist bypassed (its output net driven straight from its
    input): the polarity at `out` flips."""
    text = need(RUN / "chain.v")[0].read_text()
    i = _first("hvinv_1")
    m = re.search(rf"^\s*hvinv_1 u{i} \(\.A\((\S+?)\),\s*\.Y\((\S+?)\)\);\n", text, re.M)
    assert m, f"u{i} not found in the routed netlist"
    bad = text.replace(m.group(0), f" assign {m.group(2)} = {m.group(1)};\n")
    (tmp_path / "chain.v").write_text(bad)
    got = _gls_samples(tmp_path / "run", netlist=tmp_path / "chain.v")
    assert gls.check(got, gls.expected(gls.bits()))


# ---- the reset flops in the register ----------------------------------------------------------

def _reset_cells():
    return [c for c, m in chain.seq_cells().items() if m.get("reset")]


def test_reset_flops_are_on_the_reset_port():
    """Every flop with a reset has its reset pin on the block's reset port, which the header
    says is held inactive while the register shifts."""
    text = (REPO / "block" / "chain.v").read_text()
    cells = _reset_cells()
    assert cells, "no seq cell of tech/cells.txt has a reset: the block cannot show one"
    for c in cells:
        r = tech.cell(c)["reset"]
        port = chain.RESET_PORTS[r["active"]]
        insts = re.findall(rf"^\s+{c} u\d+ \((.*)\);$", text, re.M)
        assert insts and all(f".{r['pin']}({port})" in i for i in insts), insts
        assert port in chain.ports()
        assert f"{port} = {int(r['active'] == 'low')}" in text.splitlines()[
            [i for i, l in enumerate(text.splitlines()) if l.startswith("// after edge")][0]]


def test_reset_model_just_inside_and_just_past():
    """The register's model: without reset windows it is the plain shift; with them, samples
    after the mid-run window differ from the shift (the reset shows at `out`), and a window one
    edge longer gives other samples again."""
    b = gls.bits()
    shift = gls.expected(b, latency=chain.FLOPS - 1, invert=chain.inverting())
    assert gls.model(b, windows=()) == shift
    m = gls.model(b)
    assert [w for w in m[chain.FLOPS - 1:]] != [w for w in shift[chain.FLOPS - 1:]]
    (a, z), last = gls.RESET_WINDOWS[-1], gls.RESET_WINDOWS[:-1]
    longer = gls.model(b, windows=last + ((a, z + 1),))
    assert longer != m
    with pytest.raises(ValueError, match="reset"):
        chain.flop("bad", {**tech.cell(_reset_cells()[0]), "reset": {"pin": "CLK", "active": "low",
                                                                     "state": 0}})


def test_gls_catches_a_flop_model_without_reset(tmp_path):
    """The library Verilog with the reset flops' reset dropped (their state takes D on every edge
    whatever RESET_B): the routed register's samples after the reset windows are wrong."""
    lib = need(config.CELL_VERILOG)[0].read_text()
    cells = _reset_cells()
    bad = lib
    for c in cells:
        pin = tech.cell(c)["reset"]["pin"]
        i = bad.index(f"module {c} ")
        j = bad.index("endmodule", i)
        body = bad[i:j]
        new = re.sub(rf"\s*or\s+negedge\s+{pin}\b", "", body)
        new = re.sub(rf"if\s*\(\s*!\s*{pin}\s*\)[^;]*;\s*else\s+", "", new)
        assert new != body, f"{c}: no reset found in its library model"
        bad = bad[:i] + new + bad[j:]
    (tmp_path / "lib.v").write_text(bad)
    got = _gls_samples(tmp_path / "run", library=tmp_path / "lib.v")
    assert gls.check(got, gls.expected(gls.bits()))
