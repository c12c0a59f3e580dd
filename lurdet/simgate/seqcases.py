"""The sequential gate's data cases beyond the four D-before-edge cases (lurdet.simgate.seq), for
every double-edge flop (cell.yaml kind: seq), at each corner, on the extraction; and the energy
check of a clock-gated flop (cell.yaml `clock_gated:`).

1. cases(cell, corner): one transient of a fixed list of cases (case_list()), edges HALF_S apart:
   - asynchronous sampling: D moves once while CLK is steady, GRID_S[j] after an edge (a grid
     over the half-period, GRID_S), in each CLK level (high after a rising edge, low after a
     falling one), D rising and falling, after an edge taken with D = Q ('gated': the internal
     clock of a clock-gated flop held; any flop: an edge that did not change the state) and after
     an edge that changed the state ('enabled').  Q must not move from the edge to the next one,
     and the next edge, whichever its direction, must take D;
   - gated then changed: D = Q through GATED_RUNS edges (C held through all of them in a
     clock-gated flop), then D changes mid-phase (HALF_S / 2), in each CLK level, D rising and
     falling; the next edge must take D (a scheme that lets C lose that edge fails here);
   - a cell with a reset: the reset asserted RST_NEAR_S before and after a rising and a falling
     edge with D = Q = 1 (the clock gated), held to mid-phase of the next half-period and released
     with D = 1 (D != Q: the clock enabled by the release): Q clears and stays at the reset state
     to the next edge, which takes D; and the reset asserted after an edge storing 1, held through
     the next edge and released mid-phase in each CLK level with D = Q = 0 (the clock gated
     through the release): the next edge keeps Q, D then rises mid-phase and the edge after takes
     it.
   Between the cases, filler edges (D = Q, or D changed lead() before the edge) bring the clock
   level, the state and the run of edges taken with D = Q to what the next case needs.
   Verdict (judge(), at every point ngspice wrote): after each event that sets Q (an edge with the
   reset released, an assertion of the reset) Q is in the band of its new value within
   SETTLE_BOUND_S (at once, and from the event on, where the value does not change) and stays in
   it to the next such event.  A failure is named by the case whose event it follows.
2. gated_energy(cell, corner): a clock-gated flop, D held equal to Q through ENERGY_EDGES edges
   (Q = 0 and Q = 1, with the internal clock C at each level): C must stay in its band (it does
   not move) and the energy drawn from VDD per gated edge must be at most tech/spec.yaml
   seq.gated_edge_energy.max_fraction of the energy per edge of the same cell with every edge
   taking new data (D changed before each, measured in the same deck).
"""
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import REPO, tech
from ..verify import sim
from . import netlist as nl
from .functional import HIGH_FRAC, LOW_FRAC, SETTLE_BOUND_S, read_wave
from .seq import (PEX, PERIOD_S, SeqError, _control, _head, _ngspice_trouble, _nodes, _pwl,
                  bench, long_setup_s, pins_of, storage_nodes)

HALF_S = PERIOD_S               # between two clock edges (the clock's half-period): 10 ns
GRID_S = (1.0e-9, 2.5e-9, 4.0e-9, 5.5e-9, 7.0e-9)   # asynchronous sampling: D moves this long
                                # after the edge: 10 % to 70 % of the half-period, 1.5 ns apart;
                                # the next edge comes 3 ns after the last (more than every
                                # Liberty setup of the library: 2.29 ns, hvdetffs_1 slow); the
                                # 3 ns before an edge are the four D-before-edge cases' (seq.edges)
GATED_RUNS = (2, 3)             # gated then changed: D = Q through this many edges (the grid's
                                # gated cases: one edge)
MID_S = HALF_S / 2              # 'mid-phase': D changes, the reset asserts / releases, 5 ns after
                                # the edge
RST_NEAR_S = 0.1e-9             # the reset's 50 % 100 ps before / after the clock's 50 % (inside
                                # both ramps: 0.33 ns 0-100 %)
