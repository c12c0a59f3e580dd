"""OpenSTA reads both committed Liberty files, the block's Verilog (the double-edge register)
and its SDC, and times it at each corner with no error or warning (the DETFFs' statetable
included): both edges launch and capture (a path from a rising edge to the next falling one and
back, each over the half period), and the slow corner is the slower one."""
import re
import shutil

import toolslots
from conftest import REPO
from lurdet import tech

SCRIPT = """\
define_corners typ slow
read_liberty -corner typ {typ}
read_liberty -corner slow {slow}
read_verilog {v}
link_design chain
read_sdc {sdc}
foreach c {{typ slow}} {{
  report_checks -corner $c -path_delay max -to [get_ports out] -format end
}}
foreach c {{typ slow}} {{
  foreach l {{rise fall}} {{
    foreach k {{rise fall}} {{
      foreach mm {{max min}} {{
        set pes [find_timing_paths -path_delay $mm -${{l}}_from [all_clocks] -${{k}}_to [all_clocks] \\
          -corner $c -group_path_count 1]
        if {{[llength $pes]}} {{
          set pe [lindex $pes 0]
          puts "EDGE $c $mm $l $k [format %.4f [expr {{[$pe slack] * 1e9}}]] [get_full_name [$pe pin]]"
        }}
      }}
    }}
  }}
}}
puts "REGISTERS [llength [all_registers -rise_clock [all_clocks]]] [llength [all_registers -fall_clock [all_clocks]]]"
"""


def test_opensta_reads_liberty_block_and_sdc(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (`sta`) is not on PATH"
    libs = {k: REPO / "lib" / tech.spec()["corners"][k]["lib"] for k in ("typ", "slow")}
    f = tmp_path / "chain.tcl"
    f.write_text(SCRIPT.format(typ=libs["typ"], slow=libs["slow"], v=REPO / "block" / "chain.v",
                               sdc=REPO / "block" / "chain.sdc"))
    p = toolslots.run([sta, "-no_init", "-no_splash", "-exit", str(f)], cwd=tmp_path,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"\b(Error|Warning)\b", out), out
    # report_checks -format end: "out (output)  required  arrival  slack (MET)", typ then slow
    ends = re.findall(r"^out \(output\)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+) \(MET\)", out, re.M)
    assert len(ends) == 2, out
    typ, slow = (float(e[1]) for e in ends)
    assert 0 < typ < slow, (typ, slow)
    edges = {(c, mm, l, k): (float(v), pin) for c, mm, l, k, v, pin in
             re.findall(r"^EDGE (\S+) (max|min) (rise|fall) (rise|fall) (\S+) (\S+)", out, re.M)}
    half = tech.spec()["clock"]["period_ns"] / 2
    for c in ("typ", "slow"):
        for l, k in (("rise", "fall"), ("fall", "rise")):
            slack, pin = edges[(c, "max", l, k)]
            assert 0 < slack < half, (c, l, k, slack)    # met, over the half period
        for l in ("rise", "fall"):
            assert edges[(c, "min", l, l)][0] >= 0       # hold: the same edge
    flops = sum(1 for c in re.findall(r"^\s+(\w+) u\d+ \(", (REPO / "block" / "chain.v").read_text(), re.M)
                if tech.cell(c)["kind"] == "seq")
    assert re.search(rf"^REGISTERS {flops} {flops}$", out, re.M), out
