"""The block netlist: a chain of STAGES logic cells from input port `in` to output port `out`,
its stages cycling through the logic cells of tech/cells.txt (in that order), so that the block
uses every logic cell.

    python -m lurdet.flow.chain OUT.v [--stages N]

Each stage's first input (the first input of cells/<cell>/cell.yaml's pins) carries the chain
to its output; a cell must have exactly one output.  Every other input is tied to a block input
port held at the value that lets the stage pass the chain: the first state of the other inputs
(in binary order) in which the output `function` changes with the first input.  Port `en` is
held at 1 (a NAND's B), port `en_n` at 0 (a NOR's B); a port drives at most the spec's
max_fanout pins, so a chain with more ties splits them over `en0`, `en1`, ... in stage order.
The chain declares only the ports it uses, and the file's header states each tie, its value and
the polarity of `out`.

Taps and fills are added by the flow, never here."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import REPO, tech
from ..char import CharError
from ..char.logic import Expr, states

STAGES = 50          # at least 50 (the brief); with hvinv_1 and hvnand2_1 the routed chain meets
                     # the SDC at slow with 0.6 ns to spare (60 stages missed it by 1.2 ns)
MODULE = "chain"
IN, OUT = "in", "out"
TIE_PORTS = {1: "en", 0: "en_n"}      # block input port held at each value
VERILOG = REPO / "block" / "chain.v"


@dataclass
class Stage:
    cell: str
    inputs: list        # in cell.yaml order; inputs[0] carries the chain
    output: str
    ties: dict          # other input -> value (0 / 1) it is held at
    inverting: bool     # output = !first input (with the ties)


def logic_cells():
    """{name: cell.yaml} of the logic cells of tech/cells.txt, in its order."""
    return {c: tech.cell(c) for c in tech.cells() if tech.cell(c).get("kind") == "logic"}


def stage(name, meta):
    """How cell `name` (its cell.yaml `meta`: pins, function) sits in the chain."""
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


def plan(stages=STAGES, cells=None):
    """The stage of each position: the logic cells in turn."""
    if not isinstance(stages, int) or stages < 1:
        raise ValueError(f"stages must be a positive integer, not {stages!r}")
    cells = logic_cells() if cells is None else cells
    if not cells:
        raise ValueError("no logic cell to build a chain of")
    kinds = [stage(n, m) for n, m in cells.items()]
    if stages < len(kinds):
        raise ValueError(f"{stages} stage(s) cannot use each of the {len(kinds)} logic cells")
    return [kinds[i % len(kinds)] for i in range(stages)]


def counts(stages=STAGES, cells=None):
    """{cell: number of stages} of the chain."""
    out = {}
    for s in plan(stages, cells):
        out[s.cell] = out.get(s.cell, 0) + 1
    return out


def ties(stages=STAGES, cells=None):
    """Per stage, {input: block port} of its tied inputs: each value's pins in stage order, at
    most max_fanout to a port (one port keeps the plain name, more are numbered)."""
    st = plan(stages, cells)
    fan = tech.spec()["limits"]["max_fanout"]
    n = {v: sum(list(s.ties.values()).count(v) for s in st) for v in TIE_PORTS}
    seen = {v: 0 for v in TIE_PORTS}
    out = []
    for s in st:
        conn = {}
        for q, v in s.ties.items():
            k = seen[v] // fan
            conn[q] = TIE_PORTS[v] if n[v] <= fan else f"{TIE_PORTS[v]}{k}"
            seen[v] += 1
        out.append(conn)
    return out


def ports(stages=STAGES, cells=None):
    """The block's ports in order: `in`, the tie ports the chain uses (held 1, then 0), `out`."""
    used = list(dict.fromkeys(p for c in ties(stages, cells) for p in c.values()))
    order = {TIE_PORTS[1]: 0, TIE_PORTS[0]: 1}
    used.sort(key=lambda p: (order[p.rstrip("0123456789")] if p.rstrip("0123456789") in order
                             else 2, int(p[len(p.rstrip("0123456789")):] or 0)))
    return [IN] + used + [OUT]


def verilog(stages=STAGES, module=MODULE, cells=None):
    st = plan(stages, cells)
    net = lambda i: IN if i == 0 else (OUT if i == stages else f"n{i}")
    names = list(dict.fromkeys(s.cell for s in st))
    inverted = sum(s.inverting for s in st) % 2 == 1
    L = [f"// {module}: {stages} stages from `{IN}` to `{OUT}`, cycling through "
         f"{', '.join(names)}; written by lurdet.flow.chain, do not edit"]
    tied = ties(stages, cells)
    p = ports(stages, cells)
    value = {q: v for c, s in zip(tied, st) for q, v in ((c[x], s.ties[x]) for x in c)}
    for s in dict((s.cell, s) for s in st).values():
        tx = ", ".join(f"{q} = {TIE_PORTS[v]}{'*' if TIE_PORTS[v] not in p else ''} "
                       f"(held at {v})" for q, v in s.ties.items())
        L.append(f"// {s.cell}: {s.inputs[0]} -> {s.output} "
                 f"({'inverting' if s.inverting else 'non-inverting'})"
                 + (f"; {tx}" if tx else ""))
    if any(q.rstrip("0123456789") != q for q in p[1:-1]):
        L.append(f"// (a port name with *: numbered ports, at most "
                 f"{tech.spec()['limits']['max_fanout']} pins each, the spec's max_fanout)")
    held = [f"{q} = {value[q]}" for q in p[1:-1]]
    L.append(f"// {OUT} = {'!' if inverted else ''}{IN}" + (f" while {', '.join(held)}" if held else ""))
    L += [f"module {module} ({', '.join(p)});"]
    L += [f"  input {x};" for x in p[:-1]]
    L += [f"  output {OUT};"]
    if stages > 1:
        L += [f"  wire n{i};" for i in range(1, stages)]
    for i, s in enumerate(st):
        conn = {s.inputs[0]: net(i), s.output: net(i + 1)}
        conn.update(tied[i])
        pins = s.inputs + [s.output]
        L.append(f"  {s.cell} u{i} ({', '.join(f'.{q}({conn[q]})' for q in pins)});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("out")
    ap.add_argument("--stages", type=int, default=STAGES)
    a = ap.parse_args(argv)
    try:
        text = verilog(a.stages)
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
