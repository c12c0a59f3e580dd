"""Sequential cells (cells/<c>/cell.yaml kind: seq) on their extracted netlists, at each corner.

A seq cell has a clock pin (cell.yaml `clock`), one data input and one output whose function
is "IQ" (Q) or "!IQ" (Q_N); edges: both (the state IQ takes D on the rising and on the falling
edge of the clock).  Ports are matched by name; body pins (VNW, VPW), when the netlist has them,
go to the rails as the row ties them.

Bench (every deck): VDD and VSS at the corner's supply, clock and data edges with the 20-80 %
transition of tech/spec.yaml clock.input_transition_ns (a linear ramp of SLEW / 0.6, 0-100 %),
the load of bench() on the output, every node RSHUNT to ground (as the functional
gate), the output read as 0 below LOW_FRAC * VDD and 1 above HIGH_FRAC * VDD.

The Liberty contract's numbers are tech/spec.yaml's (seq_contract: the long setup, the storing
edges before a case, the watch after a removal's release; char_seq: the push-out and the load),
read by long_setup_s(), history_edges(), watch_s(), pushout() and bench(): the gate has no value
of its own for them, and a missing entry is a SeqError.

1. edges(cell, corner): one transient of a fixed edge program (PERIOD_S between clock edges):
   - the long-setup reference: each of the four cases below with D changed long_setup_s()
     before the edge; its CLK->Q (50 % to 50 %) is the reference delay of that case; every
     reference and case after history_edges() edges that store the old value;
   - the four D-before-edge cases: D rises / falls, its 50 % crossing SETUP + SETUP_MARGIN_S
     before the 50 % crossing of a rising / falling clock edge; SETUP is the Liberty's
     setup_rising / setup_falling rise_constraint / fall_constraint of the cell's D pin at the
     bench's D and CLK transitions (build/lib, else lib/).  Each passes when the output takes
     the new value (in its band from SETTLE_BOUND_S after the edge to the next edge) with a
     CLK->Q at most max(fraction x |ref|, floor) above the case's reference (the Liberty's
     setup criterion, pushout()),
     and did not move before the edge (in the old value's band up to the edge's 50 %);
   - no transparency: after the cases, with the clock held high and held low, each with the
     state 0 and 1, D toggles TOGGLES times between two edges; the output stays in its band.
   Every band check covers every time point ngspice wrote over the whole interval.
   - a cell with a reset (cell.yaml `reset: {pin, active, state}`, the reset contract): the
     four cases and the windows run with the reset held released, and the same deck goes on
     with the reset segment (reset_program): the reset asserted with 1 stored by the storing
     edges and the clock steady low and high, D at 1 and at 0 (the output must clear: in the
     reset state's band from SETTLE_BOUND_S after the assertion; its clear delay, reset 50 % to
     output 50 %, is reported), held across a rising and a falling edge with D = 1 (the output
     stays in its band through both), released the Liberty's recovery_rising / _falling
     (the reset pin's groups, related to the clock) + SETUP_MARGIN_S before an edge (the edge
     takes D = 1 with CLK->Q within the push-out of a long-recovery reference released
     long_setup_s() before), and its removal_rising / _falling + SETUP_MARGIN_S after an edge
     (the edge is ignored: the output stays in the reset state's band to the next event,
     rst_watch_s() after the release at least: the contract's watch + RST_WATCH_MARGIN_S).
     With margin -SETUP_MARGIN_S each of these four cases must fail, as the setup cases do.
2. retention(cell, corner): the state is written with the clock at each level (0 and 1 stored),
   the clock stops, and D turns to the other value (the worst case: the off pass device leaks
   toward D).  The output must stay in its band for RETENTION_MIN_S; the transient runs on to
   RETENTION_MIN_S * 2**RETENTION_DOUBLINGS and the retention time is the first time the output
   leaves its band (or "> bound").  Storage nodes (cell.yaml nodes, where the netlist names
   them) are reported: their value NODE_REF_S after D changed, and the time at which each first
   moved NODE_DRIFT_FRAC * VDD away from it.
   A reset cell's retention runs with the reset tied released.
3. supply(cell, corner): the supply current in every state (CLK, D, stored value; with a reset
   also the reset asserted, in the reset's state only: supply_states), each state
   written by a clock edge and held SUPPLY_HOLD_S, the current from VDD and into VSS averaged
   over the last SUPPLY_AVG_S, below the cell's bound (supply_bound: the logic cells' 1 nA
   unless tech/spec.yaml gives the cell a stated bound of its own), and the output still right.
4. verilog(edges_result): the same edge program on the cell's Verilog model in Icarus
   (-gspecify; build/verilog/lurdet_hv.v when it holds the cell, else cells/<c>/<c>.v): the
   output just before each edge and SETTLE_BOUND_S after it must equal the level SPICE gave
   (and around each change of the reset; a removal case released before its edge, a negative
   removal, is left out from its edge to the next assertion and named: the zero-delay model
   takes that edge).
"""
import shutil
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .. import REPO, tech
from ..char.liberty import LibertyError, read as read_liberty, table_values, unquote
from ..verify import sim
from ..verify.common import ToolError, require, tool_run
from . import netlist as nl
from .functional import HIGH_FRAC, LOW_FRAC, RSHUNT, SETTLE_BOUND_S, level, read_wave
from .model import ModelError

PEX = REPO / "build" / "pex"    # the extracted netlists <cell>.spice
PERIOD_S = 10e-9            # between two clock edges of the program
SETUP_MARGIN_S = 0.05e-9    # the four cases: D at the Liberty's setup plus 50 ps


# ---- the Liberty contract of the flops: tech/spec.yaml, no value of the gate's own --------------

def _spec(section, key):
    """tech/spec.yaml section.key; a missing entry is a SeqError (the gate has no default)."""
    try:
        return tech.spec_entry(section, key)
    except tech.SpecError as e:
        raise SeqError(f"{e} (the double-edge flops' Liberty contract the sequential gate "
                       f"checks)") from None


def pushout():
    """(fraction, floor in s) of the CLK->Q push-out a case may have: the Liberty's setup
    criterion, tech/spec.yaml char_seq pushout and pushout_floor_ns (as the characterizer's)."""
    return (float(_spec("char_seq", "pushout")),
            float(_spec("char_seq", "pushout_floor_ns")) * 1e-9)


def long_setup_s():
    """The reference cases' lead: D changed this long before the edge (and before every 'init'
    edge; a long-recovery reference's release): tech/spec.yaml seq_contract.long_setup_ns."""
    return float(_spec("seq_contract", "long_setup_ns")) / 1e9


def history_edges():
    """Edges (of alternate kinds) that store a value before a case: seq_contract.history_edges."""
    n = _spec("seq_contract", "history_edges")
    if isinstance(n, bool) or not isinstance(n, int) or n < 2:
        raise SeqError(f"tech/spec.yaml seq_contract.history_edges must be a whole number, 2 or "
                       f"more (edges of both kinds store the value), not {n!r}")
    return n


def watch_s():
    """The contract's watch after an instance's last event: seq_contract.watch_ns."""
    return float(_spec("seq_contract", "watch_ns")) / 1e9


TOGGLES = 4                 # D toggles between two edges in the transparency windows
TOGGLE_GAP_S = 2.5e-9       # ... this far apart, the first SETTLE_BOUND_S after the edge
TMAX_S = 10e-12             # ngspice's largest time step in the edge program
RETENTION_MIN_S = 10e-6     # the output holds at least 10 us with the clock stopped ...
RETENTION_DOUBLINGS = 6     # ... and the measurement runs on to 10 us * 2**6 = 640 us
RETENTION_POINTS = 4000     # time step bound of the retention transient: bound / 4000
NODE_REF_S = 5e-9           # storage node reference value 5 ns after D changed
NODE_DRIFT_FRAC = 0.10      # a storage node has moved once 10 % of VDD from its reference
SUPPLY_HOLD_S = 1e-6        # each supply state held 1 us after its last change ...
SUPPLY_AVG_S = 0.1e-6       # ... the current averaged over its last 100 ns
SAMPLE_EARLY_S = 1e-12      # the output sampled 1 ps before each clock edge (Verilog compare)


class SeqError(ValueError):
    """A seq cell, Liberty or netlist that the sequential gate cannot use."""


# ---- the bounds, each in one place ------------------------------------------------------------

def pushout_fails(delay_s, ref_s):
    """A case fails when the output never crossed 50 % or its CLK->Q is more than
    max(fraction * |ref|, floor) above the long-setup reference (pushout()); exactly that passes."""
    if delay_s is None or ref_s is None:
        return True
    frac, floor = pushout()
    return delay_s > ref_s + max(frac * abs(ref_s), floor)


