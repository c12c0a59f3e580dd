"""cdl/lurdet_hv.cdl: the hand-written schematics of every cell (cells/<cell>/<cell>.cdl),
gathered in the order of tech/cells.txt.  python -m lurdet.cdl OUT

The schematic's .SUBCKT line is the one source of a cell's pin order and of its power pins:
    <signal pins of cell.yaml, in order> VDD VSS [VNW VPW]
VNW / VPW (tech/row.yaml body) are the NWell and the p-substrate of a cell whose wells are not
tied to the rails inside it (the tapless logic cells, the fill); the LEF, the Liberty and the
Verilog carry the same power pins (power_pins)."""
import sys
from pathlib import Path

from . import REPO, tech


class CdlError(ValueError):
    """A schematic that is missing or whose .SUBCKT line is not of the library's form."""


def subckt_pins(cdl_text, name):
    """The pins of `.SUBCKT name ...` in a CDL text (continuation lines '+' included)."""
    lines = cdl_text.splitlines()
    for i, line in enumerate(lines):
        t = line.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == name:
            pins = t[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            return pins
    raise CdlError(f"no .SUBCKT {name} in schematic")


def schematic(cell):
    p = REPO / "cells" / cell / f"{cell}.cdl"
    if not p.exists():
        raise CdlError(f"cell '{cell}': no hand-written schematic {p.relative_to(REPO)}")
    return p


def pins(cell):
    """The .SUBCKT pins of a cell's hand-written schematic, checked against the library's form."""
    p = schematic(cell)
    try:
        got = subckt_pins(p.read_text(), cell)
    except CdlError as e:
        raise CdlError(f"{p.relative_to(REPO)}: {e}") from None
    signal = list(tech.cell(cell).get("pins") or {})
    rails = [tech.row()["rails"]["vdd"], tech.row()["rails"]["vss"]]
    body = list(tech.body_ties())
    if got not in (signal + rails, signal + rails + body):
        raise CdlError(f"{p.relative_to(REPO)}: .SUBCKT {cell} pins {' '.join(got)} are not "
                       f"'{' '.join(signal + rails)}' (wells tied inside) or "
                       f"'{' '.join(signal + rails + body)}' (wells as pins)")
    return got


def power_pins(cell):
    """VDD VSS, and VNW VPW when the cell's wells are pins of their own."""
    return pins(cell)[len(tech.cell(cell).get("pins") or {}):]


def body_pins(cell):
    """The cell's well pins (VNW VPW) or [] when its wells are tied inside (the tap)."""
    return [p for p in power_pins(cell) if p in tech.body_ties()]


def library_cdl():
    parts = [f"* {tech.row()['library']}: hand-written schematics, gathered from cells/*/*.cdl "
             f"by python -m lurdet.cdl; do not edit here\n"]
    for c in tech.cells():
        pins(c)
        parts.append(schematic(c).read_text().rstrip() + "\n")
    return "\n".join(parts)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        text = library_cdl()
    except CdlError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
