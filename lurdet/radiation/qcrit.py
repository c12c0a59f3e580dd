"""Critical charge (Qcrit) of every storage node of every flop, at typ and slow.

    python -m lurdet.radiation.qcrit [--cells C1,C2] [--corners typ,slow] [--out FILE]
                                     [--jobs N] [--netlist FILE] [--range LO,HI] [--steps N]

The flops: every `kind: seq` cell of tech/cells.txt whose cell.yaml has a `storage:` map (node ->
the CLK levels, `high` / `low`, in which the node holds the state), on its extraction
(build/pex/<cell>.spice, ports matched by name), and the kit's sg13g2_dfrbp_1 (KIT_REF: its
schematic netlist, cornerMOSlv.lib, 1.2 V 25 C typ and the kit's slow 1.08 V 125 C).

A search = (cell, corner, node, CLK level, stored value IQ).  Its instance of the cell:
  - no operating point (`uic`): the supply and the sources' start levels ramp up over T_PU;
    D starts at the other value and comes to IQ HISTORY before the first storing edge; two
    storing edges write IQ (a double-edge flop: one of each kind, the second leaving CLK at the
    level searched; the kit's flop: two rising edges, and a falling one after them for CLK low),
    PHASE apart (lurdet.char.seq's R_INIT ramps and INIT_SETTLE after each edge, as the
    characterizer stores an old state); CLK then stays at its level and D at IQ; RESET_B (the
    cell.yaml `reset:` pin) is held inactive;
  - the strike comes PHASE after the last edge: a current I0 (exp(-t/TF) - exp(-t/TR)) into or out
    of the node (an ngspice EXP source with TD1 = TD2 gives that waveform; its charge is
    Q = I0 (TF - TR)), a behavioural source on the node named in the netlist (x<k>.<node>);
  - its direction is read in the same run: every struck instance has its sibling in the deck
    (same node and CLK level, the other value stored: struck as well, or a reference without a
    strike once its own search is done); a sample-and-hold on each (a 1 pF capacitor that a
    behavioural source makes follow the node with a 100 ps time constant until SAMPLE_LEAD before
    the strike, then holds) gives the node's level just before the strike, and the strike pulls
    the node towards the level its sibling holds: down when it sits above it, up when below.
    (Not VDD / 2: the port's node 1 holds a low of |Vtp|, 1.4 - 1.6 V, above VDD / 2 at slow.)
    The two levels must differ by MIN_SPLIT x VDD, else the node holds no state in that CLK
    level and the storage map is wrong (an error);
  - upset: CHECK_S after the strike the output is not within VDD / 2 of the rail the state gives
    it (Q = IQ or Q_N = !IQ).  Before the strike the output must show the state written (else the
    run is an error, not an upset).
Qcrit is found by bisection on a log scale (the geometric mean of the bracket) over Q_RANGE with
STEPS steps after both ends: the low end must not upset and the high end must; a search that
already upsets at the low end is reported "< lo", one that does not upset at the high end "> hi".
The figure is the upper end of the last bracket (the least charge seen to upset); the bracket's
width is (hi / lo) ** (1 / 2**STEPS) (2.4 % for 0.5 - 200 fC and 8 steps).

Cost: every search of one cell and corner is an instance of one deck (its own CLK, D, tie and
strike sources); a deck per end and one per bisection step, so (2 + STEPS) ngspice runs per cell
and corner (fewer when no search is left to bisect).  ngspice picks its own steps
(`.tran TSTOP/50 TSTOP`: its largest step is TSTOP / 50, 0.35 ns; 0.45 ns for the kit's flop);
only the strike gets fine steps, from breakpoints (a 0 V PWL source with corners at BREAKS_PS
after the strike).  Checked against runs whose largest step is 1 ps over the whole transient
(the port's n1 and n3, the rival's N21 and N25, both stored values, typ): 5 of the 8 figures
equal, 3 one bracket (2.4 %) apart; the 1 ps runs took 264 s and 220 s for 4 searches, these
about 12 s and 27 s for all 12.  The strike's charge: the EXP source integrates to 45.08 ps x I0
in these runs (45 ps exact).
"""
import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import REPO, tech
from ..char import CharError
from ..char.measure import T1, Corner
from ..char.seq import HISTORY, INIT_SETTLE, R_INIT, RSHUNT
from ..kit import KitError, kit
from ..simgate import netlist as nl
from ..verify.common import ToolError
from ..verify.sim import sim
from . import RadError

