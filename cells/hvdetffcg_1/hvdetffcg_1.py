"""hvdetffcg_1 layout recipe: the clock-gated DETFF with reset (hand schematic hvdetffcg_1.cdl).

WORK IN PROGRESS, not in tech/cells.txt, so `make` does not build it and no gate runs on it
(GAPS.md G9).  Kit LVS clean against the schematic and kit DRC clean in a row tap + cell + tap;
what is open: the abutment layouts' generator (lurdet/abutment.py) needs two of the widest cells
and a tap within the tap distance, which no cell over 39 sites meets; ngspice on this extraction
took D wrongly at 6 of 30 edges at typ and 12 at slow (bench or circuit: not yet known); the
damaged LVS copies and the full test modules have not run.

78 sites (37.44 um x 4.62 um), the widest tapless cell that fits between two taps (the row's tap
rule from LU.a / LU.b: 38.88 um centre to centre, less a 3-site tap).

Seventy hv devices from Magic (one prototype per width), all widths as in the schematic.  Left to
right (ORDER; '~' a pair mirrored, drain and source swapped): the CB and PHB inverters, the clock
latch mirrored (its CLK end next to the phase latch's, one diffusion through both), the phase
latch, the EN inverter, the comparator (rail to rail in both rows), the C inverter, hvdetffr_1's
core on C / CB, the output inverter.  A pair whose n and p gates are the same net is one gate
column; a pair of different nets gets an n-only and a p-only column (the other row's diffusion
runs on under it, STAG apart), except where the n net's slot lies at least two below the p
net's: there the two gates share one x (a split column, MERGE, chosen from PREFER's slots, also
across neighbouring pairs).  Uncontacted series nodes between equal widths at Gat.b1.

Routing: seven horizontal Metal1 slots between the n and p contact rows, one trunk per net on the
slot PREFER gives it (the rest first fit from the left); every gate contacted on its trunk
(a Metal2 hop from a free slot where the trunk cannot be contacted); S/D contacts reach their
trunk by a vertical Metal2 (a Via1 in the contact row, one on the trunk).  Horizontal Metal2 runs (LEF obstructions): one track above the p contact row
(H - Mn.b/2 - Mn.a .. H - Mn.b/2; the p-row Via1 sit PV_DOWN below the contact centre to leave
Mn.b), used by YE (the comparator's p-side node, about 3.4 um, between its two p contacts) and D
(a stub over its one S/D column joining the n and p contacts' Metal2).  Internal nets labelled
on their trunks (Metal1 8/0); pins CLK, RESET_B on their trunks over a free Metal2 track, D on
its p-row pad widened to a track, Q on the strap at the right end.  Nothing but the row's layers
within CORNER of a corner."""
import klayout.db as kdb

from lurdet import tech
from lurdet.layout.magicdev import Device

SITES = 78
NW = (0.35, 0.40, 0.45, 0.50, 0.60, 0.74)
PW = (0.45, 0.60, 0.74, 0.90, 1.00, 1.20)
DEVICES = [Device(f"N{round(w * 100):03d}", "nmos", w=w, l=0.45) for w in NW] + \
          [Device(f"P{round(w * 100):03d}", "pmos", w=w, l=0.40) for w in PW]
CORNER = 0.86     # nothing but the row's layers within this distance of a corner (x and y)
EPS = 1e-9
NC_OFF = 0.10     # n S/D contact bottom above the n Activ's bottom
PC_OFF = 0.16     # p S/D contact top below the p Activ's top
STAG = 0.63       # an n-only gate to a p-only gate: Gat.b between the strips
PV_DOWN = 0.02    # p-row Via1 below the p contact's centre (room for the Metal2 run above)

