"""Critical charge (Qcrit) of every storage node of every flop, at typ and slow.

    python -m lurdet.radiation.qcrit [--cells C1,C2] [--corners typ,slow] [--out FILE]
                                     [--jobs N] [--netlist FILE] [--range LO,HI] [--steps N]

The flops: every `kind: seq` cell of tech/cells.txt whose cell.yaml has a `storage:` map (node ->
the CLK levels, `high` / `low`, in which the node holds the state), on its extraction
(build/pex/<cell>.spice, ports matched by name), and the kit's sg13g2_dfrbp_1 (KIT_REF: its
schematic netlist, cornerMOSlv.lib, 1.2 V 25 C typ and the kit's slow 1.08 V 125 C).

A search = (cell, corner, node, CLK level, stored value IQ, strike time, tf).  Its instance of
the cell:
  - no operating point (`uic`): the supply and the sources' start levels ramp up over T_PU;
    D starts at the other value and comes to IQ HISTORY before the first storing edge; two
    storing edges write IQ (a double-edge flop: one of each kind, the second leaving CLK at the
    level searched; the kit's flop: two rising edges, and a falling one after them for CLK low),
    PHASE apart (lurdet.char.seq's R_INIT ramps and INIT_SETTLE after each edge, as the
    characterizer stores an old state); CLK then stays at its level and D at IQ; RESET_B (the
    cell.yaml `reset:` pin) is held inactive;
  - the strike starts t_after (T_AFTER: 0.02 ns, while CLK is still switching, to PHASE) after
    the last edge starts: a current I0 (exp(-t/tf) - exp(-t/TR)) out of or into the node (an
    ngspice EXP current source with TD1 = TD2; its charge is Q = I0 (tf - TR)), on the node
    named in the netlist (x<k>.<node>).  Every instance of a deck is struck at the same time;
    each one's edges are shifted by its t_after;
  - its direction, from one levels run per cell and corner (every (node, CLK level, IQ)
    unstruck, read SAMPLE_LEAD before the latest strike time): towards the level the node holds
    with the other value stored.  The two levels must differ by MIN_SPLIT x VDD, else the node
    holds no state in that CLK level and the storage map is wrong (an error);
  - upset: CHECK_S after the strike the output is not within VDD / 2 of the rail the state gives
    it (Q = IQ or Q_N = !IQ).  Before the strike the output must show the state written (else the
    run is an error, not an upset).
The search (run_cell), per node (over its CLK levels, stored values, times and tfs):
  1. seeds: each (node, CLK level, IQ) at T_AFTER[SEED_INDEX] and TFS[TF_TIME] is bisected on a
     log scale over Q_RANGE, both ends first, then STEPS steps (a seed that upsets at the low end
     is "< lo", one that does not at the high end "> hi"); the figure is the upper end of the
     last bracket, (hi / lo) ** (1 / 2**STEPS) wide (2.4 % for 0.5 - 200 fC and 8 steps);
  2. every other strike time (at TFS[TF_TIME]) is struck once at the charge the node's weakest
     seed last did not upset at (the range's top if no seed upset): no upset there, it is pruned:
     its Qcrit lies above that charge, so at or above the node's least within one bracket, and it
     cannot be the least; the upsets are searched downwards (x DESCENT a step, pruning those that
     stop upsetting, to the range's bottom at most) and bisected together to the seeds' bracket;
  3. the other tfs at each node's weakest time(s) (every CLK level and IQ of the node there),
     the same way from the node's least so far.  This step can miss a lower figure at another
     time with another tf (a node whose weakest time at tf 50 ps is not its weakest at 20 ps).
The node's least (least_of) is the least over all; a node reported "< lo" is not searched on.
Cost: decks of at most CHUNK instances (a deck that ngspice stops on is run again in halves);
the levels run, the seeds' 2 + STEPS runs, one probe per other search, the survivors' few.  For
the four flops at typ and slow: 226 ngspice runs, about 570 CPU s (the sweep at the latest time
alone, before: 80 runs, 152 s).  ngspice picks its own steps (`.tran TSTOP/50 TSTOP`); only the
strike gets fine steps, from breakpoints (a 0 V PWL source with corners at BREAKS_PS after the
strike).  Checked against runs whose largest step is 1 ps over the whole transient (the port's n1
and n3, the rival's N21 and N25, both stored values, typ, at the latest time): 5 of the 8 figures
equal, 3 one bracket (2.4 %) apart.  Instances that share a deck share its time steps: the same
search in another deck can move by a few % (hvdetffr_1's LB at 0.02 ns, tf 20 ps: 27.4 fC in one
grouping, no upset at 28.2 fC in another).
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
TFS = (20e-12, 50e-12, 100e-12)     # fall time constants swept (s)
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
PHASE = R_INIT + INIT_SETTLE    # from one CLK edge to the next; the latest strike time
# strike times swept: from the start of the last storing edge (its ramp is R_INIT, 83 ps: the
# first two strike while CLK is still switching) to PHASE, just before the next edge would come
T_AFTER = (0.02e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.5e-9, 1.0e-9, PHASE)
SEED_INDEX = 1              # the seed of each (node, CLK level, IQ): T_AFTER[1] (0.05 ns), where a
                            # review found hvdetffr_1's weakest figure
DESCENT = 0.85             # the survivors of a probe are searched downwards by this factor
TF_TIME = 1                 # the time sweep's tf: TFS[1] (50 ps); the others only at each
                            # node's weakest time(s) (run_cell, step 4)
T_PU = T1                   # no operating point (uic): the supply and every source's start level
                            # ramp up from 0 V over this (with a dozen bistable instances ngspice's
                            # gmin and source stepping fail and its transient op costs more than
                            # the run); the storing edges write every state after it
MIN_SPLIT = 0.10            # a storage node's levels with 0 and with 1 stored differ by at least
                            # this fraction of VDD (else it holds no state in that CLK level)
CHUNK = 20                  # instances per deck at most: ngspice's time grows faster than the
                            # instance count (400 instances in one deck: 646 s, 20: 2.4 s), and
                            # one instance's step trouble stops only its own deck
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
        if meta.get("storage_clock", meta.get("clock")) != meta.get("clock"):
            raise RadError(f"{where}: its storage levels are of the internal clock "
                           f"{meta['storage_clock']}, not of the pin {meta.get('clock')}: this "
                           f"bench sets CLK's level only and cannot strike it yet")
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

def check_sweep(times, tfs):
    """The strike times (s after the last storing edge starts) and fall times (s): each list
    non-empty, strictly increasing, every time in (0, PHASE] (the next edge comes PHASE after)
    and every tf above TR.  Anything else is an error, never a shorter sweep."""
    try:
        ts = [float(t) for t in times]
        fs = [float(t) for t in tfs]
    except (TypeError, ValueError):
        raise RadError(f"strike times {times!r} / fall times {tfs!r}: not lists of numbers") from None
    if not ts or not fs:
        raise RadError(f"strike times {times!r} and fall times {tfs!r} must not be empty")
    for name, xs in (("strike times", ts), ("fall times", fs)):
        if any(not math.isfinite(x) for x in xs) or any(b <= a for a, b in zip(xs, xs[1:])):
            raise RadError(f"{name} {xs!r} must be finite and strictly increasing")
    if ts[0] <= 0 or ts[-1] > PHASE * (1 + 1e-9):
        raise RadError(f"strike times {ts!r} must lie in (0, {PHASE:.4g}] s after the edge")
    if fs[0] <= TR:
        raise RadError(f"fall times {fs!r} must exceed the rise time {TR:g} s")
    return tuple(ts), tuple(fs)


@dataclass
class Search:
    node: str
    phase: str                  # 'high' | 'low': CLK's level while the node holds
    stored: int                 # IQ
    t_after: float              # s: the strike starts this long after the last edge starts
    tf: float                   # s: the strike's fall time constant
    lo: float                   # C: no upset seen at lo (or nothing known below it) ...
    hi: float                   # ... an upset at hi (or none seen up to it)
    vdd: float
    role: str = "candidate"     # 'seed' (bisected on its own) | 'candidate'
    state: str = "open"         # 'open' | 'figure' | 'pruned' | 'below' | 'above'
    trace: list = field(default_factory=list)       # (Q in C, upset)

    @property
    def key(self):
        return (self.node, self.phase, self.stored, self.t_after, self.tf)

    @property
    def base(self):
        return (self.node, self.phase, self.stored)

    def where(self):
        return {"phase": self.phase, "stored": self.stored,
                "t_after_ns": round(self.t_after * 1e9, 6), "tf_ps": round(self.tf * 1e12, 6)}

    def record(self):
        """state 'figure': Qcrit in (lo, hi], qcrit_fc = hi; 'pruned': no upset at lo, which
        lies at or above the node's least (its own Qcrit was not searched further: bound '>',
        qcrit_fc = lo); 'above': no upset at the range's top (bound '>', qcrit_fc = hi);
        'below': an upset at the range's bottom (bound '<', qcrit_fc = lo)."""
        bound = {"pruned": ">", "above": ">", "below": "<"}.get(self.state, "")
        q = {"pruned": self.lo, "below": self.lo}.get(self.state, self.hi)
        return dict(node=self.node, **self.where(), role=self.role, state=self.state,
                    qcrit_fc=round(q * 1e15, 4), bound=bound,
                    bracket_fc=[round(self.lo * 1e15, 4), round(self.hi * 1e15, 4)],
                    trace=[[round(x * 1e15, 4), u] for x, u in self.trace])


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


