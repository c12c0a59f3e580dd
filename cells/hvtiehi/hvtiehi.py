"""hvtiehi layout recipe: L_HI = 1.  3 sites (1.44 um), the fewest a one-finger hv device allows
(gate_to_side on both sides of a 0.45 um gate, activ_to_side past 1.13 um of nMOS Activ).

hvinv_1's devices at hvinv_1's places, wired otherwise:

    +-------------------------+
    | VDD  [n]  L_HI          |     MP0: source VDD (left column, to the rail), gate n,
    |      L_HI L_HI L_HI     |          drain L_HI (right column, down to the pin pad)
    |           n ==== n      |     the diode's gate contact on the strip, joined to its drain
    | VSS  [n]       n        |     MN0: source VSS (left column, to the rail), gate = drain = n
    +-------------------------+

The diode's gate contact sits on the gate strip as low as Cnt.e lets it and as far right as
Cnt.d lets it, its Metal1 joined to the drain stripe (hvinv_1's output stripe, from the nMOS
drain up); the L_HI pin pad fills the gap above it, M1.b clear of n and of the VDD column, and
the pMOS drain column comes down into it.  L_HI is a drain: no rail net is ever the pin.

Corners (within 0.86 um of a side edge, near each rail): the left side draws hvinv_1's left
side (source columns to the rails), the right side hvinv_1's right side (drain columns, the nMOS
one under the output stripe's place): both in existing corner groups.  Every space is a rule of
tech/rules.yaml; the asserts check what the geometry must hold."""
from lurdet import tech
from lurdet.layout.magicdev import Device

SITES = 3
DEVICES = [
    Device("MN0", "nmos", w=0.74, l=0.45),   # diode: gate = drain = n, source VSS
    Device("MP0", "pmos", w=1.50, l=0.40),   # output: gate n, source VDD, drain L_HI
]
EPS = 1e-9


def draw(b, dev):
    r = tech.rules()
    z = b.row["zones"]
    m1b, cont, cd, m1e = r["M1.b"], r["Cnt.a"], r["Cnt.d"], r["M1.c1"]
    m1w = cont + 2 * m1e                               # Metal1 over a contact
    wn, _ = b.activ_size(dev["MN0"])
    wp, hp = b.activ_size(dev["MP0"])
    n = b.place("MN0", dev["MN0"], (b.W - wn) / 2, z["nmos_activ"][0])
    p = b.place("MP0", dev["MP0"], (b.W - wp) / 2, z["pmos_activ"][1] - hp)
    assert len(n.gates) == len(p.gates) == 1 and len(n.sd) == len(p.sd) == 2
    for g in n.gates + p.gates:
        assert g[0] >= z["gate_to_side"] - EPS and b.W - g[2] >= z["gate_to_side"] - EPS
    ng, pg = n.gates[0], p.gates[0]
    ns, nd = n.sd                    # nMOS: VSS, n
    ps, pd = p.sd                    # pMOS: VDD, L_HI
    # one poly strip through the N/P gap, as wide as the wider gate (as hvinv_1)
    strip = (min(ng[0], pg[0]), ng[3], max(ng[2], pg[2]), pg[1])
    b.rect("GatPoly", *strip)
    # sources to the rails
    b.rect("Metal1", ns[0], 0, ns[2], ns[3])
    b.rect("Metal1", ps[0], ps[1], ps[2], b.H)
    # the diode's gate contact: Cnt.e above the n Activ, Cnt.d inside the right edge of the
    # strip and of the nMOS gate poly, which its enclosure reaches into
    yc0 = n.activ[3] + r["Cnt.e"]
    yc1 = yc0 + cont
    xc1 = min(strip[2], ng[2]) - cd
    xc0 = xc1 - cont
    assert xc0 - cd >= max(strip[0], ng[0]) - EPS and yc1 + cd <= strip[3] + EPS
    b.rect("Cont", xc0, yc0, xc1, yc1)
    pad = (xc0 - m1e, yc0 - m1e, xc1 + m1e, yc1 + m1e)
    assert pad[0] - ns[2] >= m1b - EPS                 # beside the VSS column
    # n: hvinv_1's output stripe from the nMOS drain up to the pad, the pad joined to it
    x1 = min(nd[0], pd[0])
    b.rect("Metal1", x1, nd[1], x1 + m1w, pad[3])
    b.rect("Metal1", pad[0], pad[1], x1 + m1w, pad[3])
    # L_HI: the pad M1.b above n and under the VDD column, the pMOS drain column down into it
    hi = (ns[0], pad[3] + m1b, pd[2], ps[1] - m1b)
    assert hi[3] - hi[1] >= m1w - EPS
    b.rect("Metal1", pd[0], hi[1], pd[2], pd[3])
    b.pin("L_HI", *hi, direction="OUTPUT")
    assert hi[1] - ns[3] >= m1b - EPS                  # above the VSS column too
    b.finish()