RST_MID_ASSERT_S = 2e-9         # gated_energy: the reset asserted 2 ns after an edge storing 1,
                                # D to 0 1 ns later, released mid-phase
RST_GATED_ASSERT_S = 6e-9       # the D = Q = 0 reset cases: asserted 6 ns after an edge storing 1
                                # (past the settle bound), D to 0 1 ns later, held through the
                                # next edge, released mid-phase of the half-period after it
TMAX_S = 50e-12                 # ngspice's largest step: no delay is measured here, only bands;
                                # every source ramp is a breakpoint, and its truncation-error
                                # control shortens the steps wherever a node switches
ENERGY_EDGES = 8                # gated_energy: edges with D = Q per segment (4 rising, 4 falling)
ENERGY_LEAD_EDGES = 2           # ... after this many edges with D = Q (not counted): the phase
                                # latch settled


def lead():
    """A filler edge's D change comes this long before it: seq_contract.long_setup_ns."""
    return long_setup_s()


# ---- the case list ---------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    kind: str           # 'async' | 'gated_changed' | 'reset_near' | 'reset_gated'
    level: int          # the CLK level while D moves (async, gated_changed) / after the edge
    new: int            # D's new value (async, gated_changed); 1 for the reset cases
    x: float = None     # D moves (async, gated_changed) this long after the edge
    gated: int = 0      # edges taken with D = Q before the move (0: after an edge that changed Q)
    near: float = None  # reset_near: the assertion this long after (> 0) / before (< 0) the edge

    @property
    def name(self):
        lv = "high" if self.level else "low"
        if self.kind == "reset_near":
            edge = "rise" if self.level else "fall"
            where = "after" if self.near > 0 else "before"
            return (f"reset asserted {abs(self.near) * 1e12:.0f} ps {where} CLK {edge}s, "
                    f"released mid-phase with D = 1")
        if self.kind == "reset_gated":
            return f"reset released mid-phase CLK {lv} with D = Q = 0"
        d = "rises" if self.new else "falls"
        if self.kind == "gated_changed":
            return f"D {d} mid-phase CLK {lv} after {self.gated} edges with D = Q"
        how = f"after {self.gated} edge with D = Q" if self.gated else "after an edge taking D"
        return f"D {d} {self.x * 1e9:.1f} ns into CLK {lv} {how}"


def case_list(with_reset):
    """The fixed list: asynchronous sampling (GRID_S x 2 levels x D rising / falling x gated /
    enabled), gated then changed (GATED_RUNS x 2 levels x 2 directions), and with a reset the
    four assertions near an edge and the two releases with D = Q = 0."""
    out = []
    for x in GRID_S:
        for level in (1, 0):
            for new in (0, 1):
                out.append(Case("async", level, new, x=x, gated=0))
                out.append(Case("async", level, new, x=x, gated=1))
    for g in GATED_RUNS:
        for level in (1, 0):
            for new in (0, 1):
                out.append(Case("gated_changed", level, new, x=MID_S, gated=g))
    if with_reset:
        for level in (1, 0):
            for near in (-RST_NEAR_S, RST_NEAR_S):
                out.append(Case("reset_near", level, 1, near=near))
        for level in (1, 0):
            out.append(Case("reset_gated", level, 1))
    return out


# ---- the program -----------------------------------------------------------------------------------

@dataclass
class PEdge:
    t: float
    edge: str           # 'rise' | 'fall'
    d: int              # D at the edge
    owner: str          # the case (name) whose event this is, or 'filler'
    reset_low: bool = False


@dataclass
class Event:
    t: float            # 50 % of the clock edge or the reset's assertion
    want: int           # the state after it
    owner: tuple        # the cases (names) whose event this is, or ('filler',) / ('init',)
    what: str           # 'CLK rise' | 'CLK fall' | 'reset asserts'


