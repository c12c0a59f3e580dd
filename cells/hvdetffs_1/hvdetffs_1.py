"""hvdetffs_1 layout recipe: the keeperless Schmitt-trigger DETFF (hand schematic hvdetffs_1.cdl).
31 sites (14.88 um), 20 devices from Magic (the Schmitt cores as two-finger devices).

Six blocks side by side, the Schmitt stages at the ends with their ports facing the middle:

    | S1 (MN3-MN5/MP3-MP5) | CLK L: MP1/MN2 | MN9/MP9 | MN10/MP10 | CLK R: MP2/MN1 | S2 (mirror) |

    p:  MP5  MP4 MP3 | MP1 | MP9 | MP10 | MP2 | MP6 MP7  MP8      (top of the p zone)
    n:  MN5  MN4 MN3 | MN2 | MN9 | MN10 | MN1 | MN6 MN7  MN8      (foot of the n zone)

  S1 and S2: n core MN3/MN4 (one two-finger device, m1 in the middle), p core MP3/MP4 (p1 in the
  middle), feedback MN5 (outer end) and MP5 (above the n core).  MN5's VDD column rises straight
  to the rail at the block's outer end; MP5's VSS column sits over the n core's VSS column and
  reaches it through one Metal2 strap.  The input gate net (n1 / n3) is one poly tree: a bar under
  the p gates, a bar over the n gates and MN3's gate between them; the output (n2 / n4) is one
  Metal1 line through the N/P gap that also carries the feedback gates (MN5 and MP5 share one
  poly contact).  S1 gives n1 high (a contact on the p bar) and n2 low; S2 n3 low (a contact on
  the n bar) and n4 high (its p output column).
  CLK L: MP1 (n1 | D) over MN2 (n2 | nq); CLK R: MP2 (nq | n4) over MN1 (D | n3); one poly strip
  each, both joined by the CLK line.  D runs from MP1 to MN1 and crosses the CLK line on a
  Metal2 bridge at MN1; nq reaches MN9/MP9's gate from MN2 (below) and MP2 (above); nqb reaches
  MN10/MP10's gate from MN9 (below) and from MP9 (above, a poly stub left of MP10); Q_N joins
  MN10 and MP10 on a Metal2 bridge over the gap's lines.

Metal2: four vertical pieces (the two MP5/MP8 VSS straps, the D and the Q_N bridges).  The
internal nodes of the schematic carry labels on Metal1 (8/0), read by Magic's extraction, not by
the kit LVS (pins: Metal1.text only).  Every space below is a rule of tech/rules.yaml; the
asserts check what the geometry must hold."""
import math

from lurdet import tech
from lurdet.layout.layers import LAYERS
from lurdet.layout.magicdev import Device

SITES = 31
DEVICES = [
    Device("MN34", "nmos", w=0.65, l=0.45, nf=2),   # MN3/MN4 and MN6/MN7 (series, m1 / m2 shared)
    Device("MN5", "nmos", w=0.30, l=0.45),          # MN5, MN8
    Device("MP34", "pmos", w=1.69, l=0.40, nf=2),   # MP3/MP4 and MP6/MP7 (series, p1 / p2 shared)
    Device("MP5", "pmos", w=0.30, l=0.40),          # MP5, MP8
    Device("MN1", "nmos", w=1.00, l=0.45),          # MN1, MN2
    Device("MP1", "pmos", w=1.00, l=0.40),          # MP1, MP2, MP9
    Device("MN9", "nmos", w=0.50, l=0.45),
    Device("MN10", "nmos", w=0.74, l=0.45),
    Device("MP10", "pmos", w=1.50, l=0.40),
]
EPS = 1e-6
NODES = ("n1", "n2", "n3", "n4", "nq", "nqb", "p1", "p2", "m1", "m2")


def _c(box):
    return (box[0] + box[2]) / 2


def _down(v, grid=0.005):
    """v rounded down to the manufacturing grid."""
    return math.floor(v / grid + 1e-6) * grid


