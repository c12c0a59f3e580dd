"""hvdetffr_1 layout recipe: the production DETFF with reset (hand schematic hvdetffr_1.cdl).  32 sites.

Twenty-eight hv devices from Magic (one prototype per width, placed again and again), one gate
column per n/p pair; fourteen gate columns, one continuous diffusion for both latches (G1..G10),
the output mux (GM1, GM2) and the tail (I0 at GI, the output inverter at GQ).  Left to right:

    gate  G1   G2   G3       G4    G5    G6    G7    G8       G9   G10 | GM1   GM2 | GI    GQ
    n     NB1  NB2  FA2 LAB  FA1   TA    TB    FB1   FB2 LBB  NA2  NA1 | MA    MB  | MN0   MNQ
    p     PB1  PB2  FB2 LBB  FB1   TB    TA    FA1   FA2 LAB  PA2  PA1 | MB    MA  | MP0   MPQ
    net   LB   RB   (split)  CLK   CKB   CLK   CKB   (split)  RB   LA  | CLK   CKB | CLK   QB

Every clocked gate column is one poly strip (an n device and a p device with the same clock),
which puts latch A's n devices and latch B's p devices in the same columns (the diffusions
cross: LA is n c4 and p c6, LB p c4 and n c6); G3 and G8 are split (n and p gates of different
nets, contacted at two slots 0.78 um apart).  The internal series nodes (XA, XB, FNA, FPA,
FNB, FPB) are shared diffusion without contacts.  Every other S/D column has one contact at
the row's outer side (n at the bottom, p at the top) so that the whole height between them is
free for seven horizontal Metal1 slots L1..L7 (0.21 um lines at 0.39 um), each net on one
slot over its span, changing slot by a Metal1 jog or, where lines lie between, by a vertical
Metal2 hop.  Metal2 only vertical: the n/p joins of D (c5) and CKB (tail), drops from S/D
columns to their slots (LA and LB at c4, LAB at c9 / c10 / m0, LBB at m0 / m2, QB at m1) and
the LAB/LBB swap between G7 and G8.  Magic's own S/D contacts and Metal1 are replaced by ours.
Internal node names are Metal1 (8/0) texts for Magic's extraction; pins CLK, D, RESET_B, Q on
Metal1, each over a free Metal2 track.  Nothing but the row's layers within CORNER of a corner.

Widths (GAPS G5, the energy per bit): the energy bench draws CLK from its own source and VDD only
for the cell, so a gate on CKB (I0 charges it every cycle) or on LAB / LBB (once a cycle with D
toggling) costs energy, a gate on CLK hardly any.  The feedback inverters' CLK devices (G4: MNFA1,
MPFB1) keep 1.0 / 1.5 um and make each stack about as strong as its other device; the CKB and data
devices of FA / FB (G3, G7, G8) are as narrow as the critical charge of LA / LB allows (their
restoring stacks), the TGs (G5, G6) near the least contacted width, the mux's CKB devices (GM2)
narrower than its CLK ones (GM1), the NANDs 0.74 um (the reset pMOS 1.0: the clear), I0 and the
output inverter sized to their smaller loads.  The least width with an S/D contact here: the n
contact sits 0.10 um above the Activ's bottom and the p contact 0.16 um below its top (asserted
below)."""
from lurdet import tech
from lurdet.layout.magicdev import Device

SITES = 32
DEVICES = [Device(f"N{round(w * 100):03d}", "nmos", w=w, l=0.45)
           for w in (0.35, 0.40, 0.45, 0.50, 0.60, 0.74, 1.00)] + \
          [Device(f"P{round(w * 100):03d}", "pmos", w=w, l=0.40)
           for w in (0.45, 0.60, 0.65, 0.74, 0.90, 1.00, 1.20, 1.50)]
CORNER = 0.86     # nothing but the row's layers within this distance of a corner (x and y)
EPS = 1e-9
NC_OFF = 0.10     # n S/D contact bottom above the n Activ's bottom
PC_OFF = 0.16     # p S/D contact top below the p Activ's top

