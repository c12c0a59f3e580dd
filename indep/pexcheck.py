"""A second opinion on the cells' parasitic capacitance: each net's total from KLayout's netlist
extraction and the kit's Magic rule coefficients, beside the extracted netlist's.

    python3 -m indep.pexcheck CELL... [--config indep/gate.yaml] [--gds-dir D] [--netlist-dir D]

For each cell, build/gds/<cell>.gds (flattened) is split into nets by KLayout's LayoutToNetlist
with the kit's connectivity (Activ less GatPoly is source/drain, GatPoly, Cont, Metal1, Via1,
Metal2, labels on Metal1.text and Metal2.text; the layer numbers read from the kit's KLayout LVS
layer definitions), and each net's capacitance is computed here with the coefficients of the
kit's Magic extraction rules (the `variants ()` section of ihp-sg13g2-extract.tech: defaultareacap,
defaultperimeter, defaultsidewall, defaultoverlap, defaultsideoverlap and the style's sidehalo):

* area: field poly (GatPoly outside Activ; the gate is the device model's), Metal1 and Metal2,
  each part over the nearest conductor below it (Metal1, poly - the gate too -, source/drain) with
  that pair's overlap coefficient, else over NWell or the substrate;
* fringe: each edge of those layers (poly's outside Activ only) spreads its perimeter coefficient
  outwards as (2/pi) atan(k d), k = fringe_k x the pair's overlap coefficient, up to the nearest
  shape of its own layer within the side halo (beyond it the fringe is blocked); the part over a
  conductor below goes to that conductor with the pair's side-overlap coefficient (and leaves the
  substrate's share, figured with the substrate pair's k), the part under a conductor above goes
  to it with the upward side-overlap coefficient, the rest to the well or the substrate;
* sidewall: each pair of facing edges of one layer on different nets within the side halo,
  coefficient x length / (spacing + offset), half from each side;
* NWell is the pMOS body rail and the substrate the nMOS body rail (gate.yaml pex.wells).

A net's total is every capacitor on it (a coupler counts on both its nets; one between a net and
itself on neither).  The netlist side is read here too (C lines; a node N.t0 is net N).  Ports are
matched by name; unlabelled nets by the devices they touch (type, terminal, the named nets at
the device's other terminals), refined until each is matched or the check fails.

Exit 0 when every net of every cell is within gate.yaml pex.tolerance, 1 when one is not, 2 on
bad input (missing GDS or netlist, garbled netlist, missing kit rule, a net on one side only)."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import yaml

REPO = Path(__file__).resolve().parents[1]
CONFIG = REPO / "indep" / "gate.yaml"
KIT = "ihp-sg13g2"

# Names in the kit's KLayout LVS layer definitions (`name = get_polygons(L, D)` / `labels(L, D)`)
KIT_LAYERS = {"activ": "activ_drw", "poly": "gatpoly_drw", "cont": "cont_drw",
              "m1": "metal1_drw", "via1": "via1_drw", "m2": "metal2_drw", "nwell": "nwell_drw",
              "tgo": "thickgateox_drw", "m1_text": "metal1_text", "m2_text": "metal2_text"}
# The Magic type groups of the rules that stand for our layers
MAGIC_TYPES = {"poly": "allpoly", "m1": "allm1", "m2": "allm2", "diff_hv": "alldiffhvnonfet",
               "diff_lv": "alldifflvnonfet", "nwell": "nwell", "substrate": "pwell"}
PLATES = ("poly", "m1", "m2")                           # conductors with their own area/fringe
BELOW = {"poly": (), "m1": ("poly", "diff_hv", "diff_lv"),
         "m2": ("m1", "poly", "diff_hv", "diff_lv")}      # nearest first
ABOVE = {"poly": ("m1", "m2"), "m1": ("m2",), "m2": ()}   # nearest first


class PexError(RuntimeError):
    """The check could not run (missing file, kit rule, garbled netlist, unmatched net)."""


# ---- configuration and kit ----------------------------------------------------------------------

def load_config(path=CONFIG):
    path = Path(path)
    if not path.exists():
        raise PexError(f"gate configuration {path} does not exist")
    cfg = yaml.safe_load(path.read_text()) or {}
    p = cfg.get("pex")
    if not isinstance(p, dict):
        raise PexError(f"{path}: no 'pex' section")
    for k in ("gds_dir", "netlist_dir", "wells", "fringe_k", "tolerance"):
        if k not in p:
            raise PexError(f"{path}: pex has no '{k}'")
    if not {"nwell", "substrate"} <= set(p["wells"]):
        raise PexError(f"{path}: pex.wells needs nwell and substrate")
    if "rel" not in p["tolerance"]:
        raise PexError(f"{path}: pex.tolerance needs rel")
    return p


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PexError(f"PDK_ROOT is not set (it must hold {KIT})")
    d = Path(root) / KIT / "libs.tech"
    if not d.is_dir():
        raise PexError(f"no {KIT} kit under PDK_ROOT={root}")
    return d


def kit_layers(defs=None):
    """{our name: (layer, datatype)} from the kit's KLayout LVS layer definitions."""
    defs = Path(defs) if defs else kit_dir() / "klayout/tech/lvs/rule_decks/layers_definitions.lvs"
    if not defs.exists():
        raise PexError(f"kit layer definitions {defs} do not exist")
    found = {}
    for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)",
                         defs.read_text()):
        found[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    missing = [k for k in KIT_LAYERS.values() if k not in found]
    if missing:
        raise PexError(f"{defs}: no layer {missing}")
    return {ours: found[kit] for ours, kit in KIT_LAYERS.items()}


@dataclass
class Rules:
    area: dict            # layer -> aF/um^2 over the substrate
    perim: dict           # layer -> aF/um of fringe to the substrate
    sidewall: dict        # layer -> (aF/um at 1 um, offset um)
    overlap: dict         # (upper, lower) -> aF/um^2
    sideoverlap: dict     # (edge layer, other) -> aF/um
    halo: float           # um


def read_rules(tech=None):
    """The nominal rules (`variants ()`) of the kit's Magic extraction style, as Rules."""
    tech = Path(tech) if tech else kit_dir() / "magic" / f"{KIT}-extract.tech"
    if not tech.exists():
        raise PexError(f"kit extraction rules {tech} do not exist")
    lines = [ln.split("#")[0].strip() for ln in tech.read_text().splitlines()]
    head = [ln.split() for ln in lines if ln.startswith(("units", "sidehalo"))]
    units = [t[1] for t in head if t[0] == "units"]
    halo = [t[1] for t in head if t[0] == "sidehalo"]
    if units[:1] != ["microns"] or len(halo) < 1:
        raise PexError(f"{tech}: want 'units microns' and a 'sidehalo' in the extract style")
    try:
        start = lines.index("variants ()")
    except ValueError:
        raise PexError(f"{tech}: no 'variants ()' section") from None
    body = []
    for ln in lines[start + 1:]:
        if ln.startswith(("variants", "end")):
            break
        if ln:
            body.append(ln.split())
    group = {}
    for k, v in MAGIC_TYPES.items():
        group[v] = k

    def ours(types):
        names = [group[t] for t in types.split(",") if t in group]
        return names[0] if names else None

    r = Rules({}, {}, {}, {}, {}, float(halo[0]))
    for t in body:
        try:
            kind, a = t[0], ours(t[1])
            if kind == "defaultareacap" and a:
                r.area[a] = float(t[3])
            elif kind == "defaultperimeter" and a:
                r.perim[a] = float(t[3])
            elif kind == "defaultsidewall" and a:
                r.sidewall[a] = (float(t[3]), float(t[4]))
            elif kind in ("defaultoverlap", "defaultsideoverlap") and a and ours(t[3]):
                (r.overlap if kind == "defaultoverlap" else r.sideoverlap)[(a, ours(t[3]))] = \
                    float(t[5])
        except (IndexError, ValueError):
            raise PexError(f"{tech}: cannot read the rule '{' '.join(t)}'") from None
    need = ([("defaultareacap", x) for x in PLATES if x not in r.area]
            + [("defaultperimeter", x) for x in PLATES if x not in r.perim]
            + [("defaultsidewall", x) for x in PLATES if x not in r.sidewall])
    for x in PLATES:
        for t in BELOW[x] + ("nwell", "substrate"):
            need += [(k, (x, t)) for k, d in (("defaultoverlap", r.overlap),
                                              ("defaultsideoverlap", r.sideoverlap))
                     if (x, t) not in d]
        need += [("defaultsideoverlap", (x, u)) for u in ABOVE[x] if (x, u) not in r.sideoverlap]
    if need:
        raise PexError(f"{tech}: the 'variants ()' section lacks {need}")
    return r


# ---- geometry: nets and their boxes -------------------------------------------------------------

@dataclass
class Geometry:
    dbu: float
    boxes: dict                      # layer -> [(x0, y0, x1, y1, net)] in dbu
    regions: dict                    # layer -> {net: Region}
    edges: dict                      # plate -> [(Edge, net)]
    devices: list                    # [(type 'n'/'p', gate net, sd net, sd net)]
    named: set = field(default_factory=set)


def _flat(region):
    """A plain copy of a region (the extractor's own regions die with it)."""
    return db.Region([p for p in region.each()]).merged()


def _boxes(region, what):
    out = []
    for p in region.merged().decompose_trapezoids_to_region().each():
        if not p.is_box():
            raise PexError(f"{what}: a shape that is not Manhattan ({p})")
        b = p.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return out


def extract(gds, cell, layers):
    """The nets of `cell` in `gds` (flattened) and their shapes per layer."""
    gds = Path(gds)
    if not gds.exists():
        raise PexError(f"GDS {gds} does not exist")
    lay = db.Layout()
    try:
        lay.read(str(gds))
    except RuntimeError as e:
        raise PexError(f"cannot read GDS {gds}: {e}") from None
    top = lay.cell(cell)
    if top is None:
        raise PexError(f"{gds} has no cell '{cell}'")
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(lay, top, []))
    li = {k: lay.layer(*v) for k, v in layers.items()}
    L = {k: l2n.make_layer(li[k], k) for k in ("activ", "poly", "cont", "m1", "via1", "m2",
                                              "nwell", "tgo")}
    T = {k: l2n.make_text_layer(li[k], k) for k in ("m1_text", "m2_text")}
    gate = L["activ"] & L["poly"]
    sd = L["activ"] - L["poly"]
    ngate, pgate = gate - L["nwell"], gate & L["nwell"]
    for name, reg in (("gate", gate), ("sd", sd), ("ngate", ngate), ("pgate", pgate)):
        l2n.register(reg, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("N"), {"SD": sd, "G": ngate,
                                                               "tG": L["poly"]})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("P"), {"SD": sd, "G": pgate,
                                                               "tG": L["poly"]})
    chain = [sd, L["cont"], L["m1"], L["via1"], L["m2"]]
    for reg in chain + [L["poly"]]:
        l2n.connect(reg)
    l2n.connect(L["poly"], L["cont"])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(L["m1"], T["m1_text"])
    l2n.connect(L["m2"], T["m2_text"])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    if circ is None:
        raise PexError(f"KLayout found no circuit {cell} in {gds}")

    names, labelled = {}, set()
    for net in circ.each_net():
        n = net.name
        if n:
            if "," in n or n in labelled:
                raise PexError(f"{gds}: one net carries labels '{n}' (or a label names two nets)")
            labelled.add(n)
        names[net.cluster_id] = n or f"${net.expanded_name()}"
    hv, activ, nwell = _flat(L["tgo"]), _flat(L["activ"]), _flat(L["nwell"])
    diff = {"diff_hv": _flat(sd) & hv, "diff_lv": _flat(sd) - hv}
    src = {"poly": L["poly"], "m1": L["m1"], "m2": L["m2"], "sd": sd}
    regions = {k: {} for k in ("poly", "m1", "m2", "diff_hv", "diff_lv", "field")}
    for net in circ.each_net():
        n = names[net.cluster_id]
        for k in ("poly", "m1", "m2"):
            r = _flat(l2n.shapes_of_net(net, src[k], True))
            if not r.is_empty():
                regions[k][n] = r
        s = _flat(l2n.shapes_of_net(net, sd, True))
        for k in ("diff_hv", "diff_lv"):
            r = _flat(s & diff[k])
            if not r.is_empty():
                regions[k][n] = r
        if n in regions["poly"]:
            f = regions["poly"][n] - activ
            if not f.is_empty():
                regions["field"][n] = f
    boxes = {k: [(*b, n) for n, r in regions[k].items() for b in _boxes(r, f"{gds} {k}")]
             for k in ("poly", "m1", "m2", "diff_hv", "diff_lv")}
    boxes["nwell"] = [(*b, None) for b in _boxes(nwell, f"{gds} nwell")]
    regions["nwell"] = nwell
    edges = {}
    for k in PLATES:
        edges[k] = []
        for n, r in regions[k].items():
            e = r.edges()
            if k == "poly":
                e = e.outside_part(activ)
            edges[k] += [(x, n) for x in e.each()]
    devices = []
    for d in circ.each_device():
        kind = d.device_class().name.lower()
        t = [names[d.net_for_terminal(i).cluster_id] if d.net_for_terminal(i) else None
             for i in (0, 1, 2)]                          # S, G, D
        if None in t:
            raise PexError(f"{gds}: a {kind}MOS device with an unconnected terminal")
        devices.append((kind, t[1], t[0], t[2]))
    return Geometry(lay.dbu, boxes, regions, edges, devices, labelled)


