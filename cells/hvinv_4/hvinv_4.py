"""hvinv_4 layout recipe: Y = !A, drive 4.  9 sites (4.32 um).

Four fingers per type: two two-finger Magic devices (nf=2) of hvinv_1's finger, each with its
outer gate and source column where hvinv_1 has them from its left edge (hvinv_1's device is
centred in its 3 sites); the right device is the left one mirrored (a two-finger device is
symmetric):

    pMOS:  VDD | A | Y | A | VDD   VDD | A | Y | A | VDD     two Activs, Act.b apart
    nMOS:  VSS | A | Y | A | VSS===VSS | A | Y | A | VSS     one Activ: under Act.b, bridged
           <------ MN01 ------->   <------ MN23 ------->

Both sides of the cell thus draw, within reach of either rail, what hvinv_1's left side draws
(the source column to the rail, the first gate): they join hvinv_1's left-corner group and the
abutment gate's corner layout gains no group.  9 sites is also the least for four fingers: one
four-finger nMOS device is 3.62 um of Activ, which leaves 0.22 um of 8 sites (3.84 um), less
than activ_to_side on both sides.  (One four-finger device per type in 9 sites would sit
0.35 um (n) and 0.45 um (p) from the edges: a new corner group.)

The two nMOS devices end 0.09 um apart, under Act.b: the gap is filled with Activ (the middle
source region is one diffusion) and their middle source columns with Metal1 (under M1.b apart),
down to VSS.  The pMOS devices keep their own Activs, Act.b or more apart.

In the gap, from the bottom: one poly bar through all eight gate strips at the lowest height the
gate contact allows (Cnt.e over the nMOS Activ, its Metal1 M1.b over the middle VSS column),
the contact at the cell's centre under the input stripe A (on the Metal2 track there); above it
the output bar Y, M1.b under the pMOS columns, joining the two drain stripes (left device's
drains, right device's drains).  Every space is from tech/rules.yaml; the asserts check what
the geometry must hold."""
import klayout.db as db

from lurdet import tech
from lurdet.layout.builder import DBU
from lurdet.layout.layers import LAYERS
from lurdet.layout.magicdev import Device

SITES = 9
FRAME = 3                  # sites of hvinv_1: each device sits where hvinv_1 puts its own
DEVICES = [
    Device("MN", "nmos", w=0.74, l=0.45, nf=2),   # placed twice: MN0 MN1 (left), MN2 MN3 (right)
    Device("MP", "pmos", w=1.50, l=0.40, nf=2),   # placed twice: MP0 MP1 (left), MP2 MP3 (right)
]
EPS = 1e-9


def _gate0(d):
    """Centre of the first gate of Magic device d, from its Activ's left edge (um)."""
    top = d.top_cell()
    a = top.bbox_per_layer(d.find_layer(*LAYERS["Activ"]))
    g = db.Region(top.begin_shapes_rec(d.find_layer(*LAYERS["GatPoly"]))).merged()
    first = min((p.bbox() for p in g.each()), key=lambda bx: bx.left)
    return ((first.left + first.right) / 2 - a.left) * DBU


def pair(b, d, name, y):
    """Place the two-finger device d twice at Activ height y, its outer gate where hvinv_1 has
    its gate (centred in a FRAME-site frame at that side edge).  Returns the two Placed, left
    first."""
    w, _ = b.activ_size(d)
    margin = FRAME * tech.site()["width"] / 2 - _gate0(d)
    left = b.place(f"{name}01", d, margin, y)
    right = b.place(f"{name}23", d, b.W - margin - w, y)
    for q in (left, right):
        assert len(q.gates) == 2 and len(q.sd) == 3
        for g in q.gates:
            assert g[0] >= b.row["zones"]["gate_to_side"] - EPS
            assert b.W - g[2] >= b.row["zones"]["gate_to_side"] - EPS
    # the right device is the left one mirrored about the cell's centre
    assert abs(right.sd[-1][0] - (b.W - left.sd[0][2])) < EPS
    assert abs(right.gates[-1][0] - (b.W - left.gates[0][2])) < EPS
    return left, right