def instance_nodes(f, k, lines, vdd):
    """{port: node} of instance k of flop f in a deck: CLK, D and the output on nodes of its own,
    the rails shared, each tie on a source of its own (appended to `lines`), any other port left
    open on a node of its own."""
    nodes = {f.clock: f"clk_{k}", f.data: f"d_{k}", f.out: f"q_{k}", "VDD": "vdd", "VSS": "vss"}
    for p in f.ports:
        if p in f.rails:
            nodes[p] = nodes[f.rails[p]]
        elif p in f.ties:
            nodes[p] = f"t_{k}_{p}"
            lines.append(f"vt_{k}_{p} t_{k}_{p} 0 {_pwl([(0, 0), (T_PU, f.ties[p] * vdd)])}")
        else:
            nodes.setdefault(p, f"nc_{k}_{p}")
    return nodes


def timeline(f, jobs):
    """(first edge time, strike time) of a deck: every strike starts at the same time ts, each
    instance's last CLK edge `t_after` before it; the instance with the most edges and the
    longest t_after has its first edge HISTORY after D moved, T1 after the supply came up."""
    n = max(len(f.clock_levels(LEVELS[j["phase"]])) for j in jobs)
    t0 = T_PU + T1 + R_INIT + HISTORY
    return t0, t0 + (n - 1) * PHASE + max(j["t_after"] for j in jobs)


