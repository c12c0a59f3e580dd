"""hvdetffk_1 layout recipe: the keeper-and-CKB DETFF (cells/hvdetffk_1/hvdetffk_1.cdl).  26 sites.

Fifteen hv devices from Magic on one row; the nMOS at the bottom of their zone, the pMOS at the
top of theirs.  Left to right (n row below, p row above; [g] a gate, V VDD, S VSS):

    p:  CKB[CLK]V  N22[N21]V              N21[N22]V  N23[N24]V    N24[N23]V V[Q]N25  V[N25]Q
        MP24I      MP21I                  MP21       MP22         MP22I     MP24     MP23I
    n:  CKB[CLK]S  N22[N21]S  N21[CLK]D[CKB]N23  N22[CKB]N25[CLK]N24  N24[N23]S        S[N25]Q
        MN24I      MN21I      MN21 + MN22 (nf 2)   MN23 + MN24 (nf 2)   MN22I            MN23I

Each inverter's gate is one poly strip from its nMOS to its pMOS, and that strip is also the
n-to-p link of the inverter's input node (N21, N23, N25: a pass device's column on the n side,
a keeper's drain on the p side).  The keepers' gates reach down into the N/P channel: MP21's to
t1 between MN22's and MN23's gates, MP24's to t2 between I22's and I23's strips (Gat.b from
every nMOS gate poly there), MP22's only to t5, above the pass devices' gate contacts.

The channel between the nMOS columns and the pMOS columns holds five Metal1 tracks (t1 lowest;
t1 to t4 at the contact pitch, t5 under the pMOS columns where the p devices are keepers):
    t1  N22 (L1 to MP21's gate to MN23)      N25 (MN23/MN24 to I23's gate)
    t2  CKB (I24 to MN22's and MN23's gates) Q (to MP24's gate; the Q pin)
    t3  CLK (I24's gate, MN21's and MN24's gates; the CLK pin)   N25 (MP24's drain to I23)
    t4  N21 (MP21's drain to I21's gate)     N23 (MN22 over Metal2, MP22's drain, I22's gate)
    t5  N21 (the jog over the pass devices)  N24 (MP22I's column to MP22's gate)
N21 also runs just above MN21I from MN21's column to I21's gate; N24 joins MN24's column to
MN22I's drain just above the rail.  Three Metal2 pieces, all vertical: the output straps of I21
(N22) and I22 (N24), which the tracks cross, and the rise of N23 from MN22's column over N22's
track t1 (the ring D-N21-N22-N25-N24-N23-D cannot be laid out on one line without one
crossing).  CKB and Q are Metal1 straps at the two ends, where no track passes.  The D pin is
the pass devices' shared column, widened over a Metal2 track.  Nothing but the row's own layers
lies within CORNER of a corner, so every side shows the same corner to the abutment gate.  The
internal nodes carry Metal1 (8/0) texts for Magic's extraction (the kit LVS reads 8/25 only)."""
from lurdet import tech
from lurdet.layout.magicdev import Device

SITES = 26
DEVICES = [
    Device("MN24I", "nmos", w=0.50, l=0.45),
    Device("MN21I", "nmos", w=0.50, l=0.45),
    Device("MNPI", "nmos", w=1.00, l=0.45, nf=2),    # MN21 (gate CLK), MN22 (gate CKB): share D
    Device("MNPO", "nmos", w=1.00, l=0.45, nf=2),    # MN23 (gate CKB), MN24 (gate CLK): share N25
    Device("MN22I", "nmos", w=0.50, l=0.45),
    Device("MN23I", "nmos", w=0.74, l=0.45),
    Device("MP24I", "pmos", w=1.00, l=0.40),
    Device("MP21I", "pmos", w=1.00, l=0.40),
    Device("MP21", "pmos", w=0.30, l=0.40),
    Device("MP22I", "pmos", w=1.00, l=0.40),
    Device("MP22", "pmos", w=0.30, l=0.40),
    Device("MP24", "pmos", w=0.30, l=0.40),
    Device("MP23I", "pmos", w=1.50, l=0.40),
]
CORNER = 0.86     # nothing but the row's layers within this distance of a corner (x and y)
EPS = 1e-9


