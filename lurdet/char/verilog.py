"""The library Verilog: python -m lurdet.char.verilog [--lib TYP.lib] [--out OUT.v]
                      python -m lurdet.char.verilog --check OUT.v TYP.lib

Writes build/verilog/lurdet_hv.v from the functional models cells/<cell>/<cell>.v of every
cell of tech/cells.txt, adding to each logic cell a `specify` block whose path delays
(A => Y) = (rise, fall) are cell_rise / cell_fall of the typ Liberty at one table point:
input transition SLEW_NS and load LOAD_PF (both must be points of the grid).  A conditional
arc (Liberty `when`, a mux's select) is a state-dependent path, `if (A0 == 1'b0 && A1 == 1'b1)
(S => Y) = (rise, fall);` (the condition is the arc's sdf_cond), and the default arc of the same
pins `ifnone (S => Y) = ...`, as the kit writes its mux.  A double-edge flop
(kind seq) gets `(posedge CLK => (Q +: D)) = (rise, fall);` from its rising_edge arc and
`(negedge CLK => ...)` from its falling_edge arc at the same point (`(Q_N : D)`, no polarity, for
an inverted output, as the kit writes it: yosys cannot read `-:`),
and `$setup` / `$hold` on both edges for each D direction from its setup_* / hold_* tables at D
and CLK transition SLEW_NS (a point of the constraint grid); a negative Liberty constraint is
written as 0 (Verilog's $setup and $hold take no negative limit) and --check knows it.  The point
and the Liberty are stated in the file's header, where --check reads them back: every path delay
and limit must equal the Liberty figure it claims, and every Liberty arc must have its path or
check.  Icarus applies the edge paths with -gspecify and ignores the timing checks (it warns
"Timing checks are not supported").
A flop with an asynchronous reset (its Liberty's clear / preset arc) gets
`(negedge RESET_B => (Q +: 1'b0)) = (t, t);` with t its clear delay at (reset transition SLEW_NS,
load LOAD_PF) (the kit's form for its sg13g2_dfrbp_1, with the polarity yosys reads), `$recovery`
and `$removal` (posedge RESET_B, posedge / negedge CLK) from its recovery_* / removal_* tables at
reset and CLK transition SLEW_NS (negative: 0), and `$width(negedge RESET_B, w)` from its
min_pulse_width_low (yosys reads $width only without -specify).
"""
import argparse
import re
import sys
from pathlib import Path

from .. import REPO, tech
from . import CharError
from .liberty import LibertyError, read, table_values, unquote

SLEW_NS = 0.2       # = tech/spec.yaml clock input_transition_ns, a grid point
LOAD_PF = 0.015     # a grid point: about 2.5 hvinv_1 inputs
TYP_LIB = REPO / "build" / "lib" / "lurdet_hv_typ_3p30V_25C.lib"
OUT = REPO / "build" / "verilog" / "lurdet_hv.v"
SOURCE = re.compile(r"^// specify source: (\S+) input_net_transition_ns=(\S+) "
                    r"total_output_net_capacitance_pf=(\S+)\s*$", re.M)