def _m1_span(lay):
    """(bottom, top) of a Magic device's S/D Metal1 above its Activ's bottom edge, um."""
    c = lay.top_cell()
    a = c.bbox_per_layer(lay.find_layer(*LAYERS["Activ"]))
    m = c.bbox_per_layer(lay.find_layer(*LAYERS["Metal1"]))
    return (m.bottom - a.bottom) * lay.dbu, (m.top - a.bottom) * lay.dbu


def draw(b, dev):
    r = tech.rules()
    z = b.row["zones"]
    H = b.H
    m1b, m1a, cont, cd, m1e = r["M1.b"], r["M1.a"], r["Cnt.a"], r["Cnt.d"], r["M1.c1"]
    gat_b, gat_d, cnt_e, act_b = r["Gat.b"], r["Gat.d"], r["Cnt.e"], r["Act.b"]
    v1, v1c, v1c1, m2c, m2c1 = r["V1.a"], r["V1.c"], r["V1.c1"], r["M2.c"], r["M2.c1"]
    corner = r["TGO.e"]                 # the corner squares: nothing but the row's edges there
    hc = cont / 2
    bar = cont + 2 * cd                 # a poly bar or pad that holds a contact
    yn0, yp1 = z["nmos_activ"][0], z["pmos_activ"][1]
    size = {k: b.activ_size(dev[k]) for k in dev}
    m2 = []                             # our Metal2 boxes (for the pin access check)

    def R(layer, x1, y1, x2, y2):
        b.rect(layer, min(x1, x2), y1, max(x1, x2), y2)

    def via(x, y0, m1box):
        """Via1 of width V1.a, centred on x, from y0 up, inside m1box (V1.c on every side,
        V1.c1 on two opposite sides); returns its box."""
        v = (x - v1 / 2, y0, x + v1 / 2, y0 + v1)
        b.rect("Via1", *v)
        enc = (v[0] - m1box[0], v[1] - m1box[1], m1box[2] - v[2], m1box[3] - v[3])
        assert min(enc) >= v1c - EPS, enc
        assert min(enc[0], enc[2]) >= v1c1 - EPS or min(enc[1], enc[3]) >= v1c1 - EPS, enc
        return v

    def strap(va, vb):
        """Vertical Metal2 over vias va (lower) and vb (upper), endcaps M2.c1 in y."""
        box = (min(va[0], vb[0]) - m2c, va[1] - m2c1, max(va[2], vb[2]) + m2c, vb[3] + m2c1)
        assert box[2] - box[0] >= r["Mn.a"] - EPS
        b.rect("Metal2", *box)
        m2.append(box)
        return box

    def gate_contact(xc, y0, poly=True):
        """Cont centred on xc from y0, Metal1 over it with endcaps in x, poly pad (Cnt.d)."""
        b.rect("Cont", xc - hc, y0, xc + hc, y0 + cont)
        if poly:
            b.rect("GatPoly", xc - hc - cd, y0 - cd, xc + hc + cd, y0 + cont + cd)
        b.rect("Metal1", xc - hc - m1e, y0, xc + hc + m1e, y0 + cont)
        return (xc - hc - m1e, y0, xc + hc + m1e, y0 + cont)

    # ---- the device rows: column centre to Activ edge (e) and column pitch (pn, pp) are the
    # rules' sums Magic's generator draws (Cnt.c + Cnt.a / 2; gate length + 2 Cnt.f + Cnt.a)
    e = r["Cnt.c"] + hc
    pn = r["Gat.a3"] + 2 * r["Cnt.f"] + cont
    pp = r["Gat.a4"] + 2 * r["Cnt.f"] + cont
    gn, gp = r["Gat.a3"] / 2, r["Gat.a4"] / 2
    assert abs(size["MN34"][0] - (2 * e + 2 * pn)) < EPS and abs(size["MP34"][0] - (2 * e + 2 * pp)) < EPS
    assert abs(size["MN5"][0] - (2 * e + pn)) < EPS and abs(size["MP5"][0] - (2 * e + pp)) < EPS
    wn1, wp1 = size["MN1"][0], size["MP1"][0]

    # ---- Schmitt block: columns relative to its outer (MN5 VDD) column -----------------------
    c_vdd_n = 0.0                          # MN5: VDD | gate | m1'
    c_m1p = pn
    c_vss = pn + 2 * e + act_b             # n core: VSS | MN4 | m1 | MN3 | o
    c_m1 = c_vss + pn
    c_on = c_vss + 2 * pn
    c_p1p = c_vss - pp                     # MP5: p1' | gate | VSS (over the n core's VSS column)
    c_vdd_p = c_vss + e + act_b + e        # p core: VDD | MP4 | p1 | MP3 | o
    c_p1 = c_vdd_p + pp
    c_op = c_vdd_p + 2 * pp
    assert c_p1p - e - (c_vdd_n + hc + m1e) >= 0     # MP5's Activ right of MN5's VDD column

    # y: contact rows and lines, from the bottom (n devices at the foot of their zone, p at the top)
    hn = size["MN34"][1]
    na1 = yn0 + hn                                   # n core Activ top
    n_col_bot, n_col_top = (yn0 + v for v in _m1_span(dev["MN34"]))   # S/D Metal1 of the core
    y_m1 = (n_col_top + m1b, n_col_top + m1b + m1a)  # m1 line
    y_o = (y_m1[1] + m1b, y_m1[1] + m1b + m1a)       # output line (n2 / n4), feedback gate contact
    y_p1 = (y_o[1] + m1b, y_o[1] + m1b + m1a)        # p1 line
    pa0 = yp1 - size["MP34"][1]                      # p core Activ bottom
    y_nbar = (na1 + gat_d, na1 + gat_d + bar)        # poly bar over the n gates
    y_pbar = (pa0 - gat_d - bar, pa0 - gat_d)        # poly bar under the p gates

    def schmitt(X, s, ports, g, o, pn_, mn_):
        """One Schmitt stage, x = X + s * rel.  ports: 'g_high' (S1) or 'g_low' (S2)."""
        def x(rel):
            return X + s * rel

        def rr(layer, r1, y1, r2, y2):
            R(layer, x(r1), y1, x(r2), y2)

        def place(name, rel_left, y, w):
            left = x(rel_left) if s > 0 else x(rel_left) - w
            return b.place(name, dev[name], left, y)

        mn5 = place("MN5", c_vdd_n - e, yn0, size["MN5"][0])
        ncore = place("MN34", c_vss - e, yn0, size["MN34"][0])
        mp5 = place("MP5", c_p1p - e, yp1 - size["MP5"][1], size["MP5"][0])
        pcore = place("MP34", c_vdd_p - e, yp1 - size["MP34"][1], size["MP34"][0])
        for pl, cols in ((mn5, (c_vdd_n, c_m1p)), (ncore, (c_vss, c_m1, c_on)),
                         (mp5, (c_p1p, c_vss)), (pcore, (c_vdd_p, c_p1, c_op))):
            got = sorted(_c(c) for c in pl.sd)
            want = sorted(x(c) for c in cols)
            assert all(abs(a - w) < EPS for a, w in zip(got, want)), (pl.name, got, want)
        assert abs(pcore.activ[1] - pa0) < EPS and abs(ncore.activ[3] - na1) < EPS
        p_bot = min(c[1] for c in pcore.sd)            # p core S/D Metal1 bottom
        n_top = max(c[3] for c in ncore.sd)
        assert abs(n_top - n_col_top) < EPS and abs(min(c[1] for c in mn5.sd) - n_col_bot) < EPS
        # MN5's VDD column straight up to the rail (nothing of the p row there)
        rr("Metal1", c_vdd_n - hc - m1e, n_col_bot, c_vdd_n + hc + m1e, H)
        # p core VDD column up to the rail, n core VSS column down to the rail
        rr("Metal1", c_vdd_p - hc - m1e, p_bot, c_vdd_p + hc + m1e, H)
        rr("Metal1", c_vss - hc - m1e, 0, c_vss + hc + m1e, n_top)
        # MP5's VSS column down to the n core's VSS column: Metal2 strap
        va = via(x(c_vss), n_top - v1c1 - v1, (x(c_vss) - hc - m1e, 0, x(c_vss) + hc + m1e, n_top))
        top5 = max(c[3] for c in mp5.sd)
        vb_y0 = top5 - v1c1 - v1
        w5 = 2 * (hc + m1e)
        col5 = (x(c_vss) - hc - m1e, _down(min(vb_y0 - v1c1, top5 - r["M1.d"] / w5)),
                x(c_vss) + hc + m1e, top5)
        R("Metal1", *col5)
        vb = via(x(c_vss), vb_y0, col5)
        strap(va, vb)
        # m1: MN5's inner column and the n core's middle column, over the VSS column
        rr("Metal1", c_m1p - hc - m1e, n_col_bot, c_m1p + hc + m1e, y_m1[1])
        rr("Metal1", c_m1 - hc - m1e, n_col_bot, c_m1 + hc + m1e, y_m1[1])
        rr("Metal1", c_m1p - hc - m1e, y_m1[0], c_m1 + hc + m1e, y_m1[1])
        assert y_m1[0] - n_col_top >= m1b - EPS
        # p1: MP5's inner column down, along the p1 line under the core's VDD column, up the middle
        rr("Metal1", c_p1p - hc - m1e, y_p1[0], c_p1p + hc + m1e, top5)
        rr("Metal1", c_p1 - hc - m1e, y_p1[0], c_p1 + hc + m1e, p_bot + m1a)
        rr("Metal1", c_p1p - hc - m1e, y_p1[0], c_p1 + hc + m1e, y_p1[1])
        assert p_bot - y_p1[1] >= m1b - EPS
        # output: n column up, p column down, the line between them to the feedback contact
        rr("Metal1", c_on - hc - m1e, n_col_bot, c_on + hc + m1e, y_o[1])
        rr("Metal1", c_op - hc - m1e, y_o[0], c_op + hc + m1e, p_bot + m1a)
        # feedback gates: MN5's poly up, MP5's poly down, a bridge at the output line
        gn5 = mn5.gates[0]
        gp5 = mp5.gates[0]
        yb = (y_o[0] - cd, y_o[1] + cd)
        R("GatPoly", gn5[0], gn5[3], gn5[2], yb[1])
        R("GatPoly", gp5[0], yb[0], gp5[2], gp5[1])
        R("GatPoly", min(gn5[0], gp5[0]), yb[0], max(gn5[2], gp5[2]), yb[1])
        # the contact as far into MN5's gate from its VDD column as M1.b asks
        xc = x(c_vdd_n) + s * (hc + m1e + m1b + m1e + hc)
        assert min(gn5[0], gn5[2]) + cd - EPS <= xc - hc and xc + hc <= max(gn5[0], gn5[2]) - cd + EPS
        pad = gate_contact(xc, y_o[0], poly=False)
        R("Metal1", pad[0] if s > 0 else pad[2], y_o[0], x(c_op + hc + m1e), y_o[1])
        assert y_p1[0] - y_o[1] >= m1b - EPS and y_o[0] - y_m1[1] >= m1b - EPS
        # input: poly bars over the n gates and under the p gates, joined along MN3's gate
        ng = sorted(ncore.gates, key=lambda g: s * _c(g))      # MN4 (outer), MN3 (inner)
        pg = sorted(pcore.gates, key=lambda g: s * _c(g))      # MP4, MP3
        R("GatPoly", ng[0][0] if s > 0 else ng[0][2], y_nbar[0], ng[1][2] if s > 0 else ng[1][0],
          y_nbar[1])
        R("GatPoly", pg[0][0] if s > 0 else pg[0][2], y_pbar[0], pg[1][2] if s > 0 else pg[1][0],
          y_pbar[1])
        R("GatPoly", ng[1][0], y_nbar[0], ng[1][2], y_pbar[1])
        ports_out = {}
        if ports == "g_high":
            # n1 on the p bar beyond the p core's output column; n2 leaves on the output line
            xg = x(c_op) + s * (hc + m1e + m1b + m1e + hc)
            R("GatPoly", pg[1][2] if s > 0 else pg[1][0], y_pbar[0], xg + s * (hc + cd), y_pbar[1])
            gpad = gate_contact(xg, (y_pbar[0] + y_pbar[1]) / 2 - hc, poly=False)
            ports_out["g"] = gpad
            ports_out["g_poly_edge"] = xg + s * (hc + cd)
            # n2 leaves the n output column under the p output column's foot, into MN2
            ports_out["o_exit"] = (x(c_on - hc - m1e), y_o[0] - m1b - m1a, y_o[0] - m1b)
        else:
            # n3 on a pad off the n bar, beyond the n core; n4 leaves on the p output column
            xg = x(c_on) + s * g_low_off
            ng_edge = ng[1][2] if s > 0 else ng[1][0]
            R("GatPoly", ng_edge, y_nbar[0], xg + s * (hc + cd), y_nbar[1])
            gy = na1 + cd
            R("GatPoly", xg - hc - cd, na1, xg + hc + cd, na1 + bar)
            assert g_low_off - hc - cd - e >= gat_d - EPS      # its poly pad off the n Activ
            gpad = gate_contact(xg, gy, poly=False)
            assert y_o[0] - gpad[3] >= m1b - EPS
            ports_out["g"] = gpad
            ports_out["g_poly_edge"] = xg + s * (hc + cd)
            ports_out["o_col"] = (min(x(c_op - hc - m1e), x(c_op + hc + m1e)), p_bot,
                                  max(x(c_op - hc - m1e), x(c_op + hc + m1e)), p_bot + m1a)
        ports_out["o_right"] = x(c_op)
        # the far Activ edges (for the spacing to the middle)
        ports_out["n_activ"] = x(c_on + e)
        ports_out["p_activ"] = x(c_op + e)
        ports_out["outer_activ"] = x(c_vdd_n - e)
        # net labels (Metal1 8/0) for the extraction
        b.label(o, x(c_on), (y_o[0] + y_o[1]) / 2)
        b.label(pn_, x((c_p1p + c_p1) / 2), (y_p1[0] + y_p1[1]) / 2)
        b.label(mn_, x((c_m1p + c_m1) / 2), (y_m1[0] + y_m1[1]) / 2)
        ports_out["g_label"] = ((gpad[0] + gpad[2]) / 2, (gpad[1] + gpad[3]) / 2)
        b.label(g, *ports_out["g_label"])
        return ports_out

    # S2's input pad: off its output column by M1.b, off the n Activ by Cnt.e and Gat.d
    g_low_off = max(2 * (hc + m1e) + m1b, e + cnt_e + hc, e + gat_d + hc + cd)

    # ---- S1 at the left edge ---------------------------------------------------------------------
    X1 = corner + e
    s1 = schmitt(X1, +1, "g_high", "n1", "n2", "p1", "m1")
    assert s1["outer_activ"] >= corner - EPS

    # ---- CLK L: MP1 (n1 | D) over MN2 (n2 | nq) ---------------------------------------------------
    xL = s1["g_poly_edge"] + gat_b + gn
    xL = max(xL, s1["n_activ"] + act_b + wn1 / 2, s1["p_activ"] + act_b + wp1 / 2)
    mn2 = b.place("MN1", dev["MN1"], xL - wn1 / 2, yn0)
    mp1 = b.place("MP1", dev["MP1"], xL - wp1 / 2, yp1 - size["MP1"][1])
    n2_n2, n2_nq = mn2.sd
    p1_n1, p1_d = mp1.sd
    gL = (min(mn2.gates[0][0], mp1.gates[0][0]), max(mn2.gates[0][2], mp1.gates[0][2]))
    R("GatPoly", gL[0], mn2.gates[0][3], gL[1], mp1.gates[0][1])
    nL_top = mn2.activ[3]
    # n2: S1's output line into MN2's left column
    ox = s1["o_exit"]
    R("Metal1", ox[0], ox[1], n2_n2[2], ox[2])
    assert ox[2] <= n2_n2[3] + EPS                  # the line ends inside MN2's column
    # n1: S1's input contact up into MP1's left column
    gp = s1["g"]
    R("Metal1", min(gp[0], p1_n1[0]), gp[1], max(gp[2], p1_n1[2]), gp[3])
    R("Metal1", p1_n1[0], gp[1], p1_n1[2], p1_n1[3])

    # the middle's lines (y), from the bottom
    hn9 = size["MN9"][1]
    hn10 = size["MN10"][1]
    y_nql = (yn0 + hn9 + cnt_e, yn0 + hn9 + cnt_e + cont)          # nq to MN9/MP9's gate
    y_nqbn = (yn0 + hn10 + cnt_e, yn0 + hn10 + cnt_e + cont)       # nqb to MN10/MP10's gate
    y_clk0 = max(nL_top + cnt_e, y_nqbn[1] + m1b)                  # CLK over both
    y_clk = (y_clk0, y_clk0 + cont)
    y_d = (y_clk[1] + m1b, y_clk[1] + m1b + m1a)
    y_dpad = (y_d[0], y_d[0] + v1 + 2 * v1c)
    y_nqh = (y_dpad[1] + m1b, y_dpad[1] + m1b + m1a)
    y_nqbp = (y_nqh[1] + m1b, y_nqh[1] + m1b + cont)
    assert yp1 - size["MP1"][1] - y_nqbp[1] >= cnt_e - EPS               # under MP9's Activ

    # ---- MN9/MP9 (nq -> nqb) and MN10/MP10 (nqb -> Q_N) ------------------------------------------
    x9 = xL + wn1 / 2 + act_b + size["MN9"][0] / 2
    x9 = max(x9, xL + wp1 / 2 + act_b + size["MP1"][0] / 2)
    mn9 = b.place("MN9", dev["MN9"], x9 - size["MN9"][0] / 2, yn0)
    mp9 = b.place("MP1", dev["MP1"], x9 - size["MP1"][0] / 2, yp1 - size["MP1"][1])
    # nqb's upper contact: on a poly stub left of MP10, as close to MN9/MP9's gate as Gat.b lets it
    xs = x9 + gn + gat_b + cd + hc
    x10 = max(xs + hc + m1e + m1b + pp / 2 + hc + m1e,       # its Metal1 off MP10's VDD column
              xs + hc + cnt_e + size["MP10"][0] / 2,        # the contact off MP10's Activ
              x9 + size["MN9"][0] / 2 + act_b + size["MN10"][0] / 2)
    mn10 = b.place("MN10", dev["MN10"], x10 - size["MN10"][0] / 2, yn0)
    mp10 = b.place("MP10", dev["MP10"], x10 - size["MP10"][0] / 2, yp1 - size["MP10"][1])
    g9 = (min(mn9.gates[0][0], mp9.gates[0][0]), max(mn9.gates[0][2], mp9.gates[0][2]))
    g10 = (min(mn10.gates[0][0], mp10.gates[0][0]), max(mn10.gates[0][2], mp10.gates[0][2]))
    R("GatPoly", g9[0], mn9.gates[0][3], g9[1], mp9.gates[0][1])
    R("GatPoly", g10[0], mn10.gates[0][3], g10[1], mp10.gates[0][1])
    n9_vss, n9_nqb = mn9.sd
    p9_vdd, p9_nqb = mp9.sd
    n10_vss, n10_q = mn10.sd
    p10_vdd, p10_q = mp10.sd
    R("Metal1", n9_vss[0], 0, n9_vss[2], n9_vss[3])
    R("Metal1", p9_vdd[0], p9_vdd[1], p9_vdd[2], H)
    R("Metal1", n10_vss[0], 0, n10_vss[2], n10_vss[3])
    R("Metal1", p10_vdd[0], p10_vdd[1], p10_vdd[2], H)
    assert y_nql[0] - n9_vss[3] >= m1b - EPS and y_nqbn[0] - n10_vss[3] >= m1b - EPS
    # nq low: MN2's right column to MN9/MP9's gate, the contact off-centre away from nqb
    R("Metal1", n2_nq[0], y_nql[0], n2_nq[2], n2_nq[3])
    xq = n9_nqb[0] - m1b - m1e - hc
    assert xq - hc >= g9[0] + cd - EPS and xq + hc <= g9[1] - cd + EPS
    pq = gate_contact(xq, y_nql[0], poly=False)
    R("Metal1", n2_nq[0], y_nql[0], pq[2], y_nql[1])
    # nqb low: MN9's right column up, along to MN10/MP10's gate
    R("Metal1", n9_nqb[0], n9_nqb[1], n9_nqb[2], y_nqbn[1])
    pb = gate_contact(x10, y_nqbn[0], poly=False)
    R("Metal1", n9_nqb[0], y_nqbn[0], pb[2], y_nqbn[1])
    # nqb high: MP9's right column down to a contact on a poly stub from MN10/MP10's gate
    ps = gate_contact(xs, y_nqbp[0])
    stub = (xs - hc - cd, mp10.activ[1] - gat_d - bar, (g10[0] + g10[1]) / 2, mp10.activ[1] - gat_d)
    assert stub[3] >= y_nqbp[0] - cd + EPS and stub[1] <= mp10.gates[0][1] - EPS
    R("GatPoly", *stub)
    R("Metal1", p9_nqb[0], y_nqbp[0], max(p9_nqb[2], ps[2]), y_nqbp[1])
    R("Metal1", p9_nqb[0], y_nqbp[0], p9_nqb[2], p9_nqb[3])
    assert xs - hc - cd - g9[1] >= gat_b - EPS
    assert mp10.activ[0] - (xs + hc + cd) >= gat_d - EPS and mp10.activ[0] - (xs + hc) >= cnt_e - EPS
    assert p10_vdd[0] - ps[2] >= m1b - EPS
    # nq high: MP2's left column down, along to MN9/MP9's gate (contact centred)
    ph = gate_contact(x9, y_nqh[0], poly=False)

    # ---- CLK R: MP2 (nq | n4) over MN1 (D | n3) -------------------------------------------------
    xR = x10 + size["MN10"][0] / 2 + act_b + wn1 / 2
    xR = max(xR, x10 + size["MP10"][0] / 2 + act_b + wp1 / 2)
    mn1 = b.place("MN1", dev["MN1"], xR - wn1 / 2, yn0)
    mp2 = b.place("MP1", dev["MP1"], xR - wp1 / 2, yp1 - size["MP1"][1])
    n1_d, n1_n3 = mn1.sd
    p2_nq, p2_n4 = mp2.sd
    gR = (min(mn1.gates[0][0], mp2.gates[0][0]), max(mn1.gates[0][2], mp2.gates[0][2]))
    R("GatPoly", gR[0], mn1.gates[0][3], gR[1], mp2.gates[0][1])
    R("Metal1", p2_nq[0], y_nqh[0], p2_nq[2], p2_nq[3])
    R("Metal1", ph[0], y_nqh[0], p2_nq[2], y_nqh[1])
    assert y_nqbp[0] - y_nqh[1] >= m1b - EPS

    # ---- CLK: contacts on both strips, one line -------------------------------------------------
    assert y_clk[0] - nL_top >= cnt_e - EPS and y_clk[0] - mn1.activ[3] >= cnt_e - EPS
    cl = gate_contact(xL, y_clk[0], poly=False)
    cr = gate_contact(xR, y_clk[0], poly=False)
    R("Metal1", cl[0], y_clk[0], cr[2], y_clk[1])
    assert y_clk[0] - y_nqbn[1] >= m1b - EPS

    # ---- D: MP1's right column down, along, over CLK on a Metal2 bridge into MN1's left column ----
    R("Metal1", p1_d[0], y_d[0], p1_d[2], p1_d[3])
    xd = _c(n1_d)
    dpad = (xd - v1 / 2 - v1c1, y_dpad[0], xd + v1 / 2 + v1c1, y_dpad[1])
    R("Metal1", *dpad)
    R("Metal1", p1_d[0], y_d[0], dpad[2], y_d[1])
    vd_hi = via(xd, y_dpad[0] + v1c, dpad)
    vd_lo = via(xd, n1_d[3] - v1c1 - v1, n1_d)
    strap(vd_lo, vd_hi)
    assert y_nqh[0] - y_dpad[1] >= m1b - EPS and y_d[0] - y_clk[1] >= m1b - EPS

    # ---- Q_N: MN10's and MP10's right columns, joined by a Metal2 bridge -------------------------
    vq_lo = via(_c(n10_q), n10_q[3] - v1c1 - v1, n10_q)
    vq_hi = via(_c(p10_q), p10_q[1] + v1c1, p10_q)
    strap(vq_lo, vq_hi)

    # ---- S2 at the right edge, mirrored ---------------------------------------------------------
    X2 = xR + wn1 / 2 + gat_d + (c_on + g_low_off + hc + cd)
    X2 = max(X2, xR + wp1 / 2 + act_b + (c_op + e))
    s2 = schmitt(X2, -1, "g_low", "n3", "n4", "p2", "m2")
    assert b.W - s2["outer_activ"] >= corner - EPS, (b.W, s2["outer_activ"])
    # n3: S2's input pad into MN1's right column
    g2 = s2["g"]
    R("Metal1", n1_n3[0], g2[1], g2[2], g2[3])
    # n4: MP2's right column across to S2's p output column
    oc = s2["o_col"]
    R("Metal1", p2_n4[0], p2_n4[1], oc[2], p2_n4[1] + 2 * m1a)

    # ---- pins (Metal1 + Metal1.pin + Metal1.text) -------------------------------------------------
    site = tech.site()["width"]
    tracks = [site / 2 + k * site for k in range(int(b.W / site))]
    # CLK: the CLK line left of MN9/MP9, grown downward to hold a Via1
    clk = (cl[0], y_clk[1] - v1 - 2 * v1c, n9_vss[0] - m1b, y_clk[1])
    assert clk[1] - n2_nq[3] >= m1b - EPS and clk[1] - y_nql[1] >= m1b - EPS
    b.pin("CLK", *clk)
    # D: MP1's right column, grown left over MP1's gate to the next Metal2 track
    xt = max(t for t in tracks if t < _c(p1_d))
    d = (xt - v1 / 2 - v1c, p1_d[1], p1_d[2], p1_d[3])
    assert d[0] - p1_n1[2] >= m1b - EPS
    b.pin("D", *d)
    # Q_N: MP10's right column, grown left to the next Metal2 track
    xt = max(t for t in tracks if t < _c(p10_q) - 0.05)
    q = (xt - v1 / 2 - v1c, vq_hi[3] + v1c1, p10_q[2], p10_q[3])
    assert q[0] - p10_vdd[2] >= m1b - EPS
    b.pin("Q_N", *q, direction="OUTPUT")
    # every pin keeps a Metal2 track with room for a Via1, reached from the top or bottom edge
    access = {}
    for name, p in (("CLK", clk), ("D", d), ("Q_N", q)):
        assert p[3] - p[1] >= v1 + 2 * v1c - EPS
        for t in tracks:
            if not (p[0] + v1 / 2 + v1c <= t + EPS and t <= p[2] - v1 / 2 - v1c + EPS):
                continue
            hw = v1 / 2 + m2c1 + r["Mn.b"]          # router's via pad and M2 spacing, each side
            for edge, (ylo, yhi) in (("top", (p[3] - v1c - v1 - m2c1, H)),
                                     ("bottom", (0.0, p[1] + v1c + v1 + m2c1))):
                hit = [mb for mb in m2 if mb[2] > t - hw and mb[0] < t + hw
                       and mb[3] + r["Mn.b"] > ylo and mb[1] - r["Mn.b"] < yhi]
                if not hit:
                    access.setdefault(name, (round(t, 3), edge))
        assert name in access, f"pin {name} has no free Metal2 track"

    # ---- net labels of the middle ----------------------------------------------------------------
    b.label("nq", (n2_nq[2] + pq[0]) / 2, (y_nql[0] + y_nql[1]) / 2)
    b.label("nqb", (n9_nqb[2] + pb[0]) / 2, (y_nqbn[0] + y_nqbn[1]) / 2)
    b.finish()