# gate columns: (name, n device (left, gate, right, w), p device (left, gate, right, w), breaks
# before this column in the rows listed)
_COLS = [
    # phase latch: PH = CLK xor C while EN = 0, held while EN = 1
    ("P1", ("CLK", "ENB", "XP1", 0.35), ("CLK", "EN", "XP2", 0.45), "np"),
    ("P2", ("XP1", "CB", "PH", 0.35), ("XP2", "C", "PH", 0.45), ""),
    ("PF2", ("PH", "EN", "FNP", 0.35), ("PH", "ENB", "FPP", 0.45), ""),
    ("PF1", ("FNP", "PHB", "VSS", 0.35), ("FPP", "PHB", "VDD", 0.45), ""),
    ("P3", ("VSS", "CLK", "ZP1", 0.35), ("VDD", "CLK", "YP1", 0.45), ""),
    ("P4", ("ZP1", "ENB", "ZP2", 0.35), ("YP1", "EN", "YP2", 0.45), ""),
    ("P5", ("ZP2", "C", "PH", 0.35), ("YP2", "CB", "PH", 0.45), ""),
    # clock latch: CL = CLK xor PH while EN = 1, held while EN = 0
    ("C1", ("CLK", "EN", "XC1", 0.50), ("CLK", "ENB", "XC2", 0.74), ""),
    ("C2", ("XC1", "PHB", "CL", 0.35), ("XC2", "PH", "CL", 0.45), ""),
    ("CF2", ("CL", "ENB", "FNC", 0.35), ("CL", "EN", "FPC", 0.45), ""),
    ("CF1", ("FNC", "CB", "VSS", 0.35), ("FPC", "CB", "VDD", 0.45), ""),
    ("C3", ("VSS", "CLK", "ZC1", 0.50), ("VDD", "CLK", "YC1", 0.74), ""),
    ("C4", ("ZC1", "EN", "ZC2", 0.50), ("YC1", "ENB", "YC2", 0.74), ""),
    ("C5", ("ZC2", "PH", "CL", 0.35), ("YC2", "PHB", "CL", 0.45), ""),
    # CB = !CL, C = !CB; EN = !ENB, PHB = !PH
    ("ICB", ("CB", "CL", "VSS", 0.45), ("CB", "CL", "VDD", 0.74), ""),
    ("IPH", ("VSS", "PH", "PHB", 0.35), ("VDD", "PH", "PHB", 0.45), ""),
    ("IC", ("VSS", "CB", "C", 0.50), ("VDD", "CB", "C", 0.90), ""),
    ("IEN", ("EN", "ENB", "VSS", 0.35), ("EN", "ENB", "VDD", 0.45), ""),
    # comparator: ENB = !(LAB.LB + LA.LBB)
    ("E2", ("VSS", "LB", "XE1", 0.35), ("VDD", "LB", "YE", 0.45), "np"),
    ("E1", ("XE1", "LAB", "ENB", 0.35), ("YE", "LBB", "ENB", 0.45), ""),
    ("E3", ("ENB", "LA", "XE2", 0.35), ("ENB", "LA", "YE", 0.45), ""),
    ("E4", ("XE2", "LBB", "VSS", 0.35), ("YE", "LAB", "VDD", 0.45), ""),
    # core: hvdetffr_1's latches on C / CB
    ("G1", ("LBB", "LB", "XB", 0.74), ("VDD", "LB", "LBB", 0.74), "n"),
    ("G2", ("XB", "RESET_B", "VSS", 0.74), ("LBB", "RESET_B", "VDD", 1.00), ""),
    ("G3", ("VSS", "LAB", "FNA", 0.40), ("VDD", "LBB", "FPB", 0.60), ""),
    ("G4", ("FNA", "C", "LA", 0.35), ("FPB", "C", "LB", 0.45), ""),
    ("G5", ("LA", "CB", "D", 0.35), ("LB", "CB", "D", 0.45), ""),
    ("G6", ("D", "C", "LB", 0.35), ("D", "C", "LA", 0.45), ""),
    ("G7", ("LB", "CB", "FNB", 0.35), ("LA", "CB", "FPA", 0.45), ""),
    ("G8", ("FNB", "LBB", "VSS", 0.45), ("FPA", "LAB", "VDD", 0.90), ""),
    ("G9", ("VSS", "RESET_B", "XA", 0.74), ("VDD", "RESET_B", "LAB", 1.00), ""),
    ("G10", ("XA", "LA", "LAB", 0.74), ("LAB", "LA", "VDD", 0.74), ""),
    ("GM1", ("LAB", "C", "QB", 0.35), ("LBB", "C", "QB", 0.45), "np"),
    ("GM2", ("QB", "CB", "LBB", 0.35), ("QB", "CB", "LAB", 0.45), ""),
    ("GQ", ("VSS", "QB", "Q", 0.60), ("VDD", "QB", "Q", 1.20), "np"),
]
ORDER = ["ICB", "IPH",
         "C5~", "C4~", "C3~", "CF1~", "CF2~", "C2~", "C1~",
         "P1", "P2", "PF2", "PF1", "P3", "P4", "P5", "IEN",
         "E2", "E1", "E3", "E4", "IC",
         "G1", "G2", "G3", "G4", "G5", "G6", "G7", "G8", "G9", "G10", "GM1", "GM2", "GQ"]


