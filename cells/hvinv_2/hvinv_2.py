"""hvinv_2 layout recipe: Y = !A, drive 2.  5 sites (2.40 um).

Two fingers per type, each of them hvinv_1's single-finger Magic device; the right one is the
left one mirrored, and the two overlap on their drains (one diffusion, the drain shared):

    pMOS:  VDD | A | Y | A | VDD        (top of the p zone)      MP0 | MP1
    nMOS:  VSS | A | Y | A | VSS        (bottom of the n zone)   MN0 | MN1
           <- MN0 -->
                   <-- MN1 ->

Each device sits as far from its side edge as hvinv_1's sits from its left edge (centred in a
3-site frame at that edge), so both sides of the cell draw, within reach of either rail, what
hvinv_1's left side draws (the source column to the rail, the first gate): they join hvinv_1's
left-corner group and the abutment gate's corner layout gains no group.  One two-finger Magic
device (nf=2) per type cannot do that in a whole number of sites: with hvinv_1's margins on both
sides its gate pitch asks for a cell 2.27 um wide (nMOS) and 2.22 um (pMOS), where the two must
be one width and a multiple of the 0.48 um site.  (Centred in 5 sites, nf=2 devices sit 0.22 um
(n) and 0.27 um (p) from the edges: the nMOS corners would be a new group.)

The two drain columns overlap, their contacts closer than Cnt.b: the right device is placed
without its contacts, its source contacts are drawn as the mirror image of the left device's,
and the left device's drain contacts serve the shared drain.  In the gap, as in hvinv_1: the
gate contact mid-gap under the left source columns with the input stripe A over it, a poly bar
from its pad to both gate strips, and the output stripe Y down the middle from drain to drain
(on the Metal2 track at the cell's centre).  Every space is from tech/rules.yaml; the asserts
check what the geometry must hold."""
from lurdet import tech
from lurdet.layout.builder import um
from lurdet.layout.magicdev import Device

SITES = 5
FRAME = 3                  # sites of hvinv_1: each device sits where hvinv_1 puts its own
DEVICES = [
    Device("MN", "nmos", w=0.74, l=0.45),   # placed twice: MN0 (left), MN1 (right)
    Device("MP", "pmos", w=1.50, l=0.40),   # placed twice: MP0 (left), MP1 (right)
]
EPS = 1e-9


def _conts(b, col):
    """Cont boxes (um) drawn so far inside the box `col`."""
    out = []
    for s in b.top.shapes(b.L("Cont")).each():
        c = um(s.bbox())
        if (c[0] >= col[0] - EPS and c[2] <= col[2] + EPS and c[1] >= col[1] - EPS
                and c[3] <= col[3] + EPS):
            out.append(c)
    return sorted(out)


def pair(b, d, name, y):
    """Place device d twice at Activ height y: finger 0 centred in a FRAME-site frame at the
    left edge (all its layers), finger 1 centred in one at the right edge without its contacts
    (drawn here: its source contacts mirror finger 0's).  Returns the two Placed."""
    r = tech.rules()
    w, _ = b.activ_size(d)
    margin = (FRAME * tech.site()["width"] - w) / 2
    f0 = b.place(f"{name}0", d, margin, y)
    f1 = b.place(f"{name}1", d, b.W - margin - w, y, drop=("NWell", "pSD", "Cont"))
    assert len(f0.gates) == len(f1.gates) == 1 and len(f0.sd) == len(f1.sd) == 2
    src = _conts(b, f0.sd[0])
    assert src
    for c in src:
        b.rect("Cont", b.W - c[2], c[1], b.W - c[0], c[3])
    # finger 1 is finger 0 mirrored about the cell's centre (the device is symmetric)
    s1 = f1.sd[-1]
    assert abs(s1[0] - (b.W - f0.sd[0][2])) < EPS and abs(s1[2] - (b.W - f0.sd[0][0])) < EPS
    assert abs(f1.gates[0][0] - (b.W - f0.gates[0][2])) < EPS
    # one diffusion: the Activs overlap on the drain; its Metal1 columns overlap too
    assert f0.activ[2] >= f1.activ[0] + EPS
    assert f0.sd[-1][2] >= f1.sd[0][0] + EPS
    # the shared drain's contacts (finger 0's): Cnt.f from finger 1's gate, inside the Activ
    drain = _conts(b, (f0.gates[0][2], f0.activ[1], f1.gates[0][0], f0.activ[3]))
    assert drain and all(f1.gates[0][0] - c[2] >= r["Cnt.f"] - EPS for c in drain)
    for g in f0.gates + f1.gates:
        assert g[0] >= b.row["zones"]["gate_to_side"] - EPS
        assert b.W - g[2] >= b.row["zones"]["gate_to_side"] - EPS
    return f0, f1