# ---- the capacitance model ----------------------------------------------------------------------

def _frac(k, d):
    """Share of an edge's fringe that reaches out to distance d (um): (2/pi) atan(k d)."""
    return 1.0 if d == math.inf else 2.0 / math.pi * math.atan(k * d)


def _local(frame, box):
    """A box (x0, y0, x1, y1) in the frame of an edge: (u0, u1, d0, d1), u along the edge, d the
    distance outwards from it."""
    axis, c, sign = frame
    x0, y0, x1, y1 = box
    if axis == "h":
        return (x0, x1, y0 - c, y1 - c) if sign > 0 else (x0, x1, c - y1, c - y0)
    return (y0, y1, x0 - c, x1 - c) if sign > 0 else (y0, y1, c - x1, c - x0)


def _minus(intervals, cut):
    out = []
    for a, b in intervals:
        if cut[1] <= a or cut[0] >= b:
            out.append((a, b))
        else:
            if a < cut[0]:
                out.append((a, cut[0]))
            if cut[1] < b:
                out.append((cut[1], b))
    return out


class Caps:
    """Capacitors between net names, in F."""

    def __init__(self):
        self.c = {}

    def add(self, a, b, farad):
        if a != b and farad:
            key = tuple(sorted((a, b)))
            self.c[key] = self.c.get(key, 0.0) + farad

    def totals(self):
        tot = {}
        for (a, b), v in self.c.items():
            tot[a] = tot.get(a, 0.0) + v
            tot[b] = tot.get(b, 0.0) + v
        return tot


