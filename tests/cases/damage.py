"""Damaged copies of built cells, written by the tests from the good GDS.  Each names the gate
that must catch it."""
import re
import shutil
from pathlib import Path

import klayout.db as db

from lurdet import tech
from lurdet.layout import array
from lurdet.layout.layers import LAYERS


def _load(gds):
    lay = db.Layout()
    lay.read(str(gds))
    return lay, lay.top_cell()


def _li(lay, name):
    return lay.layer(*LAYERS[name])


def _boxes(cell, li):
    return [s.bbox() for s in cell.shapes(li).each()]


def metal1_gap(gds, out, cell, gap_um):
    """DRC (M1.b): widen the input stripe A towards the output stripe Y until `gap_um` is left
    between them, in the N/P gap where nothing else is near."""
    lay, top = _load(gds)
    assert top.name == cell
    texts = {s.text.string: s.text.trans.disp for s in top.shapes(_li(lay, "Metal1.text")).each()}
    pins = {}
    for b in _boxes(top, _li(lay, "Metal1.pin")):
        for n, p in texts.items():
            if b.contains(p):
                pins[n] = b
    a, y = pins["A"], pins["Y"]
    g = int(round(gap_um * 1000))
    ymid = (a.bottom + a.top) // 2
    top.shapes(_li(lay, "Metal1")).insert(db.Box(a.right - 10, ymid - 130, y.left - g, ymid + 130))
    lay.write(str(out))
    return out


def pin_to_rail(gds, out, pin, rail):
    """The simulation gate's tie check: Metal1 from pin `pin`'s shape straight up (or down) to
    the rail `rail`, as wide as the pin: the output is then drawn onto the rail's net (a tie
    cell whose output is the rail, not driven through a device)."""
    lay, top = _load(gds)
    texts = {s.text.string: s.text.trans.disp for s in top.shapes(_li(lay, "Metal1.text")).each()}
    boxes = _boxes(top, _li(lay, "Metal1.pin"))
    pb = [b for b in boxes if b.contains(texts[pin])][0]
    rb = [b for b in boxes if b.contains(texts[rail])][0]
    y0, y1 = (pb.top, rb.bottom) if rb.bottom >= pb.top else (rb.top, pb.bottom)
    top.shapes(_li(lay, "Metal1")).insert(db.Box(pb.left, y0, pb.right, y1))
    lay.write(str(out))
    return out


def remove_contacts(gds, out, on):
    """LVS: delete contacts.  on='all': every Cont (for hvtap: the ties are cut off the rails);
    on='gate': every Cont on GatPoly outside Activ (for hvinv_1, the
    only contact of input A); on='ndrain': the Conts under the output pin's stripe on the nMOS
    Activ (every contact joining output Y to the nMOS drain)."""
    lay, top = _load(gds)
    cont = _li(lay, "Cont")
    act = db.Region(top.shapes(_li(lay, "Activ")))
    poly = db.Region(top.shapes(_li(lay, "GatPoly")))
    texts = {s.text.string: s.text.trans.disp for s in top.shapes(_li(lay, "Metal1.text")).each()}
    ypin = ([b for b in _boxes(top, _li(lay, "Metal1.pin")) if b.contains(texts["Y"])][0]
            if "Y" in texts else None)
    nwell = db.Region(top.shapes(_li(lay, "NWell")))
    kill = []
    for s in top.shapes(cont).each():
        r = db.Region(s.bbox())
        if on == "all":
            kill.append(s)
        elif on == "gate" and not (r & poly).is_empty() and (r & act).is_empty():
            kill.append(s)
        elif on == "ndrain" and not (r & act).is_empty() and (r & nwell).is_empty() \
                and ypin.left - 60 <= s.bbox().left and s.bbox().right <= ypin.right + 60:
            kill.append(s)
    if not kill:
        raise ValueError(f"no contact found for '{on}'")
    for s in kill:
        top.shapes(cont).erase(s)
    lay.write(str(out))
    return out, len(kill)


def swap_labels(gds, out, a, b):
    """LVS: exchange two pin labels (Metal1.text), e.g. A and B of hvnand2_1: the layout's stack
    then has B next to the output where the schematic has A (inputs of an asymmetric cell
    swapped)."""
    lay, top = _load(gds)
    li = _li(lay, "Metal1.text")
    seen = set()
    for s in list(top.shapes(li).each()):
        t = s.text
        if t.string in (a, b):
            seen.add(t.string)
            s.text = db.Text(b if t.string == a else a, t.trans)
    if seen != {a, b}:
        raise ValueError(f"labels {a} and {b} not both found (found {sorted(seen)})")
    lay.write(str(out))
    return out


