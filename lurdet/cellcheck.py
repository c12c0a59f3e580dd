"""Cell-level sign-off inputs: each cell in context (between two hvtap cells, as a tapless cell
must sit in a row) and the LVS wrapper around the hand-written schematic.  The abutment layouts
(every pair, every rail, every corner) are lurdet.abutment's."""
from pathlib import Path

from . import REPO, tech
from .layout.array import assemble

GDS = REPO / "build" / "gds"
CTX = REPO / "build" / "ctx"
TAP = "hvtap"


def context_gds(cell, gds_dir=GDS, out_dir=CTX):
    out = Path(out_dir) / f"ctx_{cell}.gds"
    assemble([[TAP, cell, TAP]], gds_dir, out, top=f"ctx_{cell}")
    return out, f"ctx_{cell}"


def subckt_pins(cdl_text, name):
    for line in cdl_text.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == name:
            return t[2:]
    raise ValueError(f"no .SUBCKT {name} in schematic")


PROBE = "hvinv_1"  # the logic cell whose device bodies show what a tap or fill cell does


def lvs_context(cell):
    """Cells laid side by side for the LVS of `cell`.  The kit deck extracts nothing from a cell
    without devices, so a tap is checked by an inverter whose bodies reach the rails through
    that tap alone, and a fill by an inverter whose wells reach the tap through the fill."""
    kind = tech.cell(cell)["kind"]
    if kind == "tap":
        return [PROBE, cell]
    if kind == "fill":
        return [TAP, cell, PROBE]
    return [TAP, cell, TAP]


def lvs_context_gds(cell, gds_dir=GDS, out_dir=CTX):
    out = Path(out_dir) / f"lvs_{cell}.gds"
    assemble([lvs_context(cell)], gds_dir, out, top=f"lvs_{cell}")
    return out, f"lvs_{cell}"


def context_cdl(cell, out_dir=CTX, cdl=None):
    """The hand-written schematics of the LVS context of `cell`, instantiated as it is laid out.
    Each cell's own subcircuit is included verbatim; `cdl` replaces the schematic of `cell`."""
    names = lvs_context(cell)
    texts = {}
    for n in dict.fromkeys(names):
        texts[n] = (Path(cdl) if (cdl and n == cell) else REPO / "cells" / n / f"{n}.cdl").read_text()
    logic = [n for n in names if tech.cell(n)["kind"] == "logic"][0]
    ports = subckt_pins(texts[logic], logic)
    body = [f".SUBCKT lvs_{cell} {' '.join(ports)}"]
    for i, n in enumerate(names):
        body.append(f"X{i} {' '.join(subckt_pins(texts[n], n))} {n}")
    body += [f".ENDS lvs_{cell}", ""]
    out = Path(out_dir) / f"lvs_{cell}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(body + list(texts.values())))
    return out