def _edge_frame(e, what):
    """(frame, u0, u1) of a Manhattan edge whose inside is on its right (KLayout's orientation):
    frame (axis, coordinate, +1/-1 the outward direction)."""
    if e.p1.x == e.p2.x:
        return ("v", e.p1.x, -1 if e.p2.y > e.p1.y else 1), *sorted((e.p1.y, e.p2.y))
    if e.p1.y == e.p2.y:
        return ("h", e.p1.y, 1 if e.p2.x > e.p1.x else -1), *sorted((e.p1.x, e.p2.x))
    raise PexError(f"{what}: an edge that is not Manhattan ({e})")


def _strip(frame, u0, u1, halo, boxes):
    """The boxes (u0, u1, d0, d1, net) that reach into the strip of depth halo outside an edge."""
    out = []
    for b in boxes:
        a0, a1, d0, d1 = _local(frame, b[:4])
        if a1 > u0 and a0 < u1 and d1 > 0 and d0 < halo:
            out.append((a0, a1, d0, d1, b[4]))
    return out


def _spread(caps, n, ln, reach, layers, um, ksub=None):
    """The fringe of an edge piece of net n and length ln (um) over the strip [0, reach) (dbu):
    each layer in turn (nearest first) takes the part of the strip it covers and not a layer
    before it.  Returns the share of the substrate fringe (k = ksub) those parts hold."""
    rem, shield = [(0, reach)], 0.0
    for boxes, coef, k in layers:
        for q in boxes:
            for d0, d1 in ((max(q[2], p0), min(q[3], p1)) for p0, p1 in rem):
                if d1 > d0:
                    caps.add(n, q[4], coef * ln * (_frac(k, d1 * um) - _frac(k, d0 * um)) * 1e-18)
                    if ksub is not None:
                        shield += _frac(ksub, d1 * um) - _frac(ksub, d0 * um)
            rem = _minus(rem, (q[2], q[3]))
    return shield


