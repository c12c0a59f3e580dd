"""The library Verilog (lurdet.char.verilog): specify delays equal the typ Liberty figures they
claim, a changed delay is caught, the committed copy is what the generator writes, and it
compiles with Icarus (and, with -gspecify, simulates with those delays) and reads into Yosys."""
import re
import shutil
import subprocess
import sys

import pytest

import toolslots
from conftest import BUILD, REPO, need
from lurdet import cdl, tech
from lurdet.char import liberty, verilog

TYP = tech.spec()["corners"]["typ"]["lib"]
PY = sys.executable


def v_committed():
    return need(REPO / "verilog" / "lurdet_hv.v")[0]


def v_built():
    return need(BUILD / "verilog" / "lurdet_hv.v")[0]


def lib_committed():
    return need(REPO / "lib" / TYP)[0]


def lib_built():
    return need(BUILD / "lib" / TYP)[0]


def check(v, lib):
    p = subprocess.run([PY, "-m", "lurdet.char.verilog", "--check", str(v), str(lib)], cwd=REPO,
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def test_built_specify_delays_equal_the_built_liberty():
    code, out = check(v_built(), lib_built())
    assert code == 0, out


def test_committed_specify_delays_equal_the_committed_liberty():
    code, out = check(v_committed(), lib_committed())
    assert code == 0, out


def test_committed_verilog_is_what_the_generator_writes():
    assert v_committed().read_text() == verilog.generate(lib_committed()), \
        "verilog/lurdet_hv.v is stale: run `make verilog` and copy build/verilog/lurdet_hv.v"


def test_every_logic_cell_has_its_paths_and_physical_cells_none():
    text = v_committed().read_text()
    mods = {m.group(1): m.group(2) for m in verilog.MODULE.finditer(text)}
    assert list(mods) == tech.cells()
    for c in tech.cells():
        paths = verilog.PATH.findall(mods[c])
        kind = tech.cell(c)["kind"]
        if kind == "logic":
            assert paths, c
        elif kind == "seq":
            # both clock edges to the output, $setup and $hold on both edges for both D edges;
            # a reset flop also its clear path, $recovery / $removal on both edges, $width
            rst = (tech.cell(c).get("reset") or {}).get("pin")
            edges = verilog.EDGE_PATH.findall(mods[c])
            clk = tech.cell(c)["clock"]
            assert sorted(e[0] for e in edges if e[1] == clk) == ["negedge", "posedge"], c
            assert [(e[0], e[4]) for e in edges if e[1] != clk] == ([("negedge", "1'b0")] if rst else [])
            checks = verilog.TCHECK.findall(mods[c])
            assert len(checks) == (12 if rst else 8), (c, checks)
            assert len(verilog.WIDTH.findall(mods[c])) == (1 if rst else 0), c
            assert not paths, c
        else:
            assert "specify" not in mods[c], c


@pytest.mark.parametrize("which", (0, 1))
def test_a_changed_delay_fails_the_check(which, tmp_path):
    text = v_committed().read_text()
    m = verilog.PATH.search(text)
    assert m, "no specify path in the Verilog"
    old = m.group(5 + which)
    new = f"{float(old) * 1.02:.5g}"
    start, end = m.span(5 + which)
    bad = tmp_path / "lurdet_hv.v"
    bad.write_text(text[:start] + new + text[end:])
    code, out = check(bad, lib_committed())
    assert code == 1 and ("rise" if which == 0 else "fall") in out, out


def test_a_changed_table_point_is_checked_against_that_point(tmp_path):
    text = v_committed().read_text()
    bad = tmp_path / "lurdet_hv.v"
    bad.write_text(text.replace(f"total_output_net_capacitance_pf={verilog.LOAD_PF:g}",
                                "total_output_net_capacitance_pf=0.04"))
    code, out = check(bad, lib_committed())
    assert code == 1, out


MUX = "hvmux2_1"
MUX_DAMAGE = {
    # the condition of S's positive arc written for the other state
    "condition_flipped": ("if (A0 == 1'b0 && A1 == 1'b1) (S => Y)",
                          "if (A0 == 1'b1 && A1 == 1'b1) (S => Y)"),
    # the default path dropped
    "ifnone_dropped": ("ifnone (S => Y)", "(S => Y)"),
    # a condition not of the form the check reads
    "condition_garbled": ("if (A0 == 1'b0 && A1 == 1'b1) (S => Y)", "if (A0 & !A1) (S => Y)"),
}


def _mux_module(text):
    return {m.group(1): m.group(2) for m in verilog.MODULE.finditer(text)}[MUX]


def test_mux_paths_are_conditional_as_the_kit_writes_them():
    """hvmux2_1: A0 => Y and A1 => Y unconditional; S => Y once per condition (the Liberty's
    sdf_cond) and once `ifnone` (the default arc), each with its own delays."""
    body = _mux_module(v_committed().read_text())
    got = sorted((m.group(1) or "", m.group(2) or "", m.group(3)) for m in verilog.PATH.finditer(body))
    assert got == [("", "", "A0"), ("", "", "A1"), ("", "A0 == 1'b0 && A1 == 1'b1", "S"),
                   ("", "A0 == 1'b1 && A1 == 1'b0", "S"), ("ifnone", "", "S")]
    lib = liberty.read(lib_committed())
    arcs = verilog.arcs_at(lib, verilog.SLEW_NS, verilog.LOAD_PF)
    pos, neg, dft = (arcs[(MUX, "S", "Y", w)] for w in ("!A0&A1", "A0&!A1", "ifnone"))
    assert pos != neg
    assert [float(x) for x in dft] == [max(float(a), float(b)) for a, b in zip(pos, neg)]


@pytest.mark.parametrize("what", sorted(MUX_DAMAGE))
def test_a_damaged_mux_path_fails_the_check(what, tmp_path):
    text = v_committed().read_text()
    old, new = MUX_DAMAGE[what]
    assert text.count(old) == 1, what
    bad = tmp_path / "lurdet_hv.v"
    bad.write_text(text.replace(old, new))
    code, out = check(bad, lib_committed())
    assert code == 1 and MUX in out, out


def test_icarus_takes_the_mux_select_delays_per_condition(tmp_path):
    """With -gspecify, S rising with A0=0 A1=1 moves Y up after the positive arc's cell_rise;
    with A0=1 A1=0 Y falls after the negative arc's cell_fall."""
    iv = shutil.which("iverilog")
    assert iv, "iverilog is not on PATH"
    lib = liberty.read(lib_committed())
    arcs = verilog.arcs_at(lib, verilog.SLEW_NS, verilog.LOAD_PF)
    rise = float(arcs[(MUX, "S", "Y", "!A0&A1")][0])
    fall = float(arcs[(MUX, "S", "Y", "A0&!A1")][1])
    tb = tmp_path / "tb.v"
    tb.write_text(f"""`timescale 1ns / 1ps
module tb;
  reg a0, a1, s;
  wire y;
  realtime t0;
  {MUX} dut (.A0(a0), .A1(a1), .S(s), .Y(y));
  initial begin
    a0 = 0; a1 = 1; s = 0;
    #5 s = 1; t0 = $realtime; @(y); $display("POS %0.4f %b", $realtime - t0, y);
    #5 s = 0; a0 = 1; a1 = 0;
    #5 s = 1; t0 = $realtime; @(y); $display("NEG %0.4f %b", $realtime - t0, y);
    $finish;
  end
endmodule
""")
    vvp = tmp_path / "tb.vvp"
    p = toolslots.run([iv, "-g2012", "-gspecify", "-o", str(vvp), str(v_committed()), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and not icarus_noise(p.stderr), p.stdout + p.stderr
    p = toolslots.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    got = dict((m[0], (float(m[1]), m[2])) for m in re.findall(r"(POS|NEG) ([\d.]+) (\w)", p.stdout))
    assert got["POS"][1] == "1" and got["NEG"][1] == "0", p.stdout
    assert got["POS"][0] == pytest.approx(rise, abs=0.0006)
    assert got["NEG"][0] == pytest.approx(fall, abs=0.0006)


def test_icarus_compiles_and_simulates_the_delays(tmp_path):
    iv = shutil.which("iverilog")
    assert iv, "iverilog is not on PATH"
    lib = liberty.read(lib_committed())
    arcs = verilog.arcs_at(lib, verilog.SLEW_NS, verilog.LOAD_PF)
    rise, fall = (float(x) for x in arcs[("hvinv_1", "A", "Y", "")])
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns / 1ps
module tb;
  reg a;
  wire y;
  realtime t0;
  hvinv_1 dut (.A(a), .Y(y));
  hvtap tap ();
  hvfill_1 fill ();
  initial begin
    a = 0;
    #5 a = 1; t0 = $realtime; @(y); $display("FALL %0.4f %b", $realtime - t0, y);
    #5 a = 0; t0 = $realtime; @(y); $display("RISE %0.4f %b", $realtime - t0, y);
    $finish;
  end
endmodule
""")
    vvp = tmp_path / "tb.vvp"
    p = toolslots.run([iv, "-g2012", "-o", str(tmp_path / "plain.vvp"), str(v_committed())],
                       capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), p.stdout + p.stderr
    p = toolslots.run([iv, "-g2012", "-gspecify", "-o", str(vvp), str(v_committed()), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and not icarus_noise(p.stderr), p.stdout + p.stderr
    p = toolslots.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    got = dict((m[0], (float(m[1]), m[2])) for m in re.findall(r"(FALL|RISE) ([\d.]+) (\w)", p.stdout))
    assert set(got) == {"FALL", "RISE"}, p.stdout + p.stderr
    assert got["FALL"][1] == "0" and got["RISE"][1] == "1"
    assert got["FALL"][0] == pytest.approx(fall, abs=0.0006)     # 1 ps timescale precision
    assert got["RISE"][0] == pytest.approx(rise, abs=0.0006)


def icarus_noise(stderr):
    """Icarus's stderr less its "Timing checks are not supported." warnings ($setup / $hold of
    the flops, which it ignores; KIT-NOTES)."""
    return [ln for ln in stderr.splitlines()
            if ln.strip() and not ln.rstrip().endswith("warning: Timing checks are not supported.")]


SEQ = [c for c in tech.cells() if tech.cell(c)["kind"] == "seq"]


@pytest.mark.parametrize("which", ("edge_rise", "edge_fall", "setup", "hold", "polarity"))
def test_a_changed_flop_figure_fails_the_check(which, tmp_path):
    text = v_committed().read_text()
    if which == "polarity":
        m = re.search(r"=> \(Q_N : D\)", text)
        assert m
        bad_text = text[:m.start()] + "=> (Q_N +: D)" + text[m.end():]
    else:
        rx = verilog.EDGE_PATH if which.startswith("edge") else verilog.TCHECK
        ms = [m for m in rx.finditer(text)
              if which.startswith("edge") or m.group(1) == which]
        ms = [m for m in ms if float(m.group(6 if which == "edge_rise" else 7 if which == "edge_fall"
                                            else 6)) > 0.01]
        assert ms, which
        m = ms[0]
        g = 6 if which in ("edge_rise", "setup", "hold") else 7
        old = m.group(g)
        start, end = m.span(g)
        bad_text = text[:start] + f"{float(old) * 1.02:.5g}" + text[end:]
    bad = tmp_path / "lurdet_hv.v"
    bad.write_text(bad_text)
    code, out = check(bad, lib_committed())
    assert code == 1, out


@pytest.mark.parametrize("cell", SEQ)
def test_icarus_takes_the_flop_delays_on_both_edges(cell, tmp_path):
    """With -gspecify Q follows D on both CLK edges after the Liberty's CLK->Q at the stated point."""
    lib = liberty.read(lib_committed())
    s = verilog.seq_at(lib, verilog.SLEW_NS, verilog.LOAD_PF)[cell]
    out = [p for p, d in tech.cell(cell)["pins"].items() if d == "output"][0]
    inv = tech.cell(cell)["function"][out].startswith("!")
    clock = tech.cell(cell)["clock"]
    rst = (tech.cell(cell).get("reset") or {}).get("pin")
    want = {(e, o): float(v) for (e, c, _, _), (r, f, _) in s["paths"].items() if c == clock
            for o, v in (("1", r), ("0", f))}
    tb = tmp_path / "tb.v"
    d1, d0 = (0, 1) if inv else (1, 0)
    tb.write_text(f"""`timescale 1ns / 1ps
module tb;
  reg clk, d;
  wire q;
  realtime t0;
  {cell} dut (.CLK(clk), .D(d), .{out}(q){f", .{rst}(1'b1)" if rst else ""});
  task edge_to(input v, input dv);
    begin
      d = dv; #5 clk = v; t0 = $realtime; @(q); $display("E %b %b %0.4f", v, q, $realtime - t0); #5;
    end
  endtask
  task quiet(input v, input dv);
    begin
      d = dv; #5 clk = v; #5;
    end
  endtask
  // D for Q = 1 / Q = 0
  initial begin
    clk = 1; d = {d0}; #5 clk = 0; #5;
    edge_to(1, {d1}); edge_to(0, {d0}); quiet(1, {d0}); edge_to(0, {d1}); edge_to(1, {d0});
    $finish;
  end
endmodule
""")
    vvp = tmp_path / "tb.vvp"
    p = toolslots.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), str(v_committed()), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and not icarus_noise(p.stderr), p.stdout + p.stderr
    p = toolslots.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    got = re.findall(r"E (\d) (\d) ([\d.]+)", p.stdout)
    seen = set()
    for clk, q, dt in got:
        key = ("posedge" if clk == "1" else "negedge", q)
        seen.add(key)
        assert float(dt) == pytest.approx(want[key], abs=0.0006), (key, dt, want, p.stdout)
    assert seen == set(want), (seen, p.stdout)


def test_yosys_reads_the_library_verilog():
    ys = shutil.which("yosys")
    assert ys, "yosys is not on PATH"
    v = v_committed()
    p = toolslots.run([ys, "-q", "-p", f"read_verilog {v}; hierarchy -check; stat"],
                       capture_output=True, text=True)
    assert p.returncode == 0 and "ERROR" not in p.stdout + p.stderr, p.stdout + p.stderr


def _ports(v, tmp_path, defines=()):
    """{module: [port names in order]} of a Verilog file as Yosys reads it."""
    import json
    js = tmp_path / "ports.json"
    d = " ".join(f"-D{x}" for x in defines)
    p = toolslots.run(["yosys", "-q", "-p", f"read_verilog -lib {d} {v}; write_json {js}"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    mods = json.loads(js.read_text())["modules"]
    return {m: list(x["ports"]) for m, x in mods.items()}


@pytest.mark.parametrize("which", ("committed", "cells"))
def test_power_pins_only_with_use_power_pins(tmp_path, which):
    """Without USE_POWER_PINS each model has its signal pins; with it, the schematic's pins in
    its order: <signal pins> VDD VSS [VNW VPW] (as sky130's libraries do it)."""
    if which == "committed":
        files = {c: v_committed() for c in tech.cells()}
    else:
        files = {c: REPO / "cells" / c / f"{c}.v" for c in tech.cells()}
    for c, v in files.items():
        plain = _ports(v, tmp_path)[c]
        power = _ports(v, tmp_path, ["USE_POWER_PINS"])[c]
        assert plain == list(tech.cell(c).get("pins") or {}), c
        assert power == cdl.pins(c), c


def test_icarus_simulates_with_power_pins(tmp_path):
    """The models with USE_POWER_PINS connected: the function is the same."""
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns / 1ps
module tb;
  reg a;
  wire y;
  supply1 vdd;
  supply0 vss;
  hvinv_1 dut (.A(a), .Y(y), .VDD(vdd), .VSS(vss), .VNW(vdd), .VPW(vss));
  hvtap tap (.VDD(vdd), .VSS(vss));
  hvfill_1 fill (.VDD(vdd), .VSS(vss), .VNW(vdd), .VPW(vss));
  initial begin
    a = 0; #5 $display("A0 %b", y);
    a = 1; #5 $display("A1 %b", y);
    $finish;
  end
endmodule
""")
    vvp = tmp_path / "tb.vvp"
    p = toolslots.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(vvp), str(v_committed()),
                        str(tb)], capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), p.stdout + p.stderr
    p = toolslots.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert "A0 1" in p.stdout and "A1 0" in p.stdout, p.stdout + p.stderr


# ------------------------------------------------------------------ the reset flop (RESET-CONTRACT.md)
# From the fresh build (build/lib, build/verilog): no layout of its own is needed beyond `make lib`.

RESET = [c for c in SEQ if tech.cell(c).get("reset")]


def test_the_reset_flop_is_in_the_library():
    assert RESET == ["hvdetffr_1"], RESET


@pytest.mark.parametrize("cell", RESET)
def test_reset_specify_follows_the_liberty(cell):
    """The clear path (negedge RESET_B => (Q +: 1'b0)) = (clear, clear), $recovery and $removal on
    both CLK edges, $width(negedge RESET_B): each the built Liberty's figure at the stated point."""
    text = v_built().read_text()
    body = {m.group(1): m.group(2) for m in verilog.MODULE.finditer(text)}[cell]
    lib = liberty.read(lib_built())
    c = lib.find("cell", cell)
    t = [t for t in c.find("pin", "Q").groups("timing") if t.get("timing_type") == "clear"][0]
    i1, i2, v = liberty.table_values(t.groups("cell_fall")[0])
    clear = v[i1.index(verilog.SLEW_NS)][i2.index(verilog.LOAD_PF)]
    paths = [p for p in verilog.EDGE_PATH.finditer(body) if p.group(2) == "RESET_B"]
    assert len(paths) == 1
    p = paths[0]
    assert (p.group(1), p.group(3), p.group(4), p.group(5)) == ("negedge", "Q", "+", "1'b0")
    assert float(p.group(6)) == pytest.approx(clear, rel=1e-9)
    assert float(p.group(7)) == pytest.approx(clear, rel=1e-9)
    rp = c.find("pin", "RESET_B")
    checks = {}
    for m in verilog.TCHECK.finditer(body):
        if m.group(1) in ("recovery", "removal"):
            assert (m.group(2), m.group(3), m.group(5)) == ("posedge", "RESET_B", "CLK"), m.group(0)
            checks[(m.group(1), m.group(4))] = float(m.group(6))
    assert sorted(checks) == [("recovery", "negedge"), ("recovery", "posedge"),
                              ("removal", "negedge"), ("removal", "posedge")]
    for (kind, edge), got in checks.items():
        typ = f"{kind}_{'rising' if edge == 'posedge' else 'falling'}"
        t = [t for t in rp.groups("timing") if t.get("timing_type") == typ][0]
        i1, i2, v = liberty.table_values(t.groups("rise_constraint")[0])
        lv = v[i1.index(verilog.SLEW_NS)][i2.index(verilog.SLEW_NS)]
        assert got == pytest.approx(max(lv, 0.0), abs=1e-12), (typ, got, lv)
    widths = verilog.WIDTH.findall(body)
    assert widths == [("negedge", "RESET_B", widths[0][2])]
    assert float(widths[0][2]) == pytest.approx(rp.num("min_pulse_width_low"), rel=1e-9)
    code, out = check(v_built(), lib_built())
    assert code == 0, out


RESET_DAMAGE = {
    "clear": lambda t: re.sub(r"(\(negedge RESET_B => \(Q \+: 1'b0\)\) = \()([\d.]+)",
                              lambda m: m.group(1) + f"{float(m.group(2)) * 1.02:.5g}", t, count=1),
    "recovery": lambda t: re.sub(r"(\$recovery\(posedge RESET_B, posedge CLK, )([^)]+)",
                                 lambda m: m.group(1) + f"{float(m.group(2)) + 0.01:.5g}", t, count=1),
    "removal_dropped": lambda t: re.sub(r"\s*\$removal\(posedge RESET_B, negedge CLK, [^)]+\);", "",
                                        t, count=1),
    "width": lambda t: re.sub(r"(\$width\(negedge RESET_B, )([^)]+)",
                              lambda m: m.group(1) + f"{float(m.group(2)) * 1.02:.5g}", t, count=1),
}


@pytest.mark.parametrize("what", sorted(RESET_DAMAGE))
def test_a_changed_reset_figure_fails_the_check(what, tmp_path):
    text = v_built().read_text()
    bad_text = RESET_DAMAGE[what](text)
    assert bad_text != text, what
    bad = tmp_path / "lurdet_hv.v"
    bad.write_text(bad_text)
    code, out = check(bad, lib_built())
    assert code == 1, out


@pytest.mark.parametrize("cell", RESET)
def test_icarus_takes_the_clear_delay(cell, tmp_path):
    """With -gspecify Q falls the Liberty's clear delay after RESET_B falls, with CLK low and with
    CLK high, and stays 0 over a CLK edge while RESET_B is low; D is taken again after release."""
    lib = liberty.read(lib_built())
    s = verilog.seq_at(lib, verilog.SLEW_NS, verilog.LOAD_PF)[cell]
    clear = float(s["paths"][("negedge", "RESET_B", "Q", "1'b0")][1])
    tb = tmp_path / "tb.v"
    tb.write_text(f"""`timescale 1ns / 1ps
module tb;
  reg clk, d, rb;
  wire q;
  realtime t0;
  {cell} dut (.CLK(clk), .D(d), .RESET_B(rb), .Q(q));
  task clear_at(input v);
    begin
      #5 clk = v; #5 clk = !v; #5 clk = v; #5;     // Q = 1 stored, CLK at v
      if (q !== 1'b1) $display("NOT1 %b", q);
      rb = 0; t0 = $realtime; @(q); $display("C %b %b %0.4f", v, q, $realtime - t0);
      #5 clk = !v; #5 $display("HELD %b", q);     // an edge while RESET_B is low: ignored
      rb = 1; #5 clk = v; #5 $display("AFTER %b", q);
    end
  endtask
  initial begin
    clk = 0; d = 1; rb = 1;
    clear_at(0); clear_at(1);
    $finish;
  end
endmodule
""")
    vvp = tmp_path / "tb.vvp"
    p = toolslots.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), str(v_built()), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and not icarus_noise(p.stderr), p.stdout + p.stderr
    p = toolslots.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    got = re.findall(r"C (\d) (\d) ([\d.]+)", p.stdout)
    assert [(g[0], g[1]) for g in got] == [("0", "0"), ("1", "0")], p.stdout
    for g in got:
        assert float(g[2]) == pytest.approx(clear, abs=0.0006), (g, clear, p.stdout)
    assert "NOT1" not in p.stdout, p.stdout
    assert p.stdout.count("HELD 0") == 2 and p.stdout.count("AFTER 1") == 2, p.stdout


def test_yosys_reads_the_built_verilog_with_lib(tmp_path):
    """yosys: read_verilog -lib (the cells as blackboxes with their ports) and read_verilog with
    the hierarchy checked, on the built library Verilog with the reset flop."""
    ys = shutil.which("yosys")
    assert ys, "yosys is not on PATH"
    v = v_built()
    for cmd in (f"read_verilog -lib {v}; stat", f"read_verilog {v}; hierarchy -check; stat"):
        p = toolslots.run([ys, "-q", "-p", cmd], capture_output=True, text=True)
        assert p.returncode == 0 and "ERROR" not in p.stdout + p.stderr, p.stdout + p.stderr
    ports = _ports(v, tmp_path)
    assert ports["hvdetffr_1"] == ["CLK", "D", "RESET_B", "Q"]