def draw(b, dev):
    r = tech.rules()
    z = b.row["zones"]
    cont, cd, m1b = r["Cnt.a"], r["Cnt.d"], r["M1.b"]
    m1w = cont + 2 * r["M1.c1"]                       # a contact and the Metal1 over it
    _, hp = b.activ_size(dev["MP"])
    n0, n1 = pair(b, dev["MN"], "MN", z["nmos_activ"][0])
    p0, p1 = pair(b, dev["MP"], "MP", z["pmos_activ"][1] - hp)
    assert n0.activ[3] <= z["nmos_activ"][1] + EPS and p0.activ[1] >= z["pmos_activ"][0] - EPS
    # gates: one poly strip per finger through the N/P gap, as wide as the wider gate
    strips = []
    for n, p in ((n0, p0), (n1, p1)):
        ng, pg = n.gates[0], p.gates[0]
        s = (min(ng[0], pg[0]), ng[3], max(ng[2], pg[2]), pg[1])
        b.rect("GatPoly", *s)
        strips.append(s)
    # gate contact mid-gap under the left source columns (as hvinv_1); its poly pad runs on as
    # a bar through both strips
    ns, ps = n0.sd[0], p0.sd[0]
    xc = (ns[0] + ns[2]) / 2
    yc = (n0.activ[3] + p0.activ[1]) / 2
    pad = cont / 2 + cd
    assert yc - pad >= n0.activ[3] + r["Gat.d"] - EPS and yc + pad <= p0.activ[1] - r["Gat.d"] + EPS
    assert yc - cont / 2 >= n0.activ[3] + r["Cnt.e"] - EPS
    assert yc + cont / 2 <= p0.activ[1] - r["Cnt.e"] + EPS
    b.rect("Cont", xc - cont / 2, yc - cont / 2, xc + cont / 2, yc + cont / 2)
    b.rect("GatPoly", xc - pad, yc - pad, strips[1][2], yc + pad)
    # sources to the rails: the outer columns
    for c in (n0.sd[0], n1.sd[-1]):
        b.rect("Metal1", c[0], 0, c[2], c[3])
    for c in (p0.sd[0], p1.sd[-1]):
        b.rect("Metal1", c[0], c[1], c[2], b.H)
    # output stripe down the middle from the shared nMOS drain to the shared pMOS drain; the pin
    # is its part in the gap
    nd = (n0.sd[-1][0], n0.sd[-1][1], n1.sd[0][2], n0.sd[-1][3])     # merged drain columns
    pd = (p0.sd[-1][0], p0.sd[-1][1], p1.sd[0][2], p0.sd[-1][3])
    x1 = (b.W - m1w) / 2
    assert nd[0] <= x1 + EPS and x1 + m1w <= nd[2] + EPS
    assert pd[0] <= x1 + EPS and x1 + m1w <= pd[2] + EPS
    b.rect("Metal1", x1, nd[1], x1 + m1w, pd[3])
    b.pin("Y", x1, nd[3], x1 + m1w, pd[1], direction="OUTPUT")
    # input stripe over the gate contact, M1.b from the source columns above and below and from Y
    a = (xc - m1w / 2, ns[3] + m1b, xc + m1w / 2, ps[1] - m1b)
    assert a[1] <= yc - cont / 2 - r["M1.c1"] + EPS and a[3] >= yc + cont / 2 + r["M1.c1"] - EPS
    assert x1 - a[2] >= m1b - EPS and min(nd[0], pd[0]) - a[2] >= m1b - EPS
    b.pin("A", *a)
    b.finish()