def capacitance(g, rules, wells, fringe_k):
    """Caps (F) of Geometry g under the rules (module docstring)."""
    um, aF = g.dbu, 1e-18
    nw, sub = wells["nwell"], wells["substrate"]
    caps = Caps()
    halo = rules.halo / um                                          # dbu
    nwell_boxes = [b[:4] + (nw,) for b in g.boxes["nwell"]]
    for x in PLATES:
        # area: over the nearest conductor below, else over NWell or the substrate
        for n, reg in g.regions["field" if x == "poly" else x].items():
            rem = reg
            for t in BELOW[x]:
                for m, treg in g.regions[t].items():
                    caps.add(n, m, rules.overlap[(x, t)] * (rem & treg).area() * um * um * aF)
                for treg in g.regions[t].values():
                    rem = rem - treg
            caps.add(n, nw, rules.overlap[(x, "nwell")] * (rem & g.regions["nwell"]).area()
                     * um * um * aF)
            caps.add(n, sub, rules.area[x] * (rem - g.regions["nwell"]).area() * um * um * aF)
        # fringe and sidewall, edge by edge, piece by piece between the ends of what lies outside
        ksub = fringe_k * rules.area[x]
        sw_c, sw_off = rules.sidewall[x]
        below = [(g.boxes[t], rules.sideoverlap[(x, t)], fringe_k * rules.overlap[(x, t)])
                 for t in BELOW[x]]
        below.append((nwell_boxes, rules.sideoverlap[(x, "nwell")],
                      fringe_k * rules.overlap[(x, "nwell")]))
        above = [(g.boxes[u], rules.sideoverlap[(x, u)], fringe_k * rules.overlap[(u, x)])
                 for u in ABOVE[x]]
        for e, n in g.edges[x]:
            frame, u0, u1 = _edge_frame(e, x)
            own = _strip(frame, u0, u1, halo, g.boxes[x])
            if any(q[2] <= 0 for q in own):
                raise PexError(f"{x}: a shape overlaps the outside of an edge of net {n} ({e})")
            low = [(_strip(frame, u0, u1, halo, bx), c, k) for bx, c, k in below]
            up = [(_strip(frame, u0, u1, halo, bx), c, k) for bx, c, k in above]
            cuts = {u0, u1}
            for boxes in [own] + [l[0] for l in low + up]:
                cuts.update(c for q in boxes for c in q[:2] if u0 < c < u1)
            cuts = sorted(cuts)
            for a, b in zip(cuts, cuts[1:]):
                ln = (b - a) * um
                cover = lambda boxes: [q for q in boxes if q[0] <= a and q[1] >= b]
                block = min(((q[2], q[4]) for q in cover(own)), default=None)
                if block and block[1] != n:
                    gap = block[0] * um + sw_off
                    if gap <= 0:
                        raise PexError(f"{x}: spacing {block[0] * um} um at or under the "
                                       f"sidewall offset ({e})")
                    caps.add(n, block[1], 0.5 * sw_c * ln / gap * aF)
                reach = block[0] if block else halo
                shield = _spread(caps, n, ln, reach, [(cover(q), c, k) for q, c, k in low], um,
                                 ksub)
                out = _frac(ksub, block[0] * um) if block else 1.0
                caps.add(n, sub, rules.perim[x] * ln * (out - shield) * aF)
                _spread(caps, n, ln, reach, [(cover(q), c, k) for q, c, k in up], um)
    return caps