def retention_fails(held_s):
    """The output held `held_s` (None: to the measurement's bound) with the clock stopped: at
    least RETENTION_MIN_S passes."""
    return held_s is not None and held_s < RETENTION_MIN_S


def supply_bound(cell):
    """(bound in A, why) of a seq cell's supply current in any state: tech/spec.yaml
    seq.supply_bound_a.<cell> where the numbers gave the cell one of its own, else the logic
    cells' leakage bound (lurdet.simgate.dc.LEAK_BOUND_A)."""
    from .dc import LEAK_BOUND_A
    own = ((tech.spec().get("seq") or {}).get("supply_bound_a") or {}).get(cell)
    if own is None:
        return LEAK_BOUND_A, "the logic cells' leakage bound"
    return float(own["bound"]), str(own.get("why", "")).strip()


def supply_fails(idd, iss, bound):
    """A state fails when the current from VDD or into VSS is `bound` or more in magnitude."""
    return max(abs(idd), abs(iss)) >= bound


# ---- the cell ---------------------------------------------------------------------------------

def seq_cells():
    return [c for c in tech.cells() if tech.cell(c).get("kind") == "seq"]


@dataclass
class SeqPins:
    clock: str
    data: str
    out: str
    inverted: bool        # True: the output is !IQ (Q_N)
    reset: str = None     # the asynchronous reset pin (cell.yaml reset.pin), None without one
    reset_active: int = 0     # its active level (reset.active: low -> 0, high -> 1)
    reset_state: int = 0      # the state it forces (reset.state)

    def out_level(self, state):
        return str(int(state) ^ int(self.inverted))

    def reset_level(self, asserted):
        """The reset pin's logic level when asserted (True) or released (False)."""
        return self.reset_active if asserted else 1 - self.reset_active


def pins_of(cell):
    meta = tech.cell(cell)
    if meta.get("kind") != "seq":
        raise SeqError(f"{cell}: not a seq cell (kind: {meta.get('kind')})")
    pins = meta.get("pins") or {}
    clock = meta.get("clock")
    if clock not in pins or pins[clock] != "input":
        raise SeqError(f"{cell}: clock pin '{clock}' is not an input pin of cell.yaml")
    if meta.get("edges") != "both":
        raise SeqError(f"{cell}: the sequential gate knows double-edge cells only (edges: both)")
    rst = meta.get("reset")
    rpin, ractive, rstate = None, 0, 0
    if rst is not None:
        if not isinstance(rst, dict) or set(rst) != {"pin", "active", "state"}:
            raise SeqError(f"{cell}: cell.yaml reset must be {{pin, active, state}}, got {rst!r}")
        rpin = rst["pin"]
        if pins.get(rpin) != "input" or rpin == clock:
            raise SeqError(f"{cell}: reset pin '{rpin}' is not an input pin of cell.yaml "
                           f"other than the clock")
        if rst["active"] not in ("low", "high") or rst["state"] not in (0, 1):
            raise SeqError(f"{cell}: reset active '{rst['active']}' (low|high) or state "
                           f"'{rst['state']}' (0|1) not understood")
        ractive, rstate = int(rst["active"] == "high"), int(rst["state"])
    ins = [p for p, d in pins.items() if d == "input" and p not in (clock, rpin)]
    outs = [p for p, d in pins.items() if d == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise SeqError(f"{cell}: expected one data input and one output besides {clock}"
                       + (f" and {rpin}" if rpin else "")
                       + f", got inputs {ins} and outputs {outs}")
    fn = str((meta.get("function") or {}).get(outs[0], "")).replace(" ", "")
    if fn not in ("IQ", "!IQ"):
        raise SeqError(f"{cell}: function of {outs[0]} is '{fn}', not 'IQ' or '!IQ'")
    for p in (clock, ins[0], outs[0]) + ((rpin,) if rpin else ()):
        nl.check_pin_name(p)
    return SeqPins(clock=clock, data=ins[0], out=outs[0], inverted=fn == "!IQ", reset=rpin,
                   reset_active=ractive, reset_state=rstate)


def bench():
    """(20-80 % slew in s, 0-100 % ramp in s, output load in F) from tech/spec.yaml: the
    clock's input_transition for CLK and D, and the output load of the characterizer's
    constraint runs (char_seq.constraint_load_pf): the conditions of the Liberty's setup."""
    sp = tech.spec()
    slew = float(sp["clock"]["input_transition_ns"]) * 1e-9
    frac = (float(sp["char"]["slew_upper_pct"]) - float(sp["char"]["slew_lower_pct"])) / 100
    load = _spec("char_seq", "constraint_load_pf")
    return slew, slew / frac, float(load) * 1e-12


def _nodes(pins, ports, tag=""):
    """{port: bench node} for the DUT; the body pins (when ports) tied to the rails."""
    s = f"_{tag}" if tag else ""
    nodes = {p: f"{p.lower()}{s}" for p in (pins.clock, pins.data, pins.out)}
    if pins.reset:
        nodes[pins.reset] = f"{pins.reset.lower()}{s}"
    nodes.update(VDD=f"vdd{s}", VSS=f"vss{s}")
    for body, rail in tech.body_ties().items():
        if body in ports:
            nodes[body] = nodes[rail]
    return nodes


# ---- the Liberty's setup times ------------------------------------------------------------------

def liberty_path(corner_key, lib_dir=None):
    name = f"lurdet_hv_{tech.corners()[corner_key]['name']}.lib"
    if lib_dir is not None:
        return Path(lib_dir) / name
    built = REPO / "build" / "lib" / name
    return built if built.exists() else REPO / "lib" / name


def _interp(i1, i2, rows, x, y, what):
    i1, i2, v = np.asarray(i1), np.asarray(i2), np.asarray(rows, dtype=float)
    if v.shape != (len(i1), len(i2)):
        raise SeqError(f"{what}: table of {v.shape} values for {len(i1)} x {len(i2)} indices")
    for idx, z, name in ((i1, x, "index_1"), (i2, y, "index_2")):
        if not (idx[0] - 1e-12 <= z <= idx[-1] + 1e-12):
            raise SeqError(f"{what}: bench transition {z:g} ns is outside {name} {list(idx)}")
    col = np.array([np.interp(y, i2, row) for row in v])
    return float(np.interp(x, i1, col))


def _liberty_pin(cell, corner_key, lib_path, pin):
    """(path, time scale in s, pin group) of `cell`'s pin `pin` in its Liberty at
    `corner_key` (or lib_path)."""
    path = Path(lib_path) if lib_path else liberty_path(corner_key)
    try:
        lib = read_liberty(path)
    except LibertyError as e:
        raise SeqError(str(e)) from None
    unit = (lib.get("time_unit") or "1ns").strip()
    scale = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10}.get(unit)
    if scale is None:
        raise SeqError(f"{path}: time_unit '{unit}' is not known to the gate")
    c = lib.find("cell", cell)
    if c is None:
        raise SeqError(f"{path}: no cell {cell} (run `make lib` after the cell's layout)")
    g = c.find("pin", pin)
    if g is None:
        raise SeqError(f"{path}: cell {cell} has no pin {pin}")
    return path, scale, g


def liberty_setups(cell, corner_key, lib_path=None):
    """{(clock edge, D direction): setup in s} of `cell` from its Liberty at `corner_key`:
    setup_rising / setup_falling (related_pin the clock) of the data pin, rise_constraint for
    D rising and fall_constraint for D falling, at the bench's D and clock transitions
    (index_1 = D transition, index_2 = clock transition; linear interpolation)."""
    pins = pins_of(cell)
    path, scale, d = _liberty_pin(cell, corner_key, lib_path, pins.data)
    slew_ns = bench()[0] * 1e9
    out = {}
    for t in d.groups("timing"):
        tt = t.get("timing_type")
        if tt not in ("setup_rising", "setup_falling"):
            continue
        if unquote(t.get("related_pin", "")) != pins.clock:
            raise SeqError(f"{path}: {cell} {pins.data} {tt} is related to "
                           f"'{t.get('related_pin')}', not {pins.clock}")
        edge = "rise" if tt == "setup_rising" else "fall"
        for g, ddir in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            tabs = t.groups(g)
            if len(tabs) != 1:
                raise SeqError(f"{path}: {cell} {tt} has {len(tabs)} {g} tables, not one")
            i1, i2, rows = table_values(tabs[0])
            key = (edge, ddir)
            if key in out:
                raise SeqError(f"{path}: {cell} has two {tt} groups")
            out[key] = _interp(i1, i2, rows, slew_ns, slew_ns, f"{path}: {cell} {tt} {g}") * scale
    missing = [k for k in CASE_KEYS if k not in out]
    if missing:
        raise SeqError(f"{path}: {cell} {pins.data} lacks setup for "
                       + ", ".join(f"D {d} before CLK {e}" for e, d in missing))
    return out


