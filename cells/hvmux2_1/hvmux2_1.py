"""hvmux2_1 layout recipe: Y = S ? A1 : A0, drive 1.  12 sites (5.76 um).

Topology, chosen at schematic level (ngspice, typ mos_tt, 3.3 V, 25 C; 15 fF on Y; each input
driven by an hvinv_1-sized inverter from a 100 ps ramp, delays from that inverter's input to Y
at 50 %; all n devices 0.74 um, all p devices 1.50 um): an inverter S -> SB, two clocked
(tri-state) inverters with the select device next to their output YB, an hvinv_1-sized output
inverter; 12 devices, every input on gates only.  Against transmission gates into two
inverters (10 devices, inputs on diffusion), figures as "this (transmission gates)", Y rise / fall:
    A0->Y rise / fall         283 / 297 ps   (264 / 260)
    S->Y positive unate       274 / 271 ps   (301 / 301)
    S->Y negative unate       313 / 340 ps   (277 / 284)
    C_in A0 selected / not    4.8 / 4.4 fF   (11.2 / 1.1: the selected input charges the
                                              internal node through its own driver)
    C_in S                    9.8 fF         (6.4)
    energy per transition     A0->Y 316 / 96 fJ (322 / 104), S->Y up to 36 % less
The transmission gates are 20-40 ps faster from A0 but load and are loaded by the driving net
(2.3x the capacitance, state dependent, a resistive path to the output stage, both drivers
joined while S switches); the tri-state form keeps the inputs on gates, a fixed pin
capacitance for the Liberty and the lower energy.  Select next to YB rather than data:
S->Y 34-51 ps faster, A0->Y rise 4 ps and fall 20 ps slower.

One diffusion per row, six gate columns, all n devices 0.74 um and all p devices 1.50 um:

    gate     g1    g2    g3        g4        g5    g6
    n     SB | S | VSS | A0 | n0 | SB | YB | S  | n1 | A1 | VSS | YB | Y
    p     SB | S | VDD | A0 | p0 | S  | YB | SB | p1 | A1 | VDD | YB | Y

g1 and g6 are single Magic devices drawn exactly as hvinv_1's right side: g1's frame is
hvinv_1 mirrored (drain column SB with hvinv_1's output stripe at the left edge), g6's frame is
hvinv_1 itself (drain stripe Y at the right edge), so that every corner of the cell (within
CORNER of a side edge, near a rail) draws what hvinv_1's right corners draw: the abutment
gate's corner layouts gain no group.  g2..g5 are a four-finger Magic device per row placed
without its contacts and Metal1: its outer columns are g1's and g6's source columns (VSS / VDD
to the rails), its middle column (YB) gets contacts of our own, the series nodes n0 n1 p0 p1
none.  The n chain sits at the contacted pitch next to g1, the p chain is centred on it.
12 sites is the least with these corners: the n row's six 0.45 um gates, three contacted
inner columns and two end columns need 5.28 um of Activ (5.02 even with the series nodes
uncontacted at Gat.b1), and 11 sites leave 5.28 - 2 x 0.155 = 4.97 um between hvinv_1's edges.

g3 and g4 are split: the n gate of g3 and the p gate of g4 are SB, joined by a GatPoly jog
across the gap under YB's Metal1; the p gate of g3 and the n gate of g4 are S, each contacted
on a stub above / below the jog.  Metal1 in the N/P gap on three rows:
    T1 (low):  SB from the left stripe to g3's n contact; g4's n contact (S); the A1 pin on g5
    T2 (mid):  the A0 pin on g2; YB from its column to g6's gate contact (on g6's source side,
               as hvinv_1)
    T3 (high): the S pin from g1's contact to g3's p contact
YB's column runs straight from the n to the p diffusion; S crosses it in Metal2 (a via on the
S pin, Metal2 across YB, a via on g4's n contact).  Every space below is a rule of
tech/rules.yaml; the asserts check what the geometry must hold."""
import klayout.db as kdb

from lurdet import tech
from lurdet.layout.magicdev import Device