def draw(b, dev):
    r = tech.rules()
    z = b.row["zones"]
    W, H = b.W, b.H
    m1b, cont, cd, m1e, ce = r["M1.b"], r["Cnt.a"], r["Cnt.d"], r["M1.c1"], r["Cnt.e"]
    actb, gatb, gatd = r["Act.b"], r["Gat.b"], r["Gat.d"]
    pad = cont + 2 * m1e                  # Metal1 over a contact, endcap on every side
    vend = r["V1.a"] / 2 + r["V1.c1"]     # Metal1 from a Via1's centre to a wire's end
    pitch = pad + m1b                     # track pitch in the channel
    ln, lp = DEVICES[0].l, DEVICES[6].l
    ny0, py1 = z["nmos_activ"][0], z["pmos_activ"][1]

    def size(n):
        a = dev[n].top_cell().bbox_per_layer(dev[n].find_layer(1, 0))
        return a.width() / 1000, a.height() / 1000

    def gate_off(n):
        """x of the first gate's left edge from the Activ's left edge."""
        top = dev[n].top_cell()
        a = top.bbox_per_layer(dev[n].find_layer(1, 0))
        return min(s.bbox().left for s in top.shapes(dev[n].find_layer(5, 0)).each()) / 1000 \
            - a.left / 1000

    P = {}

    def nplace(n, x):
        P[n] = b.place(n, dev[n], x, ny0)
        assert P[n].activ[3] <= z["nmos_activ"][1] + EPS
        return P[n]

    def pplace(n, x):
        w, h = size(n)
        P[n] = b.place(n, dev[n], x, py1 - h)
        assert P[n].activ[1] >= z["pmos_activ"][0] - EPS
        return P[n]

    def right(n):
        return P[n].activ[2]

    def gc(g):
        return (g[0] + g[2]) / 2

    def mid(s):
        return (s[0] + s[1]) / 2

    def cc(c):
        return (c[0] + c[2]) / 2

    # ---- nMOS row, left to right -------------------------------------------------------------
    nplace("MN24I", CORNER)
    nplace("MN21I", right("MN24I") + actb)
    nplace("MNPI", right("MN21I") + actb)
    # slot A: MP21's gate comes down between MN22's gate (CKB) and MN23's gate (CKB)
    # to track t1; Gat.b on both sides
    pi_ckb = P["MNPI"].gates[1]
    slot_a = (pi_ckb[2] + gatb, pi_ckb[2] + gatb + lp)
    po_x = max(right("MNPI") + actb, slot_a[1] + gatb - gate_off("MNPO"))
    nplace("MNPO", po_x)
    nplace("MN22I", right("MNPO") + actb)

    # ---- pMOS over them ----------------------------------------------------------------------
    def p_on_gate(n, g):
        """Place pMOS n with its gate centred on x = g."""
        pplace(n, g - gate_off(n) - lp / 2)

    p_on_gate("MP24I", gc(P["MN24I"].gates[0]))
    p_on_gate("MP21I", gc(P["MN21I"].gates[0]))
    pplace("MP21", slot_a[0] - gate_off("MP21"))
    assert P["MP21"].activ[0] >= right("MP21I") + actb - EPS
    p_on_gate("MP22I", gc(P["MN22I"].gates[0]))
    # MP22 between MP21 and MP22I, over MN23/MN24 (its gate stays above their gate contacts:
    # it takes N24 on t5); MP24 right of MP22I, its gate (slot C) Gat.b off I22's poly
    pplace("MP22", right("MP21") + actb)
    assert right("MP22") + actb <= P["MP22I"].activ[0] + EPS
    i22 = P["MN22I"].gates[0]
    pplace("MP24", max(right("MP22I") + actb, i22[2] + gatb - gate_off("MP24")))
    slot_c = P["MP24"].gates[0]
    # I23 right of MP24: p Activ by Act.b, its poly Gat.b off slot C
    g23 = max(right("MP24") + actb + gate_off("MP23I") + lp / 2,
              slot_c[2] + gatb + ln / 2)
    nplace("MN23I", g23 - ln / 2 - gate_off("MN23I"))
    assert P["MN23I"].activ[0] >= right("MN22I") + actb - EPS
    p_on_gate("MP23I", gc(P["MN23I"].gates[0]))
    for n in P:
        assert P[n].activ[0] >= CORNER - EPS and P[n].activ[2] <= W - CORNER + EPS, (n, P[n].activ, W)

    # ---- names of the columns ----------------------------------------------------------------
    n24i, n21i, npi, npo, n22i, n23i = (P[k] for k in ("MN24I", "MN21I", "MNPI", "MNPO", "MN22I", "MN23I"))
    p24i, p21i, p21, p22i, p22, p24, p23i = (P[k] for k in (
        "MP24I", "MP21I", "MP21", "MP22I", "MP22", "MP24", "MP23I"))
    n_top = max(P[k].activ[3] for k in ("MNPI", "MNPO"))
    sd_top = max(c[3] for c in npi.sd)                 # Metal1 top of the pass devices' columns
    p_bot = min(p24i.activ[1], p21i.activ[1], p22i.activ[1])
    psd_bot = min(c[1] for k in ("MP24I", "MP21I", "MP22I") for c in P[k].sd)

    # ---- tracks ------------------------------------------------------------------------------
    c1 = max(n_top + ce, sd_top + m1b + m1e)          # contact bottom on t1
    T = [c1 + i * pitch for i in range(4)]            # contact bottoms of t1..t4
    tr = {i + 1: (T[i] - m1e, T[i] + cont + m1e) for i in range(4)}   # Metal1 of t1..t4
    tr[5] = (tr[4][1] + m1b, tr[4][1] + m1b + pad)
    assert tr[4][1] + m1b <= psd_bot + EPS            # t4 under the pMOS columns
    assert T[3] + cont + ce <= p_bot + EPS            # t4's contacts Cnt.e under the p Activ
    assert tr[5][1] + m1b <= min(c[1] for c in p21.sd) + EPS   # t5 under MP21's columns
    assert tr[3][1] + m1b <= min(c[1] for c in p23i.sd) + EPS  # t3 under MP23I's columns
    assert T[2] + cont + ce <= p23i.activ[1] + EPS

    def m1(x1, y1, x2, y2):
        b.rect("Metal1", x1, y1, x2, y2)

    def pcon(xc, t, xl=None, xr=None):
        """Contact on poly at x = xc on track t, with its poly pad and Metal1 pad; the Metal1
        runs on from xl / xr when given."""
        y0 = T[t - 1]
        b.rect("Cont", xc - cont / 2, y0, xc + cont / 2, y0 + cont)
        b.rect("GatPoly", xc - cont / 2 - cd, y0 - cd, xc + cont / 2 + cd, y0 + cont + cd)
        y1, y2 = tr[t]
        x1, x2 = xc - cont / 2 - m1e, xc + cont / 2 + m1e
        m1(min(x1, xl if xl is not None else x1), y1, max(x2, xr if xr is not None else x2), y2)

    def hwire(t, xa, xb):
        y1, y2 = tr[t]
        m1(min(xa, xb), y1, max(xa, xb), y2)

    def col_to(c, y):
        """Extend a diffusion column's Metal1 to height y (down or up)."""
        m1(c[0], min(c[1], y), c[2], max(c[3], y))

    # ---- rails -------------------------------------------------------------------------------
    for c in (n24i.sd[1], n21i.sd[1], n22i.sd[1], n23i.sd[0]):
        col_to(c, 0)
    for c in (p24i.sd[1], p21i.sd[1], p21.sd[1], p22i.sd[1], p22.sd[1], p24.sd[0], p23i.sd[0]):
        col_to(c, H)

    # ---- inverter poly strips n gate to p gate -----------------------------------------------
    def strip(ng, pg):
        b.rect("GatPoly", min(ng[0], pg[0]), ng[3], max(ng[2], pg[2]), pg[1])
        return (min(ng[0], pg[0]), max(ng[2], pg[2]))

    s24 = strip(n24i.gates[0], p24i.gates[0])
    s21 = strip(n21i.gates[0], p21i.gates[0])
    s22 = strip(n22i.gates[0], p22i.gates[0])
    s23 = strip(n23i.gates[0], p23i.gates[0])

    # pass-device gates up to their contact tracks, keeper gates down to theirs
    def nup(g, t):
        b.rect("GatPoly", g[0], g[3], g[2], T[t - 1] + cont + cd)
        pcon(gc(g), t)

    def pdown(g, t):
        b.rect("GatPoly", g[0], T[t - 1] - cd, g[2], g[1])
        pcon(gc(g), t)
        return gc(g)

    # ---- CKB: I24's output strap at the left end, t2 to the gates of MN22 and MN23 ----------
    ckb_n, ckb_p = n24i.sd[0], p24i.sd[0]
    m1(min(ckb_n[0], ckb_p[0]), ckb_n[1], max(ckb_n[2], ckb_p[2]), ckb_p[3])
    nup(npi.gates[1], 2)
    nup(npo.gates[0], 2)
    hwire(2, ckb_n[0], gc(npo.gates[0]))

    # ---- CLK: I24's poly on t3, gates of MN21 and MN24; the pin is the track ----------------
    ckb_r = max(ckb_n[2], ckb_p[2])
    x24 = ckb_r + m1b + pad / 2                        # I24's contact M1.b right of the strap
    assert x24 - cont / 2 - cd >= s24[0] - EPS and x24 + cont / 2 + cd <= s24[1] + EPS
    pcon(x24, 3)
    nup(npi.gates[0], 3)
    nup(npo.gates[1], 3)
    clk_x0 = x24 - cont / 2 - m1e
    clk_x1 = gc(npo.gates[1]) + cont / 2 + m1e
    b.pin("CLK", clk_x0, tr[3][0], clk_x1, tr[3][1])

    # ---- N22: I21's output, Metal2 strap, t1 to MP21's gate (slot A) and MN23's column --------
    def strap(cn, cp, t_vias):
        """Metal2 strap from an nMOS column to a pMOS column (Via1 at both and on each track
        of t_vias); returns its x."""
        xs = (max(cn[0], cp[0]) + min(cn[2], cp[2])) / 2
        xs = tech.snap(xs)                             # via edges on the kit's grid
        v = r["V1.a"] / 2
        assert min(cn[2], cp[2]) - max(cn[0], cp[0]) >= r["V1.a"] + 2 * r["V1.c"] - EPS
        yn = (cn[1] + cn[3]) / 2
        yp = (cp[1] + cp[3]) / 2
        ys = [yn] + [(tr[t][0] + tr[t][1]) / 2 for t in t_vias] + [yp]
        for y in ys:
            b.rect("Via1", xs - v, y - v, xs + v, y + v)
        ext = v + r["M2.c1"]
        hw = v + r["M2.c"]
        b.rect("Metal2", xs - hw, yn - ext, xs + hw, yp + ext)
        # Metal1 under the end vias: the columns (endcap checked)
        for c, y in ((cn, yn), (cp, yp)):
            assert c[3] - (y + v) >= r["V1.c1"] - EPS and (y - v) - c[1] >= r["V1.c1"] - EPS
        return xs

    n22x = strap(n21i.sd[0], p21i.sd[0], [1])
    sa = pdown(p21.gates[0], 1)
    n22_col = npo.sd[0]
    col_to(n22_col, tr[1][1])
    hwire(1, n22x - vend, n22_col[2])

    # ---- N21: MN21's column to I21's poly above MN21I; MP21's drain over t5/t4 to the poly --
    y0 = max(n21i.activ[3] + ce, max(c[3] for c in n21i.sd) + m1b + m1e)
    b.rect("Cont", mid(s21) - cont / 2, y0, mid(s21) + cont / 2, y0 + cont)
    b.rect("GatPoly", mid(s21) - cont / 2 - cd, y0 - cd, mid(s21) + cont / 2 + cd, y0 + cont + cd)
    n21_col = npi.sd[0]
    m1(mid(s21) - pad / 2, y0 - m1e, n21_col[2], y0 + cont + m1e)
    assert y0 + cont + m1e + m1b <= tr[1][0] + EPS
    pcon(mid(s21), 4)
    d21 = p21.sd[0]                                   # MP21's drain (N21), left of its gate
    col_to(d21, tr[5][0])
    jog = p21i.sd[1][2] + m1b + pad / 2               # the drop from t5 to t4, right of MP21I
    hwire(5, jog - pad / 2, d21[2])
    m1(jog - pad / 2, tr[4][0], jog + pad / 2, tr[5][1])
    hwire(4, mid(s21), jog + pad / 2)

    # ---- D: the pass devices' shared column (widened over a Metal2 track) --------------------
    dcol = npi.sd[1]
    trk = tech.row()["tracks"]["Metal2"]
    k = round((cc(dcol) - trk["offset"]) / trk["pitch"])
    xt = trk["offset"] + k * trk["pitch"]
    half = r["V1.a"] / 2 + r["V1.c"]
    dx0, dx1 = min(dcol[0], xt - half), max(dcol[2], xt + half)
    assert dx0 - npi.sd[0][2] >= m1b - EPS and npi.sd[2][0] - dx1 >= m1b - EPS
    b.pin("D", dx0, dcol[1], dx1, dcol[3])

    # ---- N23: MN22's column, Metal2 up to t4, t4 to I22's poly and MP22's drain --------------
    n23_col = npi.sd[2]
    v = r["V1.a"] / 2
    xr = tech.snap(cc(n23_col))
    yr0 = (n23_col[1] + n23_col[3]) / 2
    yr1 = (tr[4][0] + tr[4][1]) / 2
    for y in (yr0, yr1):
        b.rect("Via1", xr - v, y - v, xr + v, y + v)
    b.rect("Metal2", xr - v - r["M2.c"], yr0 - v - r["M2.c1"], xr + v + r["M2.c"], yr1 + v + r["M2.c1"])
    d22 = p22.sd[0]                                   # MP22's drain (N23)
    col_to(d22, tr[4][0])
    pcon(mid(s22), 4)
    assert jog + pad / 2 + m1b <= xr - vend + EPS     # N21's t4 piece ends before N23's
    assert d22[0] >= xr and p21.sd[1][2] + m1b <= d22[0] + EPS
    hwire(4, xr - vend, mid(s22))

    # ---- N24: I22's output, Metal2 strap; MN24's column by Metal1 low; MP22I's column down to
    # t5 and left to MP22's gate (t5 lies over MN23/MN24's gate contacts and under MP22I)
    n24x = strap(n22i.sd[0], p22i.sd[0], [])
    c_po = npo.sd[2]
    m1(c_po[0], n22i.sd[0][1], n22i.sd[0][2], n22i.sd[0][3])
    t5c = tr[5][0] + m1e                              # contact bottom on t5
    assert t5c + cont + ce <= p22.activ[1] + EPS
    g22 = p22.gates[0]
    sb = d22[2] + m1b + pad / 2                       # the contact M1.b right of MP22's drain
    assert sb - cont / 2 - cd >= g22[0] - EPS and sb + cont / 2 + cd <= g22[2] + EPS
    b.rect("GatPoly", g22[0], t5c - cd, g22[2], g22[1])
    b.rect("Cont", sb - cont / 2, t5c, sb + cont / 2, t5c + cont)
    b.rect("GatPoly", sb - cont / 2 - cd, t5c - cd, sb + cont / 2 + cd, t5c + cont + cd)
    assert t5c - cd >= T[2] + cont + cd + gatb - EPS  # MP22's poly above MN24's (t3) by Gat.b
    col_to(p22i.sd[0], tr[5][0])
    hwire(5, sb - pad / 2, p22i.sd[0][2])
    assert p22.sd[1][1] - tr[5][1] >= m1b - EPS       # t5 under MP22's VDD column

    # ---- N25: the shared column of MN23/MN24 on t1 to I23's poly; MP24's drain on t3 ---------
    q_n, q_p = n23i.sd[1], p23i.sd[1]
    q_l = min(q_n[0], q_p[0])
    x23 = q_l - m1b - pad / 2                          # I23's contacts M1.b left of Q's strap
    assert x23 - cont / 2 - cd >= s23[0] - EPS and x23 + cont / 2 + cd <= s23[1] + EPS
    n25_col = npo.sd[1]
    col_to(n25_col, tr[1][1])
    pcon(x23, 1)
    hwire(1, n25_col[0], x23)
    d24 = p24.sd[1]                                   # MP24's drain (N25)
    col_to(d24, tr[3][0])
    pcon(x23, 3)
    hwire(3, d24[0], x23)

    # ---- Q: I23's output strap at the right end, t2 to MP24's gate (slot C) ------------------
    m1(q_l, q_n[1], max(q_n[2], q_p[2]), q_p[3])
    sc = pdown(slot_c, 2)
    b.pin("Q", sc - pad / 2, tr[2][0], max(q_n[2], q_p[2]), tr[2][1], direction="OUTPUT")

    # ---- the schematic's internal node names, as Metal1 (8/0) texts for the extraction -------
    def ty(t):
        return (tr[t][0] + tr[t][1]) / 2

    for name, x, y in (("CKB", (ckb_r + mid(s24)) / 2, ty(2)),
                       ("N21", (mid(s21) + n21_col[0]) / 2, y0 + cont / 2),
                       ("N22", (n22x + sa) / 2, ty(1)),
                       ("N23", (xr + mid(s22)) / 2, ty(4)),
                       ("N24", (sb + p22i.sd[0][0]) / 2, ty(5)),
                       ("N25", (cc(n25_col) + cc(c_po)) / 2, ty(1))):
        b.label(name, x, y)

    # ---- corners: only the row's own layers --------------------------------------------------
    b.finish()
    import klayout.db as kdb
    from lurdet.layout.layers import LAYERS
    for lname in ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Via1"):
        reg = kdb.Region(b.top.shapes(b.L(lname)))
        for x0 in (0, W - CORNER):
            for y0c in (0, H - CORNER):
                sq = kdb.Region(kdb.Box(*(int(round(v * 1000)) for v in (x0, y0c, x0 + CORNER, y0c + CORNER))))
                hit = reg & sq
                if lname == "Metal1":
                    rails = kdb.Region(b.top.shapes(b.L("Metal1"))).merged()
                    hw = b.row["rails"]["width"] / 2
                    railr = kdb.Region()
                    for yr in (0, H):
                        railr.insert(kdb.Box(0, int(round((yr - hw) * 1000)), int(round(W * 1000)), int(round((yr + hw) * 1000))))
                    hit = (reg & sq) - railr
                assert hit.is_empty(), (lname, x0, y0c)