def liberty_resets(cell, corner_key, lib_path=None):
    """{(recovery|removal, clock edge): s} of a cell with a reset pin, from its Liberty at
    `corner_key`: the reset pin's recovery_rising / recovery_falling / removal_rising /
    removal_falling groups (related_pin the clock), the constraint of the reset's release (its
    rise_constraint for an active-low reset), at the bench's reset and clock transitions
    (index_1 = reset transition, index_2 = clock transition; linear interpolation)."""
    pins = pins_of(cell)
    if not pins.reset:
        raise SeqError(f"{cell}: no reset pin in cell.yaml")
    path, scale, r = _liberty_pin(cell, corner_key, lib_path, pins.reset)
    slew_ns = bench()[0] * 1e9
    table = "rise_constraint" if pins.reset_active == 0 else "fall_constraint"
    out = {}
    for t in r.groups("timing"):
        tt = t.get("timing_type")
        if tt not in RESET_TYPES:
            continue
        if unquote(t.get("related_pin", "")) != pins.clock:
            raise SeqError(f"{path}: {cell} {pins.reset} {tt} is related to "
                           f"'{t.get('related_pin')}', not {pins.clock}")
        key = RESET_TYPES[tt]
        tabs = t.groups(table)
        if len(tabs) != 1:
            raise SeqError(f"{path}: {cell} {pins.reset} {tt} has {len(tabs)} {table} tables, "
                           f"not one")
        if key in out:
            raise SeqError(f"{path}: {cell} has two {tt} groups")
        i1, i2, rows = table_values(tabs[0])
        out[key] = _interp(i1, i2, rows, slew_ns, slew_ns, f"{path}: {cell} {tt} {table}") * scale
    missing = [tt for tt, k in RESET_TYPES.items() if k not in out]
    if missing:
        raise SeqError(f"{path}: {cell} {pins.reset} lacks " + ", ".join(missing))
    return out


# ---- the edge program ---------------------------------------------------------------------------

CASE_KEYS = [("rise", "rise"), ("fall", "fall"), ("fall", "rise"), ("rise", "fall")]
# the reset cases (a cell with `reset:`): the release of the reset near each clock edge
RESET_TYPES = {"recovery_rising": ("recovery", "rise"), "recovery_falling": ("recovery", "fall"),
               "removal_rising": ("removal", "rise"), "removal_falling": ("removal", "fall")}
RESET_KEYS = list(RESET_TYPES.values())


def case_name(key):
    if key[0] == "recovery":
        return f"reset released before CLK {key[1]}s"
    if key[0] == "removal":
        return f"reset released after CLK {key[1]}s"
    edge, ddir = key
    return f"D {ddir}s before CLK {edge}s"


@dataclass
class Edge:
    t: float              # the clock's 50 % crossing
    edge: str             # 'rise' | 'fall'
    state: int            # IQ after the edge (D at the edge)
    role: str             # 'init' | 'ref' | 'case' | 'hold'
    key: tuple = None     # (edge, D direction) of a ref or case
    setup: float = None   # D's 50 % this long before the clock's 50 % (ref and case)
    toggles: list = field(default_factory=list)    # D toggle times after this edge
    reset_low: bool = False   # the reset is asserted at this edge (the state stays the reset's)
    release: float = None     # a reset case: the release's 50 % this long before (recovery) or
                              # after (removal) the clock's 50 %, as applied


@dataclass
class ResetEvent:
    t: float              # the reset pin's 50 % crossing
    asserted: bool        # True: the reset asserts; False: it is released
    role: str             # 'clear' (a clear case: Q at 1 before, CLK steady) | 'chain' | 'release'
    clock: int            # the clock level at the event
    d: int                # D at the event


def program(setups, margin=SETUP_MARGIN_S):
    """(edges, D changes [(t50, value)], tstop) of the edge program.  `setups`: {key: s};
    each case puts D at setups[key] + margin before its edge.

    Every reference and every case starts from a state written by the edges before it with
    D set long_setup_s() ahead ('init' edges: history_edges() of alternate kinds, one more
    where the clock must come to the right level first),
    so that a failed case cannot make the next one fail.  The transparency windows follow:
    clock held high with 0 stored, low with 1, high with 1, low with 0, each after an edge that
    wrote the state, D toggling TOGGLES times and coming back."""
    if TOGGLES % 2:
        raise SeqError("TOGGLES must be even: D returns to its value before the next capture")
    steps, clk = [], 0           # (edge, D at the edge, role, key, toggles after the edge)

    def add(dv, role, key=None, hold=False):
        nonlocal clk
        clk ^= 1
        steps.append(("rise" if clk else "fall", dv, role, key, hold))

    n_hist = history_edges()
    lead = long_setup_s()

    def write(level, value, hold=False):
        """Edges (long setup) that leave the clock at `level` with `value` stored by
        history_edges() edges or more, of both kinds (as a held state is stored: the port's
        timing depends on where the other phase's pass device left its nodes; the
        characterizer and the independent bench store it the same way)."""
        if clk ^ (n_hist % 2) != level:
            add(value, "init")
        for j in range(n_hist):
            last = j == n_hist - 1
            add(value, "hold" if hold and last else "init", hold=hold and last)

    for role in ("ref", "case"):
        for key in CASE_KEYS:
            edge, ddir = key
            new = 1 if ddir == "rise" else 0
            write(0 if edge == "rise" else 1, 1 - new)
            add(new, role, key)
    for level, value in ((1, 0), (0, 1), (1, 1), (0, 0)):
        write(level, value, hold=True)
    edges, d_ev, d, t = [], [], 0, PERIOD_S
    for edge, dv, role, key, hold in steps:
        s = {"ref": lead, "case": setups[key] + margin if key else None}.get(role)
        if dv != d:
            td = t - (s if s is not None else lead)
            last = edges[-1].toggles[-1] if edges and edges[-1].toggles else \
                (edges[-1].t if edges else 0.0)
            if td <= last + bench()[1]:
                raise SeqError(f"{case_name(key) if key else edge}: D would change at "
                               f"{td * 1e9:.3f} ns, not after the previous edge at "
                               f"{last * 1e9:.3f} ns (setup {(t - td) * 1e9:.3f} ns)")
            d_ev.append((td, dv))
            d = dv
        e = Edge(t=t, edge=edge, state=dv, role=role, key=key, setup=s)
        edges.append(e)
        gap = PERIOD_S
        if hold:
            # no transparency: D toggles and comes back; its next change comes long_setup_s()
            # before the next edge
            e.toggles = [t + SETTLE_BOUND_S + j * TOGGLE_GAP_S for j in range(TOGGLES)]
            d_ev += [(tj, d ^ ((j + 1) & 1)) for j, tj in enumerate(e.toggles)]
            gap = SETTLE_BOUND_S + TOGGLES * TOGGLE_GAP_S + lead
        t += gap
    return edges, d_ev, t


# the reset segment of the program (a cell with `reset:`), after the transparency windows
RST_ASSERT_S = SETTLE_BOUND_S + 1e-9    # the reset asserts 6 ns after an edge (its output checked
                                        # in band for 1 ns first)
RST_LOW_S = 2e-9            # the chain's shortest assertion before a release (the long-recovery
                            # reference: asserted 2 ns, released long_setup_s() before the edge)
RST_HOLD_S = SETTLE_BOUND_S + 1e-9      # a clear case's assertion: its output checked 1 ns
RST_PERIOD_S = SETTLE_BOUND_S + 1e-9    # between two edges of the reset segment (D changed
                                        # long_setup_s() before each, the output checked 1 ns)
RST_NEXT_MARGIN_S = 1e-9    # a release comes long_setup_s() + this before the next edge outside
                            # a case
RST_WATCH_MARGIN_S = 1e-9   # a removal case: the output watched the contract's watch (watch_s(),
                            # 5 ns after the last event, the release) and this 1 ns more before the
                            # next event (6 ns: the gate's own margin, as its other reset events
                            # leave the output 1 ns in band past their bound)


def rst_next_s():
    return long_setup_s() + RST_NEXT_MARGIN_S


def rst_watch_s():
    """A removal case's output is watched this long after its release before the next event."""
    return watch_s() + RST_WATCH_MARGIN_S