FRAME = 3                 # hvinv_1's width in sites: g1 and g6 sit where hvinv_1 puts its device
SITES = 12
DEVICES = [
    Device("N", "nmos", w=0.74, l=0.45),            # MNI (g1) and MNO (g6)
    Device("P", "pmos", w=1.50, l=0.40),            # MPI (g1) and MPO (g6)
    Device("N4", "nmos", w=0.74, l=0.45, nf=4),     # MN0A MN0B MN1B MN1A (g2..g5), one finger each
    Device("P4", "pmos", w=1.50, l=0.40, nf=4),     # MP0A MP0B MP1B MP1A
]
CORNER = 0.86             # abutment reach (the widest rule): corners drawn as hvinv_1's
EPS = 1e-9


def draw(b, dev):
    r = tech.rules()
    z = b.row["zones"]
    W, H = b.W, b.H
    cont, cd, ce, cf = r["Cnt.a"], r["Cnt.d"], r["Cnt.e"], r["Cnt.f"]
    m1b, m1e = r["M1.b"], r["M1.c1"]
    m1w = cont + 2 * m1e                     # a contact's Metal1 (and a stripe's width)
    min_len = tech.snap(r["M1.d"] / m1w + 0.0049)    # a pad one row high holds M1.d from this long
    gatb = r["Gat.b"]
    v1, v1c, v1c1, m2c1 = r["V1.a"], r["V1.c"], r["V1.c1"], r["M2.c1"]
    fw = FRAME * tech.site()["width"]
    ny0, py1 = z["nmos_activ"][0], z["pmos_activ"][1]

    # ---- devices -----------------------------------------------------------------------------
    wn, _ = b.activ_size(dev["N"])
    wp, hp = b.activ_size(dev["P"])
    nI = b.place("MNI", dev["N"], (fw - wn) / 2, ny0)                 # as hvinv_1, mirrored
    pI = b.place("MPI", dev["P"], (fw - wp) / 2, py1 - hp)
    nO = b.place("MNO", dev["N"], W - fw + (fw - wn) / 2, ny0)        # as hvinv_1
    pO = b.place("MPO", dev["P"], W - fw + (fw - wp) / 2, py1 - hp)

    def gate_off(k):
        """x of a Magic device's first gate from its Activ's left edge."""
        top = dev[k].top_cell()
        a = top.bbox_per_layer(dev[k].find_layer(1, 0))
        g = top.bbox_per_layer(dev[k].find_layer(5, 0))
        return (g.left - a.left) / 1000

    sd = cf + cont + cf                      # gate to gate across a contacted column
    # n chain: g2 at the contacted pitch right of g1 (their shared column is g1's VSS column)
    g2n = nI.gates[0][2] + sd
    n4 = b.place("MN4", dev["N4"], g2n - gate_off("N4"), ny0, drop=("NWell", "pSD", "Cont", "Metal1"))
    # p chain: centred on the n chain
    wp4, hp4 = b.activ_size(dev["P4"])
    ncen = (n4.gates[0][0] + n4.gates[-1][2]) / 2
    pg_span = wp4 - 2 * gate_off("P4")
    p4 = b.place("MP4", dev["P4"], tech.snap(ncen - pg_span / 2) - gate_off("P4"), py1 - hp4,
                 drop=("NWell", "pSD", "Cont", "Metal1"))
    assert len(n4.gates) == len(p4.gates) == 4
    for row, (a, c, o) in (("n", (nI, n4, nO)), ("p", (pI, p4, pO))):
        # one diffusion per row: the chain's Activ overlaps g1's and g6's
        assert c.activ[0] <= a.activ[2] + EPS and c.activ[2] >= o.activ[0] - EPS, row
        assert abs(c.activ[1] - a.activ[1]) < EPS and abs(c.activ[3] - a.activ[3]) < EPS, row
        # the shared columns' contacts (g1's right, g6's left Magic column) Cnt.f off the chain
        assert c.gates[0][0] - (a.sd[-1][2] - m1e) >= cf - EPS, row
        assert (o.sd[0][0] + m1e) - c.gates[-1][2] >= cf - EPS, row
        # the middle column (YB) takes a contact between g3 and g4
        assert c.gates[2][0] - c.gates[1][2] >= sd - EPS, row
        for g in a.gates + o.gates:
            assert g[0] >= z["gate_to_side"] - EPS and W - g[2] >= z["gate_to_side"] - EPS
    g1n, g1p, g6n, g6p = nI.gates[0], pI.gates[0], nO.gates[0], pO.gates[0]
    g2n, g3n, g4n, g5n = n4.gates              # A0, SB, S, A1
    g2p, g3p, g4p, g5p = p4.gates              # A0, S, SB, A1
    n_top, p_bot = nI.activ[3], pI.activ[1]                  # the N/P gap between the diffusions
    ncol_top = max(c[3] for c in nI.sd + nO.sd)              # Metal1 columns of the diffusions
    pcol_bot = min(c[1] for c in pI.sd + pO.sd)

    # ---- YB's contacts: the chain's middle column, as Magic draws a column of this width ------
    def contacts_in(c):
        out = []
        for s in b.top.shapes(b.L("Cont")).each():
            bx = s.bbox()
            if (bx.left >= round(c[0] * 1000) and bx.right <= round(c[2] * 1000)
                    and bx.bottom >= round(c[1] * 1000) and bx.top <= round(c[3] * 1000)):
                out.append((bx.left / 1000, bx.bottom / 1000, bx.right / 1000, bx.top / 1000))
        return out

    xyb = (g3n[2] + g4n[0]) / 2
    assert abs(xyb - (g3p[2] + g4p[0]) / 2) < EPS           # n and p middle columns line up
    ycols = {}
    for row, ref in (("n", nI.sd[-1]), ("p", pI.sd[-1])):
        xr = (ref[0] + ref[2]) / 2
        cs = contacts_in(ref)
        assert cs, row
        for c in cs:
            b.rect("Cont", c[0] - xr + xyb, c[1], c[2] - xr + xyb, c[3])
        ycols[row] = (ref[0] - xr + xyb, ref[1], ref[2] - xr + xyb, ref[3])
    for g, gg in ((g3n, g4n), (g3p, g4p)):
        assert xyb - cont / 2 - g[2] >= cf - EPS and gg[0] - xyb - cont / 2 >= cf - EPS
    # YB: one Metal1 stripe from the n column to the p column
    yb = (xyb - m1w / 2, ycols["n"][1], xyb + m1w / 2, ycols["p"][3])
    b.rect("Metal1", *yb)

    # ---- gap rows ------------------------------------------------------------------------------
    T1 = (ncol_top + m1b, ncol_top + m1b + m1w)               # M1.b above the n columns
    T3 = (pcol_bot - m1b - m1w, pcol_bot - m1b)               # M1.b below the p columns
    T2c = (T1[1] + T3[0]) / 2
    T2 = (tech.snap(T2c - m1w / 2), tech.snap(T2c - m1w / 2) + m1w)
    assert T2[0] - T1[1] >= m1b - EPS and T3[0] - T2[1] >= m1b - EPS
    assert T1[0] > CORNER and T3[1] < H - CORNER                 # nothing of ours in a corner

    def ccy(T):
        return (T[0] + T[1]) / 2

    def pcont(x, T):
        """Poly contact centred at (x, row T); returns its GatPoly pad."""
        y = ccy(T)
        b.rect("Cont", x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
        pad = (x - cont / 2 - cd, y - cont / 2 - cd, x + cont / 2 + cd, y + cont / 2 + cd)
        b.rect("GatPoly", *pad)
        assert pad[1] - n_top >= r["Gat.d"] - EPS and p_bot - pad[3] >= r["Gat.d"] - EPS
        assert y - cont / 2 - n_top >= ce - EPS and p_bot - (y + cont / 2) >= ce - EPS
        return pad

    # ---- g1, g2, g5, g6: one poly strip each through the gap, as wide as both gates -----------
    def strip(gn, gp):
        s = (min(gn[0], gp[0]), gn[3], max(gn[2], gp[2]), gp[1])
        b.rect("GatPoly", *s)
        return s

    s1, s2, s5, s6 = strip(g1n, g1p), strip(g2n, g2p), strip(g5n, g5p), strip(g6n, g6p)

    # ---- SB: the left stripe (hvinv_1's output stripe, mirrored) -------------------------------
    ns_sb, ps_sb = nI.sd[0], pI.sd[0]
    x_sb = max(ns_sb[2], ps_sb[2]) - m1w
    sb = (x_sb, ns_sb[1], x_sb + m1w, ps_sb[3])
    b.rect("Metal1", *sb)
    # sources of g1 and g6 to the rails
    b.rect("Metal1", nI.sd[-1][0], 0, nI.sd[-1][2], nI.sd[-1][3])
    b.rect("Metal1", pI.sd[-1][0], pI.sd[-1][1], pI.sd[-1][2], H)
    b.rect("Metal1", nO.sd[0][0], 0, nO.sd[0][2], nO.sd[0][3])
    b.rect("Metal1", pO.sd[0][0], pO.sd[0][1], pO.sd[0][2], H)
    for c in (nI.sd[-1], pI.sd[-1], nO.sd[0], pO.sd[0]):
        assert c[0] >= CORNER - EPS and c[2] <= W - CORNER + EPS    # rail columns off the corners

    # ---- g3 / g4: the split columns ------------------------------------------------------------
    # contacts M1.b left of YB's stripe (g3) and right of it (g4, with room for a via's endcaps)
    x3 = tech.snap(yb[0] - m1b - m1w / 2 - 0.0049)
    x4 = tech.snap(yb[2] + m1b + v1 / 2 + v1c1 + 0.0049)
    assert yb[0] - (x3 + m1w / 2) >= m1b - EPS and (x4 - v1 / 2 - v1c1) - yb[2] >= m1b - EPS
    pad3n = pcont(x3, T1)            # SB on g3's n gate
    pad4n = pcont(x4, T1)            # S on g4's n gate
    pad3p = pcont(x3, T3)            # S on g3's p gate
    for pad, g in ((pad3n, g3n), (pad4n, g4n), (pad3p, g3p)):
        assert pad[0] >= g[0] - cd - EPS and pad[2] <= g[2] + cd + EPS   # on its own gate
    # stubs: the gate to its contact's pad
    b.rect("GatPoly", min(g3n[0], pad3n[0]), g3n[3], max(g3n[2], pad3n[2]), pad3n[3])
    b.rect("GatPoly", min(g4n[0], pad4n[0]), g4n[3], max(g4n[2], pad4n[2]), pad4n[3])
    b.rect("GatPoly", min(g3p[0], pad3p[0]), pad3p[1], max(g3p[2], pad3p[2]), g3p[1])
    # SB's jog: g3's n gate up, across YB's column, g4's p gate down; Gat.b off the S stubs
    jog = (g3n[0], pad4n[3] + gatb, g4p[2], pad3p[1] - gatb)
    assert jog[3] - jog[1] >= r["Gat.a3"] - EPS              # a jog as wide as a gate
    b.rect("GatPoly", *jog)
    b.rect("GatPoly", g3n[0], pad3n[1], g3n[2], jog[3])       # g3 n: contact pad up to the jog
    b.rect("GatPoly", g4p[0], jog[1], g4p[2], g4p[1])         # jog up to g4's p gate
    # the jog keeps Gat.b from the neighbouring strips and pads
    assert jog[0] - s2[2] >= gatb - EPS and s5[0] - jog[2] >= gatb - EPS
    assert pad4n[0] - g3n[2] >= gatb - EPS and g4p[0] - max(g3p[2], pad3p[2]) >= gatb - EPS

    # ---- T1: SB bar from the stripe to g3's n contact ------------------------------------------
    b.rect("Metal1", sb[0], T1[0], x3 + m1w / 2, T1[1])
    # g4's n contact (S), wide enough for the via's endcaps
    s4 = (x4 - v1 / 2 - v1c1, T1[0], x4 - v1 / 2 - v1c1 + min_len, T1[1])
    b.rect("Metal1", *s4)

    # ---- T3: the S pin from g1's contact to g3's p contact -------------------------------------
    x1 = tech.snap(sb[2] + m1b + m1w / 2 + 0.0049)
    pad1 = pcont(x1, T3)
    assert pad1[2] <= s1[2] + EPS and pad1[0] >= s1[0] - EPS            # on g1's strip
    s_pin = (x1 - m1w / 2, T3[0], x3 + m1w / 2, T3[1])
    assert yb[0] - s_pin[2] >= m1b - EPS and s_pin[0] - sb[2] >= m1b - EPS
    assert pI.sd[-1][1] - s_pin[3] >= m1b - EPS                           # under VDD's column
    b.pin("S", *s_pin)

    # ---- S across YB in Metal2: a via on the S pin, one on g4's n contact -----------------------
    # the pin's via just left of g3's p contact (not on it), its Metal2 as far right as that
    # puts it: a router's Metal2 on A0's track (left of it) keeps Mn.b from it
    trk = tech.row()["tracks"]["Metal2"]
    tracks = [trk["offset"] + k * trk["pitch"] for k in range(int(W / trk["pitch"]) + 1)]
    e2 = v1 / 2 + m2c1
    xa = tech.snap(x3 - cont / 2 - v1 / 2 - 0.0249)
    assert xa + v1 / 2 <= x3 - cont / 2 + EPS
    t_a0 = min(tracks, key=lambda t: abs(t - (s2[0] + s2[2]) / 2))
    assert (xa - e2) - (t_a0 + r["Mn.a"] / 2) >= r["Mn.b"] - EPS
    ya, yb_ = ccy(T3), ccy(T1)
    for (x, y), m1 in (((xa, ya), s_pin), ((x4, yb_), s4)):
        v = (x - v1 / 2, y - v1 / 2, x + v1 / 2, y + v1 / 2)
        b.rect("Via1", *v)
        encl = (v[0] - m1[0], v[1] - m1[1], m1[2] - v[2], m1[3] - v[3])
        assert min(encl) >= v1c - EPS
        assert min(encl[0], encl[2]) >= v1c1 - EPS or min(encl[1], encl[3]) >= v1c1 - EPS
    b.rect("Metal2", xa - e2, ya - e2, x4 + e2, ya + e2)
    b.rect("Metal2", x4 - e2, yb_ - e2, x4 + e2, ya + e2)
    assert 2 * e2 >= r["Mn.a"] - EPS

    # ---- T2: A0 on g2; YB to g6's gate contact on g6's source side ----------------------------
    half = v1 / 2 + v1c1                                   # a router's via pad, endcaps in x

    def pin_on_strip(name, s, T, lo, hi):
        """Contact on strip s at row T; the pin pad stretched to hold a via on the nearest
        Metal2 track, kept inside [lo, hi]."""
        xc = tech.snap((s[0] + s[2]) / 2)
        pcont(xc, T)
        t = min(tracks, key=lambda t: abs(t - xc))
        x0, x1_ = min(xc - m1w / 2, t - half), max(xc + m1w / 2, t + half)
        x1_ = max(x1_, x0 + min_len)                       # M1.d
        assert x0 >= lo - EPS and x1_ <= hi + EPS, (name, x0, x1_, lo, hi)
        b.pin(name, x0, T[0], x1_, T[1])
        return (x0, T[0], x1_, T[1])

    a0 = pin_on_strip("A0", s2, T2, s1[2], yb[0] - m1b)
    pin_on_strip("A1", s5, T1, s4[2] + m1b, nO.sd[0][0] - m1b)
    xg6 = (nO.sd[0][0] + nO.sd[0][2]) / 2                  # over g6's source columns, as hvinv_1
    pad6 = pcont(xg6, T2)
    b.rect("GatPoly", pad6[0], pad6[1], s6[0], pad6[3])
    assert pad6[0] - s5[2] >= gatb - EPS
    b.rect("Metal1", yb[0], T2[0], xg6 + m1w / 2, T2[1])
    assert a0[2] + m1b <= yb[0] + EPS

    # ---- Y: the right stripe (hvinv_1's output stripe); the pin is its part in the gap ---------
    nd, pd = nO.sd[-1], pO.sd[-1]
    xy = min(nd[0], pd[0])
    b.rect("Metal1", xy, nd[1], xy + m1w, pd[3])
    b.pin("Y", xy, nd[3], xy + m1w, pd[1], direction="OUTPUT")
    assert xy - (xg6 + m1w / 2) >= m1b - EPS

    # ---- internal node names for the extraction ------------------------------------------------
    b.label("SB", (sb[0] + sb[2]) / 2, ccy(T2))
    b.label("YB", xyb, (ccy(T2) + ccy(T3)) / 2)

    # ---- the corners hold only hvinv_1's shapes (its device, its stripe, the rails): the gap
    # rows stay out of them (asserted above), and so do Metal2 and Via1 -------------------------
    b.finish()
    for lname in ("Metal2", "Via1"):
        reg = kdb.Region(b.top.shapes(b.L(lname)))
        for x0 in (0, W - CORNER):
            for y0 in (0, H - CORNER):
                sq = kdb.Region(kdb.Box(*(round(v * 1000) for v in (x0, y0, x0 + CORNER, y0 + CORNER))))
                assert (reg & sq).is_empty(), (lname, x0, y0)