# ---- the strike and the criterion -----------------------------------------------------------
TR = 5e-12                  # rise time constant of the double exponential
TF = 50e-12                 # fall time constant
CHECK_S = 10e-9             # the output is read this long after the strike starts.  Not 2 ns:
                            # the port's Schmitt stages resolve a floating node the strike left
                            # near their switching point slowly (its output flips 2 to 10 ns
                            # after the strike): read at 2 ns its Qcrit came out up to 17 % high
                            # (n1 at slow, 6.41 against 5.19 fC), at 5 ns up to 5 %; 10 and 20 ns
                            # agree within one bracket (the rival and the kit's flop change by at
                            # most one bracket from 2 to 5 ns); and at 2 ns a 200 fC strike on
                            # the port's nq still showed as a glitch of the output
Q_RANGE = (0.5e-15, 200e-15)    # C: the bisection's range (both ends simulated first)
STEPS = 8                   # bisection steps after the ends (log scale)
SAMPLE_LEAD = 10e-12        # the node's level is held from this long before the strike
HOLD_C = 1e-12              # the sample-and-hold: a capacitor ...
HOLD_G = 1e-2               # ... that follows the node through this conductance (100 ps)
# breakpoints after the strike's start (ps): ngspice takes a time point at each, so the strike's
# 5 ps rise and 50 ps fall are resolved although the rest of the run takes long steps
BREAKS_PS = (0, 2, 5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320, 480, 640, 1000, 1500)
TAIL = 50e-12               # the run ends this long after the check (a .meas AT the stop time
                            # itself can fall just outside the last time point)
PHASE = R_INIT + INIT_SETTLE    # from one CLK edge to the next, and from the last to the strike
T_PU = T1                   # no operating point (uic): the supply and every source's start level
                            # ramp up from 0 V over this (with a dozen bistable instances ngspice's
                            # gmin and source stepping fail and its transient op costs more than
                            # the run); the storing edges write every state after it
MIN_SPLIT = 0.10            # a storage node's levels with 0 and with 1 stored differ by at least
                            # this fraction of VDD (else it holds no state in that CLK level)
JOBS = 2                    # at most two ngspice processes at a time

# ---- the kit's flop, the reference ------------------------------------------------------------
KIT_REF = "sg13g2_dfrbp_1"
KIT_MODEL_LIB = "cornerMOSlv.lib"
# the kit's own corners of its 1.2 V library (its Liberty files typ_1p20V_25C, slow_1p08V_125C)
KIT_CORNERS = {"typ": ("typ_1p20V_25C", "mos_tt", 1.20, 25.0),
               "slow": ("slow_1p08V_125C", "mos_ss", 1.08, 125.0)}
# its schematic (libs.ref/sg13g2_stdcell/spice): clkneg = !CLK, clkpos = CLK; Db = !D (NAND with
# RESET_B).  Master: Db -XN4(clkneg)/XP4(clkpos)- net6 -[XN8/XP8]- net4, fed back onto net6 by
# the clocked stack XN5(clkpos)-XN6(net4) / XP6(clkneg)-XP5(net4): transparent while CLK is low,
# holds while CLK is high.  Slave: net4 -XN9(clkpos)/XP9(clkneg)- net5 -[NAND XN12/XP12 with
# RESET_B]- net2, fed back onto net5 by XN10(clkneg)-XN11(net2) / XP11(clkpos)-XP10(net2):
# transparent while CLK is high, holds while CLK is low.  Q = net5 (two inverters), Q_N = !net5.
# Rising edges store; the master holds in CLK high, the slave in CLK low.
KIT_STORAGE = {"net6": ["high"], "net4": ["high"], "net5": ["low"], "net2": ["low"]}

PEX = REPO / "build" / "pex"
RUN = REPO / "build" / "run" / "radiation"
OUT = REPO / "build" / "reports" / "qcrit.json"
LEVELS = {"high": 1, "low": 0}


def kit_netlist():
    return kit().ref / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


# ---- the flops --------------------------------------------------------------------------------