def d_clk_swapped(gds, out):
    """LVS: a flop's data and clock pin labels exchanged (issue 6, item 7): the layout's D is
    then the clock gates' net and its CLK the pass devices' shared diffusion."""
    return swap_labels(gds, out, "D", "CLK")


def _named_nets(gds):
    """(layout, top, LayoutToNetlist, poly layer, cont layer, {net name: net}) of a cell's GDS:
    source/drain - Cont - Metal1 and GatPoly - Cont connected, nets named by the Metal1 8/0
    labels and the Metal1.text pins."""
    lay, top = _load(gds)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(lay, top, []))
    act = l2n.make_layer(_li(lay, "Activ"), "activ")
    poly = l2n.make_layer(_li(lay, "GatPoly"), "poly")
    cont = l2n.make_layer(_li(lay, "Cont"), "cont")
    m1 = l2n.make_layer(_li(lay, "Metal1"), "m1")
    names = l2n.make_text_layer(_li(lay, "Metal1"), "names")
    pins = l2n.make_text_layer(_li(lay, "Metal1.text"), "pins")
    sd = act - poly
    l2n.register(sd, "sd")
    for a, b in ((sd, cont), (poly, cont), (cont, m1), (m1, names), (m1, pins)):
        l2n.connect(a, b)
    for x in (sd, poly, cont, m1):
        l2n.connect(x)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    return lay, top, l2n, poly, cont, {n.name: n for n in circ.each_net() if n.name}


def cut_node_at_device(gds, out, node, gate_net):
    """LVS (issue 6, item 7): sever an internal node from one device.  The node is found by its
    net name (a Metal1 8/0 label, lurdet.layout.builder.label) and the device by its gate net
    (a Metal1.text pin): every contact of the node on the Activ that the gate net's poly crosses
    is removed, so that device's terminal floats (for hvdetffs_1, node 'n4' and gate 'CLK': the
    Schmitt-2 output cut off MP2).  Returns the number of contacts removed."""
    lay, top, l2n, poly, cont, nets = _named_nets(gds)
    for want in (node, gate_net):
        if want not in nets:
            raise ValueError(f"{top.name}: no net named '{want}' (labels: {sorted(nets)})")
    gate_poly = l2n.shapes_of_net(nets[gate_net], poly, True)
    node_cont = l2n.shapes_of_net(nets[node], cont, True) & db.Region(top.shapes(_li(lay, "Activ")))
    devices = db.Region(top.shapes(_li(lay, "Activ"))).merged().interacting(gate_poly)
    kill = node_cont.interacting(devices)
    if kill.is_empty():
        raise ValueError(f"{top.name}: net {node} has no contact on a device gated by {gate_net}")
    li = _li(lay, "Cont")
    gone = 0
    for s in list(top.shapes(li).each()):
        if not (db.Region(s.bbox()) & kill).is_empty():
            top.shapes(li).erase(s)
            gone += 1
    lay.write(str(out))
    return gone


def n4_cut(gds, out):
    """hvdetffs_1's Schmitt-2 output n4 cut off the output pass device MP2 (its CLK gate)."""
    return cut_node_at_device(gds, out, "n4", "CLK")


def reset_gate_cut(gds, out, gate_net="RESET_B", beside="LA"):
    """LVS (and the reset simulation): the reset nMOS of a NAND latch cut off its reset net.
    Of the nMOS gates on `gate_net`'s poly, the one nearest an nMOS gate on `beside`'s poly is
    taken (for hvdetffr_1: MNA2, the RESET_B device in series with MNA1 (gate LA) in latch A's
    NAND); its poly is cut just above the nMOS Activ, so that the device's gate floats while the
    rest of the net (the pMOS and the other latch) keeps its wiring.  The nets are found by their
    names (Metal1 8/0 labels and Metal1.text pins).  Writes `out`; returns the number of cuts
    (1)."""
    lay, top, l2n, poly, cont, nets = _named_nets(gds)
    for want in (gate_net, beside):
        if want not in nets:
            raise ValueError(f"{top.name}: no net named '{want}' (labels: {sorted(nets)})")
    nwell_y = int(round(tech.row()["zones"]["nwell_y"] * 1000))
    nact = db.Region(top.shapes(_li(lay, "Activ"))) & db.Region(
        db.Box(top.bbox().left - 1000, top.bbox().bottom - 1000, top.bbox().right + 1000, nwell_y))
    gates = list((l2n.shapes_of_net(nets[gate_net], poly, True) & nact).merged().each())
    near = (l2n.shapes_of_net(nets[beside], poly, True) & nact).merged()
    if not gates or near.is_empty():
        raise ValueError(f"{top.name}: no nMOS gate on {gate_net} or on {beside}")

    def dist(p):
        c = p.bbox().center()
        return min(abs(q.bbox().center().x - c.x) for q in near.each())

    gate = min(gates, key=dist).bbox()
    cut = db.Box(gate.left - 50, gate.top + 40, gate.right + 50, gate.top + 140)
    li = _li(lay, "GatPoly")
    reg = db.Region(top.shapes(li))
    if (reg & db.Region(cut)).is_empty():
        raise ValueError(f"{top.name}: no poly above the {gate_net} gate at {gate}")
    top.shapes(li).clear()
    top.shapes(li).insert(reg - db.Region(cut))
    lay.write(str(out))
    return 1