def _cols():
    """The columns in ORDER: one per n/p pair of one gate net, an n-only and a p-only column
    where the pair's gates are different nets (the other row's diffusion runs on under it)."""
    by = {c[0]: c for c in _COLS}
    out = []
    for k in ORDER:
        name, n, p, _ = by[k.rstrip("~")]
        if k.endswith("~"):             # the pair mirrored (drain and source swapped)
            n, p = (n[2], n[1], n[0], n[3]), (p[2], p[1], p[0], p[3])
        if n[1] == p[1]:
            out.append((name, n, p))
        else:
            out.append((name + "n", n, None))
            out.append((name + "p", None, p))
    return out


COLS = _cols()
PORTS = ("CLK", "D", "RESET_B", "Q")
RAILS = {"n": "VSS", "p": "VDD"}
# slot preferences of some nets (first tried first); the rest take the first slot that fits
PREFER = {"CB": [1], "PH": [2], "EN": [3], "PHB": [4], "CL": [5], "ENB": [6], "CLK": [7],
          "C": [5], "LBB": [2], "LA": [3], "LAB": [4], "LB": [7], "RESET_B": [6], "QB": [3]}
BUSNETS = ("YE", "D")
BUS = 8
SERIES = ("X", "Y", "Z", "F")     # first letters of the uncontacted series nodes (not YE)


def _merge():
    """Neighbour columns, one n-only and one p-only, drawn at one x (a split column): where the
    n gate's net lies at least two slots below the p gate's (PREFER's first slot)."""
    out, used = set(), set()
    for a_, c_ in zip(COLS, COLS[1:]):
        if a_[0] in used:
            continue
        for nn, pp in ((a_[1], c_[2]), (c_[1], a_[2])):
            single = all((x_[1] is None) != (x_[2] is None) for x_ in (a_, c_))
            if single and nn is not None and pp is not None \
                    and PREFER[nn[1]][0] + 2 <= PREFER[pp[1]][0]:
                out.add(c_[0])
                used |= {a_[0], c_[0]}
                break
    return out


MERGE = _merge()      # columns drawn at the x of the column before


def key(row, w):
    return f"{'N' if row == 'n' else 'P'}{round(w * 100):03d}"