@dataclass
class Program:
    edges: list = field(default_factory=list)
    d_ev: list = field(default_factory=list)       # (t50, value)
    r_ev: list = field(default_factory=list)       # (t50, asserted)
    events: list = field(default_factory=list)     # Event: what sets Q, in time order
    cases: list = field(default_factory=list)      # Case, in program order
    tstop: float = 0.0
    fillers: int = 0


def _fill(level, q, run, target, limit=8):
    """The shortest list of filler edges ('G': D = Q, 'E': D changed) from (level after the last
    edge, Q, run of edges with D = Q) to a state meeting `target`(level, q, run); BFS, 'G' first."""
    frontier = [((level, q, run), [])]
    for _ in range(limit + 1):
        nxt = []
        for (lv, qq, rr), path in frontier:
            if target(lv, qq, rr):
                return path
            nxt.append(((1 - lv, qq, rr + 1), path + ["G"]))
            nxt.append(((1 - lv, 1 - qq, 0), path + ["E"]))
        frontier = nxt
    raise SeqError("internal: no filler sequence reaches the next case")


def program(with_reset, cases=None):
    """The edge program of `cases` (default case_list()): Program."""
    cases = list(cases if cases is not None else case_list(with_reset))
    if any(c.kind.startswith("reset") for c in cases) and not with_reset:
        raise SeqError("a reset case in the program of a cell without a reset")
    p = Program(cases=cases)
    ramp = bench()[1]
    st = {"t": HALF_S, "level": 0, "q": 0, "run": 0, "d": 0, "rst": False}

    def set_d(tv, v):
        if v == st["d"]:
            return
        prev = max([e.t for e in p.edges] + [t for t, _ in p.d_ev] + [0.0])
        if tv <= prev + ramp:
            raise SeqError(f"internal: D would change at {tv * 1e9:.3f} ns, before the previous "
                           f"event at {prev * 1e9:.3f} ns")
        p.d_ev.append((tv, v))
        st["d"] = v

    def edge(owner, d_value=None, d_at=None):
        """The next clock edge at st['t']; D set to d_value at d_at (default lead() before)."""
        t = st["t"]
        if d_value is not None and d_value != st["d"]:
            set_d(d_at if d_at is not None else t - lead(), d_value)
        st["level"] ^= 1
        e = PEdge(t=t, edge="rise" if st["level"] else "fall", d=st["d"], owner=owner,
                  reset_low=st["rst"])
        p.edges.append(e)
        if not st["rst"]:
            changed = st["d"] != st["q"]
            st["q"] = st["d"]
            st["run"] = 0 if changed else st["run"] + 1
            p.events.append(Event(t, st["q"], (owner,), f"CLK {e.edge}"))
        st["t"] = t + HALF_S
        return e

    def reset(t, asserted, owner):
        prev = p.r_ev[-1][0] if p.r_ev else 0.0
        if t <= prev + ramp:
            raise SeqError("internal: two reset changes closer than the ramp")
        p.r_ev.append((t, int(asserted)))
        st["rst"] = asserted
        if asserted:
            st["q"] = 0
            st["run"] = 0
            p.events.append(Event(t, 0, (owner,), "reset asserts"))

    def fill(target):
        for kind in _fill(st["level"], st["q"], st["run"], target):
            edge("filler", st["q"] if kind == "G" else 1 - st["q"])
            p.fillers += 1

    def run_case(c):
        """Case `c` from a state meeting need(c) (the filler edges are in)."""
        if c.kind in ("async", "gated_changed"):
            t0 = p.edges[-1].t
            # the case owns the edge before the move (its level and run were checked; the edge
            # that took the previous case's D may be this one's as well) ...
            e = p.events[-1]
            p.events[-1] = Event(t0, e.want, e.owner + (c.name,), e.what)
            set_d(t0 + c.x, c.new)
            edge(c.name)                      # ... and the edge that must take D
        elif c.kind == "reset_near":
            te = st["t"]                        # the edge the reset asserts near: D = Q = 1
            if c.near < 0:
                reset(te + c.near, True, c.name)
                edge(c.name)
            else:
                edge(c.name)
                reset(te + c.near, True, c.name)
            reset(te + MID_S, False, c.name)    # released with D = 1 != Q
            edge(c.name)                         # takes D = 1
        elif c.kind == "reset_gated":
            # after an edge storing 1: the reset asserted RST_GATED_ASSERT_S after it (Q settled),
            # D to 0, held through the next edge, released mid-phase of the half-period after
            # it (CLK level c.level) with D = Q = 0
            t0 = p.edges[-1].t
            reset(t0 + RST_GATED_ASSERT_S, True, c.name)
            set_d(t0 + RST_GATED_ASSERT_S + 1e-9, 0)
            edge(c.name)                         # the reset held: ignored
            reset(p.edges[-1].t + MID_S, False, c.name)
            edge(c.name)                         # D = Q = 0: keeps 0 (the clock gated)
            set_d(p.edges[-1].t + MID_S, 1)      # D rises mid-phase
            edge(c.name)                         # takes D = 1
        else:
            raise SeqError(f"internal: unknown case kind {c.kind}")

    def need(c):
        """The state after the last edge that case `c` starts from: target(level, q, run)."""
        if c.kind in ("async", "gated_changed"):
            return lambda lv, q, r: lv == c.level and q == 1 - c.new and r == c.gated
        if c.kind == "reset_near":
            return lambda lv, q, r: lv == 1 - c.level and q == 1 and r >= 1
        return lambda lv, q, r: lv == 1 - c.level and q == 1

    # the start: an edge taking D = 1, one taking D = 0 (the state, and the run of D = Q edges,
    # from here on known)
    edge("init", 1)
    edge("init", 0)
    # the order: from the list's first case on, the next one is the remaining case that needs the
    # fewest filler edges from where the program stands (the earliest in the list on a tie)
    todo, order = list(cases), []
    while todo:
        costs = [len(_fill(st["level"], st["q"], st["run"], need(c))) for c in todo]
        c = todo.pop(costs.index(min(costs)))
        order.append(c)
        fill(need(c))
        run_case(c)
    p.cases = order
    edge("filler", st["q"])
    p.fillers += 1
    p.tstop = st["t"]
    return p


