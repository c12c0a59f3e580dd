"""hvnor2_1 layout recipe: Y = !(A | B).  6 sites (2.88 um).

Two frames of hvinv_1's geometry (3 sites each, one-finger hv devices from Magic centred in the
frame as hvinv_1 centres its own), the right frame mirrored:

             frame 0 (as hvinv_1)          frame 1 (hvinv_1 mirrored)
    pMOS:    VDD | B | p1         -Metal1-    p1 | A | Y            (top of the p zone)
    nMOS:    VSS | B | Y          -Metal1-    Y  | A | VSS          (bottom of the n zone)

    MP1 = frame 0's pMOS (gate B, VDD to p1), MP0 = frame 1's pMOS (gate A, p1 to Y): a series
    stack with A's pMOS next to the output and B's next to VDD (the stack order the schematic
    states); MN1 / MN0 the parallel nMOS.  p1 is a Metal1 bar between the two inner pMOS
    columns, along their lower end.

In the N/P gap, from the bottom: A's gate contact on frame 1's gate strip, as low as Cnt.e and
the nMOS columns allow, with its pin pad from M1.b right of Y's nMOS column to the edge margin;
then the Y bar (the Y pin) from Y's nMOS column in frame 0 over Y's nMOS column in frame 1 to
the outer pMOS column of frame 1, which comes down to it.  B's gate contact and pin stripe are
hvinv_1's own (mid-gap, under the source columns of frame 0).

    +------------------------------------+
    | VDD  [B]  p1 ===== p1  [A]  Y      |
    |  B                           |     |
    |  B   Y=====================Y=Y     |  <- Y bar
    |  B   Y          Y  A A A A A A     |  <- A pad
    | VSS  [B]  Y       Y  [A]  VSS      |
    +------------------------------------+

Corners (everything within 0.86 um of a side edge, near each rail): the left side and the
right side at VSS draw what hvinv_1's left side draws (source columns to the rails at the
edge); the right side at VDD draws what hvinv_1's right side draws at VDD (the output's pMOS
column, not tied to the rail, at the same place).  So both sides fall in existing corner
groups.  That fixes the devices: each frame's devices as hvinv_1's (Magic centres the contacts
in a column: W 1.50 is the largest pMOS <= 1.72 whose top contact lies where hvinv_1's does;
Wn 0.74 as hvinv_1's).  Every space below is a rule of tech/rules.yaml; the asserts check what
the geometry must hold."""
from lurdet import tech
from lurdet.layout.magicdev import Device

FRAME = 3                     # sites per frame, as hvinv_1
SITES = 2 * FRAME
DEVICES = [
    Device("MN1", "nmos", w=0.74, l=0.45),   # frame 0, gate B (parallel)
    Device("MP1", "pmos", w=1.50, l=0.40),   # frame 0, gate B, VDD to p1
    Device("MN0", "nmos", w=0.74, l=0.45),   # frame 1, gate A (parallel)
    Device("MP0", "pmos", w=1.50, l=0.40),   # frame 1, gate A, p1 to Y (next to the output)
]
EPS = 1e-9