def reset_program(edges, d_ev, t, resets, margin=SETUP_MARGIN_S):
    """The reset segment, appended to the edge program `edges`, `d_ev` whose next edge would come
    at `t`: (reset events [(t50, asserted)], [ResetEvent], tstop).  `resets`: {(recovery |
    removal, edge): s}; each recovery case releases the reset resets[key] + margin before its
    edge, each removal case resets[key] + margin after it.  D is 1 wherever the state is the
    reset's 0 before a case (the contract: D opposite the reset state).  In order:
    - clear cases: 1 stored by two edges, the clock steady low (D 1, then D 0) and high (D 1,
      then D 0), the reset asserts, is held RST_HOLD_S and released; the first one stays
      asserted across a rising and a falling clock edge with D = 1 (the state stays 0);
    - recovery per edge: a long-recovery reference (released long_setup_s() before the edge) and
      the case, each after an edge that stored 1 and the reset asserted RST_ASSERT_S after it;
    - removal per edge: the reset asserted before the edge and released after it; the output
      must not move until the next assertion (rst_watch_s() after the release) or the next edge.
    Edges come RST_PERIOD_S apart; every edge after a release outside a case comes rst_next_s()
    after it."""
    clk = 1 if edges[-1].edge == "rise" else 0
    d = d_ev[-1][1] if d_ev else 0
    state = edges[-1].state
    r_ev, rst = [], []
    ramp = bench()[1]
    cur = {"t": t}
    lead, n_hist = long_setup_s(), history_edges()

    def set_d(tv, v):
        nonlocal d
        if v == d:
            return
        prev = max(edges[-1].t, d_ev[-1][0] if d_ev else 0.0)
        if tv <= prev + ramp:
            raise SeqError(f"reset program: D would change at {tv * 1e9:.3f} ns, not after the "
                           f"previous edge or D change at {prev * 1e9:.3f} ns")
        d_ev.append((tv, v))
        d = v

    def add(dv, role, key=None, after=RST_PERIOD_S, release=None):
        """The next clock edge, D set long_setup_s() before it; the state after it: D (the reset
        released at the edge) or the reset's (asserted); a recovery case's is D (what it must
        take), a removal case's the reset's (what it must keep)."""
        nonlocal clk, state
        clk ^= 1
        te = cur["t"]
        set_d(te - lead, dv)
        before = [x for x in rst if x.t < te]
        low = bool(before) and before[-1].asserted
        if role in ("rec", "rec_ref") or (role != "rem" and not low):
            state = dv
        e = Edge(t=te, edge="rise" if clk else "fall", state=state, role=role, key=key,
                 setup=lead, reset_low=low, release=release)
        edges.append(e)
        cur["t"] = te + after
        return e

    def reset(tr, asserted, role):
        nonlocal state
        prev = rst[-1].t if rst else 0.0
        if tr <= prev + ramp:
            raise SeqError(f"reset program: the reset would {'assert' if asserted else 'release'}"
                           f" at {tr * 1e9:.3f} ns, not after its previous change at "
                           f"{prev * 1e9:.3f} ns (a reset figure too large for the program?)")
        r_ev.append((tr, int(asserted)))
        rst.append(ResetEvent(t=tr, asserted=asserted, role=role, clock=clk, d=d))
        if asserted:
            state = 0

    def write(level, value):
        """Edges (long setup) that leave the clock at `level` with `value` stored by
        history_edges() edges."""
        if clk ^ (n_hist % 2) != level:
            add(value, "init")
        for _ in range(n_hist):
            add(value, "init")

    def clear(dv, across=False):
        """A clear case after the last edge (which stored 1): D to dv, the reset asserts,
        (across: a rising and a falling edge with D = 1 while it is held), is released."""
        te = edges[-1].t
        if dv != d:
            set_d(te + SETTLE_BOUND_S, dv)
        reset(te + RST_ASSERT_S, True, "clear")
        tr = te + RST_ASSERT_S + RST_HOLD_S
        if across:
            cur["t"] = tr
            add(1, "rst_hold")
            add(1, "rst_hold")
            tr = cur["t"]
        reset(tr, False, "release")
        cur["t"] = tr + rst_next_s() + 1e-9

    def chain(x):
        """The reset asserted RST_ASSERT_S after the last edge and released x before the next
        edge, which comes at least RST_LOW_S + long_setup_s() after the assertion."""
        ta = edges[-1].t + RST_ASSERT_S
        reset(ta, True, "chain")
        cur["t"] = ta + RST_LOW_S + lead
        reset(cur["t"] - x, False, "release")

    for level, dv, across in ((0, 1, True), (0, 0, False), (1, 1, False), (1, 0, False)):
        write(level, 1)
        clear(dv, across)
    # recovery: after an edge that stored 1 (the clock then at the level before the case's edge)
    add(1, "init")                      # the clock ends high after the clear cases: a fall
    for role in ("rec_ref", "rec"):
        for edge in ("rise", "fall"):
            key = ("recovery", edge)
            x = lead if role == "rec_ref" else resets[key] + margin
            chain(x)
            e = add(1, role, key, release=x)
            if e.edge != edge:
                raise SeqError("internal: the reset program's clock is out of step")
    # removal: asserted after the last edge, released x after the case's edge
    ta = edges[-1].t + RST_ASSERT_S
    for edge in ("rise", "fall"):
        key = ("removal", edge)
        x = resets[key] + margin
        reset(ta, True, "chain")
        cur["t"] = ta + RST_HOLD_S
        e = add(1, "rem", key, release=x)
        if e.edge != edge or not e.reset_low:
            raise SeqError("internal: the reset program's clock is out of step")
        reset(e.t + x, False, "release")
        ta = max(e.t + x + rst_watch_s(), e.t + RST_ASSERT_S)
    cur["t"] = max(ta, rst[-1].t + rst_next_s())
    add(1, "init")
    return r_ev, rst, cur["t"]


def _pwl(events, v0, vdd, ramp):
    """PWL source text: `events` [(t50, value)] as linear ramps centred on t50."""
    pts, cur = [(0.0, v0 * vdd)], v0
    for t50, v in events:
        if v == cur:
            continue
        a, b = t50 - ramp / 2, t50 + ramp / 2
        if a <= pts[-1][0]:
            raise SeqError(f"two edges closer than the ramp at {t50 * 1e9:.3f} ns")
        pts += [(a, cur * vdd), (b, v * vdd)]
        cur = v
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")"


def _control(wave_vecs, extra=()):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9", "run", *extra, "wrdata wave.txt " + " ".join(wave_vecs),
            ".endc", ".end", ""]


def _head(cell, what, corner, netlist, gear=False):
    """The deck's head; gear: Gear integration, for the long holds (trapezoidal steps on a
    floating node stop with 'timestep too small' there; both agree within 0.01 % where both run)."""
    return [f"* lurdet simgate {what}: {cell} at {corner['name']}",
            f".lib cornerMOShv.lib {corner['models']}",
            f".include {Path(netlist).resolve()}",
            f".option rshunt={RSHUNT:g}" + (" method=gear" if gear else ""),
            f".temp {corner['temp']}"]


NGSPICE_TROUBLE = ("source stepping failed", "transient op started", "timestep too small",
                   "singular matrix")


def _ngspice_trouble(r):
    """The deck fails when the starting operating point needed ngspice's transient fallback
    (gmin and source stepping both failed) or a time step collapsed.  A start found by source
    stepping after gmin stepping failed is a converged operating point: it only sets the state
    before the first clock edge, which every program writes again."""
    log = r.log.read_text(errors="replace").lower()
    return [f"ngspice: '{bad}' (see {r.log})" for bad in NGSPICE_TROUBLE if bad in log]


def crossing(t, v, t0, t1, thr, rising):
    """First time in [t0, t1] at which v crosses thr in the given direction (interpolated);
    None when it does not."""
    m = np.nonzero((t >= t0) & (t <= t1))[0]
    if len(m) < 2:
        return None
    tt, vv = t[m], v[m]
    s = vv > thr if rising else vv < thr
    j = np.nonzero(s[1:] & ~s[:-1])[0]
    if not len(j):
        return None
    j = j[0]
    return float(tt[j] + (thr - vv[j]) * (tt[j + 1] - tt[j]) / (vv[j + 1] - vv[j]))


def band_exit(t, v, t0, t1, want, vdd):
    """First time in [t0, t1] at which v is outside the band of `want` ('0'/'1'), with v there;
    None when it stays inside at every point."""
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m]
    bad = vv >= LOW_FRAC * vdd if want == "0" else vv <= HIGH_FRAC * vdd
    if not bad.any():
        return None
    j = np.nonzero(bad)[0][0]
    return float(tt[j]), float(vv[j])


def excursion(t, v, t0, t1, old_v):
    """The largest distance of v from old_v over the points in [t0, t1] (a removal case's peak,
    V); None when no point lies there."""
    m = (t >= t0) & (t <= t1)
    return float(np.max(np.abs(v[m] - old_v))) if m.any() else None