def gate_term(g, rules, wells):
    """What the kit's Magic rules add for the gates and this model leaves to the device model:
    the gate area (GatPoly over Activ) at the poly area coefficient, from the gate's net to its
    body well (the rules name `allpoly`, which holds the fet types).  For the report only."""
    caps = Caps()
    for n, reg in g.regions["poly"].items():
        gate = reg - g.regions["field"].get(n, db.Region())
        for well, part in ((wells["nwell"], gate & g.regions["nwell"]),
                           (wells["substrate"], gate - g.regions["nwell"])):
            caps.add(n, well, rules.area["poly"] * part.area() * g.dbu * g.dbu * 1e-18)
    return caps


# ---- the extracted netlist ----------------------------------------------------------------------

VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk]?)$", re.I)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6}


def spice_value(tok, line):
    m = VALUE.match(tok)
    if not m:
        raise PexError(f"cannot read the value '{tok}' in '{line}'")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


@dataclass
class Netlist:
    ports: list
    caps: Caps
    devices: list                      # [(type, gate, sd, sd)]
    nets: set


def read_netlist(text, cell):
    """The subcircuit `cell` of a Magic ngspice netlist: ports, capacitors, MOS devices.  Any
    line it cannot read is an error."""
    base = lambda node: node.split(".")[0]
    lines = [ln.strip() for ln in text.splitlines()]
    if any(ln.startswith("+") for ln in lines):
        raise PexError("continuation lines ('+') are not expected in a Magic netlist")
    opened = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    mine = [i for i in opened if lines[i].split()[1:2] == [cell]]
    if len(mine) != 1:
        raise PexError(f"want one '.subckt {cell}', found {len(mine)}")
    ports = lines[mine[0]].split()[2:]
    caps, devices, nets = Caps(), [], set(ports)
    end = None
    for i in range(mine[0] + 1, len(lines)):
        ln = lines[i]
        tok = ln.split()
        if not tok or ln.startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".ends":
            end = i
            break
        if head[0] == "c":
            if len(tok) != 4:
                raise PexError(f"cannot read the capacitor line '{ln}'")
            v = spice_value(tok[3], ln)
            if v < 0:
                raise PexError(f"negative capacitor '{ln}'")
            a, b = base(tok[1]), base(tok[2])
            nets.update((a, b))
            caps.add(a, b, v)
        elif head[0] == "r":
            if len(tok) != 4:
                raise PexError(f"cannot read the resistor line '{ln}'")
            spice_value(tok[3], ln)
            nets.update((base(tok[1]), base(tok[2])))
        elif head[0] == "x":
            model = next((t for t in tok[1:] if "=" not in t and re.search(r"[np]mos", t)), None)
            if model is None or tok.index(model) != 5:
                raise PexError(f"cannot read the device line '{ln}' (want X D G S B model ...)")
            kind = "p" if "pmos" in model else "n"
            d, gt, s = (base(t) for t in tok[1:4])
            nets.update((d, gt, s))
            devices.append((kind, gt, s, d))
        else:
            raise PexError(f"cannot read the line '{ln}'")
    if end is None:
        raise PexError(f"'.subckt {cell}' has no '.ends'")
    return Netlist(ports, caps, devices, nets)


