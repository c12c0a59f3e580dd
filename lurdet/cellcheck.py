"""Cell-level sign-off inputs: each cell in context (between two hvtap cells, as a tapless cell
must sit in a row) and the LVS wrapper around the hand-written schematic.  The abutment layouts
(every pair, every rail, every corner) are lurdet.abutment's."""
from pathlib import Path

import klayout.db as db

from . import REPO, tech
from .cdl import subckt_pins
from .layout.array import assemble
from .layout.layers import LAYERS

GDS = REPO / "build" / "gds"
CTX = REPO / "build" / "ctx"
TAP = "hvtap"


def context_gds(cell, gds_dir=GDS, out_dir=CTX):
    out = Path(out_dir) / f"ctx_{cell}.gds"
    assemble([[TAP, cell, TAP]], gds_dir, out, top=f"ctx_{cell}")
    return out, f"ctx_{cell}"


SIGNAL_KINDS = ("logic", "seq", "tie")   # cells with signal pins and tapless bodies (the flops
                                         # are seq, the tie cells tie)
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


def library_pins(cell, got):
    """The pins a user's netlist connects `cell` by, in the library's order (its cell.yaml
    signal pins, VDD, VSS, then VNW VPW where the schematic `got` has well pins): an instance
    line is positional, so a schematic whose .SUBCKT line swaps two pins is connected wrongly
    and LVS fails on it, as in a block.  A pin count of neither form keeps the schematic's own
    names (the deck then reports the mismatch)."""
    signal = list(tech.cell(cell).get("pins") or {})
    rails = [tech.row()["rails"]["vdd"], tech.row()["rails"]["vss"]]
    for form in (signal + rails, signal + rails + list(tech.body_ties())):
        if len(got) == len(form):
            return form
    return got


def context_cdl(cell, out_dir=CTX, cdl=None):
    """The hand-written schematics of the LVS context of `cell`, instantiated as it is laid out.
    Each cell's own subcircuit is included verbatim; `cdl` replaces the schematic of `cell`.
    A body pin (VNW, VPW) of a cell is tied to its rail (VDD, VSS), as the block ties it and as
    the context's taps tie the wells in the layout; the context's ports are the logic cell's
    other pins.  Each instance connects its cell by position in the library's pin order
    (library_pins), as a block's netlist does."""
    names = lvs_context(cell)
    texts = {}
    for n in dict.fromkeys(names):
        texts[n] = (Path(cdl) if (cdl and n == cell) else REPO / "cells" / n / f"{n}.cdl").read_text()
    ties = tech.body_ties()
    logic = [n for n in names if tech.cell(n)["kind"] in SIGNAL_KINDS][0]
    ports = [p for p in library_pins(logic, subckt_pins(texts[logic], logic)) if p not in ties]
    body = [f".SUBCKT lvs_{cell} {' '.join(ports)}"]
    for i, n in enumerate(names):
        pins = library_pins(n, subckt_pins(texts[n], n))
        body.append(f"X{i} {' '.join(ties.get(p, p) for p in pins)} {n}")
    body += [f".ENDS lvs_{cell}", ""]
    out = Path(out_dir) / f"lvs_{cell}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(body + list(texts.values())))
    return out


def well_nets(cell, gds_dir=GDS):
    """{VNW: [names], VPW: [names]}: the Metal1 labels on the net of the cell's NWell and on the
    net of its p-substrate, in the cell's layout alone ('' for an unlabelled net).  The wells
    are derived as the kit's LVS deck derives them (rule_decks/general_derivations.lvs):
    p-substrate = the cell's area less NWell, N+ tie = Activ outside pSD in NWell, P+ tie =
    Activ in pSD on the substrate, each off GatPoly; ties reach Metal1 through Cont.  A well on
    a rail's net is tied inside the cell; an unlabelled one must be a pin of the schematic."""
    gds = Path(gds_dir) / f"{cell}.gds"
    lay = db.Layout()
    lay.read(str(gds))
    top = lay.cell(cell)
    if top is None:
        raise ValueError(f"{gds} holds no cell '{cell}'")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(lay, top, []))

    def layer(name):
        return l2n.make_layer(lay.layer(*LAYERS[name]), name.lower())

    act, psd, poly, cont, m1, nwell, bnd = (layer(n) for n in (
        "Activ", "pSD", "GatPoly", "Cont", "Metal1", "NWell", "prBoundary"))
    lbl = l2n.make_text_layer(lay.layer(*LAYERS["Metal1.text"]), "lbl")
    pwell = bnd - nwell
    ntap = ((act - psd) & nwell) - poly
    ptap = ((act & psd) & pwell) - poly
    for name, r in (("pwell", pwell), ("ntap", ntap), ("ptap", ptap)):
        l2n.register(r, name)
    for a, b in ((nwell, ntap), (pwell, ptap), (ntap, cont), (ptap, cont), (cont, m1), (m1, lbl)):
        l2n.connect(a, b)
    for x in (nwell, pwell, ntap, ptap, cont, m1):
        l2n.connect(x)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    nw_pin, pw_pin = tech.body_ties()
    out = {}
    for pin, region in ((nw_pin, nwell), (pw_pin, pwell)):
        out[pin] = sorted({net.name or "" for net in circ.each_net()
                           if not l2n.shapes_of_net(net, region, True).is_empty()})
    return out