MODULE = re.compile(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", re.S)
PATH = re.compile(r"(?:(ifnone)\s+|\bif\s*\(([^()]*)\)\s*)?"
                  r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;")
COND_TERM = re.compile(r"^\s*(\w+)\s*==\s*1'b([01])\s*$")
EDGE_PATH = re.compile(r"\(\s*(posedge|negedge)\s+(\w+)\s*=>\s*\(\s*(\w+)\s*([+-]?):\s*([\w']+)\s*\)\s*\)"
                       r"\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;")
TCHECK = re.compile(r"\$(setup|hold|recovery|removal)\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)"
                    r"\s*,\s*([^)\s]+)\s*\)\s*;")
WIDTH = re.compile(r"\$width\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*([^)\s,]+)\s*\)\s*;")
EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
ASYNC = {"clear": "1'b0", "preset": "1'b1"}     # the value an asynchronous arc drives
DIRS = {"rise": "posedge", "fall": "negedge"}


def _index(values, x, what):
    for k, v in enumerate(values):
        if abs(v - x) <= 1e-9 * max(abs(x), 1.0):
            return k
    raise CharError(f"{what} {x} is not a point of the Liberty grid {values}")


def condition(when):
    """Verilog condition of a Liberty `when` of the form 'A&!B' (lurdet.char.logic.when):
    "A == 1'b1 && B == 1'b0"."""
    terms = []
    for t in when.split("&"):
        t = t.strip()
        name = t.lstrip("!").strip()
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or t.count("!") > 1:
            raise CharError(f"when '{when}': only a conjunction of pins and negated pins is written")
        terms.append(f"{name} == 1'b{0 if t.startswith('!') else 1}")
    return " && ".join(terms)


def when_of(cond):
    """The Liberty `when` ('A&!B') of a Verilog condition "A == 1'b1 && B == 1'b0"; None when the
    condition is not of that form."""
    out = []
    for t in cond.split("&&"):
        m = COND_TERM.match(t)
        if not m:
            return None
        out.append(m.group(1) if m.group(2) == "1" else f"!{m.group(1)}")
    return "&".join(out)


def _path_key(cell, rel, pin, when, default):
    return (cell, rel, pin, "ifnone" if default else (when or ""))


def arcs_at(lib, slew, load):
    """{(cell, related, pin, cond): (rise text, fall text)} of every combinational arc at the
    point; cond is '' (an unconditional arc), the arc's `when` (a conditional one) or 'ifnone'
    (a non_unate arc without `when` beside conditional arcs of the same pins)."""
    out = {}
    for cell in lib.groups("cell"):
        for pin in cell.groups("pin"):
            for t in pin.groups("timing"):
                if t.get("timing_type", "combinational") != "combinational":
                    continue
                rel = unquote(t.get("related_pin"))
                vals = {}
                for k in ("cell_rise", "cell_fall"):
                    g = t.groups(k)
                    if len(g) != 1:
                        raise CharError(f"cell {cell.name} {rel}->{pin.name}: no single {k} table")
                    i1, i2, rows = table_values(g[0])
                    i, j = _index(i1, slew, "input transition"), _index(i2, load, "load")
                    row_text = unquote(g[0].complex("values").values[i])
                    vals[k] = [s.strip() for s in row_text.split(",")][j]
                    if float(vals[k]) != rows[i][j]:
                        raise CharError("internal: table text and value differ")
                w = unquote(t.get("when")) if t.get("when") is not None else ""
                conds = any(x.get("when") is not None and unquote(x.get("related_pin")) == rel
                            for x in pin.groups("timing"))
                key = _path_key(cell.name, rel, pin.name, w, not w and conds)
                if key in out:
                    raise CharError(f"cell {cell.name} {rel}->{pin.name}: two arcs of the same "
                                    f"condition '{key[3]}'")
                out[key] = (vals["cell_rise"], vals["cell_fall"])
    return out


def path_line(rel, pin, cond, r, f):
    """One specify path line."""
    pre = "ifnone " if cond == "ifnone" else (f"if ({condition(cond)}) " if cond else "")
    return f"    {pre}({rel} => {pin}) = ({r}, {f});"


def _point(g, x, y):
    """The text of a table's value at index_1 = x, index_2 = y (grid points)."""
    i1, i2, rows = table_values(g)
    i, j = _index(i1, x, "index_1"), _index(i2, y, "index_2")
    txt = [s.strip() for s in unquote(g.complex("values").values[i]).split(",")][j]
    if float(txt) != rows[i][j]:
        raise CharError("internal: table text and value differ")
    return txt


def _one(t, kind, what):
    g = t.groups(kind)
    if len(g) != 1:
        raise CharError(f"{what}: no single {kind} table")
    return g[0]


def seq_at(lib, slew, load):
    """{cell: {"paths": {(edge, clock, out, data): (rise, fall, sign)}, "checks": {(kind, d_edge,
    clk_edge, clock, data): Liberty text}, "widths": {(edge, pin): Liberty text}}} of every
    statetable cell at the point: edge paths at (CLK transition slew, load), constraints at (D
    transition slew, CLK transition slew); a reset flop's clear path (data 1'b0) at (reset
    transition slew, load) with its delay as rise and fall, its recovery / removal, and its
    pulse width (min_pulse_width_low: negedge, _high: posedge) of a pin that is no clock."""
    out = {}
    for cell in lib.groups("cell"):
        if not cell.groups("statetable"):
            continue
        paths, checks, widths = {}, {}, {}
        for pin in cell.groups("pin"):
            sf = pin.get("state_function")
            if pin.get("clock") != "true":
                for lvl, edge in (("low", "negedge"), ("high", "posedge")):
                    if pin.get(f"min_pulse_width_{lvl}") is not None:
                        widths[(edge, pin.name)] = pin.get(f"min_pulse_width_{lvl}")
            for t in pin.groups("timing"):
                typ, rel = t.get("timing_type"), unquote(t.get("related_pin"))
                what = f"cell {cell.name} {rel}->{pin.name} {typ}"
                if typ in ASYNC:
                    sense = t.get("timing_sense")
                    odir = "fall" if typ == "clear" else "rise"
                    if sense not in ("positive_unate", "negative_unate") or sf not in ("IQ", "!IQ"):
                        raise CharError(f"{what}: a clear / preset arc needs a unate sense and a "
                                        f"state_function IQ/!IQ")
                    rdir = odir if sense == "positive_unate" else ("rise" if odir == "fall" else "fall")
                    v = _point(_one(t, f"cell_{odir}", what), slew, load)
                    paths[(DIRS[rdir], rel, pin.name, ASYNC[typ])] = (v, v, "" if sf == "!IQ" else "+")
                elif typ in EDGES:
                    # the data pin: the input other than the clock that has no recovery / removal
                    # (a reset pin has them)
                    data = [p.name for p in cell.groups("pin")
                            if p.get("direction") == "input" and p.name != rel
                            and not any(str(x.get("timing_type")).split("_")[0] in ("recovery", "removal")
                                        for x in p.groups("timing"))]
                    if sf not in ("IQ", "!IQ") or len(data) != 1:
                        raise CharError(f"{what}: not a one-data-pin flop with state_function IQ/!IQ")
                    paths[(EDGES[typ], rel, pin.name, data[0])] = (
                        _point(_one(t, "cell_rise", what), slew, load),
                        _point(_one(t, "cell_fall", what), slew, load),
                        "" if sf == "!IQ" else "+")
                elif typ and typ.split("_")[0] in ("setup", "hold", "recovery", "removal"):
                    kind, edge = typ.split("_")
                    for ddir in ("rise", "fall"):
                        if kind in ("recovery", "removal") and not t.groups(f"{ddir}_constraint"):
                            continue            # the release direction only
                        v = _point(_one(t, f"{ddir}_constraint", what), slew, slew)
                        checks[(kind, DIRS[ddir], EDGES[f"{edge}_edge"], rel, pin.name)] = v
        out[cell.name] = {"paths": paths, "checks": checks, "widths": widths}
    return out


def limit(text):
    """A Liberty constraint as a Verilog timing-check limit: negative -> 0."""
    return text if float(text) >= 0 else "0"


def seq_specify(s):
    lines = ["  specify"]
    for (edge, clk, q, d), (r, f, sign) in s["paths"].items():
        lines.append(f"    ({edge} {clk} => ({q} {sign}: {d})) = ({r}, {f});")
    for (kind, d_edge, c_edge, clk, d), v in s["checks"].items():
        if kind == "hold":
            lines.append(f"    $hold({c_edge} {clk}, {d_edge} {d}, {limit(v)});")
        else:       # $setup (data, clock); $recovery / $removal (the reset's release, clock)
            lines.append(f"    ${kind}({d_edge} {d}, {c_edge} {clk}, {limit(v)});")
    for (edge, pin), v in s.get("widths", {}).items():
        lines.append(f"    $width({edge} {pin}, {v});")
    lines.append("  endspecify")
    return lines


def model(cell):
    p = REPO / "cells" / cell / f"{cell}.v"
    if not p.exists():
        raise CharError(f"{p}: functional model not found")
    text = p.read_text()
    mods = {m.group(1): m for m in MODULE.finditer(text)}
    if cell not in mods:
        raise CharError(f"{p}: no 'module {cell}'")
    if re.search(r"\bspecify\b", mods[cell].group(2)):
        raise CharError(f"{p}: the functional model must not hold a specify block (it is added here)")
    return text, mods[cell]


def generate(lib_path=TYP_LIB):
    lib_path = Path(lib_path)
    lib = read(lib_path)
    arcs = arcs_at(lib, SLEW_NS, LOAD_PF)
    seqs = seq_at(lib, SLEW_NS, LOAD_PF)
    head = [
        "// lurdet_hv: library Verilog (functional models plus specify path delays).",
        "// Generated by `python -m lurdet.char.verilog` from cells/<cell>/<cell>.v and the typ Liberty;",
        "// do not edit.  Path delays (A => Y) = (rise, fall) of the output, in ns: cell_rise and",
        f"// cell_fall of {lib.name} at the table point input transition {SLEW_NS:g} ns, load "
        f"{LOAD_PF:g} pF.",
        "// Double-edge flops: (posedge CLK => (Q +: D)) from the rising_edge arc, (negedge CLK => ...)",
        "// from the falling_edge arc at the same point; $setup / $hold per clock edge and D edge from",
        f"// the setup_* / hold_* tables at D and CLK transition {SLEW_NS:g} ns (a negative constraint is",
        "// written as 0).  Simulators keep them to the 1 ps precision of the timescale.",
    ] + ([
        "// Flops with a reset: (negedge RESET_B => (Q +: 1'b0)) = (clear, clear) from the clear arc at",
        f"// reset transition {SLEW_NS:g} ns and the same load; $recovery / $removal (posedge RESET_B, each",
        f"// CLK edge) from the recovery_* / removal_* tables at reset and CLK transition {SLEW_NS:g} ns",
        "// (negative: 0); $width(negedge RESET_B) from its min_pulse_width_low.",
    ] if any(s["widths"] or any(k[3] in ASYNC.values() for k in s["paths"]) for s in seqs.values())
        else []) + [
        f"// specify source: {lib_path.name} input_net_transition_ns={SLEW_NS:g} "
        f"total_output_net_capacitance_pf={LOAD_PF:g}",
        "`timescale 1ns / 1ps",
        "",
    ]
    body = []
    libcells = {c.name for c in lib.groups("cell")}
    for cell in tech.cells():
        if cell not in libcells:
            raise CharError(f"cell {cell} is not in {lib_path}")
        text, m = model(cell)
        mine = [(k, v) for k, v in arcs.items() if k[0] == cell]
        kind = tech.cell(cell).get("kind")
        if kind == "logic" and not mine:
            raise CharError(f"logic cell {cell} has no timing arc in {lib_path}")
        if kind == "seq" and not (cell in seqs and seqs[cell]["paths"] and seqs[cell]["checks"]):
            raise CharError(f"seq cell {cell} has no statetable with edge arcs and constraints in "
                            f"{lib_path}")
        module = m.group(0)
        spec = []
        if mine:
            spec = ["  specify"]
            for (_, rel, pin, cond), (r, f) in mine:
                spec.append(path_line(rel, pin, cond, r, f))
            spec.append("  endspecify")
        elif kind == "seq":
            spec = seq_specify(seqs[cell])
        if spec:
            end = module.rindex("endmodule")
            module = module[:end] + "\n".join(spec) + "\n" + module[end:]
        comment = [ln for ln in text[:m.start()].splitlines() if ln.strip().startswith("//")]
        body += comment + ["`celldefine", module, "`endcelldefine", ""]
    return "\n".join(head + body)


def check(v_path, lib_path):
    """Misses (list of str) of the Verilog's path delays against the Liberty."""
    text = Path(v_path).read_text()
    m = SOURCE.search(text)
    if not m:
        return [f"{v_path}: no '// specify source: ...' header line"]
    lib = read(lib_path)
    if Path(lib_path).name != m.group(1):
        return [f"{v_path}: delays claim {m.group(1)}, checked against {Path(lib_path).name}"]
    arcs = arcs_at(lib, float(m.group(2)), float(m.group(3)))
    seqs = seq_at(lib, float(m.group(2)), float(m.group(3)))
    misses, seen = [], set()
    for mod in MODULE.finditer(text):
        cell = mod.group(1)
        for p in PATH.finditer(mod.group(2)):
            if p.group(2) is not None and when_of(p.group(2)) is None:
                misses.append(f"{cell}: path ({p.group(3)} => {p.group(4)}) has a condition "
                              f"'{p.group(2)}' that is not of the form \"A == 1'b0 && B == 1'b1\"")
                continue
            cond = "ifnone" if p.group(1) else (when_of(p.group(2)) if p.group(2) is not None else "")
            key = (cell, p.group(3), p.group(4), cond)
            seen.add(key)
            label = f"{'ifnone ' if cond == 'ifnone' else (f'if ({cond}) ' if cond else '')}"
            if key not in arcs:
                misses.append(f"{cell}: path {label}({key[1]} => {key[2]}) has no arc in the Liberty")
                continue
            for what, got, want in (("rise", p.group(5), arcs[key][0]), ("fall", p.group(6), arcs[key][1])):
                try:
                    g = float(got)
                except ValueError:
                    misses.append(f"{cell} {label}({key[1]} => {key[2]}) {what}: '{got}' is not a number")
                    continue
                if abs(g - float(want)) > 1e-9 * abs(float(want)):
                    misses.append(f"{cell} {label}({key[1]} => {key[2]}) {what}: Verilog {got} ns, "
                                  f"Liberty {want} ns")
    for key in arcs:
        if key not in seen:
            cond = f" ({'no when' if key[3] == 'ifnone' else 'when ' + key[3]})" if key[3] else ""
            misses.append(f"{key[0]}: Liberty arc {key[1]} -> {key[2]}{cond} has no specify path")
    misses += _check_seq(text, seqs)
    return misses


def _same(got, want, what, misses):
    try:
        g = float(got)
    except ValueError:
        misses.append(f"{what}: '{got}' is not a number")
        return
    if abs(g - float(want)) > 1e-9 * max(abs(float(want)), 1e-12):
        misses.append(f"{what}: Verilog {got} ns, Liberty {want} ns")


def _check_seq(text, seqs):
    misses = []
    mods = {mod.group(1): mod.group(2) for mod in MODULE.finditer(text)}
    for cell, s in seqs.items():
        body = mods.get(cell)
        if body is None:
            misses.append(f"{cell}: no module in the Verilog")
            continue
        seen_p, seen_c = set(), set()
        for p in EDGE_PATH.finditer(body):
            key = (p.group(1), p.group(2), p.group(3), p.group(5))
            seen_p.add(key)
            what = f"{cell} ({key[0]} {key[1]} => ({key[2]} {p.group(4)}: {key[3]}))"
            if key not in s["paths"]:
                misses.append(f"{what}: no such edge arc in the Liberty")
                continue
            r, f, sign = s["paths"][key]
            if p.group(4) != sign:
                misses.append(f"{what}: polarity '{p.group(4)}:' but the state_function asks '{sign}:'")
            _same(p.group(6), r, f"{what} rise", misses)
            _same(p.group(7), f, f"{what} fall", misses)
        for c in TCHECK.finditer(body):
            kind = c.group(1)
            if kind != "hold":
                d_edge, d, c_edge, clk = c.group(2), c.group(3), c.group(4), c.group(5)
            else:
                c_edge, clk, d_edge, d = c.group(2), c.group(3), c.group(4), c.group(5)
            key = (kind, d_edge, c_edge, clk, d)
            seen_c.add(key)
            what = f"{cell} ${kind}({d_edge} {d}, {c_edge} {clk})"
            if key not in s["checks"]:
                misses.append(f"{what}: no such constraint in the Liberty")
                continue
            _same(c.group(6), limit(s["checks"][key]), what, misses)
        seen_w = set()
        for w in WIDTH.finditer(body):
            key = (w.group(1), w.group(2))
            seen_w.add(key)
            what = f"{cell} $width({key[0]} {key[1]})"
            if key not in s.get("widths", {}):
                misses.append(f"{what}: no such min_pulse_width in the Liberty")
                continue
            _same(w.group(3), s["widths"][key], what, misses)
        for key in s.get("widths", {}):
            if key not in seen_w:
                misses.append(f"{cell}: Liberty min_pulse_width of {key[1]} has no $width({key[0]} "
                              f"{key[1]}) check")
        for key in s["paths"]:
            if key not in seen_p:
                misses.append(f"{cell}: Liberty {key[0]} {key[1]} -> {key[2]} has no specify path")
        for key in s["checks"]:
            if key not in seen_c:
                misses.append(f"{cell}: Liberty {key[0]} {key[1]} on {key[2]} {key[3]} has no "
                              f"${key[0]} check")
    return misses


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m lurdet.char.verilog", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", default=str(TYP_LIB))
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--check", nargs=2, metavar=("VERILOG", "LIB"))
    a = ap.parse_args(argv)
    try:
        if a.check:
            misses = check(*a.check)
            for x in misses:
                print(f"  {x}")
            print(f"{'FAIL' if misses else 'PASS'}: {a.check[0]} specify delays against {a.check[1]}")
            return 1 if misses else 0
        text = generate(a.lib)
        out = Path(a.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_name(out.name + ".tmp")
        tmp.write_text(text)
        tmp.replace(out)
        print(f"wrote {out}")
    except (CharError, LibertyError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