# ---- matching and comparing ---------------------------------------------------------------------

def _signatures(devices, names, todo):
    """{net: signature} for the nets in todo: the sorted list of (type, terminal, the names of
    the device's other nets as far as known)."""
    sig = {n: [] for n in todo}
    known = lambda x: names.get(x, "?")
    for kind, gt, s, d in devices:
        if gt in sig:
            sig[gt].append((kind, "g", tuple(sorted((known(s), known(d))))))
        for a, b in ((s, d), (d, s)):
            if a in sig:
                sig[a].append((kind, "sd", known(gt), known(b)))
    return {n: tuple(sorted(v)) for n, v in sig.items()}


def match_nets(geo, net):
    """{my net name: the netlist's net name}: labelled nets by name (every port of the netlist
    must be labelled in the GDS), the rest by the devices they touch."""
    unlabelled = sorted(set(net.ports) - geo.named)
    absent = sorted(geo.named - net.nets)
    if unlabelled or absent:
        raise PexError(f"nets on one side only: the netlist's ports {unlabelled} are not "
                       f"labelled in the GDS, the GDS labels {absent} are not nets of the netlist")
    mine_all = ({n for k in ("poly", "m1", "m2", "diff_hv", "diff_lv") for n in geo.regions[k]}
                | {n for d in geo.devices for n in d[1:]})
    m_int = mine_all - geo.named
    t_int = net.nets - geo.named
    mine_names = {n: n for n in geo.named}
    their_names = dict(mine_names)
    while m_int or t_int:
        sm = _signatures(geo.devices, mine_names, m_int)
        st = _signatures(net.devices, their_names, t_int)
        pair = next(((n, [x for x in st if st[x] == s][0]) for n, s in sm.items()
                     if s and list(sm.values()).count(s) == 1
                     and list(st.values()).count(s) == 1), None)
        if pair is None:
            raise PexError(f"nets on one side only (or not told apart by their devices): "
                           f"GDS {sorted(m_int)}, netlist {sorted(t_int)}")
        mine_names[pair[0]] = their_names[pair[1]] = pair[1]
        m_int.discard(pair[0])
        t_int.discard(pair[1])
    return mine_names