@dataclass
class Flop:
    name: str
    netlist: Path
    ports: list
    clock: str
    data: str
    out: str
    inverted: bool              # the output is !IQ
    ties: dict                  # other input pins -> level (0/1) they are held at
    edges: str                  # "both" | "rising"
    storage: dict               # node -> [CLK levels 'high' / 'low']
    model_lib: str
    rails: dict = field(default_factory=dict)   # port -> the rail it is tied to (VDD, VSS, bodies)

    def out_level(self, iq):
        return 1 - iq if self.inverted else iq

    def clock_levels(self, level):
        """CLK's levels after each of its edges for an instance stopped at `level` (0/1): two
        storing edges, the last edge leaving CLK at `level`."""
        if self.edges == "both":
            return [1 - level, level]
        return [1, 0, 1] if level else [1, 0, 1, 0]      # storing: the rising edges


def seq_flops():
    """The seq cells of tech/cells.txt that have a storage map, and the kit's flop, in order."""
    return [c for c in tech.cells() if tech.cell(c).get("kind") == "seq"
            and tech.cell(c).get("storage")] + [KIT_REF]


def check_storage(cell, storage, where):
    if not isinstance(storage, dict) or not storage:
        raise RadError(f"{where}: `storage:` must map each storage node to a list of CLK levels "
                       f"(high / low), got {storage!r}")
    for node, phases in storage.items():
        if (not isinstance(phases, list) or not phases
                or any(p not in LEVELS for p in phases) or len(set(phases)) != len(phases)):
            raise RadError(f"{where}: storage node {node}: {phases!r} is not a list of CLK levels "
                           f"'high' / 'low'")
    return {str(n): list(p) for n, p in storage.items()}


def subckt_nodes(text, name):
    """Every node that an element of subcircuit `name` touches, and its ports."""
    nodes, inside = set(), False
    for line in nl._logical_lines(text):
        tok = [t for t in line.split() if "=" not in t]
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1] == name
            if inside:
                nodes.update(tok[2:])
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside or key.startswith("."):
            continue
        kind = key[0]
        if kind == "x":
            nodes.update(tok[1:-1])             # the last positional token is the model
        elif kind == "m":
            nodes.update(tok[1:5])
        elif kind in "rclvidgefbh":
            nodes.update(tok[1:3])
    return nodes


def _read_netlist(path, name):
    path = Path(path)
    if not path.exists():
        raise RadError(f"{path}: netlist not found" + (" (run `make pex`)" if name != KIT_REF else ""))
    text = path.read_text(errors="replace")
    try:
        ports = nl.subckt_ports(text, name)
    except nl.NetlistError as e:
        raise RadError(f"{path}: malformed netlist: {e}") from None
    return text, ports