# ---- the verdict -----------------------------------------------------------------------------------

def _in_band(v, want, vdd):
    return v < LOW_FRAC * vdd if want == 0 else v > HIGH_FRAC * vdd


@dataclass
class CaseRow:
    case: Case
    ok: bool


@dataclass
class CasesResult:
    cell: str
    corner: str
    program: Program = None
    rows: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures and bool(self.rows)

    def counts(self):
        out = {}
        for r in self.rows:
            out[r.case.kind] = out.get(r.case.kind, 0) + 1
        return out

    def summary(self):
        n = self.counts()
        head = (f"{self.cell} @ {self.corner}: data cases, edges {HALF_S * 1e9:g} ns apart: "
                f"asynchronous sampling {n.get('async', 0)} (D moved "
                + ", ".join(f"{x * 1e9:g}" for x in GRID_S)
                + f" ns after the edge, each CLK level, D rising / falling, after an edge with "
                f"D = Q and after one taking D), gated then changed {n.get('gated_changed', 0)} "
                f"({' and '.join(str(g) for g in GATED_RUNS)} edges with D = Q)"
                + (f", reset near an edge {n.get('reset_near', 0)}, reset released with the clock "
                   f"gated {n.get('reset_gated', 0)}" if n.get("reset_near") else "")
                + f"; Q in its band within {SETTLE_BOUND_S * 1e9:g} ns of each edge and "
                f"assertion and to the next, at every point ({self.program.fillers if self.program else 0} "
                f"filler edges): " + ("PASS" if self.ok else f"FAIL ({len(self.failures)})"))
        bad = [r for r in self.rows if not r.ok]
        return "\n".join([head] + [f"  {r.case.name}: FAIL" for r in bad]
                         + ["  " + f for f in self.failures[:30]])


