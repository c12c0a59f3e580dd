"""Layouts for the spacing gate (tests/test_spacing.py), written by the test into build/:

- `known(out, shift_b=0, gap_a2=3000)`: cell `spc` with labelled transistors at known
  junction-to-junction distances (database units, 1 nm):

      y 3085-3825, in NWell and pSD (P+):
        D3  [C | gate | Z]            x 0-1000
        D4  [A | gate | W]            x 1000+gap_a2 ... (A's second junction, joined over Metal2)
      y 0-740 (N+):
        D1  [A | gate | X]            x 0-1000
        D2  [B | gate | Y]            x 1630-shift_b ... 2630-shift_b, y 100-640

  Each device is an Activ of 1000 x 740 (D2: 1000 x 540) crossed by a 200 wide GatPoly: its source/drain pieces
  are x 0-400 and 600-1000 of it.  Storage nodes A, B, C; X, Y, Z, W are other nets.
      A-B  1230 - shift_b      N+/N+  (X lies 630 - shift_b from B: closer, not a storage node)
      A-C  min(2345 N+/P+, 600 + gap_a2 P+/P+)
      B-C  sqrt((1230 - shift_b)^2 + 2445^2)  N+/P+
  B is labelled on Metal1.text (8/25, a pin), the others on Metal1 (8/0).  A's two junctions
  are one net through Via1 and Metal2.
- `floating(out)`: `spc` with a labelled node E on a Metal1 that touches no contact (a storage
  node without a junction), and R labelled on the VSS net.
- `extend_junction(gds, out, cell, box_a, box_b, by_um)`: a damaged copy of a built cell: the
  Activ of the junction piece box_a grown by `by_um` towards the piece box_b (an edit that keeps
  the nets: the growth may touch no GatPoly and no other Activ; the kinds stay as they were).
"""
import sys
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(REPO))
from lurdet.layout.layers import LAYERS  # noqa: E402

CELL = "spc"
W_ACT, H_ACT, L_GATE, SD = 1000, 740, 200, 400
Y_P = 740 + 2345            # bottom of the P+ devices
B_Y, B_H = 100, 540         # D2 (B) is lower than D1 and within its y span: the closest points
                            # are a corner of B's piece and a side of A's


def _new():
    lay = db.Layout()
    lay.dbu = 0.001
    top = lay.create_cell(CELL)
    return lay, top


def _rect(lay, top, name, x1, y1, x2, y2):
    top.shapes(lay.layer(*LAYERS[name])).insert(db.Box(x1, y1, x2, y2))


def _text(lay, top, name, s, x, y):
    top.shapes(lay.layer(*LAYERS[name])).insert(db.Text(s, db.Trans(x, y)))


def _contact(lay, top, x1, y1, x2, y2, label=None, layer="Metal1"):
    """A contact centred on a source/drain piece with a Metal1 pad, and its label."""
    cx, cy = (x1 + x2) // 2, (y1 + y2) // 2
    _rect(lay, top, "Cont", cx - 80, cy - 80, cx + 80, cy + 80)
    _rect(lay, top, "Metal1", cx - 130, cy - 130, cx + 130, cy + 130)
    if label:
        _text(lay, top, layer if layer == "Metal1" else "Metal1.text", label, cx, cy)
    return cx, cy


def _device(lay, top, x, y, left=None, right=None, left_layer="Metal1", h=H_ACT):
    """An Activ of W_ACT x h at (x, y) with a gate across its middle; contacts and labels on
    the pieces named; returns the centres of the two pieces' contacts."""
    _rect(lay, top, "Activ", x, y, x + W_ACT, y + h)
    _rect(lay, top, "GatPoly", x + SD, y - 200, x + SD + L_GATE, y + h + 200)
    cl = _contact(lay, top, x, y, x + SD, y + h, left, left_layer) if left else None
    cr = _contact(lay, top, x + SD + L_GATE, y, x + W_ACT, y + h, right) if right else None
    return cl, cr