def value_at(t, v, t0):
    return float(np.interp(t0, t, v))


@dataclass
class CaseRow:
    key: tuple
    setup_s: float          # D 50 % to clock 50 % as applied
    liberty_s: float        # the Liberty's setup (case rows)
    delay_s: float          # CLK->Q 50 %-50 % (None: the output never crossed)
    ref_s: float            # the long-setup reference of the same case
    ok: bool

    @property
    def pushout(self):
        if self.delay_s is None or not self.ref_s:
            return None
        return self.delay_s / self.ref_s - 1


@dataclass
class ResetCaseRow:
    key: tuple              # (recovery | removal, clock edge)
    applied_s: float        # the release's 50 % this long before (recovery) / after (removal)
                            # the clock's 50 %, as applied
    liberty_s: float        # the Liberty's recovery / removal
    delay_s: float = None   # recovery: CLK->Q (None: the output never crossed)
    ref_s: float = None     # recovery: the long-recovery reference
    peak: float = None      # removal: the output's largest excursion from its old level (V)
    ok: bool = False


@dataclass
class ClearRow:
    clock: int              # the clock level (steady) while the reset asserts
    d: int                  # D then
    delay_s: float          # reset 50 % -> output 50 % (None: the output did not move)
    ok: bool


@dataclass
class EdgesResult:
    cell: str
    corner: str
    corner_key: str
    margin_s: float
    edges: list = field(default_factory=list)
    cases: list = field(default_factory=list)       # CaseRow of the four cases
    refs: dict = field(default_factory=dict)        # key -> reference delay
    failures: list = field(default_factory=list)
    samples: list = field(default_factory=list)     # (edge k | 'reset j', 'after'|'before next',
                                                    #  t, SPICE level)
    d_events: list = field(default_factory=list)
    tstop: float = 0.0
    hold_windows: int = 0
    setups: dict = field(default_factory=dict)
    reset_pin: str = None
    r_events: list = field(default_factory=list)    # (t50, asserted) of the reset pin
    resets: list = field(default_factory=list)      # ResetEvent
    reset_cases: list = field(default_factory=list)  # ResetCaseRow of the four reset cases
    clears: list = field(default_factory=list)      # ClearRow
    reset_held_edges: int = 0                       # edges with the reset held (state kept)
    liberty_resets: dict = field(default_factory=dict)

    @property
    def ok(self):
        return not self.failures

    def summary(self):
        head = (f"{self.cell} @ {self.corner}: four D-before-edge cases at the Liberty setup + "
                f"{self.margin_s * 1e12:.0f} ps, CLK->Q within {pushout()[0]:.0%} "
                f"(at least {pushout()[1] * 1e12:.0f} ps) of the "
                f"{long_setup_s() * 1e9:g} ns-setup reference; {self.hold_windows} windows of "
                f"{TOGGLES} D toggles with the clock held; output bands < {LOW_FRAC:.0%} / "
                f"> {HIGH_FRAC:.0%} of VDD at every point from {SETTLE_BOUND_S * 1e9:g} ns "
                f"after each edge to the next")
        if self.reset_pin:
            head += (f"; {self.reset_pin}: {len(self.clears)} clear cases (CLK steady low and "
                     f"high, D 1 and 0), held across {self.reset_held_edges} edges with D = 1, "
                     f"released at the Liberty's recovery / removal "
                     f"{'+' if self.margin_s >= 0 else '-'} {abs(self.margin_s) * 1e12:.0f} ps "
                     f"before / after each edge")
        rows = []
        for c in self.cases:
            po = f"{c.pushout:+.1%}" if c.pushout is not None else "n/a"
            dl = f"{c.delay_s * 1e9:.4f}" if c.delay_s is not None else "none"
            rows.append(f"  {case_name(c.key):24s} setup {c.liberty_s * 1e9:+.4f} ns, D at "
                        f"{c.setup_s * 1e9:+.4f} ns: CLK->Q {dl} ns (ref "
                        f"{c.ref_s * 1e9 if c.ref_s else float('nan'):.4f} ns, {po}) "
                        f"{'ok' if c.ok else 'FAIL'}")
        for c in self.clears:
            dl = f"{c.delay_s * 1e9:.4f} ns" if c.delay_s is not None else "none"
            rows.append(f"  {self.reset_pin} asserts, CLK {'high' if c.clock else 'low '} D={c.d}: "
                        f"clear delay {dl} {'ok' if c.ok else 'FAIL'}")
        for c in self.reset_cases:
            what = "before" if c.key[0] == "recovery" else "after"
            if c.key[0] == "recovery":
                dl = f"{c.delay_s * 1e9:.4f}" if c.delay_s is not None else "none"
                ref = f"{c.ref_s * 1e9:.4f}" if c.ref_s is not None else "none"
                fig = f"CLK->Q {dl} ns (ref {ref} ns)"
            else:
                fig = (f"edge ignored, output within {c.peak:.3f} V of its old level"
                       if c.peak is not None else "n/a")
            rows.append(f"  {c.key[0]} CLK {c.key[1]:4s} {c.liberty_s * 1e9:+.4f} ns, released "
                        f"{c.applied_s * 1e9:+.4f} ns {what} the edge: {fig} "
                        f"{'ok' if c.ok else 'FAIL'}")
        status = "PASS" if self.ok else f"FAIL ({len(self.failures)})"
        return "\n".join([head + ": " + status, *rows, *("  " + f for f in self.failures[:20])])