def judge(p, t, q, vdd, out_inverted=False):
    """(rows, failures) of program `p` on the output waveform (t, q): after each event Q enters
    the band of its new value within SETTLE_BOUND_S (at once where the value does not change) and
    stays in it, at every point, up to the next event; the first event (the program's first edge)
    sets the state, its band is checked from its settle bound.  A failure fails every case that
    owns its event (an edge may end one case and start the next)."""
    failures, whose = [], []
    ev = p.events
    bounds = [e.t for e in ev[1:]] + [p.tstop]
    prev_want = None
    for k, e in enumerate(ev):
        want = e.want ^ int(out_inverted)
        t1 = bounds[k]
        if prev_want is None:
            t_from = e.t + SETTLE_BOUND_S
        elif want == prev_want:
            t_from = e.t
        else:
            m = (t >= e.t) & (t <= t1)
            inside = np.nonzero(_in_band(q[m], want, vdd))[0]
            if not len(inside) or t[m][inside[0]] > e.t + SETTLE_BOUND_S:
                when = f"{(t[m][inside[0]] - e.t) * 1e9:.3f} ns" if len(inside) else "never"
                whose.append(set(e.owner))
                failures.append(f"{' | '.join(e.owner)}: {e.what} at {e.t * 1e9:.3f} ns: Q entered its "
                                f"'{want}' band {when} after (bound {SETTLE_BOUND_S * 1e9:g} ns)")
                prev_want = want
                continue
            t_from = t[m][inside[0]]
        m = (t >= t_from) & (t <= t1)
        bad = np.nonzero(~_in_band(q[m], want, vdd))[0]
        if len(bad):
            j = bad[0]
            whose.append(set(e.owner))
            failures.append(f"{' | '.join(e.owner)}: {e.what} at {e.t * 1e9:.3f} ns: Q left its '{want}' band "
                            f"at {t[m][j] * 1e9:.3f} ns ({q[m][j]:.3f} V) before the next event "
                            f"at {t1 * 1e9:.3f} ns")
        prev_want = want
    rows = [CaseRow(c, not any(c.name in w for w in whose)) for c in p.cases]
    return rows, failures


def cases(cell, corner_key, netlist=None, run_dir=None, case_subset=None):
    """The data cases of `cell` at `corner_key` on its extraction: CasesResult."""
    corner = tech.corners()[corner_key]
    pins = pins_of(cell)
    netlist = Path(netlist or PEX / f"{cell}.spice")
    run_dir = Path(run_dir or REPO / "build" / "run" / "sim" / "seq" / f"cases_{cell}_{corner_key}")
    text, ports = nl.read(netlist, cell)
    p = program(bool(pins.reset), case_subset)
    if pins.reset and (pins.reset_state, pins.reset_active) != (0, 0):
        raise SeqError(f"{cell}: the data cases know an active-low reset to state 0 only")
    vdd = float(corner["vdd"])
    _, ramp, load = bench()
    nodes = _nodes(pins, ports)
    clk_ev = [(e.t, 1 if e.edge == "rise" else 0) for e in p.edges]
    lines = _head(cell, "seq data cases", corner, netlist)
    lines += [f"Vvdd {nodes['VDD']} 0 {vdd}", f"Vvss {nodes['VSS']} 0 0",
              f"Vclk {nodes[pins.clock]} 0 {_pwl(clk_ev, 0, vdd, ramp)}",
              f"Vd {nodes[pins.data]} 0 {_pwl(p.d_ev, 0, vdd, ramp)}"]
    if pins.reset:
        lvl = [(t_, pins.reset_level(a)) for t_, a in p.r_ev]
        lines.append(f"Vrst {nodes[pins.reset]} 0 {_pwl(lvl, pins.reset_level(False), vdd, ramp)}")
    lines += [nl.instance(cell, ports, nodes), f"Cload {nodes[pins.out]} 0 {load:g}",
              f".tran {TMAX_S / 5:g} {p.tstop:g} 0 {TMAX_S:g}"]
    out_v = f"v({nodes[pins.out]})"
    r = sim("\n".join(lines + _control([out_v])), run_dir / "spice", name=f"cases_{cell}")
    res = CasesResult(cell=cell, corner=corner["name"], program=p)
    res.failures += _ngspice_trouble(r)
    w = read_wave(r.log.parent / "wave.txt")
    rows, fails = judge(p, w["time"], w[out_v.lower()], vdd, pins.inverted)
    res.rows = rows
    res.failures += fails
    return res