def known(out, shift_b=0, gap_a2=3000):
    lay, top = _new()
    a1, _ = _device(lay, top, 0, 0, "A", "X")
    _device(lay, top, 1630 - shift_b, B_Y, "B", "Y", left_layer="Metal1.text", h=B_H)
    _device(lay, top, 0, Y_P, "C", "Z")
    xa2 = W_ACT + gap_a2
    _device(lay, top, xa2, Y_P, None, "W")
    # A's second junction: D4's left piece, contacted without a label, joined to A over Metal2
    a2 = _contact(lay, top, xa2, Y_P, xa2 + SD, Y_P + H_ACT)
    for cx, cy in (a1, a2):
        _rect(lay, top, "Via1", cx - 95, cy - 95, cx + 95, cy + 95)
        _rect(lay, top, "Metal2", cx - 150, cy - 150, cx + 150, cy + 150)
    ym = Y_P - 400                     # Metal2 from A's N+ pad up to y ym, across, up to D4
    _rect(lay, top, "Metal2", a1[0] - 150, a1[1], a1[0] + 150, ym + 150)
    _rect(lay, top, "Metal2", a1[0] - 150, ym - 150, a2[0] + 150, ym + 150)
    _rect(lay, top, "Metal2", a2[0] - 150, ym - 150, a2[0] + 150, a2[1])
    # the P+ zone: NWell and pSD over both P+ devices
    x_end = xa2 + W_ACT + 500
    _rect(lay, top, "NWell", -500, Y_P - 500, x_end, Y_P + H_ACT + 500)
    _rect(lay, top, "pSD", -500, Y_P - 500, x_end, Y_P + H_ACT + 500)
    lay.write(str(out))
    return out


def floating(out):
    """A, B as in known(); E: a labelled Metal1 with no contact; R: labelled on VSS's Metal1."""
    lay, top = _new()
    _device(lay, top, 0, 0, "A", "VSS")
    _device(lay, top, 1630, 0, "B", "Y")
    _rect(lay, top, "Metal1", 0, 2000, 500, 2300)
    _text(lay, top, "Metal1", "E", 250, 2150)
    _rect(lay, top, "Metal1", 600, 400, 1000, 1500)            # joins X's pad: now VSS
    _text(lay, top, "Metal1", "R", 800, 1400)
    _text(lay, top, "Metal1", "U", 5000, 5000)                 # a text on no Metal1
    lay.write(str(out))
    return out


def extend_junction(gds, out, cell, box_a, box_b, by_um):
    """Grow the Activ under the junction piece box_a (um, [x1, y1, x2, y2], as
    lurdet.radiation.spacing.pairs reports it) by `by_um` towards box_b over the full side of the
    piece that faces box_b.  Raises ValueError when the pieces do not face each other along x or
    y, or the growth would touch GatPoly or another Activ (a new device or a merged net)."""
    lay = db.Layout()
    lay.read(str(gds))
    top = lay.top_cell()
    assert top.name == cell
    u = lambda v: int(round(v / lay.dbu))  # noqa: E731
    a = db.Box(*(u(v) for v in box_a))
    b = db.Box(*(u(v) for v in box_b))
    by = u(by_um)
    if a.top > b.bottom and b.top > a.bottom:            # side by side in x
        grow = (db.Box(a.right, a.bottom, a.right + by, a.top) if b.left >= a.right else
                db.Box(a.left - by, a.bottom, a.left, a.top))
    elif a.right > b.left and b.right > a.left:          # one above the other
        grow = (db.Box(a.left, a.top, a.right, a.top + by) if b.bottom >= a.top else
                db.Box(a.left, a.bottom - by, a.right, a.bottom))
    else:
        raise ValueError(f"pieces {box_a} and {box_b} do not face each other along x or y")
    li_act = lay.layer(*LAYERS["Activ"])
    act = db.Region(top.begin_shapes_rec(li_act))
    poly = db.Region(top.begin_shapes_rec(lay.layer(*LAYERS["GatPoly"])))
    g = db.Region(grow)
    if not g.interacting(poly).is_empty():
        raise ValueError(f"growing {box_a} by {by_um} um touches GatPoly")
    island = act.interacting(db.Region(a))
    if not (g & island).is_empty():
        raise ValueError(f"{box_a}: the piece's side facing {box_b} is not its Activ's edge")
    if not g.interacting(act - island).is_empty():
        raise ValueError(f"growing {box_a} by {by_um} um touches another Activ")
    top.shapes(li_act).insert(grow)
    lay.write(str(out))
    return out


if __name__ == "__main__":
    d = Path(sys.argv[1] if len(sys.argv) > 1 else REPO / "build" / "run" / "rad-s")
    d.mkdir(parents=True, exist_ok=True)
    print(known(d / "spc.gds"), floating(d / "spc_floating.gds"))