def deck(f, corner, jobs, tmax=None):
    """One ngspice deck of independent instances of the cell.  jobs: dicts with node, phase,
    stored, t_after, and for a struck instance q (C), tf (s) and pull (+1: out of the node,
    down; -1: into it, up); without q the instance is a reference whose node level is measured
    SAMPLE_LEAD before the strike time.  Returns (text, t_strike)."""
    name, models, V, temp = corner
    t0, ts = timeline(f, jobs)
    t_check = ts + CHECK_S
    t_stop = t_check + TAIL
    load = load_pf()
    L = [f"* lurdet.radiation.qcrit: {f.name} at {name} ({models}, {V:g} V, {temp:g} C), "
         f"{sum(j.get('q') is not None for j in jobs)} strike(s), {len(jobs)} instance(s)",
         f".lib {f.model_lib} {models}",
         f".include {Path(f.netlist).resolve()}",
         f".temp {temp:g}",
         f"vdd vdd 0 {_pwl([(0, 0), (T_PU, V)])}", "vss vss 0 0",
         # breakpoints only: ngspice takes a time point at every corner of a PWL source
         "vbp bp 0 " + _pwl([(ts - SAMPLE_LEAD, 0)] + [(ts + b * 1e-12, 0) for b in BREAKS_PS]),
         "rbp bp 0 1", ""]
    M = []
    for k, j in enumerate(jobs):
        levels = f.clock_levels(LEVELS[j["phase"]])
        last = ts - j["t_after"]                # this instance's last edge starts here
        first = last - PHASE * (len(levels) - 1)
        pts, cur = [(0, 0), (T_PU, (1 - levels[0]) * V)], 1 - levels[0]
        for e, lvl in enumerate(levels):
            t = first + e * PHASE
            pts += [(t, cur * V), (t + R_INIT, lvl * V)]
            cur = lvl
        iq = j["stored"]
        td = first - HISTORY - R_INIT           # D: the other value, then IQ HISTORY before
        dpts = [(0, 0), (T_PU, (1 - iq) * V), (td, (1 - iq) * V), (td + R_INIT, iq * V)]
        nodes = instance_nodes(f, k, L, V)
        node = nodes[j["node"]] if j["node"] in f.ports else f"x{k}.{j['node']}"
        q = j.get("q")
        L += [f"* instance {k}: {j['node']}, CLK {j['phase']}, IQ {iq}, strike "
              f"{j['t_after'] * 1e9:g} ns after the edge, "
              + (f"Q {q * 1e15:.6g} fC, tf {j['tf'] * 1e12:g} ps" if q is not None
                 else "no strike (the level's reference)"),
              f"vc_{k} clk_{k} 0 {_pwl(pts)}",
              f"vd_{k} d_{k} 0 {_pwl(dpts)}",
              f"x{k} " + " ".join(nodes[p] for p in f.ports) + f" {f.name}",
              f"cl_{k} q_{k} 0 {load:g}p"]
        if q is not None:
            i0 = q / (j["tf"] - TR)             # the EXP source's amplitude for charge q
            # out of the node (pull +1, down) or into it (-1, up): the direction of the level
            # it holds with the other value stored (the levels run)
            L.append(f"ie_{k} {node} 0 EXP(0 {i0 * j['pull']:.6e} {ts:.6e} {TR:.6e} {ts:.6e} "
                     f"{j['tf']:.6e})")
            M.append(f".meas tran oa_{k} find v(q_{k}) at={t_check:.6e}")
        else:
            M.append(f".meas tran lv_{k} find v({node}) at={ts - SAMPLE_LEAD:.6e}")
        M.append(f".meas tran ob_{k} find v(q_{k}) at={ts - 1e-12:.6e}")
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
    levels: dict = field(default_factory=dict)      # (node, phase, iq) -> (level, other)
    least: list = field(default_factory=list)       # per node: its least record
    runs: int = 0
    instance_runs: int = 0
    seconds: float = 0.0
    split_runs: list = field(default_factory=list)  # decks ngspice stopped on, run again in halves

    def to_json(self):
        return {"corner_name": self.corner_name, "models": self.models, "vdd": self.vdd,
                "temp": self.temp, "netlist": self.netlist, "ngspice_runs": self.runs,
                "instance_runs": self.instance_runs, "seconds": round(self.seconds, 2),
                "split_runs": self.split_runs,
                "levels": [{"node": n, "phase": p, "stored": iq, "level_v": round(a, 4),
                            "other_v": round(b, 4), "pull": "down" if a > b else "up"}
                           for (n, p, iq), (a, b) in self.levels.items()],
                "least": self.least,
                "nodes": [s.record() for s in self.searches]}