def flop(cell, netlist=None):
    """The Flop of `cell` (a seq cell with a storage map, or KIT_REF), its netlist read and its
    storage nodes checked against it."""
    if cell == KIT_REF:
        path = Path(netlist) if netlist else kit_netlist()
        text, ports = _read_netlist(path, cell)
        f = Flop(cell, path, ports, "CLK", "D", "Q", False, {"RESET_B": 1}, "rising",
                 dict(KIT_STORAGE), KIT_MODEL_LIB)
        want = {"CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"}
    else:
        if not (REPO / "cells" / cell / "cell.yaml").exists():
            raise RadError(f"unknown cell '{cell}': no cells/{cell}/cell.yaml (and not the kit's "
                           f"{KIT_REF})")
        meta = tech.cell(cell)
        where = f"cells/{cell}/cell.yaml"
        if meta.get("kind") != "seq":
            raise RadError(f"{cell}: not a flop (kind: {meta.get('kind')}); Qcrit is for seq cells")
        if not meta.get("storage"):
            raise RadError(f"{cell}: {where} has no `storage:` map (node -> CLK levels in which it "
                           f"holds the state)")
        storage = check_storage(cell, meta["storage"], where)
        pins = meta.get("pins") or {}
        clock, data = meta.get("clock"), str(meta.get("next_state"))
        ins = [p for p, d in pins.items() if d == "input"]
        outs = [p for p, d in pins.items() if d == "output"]
        if clock not in ins or data not in ins or clock == data:
            raise RadError(f"{where}: clock '{clock}' and next_state '{data}' must be two input pins "
                           f"{ins}")
        if len(outs) != 1:
            raise RadError(f"{where}: one output expected, got {outs}")
        fn = str((meta.get("function") or {}).get(outs[0], "")).replace(" ", "")
        if fn not in ("IQ", "!IQ"):
            raise RadError(f"{where}: function of {outs[0]} must be IQ or !IQ, not '{fn}'")
        edges = meta.get("edges")
        if edges not in ("both", "rising"):
            raise RadError(f"{where}: edges '{edges}' (both or rising)")
        ties = {}
        reset = meta.get("reset") or {}
        for p in ins:
            if p in (clock, data):
                continue
            if p == reset.get("pin") and reset.get("active") in ("low", "high"):
                ties[p] = 1 if reset["active"] == "low" else 0
            else:
                raise RadError(f"{where}: input {p} is neither the clock, the data nor a `reset:` "
                               f"pin with an active level: the bench cannot hold it")
        path = Path(netlist) if netlist else PEX / f"{cell}.spice"
        text, ports = _read_netlist(path, cell)
        f = Flop(cell, path, ports, clock, data, outs[0], fn == "!IQ", ties, edges, storage,
                 "cornerMOShv.lib")
        want = set(ins) | set(outs) | {"VDD", "VSS"}
    bodies = tech.body_ties()
    missing = sorted(want - set(ports))
    extra = sorted(set(ports) - want - set(bodies))
    if missing or extra:
        raise RadError(f"{f.netlist}: malformed netlist: subckt {cell} ports {ports}"
                       + (f", missing {missing}" if missing else "")
                       + (f", unexpected {extra}" if extra else ""))
    f.rails = {b: r for b, r in bodies.items() if b in ports}
    nodes = subckt_nodes(text, cell)
    absent = [n for n in f.storage if n not in nodes]
    if absent:
        raise RadError(f"{f.netlist}: storage node(s) {absent} of {cell} are not nodes of its "
                       f"subckt (the layout must label them; nodes of the netlist are e.g. "
                       f"{sorted(n for n in nodes if '.' not in n)[:12]})")
    return f


def corner_of(cell, key):
    """(name, models, vdd, temp) of corner `key` for the cell: tech/row.yaml for ours, the
    kit's own corners for KIT_REF."""
    if cell == KIT_REF:
        if key not in KIT_CORNERS:
            raise RadError(f"unknown corner '{key}' (known: {sorted(KIT_CORNERS)})")
        return KIT_CORNERS[key]
    try:
        c = Corner.get(key)
    except CharError as e:
        raise RadError(str(e)) from None
    return c.name, c.models, c.vdd, c.temp


def load_pf():
    """The output load: the characterizer's constraint-run load (tech/spec.yaml)."""
    return float(tech.spec()["char_seq"]["constraint_load_pf"])


# ---- one search -------------------------------------------------------------------------------

@dataclass
class Search:
    node: str
    phase: str                  # 'high' | 'low': CLK's level while the node holds
    stored: int                 # IQ
    lo: float                   # C: the bracket (no upset at lo, an upset at hi)
    hi: float
    vdd: float
    bound: str = None           # None while bisecting or done, '<' or '>' when an end failed
    level_v: float = None       # the node's level held just before the strike
    other_v: float = None       # ... and its sibling's (the other value stored), same run
    trace: list = field(default_factory=list)       # (Q in C, upset)

    @property
    def key(self):
        return (self.node, self.phase, self.stored)

    def record(self):
        q = {"<": self.lo, ">": self.hi}.get(self.bound, self.hi)
        return {"node": self.node, "phase": self.phase, "stored": self.stored,
                "qcrit_fc": round(q * 1e15, 4), "bound": self.bound or "",
                "bracket_fc": [round(self.lo * 1e15, 4), round(self.hi * 1e15, 4)],
                "level_v": None if self.level_v is None else round(self.level_v, 4),
                "other_v": None if self.other_v is None else round(self.other_v, 4),
                "pull": None if self.level_v is None else self.pull,
                "trace": [[round(x * 1e15, 4), u] for x, u in self.trace]}

    @property
    def pull(self):
        return "down" if self.level_v > self.other_v else "up"