def draw(b, dev):
    r = tech.rules()
    z = b.row["zones"]
    m1b, cont, cd, m1e = r["M1.b"], r["Cnt.a"], r["Cnt.d"], r["M1.c1"]
    m1w = cont + 2 * m1e                               # Metal1 over a contact
    edge = m1b / 2                                     # pins kept this far off the side edges
    fw = FRAME * tech.site()["width"]
    assert abs(b.W - 2 * fw) < EPS

    def frame(k, nname, pname):
        wn, _ = b.activ_size(dev[nname])
        wp, hp = b.activ_size(dev[pname])
        n = b.place(nname, dev[nname], k * fw + (fw - wn) / 2, z["nmos_activ"][0])
        p = b.place(pname, dev[pname], k * fw + (fw - wp) / 2, z["pmos_activ"][1] - hp)
        assert len(n.gates) == len(p.gates) == 1 and len(n.sd) == len(p.sd) == 2
        assert n.activ[3] <= z["nmos_activ"][1] + EPS and p.activ[1] >= z["pmos_activ"][0] - EPS
        for g in n.gates + p.gates:
            assert g[0] >= z["gate_to_side"] - EPS and b.W - g[2] >= z["gate_to_side"] - EPS
        ng, pg = n.gates[0], p.gates[0]
        # one poly strip through the N/P gap, as wide as the wider gate (as hvinv_1)
        strip = (min(ng[0], pg[0]), ng[3], max(ng[2], pg[2]), pg[1])
        b.rect("GatPoly", *strip)
        return n, p, strip

    n0, p0, s0 = frame(0, "MN1", "MP1")
    n1, p1, s1 = frame(1, "MN0", "MP0")
    assert n1.activ[0] - n0.activ[2] >= r["Act.b"] - EPS
    assert p1.activ[0] - p0.activ[2] >= r["Act.b"] - EPS
    n0_ss, n0_y = n0.sd              # frame 0 nMOS: VSS, Y
    n1_y, n1_ss = n1.sd              # frame 1 nMOS: Y, VSS
    p0_dd, p0_1 = p0.sd              # frame 0 pMOS: VDD, p1
    p1_1, p1_y = p1.sd               # frame 1 pMOS: p1, Y

    # sources to the rails: both nMOS outer columns to VSS, frame 0's outer pMOS column to VDD
    b.rect("Metal1", n0_ss[0], 0, n0_ss[2], n0_ss[3])
    b.rect("Metal1", n1_ss[0], 0, n1_ss[2], n1_ss[3])
    b.rect("Metal1", p0_dd[0], p0_dd[1], p0_dd[2], b.H)

    # p1: a bar along the lower end of the two inner pMOS columns (only over field between the
    # two p Activs: no gate lies between the columns)
    assert p0.gates[0][2] <= p0_1[0] + EPS and p1_1[2] <= p1.gates[0][0] + EPS
    b.rect("Metal1", p0_1[0], p0_1[1], p1_1[2], p0_1[1] + m1w)

    # B: hvinv_1's gate contact mid-gap under frame 0's source columns, its poly pad to the
    # strip, the pin stripe M1.b from the source columns above and below
    xc = (n0_ss[0] + n0_ss[2]) / 2
    yc = (n0.activ[3] + p0.activ[1]) / 2
    b.rect("Cont", xc - cont / 2, yc - cont / 2, xc + cont / 2, yc + cont / 2)
    b.rect("GatPoly", xc - cont / 2 - cd, yc - cont / 2 - cd, p0.gates[0][0], yc + cont / 2 + cd)
    assert yc - cont / 2 - cd >= n0.activ[3] + r["Gat.d"] - EPS
    assert yc + cont / 2 + cd <= p0.activ[1] - r["Gat.d"] + EPS
    b_pin = (xc - m1w / 2, n0_ss[3] + m1b, xc + m1w / 2, p0_dd[1] - m1b)
    b.pin("B", *b_pin)

    # A: the contact on frame 1's strip, the lowest row the gap allows (Cnt.e above the n Activ,
    # its Metal1 M1.b above the nMOS columns), as far right on the strip as Cnt.d lets it
    yc0 = max(n1.activ[3] + r["Cnt.e"], max(n1_y[3], n1_ss[3]) + m1b + m1e)
    yc1 = yc0 + cont
    xc1 = min(s1[2], n1.gates[0][2]) - cd           # inside the strip and the nMOS gate poly
    xc0 = xc1 - cont
    assert xc0 - cd >= max(s1[0], n1.gates[0][0]) - EPS
    assert yc1 + cd <= s1[3] + EPS                   # the strip encloses the contact (Cnt.d)
    b.rect("Cont", xc0, yc0, xc1, yc1)
    a_pad = (n1_y[2] + m1b, yc0 - m1e, b.W - edge, yc1 + m1e)
    assert a_pad[0] <= xc0 - m1e + EPS and a_pad[2] >= xc1 + m1e - EPS
    b.pin("A", *a_pad)

    # Y: the bar M1.b above A's pad, from frame 0's Y nMOS column to frame 1's Y pMOS column;
    # both nMOS Y columns rise to it, the pMOS Y column comes down to it
    bar = (n0_y[0], a_pad[3] + m1b, p1_y[2], a_pad[3] + m1b + m1w)
    assert bar[3] <= min(p0_1[1], p1_1[1], p1_y[1]) - m1b + EPS   # under the pMOS columns
    assert bar[0] - b_pin[2] >= m1b - EPS                           # right of B's stripe
    b.rect("Metal1", n0_y[0], n0_y[1], n0_y[2], bar[3])
    b.rect("Metal1", n1_y[0], n1_y[1], n1_y[2], bar[3])
    b.rect("Metal1", p1_y[0], bar[1], p1_y[2], p1_y[3])
    b.pin("Y", *bar, direction="OUTPUT")
    # the Y columns pass A's pad at M1.b: frame 1's nMOS column on its left, the pMOS column
    # only above it
    assert a_pad[0] - n1_y[2] >= m1b - EPS and bar[1] - a_pad[3] >= m1b - EPS
    # A's pad stays M1.b above both nMOS columns of frame 1 (asserted by yc0) and left of the
    # right edge margin; B's stripe clears frame 0's Y column
    assert n0_y[0] - b_pin[2] >= m1b - EPS
    b.finish()
