"""Magic extraction with parasitics: GDS -> ngspice netlist with R and C.

The GDS is flattened first (device subcells extract wrongly otherwise) and DigiBnd (16/0) is
removed (Magic reads it as digisub and leaves a floating 'sub' node)."""
import shutil
from pathlib import Path

import klayout.db as db

from ..kit import kit
from .common import ToolError, require, run

TCL = """\
gds read {gds}
load {top}
extract do local
{rc_on}
extract all
{rc}
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o {top}.pex.spice
quit -noprompt
"""
# Resistance extraction, for cells with devices (Magic finds nothing to extract on a cell of
# rails alone and then writes no netlist).
RC_ON = "extract do resistance"
RC = """ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on"""

MODEL_BODY = {"sg13_hv_nmos": "VSS", "sg13_hv_pmos": "VDD"}


def tie_bodies(text):
    """Give each device body the rail its tap ties it to in the row (the taps are other cells):
    every node of a body net (w_0_n44, w_0_n44.t0, ...) becomes VSS (nMOS) or VDD (pMOS).
    Returns (text, {body net: rail})."""
    ties = {}
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][:1] in "XxMm" and tok[5] in MODEL_BODY:
            body = tok[4].split(".")[0]
            if body not in ("VDD", "VSS"):
                rail = MODEL_BODY[tok[5]]
                if ties.get(body, rail) != rail:
                    raise ToolError(f"body net {body} holds both nMOS and pMOS bodies")
                ties[body] = rail
    if not ties:
        return text, ties
    out = []
    for line in text.splitlines():
        tok = line.split(" ")
        tok = [ties.get(t.split(".")[0], t) if t.split(".")[0] in ties else t for t in tok]
        out.append(" ".join(tok))
    return "\n".join(out) + "\n", ties


def canonical_caps(text):
    """Magic writes the same capacitors in a run-dependent order and node order (C0 A VDD ... in
    one run, C5 VDD A ... in the next), and ngspice's results then differ in the last digits:
    enough to move a bisection step of the characterization.  Each capacitor's two nodes are put
    in order, the capacitors sorted and numbered again, in the lines where they stood: the same
    layout gives the same netlist text."""
    lines = text.splitlines()
    at, caps = [], []
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) == 4 and tok[0][:1] in "Cc" and tok[0][1:].isdigit():
            at.append(i)
            caps.append((*sorted(tok[1:3]), tok[3]))
    for n, (i, (a, b, v)) in enumerate(zip(at, sorted(caps))):
        lines[i] = f"C{n} {a} {b} {v}"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def flatten(gds, top, out):
    lay = db.Layout()
    lay.read(str(gds))
    c = lay.cell(top)
    if c is None:
        raise ToolError(f"{gds} has no cell '{top}'")
    c.flatten(True)
    li = lay.find_layer(16, 0)
    if li is not None:
        c.shapes(li).clear()
    lay.write(str(out))


def _has_gates(gds):
    lay = db.Layout()
    lay.read(str(gds))
    li = lay.find_layer(5, 0)
    return li is not None and not lay.top_cell().bbox_per_layer(li).empty()


def pex(gds, top, run_dir, tie=True):
    require("magic")
    k = kit()
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    flat = run_dir / f"{top}.flat.gds"
    flatten(Path(gds).resolve(), top, flat)
    has_devices = _has_gates(flat)
    script = TCL.format(gds=flat.name, top=top, rc_on=RC_ON if has_devices else "",
                        rc=RC if has_devices else "")
    (run_dir / "pex.tcl").write_text(script)
    rc = run(["magic", "-dnull", "-noconsole", "-rcfile", k.magicrc], run_dir, run_dir / "magic.out",
             env=k.env(), stdin=script)
    net = run_dir / f"{top}.pex.spice"
    if rc != 0 or not net.exists() or ".subckt" not in net.read_text().lower():
        raise ToolError(f"Magic extraction of {top} failed (exit {rc}); see {run_dir}/magic.out")
    text = net.read_text()
    if tie:
        text, _ = tie_bodies(text)
    net.write_text(canonical_caps(text))
    return net
