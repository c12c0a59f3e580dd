"""Sequential characterization of the double-edge flip-flops (cell.yaml `kind: seq`).

Each instance of the extracted cell has its own sources; the runs of one cell and corner are
independent ngspice processes (README: "Sequential cells"):

arcs, one run per CLK slew of the grid: per Q load an instance that sees an initial falling
  edge (D = 0) and then five edges, D moving half a period before each (SeqSpec.clkq: the
  contract's program, tech/spec.yaml seq_contract.clkq_edges): Q rises and falls on both edges;
  one more instance (STEADY, the smallest load) whose CLK edges leave the state as it was, for
  CLK's energy with D steady; two instances with CLK held low / high while D rises and falls at
  this slew (D's energy and capacitance); in the first run, one instance per (CLK, D, state)
  for leakage.
constraints, one chain of 1 + N runs per D slew of the constraint grid (the first one also
  holds the pulse widths): setup and hold per clock edge and D direction, min_pulse_width high and low, all
  found by a search on the bisection grid from the committed Liberty's figure (GridSearch),
  one instance a deck with its own timeline.
A flop with an asynchronous reset (cell.yaml `reset:`, lurdet/char/RESET-CONTRACT.md) gets more
  instances in the same runs, never more runs: in each arcs run two per load (CLK held low /
  high) that store 1 - state, see the reset asserted (the clear arc at this slew), released,
  asserted and released again (the reset pin's energies and capacitance); in the leakage run the
  states with the reset asserted; in each constraint chain recovery and removal per CLK edge at
  its reset slew, in the first also the reset pulse width (CLK low, CLK high).
"""
import math
import threading
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..verify import ToolError
from ..verify.sim import sim_many, sim_split
from . import CharError
from .measure import T1, Corner, Grid, _pwl
from .netlist import cell_pins, check

# (CLK edge, D at the edge) of the arcs runs: the switching instances follow the contract's
# program (tech/spec.yaml seq_contract.clkq_edges, SeqSpec.clkq: R up, F down, F up, R down);
# the steady instance (CLK's energy with the state kept) the contract's clock_steady_edges
# (SeqSpec.steady), which must be STEADY's edge kinds and states (the clear instances share the
# timeline)
STEADY = (("F", 0), ("R", 0), ("F", 0), ("R", 1), ("F", 1), ("R", 1))   # R0, F0, (R up), F1, R1
ARCS_TMAX = 10e-12      # largest time step of the arcs runs (README: accuracy of the time steps)
CONSTRAINT_TMAX = 20e-12    # of the constraint runs
EDGE_WINDOW = 4e-9      # after a CLK ramp: energy window, output settled (doubled if not)
# D settled before the next CLK edge in the arcs runs, and before the edge of a constraint
# reference: the contract's long setup (seq_contract.long_setup_ns, SeqSpec.long_setup)
MAX_TRIES = 3
SETTLE_TOL = 0.01       # output within 1 % of VDD of its rail at the end of an edge's window
R_INIT = 0.05e-9 / 0.6  # ramp of the state-setting first CLK edge of a constraint run
INIT_SETTLE = 2.5e-9    # after it, before any D change (the port's falling-edge CLK->Q is ~1 ns)
# the long-setup reference (D settled SeqSpec.long_setup before the edge) and the watch after a
# constraint run's last event (SeqSpec.watch) are the contract's: tech/spec.yaml seq_contract
FINAL_TOL = 0.05        # Q "correct": within this fraction of VDD of its rail at the end
# leakage: the power every source delivers, averaged over SeqSpec.leak_window after the state is
# set (seq_contract.leak_window_us: nodes the setting edge boosts past VDD discharge into it for
# tens of us: at 5-10 us the keeper flop still read -18 pW), its edges at SeqSpec.leak_slew
LEAK_TMAX = 20e-9       # the leakage run's largest step (the window is steady state)
# 1000 Tohm from every node to ground in the arcs and constraint runs: the initial operating point
# of a flop (storage nodes behind open pass devices) then converges; 3.3 fA a node.  Not 1 Tohm:
# its 3 pA a node moves the port's floating nodes 1 and 3 enough to shift a setup by 60 ps
RSHUNT = "rshunt=1e15"
# the leakage run: 1e15 ohm (3.3 fA a node); without it the port's operating point fails
# ("timestep too small", node nq) at typ.  One instance a deck (sim_split): with eight in one
# deck the keeper flop read 550-620 pW, Newton noise of the extraction's 17-ohm rail resistors
# (ngspice's default tolerances leave microvolts, tens of nA through them, and the window's mean
# of that noise does not vanish); alone, each instance reads 0.4-4.7 pW, as the eight-instance
# deck does at reltol 1e-6, vntol 1e-12, abstol 1e-15 (hvdetffr_1 alone: the same to 0.01 pW at
# either tolerance).  Those tolerances are not used: the port's operating point fails under them.
# The shunt is the contract's (seq_contract.leak_shunt_ohm, SeqSpec.leak_shunt)
STATIC_TAIL = 0.5e-9    # energy of an edge less the static current of the window's last 0.5 ns
TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
RESET_TYPES = ("recovery_rising", "recovery_falling", "removal_rising", "removal_falling")
STATETABLE = ("CLK D", "IQ")
STATETABLE_ROWS = "R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N"
LH = "LH"


@dataclass
class SeqSpec:
    slews: list             # ns, constraint grid (D slew = index_1, CLK slew = index_2)
    load: float             # pF, Q load of the constraint and pulse-width runs
    data_slew: float        # ns, D in the CLK->Q runs and the pulse-width runs
    mpw_slew: float         # ns, CLK in the pulse-width runs
    pushout: float          # CLK->Q push-out of a passing setup/hold/pulse (0.10 = 10 %)
    floor: float            # ns, the push-out allowed at least
    setup: tuple            # ns (lo, hi): bisection ranges
    hold: tuple
    mpw: tuple
    steps: int
    recovery: tuple = None  # ns (lo, hi) of a reset flop's searches (cell.yaml reset:)
    removal: tuple = None
    rpw: tuple = None       # the reset pin's pulse width
    rpw_slew: float = None  # ns, the reset pin's transition in its pulse-width runs
    # the contract (tech/spec.yaml seq_contract), set by from_spec
    long_setup: float = None    # s: D settled this long before an edge (reference, arcs runs)
    history: int = None     # storing edges before a constraint instance's measured edge
    watch: float = None     # s: a constraint run ends this long after its last event
    clkq: tuple = None      # ((CLK edge R|F, D at the edge), ...) of the arcs runs' switching
    leak_window: tuple = None   # s (from, to) of the leakage average
    leak_slew: float = None     # ns: the leakage runs' edges
    leak_shunt: float = None    # ohm: the leakage runs' rshunt
    clk_power_load: float = None    # pF: the output load of the CLK pin's internal_power
    steady: tuple = None    # ((CLK edge, D), ...) of the steady instance (CLK's energy)

    @classmethod
    def from_spec(cls):
        try:
            c = tech.spec()["char_seq"]
            s = cls([float(x) for x in c["constraint_slew_ns"]], float(c["constraint_load_pf"]),
                    float(c["data_slew_ns"]), float(c["mpw_clock_slew_ns"]), float(c["pushout"]),
                    float(c["pushout_floor_ns"]), tuple(float(x) for x in c["setup_range_ns"]),
                    tuple(float(x) for x in c["hold_range_ns"]),
                    tuple(float(x) for x in c["mpw_range_ns"]), int(c["bisection_steps"]))
        except (KeyError, TypeError, ValueError) as e:
            raise CharError(f"tech/spec.yaml char_seq: missing or bad entry ({e})") from None
        try:
            k = tech.seq_contract
            s.long_setup = float(k("long_setup_ns")) / 1e9
            s.history = k("history_edges")
            s.watch = float(k("watch_ns")) / 1e9
            s.clkq = tuple((str(e), d) for e, d in k("clkq_edges"))
            s.leak_window = tuple(float(x) / 1e6 for x in k("leak_window_us"))
            s.leak_slew = float(k("leak_edge_slew_ns"))
            s.leak_shunt = float(k("leak_shunt_ohm"))
            s.clk_power_load = float(k("clock_power_load_pf"))
            s.steady = tuple((str(e), d) for e, d in k("clock_steady_edges"))
        except (tech.SpecError, TypeError, ValueError) as e:
            raise CharError(f"{e} (the double-edge flops' contract)"
                            if isinstance(e, tech.SpecError)
                            else f"tech/spec.yaml seq_contract: bad entry ({e})") from None
        return s._checked()

    def with_reset(self):
        """The spec with the reset ranges (needed only when a cell has `reset:`)."""
        try:
            c = tech.spec()["char_seq"]
            self.recovery = tuple(float(x) for x in c["recovery_range_ns"])
            self.removal = tuple(float(x) for x in c["removal_range_ns"])
            self.rpw = tuple(float(x) for x in c["reset_pulse_range_ns"])
            self.rpw_slew = float(c["reset_pulse_slew_ns"])
        except (KeyError, TypeError, ValueError) as e:
            raise CharError(f"tech/spec.yaml char_seq: missing or bad reset entry ({e})") from None
        return self._checked()

    def _checked(self):
        s = self
        if not s.slews or any(b <= a for a, b in zip(s.slews, s.slews[1:])) or s.slews[0] <= 0:
            raise CharError(f"tech/spec.yaml char_seq.constraint_slew_ns must be positive and "
                            f"increasing: {s.slews}")
        names = {"setup": "setup", "hold": "hold", "mpw": "mpw", "recovery": "recovery",
                 "removal": "removal", "rpw": "reset_pulse"}
        for name, key in names.items():
            r = getattr(s, name)
            if r is not None and (len(r) != 2 or not r[0] < r[1]):
                raise CharError(f"tech/spec.yaml char_seq.{key}_range_ns must be [lo, hi], lo < hi")
        if s.mpw[0] < 0 or (s.rpw is not None and s.rpw[0] < 0):
            raise CharError("tech/spec.yaml char_seq: mpw_range_ns and reset_pulse_range_ns must "
                            "start at 0 or above")
        if s.rpw_slew is not None and s.rpw_slew <= 0:
            raise CharError("tech/spec.yaml char_seq.reset_pulse_slew_ns must be positive")
        if not 1 <= s.steps <= 40:
            raise CharError("tech/spec.yaml char_seq.bisection_steps must be 1..40")
        if not 0 < s.pushout < 1:
            raise CharError("tech/spec.yaml char_seq.pushout must be a fraction (0.10 = 10 %)")
        k = "tech/spec.yaml seq_contract"
        if not s.long_setup > 0 or not s.watch > 0:
            raise CharError(f"{k}: long_setup_ns and watch_ns must be positive")
        if isinstance(s.history, bool) or not isinstance(s.history, int) or s.history < 2:
            raise CharError(f"{k}.history_edges must be a whole number, 2 or more (edges of "
                            f"both kinds store the old value), not {s.history!r}")
        if (len(s.clkq) != len(STEADY) or [e for e, _ in s.clkq] != [e for e, _ in STEADY]
                or any(d not in (0, 1) or isinstance(d, bool) for _, d in s.clkq)):
            raise CharError(f"{k}.clkq_edges must be {len(STEADY)} edges "
                            f"{' '.join(e for e, _ in STEADY)} (the characterizer's steady "
                            f"instance and clear instances share that timeline), each with D 0 "
                            f"or 1, not {s.clkq}")
        ch = {(e, d) for (e, d), (_, p) in zip(s.clkq[1:], s.clkq) if d != p}
        if ch != {("R", 0), ("R", 1), ("F", 0), ("F", 1)}:
            raise CharError(f"{k}.clkq_edges must switch the output both ways on both edges "
                            f"(it does {sorted(ch)})")
        if len(s.leak_window) != 2 or not 0 < s.leak_window[0] < s.leak_window[1] \
                or not s.leak_slew > 0 or not s.leak_shunt > 0:
            raise CharError(f"{k}: leak_window_us must be [from, to], 0 < from < to, "
                            f"leak_edge_slew_ns and leak_shunt_ohm positive")
        if not s.clk_power_load > 0:
            raise CharError(f"{k}.clock_power_load_pf must be positive")
        if s.steady != STEADY:
            raise CharError(f"{k}.clock_steady_edges must be {[list(x) for x in STEADY]} (edges "
                            f"1, 2 keep state 0, 3 captures, 4, 5 keep state 1: the "
                            f"characterizer's steady instance), not {s.steady}")
        return s

    def clk_power_index(self, grid):
        """The grid load index of the CLK pin's internal_power (seq_contract
        clock_power_load_pf): the steady instance's load and the captures a clock-gated flop's
        D != Q group is made from."""
        for j, c in enumerate(grid.loads):
            if abs(c - self.clk_power_load) <= 1e-9 * c:
                return j
        raise CharError(f"tech/spec.yaml seq_contract.clock_power_load_pf "
                        f"{self.clk_power_load:g} is not a load of the grid {grid.loads}")

    @classmethod
    def for_cell(cls, sc):
        """The spec a cell needs: with the reset ranges for a reset flop."""
        s = cls.from_spec()
        if sc.reset and s.history != 2:
            raise CharError(f"{sc.name}: tech/spec.yaml seq_contract.history_edges {s.history}: "
                            f"the clear instances store the state by the arcs runs' first two "
                            f"edges (their timeline has six), so a flop with a reset needs 2")
        return s.with_reset() if sc.reset else s

    def history_times(self):
        """([start of each storing CLK edge of a constraint run], the earliest start of a D
        ramp after them): the first at T_PRE, each R_INIT + INIT_SETTLE after the one before."""
        t, out = T_PRE, []
        for _ in range(self.history):
            out.append(t)
            t = t + R_INIT + INIT_SETTLE
        return out, t