def draw(b, dev):
    r = tech.rules()
    z = b.row["zones"]
    cont, cd, m1b, m1e = r["Cnt.a"], r["Cnt.d"], r["M1.b"], r["M1.c1"]
    m1w = cont + 2 * m1e                              # a contact and the Metal1 over it
    _, hp = b.activ_size(dev["MP"])
    n0, n1 = pair(b, dev["MN"], "MN", z["nmos_activ"][0])
    p0, p1 = pair(b, dev["MP"], "MP", z["pmos_activ"][1] - hp)
    assert n0.activ[3] <= z["nmos_activ"][1] + EPS and p0.activ[1] >= z["pmos_activ"][0] - EPS
    # the middle: nMOS Activs and source columns too close to stand apart, so joined; the pMOS
    # ones far enough apart to stay so
    gap_n = n1.activ[0] - n0.activ[2]
    assert 0 < gap_n < r["Act.b"]
    b.rect("Activ", n0.activ[2], n0.activ[1], n1.activ[0], n0.activ[3])
    ms_l, ms_r = n0.sd[-1], n1.sd[0]                  # the middle VSS columns
    assert 0 < ms_r[0] - ms_l[2] < m1b
    assert p1.activ[0] - p0.activ[2] >= r["Act.b"] - EPS
    assert p1.sd[0][0] - p0.sd[-1][2] >= m1b - EPS
    # sources to the rails: nMOS outer columns and the joined middle pair to VSS, pMOS outer and
    # middle columns to VDD
    for c in (n0.sd[0], n1.sd[-1]):
        b.rect("Metal1", c[0], 0, c[2], c[3])
    b.rect("Metal1", ms_l[0], 0, ms_r[2], ms_l[3])
    for c in (p0.sd[0], p0.sd[-1], p1.sd[0], p1.sd[-1]):
        b.rect("Metal1", c[0], c[1], c[2], b.H)
    # gates: one poly strip per finger through the N/P gap, as wide as the wider gate
    strips = []
    for ng, pg in zip(n0.gates + n1.gates, p0.gates + p1.gates):
        s = (min(ng[0], pg[0]), ng[3], max(ng[2], pg[2]), pg[1])
        b.rect("GatPoly", *s)
        strips.append(s)
    # gate contact at the centre, as low as Cnt.e (over the nMOS Activ) and M1.b (its Metal1
    # over the middle VSS column) let it; a poly bar at its pad's height through all strips
    xc = b.W / 2
    yc0 = max(n0.activ[3] + r["Cnt.e"], ms_l[3] + m1b + m1e)
    yc1 = yc0 + cont
    assert yc0 - cd >= n0.activ[3] + r["Gat.d"] - EPS
    b.rect("Cont", xc - cont / 2, yc0, xc + cont / 2, yc1)
    b.rect("GatPoly", strips[0][0], yc0 - cd, strips[-1][2], yc1 + cd)
    assert yc1 + cd <= p0.activ[1] - r["Gat.d"] + EPS                 # the bar off the pMOS
    # Y: a stripe from each device's drain (its middle column) in the nMOS to the one in the
    # pMOS, joined by a bar M1.b under the pMOS columns; the pin is the bar
    ys = []
    for n, p in ((n0, p0), (n1, p1)):
        nd, pd = n.sd[1], p.sd[1]
        x1 = min(nd[0], pd[0]) if n is n0 else max(nd[2], pd[2]) - m1w
        b.rect("Metal1", x1, nd[1], x1 + m1w, pd[3])
        ys.append((x1, x1 + m1w))
    bar_y1 = p0.sd[0][1] - m1b
    bar_y0 = bar_y1 - m1w
    b.pin("Y", ys[0][0], bar_y0, ys[1][1], bar_y1, direction="OUTPUT")
    # A: from the contact's Metal1 up to M1.b under the Y bar, on the cell's centre line
    a = (xc - m1w / 2, yc0 - m1e, xc + m1w / 2, bar_y0 - m1b)
    assert a[3] - a[1] >= m1w - EPS
    assert a[1] - ms_l[3] >= m1b - EPS                                # over the middle VSS column
    assert a[0] - ys[0][1] >= m1b - EPS and ys[1][0] - a[2] >= m1b - EPS    # beside Y's stripes
    assert a[0] - n0.sd[1][2] >= m1b - EPS and n1.sd[1][0] - a[2] >= m1b - EPS
    b.pin("A", *a)
    b.finish()
