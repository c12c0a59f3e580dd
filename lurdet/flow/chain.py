"""The block netlist: a double-edge shift register from input port `in` to output port `out`,
clocked by port CLK.  FLOPS flip-flops cycle through the seq cells of tech/cells.txt (in that
order); between two flops DEPTH logic stages cycle through the logic cells (in that order, the
cycle running on from one segment to the next), so that the block uses every cell of the library
but the tap and the fill (which the flow adds).

    python -m lurdet.flow.chain OUT.v [--flops N] [--depth N]

A seq cell (cell.yaml kind: seq) must take its state on both edges of its `clock` (edges: both,
next_state "D"), have one data input and one output whose function is "IQ" or "!IQ": then every
edge of CLK, rising and falling, shifts the register by one stage: `out` after edge k is `in`
(or its complement) as the first flop sampled it at edge k - (FLOPS - 1).  Its clock pin goes
to CLK; the clock tree is built by the flow (clock_tree_synthesis), never here.

Each logic stage's first input (the first input of cells/<cell>/cell.yaml's pins) carries the
data to its output; a cell must have exactly one output.  Every other input is tied to a block
input port held at the value that lets the stage pass the data: the first state of the other
inputs (in binary order) in which the output `function` changes with the first input.  Port
`en` is held at 1 (a NAND's B), port `en_n` at 0 (a NOR's B); a port drives at most the spec's
max_fanout pins, so a register with more ties splits them over `en0`, `en1`, ... in stage order.
The netlist declares only the ports it uses, and the file's header states each tie, its value,
the latency in edges and the polarity of `out`.

A seq cell with an asynchronous reset (cell.yaml `reset: {pin, active, state}`) has its reset pin
on block port `rst_n` (active low) or `rst` (active high), numbered as the ties are when more
than max_fanout pins share it; the port is held inactive while the register shifts, and while it
is active each such flop holds its reset state whatever CLK (lurdet.flow.gls checks both)."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import REPO, tech
from ..char import CharError
from ..char.logic import Expr, states

FLOPS = 11           # flip-flops in the register (each seq cell in turn): 11 clock sinks, more
                     # than max_fanout, so the clock needs a tree
DEPTH = 5            # logic stages between two flops: (FLOPS - 1) x DEPTH = 50 logic stages
MODULE = "chain"
IN, OUT = "in", "out"
TIE_PORTS = {1: "en", 0: "en_n"}      # block input port held at each value (no tie cell)
CONST = {1: "1'b1", 0: "1'b0"}        # the constant a tied input gets where a tie cell exists
RESET_PORTS = {"low": "rst_n", "high": "rst"}   # block input port of the flops' reset pins
VERILOG = REPO / "block" / "chain.v"


def clock_port():
    """The block's clock port: tech/spec.yaml clock.port."""
    return tech.spec()["clock"]["port"]


@dataclass
class Stage:
    cell: str
    inputs: list        # data inputs in cell.yaml order; inputs[0] carries the data
    output: str
    ties: dict          # other input -> value (0 / 1) it is held at
    inverting: bool     # output = !first input (with the ties), or !D for a flop
    clock: str = None   # the clock pin of a seq stage (None: a logic stage)
    reset: dict = None  # a seq stage's reset: {pin, active ('low' | 'high'), state (0 | 1)}


def logic_cells():
    """{name: cell.yaml} of the logic cells of tech/cells.txt, in its order."""
    return {c: tech.cell(c) for c in tech.cells() if tech.cell(c).get("kind") == "logic"}


def seq_cells():
    """{name: cell.yaml} of the seq cells of tech/cells.txt, in its order."""
    return {c: tech.cell(c) for c in tech.cells() if tech.cell(c).get("kind") == "seq"}


def tie_cells():
    """{value: (cell, output pin)} of the tie cells of tech/cells.txt (cell.yaml kind: tie, one
    output whose function is "1" or "0"), the first of each value."""
    out = {}
    for c in tech.cells():
        meta = tech.cell(c)
        if meta.get("kind") != "tie":
            continue
        pins = [p for p, d in (meta.get("pins") or {}).items() if d == "output"]
        funcs = meta.get("function") or {}
        if len(pins) != 1 or str(funcs.get(pins[0], "")).strip() not in ("0", "1") or \
                any(d == "input" for d in (meta.get("pins") or {}).values()):
            raise ValueError(f"cell {c}: a tie cell has one output of function \"0\" or \"1\" "
                             f"and no input (pins {meta.get('pins')}, function {funcs})")
        out.setdefault(int(str(funcs[pins[0]]).strip()), (c, pins[0]))
    return out


