"""Gate-level simulation of the routed block in Icarus: the netlist OpenROAD wrote after routing
(the register, the clock tree's and the hold buffers, taps and fills) with the library Verilog
(build/verilog/lurdet_hv.v: the cells' models and their specify delays, -gspecify).

    python -m lurdet.flow.gls [--netlist V] [--library V] [--run-dir DIR]

The testbench runs CLK at the spec's period, starting low (edge 0 rises); `in` takes a seeded
pseudo-random bit for each edge, input_delay_ns after the edge before it; the tie ports are held
at their values (lurdet.flow.chain); `out` is sampled output_delay_ns before each next edge (the
SDC's own margins).  Every edge, rising and falling, shifts the register by one stage, so the
sample after edge k must be in[k - (FLOPS - 1)] (complemented when the register inverts) for
every k from FLOPS - 1 on: EDGES edges, both kinds counted, none skipped.  A flop model that took
only one edge, a stage lost or added, or a polarity flipped gives other samples."""
import argparse
import random
import re
import subprocess
import sys
from pathlib import Path

from .. import tech
from ..verify.common import ToolError, require
from . import chain, config

EDGES = 64           # clock edges simulated (32 rising, 32 falling)
SEED = 7             # the input bits' seed
TB = "tb_chain"


def bits(edges=EDGES, seed=SEED):
    """in[k] for each edge k: a fixed pseudo-random sequence."""
    r = random.Random(seed)
    return [r.randint(0, 1) for _ in range(edges)]


def expected(inputs, latency=None, invert=None):
    """The sample after each edge k: in[k - latency] (negated when the register inverts), None
    while the register still holds its unknown start (k < latency)."""
    latency = chain.FLOPS - 1 if latency is None else latency
    invert = chain.inverting() if invert is None else invert
    return [None if k < latency else inputs[k - latency] ^ int(invert)
            for k in range(len(inputs))]


def testbench(inputs, module=chain.MODULE, ports=None, held=None):
    """The testbench: CLK, `in` and the held tie ports driven; `out` sampled before each edge.
    Prints one line `S k v` per edge k (v: 0, 1, x or z)."""
    c = tech.spec()["clock"]
    half = float(c["period_ns"]) / 2
    din, dout = float(c["input_delay_ns"]), float(c["output_delay_ns"])
    if not 0 < din < half or not 0 < dout < half:
        raise ToolError(f"input / output delays ({din}, {dout} ns) must lie inside the half "
                        f"period {half} ns")
    ports = ports or chain.ports()
    clk = chain.clock_port()
    held = chain_held() if held is None else held
    t0 = half                       # edge 0 (rising) at t0, edge k at t0 + k * half
    L = ["`timescale 1ns / 1ps", f"module {TB};",
         f"  reg {', '.join(p for p in ports if p != chain.OUT)};",
         f"  wire {chain.OUT};",
         f"  {module} dut ({', '.join(f'.{p}({p})' for p in ports)});",
         "  initial begin",
         f"    {clk} = 1'b0;"]
    L += [f"    {p} = 1'b{v};" for p, v in held.items()]
    L.append(f"    {chain.IN} = 1'b{inputs[0]};")
    t = 0.0
    events = []
    for k in range(len(inputs)):
        te = t0 + k * half
        events.append((te, f"{clk} = 1'b{(k + 1) % 2};"))
        events.append((te + half - dout, f'$display("S {k} %b", {chain.OUT});'))
        if k + 1 < len(inputs):
            events.append((te + din, f"{chain.IN} = 1'b{inputs[k + 1]};"))
    for te, what in sorted(events, key=lambda e: e[0]):
        L.append(f"    #{te - t:.3f} {what}")
        t = te
    L += ["    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def chain_held():
    """{tie port: value} of the register (lurdet.flow.chain)."""
    out = {}
    for conn, s in zip(chain.ties(), chain.plan()):
        for pin, port in conn.items():
            out[port] = s.ties[pin]
    return out


def simulate(netlist, library, run_dir, inputs=None):
    """Compile and run; returns the samples [v per edge] as strings ('0', '1', 'x', 'z')."""
    require("iverilog")
    require("vvp")
    inputs = bits() if inputs is None else inputs
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in (netlist, library):
        if not Path(f).exists():
            raise ToolError(f"gate-level simulation: {f} is missing")
    tb = run_dir / f"{TB}.v"
    tb.write_text(testbench(inputs))
    vvp = run_dir / f"{TB}.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), "-s", TB,
                        str(library), str(netlist), str(tb)], capture_output=True, text=True)
    if p.returncode != 0:
        raise ToolError(f"iverilog failed on {netlist}:\n{(p.stdout + p.stderr)[-2000:]}")
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "gls.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ToolError(f"vvp failed:\n{(p.stdout + p.stderr)[-2000:]}")
    got = {int(k): v for k, v in re.findall(r"^S (\d+) ([01xzXZ])$", p.stdout, re.M)}
    if sorted(got) != list(range(len(inputs))):
        raise ToolError(f"gate-level simulation printed {len(got)} of {len(inputs)} samples")
    return [got[k].lower() for k in range(len(inputs))]


def check(samples, want):
    """Mismatches [(edge, got, want)] from the first edge the register is full (want not None)."""
    bad = []
    for k, (g, w) in enumerate(zip(samples, want)):
        if w is not None and g != str(w):
            bad.append((k, g, w))
    return bad


def gate(netlist, library=None, run_dir=None, inputs=None):
    """The GLS gate: {'edges', 'checked', 'mismatches', 'pass', 'rising', 'falling'}."""
    library = library or config.CELL_VERILOG
    run_dir = run_dir or config.RUN / "gls"
    inputs = bits() if inputs is None else inputs
    s = simulate(netlist, library, run_dir, inputs)
    want = expected(inputs)
    bad = check(s, want)
    checked = [k for k, w in enumerate(want) if w is not None]
    return {"edges": len(inputs), "checked": len(checked),
            "rising": sum(1 for k in checked if k % 2 == 0),
            "falling": sum(1 for k in checked if k % 2 == 1),
            "latency_edges": chain.FLOPS - 1, "inverting": chain.inverting(),
            "mismatches": bad[:10], "mismatch_count": len(bad), "pass": not bad}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", default=str(config.RUN / "flow" / f"{chain.MODULE}.v"))
    ap.add_argument("--library", default=str(config.CELL_VERILOG))
    ap.add_argument("--run-dir", default=str(config.RUN / "gls"))
    a = ap.parse_args(argv)
    try:
        r = gate(a.netlist, a.library, a.run_dir)
    except ToolError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"gls: {r['edges']} edges, {r['checked']} checked ({r['rising']} rising, "
          f"{r['falling']} falling), {r['mismatch_count']} mismatch(es)"
          + ("" if r["pass"] else f": {r['mismatches']}"))
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