def searches(f, only=None):
    """Every (node, CLK level, stored value) of the flop's storage map (`only`: a subset of
    (node, phase) pairs)."""
    out = []
    for node, phases in f.storage.items():
        for ph in phases:
            if only is not None and (node, ph) not in only:
                continue
            for iq in (0, 1):
                out.append((node, ph, iq))
    return out


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def timeline(f, jobs):
    """(first edge time, strike time) of a deck: every instance's last CLK edge lands at the same
    time, PHASE before the strike; the instance with the most edges has its first one
    HISTORY after D moved, T1 after the supply came up."""
    n = max(len(f.clock_levels(LEVELS[s.phase])) for s, _ in jobs)
    t0 = T_PU + T1 + R_INIT + HISTORY
    return t0, t0 + n * PHASE


def deck(f, corner, jobs, tmax=None):
    """One ngspice deck: jobs [(Search, Q in C or None)], one instance each; a search with a
    charge is struck, one with None (a finished search whose sibling is still bisected) only
    stores its state: every struck search has its sibling (same node and CLK level, the other
    stored value) in the deck, and is pulled towards the level the sibling's node holds.
    Returns (text, t_strike)."""
    name, models, V, temp = corner
    t0, ts = timeline(f, jobs)
    t_check = ts + CHECK_S
    t_stop = t_check + TAIL
    load = load_pf()
    index = {s.key: k for k, (s, _) in enumerate(jobs)}
    L = [f"* lurdet.radiation.qcrit: {f.name} at {name} ({models}, {V:g} V, {temp:g} C), "
         f"{sum(q is not None for _, q in jobs)} strike(s), {len(jobs)} instance(s)",
         f".lib {f.model_lib} {models}",
         f".include {Path(f.netlist).resolve()}",
         f".temp {temp:g}",
         f"vdd vdd 0 {_pwl([(0, 0), (T_PU, V)])}", "vss vss 0 0",
         # breakpoints only: ngspice takes a time point at every corner of a PWL source
         "vbp bp 0 " + _pwl([(ts - SAMPLE_LEAD, 0)] + [(ts + b * 1e-12, 0) for b in BREAKS_PS]),
         "rbp bp 0 1", ""]
    M = []
    for k, (s, q) in enumerate(jobs):
        levels = f.clock_levels(LEVELS[s.phase])
        first = ts - PHASE * len(levels)        # every instance's last edge at ts - PHASE
        pts, cur = [(0, 0), (T_PU, (1 - levels[0]) * V)], 1 - levels[0]
        for e, lvl in enumerate(levels):
            t = first + e * PHASE
            pts += [(t, cur * V), (t + R_INIT, lvl * V)]
            cur = lvl
        td = first - HISTORY - R_INIT           # D: the other value, then IQ HISTORY before
        dpts = [(0, 0), (T_PU, (1 - s.stored) * V), (td, (1 - s.stored) * V),
                (td + R_INIT, s.stored * V)]
        nodes = {f.clock: f"clk_{k}", f.data: f"d_{k}", f.out: f"q_{k}", "VDD": "vdd", "VSS": "vss"}
        for p in f.ports:
            if p in f.rails:
                nodes[p] = nodes[f.rails[p]]
            elif p in f.ties:
                nodes[p] = f"t_{k}_{p}"
                L.append(f"vt_{k}_{p} t_{k}_{p} 0 {_pwl([(0, 0), (T_PU, f.ties[p] * V)])}")
            else:
                nodes.setdefault(p, f"nc_{k}_{p}")
        node = nodes[s.node] if s.node in f.ports else f"x{k}.{s.node}"
        L += [f"* instance {k}: {s.node}, CLK {s.phase}, IQ {s.stored}, "
              + (f"Q {q * 1e15:.6g} fC" if q is not None else "no strike (the sibling's reference)"),
              f"vc_{k} clk_{k} 0 {_pwl(pts)}",
              f"vd_{k} d_{k} 0 {_pwl(dpts)}",
              f"x{k} " + " ".join(nodes[p] for p in f.ports) + f" {f.name}",
              f"cl_{k} q_{k} 0 {load:g}p",
              # sample-and-hold of the node's level, frozen SAMPLE_LEAD before the strike
              f"ch_{k} h_{k} 0 {HOLD_C:g}",
              f"bh_{k} 0 h_{k} I=(v({node})-v(h_{k}))*{HOLD_G:g}*(time < {ts - SAMPLE_LEAD:.6e} ? 1 : 0)"]
        if q is not None:
            j = index.get((s.node, s.phase, 1 - s.stored))
            if j is None:
                raise RadError(f"deck: the strike on {s.node} (CLK {s.phase}, IQ {s.stored}) has no "
                               f"sibling instance storing the other value")
            i0 = q / (TF - TR)              # the EXP source's amplitude for charge q
            L += [f"ie_{k} 0 e_{k} EXP(0 1 {ts:.6e} {TR:.6e} {ts:.6e} {TF:.6e})",
                  f"re_{k} e_{k} 0 1",
                  # out of the node (down) when it sits above the sibling's level, else into it
                  f"bs_{k} {node} 0 I={i0:.6e}*v(e_{k})*(v(h_{k}) > v(h_{j}) ? 1 : -1)"]
        M += [f".meas tran lv_{k} find v(h_{k}) at={ts:.6e}",
              f".meas tran ob_{k} find v(q_{k}) at={ts - 1e-12:.6e}",
              f".meas tran oa_{k} find v(q_{k}) at={t_check:.6e}"]
    tran = f".tran {t_stop / 50:.4e} {t_stop:.6e}" + (f" 0 {tmax:.3e}" if tmax else "") + " uic"
    L += ["", f".option {RSHUNT}", tran] + M + [".end", ""]
    return "\n".join(L), ts