def _tie_lib(cells, tiecells):
    """The tie cells a register uses: those given, else the library's when its cells are."""
    if tiecells is not None:
        return tiecells
    return tie_cells() if cells is None else {}


def is_const(net):
    return net in CONST.values()


def stage(name, meta):
    """How logic cell `name` (its cell.yaml `meta`: pins, function) sits in the register."""
    pins = meta.get("pins") or {}
    ins = [p for p, d in pins.items() if d == "input"]
    outs = [p for p, d in pins.items() if d == "output"]
    if not ins or len(outs) != 1:
        raise ValueError(f"cell {name}: a chain stage needs an input and exactly one output "
                         f"(pins {dict(pins)})")
    func = (meta.get("function") or {}).get(outs[0])
    if func is None:
        raise ValueError(f"cell {name}: output {outs[0]} has no function")
    try:
        e = Expr(str(func))
        unknown = [n for n in e.names() if n not in ins]
        if unknown:
            raise ValueError(f"cell {name}: function '{func}' names {unknown}, not inputs {ins}")
        first, others = ins[0], ins[1:]
        for st in states(others):
            lo, hi = e.eval({**st, first: 0}), e.eval({**st, first: 1})
            if lo != hi:
                return Stage(name, ins, outs[0], dict(st), inverting=hi < lo)
    except CharError as err:
        raise ValueError(f"cell {name}: {err}") from None
    raise ValueError(f"cell {name}: output {outs[0]} = {func} never follows input {first}")