@dataclass
class SeqCell:
    name: str
    clock: str
    data: str
    out: str
    inverted: bool          # the output is !IQ
    reset: str = None       # the asynchronous reset pin (cell.yaml reset:), or None
    reset_on: int = 0       # its asserted level (active low: 0)
    reset_state: int = 0    # the state while it is asserted
    gated: bool = False     # cell.yaml clock_gated: CLK's internal_power split by D = Q / D != Q

    def level(self, iq):
        """Output level (0/1) for a state."""
        return 1 - iq if self.inverted else iq

    @property
    def reset_off(self):
        """The reset pin's released level."""
        return 1 - self.reset_on

    def when(self, clk=None, d=None, iq=None, rst=None):
        """`when` of a state: pins in the order CLK, D, reset, output."""
        parts = []
        if clk is not None:
            parts.append(self.clock if clk else f"!{self.clock}")
        if d is not None:
            parts.append(self.data if d else f"!{self.data}")
        if rst is not None:
            parts.append(self.reset if rst else f"!{self.reset}")
        if iq is not None:
            parts.append(self.out if self.level(iq) else f"!{self.out}")
        return "&".join(parts)

    def clock_whens(self):
        """(`when` D = Q, `when` D != Q) of a clock-gated flop's CLK pin, the reset released:
        sums of the states' products, e.g. "(D&RESET_B&Q)|(!D&RESET_B&!Q)"."""
        on = None if not self.reset else self.reset_off
        eq = "|".join(f"({self.when(d=v, iq=v if not self.inverted else 1 - v, rst=on)})"
                      for v in (1, 0))
        ne = "|".join(f"({self.when(d=v, iq=1 - v if not self.inverted else v, rst=on)})"
                      for v in (1, 0))
        return eq, ne

    @property
    def statetable(self):
        """(statetable arguments, table) of the Liberty: without a reset the rows of every
        double-edge flop; with one its asserted row first, the others with the reset released
        (RESET-CONTRACT.md)."""
        if not self.reset:
            return STATETABLE, STATETABLE_ROWS
        on, off, st = LH[self.reset_on], LH[self.reset_off], LH[self.reset_state]
        rows = [f"- - {on} : - : {st}"] + [
            f"{e} {d} {off} : - : {n}" for e, d, n in
            (("R", "L", "L"), ("R", "H", "H"), ("F", "L", "L"), ("F", "H", "H"),
             ("L", "-", "N"), ("H", "-", "N"))]
        return (f"{self.clock} {self.data} {self.reset}", "IQ"), ", ".join(rows)

    def rail(self, vdd, vss):
        """The node the reset pin sits on while released, of a pair of rails."""
        return vdd if self.reset_off else vss

    @property
    def state_function(self):
        return "!IQ" if self.inverted else "IQ"


def seq_cell(cell):
    """The clock, data and output pins of a seq cell from its cell.yaml, checked."""
    meta = tech.cell(cell)
    ins, outs = cell_pins(cell)
    where = f"cells/{cell}/cell.yaml"
    clk = meta.get("clock")
    if clk not in ins:
        raise CharError(f"{where}: clock '{clk}' is not an input pin {ins}")
    rst = meta.get("reset")
    rpin, ron, rstate = None, 0, 0
    if rst is not None:
        if not isinstance(rst, dict) or set(rst) != {"pin", "active", "state"}:
            raise CharError(f"{where}: reset must be {{pin, active, state}}, not {rst!r}")
        rpin = rst["pin"]
        if rpin not in ins or rpin == clk:
            raise CharError(f"{where}: reset pin '{rpin}' is not an input pin other than the "
                            f"clock {ins}")
        if rst["active"] not in ("low", "high"):
            raise CharError(f"{where}: reset active '{rst['active']}' must be 'low' or 'high'")
        if rst["state"] not in (0, 1):
            raise CharError(f"{where}: reset state '{rst['state']}' must be 0 or 1")
        ron, rstate = (0 if rst["active"] == "low" else 1), rst["state"]
    data = [p for p in ins if p not in (clk, rpin)]
    if len(data) != 1 or len(outs) != 1:
        raise CharError(f"{where}: a seq cell has the clock, one data input, at most a reset and "
                        f"one output (pins {ins + outs})")
    if meta.get("edges") != "both":
        raise CharError(f"{where}: edges '{meta.get('edges')}': only double-edge flops ('both') "
                        f"are characterized")
    if str(meta.get("next_state")) != data[0]:
        raise CharError(f"{where}: next_state '{meta.get('next_state')}' must be the data pin "
                        f"'{data[0]}'")
    f = str((meta.get("function") or {}).get(outs[0], "")).replace(" ", "")
    if f not in ("IQ", "!IQ"):
        raise CharError(f"{where}: function of {outs[0]} must be 'IQ' or '!IQ', not '{f}'")
    gated = meta.get("clock_gated")
    if gated is not None:
        want = {"gated": f"{data[0]} = {outs[0]}", "enabled": f"{data[0]} != {outs[0]}"}
        got = {k: " ".join(str(v).split()) for k, v in gated.items()} \
            if isinstance(gated, dict) else gated
        if got != want:
            raise CharError(f"{where}: clock_gated must be {want} (the CLK pin's internal_power "
                            f"split by D = Q and D != Q), not {gated!r}")
    return SeqCell(cell, clk, data[0], outs[0], f == "!IQ", rpin, ron, rstate,
                   gated is not None)


def _ramp(slew_ns, grid):
    return slew_ns * 1e-9 / (grid.upper - grid.lower)


def _edge_pwl(V, start_level, edges):
    """PWL of a signal starting at start_level (0/1) with linear ramps [(t_start, ramp), ...]."""
    lvl = start_level
    pts = [(0, lvl * V)]
    for t, r in edges:
        pts += [(t, lvl * V), (t + r, (1 - lvl) * V)]
        lvl = 1 - lvl
    return _pwl(pts)