@dataclass
class CellCorner:
    cell: str
    corner: str
    corner_name: str
    models: str
    vdd: float
    temp: float
    netlist: str
    searches: list
    runs: int = 0
    seconds: float = 0.0

    def to_json(self):
        return {"corner_name": self.corner_name, "models": self.models, "vdd": self.vdd,
                "temp": self.temp, "netlist": self.netlist, "ngspice_runs": self.runs,
                "seconds": round(self.seconds, 2),
                "nodes": [s.record() for s in self.searches]}


def run_cell(cell, corner_key, netlist=None, run_root=RUN, q_range=Q_RANGE, steps=STEPS,
             only=None, tmax=None):
    """Every search of one cell at one corner: both ends, then `steps` bisection decks."""
    f = flop(cell, netlist)
    corner = corner_of(cell, corner_key)
    V = corner[2]
    lo, hi = q_range
    if not (0 < lo < hi):
        raise RadError(f"charge range must be 0 < lo < hi, got {lo:g}, {hi:g} C")
    if not (0 <= int(steps) <= 30):
        raise RadError(f"bisection steps must be 0..30, got {steps}")
    ss = [Search(n, p, iq, lo, hi, V) for n, p, iq in searches(f, only)]
    if not ss:
        raise RadError(f"{cell}: no storage node to strike (selection {only})")
    run_dir = Path(run_root) / corner_key / cell
    res = CellCorner(cell, corner_key, corner[0], corner[1], V, corner[3],
                     _rel(f.netlist), ss)
    t_start = time.time()

    def run(tag, jobs):
        """Upsets of the struck instances of `jobs` (in order); every instance's levels checked."""
        text, ts = deck(f, corner, jobs, tmax)
        try:
            r = sim(text, run_dir, name=tag)
        except ToolError as e:
            raise RadError(str(e)) from None
        res.runs += 1
        lv = {}
        out = []
        for k, (s, q) in enumerate(jobs):
            m = [r.measures.get(f"{x}_{k}") for x in ("lv", "ob", "oa")]
            if None in m:
                raise RadError(f"{cell} at {corner_key}: ngspice gave no level for instance {k} "
                               f"({s.node}, CLK {s.phase}, IQ {s.stored}); see {r.log}")
            level, before, after = m
            want = f.out_level(s.stored) * V
            if abs(before - want) > V / 2:
                raise RadError(f"{cell} at {corner_key}: {s.node}, CLK {s.phase}, IQ {s.stored}: "
                               f"the output reads {before:.3f} V before the strike, not the state "
                               f"written ({want:g} V); see {r.log}")
            lv[s.key] = level
            if q is not None:
                upset = abs(after - want) > V / 2
                s.trace.append((q, upset))
                out.append(upset)
        for s, q in jobs:
            other = lv[(s.node, s.phase, 1 - s.stored)] if (s.node, s.phase, 1 - s.stored) in lv \
                else None
            if other is None:
                continue
            if abs(lv[s.key] - other) < MIN_SPLIT * V:
                raise RadError(f"{cell} at {corner_key}: {s.node} holds {lv[s.key]:.3f} V with IQ "
                               f"{s.stored} and {other:.3f} V with IQ {1 - s.stored} (CLK {s.phase}): "
                               f"it does not hold the state there (check the storage map); "
                               f"see {r.log}")
            if s.level_v is None:
                s.level_v, s.other_v = lv[s.key], other
            elif (lv[s.key] > other) != (s.level_v > s.other_v):
                raise RadError(f"{cell} at {corner_key}: {s.node} (CLK {s.phase}, IQ {s.stored}) "
                               f"changed sides against its sibling between runs; see {r.log}")
        return out

    def jobs_of(active, charge):
        """The struck searches and, for each, its sibling (struck too, or a reference)."""
        keys = {s.key for s in active}
        jobs = []
        for s in ss:
            if s.key in keys:
                jobs.append((s, charge(s)))
            elif (s.node, s.phase, 1 - s.stored) in keys:
                jobs.append((s, None))
        return jobs

    # both ends, then the bisection (the geometric mean of each bracket)
    for tag, q, want in (("lo", lo, False), ("hi", hi, True)):
        active = [s for s in ss if s.bound is None]
        if not active:
            break
        jobs = jobs_of(active, lambda s: q)
        for (s, _), up in zip([j for j in jobs if j[1] is not None], run(tag, jobs)):
            if up != want:
                s.bound = "<" if tag == "lo" else ">"
    for step in range(1, int(steps) + 1):
        active = [s for s in ss if s.bound is None]
        if not active:
            break
        jobs = jobs_of(active, lambda s: math.sqrt(s.lo * s.hi))
        for (s, q), up in zip([j for j in jobs if j[1] is not None], run(f"s{step:02d}", jobs)):
            if up:
                s.hi = q
            else:
                s.lo = q
    res.seconds = time.time() - t_start
    return res


