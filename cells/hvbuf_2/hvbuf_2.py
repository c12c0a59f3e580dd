"""hvbuf_2 layout recipe: Y = A, drive 2.  9 sites (4.32 um): three inverter stages of hvinv_1's
geometry, each in a 3-site frame, drawn here (no cell is copied):

    frame 0 (as hvinv_1):     A -> an           source side left, drain stripe right
    frame 1 (as hvinv_1):     an -> Y           its input stripe is joined to an by Metal1
    frame 2 (hvinv_1 mirrored): an -> Y         drain stripe left (joined to frame 1's), gate
                                                joined to frame 1's gate by GatPoly in the gap

So the cell's left side draws what hvinv_1's left side draws and its right side what hvinv_1's
left side draws mirrored: both sides fall in hvinv_1's left-corner group (the abutment gate's
corner layout gains no group)."""
from lurdet import tech
from lurdet.layout.magicdev import Device

FRAME = 3                     # sites per stage, as hvinv_1
SITES = 3 * FRAME
DEVICES = [
    Device("MN0", "nmos", w=0.74, l=0.45), Device("MP0", "pmos", w=1.50, l=0.40),
    Device("MN1", "nmos", w=0.74, l=0.45), Device("MP1", "pmos", w=1.50, l=0.40),
    Device("MN2", "nmos", w=0.74, l=0.45), Device("MP2", "pmos", w=1.50, l=0.40),
]


def stage(b, dev, k, mirror, contact):
    """Draw stage k in frame k; return its boxes: input stripe (or None), output stripe, gate
    strip, gap centre y."""
    r = tech.rules()
    z = b.row["zones"]
    cont, m1w = r["Cnt.a"], r["Cnt.a"] + 2 * r["M1.c1"]
    fw = FRAME * tech.site()["width"]
    x0 = k * fw
    wn, _ = b.activ_size(dev[f"MN{k}"])
    wp, hp = b.activ_size(dev[f"MP{k}"])
    n = b.place(f"MN{k}", dev[f"MN{k}"], x0 + (fw - wn) / 2, z["nmos_activ"][0])
    p = b.place(f"MP{k}", dev[f"MP{k}"], x0 + (fw - wp) / 2, z["pmos_activ"][1] - hp)
    ng, pg = n.gates[0], p.gates[0]
    # source columns on the frame's outer side: left unless mirrored
    (ns, nd), (ps, pd) = ((n.sd[0], n.sd[-1]), (p.sd[0], p.sd[-1]))
    if mirror:
        ns, nd, ps, pd = nd, ns, pd, ps
    gate = (min(ng[0], pg[0]), ng[3], max(ng[2], pg[2]), pg[1])
    b.rect("GatPoly", *gate)
    yc = (n.activ[3] + p.activ[1]) / 2
    inp = None
    if contact:
        xc = (ns[0] + ns[2]) / 2
        b.rect("Cont", xc - cont / 2, yc - cont / 2, xc + cont / 2, yc + cont / 2)
        pad_x = (xc - cont / 2 - r["Cnt.d"], pg[0]) if not mirror else (pg[2], xc + cont / 2 + r["Cnt.d"])
        b.rect("GatPoly", pad_x[0], yc - cont / 2 - r["Cnt.d"], pad_x[1], yc + cont / 2 + r["Cnt.d"])
        inp = (xc - m1w / 2, ns[3] + r["M1.b"], xc + m1w / 2, ps[1] - r["M1.b"])
    # sources to the rails
    b.rect("Metal1", ns[0], 0, ns[2], ns[3])
    b.rect("Metal1", ps[0], ps[1], ps[2], b.H)
    # drain stripe from drain to drain
    x1 = min(nd[0], pd[0]) if not mirror else max(nd[2], pd[2]) - m1w
    out = (x1, nd[1], x1 + m1w, pd[3])
    b.rect("Metal1", *out)
    return {"in": inp, "out": out, "gate": gate, "yc": yc, "n": n, "p": p}


def draw(b, dev):
    r = tech.rules()
    cont = r["Cnt.a"]
    s0 = stage(b, dev, 0, False, True)
    s1 = stage(b, dev, 1, False, True)
    s2 = stage(b, dev, 2, True, False)
    yc = s0["yc"]
    n_top = max(s["n"].activ[3] for s in (s0, s1, s2))
    p_bot = min(s["p"].activ[1] for s in (s0, s1, s2))
    # the gap row the bars use: the contacts' Metal1 height, M1.b clear of the source columns
    m1h = cont + 2 * r["M1.c1"]
    by0, by1 = yc - m1h / 2, yc + m1h / 2
    # A: frame 0's input stripe
    b.pin("A", *s0["in"])
    # an: frame 0's drain stripe -> frame 1's input stripe (Metal1 bar), frame 1's gate ->
    # frame 2's gate (GatPoly bar at the pad's height, Gat.d clear of the Activ)
    o0, i1 = s0["out"], s1["in"]
    b.rect("Metal1", *i1)
    b.rect("Metal1", o0[0], by0, i1[2], by1)
    pad = cont / 2 + r["Cnt.d"]
    assert yc - pad >= n_top + r["Gat.d"] - 1e-9 and yc + pad <= p_bot - r["Gat.d"] + 1e-9
    b.rect("GatPoly", s1["gate"][0], yc - pad, s2["gate"][2], yc + pad)
    # Y: frame 1's and frame 2's drain stripes, joined in the gap; the pin is the bar
    o1, o2 = s1["out"], s2["out"]
    assert o2[0] - o1[2] >= r["M1.b"] - 1e-9 or o2[0] <= o1[2]
    b.pin("Y", o1[0], by0, o2[2], by1, direction="OUTPUT")
    # spaces the bars must keep: an's bar from frame 1's source columns (above and below)
    for s in (s1,):
        ns = s["n"].sd[0]
        assert by0 - ns[3] >= r["M1.b"] - 1e-9
    b.finish()