def edges(cell, corner_key, netlist=None, run_dir=None, setups=None, margin=SETUP_MARGIN_S,
          lib_path=None, probes=(), resets=None):
    """The four D-before-edge cases and the transparency windows, and for a cell with a reset
    the reset segment (reset_program); EdgesResult.  `resets` ({(recovery|removal, edge): s})
    overrides the Liberty's as `setups` does its setups."""
    corner = tech.corners()[corner_key]
    pins = pins_of(cell)
    netlist = Path(netlist or PEX / f"{cell}.spice")
    run_dir = Path(run_dir or REPO / "build" / "run" / "sim" / "seq" / f"edges_{cell}_{corner_key}")
    text, ports = nl.read(netlist, cell)
    libset = dict(setups) if setups is not None else liberty_setups(cell, corner_key, lib_path)
    evs, d_ev, tstop = program(libset, margin)
    r_ev, rst, librst = [], [], {}
    if pins.reset:
        librst = dict(resets) if resets is not None else liberty_resets(cell, corner_key, lib_path)
        r_ev, rst, tstop = reset_program(evs, d_ev, tstop, librst, margin)
    vdd = float(corner["vdd"])
    _, ramp, load = bench()
    clk_ev = [(e.t, 1 if e.edge == "rise" else 0) for e in evs]
    nodes = _nodes(pins, ports)
    lines = _head(cell, "seq edges", corner, netlist)
    lines += [f"Vvdd {nodes['VDD']} 0 {vdd}", f"Vvss {nodes['VSS']} 0 0",
              f"Vclk {nodes[pins.clock]} 0 {_pwl(clk_ev, 0, vdd, ramp)}",
              f"Vd {nodes[pins.data]} 0 {_pwl(d_ev, 0, vdd, ramp)}"]
    if pins.reset:
        lvl = [(t_, pins.reset_level(a)) for t_, a in r_ev]
        lines.append(f"Vrst {nodes[pins.reset]} 0 "
                     f"{_pwl(lvl, pins.reset_level(False), vdd, ramp)}")
    lines += [nl.instance(cell, ports, nodes),
              f"Cload {nodes[pins.out]} 0 {load:g}",
              f".tran {TMAX_S / 2:g} {tstop:g} 0 {TMAX_S:g}"]
    out_v = f"v({nodes[pins.out]})"
    vecs = [out_v, f"v({nodes[pins.clock]})", f"v({nodes[pins.data]})"]
    if pins.reset:
        vecs.append(f"v({nodes[pins.reset]})")
    vecs += [f"v(xdut.{n})" for n in probes]
    r = sim("\n".join(lines + _control(vecs)), run_dir / "spice",
            name=f"edges_{cell}")
    res = EdgesResult(cell=cell, corner=corner["name"], corner_key=corner_key, margin_s=margin,
                      edges=evs, d_events=d_ev, tstop=tstop, setups=libset, reset_pin=pins.reset,
                      r_events=r_ev, resets=rst, liberty_resets=librst)
    res.failures += _ngspice_trouble(r)
    w = read_wave(r.log.parent / "wave.txt")
    t, q = w["time"], w[out_v.lower()]
    res.hold_windows = sum(1 for e in evs if e.toggles)
    res.reset_held_edges = sum(1 for e in evs if e.role == "rst_hold")
    # the times at which the expected output may change: every edge with the reset released and
    # every assertion of the reset (edges with the reset held and releases change nothing)
    bounds = sorted([e.t for e in evs if not e.reset_low] + [x.t for x in rst if x.asserted]
                    + [tstop])
    every = sorted([e.t for e in evs] + [x.t for x in rst] + [tstop])

    def after(t0, times):
        return next(x for x in times if x > t0 + 1e-15)

    def samples(tag, t0):
        t_next = after(t0, every)
        if t0 + SETTLE_BOUND_S < t_next:
            res.samples.append((tag, "after", t0 + SETTLE_BOUND_S,
                                level(value_at(t, q, t0 + SETTLE_BOUND_S), vdd)))
        ts = t_next - SAMPLE_EARLY_S
        res.samples.append((tag, "before next", ts, level(value_at(t, q, ts), vdd)))

    delays = {}
    for k, e in enumerate(evs):
        t_next = after(e.t, bounds)
        want = pins.out_level(e.state)
        label = (case_name(e.key) + (" (reference)" if e.role in ("ref", "rec_ref") else "")) \
            if e.key else f"CLK {e.edge} {k}"
        if not e.reset_low:
            # the output after the edge: in the new band from the settle bound to the next edge
            x = band_exit(t, q, e.t + SETTLE_BOUND_S, t_next, want, vdd)
            if x:
                what = ("with D toggling and the clock held " + ("high" if e.edge == "rise" else "low")
                        if e.toggles else "after the edge")
                res.failures.append(f"{label}: {pins.out} left its '{want}' band {what} at "
                                    f"{x[0] * 1e9:.3f} ns ({x[1]:.3f} V)")
        samples(k, e.t)
        if k == 0 or e.role not in ("ref", "case", "rec_ref", "rec"):
            continue
        prev = evs[k - 1]
        old = pins.out_level(prev.state if e.role in ("ref", "case") else pins.reset_state)
        if e.role in ("ref", "case"):
            if prev.state == e.state:
                raise SeqError(f"internal: {label} does not change the state")
            # did not move before the edge: the old band from the previous settle bound up to
            # the clock's 50 % (that window is also checked above; this names the case)
            x = band_exit(t, q, prev.t + SETTLE_BOUND_S, e.t, old, vdd)
        else:
            # a recovery case: the reset's state from its assertion's settle bound to the edge
            ta = max(x_.t for x_ in rst if x_.asserted and x_.t < e.t)
            x = band_exit(t, q, ta + SETTLE_BOUND_S, e.t, old, vdd)
        if x:
            res.failures.append(f"{label}: {pins.out} moved before the edge, out of its "
                                f"'{old}' band at {x[0] * 1e9:.3f} ns ({x[1]:.3f} V)")
        tc = crossing(t, q, e.t - ramp, t_next, vdd / 2, rising=want == "1")
        delays[k] = None if tc is None else tc - e.t
        if e.role in ("ref", "rec_ref"):
            if tc is None:
                res.failures.append(f"{label}: {pins.out} never crossed 50 %")
            res.refs[e.key] = delays[k]
    for k, e in enumerate(evs):
        if e.role not in ("case", "rec"):
            continue
        ref = res.refs.get(e.key)
        dl = delays.get(k)
        ok = not pushout_fails(dl, ref)
        label = case_name(e.key)
        if dl is None:
            res.failures.append(f"{label}: {pins.out} did not take the new value "
                                f"(no 50 % crossing before the next edge)")
        elif ref is not None and not ok:
            res.failures.append(f"{label}: CLK->Q {dl * 1e9:.4f} ns is {(dl - ref) * 1e12:+.1f} ps "
                                f"({dl / ref - 1:+.1%}) over the reference {ref * 1e9:.4f} ns "
                                f"(bound +{pushout()[0]:.0%}, at least {pushout()[1] * 1e12:.0f} ps)")
        row_ok = ok and not any(f.startswith(label + ":") for f in res.failures)
        if e.role == "case":
            res.cases.append(CaseRow(key=e.key, setup_s=e.setup, liberty_s=libset[e.key],
                                     delay_s=dl, ref_s=ref, ok=row_ok))
        else:
            res.reset_cases.append(ResetCaseRow(key=e.key, applied_s=e.release,
                                                liberty_s=librst[e.key], delay_s=dl, ref_s=ref,
                                                ok=row_ok))
    # the reset's assertions: the output at the reset's state from the settle bound to the next
    # edge that may change it (through the edges the reset holds, and a removal case's edge)
    rstate = pins.out_level(pins.reset_state)
    for j, x_ in enumerate(rst):
        samples(f"reset {j}", x_.t)
        if not x_.asserted:
            continue
        t_next = after(x_.t, bounds)
        inside = [e for e in evs if x_.t < e.t < t_next]
        rem = [e for e in inside if e.role == "rem"]
        # a recovery case's edge, next or inside (released after it: just past a small recovery)
        rec = [e for e in evs if x_.t < e.t <= t_next + 1e-15 and e.role == "rec"][:1]
        nxt = [e for e in evs if e.t >= t_next - 1e-15][:1]
        if rem:
            label = case_name(rem[0].key)
        elif rec:
            label = case_name(rec[0].key)
        elif nxt and nxt[0].role == "rec_ref":
            label = case_name(nxt[0].key) + " (reference)"
        else:
            label = (f"{pins.reset} asserted, CLK {'high' if x_.clock else 'low'}, D={x_.d}"
                     + (f", held across {len(inside)} edges with D = 1" if inside else ""))
        bx = band_exit(t, q, x_.t + SETTLE_BOUND_S, t_next, rstate, vdd)
        if bx:
            what = ("the edge was not ignored" if rem else "the reset did not hold the output")
            res.failures.append(f"{label}: {pins.out} left its '{rstate}' band at "
                                f"{bx[0] * 1e9:.3f} ns ({bx[1]:.3f} V): {what}")
        for e in rem:
            # the removal case: how far the output moved from its old level after the edge
            peak = excursion(t, q, e.t, t_next, vdd * int(rstate))
            res.reset_cases.append(ResetCaseRow(key=e.key, applied_s=e.release,
                                                liberty_s=librst[e.key], peak=peak,
                                                ok=not bx and not any(
                                                    f.startswith(label + ":") for f in res.failures)))
        if x_.role == "clear":
            was = value_at(t, q, x_.t - SAMPLE_EARLY_S)
            tc = crossing(t, q, x_.t - ramp, x_.t + SETTLE_BOUND_S, vdd / 2,
                          rising=rstate == "1")
            ok = tc is not None and level(was, vdd) != rstate and not bx
            if tc is None:
                res.failures.append(f"{label}: {pins.out} did not clear (no 50 % crossing "
                                    f"within {SETTLE_BOUND_S * 1e9:g} ns)")
            res.clears.append(ClearRow(clock=x_.clock, d=x_.d,
                                       delay_s=None if tc is None else tc - x_.t, ok=ok))
    order = {k: n for n, k in enumerate(RESET_KEYS)}
    res.reset_cases.sort(key=lambda c: order[c.key])
    res.samples.sort(key=lambda s_: s_[2])
    return res


# ---- retention ----------------------------------------------------------------------------------

def netlist_nets(text, cell):
    """The base nets the devices of `cell` touch (Magic's N.t0 etc. count as N)."""
    out = set()
    for d in nl.devices(text, cell):
        out.update(d["nets"].values())
    return out


def storage_nodes(cell, text):
    """The cell.yaml nodes that the netlist names (a layout that labels them), in yaml order."""
    nets = netlist_nets(text, cell)
    return [n for n in (tech.cell(cell).get("nodes") or {}) if n in nets]


@dataclass
class HoldRow:
    clock: int                  # the level the clock stopped at
    stored: int                 # the state written before the stop
    held_s: float               # how long the output stayed in its band (None: to the bound)
    nodes: dict = field(default_factory=dict)   # node -> (v_ref, v_end, moved after s or None)