def _rel(p):
    p = Path(p).resolve()
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(p)


# ---- the whole set ------------------------------------------------------------------------------

def settings(q_range=Q_RANGE, steps=STEPS, tmax=None):
    return {"strike": f"I0 (exp(-t/tf) - exp(-t/tr)), tr {TR * 1e12:g} ps, tf {TF * 1e12:g} ps, "
                      f"Q = I0 (tf - tr); towards the level the node holds with the other value "
                      f"stored (its sibling instance, same run), both held "
                      f"{SAMPLE_LEAD * 1e12:g} ps before the strike",
            "tr_ps": TR * 1e12, "tf_ps": TF * 1e12,
            "upset": f"the output not within VDD/2 of its expected rail {CHECK_S * 1e9:g} ns after "
                     f"the strike",
            "check_ns": CHECK_S * 1e9,
            "range_fc": [q_range[0] * 1e15, q_range[1] * 1e15], "scale": "log", "steps": int(steps),
            "resolution": round((q_range[1] / q_range[0]) ** (1 / 2 ** int(steps)) - 1, 5),
            "write": f"two storing CLK edges {PHASE * 1e9:.3f} ns apart (ramps {R_INIT * 1e12:.1f} "
                     f"ps), D at the stored value {HISTORY * 1e9:g} ns before the first; the strike "
                     f"{PHASE * 1e9:.3f} ns after the last edge",
            "ngspice": f".tran TSTOP/50 TSTOP{f' 0 {tmax:g}' if tmax else ''} (ngspice picks its "
                       f"steps), .option {RSHUNT}, breakpoints at "
                       f"{', '.join(str(b) for b in BREAKS_PS)} ps after the strike",
            "load_pf": load_pf(),
            # the numbers of the write and the strike, for a bench that re-creates them
            "supply_ramp_ns": T_PU * 1e9, "d_settle_ns": T1 * 1e9, "ramp_ps": R_INIT * 1e12,
            "history_ns": HISTORY * 1e9, "phase_ns": PHASE * 1e9,
            "sample_lead_ps": SAMPLE_LEAD * 1e12}


