"""Damaged copies of built cells, written by the tests from the good GDS.  Each names the gate
that must catch it."""
import klayout.db as db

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