def within(mine, magic, rel):
    """The comparison: |mine - magic| <= rel x magic (magic must be positive)."""
    return magic > 0 and abs(mine - magic) <= rel * magic


@dataclass
class Row:
    cell: str
    net: str
    magic: float
    mine: float
    ok: bool
    gate: float = 0.0          # the rules' gate term on this net (gate_term), not in `mine`

    @property
    def diff(self):
        return (self.mine - self.magic) / self.magic if self.magic else math.inf


def compare(cell, magic, mine, rel, gate=None):
    """Rows for every net of either side, sorted; a net on one side only is an error."""
    only = sorted(set(magic) ^ set(mine))
    if only:
        raise PexError(f"{cell}: nets on one side only: " + ", ".join(
            f"{n} ({'netlist' if n in magic else 'GDS'})" for n in only))
    gate = gate or {}
    return [Row(cell, n, magic[n], mine[n], within(mine[n], magic[n], rel), gate.get(n, 0.0))
            for n in sorted(magic)]


def my_totals(gds, cell, cfg, layers=None, rules=None):
    geo = extract(gds, cell, layers or kit_layers())
    caps = capacitance(geo, rules or read_rules(), cfg["wells"], float(cfg["fringe_k"]))
    return geo, caps


def check_texts(gds, cell, text, cfg, layers=None, rules=None, magic_totals=None):
    """The rows of one cell: my extraction of gds against the netlist text (or against given
    per-net totals of that netlist, for tests of other readings)."""
    net = read_netlist(text, cell)
    rules = rules or read_rules()
    geo, caps = my_totals(gds, cell, cfg, layers, rules)
    names = match_nets(geo, net)
    mine, gate = {}, {}
    for src, dst in ((caps, mine), (gate_term(geo, rules, cfg["wells"]), gate)):
        for n, v in src.totals().items():
            if n not in names:
                raise PexError(f"{cell}: my net {n} has no counterpart in the netlist")
            dst[names[n]] = dst.get(names[n], 0.0) + v
    magic = net.caps.totals() if magic_totals is None else magic_totals
    return compare(cell, magic, mine, float(cfg["tolerance"]["rel"]), gate)


def check(cell, cfg, gds_dir=None, netlist_dir=None, layers=None, rules=None):
    gds = Path(gds_dir or REPO / cfg["gds_dir"]) / f"{cell}.gds"
    sp = Path(netlist_dir or REPO / cfg["netlist_dir"]) / f"{cell}.spice"
    if not gds.exists():
        raise PexError(f"GDS {gds} does not exist (run `make`)")
    if not sp.exists():
        raise PexError(f"extracted netlist {sp} does not exist (run `make`)")
    return check_texts(gds, cell, sp.read_text(), cfg, layers, rules)


def table(rows, rel):
    """The report: per net Magic's total, this model's, their difference, and the gate term
    (gate_term: in the kit's rules, not in this model; for reading a difference only)."""
    out = [f"{'cell':<12} {'net':<12} {'Magic fF':>9} {'mine fF':>9} {'diff %':>8}  "
           f"{'result':<6} {'gate fF':>8}   (pass within {rel * 100:.1f} %)"]
    for r in rows:
        out.append(f"{r.cell:<12} {r.net:<12} {r.magic * 1e15:9.4f} {r.mine * 1e15:9.4f} "
                   f"{r.diff * 100:+8.2f}  {'ok' if r.ok else 'FAIL':<6} {r.gate * 1e15:8.4f}")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m indep.pexcheck", description=__doc__.split(
        "\n")[0])
    ap.add_argument("cells", nargs="+", metavar="CELL")
    ap.add_argument("--config", default=str(CONFIG))
    ap.add_argument("--gds-dir")
    ap.add_argument("--netlist-dir")
    a = ap.parse_args(argv)
    try:
        cfg = load_config(a.config)
        layers, rules = kit_layers(), read_rules()
        rows = []
        for c in a.cells:
            rows += check(c, cfg, a.gds_dir, a.netlist_dir, layers, rules)
    except PexError as e:
        print(f"pexcheck: {e}", file=sys.stderr)
        return 2
    print(table(rows, float(cfg["tolerance"]["rel"])))
    bad = [r for r in rows if not r.ok]
    print(f"{len(rows) - len(bad)} of {len(rows)} nets within tolerance")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