# ---- the energy of a gated edge (cell.yaml clock_gated:) --------------------------------------------

def clock_gated_cells():
    from .seq import seq_cells
    return [c for c in seq_cells() if tech.cell(c).get("clock_gated")]


def energy_limit():
    """(largest fraction, why): the energy from VDD of a gated edge over that of an edge taking
    new data, tech/spec.yaml seq.gated_edge_energy (no default)."""
    try:
        e = tech.spec_entry("seq", "gated_edge_energy")
    except tech.SpecError as x:
        raise SeqError(f"{x} (the clock-gated flops' energy per gated edge)") from None
    if not isinstance(e, dict) or "max_fraction" not in e or not str(e.get("why", "")).strip():
        raise SeqError("tech/spec.yaml seq.gated_edge_energy must be {max_fraction, why}")
    f = float(e["max_fraction"])
    if not 0 < f < 1:
        raise SeqError(f"tech/spec.yaml seq.gated_edge_energy.max_fraction {f} is not in (0, 1)")
    return f, str(e["why"]).strip()


def energy_fails(fj, limit_fj):
    """A gated edge may draw at most the limit from VDD: the limit itself passes; a figure or
    a limit that was not measured fails."""
    return fj is None or limit_fj is None or fj > limit_fj


@dataclass
class EnergyRow:
    q: int                  # the state held (D = Q)
    c_level: int            # the internal clock's level through the segment
    fj_per_edge: float      # energy from VDD per gated edge (fJ)
    clk_fj_per_edge: float  # energy from the CLK source per gated edge (fJ), reported only
    c_moved: tuple = None   # (t, v) where C left its band, None when it held


@dataclass
class EnergyResult:
    cell: str
    corner: str
    fraction: float         # tech/spec.yaml seq.gated_edge_energy.max_fraction
    why: str
    taking_fj: float = None     # energy from VDD per edge taking new data (D toggling)
    limit_fj: float = None      # fraction x taking_fj
    rows: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    want_rows: int = 4      # Q = 0 and 1 with C at each level (2 without a reset)

    @property
    def ok(self):
        return not self.failures and len(self.rows) == self.want_rows and \
            self.limit_fj is not None

    def worst(self):
        return max((r.fj_per_edge for r in self.rows), default=None)

    def summary(self):
        w = self.worst()
        head = (f"{self.cell} @ {self.corner}: clock gated, D = Q through {ENERGY_EDGES} edges "
                f"(after {ENERGY_LEAD_EDGES}), Q = 0 and 1, C low and high: C held, energy from "
                f"VDD per gated edge at most {self.fraction:g} x that of an edge taking D ("
                + (f"{self.taking_fj:.1f} fJ: {self.limit_fj:.1f} fJ" if self.taking_fj is not None
                   else "not measured") + "), worst "
                + (f"{w:.1f} fJ" if w is not None else "n/a") + ": "
                + ("PASS" if self.ok else f"FAIL ({len(self.failures)})"))
        rows = [f"  Q={r.q} C={r.c_level}: {r.fj_per_edge:.1f} fJ/edge from VDD "
                f"({r.clk_fj_per_edge:.1f} fJ/edge from CLK), C "
                + ("held" if r.c_moved is None else
                   f"moved at {r.c_moved[0] * 1e9:.3f} ns ({r.c_moved[1]:.3f} V)")
                for r in self.rows]
        return "\n".join([head, *rows, *("  " + f for f in self.failures)])


