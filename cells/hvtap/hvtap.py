"""hvtap layout recipe: a substrate tie (P+ Activ in a pSD island) on VSS and an NWell tie (N+
Activ in a hole of the row's pSD) on VDD, each a column of two contacts run to its rail in
Metal1.  3 sites (1.44 um): the row's edges (tech/row.yaml edges) put pSD over the whole upper
zone of every cell, so the NWell tie sits in a pSD hole at least pSD.a from every edge of the cell
(a tap ends each row, where no neighbour's pSD widens the strip beside the hole), which 2 sites
(0.96 um) cannot hold around a contacted tie.  Its Metal1 stays off the side edges
(row.yaml zones.metal1_to_side_fill)."""
from lurdet import tech

SITES = 3
DEVICES = []
ROWS = 2          # contacts per tie
MARGIN = 0.03     # ties kept this far inside their rules (design margin, not a rule)
EPS = 1e-9        # float slack of the rule asserts (every drawn edge is on the 1 nm grid)


def _tie(b, r, xc, y1, rail_y):
    """A column of ROWS contacts on Activ from y1 upward, centred on xc, with Metal1 over them
    run to the rail at rail_y; returns the Activ box."""
    cont, enc = r["Cnt.a"], r["Cnt.c"]
    ys = [y1 + enc + i * (cont + r["Cnt.b"]) for i in range(ROWS)]
    for y in ys:
        b.rect("Cont", xc - cont / 2, y, xc + cont / 2, y + cont)
    a = (xc - cont / 2 - enc, y1, xc + cont / 2 + enc, ys[-1] + cont + enc)
    b.rect("Activ", *a)
    assert (a[2] - a[0]) * (a[3] - a[1]) >= r["Act.d"]
    half = cont / 2 + r["M1.c1"]
    b.rect("Metal1", xc - half, min(ys[0] - r["M1.c1"], rail_y), xc + half,
           max(ys[-1] + cont + r["M1.c1"], rail_y))
    assert xc - half >= b.row["zones"]["metal1_to_side_fill"]
    return a


def draw(b, dev):
    r = tech.rules()
    xc = b.W / 2
    tie_h = 2 * r["Cnt.c"] + ROWS * r["Cnt.a"] + (ROWS - 1) * r["Cnt.b"]
    # substrate tie just above the VSS rail's Metal1 and its pSD, enclosing it by pSD.c1 or more
    # and large enough for pSD.k
    sub = _tie(b, r, xc, b.row["zones"]["nmos_activ"][0] - 2 * MARGIN, 0.0)
    p = r["pSD.c1"] + 2 * MARGIN
    psd = (sub[0] - p, sub[1] - p, sub[2] + p, sub[3] + p)
    assert (psd[2] - psd[0]) * (psd[3] - psd[1]) >= r["pSD.k"]
    b.rect("pSD", *psd)
    # NWell tie below the VDD rail in a hole of the row's pSD: the hole keeps pSD.d1 (and a
    # margin) around the N+ Activ and leaves a pSD strip of at least pSD.a to every cell edge
    # and to the bottom of the row's pSD; the NWell encloses the tie by NW.e1 (DigiBnd value)
    gap = r["pSD.d1"] + MARGIN
    top = b.H - r["pSD.a"] - gap
    assert b.H - top >= r["NW.e1.dig"]
    nt = _tie(b, r, xc, top - tie_h, b.H)
    hole = (nt[0] - gap, nt[1] - gap, nt[2] + gap, nt[3] + gap)
    strips = (hole[0], b.W - hole[2], b.H - hole[3], hole[1] - b.row["zones"]["nwell_y"])
    assert min(strips) >= r["pSD.a"] - EPS, strips
    assert hole[2] - hole[0] >= r["pSD.b"] and (hole[2] - hole[0]) * (hole[3] - hole[1]) >= r["pSD.l"]
    b.finish()
    b.cut("pSD", *hole)