def least_of(group, resolution):
    """The node's least record over its searches (seeds and candidates): a '<' bound first
    ('below'), else the least figure, else (every search above the range or pruned) a '>'
    bound at the least lower bound; `at`: every search whose figure lies within one bracket
    (factor 1 + resolution) of the least, its phase, stored value, time and tf."""
    recs = [s.record() for s in group]
    below = [r for r in recs if r["state"] == "below"]
    figs = [r for r in recs if r["state"] == "figure"]
    if below:
        best, pick = below[0], below
    elif figs:
        best = min(figs, key=lambda r: r["qcrit_fc"])
        pick = [r for r in figs if r["qcrit_fc"] <= best["qcrit_fc"] * (1 + resolution) + 1e-9]
        pick.sort(key=lambda r: r["qcrit_fc"])
        best = pick[0]
    else:
        best = min(recs, key=lambda r: r["qcrit_fc"])
        pick = [best]
    keys = ("phase", "stored", "t_after_ns", "tf_ps")
    return {"node": best["node"], "qcrit_fc": best["qcrit_fc"], "bound": best["bound"],
            "bracket_fc": best["bracket_fc"], "phase": best["phase"], "stored": best["stored"],
            "t_after_ns": best["t_after_ns"], "tf_ps": best["tf_ps"],
            "at": [{k: r[k] for k in keys} for r in pick],
            "searches": len(recs), "pruned": sum(r["state"] == "pruned" for r in recs)}