@dataclass
class RetentionResult:
    cell: str
    corner: str
    bound_s: float
    rows: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    missing_nodes: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures

    @property
    def retention_s(self):
        """The shortest hold of the output (None when every case held to the bound)."""
        held = [r.held_s for r in self.rows if r.held_s is not None]
        return min(held) if held else None

    def summary(self):
        rt = self.retention_s
        fig = f"{rt * 1e6:.3f} us" if rt is not None else f"> {self.bound_s * 1e6:g} us (bound)"
        head = (f"{self.cell} @ {self.corner}: retention, clock stopped high and low, D turned to "
                f"the other value: output held {fig} (required {RETENTION_MIN_S * 1e6:g} us): "
                + ("PASS" if self.ok else f"FAIL ({len(self.failures)})"))
        out = [head]
        for r in self.rows:
            h = f"{r.held_s * 1e6:.3f} us" if r.held_s is not None else f"> {self.bound_s * 1e6:g} us"
            nd = ", ".join(
                f"{n} {a:.2f}->{b:.2f} V" + (f" moved {NODE_DRIFT_FRAC:.0%} VDD after "
                                             f"{m * 1e6:.3f} us" if m is not None else "")
                for n, (a, b, m) in r.nodes.items())
            out.append(f"  CLK stopped {'high' if r.clock else 'low '} storing {r.stored}: output "
                       f"held {h}" + (f"; {nd}" if nd else ""))
        if self.missing_nodes:
            out.append(f"  storage nodes not named in the netlist: {', '.join(self.missing_nodes)}")
        out += ["  " + f for f in self.failures]
        return "\n".join(out)


def retention(cell, corner_key, netlist=None, run_dir=None, doublings=RETENTION_DOUBLINGS):
    """The clock stops high and low with 0 and 1 stored, D turns to the other value; the output
    must hold RETENTION_MIN_S; the transient runs to RETENTION_MIN_S * 2**doublings."""
    corner = tech.corners()[corner_key]
    pins = pins_of(cell)
    netlist = Path(netlist or PEX / f"{cell}.spice")
    run_dir = Path(run_dir or REPO / "build" / "run" / "sim" / "seq" / f"ret_{cell}_{corner_key}")
    text, ports = nl.read(netlist, cell)
    vdd = float(corner["vdd"])
    _, ramp, load = bench()
    bound = RETENTION_MIN_S * 2 ** int(doublings)
    stop0 = 3 * PERIOD_S
    t_d = stop0 + SETTLE_BOUND_S
    t_ref = t_d + NODE_REF_S
    tstop = stop0 + bound
    snodes = storage_nodes(cell, text)
    lines = _head(cell, "seq retention", corner, netlist, gear=True)
    lines += [f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    cases, vecs = [], []
    for c in (1, 0):
        for q in (0, 1):
            tag = f"c{c}s{q}"
            nodes = _nodes(pins, ports, tag)
            nodes.update(VDD="vdd", VSS="vss")
            for body, rail in tech.body_ties().items():
                if body in ports:
                    nodes[body] = nodes[rail]
            if pins.reset:                  # held released: tied to its inactive rail
                nodes[pins.reset] = "vdd" if pins.reset_level(False) else "vss"
            clk = [(k * PERIOD_S, (1 - c + k) % 2) for k in (1, 2, 3)]
            lines += [f"Vclk_{tag} {nodes[pins.clock]} 0 {_pwl(clk, 1 - c, vdd, ramp)}",
                      f"Vd_{tag} {nodes[pins.data]} 0 {_pwl([(t_d, 1 - q)], q, vdd, ramp)}",
                      nl.instance(cell, ports, nodes, inst=f"X{tag}"),
                      f"Cload_{tag} {nodes[pins.out]} 0 {load:g}"]
            cases.append((c, q, tag, nodes[pins.out]))
            vecs += [f"v({nodes[pins.out]})"] + [f"v(x{tag}.{n})" for n in snodes]
    step = bound / RETENTION_POINTS
    lines.append(f".tran {step:g} {tstop:g} 0 {step:g}")
    r = sim("\n".join(lines + _control(vecs)), run_dir / "spice", name=f"ret_{cell}")
    res = RetentionResult(cell=cell, corner=corner["name"], bound_s=bound,
                          missing_nodes=[n for n in (tech.cell(cell).get("nodes") or {})
                                         if n not in snodes])
    res.failures += _ngspice_trouble(r)
    w = read_wave(r.log.parent / "wave.txt")
    t = w["time"]
    for c, q, tag, onode in cases:
        want = pins.out_level(q)
        v = w[f"v({onode})"]
        x = band_exit(t, v, stop0 + SETTLE_BOUND_S, tstop, want, vdd)
        row = HoldRow(clock=c, stored=q, held_s=None if x is None else x[0] - stop0)
        for n in snodes:
            vn = w[f"v(x{tag}.{n})".lower()]
            v0 = value_at(t, vn, t_ref)
            m = (t >= t_ref)
            moved = np.nonzero(np.abs(vn[m] - v0) > NODE_DRIFT_FRAC * vdd)[0]
            row.nodes[n] = (v0, float(vn[-1]),
                            float(t[m][moved[0]] - stop0) if len(moved) else None)
        res.rows.append(row)
        if retention_fails(row.held_s):
            res.failures.append(f"clock stopped {'high' if c else 'low'} storing {q}: "
                                f"{pins.out} left its '{want}' band after {row.held_s * 1e6:.3f} us "
                                f"< {RETENTION_MIN_S * 1e6:g} us ({x[1]:.3f} V)")
    return res


# ---- supply current per state -------------------------------------------------------------------

class SupplyRow(NamedTuple):
    clk: int
    d: int
    iq: int
    idd: float              # A from VDD
    iss: float              # A into VSS
    level: str              # the output's level at the end
    rst: int = None         # the reset pin's level (a cell with a reset), else None

    def label(self, reset_pin=None):
        r = f" {reset_pin}={self.rst}" if self.rst is not None else ""
        return f"CLK={self.clk} D={self.d}{r} IQ={self.iq}"


@dataclass
class SupplyResult:
    cell: str
    corner: str
    bound_a: float = 0.0
    bound_why: str = ""
    reset_pin: str = None
    rows: list = field(default_factory=list)     # SupplyRow
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures

    def worst(self):
        return max((max(abs(r.idd), abs(r.iss)) for r in self.rows), default=0.0)

    def summary(self):
        bound = f"bound {self.bound_a:g} A, {self.bound_why}"
        out = [f"{self.cell} @ {self.corner}: supply current per state, {SUPPLY_HOLD_S * 1e6:g} us "
               f"after the state was written, mean of the last {SUPPLY_AVG_S * 1e9:g} ns ({bound}), "
               f"worst {self.worst():.3e} A: " + ("PASS" if self.ok else f"FAIL ({len(self.failures)})")]
        for r in self.rows:
            out.append(f"  {r.label(self.reset_pin)}: I(VDD) {r.idd:+.3e} A  I(VSS) {r.iss:+.3e} A  "
                       f"(output '{r.level}')")
        out += ["  " + f for f in self.failures]
        return "\n".join(out)


SUPPLY_STATES = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]


def supply_states(pins):
    """The (CLK, D, IQ) states, and for a cell with a reset (CLK, D, IQ, reset level): every
    state with the reset released, and with it asserted the reset's state only."""
    if not pins.reset:
        return list(SUPPLY_STATES)
    off, on = pins.reset_level(False), pins.reset_level(True)
    return ([(c, d, q, off) for c, d, q in SUPPLY_STATES]
            + [(c, d, pins.reset_state, on) for c in (0, 1) for d in (0, 1)])


