"""OpenSTA times the double-edge flops from the committed Liberty (issue 6, item 9): in a ring of
two flops (Q -> D, one clock of period P), a path launched on the rising edge is captured on the
falling one and back, each with half the period:
    slack = P/2 - CLK->Q (launching edge, Q load = the next D's pin capacitance, the top of its
            range for a max path as OpenSTA takes it)
                - setup (capturing edge, D transition = Q's transition, CLK transition)
with every figure interpolated from the Liberty's tables as OpenSTA does (bilinear).  A Liberty
whose falling_edge arc is called rising_edge (a single-edge flop) gives no rise-to-fall path."""
import re
import shutil

import pytest

import toolslots
from conftest import REPO
from lurdet import tech
from lurdet.char import liberty

PERIOD = 4.0            # ns
CLK_SLEW = 0.2          # ns
TOL = 0.002             # ns: OpenSTA's report (4 digits) against our interpolation

RING = """module ring (clk);
  input clk;
  wire a, b;
  {launch} f1 (.CLK(clk), .D(b), .{out1}(a));
  {capture} f2 (.CLK(clk), .D(a), .{out2}(b));
endmodule
"""
SCRIPT = """read_liberty {lib}
read_verilog {net}
link_design ring
create_clock -name clk -period {period} [get_ports clk]
set_clock_transition {slew} [get_clocks clk]
report_checks -path_delay max -rise_from [get_clocks clk] -fall_to [get_clocks clk] -to [get_pins f2/D] -digits 5 -fields {{slew cap}}
report_checks -path_delay max -fall_from [get_clocks clk] -rise_to [get_clocks clk] -to [get_pins f2/D] -digits 5 -fields {{slew cap}}
"""


def lib_path():
    return REPO / "lib" / tech.spec()["corners"]["typ"]["lib"]


def seq_cells():
    return [c for c in tech.cells() if tech.cell(c)["kind"] == "seq"]


def interp(g, x, y):
    """Bilinear interpolation (linear extrapolation past the grid) of a 2-D table."""
    i1, i2, v = liberty.table_values(g)

    def bracket(idx, z):
        k = max(0, min(len(idx) - 2, next((n for n in range(len(idx) - 1) if z <= idx[n + 1]),
                                          len(idx) - 2)))
        return k, (z - idx[k]) / (idx[k + 1] - idx[k])
    i, a = bracket(i1, x)
    j, b = bracket(i2, y)
    return ((1 - a) * (1 - b) * v[i][j] + a * (1 - b) * v[i + 1][j]
            + (1 - a) * b * v[i][j + 1] + a * b * v[i + 1][j + 1])


def pins(cell):
    meta = tech.cell(cell)
    out = [p for p, d in meta["pins"].items() if d == "output"][0]
    return out, meta["function"][out].replace(" ", "") == "!IQ"


def timing(lib, cell, pin, typ):
    for t in lib.find("cell", cell).find("pin", pin).groups("timing"):
        if t.get("timing_type") == typ:
            return t
    raise AssertionError(f"{cell}/{pin}: no {typ} timing group")


def expected(lib, launch, capture, launch_edge, capture_edge):
    """Worst slack over Q rising and falling, from the Liberty (ns)."""
    out, inv = pins(launch)
    d_pin = lib.find("cell", capture).find("pin", "D")
    arc = timing(lib, launch, out, launch_edge)
    setup = timing(lib, capture, "D", f"setup_{capture_edge.split('_')[0]}")
    worst = None
    for qdir in ("rise", "fall"):
        # a max path sees the top of the pin's capacitance range where the Liberty gives one
        # (OpenSTA: rise/fall_capacitance_range), else its rise/fall capacitance
        rng = d_pin.complex(f"{qdir}_capacitance_range")
        load = max(rng.numbers()) if rng else d_pin.num(f"{qdir}_capacitance")
        clk_q = interp(arc.groups(f"cell_{qdir}")[0], CLK_SLEW, load)
        q_slew = interp(arc.groups(f"{qdir}_transition")[0], CLK_SLEW, load)
        su = interp(setup.groups(f"{qdir}_constraint")[0], q_slew, CLK_SLEW)
        s = PERIOD / 2 - clk_q - su
        worst = s if worst is None else min(worst, s)
    return worst


def run_sta(tmp_path, launch, capture, lib=None):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (`sta`) is not on PATH"
    o1, _ = pins(launch)
    o2, _ = pins(capture)
    net = tmp_path / "ring.v"
    net.write_text(RING.format(launch=launch, capture=capture, out1=o1, out2=o2))
    f = tmp_path / "ring.tcl"
    f.write_text(SCRIPT.format(lib=lib or lib_path(), net=net, period=PERIOD, slew=CLK_SLEW))
    p = toolslots.run([sta, "-no_init", "-no_splash", "-exit", str(f)], cwd=tmp_path,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"\b(Error|Warning)\b", out), out
    return out


def slacks(out):
    """[(slack, launching edge, capturing edge)] of the reports, in order."""
    res = []
    for block in out.split("Startpoint:")[1:]:
        m = re.search(r"^\s*([-\d.]+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        launch = re.search(r"clock clk \((rise|fall) edge\)\s*$", block, re.M)
        edges = re.findall(r"clock clk \((rise|fall) edge\)", block)
        assert m and launch and len(edges) >= 2, block
        res.append((float(m.group(1)), edges[0], edges[-1]))
    return res


@pytest.mark.parametrize("launch,capture", (("hvdetffk_1", "hvdetffs_1"),
                                            ("hvdetffs_1", "hvdetffk_1"),
                                            ("hvdetffk_1", "hvdetffk_1")))
def test_half_period_paths_on_both_edges(tmp_path, launch, capture):
    assert launch in seq_cells() and capture in seq_cells()
    out = run_sta(tmp_path, launch, capture)
    got = slacks(out)
    assert [(g[1], g[2]) for g in got] == [("rise", "fall"), ("fall", "rise")], out
    lib = liberty.read(lib_path())
    for (s, le, ce), (ledge, cedge) in zip(got, (("rising_edge", "falling_edge"),
                                                  ("falling_edge", "rising_edge"))):
        want = expected(lib, launch, capture, ledge, cedge)
        assert s == pytest.approx(want, abs=TOL), (le, ce, s, want, out)
        # the half period: the same path with a full period would have P/2 more slack
        assert s < PERIOD / 2, (s, out)


def test_single_edge_liberty_has_no_rise_to_fall_path(tmp_path):
    """Damaged copy: the falling_edge arc renamed rising_edge (and setup_falling setup_rising,
    hold_falling hold_rising): OpenSTA then finds no path captured on the falling edge."""
    text = lib_path().read_text()
    for a, b in (("timing_type : falling_edge;", "timing_type : rising_edge;"),
                 ("timing_type : setup_falling;", "timing_type : setup_rising;"),
                 ("timing_type : hold_falling;", "timing_type : hold_rising;")):
        assert a in text
        text = text.replace(a, b)
    bad = tmp_path / "single_edge.lib"
    bad.write_text(text)
    out = run_sta(tmp_path, "hvdetffk_1", "hvdetffk_1", lib=bad)
    blocks = out.split("Startpoint:")[1:]
    edges = [re.findall(r"clock clk \((rise|fall) edge\)", b) for b in blocks]
    assert ["rise", "fall"] not in [[e[0], e[-1]] for e in edges if e], out