def flop(name, meta):
    """How seq cell `name` sits in the register: its clock pin, its one data input, its output
    and whether that output is the state or its complement."""
    pins = meta.get("pins") or {}
    clk = meta.get("clock")
    if clk not in pins or pins[clk] != "input":
        raise ValueError(f"cell {name}: clock '{clk}' is not an input pin of {dict(pins)}")
    if meta.get("edges") != "both":
        raise ValueError(f"cell {name}: edges '{meta.get('edges')}': the register shifts on "
                         f"both clock edges, a flop must take its state on both")
    reset = meta.get("reset")
    if reset is not None:
        if not isinstance(reset, dict) or reset.get("pin") not in pins or \
                pins[reset["pin"]] != "input" or reset["pin"] == clk or \
                reset.get("active") not in RESET_PORTS or reset.get("state") not in (0, 1):
            raise ValueError(f"cell {name}: reset {reset!r} must name an input pin other than "
                             f"the clock, active low or high, and a state 0 or 1")
        reset = {"pin": reset["pin"], "active": reset["active"], "state": reset["state"]}
    ins = [p for p, d in pins.items() if d == "input" and p != clk
           and not (reset and p == reset["pin"])]
    outs = [p for p, d in pins.items() if d == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise ValueError(f"cell {name}: a register stage needs one data input and one output "
                         f"besides the clock and the reset (pins {dict(pins)})")
    if str(meta.get("next_state", "")).replace(" ", "") != ins[0]:
        raise ValueError(f"cell {name}: next_state '{meta.get('next_state')}' is not its data "
                         f"input {ins[0]}")
    func = str((meta.get("function") or {}).get(outs[0], "")).replace(" ", "")
    if func not in ("IQ", "!IQ"):
        raise ValueError(f"cell {name}: output {outs[0]} = '{func}', not IQ or !IQ")
    return Stage(name, ins, outs[0], {}, inverting=func == "!IQ", clock=clk, reset=reset)


def plan(flops=FLOPS, depth=DEPTH, cells=None, seq=None):
    """The register in netlist order: flop, `depth` logic stages, flop, ..., flop."""
    for k, v, least in (("flops", flops, 1), ("depth", depth, 0)):
        if not isinstance(v, int) or isinstance(v, bool) or v < least:
            raise ValueError(f"{k} must be an integer >= {least}, not {v!r}")
    cells = logic_cells() if cells is None else cells
    seq = seq_cells() if seq is None else seq
    if not seq:
        raise ValueError("no seq cell (cell.yaml kind: seq) to build a register of")
    ffs = [flop(n, m) for n, m in seq.items()]
    kinds = [stage(n, m) for n, m in cells.items()]
    if flops < len(ffs):
        raise ValueError(f"{flops} flop(s) cannot use each of the {len(ffs)} seq cells")
    nlogic = (flops - 1) * depth
    if nlogic < len(kinds):
        raise ValueError(f"{nlogic} logic stage(s) cannot use each of the {len(kinds)} logic "
                         f"cells")
    out, k = [], 0
    for i in range(flops):
        out.append(ffs[i % len(ffs)])
        if i < flops - 1:
            for _ in range(depth):
                out.append(kinds[k % len(kinds)])
                k += 1
    return out


def counts(flops=FLOPS, depth=DEPTH, cells=None, seq=None):
    """{cell: number of stages} of the register."""
    out = {}
    for s in plan(flops, depth, cells, seq):
        out[s.cell] = out.get(s.cell, 0) + 1
    return out


def inverting(flops=FLOPS, depth=DEPTH, cells=None, seq=None):
    """True when `out` is the complement of `in` (FLOPS edges earlier)."""
    return sum(s.inverting for s in plan(flops, depth, cells, seq)) % 2 == 1


def ties(flops=FLOPS, depth=DEPTH, cells=None, seq=None, tiecells=None):
    """Per stage, {input: block port or constant} of its tied inputs: the constant (CONST) where
    a tie cell of the value exists (_tie_lib), else each value's pins in stage order, at most
    max_fanout to a port (one port keeps the plain name, more are numbered)."""
    st = plan(flops, depth, cells, seq)
    tl = _tie_lib(cells, tiecells)
    fan = tech.spec()["limits"]["max_fanout"]
    n = {v: sum(list(s.ties.values()).count(v) for s in st) for v in TIE_PORTS}
    seen = {v: 0 for v in TIE_PORTS}
    out = []
    for s in st:
        conn = {}
        for q, v in s.ties.items():
            if v in tl:
                conn[q] = CONST[v]
                continue
            k = seen[v] // fan
            conn[q] = TIE_PORTS[v] if n[v] <= fan else f"{TIE_PORTS[v]}{k}"
            seen[v] += 1
        out.append(conn)
    return out


def resets(flops=FLOPS, depth=DEPTH, cells=None, seq=None):
    """Per stage, {reset pin: block port} of a flop with a reset ({} otherwise): each active
    level's pins in stage order, at most max_fanout to a port (one port keeps the plain name,
    more are numbered)."""
    st = plan(flops, depth, cells, seq)
    fan = tech.spec()["limits"]["max_fanout"]
    n = {a: sum(1 for s in st if s.reset and s.reset["active"] == a) for a in RESET_PORTS}
    seen = {a: 0 for a in RESET_PORTS}
    out = []
    for s in st:
        conn = {}
        if s.reset:
            a = s.reset["active"]
            conn[s.reset["pin"]] = RESET_PORTS[a] if n[a] <= fan else f"{RESET_PORTS[a]}{seen[a] // fan}"
            seen[a] += 1
        out.append(conn)
    return out


def reset_ports(flops=FLOPS, depth=DEPTH, cells=None, seq=None):
    """{reset port: its active level ('low' | 'high')}, in stage order."""
    st = plan(flops, depth, cells, seq)
    return {port: s.reset["active"] for c, s in zip(resets(flops, depth, cells, seq), st)
            for port in c.values()}


def ports(flops=FLOPS, depth=DEPTH, cells=None, seq=None, tiecells=None):
    """The block's ports in order: the clock, `in`, the reset ports it uses, the tie ports it
    uses (held 1, then 0), `out`."""
    rst = list(reset_ports(flops, depth, cells, seq))
    used = list(dict.fromkeys(p for c in ties(flops, depth, cells, seq, tiecells)
                              for p in c.values() if not is_const(p)))
    order = {TIE_PORTS[1]: 0, TIE_PORTS[0]: 1}
    used.sort(key=lambda p: (order[p.rstrip("0123456789")] if p.rstrip("0123456789") in order
                             else 2, int(p[len(p.rstrip("0123456789")):] or 0)))
    return [clock_port(), IN] + rst + used + [OUT]


def verilog(flops=FLOPS, depth=DEPTH, module=MODULE, cells=None, seq=None, tiecells=None):
    st = plan(flops, depth, cells, seq)
    n = len(st)
    clk = clock_port()
    net = lambda i: IN if i == 0 else (OUT if i == n else f"n{i}")
    ffs = list(dict.fromkeys(s.cell for s in st if s.clock))
    logic = list(dict.fromkeys(s.cell for s in st if not s.clock))
    nlogic = sum(1 for s in st if not s.clock)
    L = [f"// {module}: a double-edge shift register of {flops} flops ({', '.join(ffs)} in turn) "
         f"clocked by {clk},",
         f"// {depth} logic stage(s) between two flops ({', '.join(logic) or 'none'} in turn, "
         f"{nlogic} in all); written by lurdet.flow.chain, do not edit"]
    tied = ties(flops, depth, cells, seq, tiecells)
    tl = _tie_lib(cells, tiecells)
    p = ports(flops, depth, cells, seq, tiecells)
    value = {q: v for c, s in zip(tied, st) for q, v in ((c[x], s.ties[x]) for x in c)
             if not is_const(q)}
    for s in dict((s.cell, s) for s in st).values():
        if s.clock:
            L.append(f"// {s.cell}: {s.inputs[0]} -> {s.output} on both edges of {s.clock} "
                     f"({'inverting' if s.inverting else 'non-inverting'})"
                     + (f"; {s.reset['pin']} = {RESET_PORTS[s.reset['active']]}"
                        f"{'*' if RESET_PORTS[s.reset['active']] not in p else ''} (active "
                        f"{s.reset['active']}: state {s.reset['state']} whatever {s.clock})"
                        if s.reset else ""))
            continue
        tx = ", ".join((f"{q} = {CONST[v]} (tie cell {tl[v][0]}, inserted by the flow)" if v in tl else
                        f"{q} = {TIE_PORTS[v]}{'*' if TIE_PORTS[v] not in p else ''} "
                        f"(held at {v})") for q, v in s.ties.items())
        L.append(f"// {s.cell}: {s.inputs[0]} -> {s.output} "
                 f"({'inverting' if s.inverting else 'non-inverting'})"
                 + (f"; {tx}" if tx else ""))
    if any(q.rstrip("0123456789") != q for q in p[2:-1]):
        L.append(f"// (a port name with *: numbered ports, at most "
                 f"{tech.spec()['limits']['max_fanout']} pins each, the spec's max_fanout)")
    rst = reset_ports(flops, depth, cells, seq)
    held = [f"{q} = {int(a == 'low')}" for q, a in rst.items()] + \
        [f"{q} = {value[q]}" for q in p[2:-1] if q not in rst]
    inv = inverting(flops, depth, cells, seq)
    L.append(f"// after edge k of {clk} (rising and falling edges counted alike): {OUT} = "
             f"{'!' if inv else ''}{IN} as sampled at edge k - {flops - 1}"
             + (f", while {', '.join(held)}" if held else ""))
    L += [f"module {module} ({', '.join(p)});"]
    L += [f"  input {x};" for x in p[:-1]]
    L += [f"  output {OUT};"]
    L += [f"  wire n{i};" for i in range(1, n)]
    rconn = resets(flops, depth, cells, seq)
    for i, s in enumerate(st):
        conn = {s.inputs[0]: net(i), s.output: net(i + 1)}
        conn.update(tied[i])
        conn.update(rconn[i])
        pins = s.inputs + list(rconn[i]) + [s.output]
        if s.clock:
            conn[s.clock] = clk
            pins = [s.clock] + pins
        L.append(f"  {s.cell} u{i} ({', '.join(f'.{q}({conn[q]})' for q in pins)});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("out")
    ap.add_argument("--flops", type=int, default=FLOPS)
    ap.add_argument("--depth", type=int, default=DEPTH)
    a = ap.parse_args(argv)
    try:
        text = verilog(a.flops, a.depth)
    except (ValueError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