def run_all(cells, corners, netlist=None, run_root=RUN, q_range=Q_RANGE, steps=STEPS, jobs=JOBS,
            tmax=None):
    """{cell: {corner: CellCorner}} over every (cell, corner), `jobs` at a time."""
    for c in cells:
        flop(c, netlist)                                    # bad input before any run
        for k in corners:
            corner_of(c, k)
    # the kit's flop first: its runs are the longest (4 CLK edges, 1.2 V devices' fast steps)
    tasks = sorted([(c, k) for c in cells for k in corners], key=lambda ck: ck[0] != KIT_REF)
    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as ex:
        done = list(ex.map(lambda ck: run_cell(ck[0], ck[1], netlist, run_root, q_range, steps,
                                               tmax=tmax), tasks))
    out = {}
    for r in done:
        out.setdefault(r.cell, {})[r.corner] = r
    return out


def to_json(results, q_range=Q_RANGE, steps=STEPS, wall=None, tmax=None):
    cells = {}
    for c, per in results.items():
        f_kind = "kit" if c == KIT_REF else "ours"
        cells[c] = {"kind": f_kind, "corners": {k: r.to_json() for k, r in per.items()}}
    runs = sum(r.runs for per in results.values() for r in per.values())
    cpu = sum(r.seconds for per in results.values() for r in per.values())
    return {"generated_by": "python -m lurdet.radiation.qcrit",
            "settings": settings(q_range, steps, tmax),
            "cost": {"ngspice_runs": runs, "seconds_summed": round(cpu, 1),
                     "wall_s": None if wall is None else round(wall, 1)},
            "cells": cells}


def weakest(nodes):
    """The weakest record of a list (qcrit.json 'nodes'): a '<' bound first, then the least
    value, a '>' bound only when nothing else is there."""
    rank = {"<": 0, "": 1, ">": 2}
    return min(nodes, key=lambda n: (rank[n["bound"]], n["qcrit_fc"])) if nodes else None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m lurdet.radiation.qcrit",
                                 description="critical charge of every storage node of every flop")
    ap.add_argument("--cells", help="comma-separated (default: every seq cell of tech/cells.txt "
                                    f"with a storage map, and {KIT_REF})")
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("--netlist", help="netlist to use instead of build/pex/<cell>.spice (one cell)")
    ap.add_argument("--range", help="charge range in fC, LO,HI (default "
                                    f"{Q_RANGE[0] * 1e15:g},{Q_RANGE[1] * 1e15:g})")
    ap.add_argument("--steps", type=int, default=STEPS)
    ap.add_argument("--run-dir", default=str(RUN))
    ap.add_argument("--tmax", type=float, help="largest ngspice step (s) over the whole run: "
                                               "the accuracy check only, never in CI")
    a = ap.parse_args(argv)
    try:
        kit()
        cells = [c for c in a.cells.split(",") if c] if a.cells else seq_flops()
        corners = [k for k in a.corners.split(",") if k]
        if a.netlist and len(cells) != 1:
            raise RadError("--netlist needs exactly one cell (--cells C)")
        q_range = Q_RANGE
        if a.range:
            try:
                lo, hi = (float(x) * 1e-15 for x in a.range.split(","))
            except ValueError:
                raise RadError(f"--range '{a.range}': give LO,HI in fC") from None
            q_range = (lo, hi)
        t = time.time()
        res = run_all(cells, corners, a.netlist, a.run_dir, q_range, a.steps, a.jobs, a.tmax)
        data = to_json(res, q_range, a.steps, time.time() - t, a.tmax)
    except (RadError, KitError, ToolError, nl.NetlistError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    for c, per in data["cells"].items():
        for k, r in per["corners"].items():
            w = weakest(r["nodes"])
            print(f"{c} @ {k} ({r['vdd']:g} V): weakest {w['node']} (CLK {w['phase']}, IQ "
                  f"{w['stored']}) {w['bound']}{w['qcrit_fc']:.2f} fC; "
                  f"{r['ngspice_runs']} runs, {r['seconds']:.1f} s")
            for n in r["nodes"]:
                print(f"    {n['node']:<6} CLK {n['phase']:<4} IQ {n['stored']}  "
                      f"{n['bound'] or ' '}{n['qcrit_fc']:8.2f} fC  (node {n['level_v']:.2f} V, "
                      f"pulled {n['pull']})")
    cost = data["cost"]
    print(f"cost: {cost['ngspice_runs']} ngspice runs, {cost['seconds_summed']:.0f} s summed, "
          f"{cost['wall_s']:.0f} s wall on {a.jobs} job(s); {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