def supply(cell, corner_key, netlist=None, run_dir=None, states=None):
    """The supply current of every state (CLK, D, IQ[, reset]), one deck per state (eight
    instances in one deck leave ngspice's operating point to its transient fallback at slow):
    the state written by a clock edge with D = IQ, then (a reset asserted in the state) the reset
    asserted, then D set, held SUPPLY_HOLD_S."""
    corner = tech.corners()[corner_key]
    pins = pins_of(cell)
    netlist = Path(netlist or PEX / f"{cell}.spice")
    run_dir = Path(run_dir or REPO / "build" / "run" / "sim" / "seq" / f"supply_{cell}_{corner_key}")
    text, ports = nl.read(netlist, cell)
    vdd = float(corner["vdd"])
    _, ramp, load = bench()
    t_edge, t_d = PERIOD_S, PERIOD_S + SETTLE_BOUND_S
    t_rst = (t_edge + t_d) / 2
    tstop = t_d + SUPPLY_HOLD_S
    step = SUPPLY_HOLD_S / 2000
    bound, why = supply_bound(cell)
    res = SupplyResult(cell=cell, corner=corner["name"], bound_a=bound, bound_why=why,
                       reset_pin=pins.reset)
    for st in states or supply_states(pins):
        c, d, q = st[:3]
        rl = st[3] if len(st) > 3 else None
        if (rl is not None) != bool(pins.reset):
            raise SeqError(f"{cell}: supply state {st} does not match the cell's pins")
        name = SupplyRow(c, d, q, 0, 0, "", rl).label(pins.reset)
        tag = f"c{c}d{d}q{q}" + (f"r{rl}" if rl is not None else "")
        nodes = _nodes(pins, ports)
        lines = _head(cell, f"seq supply {name}", corner, netlist, gear=True)
        lines += [f"Vvdd {nodes['VDD']} 0 {vdd}", f"Vvss {nodes['VSS']} 0 0",
                  f"Vclk {nodes[pins.clock]} 0 {_pwl([(t_edge, c)], 1 - c, vdd, ramp)}",
                  f"Vd {nodes[pins.data]} 0 {_pwl([(t_d, d)], q, vdd, ramp)}"]
        if pins.reset:
            lines.append(f"Vrst {nodes[pins.reset]} 0 "
                         f"{_pwl([(t_rst, rl)], pins.reset_level(False), vdd, ramp)}")
        lines += [nl.instance(cell, ports, nodes),
                  f"Cload {nodes[pins.out]} 0 {load:g}",
                  f".meas tran idd AVG i(Vvdd) FROM={tstop - SUPPLY_AVG_S:g} TO={tstop:g}",
                  f".meas tran iss AVG i(Vvss) FROM={tstop - SUPPLY_AVG_S:g} TO={tstop:g}",
                  f".meas tran vout FIND v({nodes[pins.out]}) AT={tstop:g}",
                  f".tran {step:g} {tstop:g} 0 {step:g}",
                  ".control", "set num_threads=1", "option numdgt=9", "run", ".endc",
                  ".end", ""]
        r = sim("\n".join(lines), run_dir / tag, name=f"supply_{cell}_{tag}")
        res.failures += [f"{name}: {f}" for f in _ngspice_trouble(r)]
        m = r.measures
        if any(x not in m for x in ("idd", "iss", "vout")):
            res.failures.append(f"{name}: ngspice measured no current")
            continue
        # ngspice's source current flows into its + node: the current from VDD is -i(Vvdd)
        idd, iss = -m["idd"], m["iss"]
        lv = level(m["vout"], vdd)
        res.rows.append(SupplyRow(c, d, q, idd, iss, lv, rl))
        if lv != pins.out_level(q):
            res.failures.append(f"{name}: the output reads '{lv}' "
                                f"({m['vout']:.3f} V), not '{pins.out_level(q)}'")
        if supply_fails(idd, iss, res.bound_a):
            res.failures.append(f"{name}: supply current "
                                f"{max(abs(idd), abs(iss)):.3e} A >= {res.bound_a:g} A")
    return res


# ---- the Verilog model on the same edge program ---------------------------------------------------

def verilog_model(cell):
    """build/verilog/lurdet_hv.v when it defines the cell (the library Verilog with its specify
    paths), else the functional model cells/<c>/<c>.v."""
    import re
    lib_v = REPO / "build" / "verilog" / "lurdet_hv.v"
    if lib_v.exists() and re.search(rf"\bmodule\s+{cell}\b", lib_v.read_text()):
        return lib_v
    return REPO / "cells" / cell / f"{cell}.v"


def verilog_testbench(cell, pins, res):
    """An Icarus testbench of the edge program of `res` (an EdgesResult), times in ps."""
    ps = lambda x: int(round(x * 1e12))      # noqa: E731
    clk = [(e.t, 1 if e.edge == "rise" else 0) for e in res.edges]

    def block(sig, events, v0):
        out, now = [f"    {sig} = 1'b{v0};"], 0
        for t, v in sorted(events):
            out.append(f"    #{ps(t) - now} {sig} = 1'b{v};")
            now = ps(t)
        return out

    samples, now = [], 0
    for k, (i, when, ts, _) in enumerate(res.samples):
        samples.append(f"    #{ps(ts) - now} $display(\"S {k} %b\", {pins.out});")
        now = ps(ts)
    regs, conn, rst = [pins.clock, pins.data], [pins.clock, pins.data, pins.out], []
    if pins.reset:
        regs.append(pins.reset)
        conn.insert(2, pins.reset)
        rst = ["  initial begin",
               *block(pins.reset, [(t_, pins.reset_level(a)) for t_, a in res.r_events],
                      pins.reset_level(False)), "  end"]
    return "\n".join([
        "`timescale 1ps/1ps",
        "module lurdet_seq_tb;",
        f"  reg {', '.join(regs)};",
        f"  wire {pins.out};",
        f"  {cell} dut (" + ", ".join(f".{p}({p})" for p in conn) + ");",
        "  initial begin", *block(pins.clock, clk, 0), "  end",
        "  initial begin", *block(pins.data, res.d_events, 0), "  end",
        *rst,
        "  initial begin", *samples, f"    #{ps(res.tstop) - now} $finish;", "  end",
        "endmodule", ""])


@dataclass
class VerilogResult:
    cell: str
    corner: str
    model: Path
    compared: int = 0
    failures: list = field(default_factory=list)
    not_compared: list = field(default_factory=list)    # windows the model cannot resolve

    @property
    def ok(self):
        return not self.failures and self.compared > 0

    def summary(self):
        return (f"{self.cell} Verilog ({self.model.relative_to(REPO) if self.model.is_relative_to(REPO) else self.model}, "
                f"Icarus -gspecify) vs SPICE @ {self.corner}: {self.compared} samples of the edge "
                f"program, output just before and {SETTLE_BOUND_S * 1e9:g} ns after each edge: "
                + ("PASS" if self.ok else f"FAIL ({len(self.failures)})")
                + "".join("\n  not compared (zero-delay model): " + x for x in self.not_compared)
                + "".join("\n  " + f for f in self.failures[:20]))


def verilog(res, model_v=None, run_dir=None):
    """The edge program of `res` on the cell's Verilog model; every sample must equal SPICE's."""
    cell = res.cell
    pins = pins_of(cell)
    model_v = Path(model_v or verilog_model(cell))
    if not model_v.exists():
        raise ModelError(f"Verilog model {model_v} does not exist")
    require("iverilog")
    require("vvp")
    run_dir = Path(run_dir or REPO / "build" / "run" / "sim" / "seq" / f"verilog_{cell}_{res.corner_key}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "tb.v").write_text(verilog_testbench(cell, pins, res))
    comp = tool_run(["iverilog", "-g2012", "-gspecify", "-s", "lurdet_seq_tb", "-o", "tb.vvp",
                     "tb.v", str(model_v.resolve())], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "iverilog.out").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise ModelError(f"iverilog failed on {model_v.name}: {comp.stderr.strip()[:400]}")
    run = tool_run(["vvp", "-n", "tb.vvp"], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "vvp.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"vvp failed on the testbench of {cell}: {run.stderr.strip()[:400]}")
    got = {}
    for line in run.stdout.splitlines():
        tok = line.split()
        if tok[:1] == ["S"] and len(tok) == 3:
            got[int(tok[1])] = tok[2].lower()
    out = VerilogResult(cell=cell, corner=res.corner, model=model_v)
    if sorted(got) != list(range(len(res.samples))):
        raise ModelError(f"the testbench of {cell} printed {len(got)} of {len(res.samples)} samples")
    # a removal case released before its edge (a negative removal in the Liberty): the zero-delay
    # model takes the edge (the reset is released when it comes) where the cell ignores it, an
    # order the model cannot resolve; its samples up to the next assertion are not compared
    blind = []
    for e in res.edges:
        if e.role == "rem" and e.release is not None and e.release <= 0:
            t1 = min([x.t for x in res.resets if x.asserted and x.t > e.t] + [res.tstop])
            blind.append((e.t, t1))
            out.not_compared.append(f"{case_name(e.key)}: released {-e.release * 1e12:.1f} ps "
                                    f"before the edge (the Liberty's removal "
                                    f"{res.liberty_resets[e.key] * 1e12:+.1f} ps "
                                    f"{res.margin_s * 1e12:+.0f} ps): "
                                    f"{e.t * 1e9:.3f} to {t1 * 1e9:.3f} ns")
    for n, (k, when, ts, spice_level) in enumerate(res.samples):
        if any(a < ts < b for a, b in blind):
            continue
        if isinstance(k, str):              # 'reset j': the j-th change of the reset pin
            x = res.resets[int(k.split()[1])]
            where = (f"{k} ({pins.reset} {'asserted' if x.asserted else 'released'}, CLK "
                     f"{'high' if x.clock else 'low'}, D={x.d})")
        else:
            e = res.edges[k]
            where = f"edge {k} ({case_name(e.key) if e.key else f'CLK {e.edge} {k}'})"
        out.compared += 1
        if got[n] != spice_level:
            out.failures.append(f"{where} {when} at {ts * 1e9:.3f} ns: Verilog "
                                f"{pins.out}={got[n]}, SPICE '{spice_level}'")
    return out