def psd_cleared(gds, out, cell, name, above_um=None):
    """DRC (pSD.a / pSD.b, see psd_corner): a copy of `cell` named `name` with its pSD removed,
    all of it or only above y = above_um: the row edges as the spine drew them (hvfill_1 without
    pSD, hvtap without pSD in its upper half)."""
    lay, top = _load(gds)
    assert top.name == cell
    li = _li(lay, "pSD")
    reg = db.Region(top.shapes(li))
    if above_um is None:
        reg.clear()
    else:
        b = top.bbox()
        reg -= db.Region(db.Box(b.left - 1000, int(round(above_um * 1000)), b.right + 1000,
                                b.top + 1000))
    if reg.area() == db.Region(top.shapes(li)).area():
        raise ValueError(f"{cell}: no pSD to remove")
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    top.name = name
    lay.write(str(out))
    return out


def spine_edges(gds_dir, out_dir):
    """DRC (pSD.a / pSD.b in the abutment corner layout): the library with the row edges the
    spine drew: the fill without pSD, the tap without pSD in its upper half (none from the N/P
    boundary up), every other cell as built.  Returns out_dir."""
    gds_dir, out_dir = Path(gds_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tap = tech.row()["tap"]["cell"]
    for c in tech.cells():
        src, dst = gds_dir / f"{c}.gds", out_dir / f"{c}.gds"
        if tech.cell(c)["kind"] == "fill":
            psd_cleared(src, dst, c, c)
        elif c == tap:
            psd_cleared(src, dst, c, c, above_um=tech.row()["zones"]["nwell_y"])
        else:
            shutil.copy(src, dst)
    return out_dir


PSD_LOGIC = "hvinv_1"     # pSD over its whole upper zone, to its sides and top edge


def psd_corner(gds_dir, out_dir):
    """DRC (pSD.a and pSD.b): the user's failing corner.  Two rows share their VDD rail; PSD_LOGIC
    meets PSD_LOGIC diagonally across it, and the other diagonal holds a cell with no pSD at that
    corner, so the two implants touch at one point:

        top (flipped):    tap | other x n | logic     | tap
        bottom:           tap | logic     | other x n | tap

    Variants 'fill' (the fill with its pSD removed) and 'tap' (the tap with no pSD in its upper
    half: none from the N/P boundary up, only its substrate tie's pSD), each beside its control
    (the same rows with the cells as built, which must be clean).
    Returns (gds, top, {case: (x, y) of the corner in um, for 'fill', 'tap', 'fill_control',
    'tap_control'})."""
    gds_dir, out_dir = Path(gds_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tap = tech.row()["tap"]["cell"]
    fill = [c for c in tech.cells() if tech.cell(c)["kind"] == "fill"][0]
    H = tech.site()["height"]
    psd_cleared(gds_dir / f"{fill}.gds", out_dir / f"{fill}_nopsd.gds", fill, f"{fill}_nopsd")
    psd_cleared(gds_dir / f"{tap}.gds", out_dir / f"{tap}_nopsd.gds", tap, f"{tap}_nopsd",
                above_um=tech.row()["zones"]["nwell_y"])
    for c in (PSD_LOGIC, tap, fill):
        shutil.copy(gds_dir / f"{c}.gds", out_dir / f"{c}.gds")
    others = {"fill": f"{fill}_nopsd", "tap": f"{tap}_nopsd",
              "fill_control": fill, "tap_control": tap}
    w = array.cell_widths([PSD_LOGIC, tap] + list(others.values()), out_dir)
    blocks, corners, y = [], {}, 0.0
    for case, other in others.items():
        n, rest = divmod(w[PSD_LOGIC], w[other])
        if rest:
            raise ValueError(f"{PSD_LOGIC} is not a whole number of {other} wide")
        t, lg, o = (tap, False), (PSD_LOGIC, False), (other, False)
        blocks.append((False, [[t, lg] + [o] * n + [t], [t] + [o] * n + [lg, t]]))
        corners[case] = (round((w[tap] + w[PSD_LOGIC]) * array.DBU, 4), round(y + H, 4))
        y += 3 * H       # two rows and the gap of array.stack
    top = "psd_corner"
    gds = array.write(array.stack(blocks, w, gap_rows=1), out_dir, out_dir / f"{top}.gds", top)
    return gds, top, corners


GRID = 5     # nm: the kit's manufacturing grid, one step of a drawn W or L


def one_gate_grown(gds, out, mos, dim, step=GRID):
    """LVS (W and L compared exactly): the cell's one `mos` ('n': Activ outside NWell, 'p':
    inside) gate made `step` nm wider (dim='W': its Activ grown by `step` at the edge towards the
    cell's rail, which the gate's poly runs past) or longer (dim='L': its GatPoly grown by `step`
    across the Activ on the gate's right side); a negative step takes that strip away instead
    (narrower, shorter).  Nothing else changes; the gate's new size is checked here.  Returns
    ((W, L) before, (W, L) after) in nm."""
    lay, top = _load(gds)
    act_li, poly_li = _li(lay, "Activ"), _li(lay, "GatPoly")
    nwell = db.Region(top.shapes(_li(lay, "NWell")))

    def gate():
        act = db.Region(top.shapes(act_li)).merged()
        acts = act.not_interacting(nwell) if mos == "n" else act.inside(nwell)
        gates = (acts & db.Region(top.shapes(poly_li))).merged()
        if gates.count() != 1 or acts.count() != 1:
            raise ValueError(f"{top.name}: {gates.count()} {mos}MOS gates on {acts.count()} "
                             f"Activ, not one")
        return next(gates.each()).bbox(), next(acts.each()).bbox()

    g, a = gate()
    if not (g.bottom == a.bottom and g.top == a.top and a.left < g.left and g.right < a.right):
        raise ValueError(f"{top.name}: the {mos}MOS gate {g} does not cross Activ {a} vertically")
    before = (g.height(), g.width())       # W along the poly (y), L across it (x)
    s = abs(step)
    if dim == "W":
        # at the edge towards the rail: the nMOS's lower edge, the pMOS's upper edge
        if mos == "n":
            y0, y1 = (a.bottom - s, a.bottom) if step > 0 else (a.bottom, a.bottom + s)
        else:
            y0, y1 = (a.top, a.top + s) if step > 0 else (a.top - s, a.top)
        strip = db.Region(db.Box(a.left, y0, a.right, y1))
        if step > 0 and (strip & db.Region(top.shapes(poly_li))).merged().bbox().height() != s:
            raise ValueError(f"{top.name}: the {mos}MOS poly does not run {s} nm past its Activ")
        li = act_li
    elif dim == "L":
        x0, x1 = (g.right, g.right + s) if step > 0 else (g.right - s, g.right)
        strip = db.Region(db.Box(x0, g.bottom, x1, g.top))
        if step > 0 and not (strip.sized(1) & db.Region(top.shapes(_li(lay, "Cont")))).is_empty():
            raise ValueError(f"{top.name}: no room for {s} nm more poly beside the gate")
        li = poly_li
    else:
        raise ValueError(f"dim must be 'W' or 'L', not {dim!r}")
    if step == 0:
        raise ValueError("step must not be 0")
    old = db.Region(top.shapes(li))
    new = (old | strip) if step > 0 else (old - strip)
    changed = (new ^ old).area()
    top.shapes(li).clear()
    top.shapes(li).insert(new.merged())
    g2, _ = gate()
    after = (g2.height(), g2.width())
    want = (before[0] + step, before[1]) if dim == "W" else (before[0], before[1] + step)
    if after != want or changed != strip.area():
        raise ValueError(f"{top.name}: gate {before} became {after}, not {want}")
    lay.write(str(out))
    return before, after


def cdl_device_param(text, cell, device, param, value):
    """LVS: in `cell`'s subcircuit of a CDL text, the device `device`'s `param` (w or l) set to
    `value` (e.g. '745.00n'); every other line as it was."""
    lines, inside, hit = text.splitlines(keepends=True), False, 0
    for i, ln in enumerate(lines):
        t = ln.split()
        if t[:2] and t[0].upper() == ".SUBCKT":
            inside = t[1:2] == [cell]
        elif t[:1] and t[0].upper() == ".ENDS":
            inside = False
        elif inside and t[:1] == [device]:
            new, n = re.subn(rf"(?<=\s){param}=\S+", f"{param}={value}", ln)
            if n != 1:
                raise ValueError(f"{cell} {device}: no single {param}= in {ln.strip()!r}")
            lines[i], hit = new, hit + 1
    if hit != 1:
        raise ValueError(f"{cell}: {hit} devices named {device}, not one")
    return "".join(lines)


def cdl_ports_swapped(text, cell, a, b):
    """LVS: two ports exchanged on `cell`'s .SUBCKT line of a CDL text (the devices keep their
    nets): an instance that connects by position then puts each net on the other port."""
    pat = re.compile(rf"^(\.SUBCKT\s+{re.escape(cell)}\s)(.*)$", re.M | re.I)
    m = pat.search(text)
    if not m:
        raise ValueError(f"no .SUBCKT {cell}")
    pins = m.group(2).split()
    if a not in pins or b not in pins:
        raise ValueError(f".SUBCKT {cell}: no ports {a} and {b} in {pins}")
    i, j = pins.index(a), pins.index(b)
    pins[i], pins[j] = pins[j], pins[i]
    return text[:m.start()] + m.group(1) + " ".join(pins) + text[m.end():]


def lvs_device_differences(run_dir):
    """What the kit LVS said of each device it did not match cleanly: its cross-reference (the
    run's .lvsdb) read back, as [(schematic circuit, schematic device, status, (W, L) in the
    layout, (W, L) in the schematic)], W and L in nm (None where a side has no device).  The log
    itself only says "Netlists don't match"; a device whose nets match but whose W or L differs
    is 'MatchWithWarning'."""
    files = sorted(Path(run_dir).glob("*.lvsdb"))
    if len(files) != 1:
        raise ValueError(f"{run_dir}: {len(files)} .lvsdb files, not one")
    l2s = db.LayoutVsSchematic()
    l2s.read(str(files[0]))
    xref = l2s.xref()

    def wl(d):
        return None if d is None else (round(d.parameter("W") * 1000, 3),
                                       round(d.parameter("L") * 1000, 3))

    out = []
    for cp in xref.each_circuit_pair():
        name = (cp.second() or cp.first()).name
        for dp in xref.each_device_pair(cp):
            if dp.status() != db.NetlistCrossReference.Match:
                s = dp.second()
                out.append((name, s.name if s else None, str(dp.status()), wl(dp.first()), wl(s)))
    return out


def stray_metal1_gap(gds, out, top, at_um, gap_um):
    """Deliberate test fault (the merged DRC run, lurdet.drcmerge): two Metal1 squares of 0.5 um
    `gap_um` apart (M1.b when below it), drawn in the top cell of a copy of a merged layout at
    (x, y) = at_um, where no region is: a marker outside every region, which the merged run's
    verdicts must refuse."""
    lay, _ = _load(gds)
    t = lay.cell(top)
    li = _li(lay, "Metal1")
    x, y = (int(round(v * 1000)) for v in at_um)
    g = int(round(gap_um * 1000))
    t.shapes(li).insert(db.Box(x, y, x + 500, y + 500))
    t.shapes(li).insert(db.Box(x + 500 + g, y, x + 1000 + g, y + 500))
    lay.write(str(out))
    return out


def region_moved(gds, out, top, name, dx_um):
    """Deliberate test fault (lurdet.drcmerge.check): in a copy of a merged layout, the region
    of case `name` moved dx_um along x (towards its left neighbour when negative)."""
    lay, _ = _load(gds)
    t = lay.cell(top)
    for inst in t.each_inst():
        if inst.cell.name == "region__" + name:
            tr = inst.trans
            inst.trans = db.Trans(tr.rot, tr.is_mirror(), tr.disp.x + int(round(dx_um * 1000)),
                                  tr.disp.y)
            break
    else:
        raise ValueError(f"{gds}: no region {name}")
    lay.write(str(out))
    return out


def chip_layer_drawn(gds, out, cell, layer):
    """Deliberate test fault (lurdet.drcmerge.build): a copy of a layout with one box on
    `layer` ((layer, datatype), e.g. MIM 36/0, a layer of a rule per chip) in cell `cell`."""
    lay, _ = _load(gds)
    c = lay.cell(cell)
    c.shapes(lay.layer(*layer)).insert(db.Box(0, 0, 1000, 1000))
    lay.write(str(out))
    return out