def energy_program(with_reset):
    """(segments [(Q, t of the edge or release that set it, window start, window end)], CLK
    events, D events, reset events [(t50, asserted)], tstop).  A segment: Q set, then
    ENERGY_LEAD_EDGES + ENERGY_EDGES edges with D = Q; the energy window runs from a quarter into
    the last lead half-period over ENERGY_EDGES half-periods (clear of the next D change).  An edge taking D moves Q and C
    together, so Q xor C is the same in every segment set by an edge: Q = 1 then Q = 0 by edges;
    with a reset, one more edge takes 1, the reset clears Q mid-phase with C held (D turned to 0
    meanwhile): Q = 0 with the other C, and an edge then takes 1: Q = 1 with the other C."""
    segs, clk, d_ev, r_ev = [], [], [], []
    st = {"t": HALF_S, "level": 0}

    def edge():
        st["level"] ^= 1
        clk.append((st["t"], st["level"]))
        st["t"] += HALF_S

    def segment(q, t_set):
        for _ in range(ENERGY_LEAD_EDGES + ENERGY_EDGES):
            edge()
        w0 = t_set + (ENERGY_LEAD_EDGES + 0.25) * HALF_S
        segs.append((q, t_set, w0, w0 + ENERGY_EDGES * HALF_S))

    def take(q):
        d_ev.append((st["t"] - lead(), q))
        t = st["t"]
        edge()
        return t

    segment(1, take(1))
    segment(0, take(0))
    if with_reset:
        t1 = take(1)
        r_ev.append((t1 + RST_MID_ASSERT_S, 1))
        d_ev.append((t1 + RST_MID_ASSERT_S + 1e-9, 0))
        r_ev.append((t1 + MID_S, 0))
        # the edges after the release are gated (D = Q = 0): the segment counts from the release
        t_rel = t1 + MID_S
        segs_before = len(segs)
        segment(0, t1)
        segs[segs_before] = (0, t_rel) + segs[segs_before][2:]
        segment(1, take(1))
    # the reference: every edge takes new data (D changed lead() before each): window as above
    t0 = st["t"]
    q = 1
    for _ in range(ENERGY_LEAD_EDGES + ENERGY_EDGES):
        q ^= 1
        take(q)
    w0 = t0 + (ENERGY_LEAD_EDGES - 0.75) * HALF_S   # each edge's D change and the edge
    taking = (None, t0, w0, w0 + ENERGY_EDGES * HALF_S)
    return segs, taking, clk, d_ev, r_ev, st["t"]