# gate columns: (name, n prototype, p prototype)
GATES = [("G1", "N074", "P074"), ("G2", "N074", "P100"), ("G3", "N040", "P060"),
         ("G4", "N100", "P150"), ("G5", "N035", "P045"), ("G6", "N035", "P045"),
         ("G7", "N045", "P065"), ("G8", "N045", "P090"), ("G9", "N074", "P100"),
         ("G10", "N074", "P074"), ("GM1", "N050", "P060"), ("GM2", "N040", "P045"),
         ("GI", "N050", "P100"), ("GQ", "N060", "P120")]
BREAKS = {"GM1", "GI"}      # a new diffusion starts at these gates
WIDE = {"G8": 1.21}         # gate pitch before this gate (room for the LAB/LBB swap)


def draw(b, dev):
    r = tech.rules()
    z = b.row["zones"]
    W, H = b.W, b.H
    cont, cd, ce, cf, cc = r["Cnt.a"], r["Cnt.d"], r["Cnt.e"], r["Cnt.f"], r["Cnt.c"]
    m1b, m1e, m1a = r["M1.b"], r["M1.c1"], r["M1.a"]
    v1, v1c, v1c1, m2c1, mna, mnb = r["V1.a"], r["V1.c"], r["V1.c1"], r["M2.c1"], r["Mn.a"], r["Mn.b"]
    gatc, gatd, actb = r["Gat.c"], r["Gat.d"], r["Act.b"]
    ln, lp = r["Gat.a3"], r["Gat.a4"]
    hc = cont / 2
    ny0, py1 = z["nmos_activ"][0], z["pmos_activ"][1]
    size = {k: b.activ_size(dev[k]) for k in dev}
    for k in dev:          # every device has an S/D contact column (nc0, pc1 below)
        need = (NC_OFF if k.startswith("N") else PC_OFF) + cont + r["Cnt.c"]
        assert size[k][1] >= need - EPS, (k, size[k], need)

    def gate_off(k):
        top = dev[k].top_cell()
        a = top.bbox_per_layer(dev[k].find_layer(1, 0))
        return min(s.bbox().left for s in top.shapes(dev[k].find_layer(5, 0)).each()) / 1000 \
            - a.left / 1000

    # ---- gate x: pitch from the rules --------------------------------------------------------
    sd = cf + cont + cf                      # gate edge to gate edge across a contacted column
    side = cf + hc                           # gate edge to its end column's contact centre
    act_end = side + hc + cc                 # gate edge to the Activ end
    xs, prev = [], None
    for name, nk, pk in GATES:
        if prev is None:
            x = CORNER + act_end + ln / 2
        else:
            pn, pp = prev[1], prev[2]
            if name in BREAKS:
                step = ln + 2 * act_end + actb
            elif name in WIDE:
                step = WIDE[name]
            elif size[pn][1] != size[nk][1] or size[pp][1] != size[pk][1]:
                step = ln + act_end + gatd       # width change: the wider Activ Gat.d off the gate
            else:
                step = ln + sd
            x = xs[-1] + step
        xs.append(tech.snap(x))
        prev = (name, nk, pk)
    g = dict(zip([n for n, _, _ in GATES], xs))
    gl = [g[n] for n, _, _ in GATES]

    # ---- devices -----------------------------------------------------------------------------
    P = {}
    for name, nk, pk in GATES:
        P["n" + name] = b.place("n" + name, dev[nk], g[name] - ln / 2 - gate_off(nk), ny0)
        P["p" + name] = b.place("p" + name, dev[pk], g[name] - lp / 2 - gate_off(pk),
                                py1 - size[pk][1])
    for k, p in P.items():
        assert p.activ[0] >= CORNER - EPS and p.activ[2] <= W - CORNER + EPS, (k, p.activ, W)
    # our own S/D contacts and Metal1 replace Magic's
    b.top.shapes(b.L("Cont")).clear()
    b.top.shapes(b.L("Metal1")).clear()
    # shared diffusions: Activ between the two gates, over the rows' common height
    names = [n for n, _, _ in GATES]
    for a, c in zip(names, names[1:]):
        if c in BREAKS:
            continue
        for row in "np":
            A, C = P[row + a].activ, P[row + c].activ
            y1, y2 = max(A[1], C[1]), min(A[3], C[3])
            b.rect("Activ", A[2] - 0.3, y1, C[0] + 0.3, y2)

    ntop = {k: P["n" + k].activ[3] for k in g}
    pbot = {k: P["p" + k].activ[1] for k in g}

    # ---- slots -------------------------------------------------------------------------------
    hl = v1 + 2 * v1c                          # line height: holds a Via1 (and a contact)
    nc0 = ny0 + NC_OFF                         # n S/D contact bottom
    pc1 = py1 - PC_OFF                         # p S/D contact top
    n_m1top = nc0 + cont + 0.025 + v1c         # top of an n-zone via pad
    L1 = tech.snap(n_m1top + m1b)
    L = {i + 1: round(L1 + i * (hl + m1b), 4) for i in range(7)}
    p_m1bot = pc1 - cont - 0.025 - v1c - 0.20  # bottom of a p-zone pad
    assert L[7] + hl + m1b <= p_m1bot + EPS, (L[7], p_m1bot)

    def contactable(k, s):
        y = L[s] + (hl - cont) / 2
        return y >= ntop[k] + ce - EPS and y + cont + ce <= pbot[k] + EPS

    # ---- primitives --------------------------------------------------------------------------
    def m1(x1, y1, x2, y2):
        b.rect("Metal1", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def line(s, xa, xb):
        m1(xa, L[s], xb, L[s] + hl)

    def jog(x, s1, s2):
        lo, hi = min(s1, s2), max(s1, s2)
        m1(x - m1a / 2, L[lo], x + m1a / 2, L[hi] + hl)

    def pcon(k, s, dx=0.0):
        """Poly contact on gate column k at slot s (dx: off the column's centre)."""
        assert contactable(k, s), (k, s)
        x = g[k] + dx
        y = L[s] + (hl - cont) / 2
        b.rect("Cont", x - hc, y, x + hc, y + cont)
        b.rect("GatPoly", x - hc - cd, y - cd, x + hc + cd, y + cont + cd)
        m1(x - hc - m1e, L[s], x + hc + m1e, L[s] + hl)
        return x

    def via_at(x, y0):
        b.rect("Via1", x - v1 / 2, y0, x + v1 / 2, y0 + v1)

    def vline(x, s):
        """Via1 on slot s at x, with its Metal1 pad (endcaps in x)."""
        via_at(x, L[s] + v1c)
        m1(x - v1 / 2 - v1c1, L[s], x + v1 / 2 + v1c1, L[s] + hl)
        return (L[s] + v1c, L[s] + v1c + v1)

    def m2(x, ya, yb):
        """Vertical Metal2 over two vias spanning ya..yb (via bottom / via top)."""
        b.rect("Metal2", x - mna / 2, ya - m2c1, x + mna / 2, yb + m2c1)
        M2.append(x)

    M2 = []
    nvy = (nc0 + cont / 2 - v1 / 2, nc0 + cont / 2 + v1 / 2)      # n-zone via y
    pvy = (pc1 - cont / 2 - v1 / 2, pc1 - cont / 2 + v1 / 2)      # p-zone via y

    def nsd(x):
        """n S/D contact at x (Metal1 pad with endcaps in x)."""
        b.rect("Cont", x - hc, nc0, x + hc, nc0 + cont)
        m1(x - hc - m1e, nc0 - 0.01, x + hc + m1e, nc0 + cont + 0.01)
        return x

    def psd(x):
        b.rect("Cont", x - hc, pc1 - cont, x + hc, pc1)
        m1(x - hc - m1e, pc1 - cont - 0.01, x + hc + m1e, pc1 + 0.01)
        return x

    def nvia(x, xl=None, xr=None):
        """n-zone Via1 at x with a pad reaching xl..xr (area M1.d)."""
        via_at(x, nvy[0])
        xl = min(x - v1 / 2 - v1c1, x if xl is None else xl)
        xr = max(x + v1 / 2 + v1c1, x if xr is None else xr)
        m1(xl, nvy[0] - v1c, xr, nvy[1] + v1c)

    def pvia(x, xl=None, xr=None):
        via_at(x, pvy[0])
        xl = min(x - v1 / 2 - v1c1, x if xl is None else xl)
        xr = max(x + v1 / 2 + v1c1, x if xr is None else xr)
        m1(xl, pvy[0] - 0.25, xr, pvy[1] + v1c)

    def strip(k):
        """n gate to p gate: the 0.45 um strip to the p gate's endcap, Magic's poly beyond."""
        b.rect("GatPoly", g[k] - ln / 2, ntop[k], g[k] + ln / 2, pbot[k] - gatc)

    def col_n_down(x):                 # n S/D column to VSS
        m1(x - hc - m1e, 0, x + hc + m1e, nc0 + cont + 0.01)

    def col_p_up(x):                   # p S/D column to VDD
        m1(x - hc - m1e, pc1 - cont - 0.01, x + hc + m1e, H)

    # ---- diffusion columns -------------------------------------------------------------------
    def mid(a, c):
        return (g[a] + g[c]) / 2

    cn0, cp0 = g["G1"] - ln / 2 - side, g["G1"] - lp / 2 - side
    c1, c2, c3 = mid("G1", "G2"), mid("G2", "G3"), mid("G3", "G4")
    c4, c5, c6 = mid("G4", "G5"), mid("G5", "G6"), mid("G6", "G7")
    c8, c9 = mid("G8", "G9"), mid("G9", "G10")
    c10n, c10p = g["G10"] + ln / 2 + side, g["G10"] + lp / 2 + side
    m0n, m0p = g["GM1"] - ln / 2 - side, g["GM1"] - lp / 2 - side
    cm1 = mid("GM1", "GM2")
    m2n, m2p = g["GM2"] + ln / 2 + side, g["GM2"] + lp / 2 + side
    t0n, t0p = g["GI"] - ln / 2 - side, g["GI"] - lp / 2 - side
    t1 = mid("GI", "GQ")
    t2n, t2p = g["GQ"] + ln / 2 + side, g["GQ"] + lp / 2 + side

    # ---- poly: strips, the two split columns -------------------------------------------------
    for k in ("G1", "G2", "G4", "G5", "G6", "G7", "G9", "G10", "GM1", "GM2", "GI", "GQ"):
        strip(k)

    def split(k, sn, sp):
        """n gate up to a contact on slot sn, p gate down to one on slot sp."""
        yn = L[sn] + (hl - cont) / 2 + cont + cd
        yp = L[sp] + (hl - cont) / 2 - cd
        assert yp - yn >= r["Gat.b"] - EPS
        b.rect("GatPoly", g[k] - ln / 2, ntop[k], g[k] + ln / 2, yn)
        b.rect("GatPoly", g[k] - lp / 2, yp, g[k] + lp / 2, pbot[k])
        pcon(k, sn)
        pcon(k, sp)

    split("G3", 3, 5)           # n FA2 (LAB) on L3, p FB2 (LBB) on L5
    split("G8", 3, 5)           # n FB2 (LBB) on L3, p FA2 (LAB) on L5

    # ---- rails -------------------------------------------------------------------------------
    for x in (c2, c8, t1):
        nsd(x)
        col_n_down(x)
    for x in (cp0, c2, c8, c10p, t1):
        psd(x)
        col_p_up(x)

    # ---- LBB: c0 n up to L5; c1 p down to L5; G3 p pad (L5); hop to L3 before G8; G8 n pad
    # (L3); m0 p and m2 n by Metal2 ----------------------------------------------------------
    nsd(cn0)
    m1(cn0 - hc - m1e, nc0 - 0.01, cn0 + hc + m1e, L[5] + hl)
    psd(c1)
    m1(c1 - hc - m1e, L[5], c1 + hc + m1e, pc1 + 0.01)
    x_a = g["G7"]                             # LAB L2 -> L1
    x_b = g["G7"] + 0.35                      # CKB L3 -> L2
    x_c = tech.snap(x_b + m1a / 2 + m1b + v1 / 2 + v1c1)       # LBB hop L5 -> L3
    x_d = tech.snap(x_c + v1 + 2 * v1c1 + m1b)                # LAB hop L1 -> L5
    assert x_d - x_c >= mna + mnb - EPS
    line(5, cn0 - hc - m1e, x_c + v1 / 2 + v1c1)
    lo, _ = vline(x_c, 3)
    _, hi = vline(x_c, 5)
    m2(x_c, lo, hi)
    x_m0 = tech.snap(m0p + 0.20)              # m0 p (LBB) down to L3
    x_m2 = m2n                                # m2 n (LBB) up to L3
    line(3, x_c - v1 / 2 - v1c1, x_m2 + v1 / 2 + v1c1)
    psd(m0p)
    pvia(x_m0, m0p - hc - m1e, x_m0 + v1 / 2 + v1c1)
    lo, _ = vline(x_m0, 3)
    m2(x_m0, lo, pvy[1])
    nsd(m2n)
    nvia(x_m2, x_m2 - 0.305, x_m2 + v1 / 2 + v1c1)
    _, hi = vline(x_m2, 3)
    m2(x_m2, nvy[0], hi)

    # ---- LB: G1 contact (L3), jog to L1 at c1, L1 to c6 (n up); c4 p by Metal2 ---------------
    xg1 = pcon("G1", 3, dx=0.03)
    line(3, xg1 - hc - m1e, c1 + m1a / 2)
    jog(c1, 3, 1)
    line(1, c1 - m1a / 2, c6 + hc + m1e)
    nsd(c6)
    m1(c6 - hc - m1e, nc0 - 0.01, c6 + hc + m1e, L[1] + hl)
    x_lb = c4
    psd(c4)
    pvia(x_lb, c4 - hc - m1e, c4 + hc + m1e)
    lo, _ = vline(x_lb, 1)
    m2(x_lb, lo, pvy[1])

    # ---- RB: G2 (L6) to G9 (L6) -------------------------------------------------------------
    xg2 = pcon("G2", 6, dx=0.03)
    xg9 = pcon("G9", 6, dx=-0.03)
    line(6, xg2 - hc - m1e, xg9 + hc + m1e)

    # ---- LA: c4 n by Metal2 up to L7, c6 p down to L7, jog to L6 at c9, G10 (L6) -------------
    x_la = tech.snap(c4 - 0.42)
    nsd(c4)
    nvia(x_la, x_la - v1 / 2 - v1c1, c4 + hc + m1e)
    _, hi = vline(x_la, 7)
    m2(x_la, nvy[0], hi)
    psd(c6)
    m1(c6 - hc - m1e, L[7], c6 + hc + m1e, pc1 + 0.01)
    x_j = c9
    line(7, x_la - v1 / 2 - v1c1, x_j + m1a / 2)
    jog(x_j, 7, 6)
    xg10 = pcon("G10", 6)
    line(6, x_j - m1a / 2, xg10 + hc + m1e)

    # ---- LAB: G3 n pad (L3), jog to L2 at c3, L2 to G7, L1, hop to L5, G8 p pad, c9 p, the
    # c10 / m0 n pair, m2 p -------------------------------------------------------------------
    xg3 = g["G3"]
    line(3, xg3, c3 + m1a / 2)
    jog(c3, 3, 2)
    line(2, c3 - m1a / 2, x_a + m1a / 2)
    jog(x_a, 2, 1)
    line(1, x_a - m1a / 2, x_d + v1 / 2 + v1c1)
    lo, _ = vline(x_d, 1)
    _, hi = vline(x_d, 5)
    m2(x_d, lo, hi)
    line(5, x_d - v1 / 2 - v1c1, m2p + hc + m1e)
    psd(c9)
    pvia(c9)
    lo, _ = vline(c9, 5)
    m2(c9, lo, pvy[1])
    nsd(c10n)
    nsd(m0n)
    x_br = tech.snap((c10n + m0n) / 2)
    m1(c10n - hc - m1e, nvy[0] - v1c, m0n + hc + m1e, nvy[1] + v1c)
    nvia(x_br)
    _, hi = vline(x_br, 5)
    m2(x_br, nvy[0], hi)
    psd(m2p)
    m1(m2p - hc - m1e, L[5], m2p + hc + m1e, pc1 + 0.01)

    # ---- CLK: L4 from G4 to GI --------------------------------------------------------------
    for k in ("G4", "G6", "GM1", "GI"):
        pcon(k, 4)
    line(4, g["G4"] - hc - m1e, g["GI"] + hc + m1e)

    # ---- CKB: G5, G7 (L3), jog to L2, GM2 (L2), the tail's CKB column (Metal2 n to p) ---------
    pcon("G5", 3)
    pcon("G7", 3)
    line(3, g["G5"] - hc - m1e, x_b + m1a / 2)
    jog(x_b, 3, 2)
    pcon("GM2", 2)
    x_t0 = t0n
    line(2, x_b - m1a / 2, x_t0 + v1 / 2 + v1c1)
    nsd(t0n)
    nvia(x_t0, x_t0 - v1 / 2 - v1c1, x_t0 + 0.305)
    psd(t0p)
    pvia(x_t0, t0p - hc - m1e, x_t0 + v1 / 2 + v1c1)
    vline(x_t0, 2)
    m2(x_t0, nvy[0], pvy[1])

    # ---- QB: m1 (n up to L1, p by Metal2), L1, jog to L2 at t1, GQ (L2) ----------------------
    nsd(cm1)
    psd(cm1)
    m1(cm1 - hc - m1e, nc0 - 0.01, cm1 + hc + m1e, L[1] + hl)
    pvia(cm1)
    lo, _ = vline(cm1, 1)
    m2(cm1, lo, pvy[1])
    line(1, cm1 - hc - m1e, t1 + m1a / 2)
    jog(t1, 1, 2)
    xgq = pcon("GQ", 2, dx=-0.05)
    line(2, t1 - m1a / 2, xgq)

    # ---- D: c5, Metal2 n to p -------------------------------------------------------------------
    x_dd = tech.snap(c5 - 0.20)
    nsd(c5)
    nvia(x_dd, x_dd - v1 / 2 - v1c1, c5 + hc + m1e)
    psd(c5)
    pvia(x_dd, x_dd - v1 / 2 - v1c1, c5 + hc + m1e)
    m2(x_dd, nvy[0], pvy[1])

    # ---- Q: the output strap at the right end -------------------------------------------------
    nsd(t2n)
    psd(t2p)
    qx0 = min(t2n, t2p) - hc - m1e
    qx1 = max(t2n, t2p) + hc + m1e
    m1(qx0, nc0 - 0.01, qx1, pc1 + 0.01)

    # ---- pins ---------------------------------------------------------------------------------
    trk = tech.row()["tracks"]["Metal2"]
    tracks = [trk["offset"] + k * trk["pitch"] for k in range(int(W / trk["pitch"]) + 1)]
    half = v1 / 2 + v1c1

    def free(t, lo=None, hi=None):
        return all(abs(t - x) >= mna + mnb - EPS for x in M2)

    # D: c5's p column widened right to a Metal2 track
    td = [t for t in tracks if t >= x_dd + mna + mnb - EPS and t + half <= c6 - hc - m1e - m1b + EPS
          and free(t)]
    assert td, ("no track for D", c5, x_dd)
    b.pin("D", x_dd - half, pvy[0] - 0.25, td[0] + half, pvy[1] + v1c)
    # CLK: on L4 between the D strap and the LBB hop
    tc = [t for t in tracks if x_dd + mna + mnb <= t <= x_c - mna - mnb and free(t) and t != td[0]]
    assert tc, "no track for CLK"
    t = tc[-1]
    b.pin("CLK", t - 0.3, L[4], t + 0.3, L[4] + hl)
    # RESET_B: on L6 left of LA's Metal2
    tr = [t for t in tracks if xg2 + 0.1 <= t <= x_la - mna - mnb and free(t)]
    assert tr, "no track for RESET_B"
    t = tr[0]
    b.pin("RESET_B", max(xg2 - hc - m1e, t - 0.3), L[6], t + 0.3, L[6] + hl)
    # Q: the strap, widened to a track between the corners
    tq = [t for t in tracks if t - half >= qx0 - EPS and t - half <= qx1 + 0.3
          and t + half <= W - 0.3 and free(t)]
    assert tq, "no track for Q"
    t = tq[-1]
    b.pin("Q", min(qx0, t - half), L[2], max(qx1, t + half), L[6] + hl, direction="OUTPUT")

    # ---- internal node names (Metal1 8/0) for the extraction --------------------------------
    for name, x, y in (("CKB", (g["G5"] + g["G6"]) / 2, L[3] + hl / 2),
                       ("LA", (c6 + c9) / 2, L[7] + hl / 2),
                       ("LAB", (g["G9"] + g["G10"]) / 2, L[5] + hl / 2),
                       ("LB", (c4 + c5) / 2, L[1] + hl / 2),
                       ("LBB", (c1 + c2) / 2, L[5] + hl / 2),
                       ("QB", (g["GM2"] + g["GI"]) / 2, L[1] + hl / 2)):
        b.label(name, x, y)
    # the series nodes of the stacks (shared diffusion, no contact, no Metal1): texts on Activ
    # (1/0), which Magic reads as labels of the diffusion under them.  FNA / FPA (FA's stacks)
    # and FNB / FPB (FB's) hold the state in their latch's holding level (their clocked device
    # joins them to LA / LB; lurdet.radiation.holding); XA / XB (the NANDs' n stacks) sit on
    # VSS through the reset device.  x: midway between the stack's two gates; y: inside the
    # narrowest device's Activ (n from its bottom, p from its top)
    for name, ga, gb, row in (("XB", "G1", "G2", "n"), ("FNA", "G3", "G4", "n"),
                              ("FPB", "G3", "G4", "p"), ("FPA", "G7", "G8", "p"),
                              ("FNB", "G7", "G8", "n"), ("XA", "G9", "G10", "n")):
        b.label(name, (g[ga] + g[gb]) / 2, ny0 + 0.15 if row == "n" else py1 - 0.15,
                layer="Activ")

    # ---- corners: only the row's own layers --------------------------------------------------
    b.finish()
    import klayout.db as kdb
    rails = kdb.Region()
    hw = b.row["rails"]["width"] / 2
    for yr in (0, H):
        rails.insert(kdb.Box(0, int(round((yr - hw) * 1000)), int(round(W * 1000)),
                             int(round((yr + hw) * 1000))))
    for lname in ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Via1"):
        reg = kdb.Region(b.top.shapes(b.L(lname)))
        for x0 in (0, W - CORNER):
            for y0c in (0, H - CORNER):
                sq = kdb.Region(kdb.Box(*(int(round(v * 1000)) for v in
                                          (x0, y0c, x0 + CORNER, y0c + CORNER))))
                hit = (reg & sq) - rails
                assert hit.is_empty(), (lname, x0, y0c)