def _head(sc, sub, corner, title):
    return [f"* lurdet.char ({title}): {sc.name} at {corner.name} ({corner.models}, "
            f"{corner.vdd} V, {corner.temp} C)",
            f".lib cornerMOShv.lib {corner.models}",
            f".include {sub.path.resolve()}",
            f".temp {corner.temp:g}", ""]


def _inst(sc, sub, k, vdd, vss, rst=None):
    """An instance; a reset pin goes to `rst`, else to its released level on these rails."""
    conn = {sc.clock: f"clk_{k}", sc.data: f"d_{k}", sc.out: f"q_{k}", "VDD": vdd, "VSS": vss}
    if sc.reset:
        conn[sc.reset] = rst or sc.rail(vdd, vss)
    return f"x{k} " + " ".join(conn[p] for p in sub.ports) + f" {sc.name}"


def leak_states(sc=None):
    """(CLK, D, IQ) in binary order; for a reset flop (CLK, D, IQ, reset level) in binary order of
    (CLK, D, reset, IQ), with the reset asserted only the reset state."""
    if sc is None or not sc.reset:
        return [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    return [(c, d, q, r) for c in (0, 1) for d in (0, 1) for r in (0, 1) for q in (0, 1)
            if r == sc.reset_off or q == sc.reset_state]


# ---------------------------------------------------------------- arcs runs

def arcs_deck(sc, sub, corner, grid, spec, i, window):
    """The run of CLK slew i (and D slew i): returns (deck text, half period H)."""
    V = corner.vdd
    rc = _ramp(grid.slews[i], grid)
    rd = _ramp(spec.data_slew, grid)
    H = rc + window + rd + spec.long_setup
    switch = spec.clkq
    n_edges = len(switch)
    edge_t = [T1 + k * H for k in range(n_edges)]
    t_end = T1 + n_edges * H
    mid, lo, hi = grid.mid * V, grid.lower * V, grid.upper * V
    lines = _head(sc, sub, corner, f"seq arcs, CLK slew {grid.slews[i]:g} ns")
    meas = []

    def own(k, load):
        lines.extend([_inst(sc, sub, k, f"vdd_{k}", f"vss_{k}"),
                      f"vs_{k} vdd_{k} 0 {V:g}", f"vg_{k} vss_{k} 0 0",
                      f"cl_{k} q_{k} 0 {load:g}p"])

    def energy(k, e, t0, w):
        t1, ts = t0 + w, t0 + w - STATIC_TAIL
        return [f".meas tran e{e}_{k} integ i(vs_{k}) from={t0:.6e} to={t1:.6e}",
                f".meas tran g{e}_{k} integ i(vg_{k}) from={t0:.6e} to={t1:.6e}",
                f".meas tran a{e}_{k} avg i(vs_{k}) from={ts:.6e} to={t1:.6e}",
                f".meas tran b{e}_{k} avg i(vg_{k}) from={ts:.6e} to={t1:.6e}",
                f".meas tran pa{e}_{k} avg i(vs_{k}) from={t0 - STATIC_TAIL:.6e} to={t0:.6e}",
                f".meas tran pb{e}_{k} avg i(vg_{k}) from={t0 - STATIC_TAIL:.6e} to={t0:.6e}",
                f".meas tran v{e}_{k} find v(q_{k}) at={t1 - 1e-12:.6e}"]

    def clocked(k, load, sequence):
        own(k, load)
        lines.append(f"vc_{k} clk_{k} 0 " + _edge_pwl(V, int(sequence[0][0] == "F"),
                                                     [(t, rc) for t in edge_t]))
        dedges = [(edge_t[e - 1] + rc + window, rd) for e in range(1, n_edges)
                  if sequence[e][1] != sequence[e - 1][1]]
        lines.append(f"vd_{k} d_{k} 0 " + _edge_pwl(V, sequence[0][1], dedges))
        iq = sequence[0][1]
        for e in range(1, n_edges):
            t0 = edge_t[e]
            cdir = "rise" if sequence[e][0] == "R" else "fall"
            new = sequence[e][1]
            if new != iq:
                odir = "rise" if sc.level(new) else "fall"
                a, b = (lo, hi) if odir == "rise" else (hi, lo)
                meas.extend([
                    f".meas tran d{e}_{k} trig v(clk_{k}) val={mid:.6g} td={t0:.6e} {cdir}=1"
                    f" targ v(q_{k}) val={mid:.6g} td={t0:.6e} {odir}=1",
                    f".meas tran t{e}_{k} trig v(q_{k}) val={a:.6g} td={t0:.6e} {odir}=1"
                    f" targ v(q_{k}) val={b:.6g} td={t0:.6e} {odir}=1"])
            meas.append(f".meas tran q{e}_{k} integ i(vc_{k}) from={t0:.6e} to={t0 + rc:.6e}")
            meas.extend(energy(k, e, t0, rc + window))
            iq = new

    for j, c in enumerate(grid.loads):
        clocked(f"c{j}", c, switch)
    clocked("s", grid.loads[spec.clk_power_index(grid)], spec.steady)
    # D with CLK held: the first CLK edge sets the level (D = 0), then D rises and falls
    rdi = _ramp(grid.slews[i], grid)
    for lvl in (0, 1):
        k = f"d{lvl}"
        own(k, grid.loads[0])
        lines.append(f"vc_{k} clk_{k} 0 " + _edge_pwl(V, 1 - lvl, [(T1, rd)]))
        lines.append(f"vd_{k} d_{k} 0 " + _edge_pwl(V, 0, [(edge_t[1], rdi), (edge_t[2], rdi)]))
        for e in (1, 2):
            meas.append(f".meas tran q{e}_{k} integ i(vd_{k}) from={edge_t[e]:.6e} "
                        f"to={edge_t[e] + rdi:.6e}")
            meas.extend(energy(k, e, edge_t[e], rdi + window))
    if sc.reset:
        meas += clear_instances(sc, sub, V, grid, rc, window, edge_t, t_end, lines, energy)
    lines += ["", f".option {RSHUNT}", f".tran 1e-12 {t_end:.6e} 0 {ARCS_TMAX:.3e}"] + meas + [".end", ""]
    return "\n".join(lines), H


def clear_key(lvl, j):
    """The instance of the clear arc at CLK level lvl and load j (clear_instances)."""
    return f"p{lvl}" if j == 0 else f"m{j}"


CLEAR_MARGIN = 0.1e-9   # the CLK-high clear of a two-level instance ends this long before the run


def clear_instances(sc, sub, V, grid, rc, window, edge_t, t_end, lines, energy):
    """The reset flop's instances of an arcs run (the reset pin's slew = this run's CLK slew),
    D at 1 - state throughout, CLK edges at the run's own times (edge_t):
    p0, p1 (smallest load; CLK low / high): two CLK edges (edge_t[0], [1]) store 1 - state and
      leave CLK at its level; the reset is asserted at edge_t[2] (the clear arc), released at
      [3], asserted at [4] (the state already the reset state) and released at [5], each with
      a CLK edge's window: the clear at this load and the reset pin's energies with CLK steady;
    m1.. (the other loads, both levels in one instance): CLK rises at edge_t[0] and falls at [1]
      (stored by two edges, CLK low), the reset is asserted at edge_t[2] (the CLK-low clear) and
      released when its window ends; CLK rises at [3], falls at [4], rises at [5] (1 - state
      stored again, CLK high) and the reset is asserted as late as its window allows (the
      CLK-high clear, at least 0.5 ns after that edge's ramp; named 'h'); the release's charge
      counts for the capacitance.
    Returns the .meas lines; appends the instances to `lines`."""
    mid, lo, hi = grid.mid * V, grid.lower * V, grid.upper * V
    adir = "rise" if sc.reset_on else "fall"
    new = sc.reset_state
    odir = "rise" if sc.level(new) else "fall"
    a, b = (lo, hi) if odir == "rise" else (hi, lo)
    w = rc + window
    t_h = t_end - w - CLEAR_MARGIN
    if t_h < edge_t[5] + rc + 0.5e-9:
        raise CharError(f"{sc.name}: the CLK-high clear does not fit the arcs run (CLK ramp "
                        f"{rc * 1e9:.3g} ns: it would start {(t_h - edge_t[5] - rc) * 1e9:.3g} ns "
                        f"after the last CLK ramp, at least 0.5 ns needed)")
    meas = []

    def clear(k, e, t0):
        meas.extend([
            f".meas tran d{e}_{k} trig v(rb_{k}) val={mid:.6g} td={t0:.6e} {adir}=1"
            f" targ v(q_{k}) val={mid:.6g} td={t0:.6e} {odir}=1",
            f".meas tran t{e}_{k} trig v(q_{k}) val={a:.6g} td={t0:.6e} {odir}=1"
            f" targ v(q_{k}) val={b:.6g} td={t0:.6e} {odir}=1"])

    def event(k, e, t0):
        meas.append(f".meas tran q{e}_{k} integ i(vr_{k}) from={t0:.6e} to={t0 + rc:.6e}")
        meas.extend(energy(k, e, t0, w))

    def inst(k, load, clk_start, clk_edges, rst_edges):
        lines.extend([_inst(sc, sub, k, f"vdd_{k}", f"vss_{k}", f"rb_{k}"),
                      f"vs_{k} vdd_{k} 0 {V:g}", f"vg_{k} vss_{k} 0 0",
                      f"cl_{k} q_{k} 0 {load:g}p",
                      f"vc_{k} clk_{k} 0 " + _edge_pwl(V, clk_start, [(x, rc) for x in clk_edges]),
                      f"vd_{k} d_{k} 0 {(1 - new) * V:g}",
                      f"vr_{k} rb_{k} 0 " + _edge_pwl(V, sc.reset_off, [(x, rc) for x in rst_edges])])

    for lvl in (0, 1):
        k = clear_key(lvl, 0)
        inst(k, grid.loads[0], lvl, edge_t[:2], edge_t[2:6])
        clear(k, 2, edge_t[2])
        meas.append(f".meas tran v1_{k} find v(q_{k}) at={edge_t[1] + w - 1e-12:.6e}")
        for e in range(2, 6):
            event(k, e, edge_t[e])
    for j, load in enumerate(grid.loads[1:], 1):
        k = clear_key(None, j)
        inst(k, load, 0, edge_t[:2] + edge_t[3:6], [edge_t[2], edge_t[2] + w, t_h])
        clear(k, 2, edge_t[2])
        clear(k, "h", t_h)
        meas += [f".meas tran v1_{k} find v(q_{k}) at={edge_t[1] + w - 1e-12:.6e}",
                 f".meas tran v5_{k} find v(q_{k}) at={t_h - 1e-12:.6e}"]
        event(k, 2, edge_t[2])
        event(k, "h", t_h)
        # the release: its charge only (its window would reach the next CLK edge)
        meas.append(f".meas tran q3_{k} integ i(vr_{k}) from={edge_t[2] + w:.6e} "
                    f"to={edge_t[2] + w + rc:.6e}")
    return meas


def clear_checks(sc, grid):
    """[(instance, settle measure, state)] of the clear instances: 1 - state stored before each
    clear, the reset state after it."""
    out = []
    for j in range(len(grid.loads)):
        for lvl in ((0, 1) if j == 0 else (None,)):
            k = clear_key(lvl, j)
            after = ("2", "3", "4", "5") if j == 0 else ("2", "h")
            out += [(k, "v1", 1 - sc.reset_state)] + [(k, f"v{e}", sc.reset_state) for e in after]
            if j:
                out.append((k, "v5", 1 - sc.reset_state))
    return out


def leak_deck(sc, sub, corner, grid, spec):
    """One instance per (CLK, D, state): a CLK edge to its level with D = state, then D to its
    level; the currents of VDD, CLK and D averaged over spec.leak_window (leakage = the power all
    three deliver) (the keeperless flop's floating nodes
    drift for microseconds, the keeper flop's nodes settle as slowly).  A reset flop's reset pin
    has its own source, released, or asserted 1 ns after D moved in the states that have it
    asserted; its power counts with the others'."""
    V = corner.vdd
    rd = _ramp(spec.leak_slew, grid)
    a, b = spec.leak_window
    lines = _head(sc, sub, corner, "seq leakage")
    meas = []
    for n, st in enumerate(leak_states(sc)):
        clk, d, iq = st[:3]
        k = f"l{n}"
        lines += [_inst(sc, sub, k, f"vdd_{k}", f"vss_{k}", f"rb_{k}" if sc.reset else None),
                  f"vs_{k} vdd_{k} 0 {V:g}", f"vg_{k} vss_{k} 0 0",
                  f"cl_{k} q_{k} 0 {grid.loads[0]:g}p",
                  f"vc_{k} clk_{k} 0 " + _edge_pwl(V, 1 - clk, [(T1, rd)]),
                  f"vd_{k} d_{k} 0 " + _edge_pwl(V, iq, [(T1 + rd + 2e-9, rd)] if d != iq else [])]
        if sc.reset:
            lines.append(f"vr_{k} rb_{k} 0 " + _edge_pwl(
                V, sc.reset_off, [(T1 + 2 * rd + 3e-9, rd)] if st[3] == sc.reset_on else []))
            meas.append(f".meas tran r{n} avg i(vr_{k}) from={a:.6e} to={b:.6e}")
        meas += [f".meas tran l{n} avg i(vs_{k}) from={a:.6e} to={b:.6e}",
                 f".meas tran m{n} avg i(vg_{k}) from={a:.6e} to={b:.6e}",
                 f".meas tran c{n} avg i(vc_{k}) from={a:.6e} to={b:.6e}",
                 f".meas tran i{n} avg i(vd_{k}) from={a:.6e} to={b:.6e}",
                 f".meas tran v_{k} find v(q_{k}) at={b - 1e-9:.9e}"]
    shunt = format(spec.leak_shunt, "g").replace("e+", "e")
    lines += ["", f".option rshunt={shunt}", f".tran 1e-12 {b:.6e} 0 {LEAK_TMAX:.3e}"] + meas \
        + [".end", ""]
    return "\n".join(lines)


def run_leak(cell, corner_key, pex_dir=None, run_root=None):
    """[((clk, d, iq[, reset]), pW)] of every state."""
    corner = Corner.get(corner_key)
    grid = Grid.from_spec()
    sc = seq_cell(cell)
    spec = SeqSpec.for_cell(sc)
    sub = check(cell, pex_dir) if pex_dir else check(cell)
    V = corner.vdd
    try:
        r = sim_split(leak_deck(sc, sub, corner, grid, spec), Path(run_root) / corner.key / cell,
                      name="leak")
    except ToolError as e:
        raise CharError(str(e)) from e
    out = []
    for n, st in enumerate(leak_states(sc)):
        v, i_dd = r.measures.get(f"v_l{n}"), r.measures.get(f"l{n}")
        if v is None or i_dd is None:
            raise CharError(f"{cell} at {corner_key}: ngspice gave no leakage for state "
                            f"{sc.when(*st)}; see {r.log}")
        if abs(v - sc.level(st[2]) * V) > FINAL_TOL * V:
            raise CharError(f"{cell} at {corner_key}: the leakage instance of state "
                            f"{sc.when(*st)} does not hold its output ({v:.3g} V at "
                            f"{spec.leak_window[1] * 1e6:g} us); see {r.log}")
        # the power every source delivers (an input held at VDD can feed the cell through a pass
        # device, which then returns part of it to VDD: VDD's current alone can read negative)
        i_c, i_d = r.measures.get(f"c{n}"), r.measures.get(f"i{n}")
        if i_c is None or i_d is None:
            raise CharError(f"{cell} at {corner_key}: ngspice gave no input current for state "
                            f"{sc.when(*st)}; see {r.log}")
        p = i_dd * V + i_c * st[0] * V + i_d * st[1] * V
        if sc.reset:
            i_r = r.measures.get(f"r{n}")
            if i_r is None:
                raise CharError(f"{cell} at {corner_key}: ngspice gave no reset-pin current for "
                                f"state {sc.when(*st)}; see {r.log}")
            p += i_r * st[3] * V
        out.append((st, -p * 1e12))
    return out


@dataclass
class ArcsRun:
    """The measures of one arcs run (one CLK slew), settled."""
    i: int
    m: dict
    window: float
    log: Path


def run_arcs(cell, corner_key, i, pex_dir=None, run_root=None):
    """One arcs run (CLK slew index i); the window is doubled (at most MAX_TRIES times) until
    every output is within SETTLE_TOL of its rail at the end of each edge's window."""
    corner = Corner.get(corner_key)
    grid = Grid.from_spec()
    sc = seq_cell(cell)
    spec = SeqSpec.for_cell(sc)
    sub = check(cell, pex_dir) if pex_dir else check(cell)
    V = corner.vdd
    where = f"{cell} at {corner.key}, CLK slew {grid.slews[i]:g} ns"
    window = EDGE_WINDOW
    run_dir = Path(run_root) / corner.key / cell
    for _ in range(MAX_TRIES):
        text, _H = arcs_deck(sc, sub, corner, grid, spec, i, window)
        try:
            r = sim_split(text, run_dir, name=f"arcs{i}")
        except ToolError as e:
            raise CharError(str(e)) from e
        m = r.measures
        short = []
        for k, seq in [(f"c{j}", spec.clkq) for j in range(len(grid.loads))] + [("s", spec.steady)]:
            for e in range(1, len(seq)):
                v = m.get(f"v{e}_{k}")
                if v is None:
                    raise CharError(f"{where}: ngspice gave no value for v{e}_{k}; see {r.log}")
                if abs(v - sc.level(seq[e][1]) * V) > SETTLE_TOL * V:
                    short.append(f"{k} edge {e}")
        for lvl in (0, 1):
            for e in (1, 2):
                v = m.get(f"v{e}_d{lvl}")
                if v is None or abs(v - sc.level(0) * V) > SETTLE_TOL * V:
                    raise CharError(f"{where}: D moved the output with CLK held "
                                    f"{'high' if lvl else 'low'} ({v} V); see {r.log}")
        if sc.reset:
            # the clear instances: 1 - state stored by the CLK edges before each clear, the
            # reset state after each reset edge
            for k, name, st in clear_checks(sc, grid):
                v = m.get(f"{name}_{k}")
                if v is None:
                    raise CharError(f"{where}: ngspice gave no value for {name}_{k}; see {r.log}")
                if abs(v - sc.level(st) * V) > SETTLE_TOL * V:
                    short.append(f"{k} {name}")
        if not short:
            return ArcsRun(i, m, window, r.log)
        window *= 2
    raise CharError(f"{where}: output not settled after {MAX_TRIES} windows (last "
                    f"{window / 2 * 1e9:.1f} ns), e.g. {short[0]}; see {r.log}")


@dataclass
class ArcsResult:
    tables: dict            # (edge, kind) -> [[slew][load]], edge "rising_edge"|"falling_edge"
    out_power: dict         # "rise_power"/"fall_power" -> [[slew][load]] pJ (mean of both edges)
    clk_power: dict         # iq (0/1) -> {"rise_power": [slew], "fall_power": [slew]} pJ
    data_power: dict        # clk level -> {"rise_power": [slew], "fall_power": [slew]} pJ
    cap: dict               # pin -> {"rise": [pF], "fall": [pF]}
    leakage: list           # [((clk, d, iq[, reset]), pW)]
    clear: dict = None      # reset flop: (kind) -> [[slew][load]] ns, the larger of both CLK levels
    clear_power: dict = None    # "<odir>_power" -> [[slew][load]] pJ, the mean of both CLK levels
    reset_power: dict = None    # clk level -> {"rise_power": [slew], "fall_power": [slew]} pJ
    clk_gated: dict = None      # clock-gated flop: "gated" (D = Q) | "enabled" (D != Q) ->
                                # {"rise_power": [slew], "fall_power": [slew]} pJ


def arcs_result(cell, corner_key, runs, leak):
    """Tables from the arcs runs [ArcsRun per CLK slew] and the leakage [(state, pW)]."""
    corner = Corner.get(corner_key)
    grid = Grid.from_spec()
    sc = seq_cell(cell)
    spec = SeqSpec.for_cell(sc)
    V = corner.vdd
    runs = sorted(runs, key=lambda r: r.i)
    if [r.i for r in runs] != list(range(len(grid.slews))):
        raise CharError(f"{cell} at {corner_key}: arcs runs {[r.i for r in runs]} do not cover "
                        f"the {len(grid.slews)} slews")

    def get(run, key):
        if key not in run.m:
            raise CharError(f"{cell} at {corner_key}: ngspice gave no value for '{key}'; "
                            f"see {run.log}")
        return run.m[key]

    def energy(run, key, st, w, load, rc):
        """(E_VDD + E_VSS) / 2 - C_load VDD^2 / 2 (load 0 when the output stays), pJ; each rail's
        energy less the static current of the state before the edge (its last STATIC_TAIL)
        until CLK's (D's) 50 % and of the state after it (the window's last STATIC_TAIL) from
        then on: with the leakage of each state (leakage_power per `when`) the Liberty then
        adds up to the energy the supply gave.  The port draws a static current of tens of uA
        that an edge can change, so an edge of its may come out negative (energy that the
        states' leakage already counts)."""
        t50 = rc / 2
        s_vdd = get(run, f"pa{key}") * t50 + get(run, f"a{key}") * (w - t50)
        s_vss = get(run, f"pb{key}") * t50 + get(run, f"b{key}") * (w - t50)
        e_vdd = -(get(run, f"e{key}") - s_vdd) * V
        e_vss = (get(run, f"g{key}") - s_vss) * V
        return ((e_vdd + e_vss) / 2 - load * 1e-12 * V * V / 2) * 1e12


    n, nl = len(grid.slews), len(grid.loads)
    tables = {(edge, kind): [[None] * nl for _ in range(n)]
              for edge in ("rising_edge", "falling_edge")
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    outp = {"rise_power": [[[] for _ in range(nl)] for _ in range(n)],
            "fall_power": [[[] for _ in range(nl)] for _ in range(n)]}
    clkp = {iq: {"rise_power": [None] * n, "fall_power": [None] * n} for iq in (0, 1)}
    datap = {lvl: {"rise_power": [None] * n, "fall_power": [None] * n} for lvl in (0, 1)}
    capt = [{"rise_power": [], "fall_power": []} for _ in range(n)]   # captures at clk_power_load
    cap = {sc.clock: {"rise": [], "fall": []}, sc.data: {"rise": [], "fall": []}}
    for run in runs:
        i = run.i
        rc = _ramp(grid.slews[i], grid)
        w = rc + run.window
        jp = spec.clk_power_index(grid)
        for k, load, seq in [(f"c{j}", c, spec.clkq) for j, c in enumerate(grid.loads)] + \
                            [("s", grid.loads[jp], spec.steady)]:
            iq = seq[0][1]
            for e in range(1, len(seq)):
                edge = "rising_edge" if seq[e][0] == "R" else "falling_edge"
                clk_after = 1 if seq[e][0] == "R" else 0
                new = seq[e][1]
                st = (clk_after, new, new)
                q = get(run, f"q{e}_{k}") / V * 1e12
                cap[sc.clock]["rise" if clk_after else "fall"].append(-q if clk_after else q)
                if new != iq and k != "s":
                    j = int(k[1:])
                    odir = "rise" if sc.level(new) else "fall"
                    tables[(edge, f"cell_{odir}")][i][j] = get(run, f"d{e}_{k}") * 1e9
                    tables[(edge, f"{odir}_transition")][i][j] = get(run, f"t{e}_{k}") * 1e9
                    outp[f"{odir}_power"][i][j].append(energy(run, f"{e}_{k}", st, w, load, rc))
                    if j == jp:
                        capt[i]["rise_power" if clk_after else "fall_power"].append(
                            outp[f"{odir}_power"][i][j][-1])
                elif new == iq and k == "s":
                    clkp[new]["rise_power" if clk_after else "fall_power"][i] = \
                        energy(run, f"{e}_{k}", st, w, 0.0, rc)
                iq = new
        rdi = _ramp(grid.slews[i], grid)
        for lvl in (0, 1):
            for e, d_after, kind in ((1, 1, "rise"), (2, 0, "fall")):
                datap[lvl][f"{kind}_power"][i] = energy(run, f"{e}_d{lvl}", (lvl, d_after, 0),
                                                        rdi + run.window, 0.0, rdi)
                q = get(run, f"q{e}_d{lvl}") / V * 1e12
                cap[sc.data][kind].append(-q if kind == "rise" else q)
    out_power = {kind: [[sum(x) / len(x) for x in row] for row in rows] for kind, rows in outp.items()}
    gated = clock_gated_power(clkp, capt) if sc.gated else None
    clear = clear_power = reset_power = None
    if sc.reset:
        clear, clear_power, reset_power = _clear_tables(sc, grid, V, runs, get, energy, cap)
        tables.update({("clear", k): v for k, v in clear.items()})
    bad = [key for key, rows in tables.items()
           if any(v is None or not math.isfinite(v) or (key[1].endswith("transition") and v <= 0)
                  for row in rows for v in row)]
    bad += [("clk_power", iq, k) for iq, d in clkp.items() for k, v in d.items() if None in v]
    if bad:
        raise CharError(f"{cell} at {corner_key}: missing or non-positive figures in {bad}; "
                        f"see {runs[0].log}")
    for key in list(tables):
        if key[0] == "clear":
            del tables[key]
    return ArcsResult(tables, out_power, clkp, datap, cap, leak, clear, clear_power, reset_power,
                      gated)


def clock_gated_power(clkp, capt):
    """A clock-gated flop's CLK internal_power (tech/spec.yaml seq_contract
    clock_power_load_pf): `gated` (D = Q), per edge kind the mean of the steady instance's two
    edges that keep the state (state 0 before its capture, state 1 after it: one at each level of
    the internal clock C, which moves only at a capture); `enabled` (D != Q), per edge kind and
    CLK slew the mean of that edge's captures (both output directions) less the mean of every
    capture of both edges, which is what the output's internal_power related to CLK holds
    (the mean of its rise and fall tables at that load): a power tool adds the CLK pin's group
    and the output's arc for a capture, and the two give that edge's capture energy, which stays
    in the output's arc as for every flop.  clkp: {iq: {kind: [slew]}}; capt: [{kind:
    [energies]}] per slew, pJ."""
    n = len(capt)
    out = {"gated": {k: [(clkp[0][k][i] + clkp[1][k][i]) / 2 for i in range(n)]
                     for k in ("rise_power", "fall_power")},
           "enabled": {"rise_power": [None] * n, "fall_power": [None] * n}}
    for i, c in enumerate(capt):
        if not c["rise_power"] or not c["fall_power"]:
            raise CharError(f"the captures at CLK slew index {i} miss an edge kind ({c})")
        every = (sum(c["rise_power"]) + sum(c["fall_power"])) / \
            (len(c["rise_power"]) + len(c["fall_power"]))
        for k in ("rise_power", "fall_power"):
            out["enabled"][k][i] = sum(c[k]) / len(c[k]) - every
    return out


def _clear_tables(sc, grid, V, runs, get, energy, cap):
    """The clear arc (the larger of the CLK-low and CLK-high events), its energy (their mean),
    the reset pin's energies with the state steady (p0 / p1: per CLK level at the smallest load,
    the release the mean of both releases) and its capacitance (every reset edge)."""
    n, nl = len(grid.slews), len(grid.loads)
    odir = "rise" if sc.level(sc.reset_state) else "fall"
    on_dir, off_dir = ("rise", "fall") if sc.reset_on else ("fall", "rise")
    clear = {f"cell_{odir}": [[None] * nl for _ in range(n)],
             f"{odir}_transition": [[None] * nl for _ in range(n)]}
    power = {f"{odir}_power": [[None] * nl for _ in range(n)]}
    rpow = {lvl: {"rise_power": [None] * n, "fall_power": [None] * n} for lvl in (0, 1)}
    cap[sc.reset] = {"rise": [], "fall": []}
    for run in runs:
        i = run.i
        rc = _ramp(grid.slews[i], grid)
        w = rc + run.window
        for j, load in enumerate(grid.loads):
            if j == 0:
                events = [(clear_key(lvl, 0), 2) for lvl in (0, 1)]
                edges = [(clear_key(lvl, 0), e, e in (2, 4)) for lvl in (0, 1) for e in (2, 3, 4, 5)]
            else:
                k = clear_key(None, j)
                events = [(k, 2), (k, "h")]
                edges = [(k, 2, True), (k, 3, False), (k, "h", True)]
            clear[f"cell_{odir}"][i][j] = max(get(run, f"d{e}_{k}") for k, e in events) * 1e9
            clear[f"{odir}_transition"][i][j] = max(get(run, f"t{e}_{k}") for k, e in events) * 1e9
            power[f"{odir}_power"][i][j] = sum(energy(run, f"{e}_{k}", None, w, load, rc)
                                               for k, e in events) / 2
            for k, e, asserting in edges:
                q = get(run, f"q{e}_{k}") / V * 1e12
                rising = asserting == bool(sc.reset_on)
                cap[sc.reset]["rise" if rising else "fall"].append(-q if rising else q)
        for lvl in (0, 1):
            k = clear_key(lvl, 0)
            rpow[lvl][f"{on_dir}_power"][i] = energy(run, f"4_{k}", None, w, 0.0, rc)
            rpow[lvl][f"{off_dir}_power"][i] = sum(energy(run, f"{e}_{k}", None, w, 0.0, rc)
                                                   for e in (3, 5)) / 2
    return clear, power, rpow


# ---------------------------------------------------------------- constraint runs

@dataclass
class Probe:
    """One bisection: a constraint at one grid point (or a pulse width)."""
    key: tuple              # ("setup_rising", "rise", i, j) | ("mpw", "high", new) |
                            # ("recovery_rising", "rise", i, j) | ("rpw", "low", clk level)
    edge: str               # "R" | "F": the capturing edge (the pulse's first edge); rpw: the
                            # CLK level, "L" | "H"
    old: int                # state before
    new: int                # value the edge must capture (removal: the old one, kept)
    mode: str               # "setup" | "hold" | "mpw" | "recovery" | "removal" | "rpw"
    d_ramp: float           # s, of D (recovery, removal, rpw: of the reset pin)
    c_ramp: float           # s
    lo: float               # s: failing end
    hi: float               # s: passing end
    load: float = 0.0       # pF on Q
    ref: float = None       # long-setup CLK->Q (s)
    trace: list = field(default_factory=list)


def probes(spec, grid, group, sc=None):
    """The probes of one chain: group = index of the D slew in spec.slews; the first chain also
    holds the pulse-width probes (every probe is an instance of its own: one chain less).  A
    reset flop's chain also holds recovery and removal per CLK edge and CLK slew at the reset
    slew spec.slews[group], the first one also its reset pulse width at both CLK levels (after
    the flop's own probes: those keep their instance names)."""
    out = []
    if group == 0:
        for pulse in ("high", "low"):
            for new in (0, 1):
                out.append(Probe(("mpw", pulse, new), "R" if pulse == "high" else "F", 1 - new,
                                 new, "mpw", _ramp(spec.data_slew, grid),
                                 _ramp(spec.mpw_slew, grid), spec.mpw[0] * 1e-9,
                                 spec.mpw[1] * 1e-9, spec.load))
    i = group
    for typ in TYPES:
        mode, edge = typ.split("_")
        rng = spec.setup if mode == "setup" else spec.hold
        for ddir in ("rise", "fall"):
            # setup: D makes this transition before the edge, which must capture it;
            # hold: D makes it after the edge, returning to the old value: the edge must keep
            # the value D had before (the opposite one)
            d_to = 1 if ddir == "rise" else 0
            new = d_to if mode == "setup" else 1 - d_to
            for j, scl in enumerate(spec.slews):
                out.append(Probe((typ, ddir, i, j), "R" if edge == "rising" else "F", 1 - new,
                                 new, mode, _ramp(spec.slews[i], grid), _ramp(scl, grid),
                                 rng[0] * 1e-9, rng[1] * 1e-9, spec.load))
    if sc is not None and sc.reset:
        out += reset_probes(spec, grid, group, sc)
    return out


def reset_probes(spec, grid, group, sc):
    """recovery: the reset released x before the capturing edge, D = 1 - state: the edge must
    capture D within the push-out of the long-recovery reference; removal: released x after the
    edge, which must be ignored (the state kept); the reset pulse (CLK steady at each level, D =
    1 - state stored by two edges): x wide, it must leave the reset state."""
    rs = sc.reset_state
    release = "rise" if sc.reset_off else "fall"
    out = []
    i = group
    for typ in RESET_TYPES:
        mode, edge = typ.split("_")
        rng = spec.recovery if mode == "recovery" else spec.removal
        new = 1 - rs if mode == "recovery" else rs
        for j, scl in enumerate(spec.slews):
            out.append(Probe((typ, release, i, j), "R" if edge == "rising" else "F", rs, new,
                             mode, _ramp(spec.slews[i], grid), _ramp(scl, grid),
                             rng[0] * 1e-9, rng[1] * 1e-9, spec.load))
    if group == 0:
        pulse = "low" if sc.reset_on == 0 else "high"
        for lvl in (0, 1):
            out.append(Probe(("rpw", pulse, lvl), LH[lvl], 1 - rs, rs, "rpw",
                             _ramp(spec.rpw_slew, grid), R_INIT, spec.rpw[0] * 1e-9,
                             spec.rpw[1] * 1e-9, spec.load))
    return out


def groups(spec):
    return list(range(len(spec.slews)))


HISTORY = 2.0e-9        # D comes to the old value this long before the first of the edges that
                        # store it (seq_contract.history_edges, of alternate kinds), from the
                        # new one: the operating point would leave the port's pass-device nodes
                        # at the rail, where no data stream leaves them; the storing edges store
                        # the old value as a held state is stored in operation: the port's nq
                        # then sits where the pass device of the other phase left it (through
                        # MN2 a full low, through MP2 |Vtp|), which moves its CLK->Q and setup
                        # by up to 150 ps
T_PRE = T1 + HISTORY    # the first storing edge of a constraint run (D moved at T1); the others
                        # and the earliest D ramp after them: SeqSpec.history_times


def _storing(spec, before):
    """([(start, ramp)] of a constraint run's storing CLK edges, the CLK level before the first):
    the last one leaves CLK at `before`, the level before the measured edge."""
    times, _ = spec.history_times()
    return [(t, R_INIT) for t in times], before ^ (len(times) % 2)


def timeline(jobs, spec):
    """(t_c, t_end) of a constraint run: t_c the capturing edge's 50 % (all instances), as early
    as every instance allows; t_end the contract's watch (spec.watch) after every instance's
    last event."""
    _, t_ready = spec.history_times()
    lead = spec.long_setup
    need = [t_ready + lead]
    last = []
    for _, p, x in jobs:
        rc, rd = p.c_ramp, p.d_ramp
        need.append(t_ready + rc / 2)
        if p.mode == "setup":
            need.append(t_ready + rd + lead if x is None else t_ready + x + rd / 2)
            last.append(rc / 2)
        elif p.mode == "hold":
            need.append(t_ready + rd + lead)
            if x is not None:
                need.append(t_ready + 1.5 * rd + 0.1e-9 - x)
            last.append(max(rc / 2, (x or 0) + rd / 2))
        elif p.mode == "recovery":         # the release starts at t_c - x - rd / 2
            need.append(t_ready + rd + lead if x is None else t_ready + x + rd / 2)
            last.append(max(rc / 2, 0 if x is None else rd / 2 - x))
        elif p.mode == "removal":          # the release starts at t_c + x - rd / 2
            need.append(t_ready + rd / 2 - x)
            last.append(max(rc / 2, x + rd / 2))
        elif p.mode == "rpw":              # the pulse's first edge at t_c (50 %)
            need.append(t_ready + rd / 2)
            last.append((p.hi if x is None else x) + rd / 2)
        else:
            need.append(t_ready + rd + lead + rc / 2)
            last.append((p.hi if x is None else x) + rc / 2)
    t_c = max(need)
    return t_c, t_c + max(last) + spec.watch


def constraint_deck(sc, sub, corner, grid, jobs, spec):
    """jobs: [(name, probe, x)]: x the offset (setup/hold) or width (mpw) in s, None = reference
    (setup and hold: D settled long before and never returning; mpw: the range's widest pulse)."""
    V = corner.vdd
    t_c, t_end = timeline(jobs, spec)
    _, t_ready = spec.history_times()
    t_count = t_ready - 0.01e-9
    mid = grid.mid * V
    lines = _head(sc, sub, corner, "seq constraints")
    lines += [f"vdd vdd 0 {V:g}", f"vss vss 0 0", ""]
    meas = []
    for k, p, x in jobs:
        if p.mode in RESET_MODES:
            meas += _reset_instance(sc, sub, V, mid, k, p, x, t_c, t_end, t_count, lines, spec)
            continue
        lines.append(_inst(sc, sub, k, "vdd", "vss"))
        rc, rd = p.c_ramp, p.d_ramp
        lvl = 0 if p.edge == "R" else 1                 # CLK before the capturing edge
        # the storing edges (the last one the state-setting edge), the capturing edge
        store, start = _storing(spec, lvl)
        clk = store + [(t_c - rc / 2, rc)]
        hist = [(T1, R_INIT)]                            # D: new -> old before the storing edges
        if p.mode == "mpw":
            w = p.hi if x is None else x
            if w >= rc:
                clk.append((t_c + w - rc / 2, rc))
                cpwl = _edge_pwl(V, start, clk)
            else:                                       # narrower than its ramps: a triangle
                peak = V / 2 + (V / rc) * (w / 2)      # (lvl: the level the pulse leaves)
                peak = peak if lvl == 0 else V - peak
                pts, cur = [(0, start * V)], start
                for t, r in store:
                    pts += [(t, cur * V), (t + r, (1 - cur) * V)]
                    cur = 1 - cur
                cpwl = _pwl(pts + [(t_c - rc / 2, lvl * V), (t_c + w / 2, peak),
                                   (t_c + w + rc / 2, lvl * V)])
            dpwl = _edge_pwl(V, p.new, hist + [(t_ready, rd)])
        else:
            cpwl = _edge_pwl(V, start, clk)
            if p.mode == "setup":
                t_d = t_ready if x is None else t_c - x - rd / 2
                dpwl = _edge_pwl(V, p.new, hist + [(t_d, rd)])
            else:
                back = [] if x is None else [(t_c + x - rd / 2, rd)]
                dpwl = _edge_pwl(V, p.new, hist + [(t_ready, rd)] + back)
        lines.append(f"vc_{k} clk_{k} 0 {cpwl}")
        lines.append(f"vd_{k} d_{k} 0 {dpwl}")
        lines.append(f"cl_{k} q_{k} 0 {p.load:g}p")
        cdir = "rise" if p.edge == "R" else "fall"
        odir = "rise" if sc.level(p.new) else "fall"
        meas += [f".meas tran s_{k} find v(q_{k}) at={t_count:.6e}",
                 f".meas tran d_{k} trig v(clk_{k}) val={mid:.6g} td={t_c - rc:.6e} {cdir}=1"
                 f" targ v(q_{k}) val={mid:.6g} td={t_count:.6e} {odir}=1",
                 f".meas tran x_{k} when v(q_{k})={mid:.6g} cross=2 td={t_count:.6e}",
                 f".meas tran v_{k} find v(q_{k}) at={t_end - 1e-12:.6e}"]
    lines += ["", f".option {RSHUNT}", f".tran 1e-12 {t_end:.6e} 0 {CONSTRAINT_TMAX:.3e}"] + meas + [".end", ""]
    return "\n".join(lines)


RESET_MODES = ("recovery", "removal", "rpw")


def _reset_instance(sc, sub, V, mid, k, p, x, t_c, t_end, t_count, lines, spec):
    """A reset flop's recovery, removal or reset-pulse instance (its own reset source rb_k; D
    steady at 1 - state); appends its lines, returns its .meas lines.  recovery / removal: the
    reset asserted from the start, CLK as a setup instance's (the storing edges while the reset
    holds the state, then the capturing edge at t_c), the release's 50 % x before (recovery; the
    reference: the release ends spec.long_setup before) or x after (removal) the edge's 50 %;
    rpw: the storing CLK edges store 1 - state with the reset released and leave CLK at its
    level, the reset pulse's first 50 % at t_c, its second x later (narrower than its ramps: a
    triangle)."""
    rc, rd = p.c_ramp, p.d_ramp
    on, off = sc.reset_on, sc.reset_off
    _, t_ready = spec.history_times()
    lines.append(_inst(sc, sub, k, "vdd", "vss", f"rb_{k}"))
    if p.mode == "rpw":
        store, start = _storing(spec, LH.index(p.edge))
        cpwl = _edge_pwl(V, start, store)
        w = p.hi if x is None else x
        if w >= rd:
            rpwl = _edge_pwl(V, off, [(t_c - rd / 2, rd), (t_c + w - rd / 2, rd)])
        else:
            depth = V / 2 + (V / rd) * (w / 2)          # how far the triangle travels
            peak = depth if off == 0 else V - depth
            rpwl = _pwl([(0, off * V), (t_c - rd / 2, off * V), (t_c + w / 2, peak),
                         (t_c + w + rd / 2, off * V)])
    else:
        store, start = _storing(spec, 0 if p.edge == "R" else 1)
        cpwl = _edge_pwl(V, start, store + [(t_c - rc / 2, rc)])
        if p.mode == "recovery":
            t_rel = t_ready if x is None else t_c - x - rd / 2
        else:
            t_rel = t_c + x - rd / 2
        rpwl = _edge_pwl(V, on, [(t_rel, rd)])
    lines += [f"vc_{k} clk_{k} 0 {cpwl}",
              f"vd_{k} d_{k} 0 {(1 - sc.reset_state) * V:g}",
              f"vr_{k} rb_{k} 0 {rpwl}",
              f"cl_{k} q_{k} 0 {p.load:g}p"]
    odir = "rise" if sc.level(p.new) else "fall"
    meas = [f".meas tran s_{k} find v(q_{k}) at={t_count:.6e}",
            f".meas tran v_{k} find v(q_{k}) at={t_end - 1e-12:.6e}"]
    if p.mode == "removal":                 # the output never crosses: the edge was ignored
        return meas + [f".meas tran x_{k} when v(q_{k})={mid:.6g} cross=1 td={t_count:.6e}"]
    if p.mode == "rpw":
        adir = "rise" if on else "fall"
        trig = f"trig v(rb_{k}) val={mid:.6g} td={t_c - rd:.6e} {adir}=1"
    else:
        trig = f"trig v(clk_{k}) val={mid:.6g} td={t_c - rc:.6e} {'rise' if p.edge == 'R' else 'fall'}=1"
    return meas + [f".meas tran d_{k} {trig} targ v(q_{k}) val={mid:.6g} td={t_count:.6e} {odir}=1",
                   f".meas tran x_{k} when v(q_{k})={mid:.6g} cross=2 td={t_count:.6e}"]


def _outcome(m, k, p, sc, V, where, log):
    """(passed, CLK->Q in s or None) of instance k, before the push-out test (removal: the
    output never crossed and ends at the old rail; rpw: reset->Q)."""
    s = m.get(f"s_{k}")
    if s is None or abs(s - sc.level(p.old) * V) > FINAL_TOL * V:
        raise CharError(f"{where}: instance {k} ({p.key}) did not start from its old state "
                        f"(output {s} V before D moved); see {log}")
    d = m.get(f"d_{k}")
    v = m.get(f"v_{k}")
    at_end = v is not None and abs(v - sc.level(p.new) * V) <= FINAL_TOL * V
    if p.mode == "removal":
        return f"x_{k}" not in m and at_end, None
    # CLK->Q may be negative (a slow CLK ramp opens a pass device before its 50 %), never
    # before the capturing ramp starts
    ramp = p.d_ramp if p.mode == "rpw" else p.c_ramp
    ok = d is not None and d > -ramp / 2 and f"x_{k}" not in m and at_end
    return ok, d


def within_pushout(d, ref, spec):
    """A probe's CLK->Q `d` (s) passes when it is at most the larger of spec.pushout x |ref| and
    spec.floor (ns) above its reference `ref` (s)."""
    return d <= ref + max(spec.pushout * abs(ref), spec.floor * 1e-9)


class SearchError(ValueError):
    """A search's range does not hold its boundary (message: which end)."""


class GridSearch:
    """The least passing point of one probe's range on its bisection grid x(k) = lo + k h,
    h = (hi - lo) / 2**steps, k = 0 .. 2**steps, as the plain bisection finds it (its figure is
    the passing end after `steps` halvings: a grid point x(k) that passes with x(k - 1) failing).

    Without a seed it is that bisection: both ends first (the failing end must fail, the passing
    end pass), then one mid point a run.  With a seed (the figure the committed Liberty holds)
    it asks first for x(k0) and x(k0 - 1), k0 the seed's grid point, and is done when the first
    passes and the second fails; otherwise it gallops away from the known side in steps of
    2, 4, 8 ... grid points (never past an end: an end reached must fail or pass as in the plain
    bisection) and halves the bracket so found.  Where outcomes rise and fall along x (a point
    passes below one that fails) it falls back to the plain bisection, reusing every outcome
    it has: its figure is then the plain bisection's.  Where pass(x) is monotone both give the
    same grid point, whatever the seed; only the number of runs differs (tests/test_char_search.py).

    zero_ok: a pulse width, whose narrowest pulse (lo <= 0) may already capture: the figure is
    then lo (the plain bisection's rule)."""

    def __init__(self, lo, hi, steps, seed=None, zero_ok=False):
        if not hi > lo:
            raise SearchError(f"empty range [{lo}, {hi}]")
        self.lo, self.hi, self.n = lo, hi, 2 ** steps
        self.h = (hi - lo) / self.n
        self.zero_ok = zero_ok and lo <= 0
        self.known = {}
        self.full = seed is None
        self.k0 = None if seed is None else min(self.n, max(1, round((seed - lo) / self.h)))
        self.g = 2
        self.value = None
        self.flo, self.fhi = 0, self.n      # the plain bisection's bracket

    def x(self, k):
        return self.lo + k * self.h

    def tell(self, k, ok):
        self.known[k] = bool(ok)

    def _ends(self):
        """The plain bisection's end checks on what is known; True when the figure is lo."""
        if self.known.get(0) is True:
            if self.zero_ok:
                self.value = self.lo
                return True
            raise SearchError(f"passes at the failing end {self.lo * 1e9:g} ns")
        if self.known.get(self.n) is False:
            raise SearchError(f"fails at the passing end {self.hi * 1e9:g} ns")
        return False

    def asks(self):
        """Grid indices to simulate next (all at once); [] once `value` is set."""
        if self.value is not None:
            return []
        if self._ends():
            return []
        if self.full:
            want = [k for k in (0, self.n) if k not in self.known]
            if want:
                return want
            while self.fhi - self.flo > 1:
                m = (self.flo + self.fhi) // 2
                if m not in self.known:
                    return [m]
                if self.known[m]:
                    self.fhi = m
                else:
                    self.flo = m
            self.value = self.x(self.fhi)
            return []
        if not self.known:
            return [self.k0, self.k0 - 1]
        passing = [k for k, ok in self.known.items() if ok]
        failing = [k for k, ok in self.known.items() if not ok]
        P = min(passing) if passing else None
        F = max(failing) if failing else None
        if P is not None and F is not None and P < F:
            self.full = True                # not monotone here: the plain bisection decides
            return self.asks()
        if P is not None and F is not None:
            if P - F == 1:
                self.value = self.x(P)
                return []
            return [(F + P) // 2]
        g, self.g = self.g, self.g * 2
        if P is None:
            return [min(self.n, F + g)]
        return [max(0, P - g)]


# the committed Liberty: where a constraint search starts (its cost only: GridSearch)
SEED_DIR = Path(__file__).resolve().parents[2] / "lib"


def committed_seeds(cell, corner_key, sc, spec, seed_dir=SEED_DIR):
    """{probe key: s} from the committed Liberty of the corner (tech/spec.yaml corners.<k>.lib in
    seed_dir): each setup / hold / recovery / removal table entry at its (D or reset slew, CLK
    slew) point, min_pulse_width for both data values (the Liberty keeps their larger), the
    reset pin's for both CLK levels.  {} (plain bisections) where the file, the cell or a table
    is missing or its index is not the spec's grid; an unreadable file says so on stderr."""
    import sys
    from .liberty import LibertyError, read, table_values
    if seed_dir is None:
        return {}
    path = Path(seed_dir) / tech.spec()["corners"][corner_key]["lib"]
    lib = _read_cached(path, read, LibertyError)
    if lib is None:
        return {}
    cells = [c for c in lib.groups("cell") if c.args and c.args[0].strip('"') == cell]
    if not cells:
        return {}
    c = cells[0]
    out = {}
    slews = [round(x, 9) for x in spec.slews]
    try:
        for pin in c.groups("pin"):
            name = pin.args[0].strip('"')
            if name == sc.clock:
                for pulse in ("high", "low"):
                    v = pin.get(f"min_pulse_width_{pulse}")
                    if v is not None:
                        for new in (0, 1):
                            out[("mpw", pulse, new)] = float(v) * 1e-9
            if sc.reset and name == sc.reset:
                pulse = "low" if sc.reset_on == 0 else "high"
                v = pin.get(f"min_pulse_width_{pulse}")
                if v is not None:
                    for lvl in (0, 1):
                        out[("rpw", pulse, lvl)] = float(v) * 1e-9
            for t in pin.groups("timing"):
                typ = t.get("timing_type")
                if typ not in TYPES + RESET_TYPES:
                    continue
                for ddir in ("rise", "fall"):
                    for g in t.groups(f"{ddir}_constraint"):
                        i1, i2, v = table_values(g)
                        if [round(x, 9) for x in i1] != slews or [round(x, 9) for x in i2] != slews:
                            continue
                        for i in range(len(slews)):
                            for j in range(len(slews)):
                                out[(typ, ddir, i, j)] = v[i][j] * 1e-9
    except (LibertyError, ValueError, IndexError) as e:
        print(f"note: {path}: no seeds for {cell} ({e}): plain bisections", file=sys.stderr)
        return {}
    return out


_LIBS = {}                      # committed Liberty path -> parsed tree (None: missing or unreadable)
_LIBS_LOCK = threading.Lock()


def _read_cached(path, read, err):
    import sys
    key = str(path)
    with _LIBS_LOCK:
        if key not in _LIBS:
            try:
                _LIBS[key] = read(path) if Path(path).exists() else None
            except err as e:
                print(f"note: {path} is unreadable ({e}): plain bisections", file=sys.stderr)
                _LIBS[key] = None
        return _LIBS[key]


def run_constraints(cell, corner_key, group, pex_dir=None, run_root=None, probe=None,
                    seed_dir=SEED_DIR):
    """The searches of the group's probes, or of its probe number `probe` alone (a chain of its
    own); returns {probe key: value in ns}.  Each instance is a deck of its own with its own
    timeline (timeline([job])), so a probe's outcome at x depends on x alone; the searches are
    GridSearch, seeded from the committed Liberty (committed_seeds; seed_dir None: plain
    bisections)."""
    corner = Corner.get(corner_key)
    grid = Grid.from_spec()
    sc = seq_cell(cell)
    spec = SeqSpec.for_cell(sc)
    sub = check(cell, pex_dir) if pex_dir else check(cell)
    V = corner.vdd
    where = f"{cell} at {corner.key}"
    run_dir = Path(run_root) / corner.key / cell
    ps = probes(spec, grid, group, sc)
    tag = f"c{group}"
    if probe is not None:
        ps = [ps[probe]]
        tag = f"c{group}p{probe:02d}-{ps[0].mode}"     # the mode names the table kind in the cost ledger
    seeds = committed_seeds(cell, corner_key, sc, spec, seed_dir)

    def run(step, jobs):
        # one deck per instance, each with its own timeline
        try:
            return sim_many({f"{tag}_{step:02d}_{j[0]}": constraint_deck(sc, sub, corner, grid, [j], spec)
                             for j in jobs}, run_dir, failed_meas_ok=True)
        except ToolError as e:
            raise CharError(str(e)) from e

    def passed(r, k, p):
        # setup / hold: "at most 10 % above the reference": 10 % of its magnitude, at least
        # pushout_floor_ns (a slow CLK ramp makes the port's CLK->Q near zero or negative);
        # a pulse width: both edges capture (Q correct after each), no push-out test
        ok, d = _outcome(r.measures, k, p, sc, V, where, r.log)
        if p.mode in ("mpw", "rpw", "removal"):
            return ok
        return ok and within_pushout(d, p.ref, spec)

    search = [GridSearch(p.lo, p.hi, spec.steps, seeds.get(p.key), zero_ok=p.mode in ("mpw", "rpw"))
              for p in ps]
    step = 0
    refs = [(f"r{n}", p, None) for n, p in enumerate(ps) if p.mode != "removal"]
    while True:
        asks = []
        for n, srch in enumerate(search):
            try:
                asks += [(n, k) for k in srch.asks()]
            except SearchError as e:
                raise CharError(f"{where}: {ps[n].key} {e} of its range (tech/spec.yaml char_seq); "
                                f"see {run_dir / (tag + '_*.out')}") from e
        if not asks:
            break
        jobs = refs + [(f"k{n}x{k}", ps[n], search[n].x(k)) for n, k in asks]
        r = run(step, jobs)
        for name, p, _ in refs:
            ok, d = _outcome(r.measures, name, p, sc, V, where, r.log)
            if not ok:
                raise CharError(f"{where}: the reference of {p.key} does not capture; see {r.log}")
            p.ref = d
        refs = []
        for n, k in asks:
            search[n].tell(k, passed(r, f"k{n}x{k}", ps[n]))
        step += 1
    return {p.key: s.value * 1e9 for p, s in zip(ps, search)}


@dataclass
class SeqResult:
    cell: str
    corner: Corner
    sc: SeqCell
    arcs: ArcsResult
    constraints: dict       # (type, ddir, i, j) -> ns ; ("mpw", high|low, new) -> ns

    def constraint_table(self, typ, ddir, n):
        return [[self.constraints[(typ, ddir, i, j)] for j in range(n)] for i in range(n)]

    def mpw(self, pulse):
        return max(v for k, v in self.constraints.items() if k[0] == "mpw" and k[1] == pulse)

    def rpw(self):
        """The reset pin's pulse width: the larger of the CLK-low and CLK-high values."""
        return max(v for k, v in self.constraints.items() if k[0] == "rpw")


def searches(spec, grid, sc):
    """(group, probe number) of every constraint search of a cell: one chain each."""
    return [(g, n) for g in groups(spec) for n in range(len(probes(spec, grid, g, sc)))]


def simulations(spec, grid, sc):
    """ngspice runs per cell and corner at the most of plain bisections: arcs runs + leakage +
    searches x (1 + steps) (a seeded search needs fewer, GridSearch)."""
    return len(grid.slews) + 1 + len(searches(spec, grid, sc)) * (1 + spec.steps)


# ---------------------------------------------------------------- figures of a Liberty

def _lin(xs, x):
    k = max(0, min(len(xs) - 2, next((n for n in range(len(xs) - 1) if x <= xs[n + 1]), len(xs) - 2)))
    return k, (x - xs[k]) / (xs[k + 1] - xs[k])


def figures(lib_path, slew=0.6, load=0.010, cslew=0.2):
    """Lines of the seq cells' figures of a Liberty: CLK->Q per edge (bilinear at CLK slew
    `slew`, load `load`), setup/hold per edge at D = CLK transition `cslew`, pulse widths,
    leakage per state."""
    from .liberty import read, table_values, unquote
    lib = read(lib_path)
    out = [f"{lib.name}: CLK->Q at CLK transition {slew:g} ns and {load * 1e3:g} fF; setup/hold "
           f"at D and CLK transition {cslew:g} ns (ns)"]
    for c in lib.groups("cell"):
        if not c.groups("statetable"):
            continue
        row = [c.name]
        for pin in c.groups("pin"):
            for t in pin.groups("timing"):
                typ = t.get("timing_type")
                if typ in ("rising_edge", "falling_edge", "clear", "preset"):
                    for kind in ("cell_rise", "cell_fall"):
                        if not t.groups(kind):
                            continue
                        i1, i2, v = table_values(t.groups(kind)[0])
                        i, a = _lin(i1, slew)
                        j, b = _lin(i2, load)
                        x = ((1 - a) * (1 - b) * v[i][j] + a * (1 - b) * v[i + 1][j]
                             + (1 - a) * b * v[i][j + 1] + a * b * v[i + 1][j + 1])
                        row.append(f"{typ} {pin.name} {kind} {x:.4f}")
                elif typ:
                    for kind in ("rise_constraint", "fall_constraint"):
                        if not t.groups(kind):
                            continue
                        i1, i2, v = table_values(t.groups(kind)[0])
                        row.append(f"{typ} {kind.split('_')[0]} "
                                   f"{v[i1.index(cslew)][i2.index(cslew)]:.4f}")
        clk = [p for p in c.groups("pin") if p.get("clock") == "true"][0]
        row.append(f"min_pulse_width_high {clk.num('min_pulse_width_high'):.4f} low "
                   f"{clk.num('min_pulse_width_low'):.4f}")
        for p in c.groups("pin"):
            for lvl in ("high", "low"):
                if p is not clk and p.get(f"min_pulse_width_{lvl}") is not None:
                    row.append(f"{p.name} min_pulse_width_{lvl} {p.num(f'min_pulse_width_{lvl}'):.4f}")
        row.append("leakage (pW) " + ", ".join(f"{unquote(g.get('when'))} {g.num('value'):.5g}"
                                               for g in c.groups("leakage_power")))
        out.append("\n  ".join(row))
    return out


if __name__ == "__main__":
    import sys
    for path in sys.argv[1:]:
        print("\n".join(figures(path)))