def draw(b, dev):
    r = tech.rules()
    z = b.row["zones"]
    W, H = b.W, b.H
    cont, cd, ce, cf, cc = r["Cnt.a"], r["Cnt.d"], r["Cnt.e"], r["Cnt.f"], r["Cnt.c"]
    m1b, m1e, m1a = r["M1.b"], r["M1.c1"], r["M1.a"]
    v1, v1c, v1c1, m2c1, mna, mnb = r["V1.a"], r["V1.c"], r["V1.c1"], r["M2.c1"], r["Mn.a"], r["Mn.b"]
    gatc, gatd, actb, gatb = r["Gat.c"], r["Gat.d"], r["Act.b"], r["Gat.b"]
    gatb1 = r["Gat.b1"]
    m1d, m2d = r["M1.d"], r["M2.d"]
    ln, lp = r["Gat.a3"], r["Gat.a4"]
    hc = cont / 2
    ny0, py1 = z["nmos_activ"][0], z["pmos_activ"][1]
    size = {k: b.activ_size(dev[k]) for k in dev}
    for k in dev:
        need = (NC_OFF if k.startswith("N") else PC_OFF) + cont + cc
        assert size[k][1] >= need - EPS, (k, size[k], need)

    def gate_off(k):
        top = dev[k].top_cell()
        a = top.bbox_per_layer(dev[k].find_layer(1, 0))
        return min(s.bbox().left for s in top.shapes(dev[k].find_layer(5, 0)).each()) / 1000 \
            - a.left / 1000

    names = [c[0] for c in COLS]
    col = {c[0]: c for c in COLS}
    RI = {"n": 1, "p": 2}
    # per row: the columns with a device in that row, and the breaks (a new diffusion)
    seq = {r_: [c[0] for c in COLS if c[RI[r_]] is not None] for r_ in "np"}
    brk = {r_: set() for r_ in "np"}
    for r_ in "np":
        for a_, c_ in zip(seq[r_], seq[r_][1:]):
            if col[a_][RI[r_]][2] != col[c_][RI[r_]][0]:
                brk[r_].add(c_)

    # ---- gate x: pitch from the rules (hvdetffr_1's) -------------------------------------------
    sd = cf + cont + cf
    side = cf + hc
    act_end = side + hc + cc
    g = {}
    for i, (name, n, p) in enumerate(COLS):
        if i == 0:
            g[name] = tech.snap(CORNER + act_end + ln / 2)
            continue
        pv = col[names[i - 1]]
        share = any(pv[RI[r_]] is not None and col[name][RI[r_]] is not None for r_ in "np")
        if name in MERGE:
            x = g[names[i - 1]]                  # a split column: n and p gate at one x
        elif not share:
            x = g[names[i - 1]] + STAG
        else:
            x = g[names[i - 1]]                  # the rows' own steps below
        for r_ in "np":
            d = col[name][RI[r_]]
            k = seq[r_].index(name) if d is not None else 0
            if d is None or k == 0:
                continue
            j = seq[r_][k - 1]
            if name in brk[r_]:
                step = ln + 2 * act_end + actb
            elif col[j][RI[r_]][3] != d[3]:
                step = ln + act_end + gatd
            elif d[0][0] in SERIES and d[0] != "YE":
                step = ln + gatb1                # uncontacted: Gat.b1 between the gates
            else:
                step = ln + sd
            x = max(x, g[j] + step)
        g[name] = tech.snap(x)
        if name in MERGE:
            g[names[i - 1]] = g[name]

    # ---- devices -------------------------------------------------------------------------------
    P = {}
    for name, n, p in COLS:
        if n is not None:
            kn = key("n", n[3])
            P["n" + name] = b.place("n" + name, dev[kn], g[name] - ln / 2 - gate_off(kn), ny0)
        if p is not None:
            kp = key("p", p[3])
            P["p" + name] = b.place("p" + name, dev[kp], g[name] - lp / 2 - gate_off(kp),
                                    py1 - size[kp][1])
    for k, pl in P.items():
        assert pl.activ[0] >= CORNER - EPS and pl.activ[2] <= W - CORNER + EPS, (k, pl.activ, W)
    b.top.shapes(b.L("Cont")).clear()
    b.top.shapes(b.L("Metal1")).clear()
    for r_ in "np":
        for a_, c_ in zip(seq[r_], seq[r_][1:]):
            if c_ in brk[r_]:
                continue
            A, C = P[r_ + a_].activ, P[r_ + c_].activ
            b.rect("Activ", A[2] - 0.3, max(A[1], C[1]), C[0] + 0.3, min(A[3], C[3]))
    ntop, pbot = {}, {}
    for name in names:
        # the own device's Activ edge, or the other row's diffusion passing under the column
        for r_, dct, ix, f in (("n", ntop, 3, max), ("p", pbot, 1, min)):
            if col[name][RI[r_]] is not None:
                dct[name] = P[r_ + name].activ[ix]
                continue
            xs_ = [g[c_] for c_ in seq[r_]]
            left = [c_ for c_ in seq[r_] if g[c_] <= g[name] + EPS]
            right = [c_ for c_ in seq[r_] if g[c_] >= g[name] - EPS]
            nb = ([left[-1]] if left else []) + ([right[0]] if right else [])
            dct[name] = f(P[r_ + c_].activ[ix] for c_ in nb) if nb else (ny0 if r_ == "n" else py1)

    # ---- slots ---------------------------------------------------------------------------------
    hl = v1 + 2 * v1c
    nc0 = ny0 + NC_OFF
    pc1 = py1 - PC_OFF
    n_m1top = nc0 + cont + 0.025 + v1c
    L1 = tech.snap(n_m1top + m1b)
    NS = 7
    L = {i + 1: round(L1 + i * (hl + m1b), 4) for i in range(NS)}
    p_m1bot = pc1 - cont - 0.025 - v1c - 0.20
    assert L[NS] + hl + m1b <= p_m1bot + EPS, (L[NS], p_m1bot)
    nvy = (nc0 + cont / 2 - v1 / 2, nc0 + cont / 2 + v1 / 2)
    pvy = (pc1 - cont / 2 - v1 / 2 - PV_DOWN, pc1 - cont / 2 + v1 / 2 - PV_DOWN)
    # the Metal2 run above the p contact row: Mn.b off the p-row vias' Metal2 and half of Mn.b
    # off the top edge (the row above is flipped: its run mirrors ours)
    bus = (tech.snap(H - mnb / 2 - mna), tech.snap(H - mnb / 2))
    assert bus[0] >= pvy[1] + m2c1 + mnb - EPS, (bus, pvy)
    npad = (tech.snap(L1 - m1b - 0.235), L1 - m1b)      # n-row pad: y range (area M1.d)
    ppad = (pvy[0] - 0.25, pc1 + 0.01)
    half = v1 / 2 + v1c1                                   # via pad half width

    def cy(s):                                             # contact bottom on slot s
        return L[s] + (hl - cont) / 2

    def contactable(k, row, s):
        if s == BUS:
            return False
        y = cy(s)
        if row == "n":
            return y >= ntop[k] + ce - EPS
        return y + cont + ce <= pbot[k] + EPS

    # ---- S/D columns -----------------------------------------------------------------------------
    # (row, x, net): contacts at every S/D column whose net is not a series node
    cols = []
    for row in "np":
        lg = ln if row == "n" else lp
        sq = seq[row]
        for i, name in enumerate(sq):
            d = col[name][RI[row]]
            if i == 0 or name in brk[row]:
                cols.append((row, g[name] - lg / 2 - side, d[0]))
            if i == len(sq) - 1 or sq[i + 1] in brk[row]:
                cols.append((row, g[name] + lg / 2 + side, d[2]))
            else:
                cols.append((row, (g[name] + g[sq[i + 1]]) / 2, d[2]))
    count = {}
    for row, x, net in cols:
        count[net] = count.get(net, 0) + 1
    gates = {}
    for name, n, p in COLS:
        for d in (n, p):
            if d is not None:
                gates[d[1]] = gates.get(d[1], 0) + 1
    series = {net for net, k in count.items()
              if k == 1 and net not in gates and net not in PORTS and net not in RAILS.values()}
    sdpins = [(row, round(x, 4), net) for row, x, net in cols if net not in series]

    # ---- occupancy -------------------------------------------------------------------------------
    slot_occ = {s: [] for s in L}          # (x0, x1, net) Metal1 on slot s
    zone_occ = {"n": [], "p": []}          # Metal1 in the contact rows
    m2_occ = []                            # (x, y0, y1, net)

    def free_iv(lst, x0, x1, net, sp=m1b):
        return all(net == o or x1 + sp <= a + EPS or b_ + sp <= x0 + EPS for a, b_, o in lst)

    def m2_free(x, y0, y1, net):
        for ox, oy0, oy1, on in m2_occ:
            if on == net and abs(ox - x) < EPS:
                continue
            if abs(ox - x) < mna + mnb - EPS and y0 < oy1 + mnb - EPS and oy0 < y1 + mnb - EPS:
                return False
        return True

    def m2_span(ya, yb):
        """Metal2 y range over two vias ya..yb (via bottom / via top), at least M2.d long."""
        y0, y1 = ya - m2c1, yb + m2c1
        need = m2d / mna
        if y1 - y0 < need:
            grow = (need - (y1 - y0)) / 2 + 0.005
            y0, y1 = y0 - grow, y1 + grow
        return tech.snap(y0), tech.snap(y1)

    # rails: S/D columns of VSS (n) and VDD (p)
    for row, x, net in sdpins:
        if net == RAILS[row]:
            zone_occ[row].append((x - hc - m1e, x + hc + m1e, net))
    # the Q strap reserves every slot at the right end
    qcols = [(row, x) for row, x, net in sdpins if net == "Q"]
    # the strap: a bar over the right column of the two (Metal1 0.01 past its contact's left
    # edge: the endcap is in y), the other column's contact pad joined to it
    qx0 = max(x for _, x in qcols) - hc - 0.01
    qx1 = max(x for _, x in qcols) + hc + m1e
    for s in L:
        slot_occ[s].append((qx0, qx1, "Q"))
    for row, x in qcols:
        zone_occ[row].append((min(qx0, x - hc - m1e), qx1, "Q"))

    # ---- nets: pins and spans --------------------------------------------------------------------
    nets = {}
    for row, x, net in sdpins:
        if net in RAILS.values() or net == "Q":
            continue
        nets.setdefault(net, {"sd": [], "g": []})["sd"].append((row, x))
    for name, n, p in COLS:
        rows = ("n" if n is not None else "") + ("p" if p is not None else "")
        net = (n or p)[1]
        nets.setdefault(net, {"sd": [], "g": []})["g"].append((name, rows))

    def span(net):
        xs_ = [(x, 0.47) for _, x in nets[net]["sd"]] + [(g[k], half) for k, _ in nets[net]["g"]]
        return min(x - m for x, m in xs_), max(x + m for x, m in xs_)

    trunk = {}
    tpts = {net: [] for net in nets}
    order = sorted(nets, key=lambda n_: span(n_)[0])
    for net in BUSNETS:
        x0, x1 = span(net)
        trunk[net] = BUS
    for net in order:
        if net in BUSNETS:
            continue
        x0, x1 = span(net)
        prefs = PREFER.get(net, []) + [s for s in sorted(L, reverse=True) if s not in PREFER.get(net, [])]

        def cost(s):
            c = 0
            for k, rw in nets[net]["g"]:
                ok = all(contactable(k, q, s) for q in "np")
                c += 0 if ok else 1
            return c
        cands = [s for s in prefs if free_iv(slot_occ[s], x0, x1, net)]
        assert cands, ("no slot for", net, x0, x1, {s_: [(round(a_, 2), round(c_, 2), o) for a_, c_, o in v] for s_, v in slot_occ.items()})
        s = min(cands, key=lambda s_: (s_ not in PREFER.get(net, []), cost(s_), prefs.index(s_)))
        trunk[net] = s
        slot_occ[s].append((x0, x1, net))

    # ---- primitives ------------------------------------------------------------------------------
    def m1(x1, y1, x2, y2):
        b.rect("Metal1", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    vias = set()

    def via_free(x, y0):
        """No other Via1 nearer than V1.b (one at the same place is the same via)."""
        for ox, oy in vias:
            if abs(ox - x) < EPS and abs(oy - y0) < EPS:
                continue
            if abs(ox - x) < v1 + r["V1.b"] - EPS and abs(oy - y0) < v1 + r["V1.b"] - EPS:
                return False
        return True

    def via_at(x, y0):
        key_ = (round(x, 4), round(y0, 4))
        if key_ in vias:
            return
        vias.add(key_)
        b.rect("Via1", x - v1 / 2, y0, x + v1 / 2, y0 + v1)

    def vslot(x, s):
        via_at(x, L[s] + v1c)
        m1(x - half, L[s], x + half, L[s] + hl)
        return L[s] + v1c, L[s] + v1c + v1

    def m2(x, y0, y1, net):
        b.rect("Metal2", x - mna / 2, y0, x + mna / 2, y1)
        m2_occ.append((x, y0, y1, net))

    def pcon(k, s):
        x = g[k]
        y = cy(s)
        b.rect("Cont", x - hc, y, x + hc, y + cont)
        b.rect("GatPoly", x - hc - cd, y - cd, x + hc + cd, y + cont + cd)
        m1(x - hc - m1e, L[s], x + hc + m1e, L[s] + hl)

    # ---- gates: contact slots --------------------------------------------------------------------
    gslot = {}                   # (column, 'n'|'p'|'np') -> slot of its contact
    hops = []                    # (x, slot of the contact, trunk slot, net)

    def stub_free(x, s, net):
        return free_iv(slot_occ[s], x - half, x + half, net)

    def hop_y(s, t):
        """Metal2 y range of a hop from a contact on slot s to the trunk slot t."""
        if t == BUS:
            return tech.snap(L[s] + v1c - m2c1), bus[1]
        lo, hi = min(s, t), max(s, t)
        return m2_span(L[lo] + v1c, L[hi] + v1c + v1)

    def hop_pad(x, xc):
        """The pad on the contact's slot: the contact's and the via's, at least M1.d in area."""
        lo, hi = min(x, xc) - half, max(x, xc) + half
        grow = max(0.0, m1d / hl + 0.02 - (hi - lo))
        return tech.snap(lo - grow / 2), tech.snap(hi + grow / 2)

    def hop_ok(x, xc, s, t, net):
        """A hop at x from the contact at xc on slot s to trunk t: the pads and the Metal2 free."""
        if not free_iv(slot_occ[s], *hop_pad(x, xc), net):
            return False
        if not via_free(x, L[s] + v1c) or (t != BUS and not via_free(x, L[t] + v1c)):
            return False
        if t != BUS and not free_iv(slot_occ[t], x - half, x + half, net):
            return False
        y0, y1 = hop_y(s, t)
        return m2_free(x, y0, y1, net)

    buslab = {}

    def hop(x, xc, s, t, net):
        """Draw the hop: a pad on slot s from the contact at xc to x, Via1 there, Metal2 to the
        trunk (a Via1 on slot t, or the Metal2 run)."""
        lo, hi = hop_pad(x, xc)
        slot_occ[s].append((lo, hi, net))
        m1(lo, L[s], hi, L[s] + hl)
        via_at(x, L[s] + v1c)
        y0, y1 = hop_y(s, t)
        m2(x, y0, y1, net)
        if t == BUS:
            tpts[net] += [x - mna / 2, x + mna / 2]
            buslab.setdefault(net, (xc, L[s] + hl / 2))
        else:
            vslot(x, t)
            slot_occ[t].append((x - half, x + half, net))
            tpts[net] += [x - half, x + half]

    DX = (0.0, -0.21, 0.21, -0.42, 0.42)
    for name, n, p in COLS:
        xg = g[name]
        net = (n or p)[1]
        t = trunk[net]
        if contactable(name, "n", t) and contactable(name, "p", t):
            gslot[name] = t
            continue
        best = None
        for s_ in L:
            if not (contactable(name, "n", s_) and contactable(name, "p", s_)):
                continue
            for dx in DX:
                if hop_ok(xg + dx, xg, s_, t, net):
                    c_ = (abs(dx), abs(s_ - t))
                    if best is None or c_ < best[0]:
                        best = (c_, s_, dx)
        assert best, ("no gate contact slot", name, net, t)
        _, s_, dx = best
        gslot[name] = s_
        hop(xg + dx, xg, s_, t, net)

    # gate poly and contacts
    for name, n, p in COLS:
        s_ = gslot[name]
        net = (n or p)[1]
        y0 = ntop[name] if n is not None else cy(s_) - cd
        y1 = pbot[name] - gatc if p is not None else cy(s_) + cont + cd
        if n is not None:
            b.rect("GatPoly", g[name] - ln / 2, y0, g[name] + ln / 2, y1)
        else:
            b.rect("GatPoly", g[name] - lp / 2, y0, g[name] + lp / 2, pbot[name])
        pcon(name, s_)
        if s_ == trunk[net]:
            tpts[net] += [g[name] - hc - m1e, g[name] + hc + m1e]

    # ---- S/D contacts ----------------------------------------------------------------------------
    def nsd(x):
        b.rect("Cont", x - hc, nc0, x + hc, nc0 + cont)
        m1(x - hc - m1e, nc0 - 0.01, x + hc + m1e, nc0 + cont + 0.01)

    def psd(x):
        b.rect("Cont", x - hc, pc1 - cont, x + hc, pc1)
        m1(x - hc - m1e, pc1 - cont - 0.01, x + hc + m1e, pc1 + 0.01)

    for row, x, net in sdpins:
        (nsd if row == "n" else psd)(x)
        if net == RAILS[row]:
            if row == "n":
                m1(x - hc - m1e, 0, x + hc + m1e, nc0 + cont + 0.01)
            else:
                m1(x - hc - m1e, pc1 - cont - 0.01, x + hc + m1e, H)

    # signal S/D: to the trunk
    todo = [(row, x, net) for row, x, net in sdpins if net in nets]
    # direct Metal1 first (n to L1, p to L7), then the Metal2 ones, most constrained first
    rest = []
    for row, x, net in todo:
        t = trunk[net]
        if (row == "n" and t == 1) or (row == "p" and t == NS):
            zone_occ[row].append((x - hc - m1e, x + hc + m1e, net))
            tpts[net] += [x - hc - m1e, x + hc + m1e]
            if row == "n":
                m1(x - hc - m1e, nc0 - 0.01, x + hc + m1e, L[1] + hl)
            else:
                m1(x - hc - m1e, L[NS], x + hc + m1e, pc1 + 0.01)
        else:
            rest.append((row, x, net))
    for row, x, net in rest:
        zone_occ[row].append((x - hc - m1e, x + hc + m1e, net))
    for row, x, net in rest:
        t = trunk[net]
        ok = False
        same = [round(o[0] - x, 4) for o in m2_occ if o[3] == net and abs(o[0] - x) < 0.6]
        for dx in same + list((0.0, -0.21, 0.21, -0.15, 0.15, -0.25, 0.25, -0.10, 0.10, -0.30, 0.30, -0.36, 0.36, -0.42, 0.42, -0.05, 0.05, -0.48, 0.48, -0.55, 0.55)):
            vx = tech.snap(x + dx)
            if row == "n":
                pl, pr = min(vx - half, x - hc - m1e), max(vx + half, x + hc + m1e)
                wmin = m1d / (npad[1] - npad[0]) + 0.01
                if pr - pl < wmin:
                    grow = wmin - (pr - pl)
                    pl, pr = tech.snap(pl - grow / 2), tech.snap(pr + grow / 2)
                ya, _ = nvy
                if t == BUS:
                    y0, y1 = tech.snap(ya - m2c1), bus[1]
                else:
                    _, yb = (L[t] + v1c, L[t] + v1c + v1)
                    y0, y1 = m2_span(ya, yb)
            else:
                pl, pr = min(vx - half, x - hc - m1e), max(vx + half, x + hc + m1e)
                if t == BUS:
                    y0, y1 = tech.snap(pvy[0] - m2c1), bus[1]
                else:
                    ya = L[t] + v1c
                    y0, y1 = m2_span(ya, pvy[1])
            if pl < CORNER - EPS or pr > W - CORNER + EPS:
                continue
            others = [o for o in zone_occ[row] if not (abs(o[0] - (x - hc - m1e)) < EPS
                                                       and o[2] == net)]
            if not free_iv(others, pl, pr, net):
                continue
            if t != BUS and not free_iv(slot_occ[t], vx - half, vx + half, net):
                continue
            if not m2_free(vx, y0, y1, net):
                continue
            if not via_free(vx, nvy[0] if row == "n" else pvy[0]):
                continue
            if t != BUS and not via_free(vx, L[t] + v1c):
                continue
            ok = True
            break
        assert ok, ("no Metal2 for", net, row, x)
        zone_occ[row].append((pl, pr, net))
        if row == "n":
            via_at(vx, nvy[0])
            m1(pl, npad[0], pr, npad[1])
        else:
            via_at(vx, pvy[0])
            m1(pl, ppad[0], pr, ppad[1])
        m2(vx, y0, y1, net)
        if t == BUS:
            tpts[net] += [vx - mna / 2, vx + mna / 2]
            if row == "p" or net not in buslab:
                buslab[net] = (vx, (ppad[0] + ppad[1]) / 2 if row == "p" else
                               (npad[0] + npad[1]) / 2)
            continue
        vslot(vx, t)
        tpts[net] += [vx - half, vx + half]
        # the trunk must reach the via
        slot_occ[t].append((vx - half, vx + half, net))

    # ---- trunks: from the leftmost to the rightmost pad of the net on its slot --------------------
    for net, t in trunk.items():
        xs_ = tpts[net]
        assert xs_, net
        a, c = min(xs_), max(xs_)
        x0, x1 = span(net)
        assert x0 - EPS <= a and c <= x1 + EPS, (net, a, c, x0, x1)
        if t == BUS:
            b.rect("Metal2", a, bus[0], c, bus[1])
            trunk[net] = (t, a, c)
            continue
        m1(a, L[t], c, L[t] + hl)
        trunk[net] = (t, a, c)

    # ---- Q: the strap at the right end -----------------------------------------------------------
    m1(qx0, nc0 - 0.01, qx1, pc1 + 0.01)

    # ---- pins ------------------------------------------------------------------------------------
    trk = tech.row()["tracks"]["Metal2"]
    tracks = [trk["offset"] + k * trk["pitch"] for k in range(int(W / trk["pitch"]) + 1)]

    def track_free(t):
        return all(abs(t - ox) >= mna + mnb - EPS for ox, _, _, _ in m2_occ)

    for pin in ("CLK", "D", "RESET_B"):
        s, a, c = trunk[pin]
        if s == BUS:
            # the p-row pad of its Via1, widened to the nearest Metal2 track
            vx, _ = buslab[pin]
            t = min(tracks, key=lambda t_: abs(t_ - vx))
            x0_, x1_ = min(vx - half, t - 0.1), max(vx + half, t + 0.1)
            others = [o for o in zone_occ["p"] if o[2] != pin]
            assert free_iv(others, x0_, x1_, pin), ("no room for the pin", pin)
            b.pin(pin, x0_, ppad[0], x1_, ppad[1])
            continue
        tt = [t for t in tracks if a + 0.3 <= t <= c - 0.3 and track_free(t)]
        assert tt, ("no track for", pin)
        t = tt[len(tt) // 2]
        b.pin(pin, t - 0.3, L[s], t + 0.3, L[s] + hl)
    # Q: the strap widened to a free track over the slots free there (the longest run of them)
    best = None
    for t in tracks:
        if t - half < qx0 - 0.3 - EPS or t + half > W - CORNER + EPS or not track_free(t):
            continue
        x0_, x1_ = min(qx0, t - half), max(qx1, t + half)
        run = []
        for s_ in sorted(L):
            if free_iv([o for o in slot_occ[s_] if o[2] != "Q"], x0_, x1_, "Q"):
                run.append(s_)
                if best is None or len(run) > len(best[2]):
                    best = (x0_, x1_, list(run))
            else:
                run = []
    assert best and len(best[2]) >= 2, ("no room for the Q pin", best)
    x0_, x1_, run = best
    b.pin("Q", x0_, L[run[0]], x1_, L[run[-1]] + hl, direction="OUTPUT")

    # ---- internal node names (Metal1 8/0) on their trunks ---------------------------------------
    for net, (s, a, c) in trunk.items():
        if net in PORTS:
            continue
        if s == BUS:
            b.label(net, *buslab[net])
            continue
        b.label(net, (a + c) / 2, L[s] + hl / 2)

    # ---- corners: only the row's own layers ------------------------------------------------------
    b.finish()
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
    b.info = {"gx": g, "trunk": trunk, "gslot": gslot, "hops": hops}
