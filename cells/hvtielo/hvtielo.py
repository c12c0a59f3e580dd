"""hvtielo layout recipe: L_LO = 0.  3 sites (1.44 um), the fewest a one-finger hv device allows
(gate_to_side on both sides of a 0.45 um gate, activ_to_side past 1.13 um of nMOS Activ).

hvinv_1's frame, wired as hvtiehi's mirror image about the N/P gap:

    +-------------------------+
    | VDD  [m]       m        |     MP0: source VDD (left column, to the rail), gate = drain = m
    |           m ==== m      |     the diode's gate contact on the strip, joined to its drain
    |      L_LO L_LO L_LO     |
    | VSS  [m]  L_LO          |     MN0: source VSS (left column, to the rail), gate m,
    +-------------------------+          drain L_LO (right column, up to the pin pad)

The diode's gate contact sits on the gate strip as high as Cnt.e lets it and as far right as
Cnt.d lets it inside the pMOS gate's poly (narrower than the strip), its Metal1 joined to the
pMOS drain column, which comes down to it; the L_LO pin pad fills the gap under it, M1.b clear
of m and of the VSS column, and the nMOS drain's stripe (hvinv_1's output stripe) rises into
it.  L_LO is a drain: no rail net is ever the pin.  The output nMOS is 1.08 um wide: the widest
the n zone (1.36 um) takes whose contacts near the rail lie where hvinv_1's 0.74 um device has
them (Magic centres the contacts in a column, so only 0.74 and 1.08 keep the corners).

Corners (within 0.86 um of a side edge, near each rail): the left side draws hvinv_1's left
side (source columns to the rails), the right side hvinv_1's right side (drain columns, the nMOS
one under the output stripe's place): both in existing corner groups.  Every space is a rule of
tech/rules.yaml; the asserts check what the geometry must hold."""
from lurdet import tech
from lurdet.layout.magicdev import Device

SITES = 3
DEVICES = [
    Device("MN0", "nmos", w=1.08, l=0.45),   # output: gate m, source VSS, drain L_LO
    Device("MP0", "pmos", w=1.50, l=0.40),   # diode: gate = drain = m, source VDD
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
    assert n.activ[3] <= z["nmos_activ"][1] + EPS
    for g in n.gates + p.gates:
        assert g[0] >= z["gate_to_side"] - EPS and b.W - g[2] >= z["gate_to_side"] - EPS
    ng, pg = n.gates[0], p.gates[0]
    ns, nd = n.sd                    # nMOS: VSS, L_LO
    ps, pd = p.sd                    # pMOS: VDD, m
    # one poly strip through the N/P gap, as wide as the wider gate (as hvinv_1)
    strip = (min(ng[0], pg[0]), ng[3], max(ng[2], pg[2]), pg[1])
    b.rect("GatPoly", *strip)
    # sources to the rails
    b.rect("Metal1", ns[0], 0, ns[2], ns[3])
    b.rect("Metal1", ps[0], ps[1], ps[2], b.H)
    # the diode's gate contact: Cnt.e under the p Activ, Cnt.d inside the right edge of the
    # strip and of the (narrower) pMOS gate poly, which its enclosure reaches into
    yc1 = p.activ[1] - r["Cnt.e"]
    yc0 = yc1 - cont
    xc1 = min(strip[2], pg[2]) - cd
    xc0 = xc1 - cont
    assert xc0 - cd >= max(strip[0], pg[0]) - EPS and yc0 - cd >= strip[1] - EPS
    assert yc1 + cd >= strip[3] - EPS                  # the enclosure is strip and gate poly
    b.rect("Cont", xc0, yc0, xc1, yc1)
    pad = (xc0 - m1e, yc0 - m1e, xc1 + m1e, yc1 + m1e)
    assert pad[0] - ps[2] >= m1b - EPS                 # beside the VDD column
    # m: the pMOS drain column down to the pad, the pad joined to it
    b.rect("Metal1", pd[0], pad[1], pd[2], pd[3])
    b.rect("Metal1", pad[0], pad[1], pd[2], pad[3])
    # L_LO: hvinv_1's output stripe from the nMOS drain up, the pin pad M1.b under m and above
    # the VSS column
    x1 = min(nd[0], pd[0])
    lo = (ns[0], ns[3] + m1b, x1 + m1w, pad[1] - m1b)
    assert lo[3] - lo[1] >= m1w - EPS
    b.rect("Metal1", x1, nd[1], x1 + m1w, lo[3])
    b.pin("L_LO", *lo, direction="OUTPUT")
    assert lo[3] <= ps[1] - m1b + EPS                  # under the VDD column too
    b.finish()