def gated_energy(cell, corner_key, netlist=None, run_dir=None):
    corner = tech.corners()[corner_key]
    pins = pins_of(cell)
    if not tech.cell(cell).get("clock_gated"):
        raise SeqError(f"{cell}: not a clock-gated cell (cell.yaml has no clock_gated:)")
    netlist = Path(netlist or PEX / f"{cell}.spice")
    run_dir = Path(run_dir or REPO / "build" / "run" / "sim" / "seq" / f"energy_{cell}_{corner_key}")
    text, ports = nl.read(netlist, cell)
    if "C" not in storage_nodes(cell, text):
        raise SeqError(f"{netlist}: the extraction does not name the internal clock C "
                       f"(cell.yaml nodes): the energy check cannot watch it")
    frac, why = energy_limit()
    vdd = float(corner["vdd"])
    _, ramp, load = bench()
    segs, taking, clk, d_ev, r_ev, tstop = energy_program(bool(pins.reset))
    nodes = _nodes(pins, ports)
    lines = _head(cell, "seq gated energy", corner, netlist)
    lines += [f"Vvdd {nodes['VDD']} 0 {vdd}", f"Vvss {nodes['VSS']} 0 0",
              f"Vclk {nodes[pins.clock]} 0 {_pwl(clk, 0, vdd, ramp)}",
              f"Vd {nodes[pins.data]} 0 {_pwl(d_ev, 0, vdd, ramp)}"]
    if pins.reset:
        lvl = [(t_, pins.reset_level(a)) for t_, a in r_ev]
        lines.append(f"Vrst {nodes[pins.reset]} 0 {_pwl(lvl, pins.reset_level(False), vdd, ramp)}")
    lines += [nl.instance(cell, ports, nodes), f"Cload {nodes[pins.out]} 0 {load:g}"]
    for k, (q, _, a, b) in enumerate(segs + [taking]):
        lines += [f".meas tran qdd{k} INTEG i(Vvdd) FROM={a:g} TO={b:g}",
                  f".meas tran eck{k} INTEG par('-v({nodes[pins.clock]})*i(Vclk)') "
                  f"FROM={a:g} TO={b:g}"]
    lines.append(f".tran {TMAX_S / 5:g} {tstop:g} 0 {TMAX_S:g}")
    vecs = [f"v({nodes[pins.out]})", "v(xdut.c)"]
    r = sim("\n".join(lines + _control(vecs)), run_dir / "spice", name=f"energy_{cell}")
    res = EnergyResult(cell=cell, corner=corner["name"], fraction=frac, why=why,
                       want_rows=len(segs))
    res.failures += _ngspice_trouble(r)
    w = read_wave(r.log.parent / "wave.txt")
    t, vc, vq = w["time"], w["v(xdut.c)"], w[f"v({nodes[pins.out]})".lower()]
    m = r.measures
    kt = len(segs)
    if f"qdd{kt}" not in m:
        res.failures.append("the taking edges: ngspice measured no energy")
    else:
        res.taking_fj = -m[f"qdd{kt}"] * vdd / ENERGY_EDGES * 1e15
        res.limit_fj = frac * res.taking_fj
    for k, (q, t_take, a, b) in enumerate(segs):
        if f"qdd{k}" not in m or f"eck{k}" not in m:
            res.failures.append(f"segment {k}: ngspice measured no energy")
            continue
        # the level C took when Q was set, read SETTLE_BOUND_S after; it must hold from there
        c0 = int(np.interp(t_take + SETTLE_BOUND_S, t, vc) > vdd / 2)
        sel = (t >= t_take + SETTLE_BOUND_S) & (t <= b)
        badc = np.nonzero(~_in_band(vc[sel], c0, vdd))[0]
        moved = (float(t[sel][badc[0]]), float(vc[sel][badc[0]])) if len(badc) else None
        fj = -m[f"qdd{k}"] * vdd / ENERGY_EDGES * 1e15
        row = EnergyRow(q=q, c_level=c0, fj_per_edge=fj,
                        clk_fj_per_edge=m[f"eck{k}"] / ENERGY_EDGES * 1e15, c_moved=moved)
        res.rows.append(row)
        badq = np.nonzero(~_in_band(vq[sel], q ^ int(pins.inverted), vdd))[0]
        if len(badq):
            res.failures.append(f"Q={q} C={c0}: Q left its band at {t[sel][badq[0]] * 1e9:.3f} ns")
        if moved:
            res.failures.append(f"Q={q} C={c0}: C moved with D = Q (the clock not gated): out of "
                                f"its band at {moved[0] * 1e9:.3f} ns ({moved[1]:.3f} V)")
        if energy_fails(fj, res.limit_fj):
            res.failures.append(f"Q={q} C={c0}: {fj:.1f} fJ per gated edge from VDD > "
                                f"{res.limit_fj if res.limit_fj is not None else float('nan'):.1f} "
                                f"fJ ({frac:g} x {res.taking_fj or float('nan'):.1f} fJ, an edge "
                                f"taking D)")
    combos = sorted((r.q, r.c_level) for r in res.rows)
    if pins.reset and combos != [(0, 0), (0, 1), (1, 0), (1, 1)]:
        res.failures.append("the segments did not hold Q = 0 and 1 each with C low and high: "
                            + ", ".join(f"Q={r.q} C={r.c_level}" for r in res.rows))
    return res
