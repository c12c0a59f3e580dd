"""Gate-level simulation of the routed block in Icarus: the netlist OpenROAD wrote after routing
(the register, the clock tree's and the hold buffers, taps and fills) with the library Verilog
(build/verilog/lurdet_hv.v: the cells' models and their specify delays, -gspecify).

    python -m lurdet.flow.gls [--netlist V] [--library V] [--run-dir DIR]

The testbench runs CLK at the spec's period, starting low (edge 0 rises); `in` takes a bit for
each edge (`bits`: seeded pseudo-random bits, then runs of ones and zeros that hold every flop's D
equal to its Q for edges on end, then alternation), input_delay_ns after the edge before it; the
tie ports are held at their values (lurdet.flow.chain); `out` is sampled output_delay_ns before
each next edge (the SDC's own margins).  Every edge, rising and falling, shifts the register by
one stage, so the sample after edge k must be in[k - (FLOPS - 1)] (complemented when the register
inverts) for every k from FLOPS - 1 on: EDGES edges, both kinds counted, none skipped.  A flop model that
took only one edge, a stage lost or added, or a polarity flipped gives other samples.

A register with reset flops (lurdet.flow.chain: port rst_n) is reset in RESET_WINDOWS: from the
start until a quarter period after an early edge, and again for three edges in mid-run (asserted and
released a quarter period after an edge, away from the edges and from `in`'s changes).  The samples
are then those of a model of the register (`model`): each flop takes its D on every edge, a reset
flop holds its reset state while its port is active (at the edge and at the sample), a flop whose
value is not yet known is None; every sample the model knows is checked."""
import argparse
import random
import re
import sys
from pathlib import Path

from .. import tech
from ..verify.common import ToolError, require, tool_run
from . import chain, config

EDGES = 64           # clock edges simulated (32 rising, 32 falling)
SEED = 7             # the input bits' seed
TB = "tb_chain"
# reset windows (a, b) in edges: the reset ports active from a quarter period after edge a (from
# time 0 for None) until a quarter period after edge b
RESET_WINDOWS = ((None, 1), (40, 43))


# in's stretches after the seeded bits: (value, edges) in turn.  Runs of ones and zeros hold every
# flop's D equal to its Q for edges on end (a clock-gated flop's gated edges: its internal clock
# holds), alternation changes D at every edge (every edge captures); the runs are longer than the
# register so that each flop in turn sees D held through several edges, and D then changes
# mid-phase (input_delay_ns after an edge) and the next edge of either kind must take it.
STRETCHES = ((1, 14), (0, 13), (1, 1), (0, 1), (1, 1), (0, 1), (1, 1), (0, 1))
RANDOM_EDGES = 31    # the seeded bits first (the register fills, resets in RESET_WINDOWS[0])


def bits(edges=EDGES, seed=SEED):
    """in[k] for each edge k: a fixed sequence, RANDOM_EDGES seeded pseudo-random bits and then
    STRETCHES (cut or padded with the seeded bits to `edges`)."""
    r = random.Random(seed)
    out = [r.randint(0, 1) for _ in range(min(edges, RANDOM_EDGES))]
    for v, n in STRETCHES:
        out += [v] * n
    while len(out) < edges:
        out.append(r.randint(0, 1))
    return out[:edges]


def expected(inputs, latency=None, invert=None):
    """The sample after each edge k.  With neither argument: the register's model (`model`, with
    its reset windows when it has reset flops).  With either: a plain shift, in[k - latency]
    (negated when the register inverts), None while the register still holds its unknown start
    (k < latency); a check against a wrong latency or polarity."""
    if latency is None and invert is None:
        return model(inputs)
    latency = chain.FLOPS - 1 if latency is None else latency
    invert = chain.inverting() if invert is None else invert
    return [None if k < latency else inputs[k - latency] ^ int(invert)
            for k in range(len(inputs))]


def reset_active(k, at_sample, windows=RESET_WINDOWS):
    """Whether the reset ports are active at edge k (at_sample False) or at the sample after it
    (a window (a, b) is asserted between edge a and its sample, released likewise after edge b)."""
    for a, b in windows:
        if at_sample and (a is None or a <= k) and k < b:
            return True
        if not at_sample and (a is None or a < k) and k <= b:
            return True
    return False


def model(inputs, windows=RESET_WINDOWS, stages=None):
    """The sample after each edge k from a model of the register: stages in order (chain.plan),
    every flop takes D on every edge, a logic stage passes its input (negated when inverting),
    a reset flop holds its reset state while the reset is active; None where a value is unknown."""
    st = chain.plan() if stages is None else stages
    flops = [i for i, s in enumerate(st) if s.clock]
    if any(s.reset for s in st) is False:
        windows = ()
    state = {i: None for i in flops}

    def out(i, v):
        return None if v is None else v ^ int(st[i].inverting)

    def apply_reset(k, at_sample):
        if reset_active(k, at_sample, windows):
            for i in flops:
                if st[i].reset:
                    state[i] = st[i].reset["state"]

    samples = []
    for k, bit in enumerate(inputs):
        d, v = {}, bit
        for i, s in enumerate(st):            # D of each flop from the states before the edge
            if s.clock:
                d[i] = v
                v = out(i, state[i])
            elif v is not None:
                v ^= int(s.inverting)
        for i in flops:
            state[i] = d[i]
        apply_reset(k, False)
        apply_reset(k, True)
        last = flops[-1]
        samples.append(out(last, state[last]) if last == len(st) - 1 else None)
    return samples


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
    rst = {q: a for q, a in chain.reset_ports().items() if q in ports}
    t0 = half                       # edge 0 (rising) at t0, edge k at t0 + k * half
    L = ["`timescale 1ns / 1ps", f"module {TB};",
         f"  reg {', '.join(p for p in ports if p != chain.OUT)};",
         f"  wire {chain.OUT};",
         f"  {module} dut ({', '.join(f'.{p}({p})' for p in ports)});",
         "  initial begin",
         f"    {clk} = 1'b0;"]
    L += [f"    {p} = 1'b{v};" for p, v in held.items()]
    level = {q: (int(a == "high"), int(a == "low")) for q, a in rst.items()}   # (active, inactive)
    start = any(a is None for a, _ in RESET_WINDOWS)
    L += [f"    {q} = 1'b{lv[0] if start else lv[1]};" for q, lv in level.items()]
    L.append(f"    {chain.IN} = 1'b{inputs[0]};")
    t = 0.0
    events = []
    for a, b in RESET_WINDOWS if rst else ():
        for k, i in ((a, 0), (b, 1)):
            if k is not None and k < len(inputs):
                for q, lv in level.items():
                    events.append((t0 + k * half + half / 2, f"{q} = 1'b{lv[i]};"))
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
            if not chain.is_const(port):          # a constant: a tie cell drives it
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
    p = tool_run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), "-s", TB,
                  str(library), str(netlist), str(tb)], capture_output=True, text=True)
    if p.returncode != 0:
        raise ToolError(f"iverilog failed on {netlist}:\n{(p.stdout + p.stderr)[-2000:]}")
    p = tool_run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=run_dir)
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