def run_cell(cell, corner_key, netlist=None, run_root=RUN, q_range=Q_RANGE, steps=STEPS,
             only=None, tmax=None, times=None, tfs=None):
    """Every search of one cell at one corner (module docstring: the levels run, the seeds'
    bisection, the candidates at the seed's last charge without an upset, the survivors'
    common bisection)."""
    times, tfs = check_sweep(T_AFTER if times is None else times, TFS if tfs is None else tfs)
    f = flop(cell, netlist)
    corner = corner_of(cell, corner_key)
    V = corner[2]
    lo, hi = q_range
    if not (0 < lo < hi):
        raise RadError(f"charge range must be 0 < lo < hi, got {lo:g}, {hi:g} C")
    if not (0 <= int(steps) <= 30):
        raise RadError(f"bisection steps must be 0..30, got {steps}")
    bases = searches(f, only)
    if not bases:
        raise RadError(f"{cell}: no storage node to strike (selection {only})")
    seed_t = times[min(SEED_INDEX, len(times) - 1)]
    tf0 = tfs[min(TF_TIME, len(tfs) - 1)]          # the time sweep's tf
    ss = [Search(n, p, iq, t, tf0, lo, hi, V, role="seed" if t == seed_t else "candidate")
          for n, p, iq in bases for t in times]
    run_dir = Path(run_root) / corner_key / cell
    res = CellCorner(cell, corner_key, corner[0], corner[1], V, corner[3], _rel(f.netlist), ss)
    t_start = time.time()
    ratio = (hi / lo) ** (1 / 2 ** int(steps))      # the seeds' last bracket: every figure's

    def run(tag, jobs):
        """Results of `jobs` in their order; the decks take them sorted by strike time (a deck
        whose instances share their edge times takes fewer time points)."""
        order = sorted(range(len(jobs)), key=lambda i: (jobs[i]["t_after"], i))
        got = []
        for c in range(0, len(order), CHUNK):
            part = [jobs[i] for i in order[c:c + CHUNK]]
            got += run_chunk(tag if len(jobs) <= CHUNK else f"{tag}_c{c // CHUNK:02d}", part)
        out = [None] * len(jobs)
        for i, v in zip(order, got):
            out[i] = v
        return out

    def run_chunk(tag, jobs):
        """One deck; when ngspice stops on it (a time step too small: the instances share
        its step control, and one struck hard can stall all), each half again on its own, down
        to one instance, whose failure is the search's error."""
        text, ts = deck(f, corner, jobs, tmax)
        res.runs += 1
        res.instance_runs += len(jobs)
        try:
            r = sim(text, run_dir, name=tag)
        except ToolError as e:
            if len(jobs) == 1 or "ngspice failed" not in str(e):
                raise RadError(str(e)) from None
            res.split_runs.append(tag)
            h = len(jobs) // 2
            return run_chunk(tag + "a", jobs[:h]) + run_chunk(tag + "b", jobs[h:])
        out = []
        for k, j in enumerate(jobs):
            what = (f"{j['node']}, CLK {j['phase']}, IQ {j['stored']}, "
                    f"{j['t_after'] * 1e9:g} ns after the edge")
            before = r.measures.get(f"ob_{k}")
            if before is None:
                raise RadError(f"{cell} at {corner_key}: ngspice gave no output level for "
                               f"instance {k} ({what}); see {r.log}")
            want = f.out_level(j["stored"]) * V
            if abs(before - want) > V / 2:
                raise RadError(f"{cell} at {corner_key}: {what}: the output reads {before:.3f} V "
                               f"before the strike, not the state written ({want:g} V); see {r.log}")
            m = r.measures.get(f"oa_{k}" if j.get("q") is not None else f"lv_{k}")
            if m is None:
                raise RadError(f"{cell} at {corner_key}: ngspice gave no level for instance {k} "
                               f"({what}); see {r.log}")
            out.append(abs(m - want) > V / 2 if j.get("q") is not None else m)
        return out

    # 1. the levels: each (node, CLK level, stored value) unstruck, the latest strike time
    ref = [dict(node=n, phase=p, stored=iq, t_after=times[-1]) for n, p, iq in bases]
    lv = dict(zip(bases, run("levels", ref)))
    pull = {}
    for (n, p, iq), v in lv.items():
        other = lv[(n, p, 1 - iq)]
        if abs(v - other) < MIN_SPLIT * V:
            raise RadError(f"{cell} at {corner_key}: {n} holds {v:.3f} V with IQ {iq} and "
                           f"{other:.3f} V with IQ {1 - iq} (CLK {p}): it does not hold the state "
                           f"there (check the storage map); see {run_dir}/levels.out")
        res.levels[(n, p, iq)] = (v, other)
        pull[(n, p, iq)] = 1 if v > other else -1

    def strike(tag, pairs):
        """Upsets of [(Search, Q)], recorded in each search's trace."""
        jobs = [dict(node=s.node, phase=s.phase, stored=s.stored, t_after=s.t_after, tf=s.tf,
                     q=qq, pull=pull[s.base]) for s, qq in pairs]
        ups = run(tag, jobs)
        for (s, qq), u in zip(pairs, ups):
            s.trace.append((qq, u))
        return ups

    # 2. the seeds: both ends, then `steps` bisection steps each (as one search each)
    seeds = [s for s in ss if s.role == "seed"]
    for tag, qq, want in (("seed_lo", lo, False), ("seed_hi", hi, True)):
        act = [s for s in seeds if s.state == "open"]
        if act:
            for s, u in zip(act, strike(tag, [(s, qq) for s in act])):
                if u != want:
                    s.state = "below" if tag == "seed_lo" else "above"
    for step in range(1, int(steps) + 1):
        act = [s for s in seeds if s.state == "open"]
        if not act:
            break
        pairs = [(s, math.sqrt(s.lo * s.hi)) for s in act]
        for (s, qq), u in zip(pairs, strike(f"seed_s{step:02d}", pairs)):
            if u:
                s.hi = qq
            else:
                s.lo = qq
    for s in seeds:
        if s.state == "open":
            s.state = "figure"
    nodes = list(dict.fromkeys(s.node for s in ss))

    def narrow(tag, cands, probe):
        """cands {node: [open searches]}, probe {node: Q}: every search at its node's Q; no
        upset there: pruned (its Qcrit lies above Q, at or above the node's least within one
        bracket); the upsets: the range's bottom, then one common bisection per node (a step's
        upsets remain; when none upsets, all remain with a raised bottom) to the seeds'
        bracket."""
        pairs = [(s, probe[n]) for n in probe for s in cands.get(n, [])]
        surv = {n: [] for n in probe}
        if pairs:
            for (s, qq), u in zip(pairs, strike(f"{tag}_probe", pairs)):
                if u:
                    s.hi = qq
                    surv[s.node].append(s)
                else:
                    s.state, s.lo = "pruned", qq
        # descent: the survivors at DESCENT x the last charge until one step sees no upset
        # (that charge is the bottom) or the range's bottom is reached (an upset there: '<')
        ghi = {n: probe[n] for n in surv if surv[n]}
        glo = {}
        down = list(ghi)
        k = 0
        while down:
            k += 1
            qs = {n: max(lo, ghi[n] * DESCENT) for n in down}
            pairs = [(s, qs[n]) for n in down for s in surv[n]]
            ups = strike(f"{tag}_d{k:02d}", pairs)
            nxt = []
            for n in down:
                hit = [s for (s, _), u in zip(pairs, ups) if s.node == n and u]
                if not hit:
                    glo[n] = qs[n]
                    continue
                for s in surv[n]:
                    if s not in hit:
                        s.state, s.lo = "pruned", qs[n]
                for s in hit:
                    s.hi = qs[n]
                surv[n] = hit
                ghi[n] = qs[n]
                if qs[n] <= lo:
                    for s in hit:
                        s.state, s.lo = "below", lo
                else:
                    nxt.append(n)
            down = nxt
        step = 0
        while True:
            open_ = [n for n in glo if ghi[n] / glo[n] > ratio * (1 + 1e-9)]
            if not open_:
                break
            step += 1
            if step > 60:
                raise RadError(f"{cell} at {corner_key}: the candidates' bisection did not close")
            pairs = [(s, math.sqrt(glo[n] * ghi[n])) for n in open_ for s in surv[n]]
            ups = strike(f"{tag}_s{step:02d}", pairs)
            for n in open_:
                mid = math.sqrt(glo[n] * ghi[n])
                hit = [s for (s, _), u in zip(pairs, ups) if s.node == n and u]
                if hit:
                    for s in surv[n]:
                        if s not in hit:
                            s.state, s.lo = "pruned", mid
                    for s in hit:
                        s.hi = mid
                    surv[n] = hit
                    ghi[n] = mid
                else:
                    glo[n] = mid
        for n in glo:
            for s in surv[n]:
                s.lo, s.hi, s.state = glo[n], ghi[n], "figure"

    def probes(group_of):
        """{node: Q}: the charge the node's weakest figure last did not upset at (the range's
        top when nothing upset); no entry for a node already '< lo'."""
        out = {}
        for n in nodes:
            g = [s for s in group_of(n) if s.state in ("figure", "below", "above")]
            if any(s.state == "below" for s in g):
                continue
            figs = [s for s in g if s.state == "figure"]
            out[n] = min(figs, key=lambda s: s.hi).lo if figs else hi
        return out

    # 3. the time sweep (tf TFS[TF_TIME]): per node, every other time at its seeds' probe charge
    pr = probes(lambda n: [s for s in ss if s.node == n])
    for s in ss:
        if s.role != "seed" and s.node not in pr:
            s.state, s.lo = "pruned", lo    # nothing is reported below '< lo'
    narrow("time", {n: [s for s in ss if s.node == n and s.role != "seed"] for n in pr}, pr)
    # 4. the fall times: the other tfs at each node's weakest time(s) (every stored value and
    #    CLK level of the node there), probed at the node's least so far
    groups = {n: [s for s in ss if s.node == n] for n in nodes}
    more = {}
    for n in nodes:
        best = least_of(groups[n], ratio - 1)
        if best["bound"] == "<":
            continue
        t_star = sorted({a["t_after_ns"] for a in best["at"]})
        for (bn, p, iq) in bases:
            if bn != n:
                continue
            for t in times:
                if round(t * 1e9, 6) not in t_star:
                    continue
                for tf in tfs:
                    if tf != tf0:
                        more.setdefault(n, []).append(
                            Search(n, p, iq, t, tf, lo, hi, V, role="tf"))
    ss += [s for v in more.values() for s in v]
    groups = {n: [s for s in ss if s.node == n] for n in nodes}
    pr = {n: q_ for n, q_ in probes(lambda n: groups[n]).items() if n in more}
    narrow("tf", {n: more[n] for n in pr}, pr)
    res.least = [least_of(groups[n], ratio - 1) for n in nodes]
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
    return {"strike": f"I0 (exp(-t/tf) - exp(-t/tr)), tr {TR * 1e12:g} ps, tf swept, "
                      f"Q = I0 (tf - tr); towards the level the node holds with the other value "
                      f"stored (the levels run: both read {SAMPLE_LEAD * 1e12:g} ps before the "
                      f"latest strike time)",
            "tr_ps": TR * 1e12, "tf_ps": [round(t * 1e12, 6) for t in TFS],
            "strike_times_ns": [round(t * 1e9, 6) for t in T_AFTER],
            "seed": {"t_after_ns": round(T_AFTER[SEED_INDEX] * 1e9, 6),
                     "tf_ps": round(TFS[TF_TIME] * 1e12, 6)},
            "tf_sweep": "the other tfs at each node's weakest time(s) only (the time sweep is at "
                        "the seed's tf)",
            "upset": f"the output not within VDD/2 of its expected rail {CHECK_S * 1e9:g} ns after "
                     f"the strike",
            "check_ns": CHECK_S * 1e9,
            "range_fc": [q_range[0] * 1e15, q_range[1] * 1e15], "scale": "log", "steps": int(steps),
            "resolution": round((q_range[1] / q_range[0]) ** (1 / 2 ** int(steps)) - 1, 5),
            "write": f"two storing CLK edges {PHASE * 1e9:.3f} ns apart (ramps {R_INIT * 1e12:.1f} "
                     f"ps), D at the stored value {HISTORY * 1e9:g} ns before the first; the strike "
                     f"starts at each of {', '.join(f'{t * 1e9:g}' for t in T_AFTER)} ns after the "
                     f"last edge starts",
            "ngspice": f".tran TSTOP/50 TSTOP{f' 0 {tmax:g}' if tmax else ''} (ngspice picks its "
                       f"steps), .option {RSHUNT}, breakpoints at "
                       f"{', '.join(str(b) for b in BREAKS_PS)} ps after the strike (every "
                       f"instance of a deck struck at the same time, its edges shifted)",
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
    inst = sum(r.instance_runs for per in results.values() for r in per.values())
    cpu = sum(r.seconds for per in results.values() for r in per.values())
    return {"generated_by": "python -m lurdet.radiation.qcrit",
            "settings": settings(q_range, steps, tmax),
            "cost": {"ngspice_runs": runs, "instance_runs": inst, "seconds_summed": round(cpu, 1),
                     "wall_s": None if wall is None else round(wall, 1)},
            "cells": cells}


def weakest(nodes):
    """The weakest record of a list (qcrit.json 'least' or 'nodes'): a '<' bound first, then
    the least value, a '>' bound only when nothing else is there (the least of those); ties
    keep the list's order."""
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
            w = weakest(r["least"])
            print(f"{c} @ {k} ({r['vdd']:g} V): weakest {w['node']} (CLK {w['phase']}, IQ "
                  f"{w['stored']}, {w['t_after_ns']:g} ns, tf {w['tf_ps']:g} ps) "
                  f"{w['bound']}{w['qcrit_fc']:.2f} fC; {r['ngspice_runs']} runs "
                  f"({r['instance_runs']} instance runs), {r['seconds']:.1f} s")
            for n in r["least"]:
                print(f"    {n['node']:<6} {n['bound'] or ' '}{n['qcrit_fc']:8.2f} fC at CLK "
                      f"{n['phase']:<4} IQ {n['stored']} {n['t_after_ns']:g} ns tf "
                      f"{n['tf_ps']:g} ps ({n['pruned']} of {n['searches']} pruned)")
    cost = data["cost"]
    print(f"cost: {cost['ngspice_runs']} ngspice runs ({cost['instance_runs']} instance runs), "
          f"{cost['seconds_summed']:.0f} s summed, "
          f"{cost['wall_s']:.0f} s wall on {a.jobs} job(s); {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
