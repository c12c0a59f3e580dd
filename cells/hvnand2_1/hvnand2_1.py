"""hvnand2_1 layout recipe: Y = !(A & B).  5 sites (2.40 um).

Two-finger hv devices from Magic, one above the other, their gates joined by poly straight
through the N/P gap:

    pMOS (parallel):  VDD | A | Y  | B | VDD       (top of the p zone)
    nMOS (series):    Y   | A | n1 | B | VSS       (bottom of the n zone)

so A's nMOS sits next to the output and B's next to VSS (the stack order the schematic states).
In the gap, from the bottom: the gate contacts of A and B with their pin pads, then a Metal1
bar that joins Y's pMOS drain (middle column) to Y's nMOS drain (left column); the pad of B
reaches up beside the bar, right of Y's pMOS column.  Every space below is M1.b, Cnt.e or Gat.d
from tech/rules.yaml; the asserts check what the geometry must hold."""
from lurdet import tech
from lurdet.layout.magicdev import Device

SITES = 5
DEVICES = [
    Device("MN", "nmos", w=1.20, l=0.45, nf=2),   # w per finger: MN0 (A) and MN1 (B) in series
    Device("MP", "pmos", w=1.50, l=0.40, nf=2),   # MP0 (A) and MP1 (B) in parallel
]
EPS = 1e-9


def draw(b, dev):
    r = tech.rules()
    z = b.row["zones"]
    m1b, cont, cd = r["M1.b"], r["Cnt.a"], r["Cnt.d"]
    m1e = r["M1.c1"]                                   # Metal1 past a contact
    edge = m1b / 2                                     # Metal1 kept this far off the side edges
    wn, _ = b.activ_size(dev["MN"])
    wp, hp = b.activ_size(dev["MP"])
    n = b.place("MN", dev["MN"], (b.W - wn) / 2, z["nmos_activ"][0])
    p = b.place("MP", dev["MP"], (b.W - wp) / 2, z["pmos_activ"][1] - hp)
    assert len(n.gates) == len(p.gates) == 2 and len(n.sd) == len(p.sd) == 3
    assert n.activ[3] <= z["nmos_activ"][1] + EPS and p.activ[1] >= z["pmos_activ"][0] - EPS
    for g in n.gates + p.gates:
        assert g[0] >= z["gate_to_side"] - EPS and b.W - g[2] >= z["gate_to_side"] - EPS
    n_y, n_1, n_ss = n.sd            # nMOS columns: Y, the series node n1, VSS
    p_l, p_y, p_r = p.sd             # pMOS columns: VDD, Y, VDD
    # gates: one poly strip each from the nMOS gate to the pMOS gate, as wide as the wider one
    for ng, pg in zip(n.gates, p.gates):
        b.rect("GatPoly", min(ng[0], pg[0]), ng[3], max(ng[2], pg[2]), pg[1])
    # gate contacts: the lowest row the gap allows (Cnt.e above the n Activ, and their Metal1
    # M1.b above the nMOS columns), each as far right on its gate as Cnt.d lets it
    yc0 = max(n.activ[3] + r["Cnt.e"], n_y[3] + m1b + m1e)
    yc1 = yc0 + cont
    assert yc0 - cd >= n.activ[3] + r["Gat.d"] - EPS
    pads = {}
    for name, g in (("A", n.gates[0]), ("B", n.gates[1])):
        xc1 = min(ng[2] for ng in (g,)) - cd
        xc0 = xc1 - cont
        b.rect("Cont", xc0, yc0, xc1, yc1)
        b.rect("GatPoly", xc0 - cd, yc0 - cd, xc1 + cd, yc1 + cd)
        pads[name] = (xc0 - m1e, yc0 - m1e, xc1 + m1e, yc1 + m1e)
    # Y: the nMOS column up to a bar under the pMOS columns, the pMOS middle column down to it
    bar_y0 = pads["A"][3] + m1b
    bar_y1 = p_l[1] - m1b
    assert bar_y1 - bar_y0 >= r["M1.a"] - EPS
    b.rect("Metal1", n_y[0], n_y[1], n_y[2], bar_y1)
    b.rect("Metal1", p_y[0], bar_y0, p_y[2], p_y[3])
    b.pin("Y", edge, bar_y0, p_y[2], bar_y1, direction="OUTPUT")
    # A's pad: from M1.b right of Y's column to M1.b left of B's pad
    ax0 = n_y[2] + m1b
    assert pads["A"][0] >= ax0 - EPS
    bx0 = pads["B"][0]
    assert bx0 - p_y[2] >= m1b - EPS                       # B's pad beside Y's pMOS column
    b.pin("A", ax0, pads["A"][1], bx0 - m1b, pads["A"][3])
    # B's pad: up beside the bar to M1.b under the pMOS columns, right to the edge margin
    b.pin("B", bx0, pads["B"][1], b.W - edge, p_r[1] - m1b)
    # sources: nMOS VSS column to the VSS rail, pMOS outer columns to the VDD rail
    b.rect("Metal1", n_ss[0], 0, n_ss[2], n_ss[3])
    for c in (p_l, p_r):
        b.rect("Metal1", c[0], c[1], c[2], b.H)
    assert n_1[3] + m1b <= pads["A"][1] + EPS             # n1 stays off A's pad
    b.finish()
