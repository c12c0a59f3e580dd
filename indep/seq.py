"""The independent bench for double-edge flip-flops (`kind: seq` cells described by a statetable):
CLK->Q on both edges, setup and hold on both edges, and the clock's minimum pulse widths (and a
reset's clear delay, recovery, removal and pulse width), each
against ngspice on the extracted netlist with the bench's own decks and measures.

Every instance of a deck has its own CLK and D sources (linear PWL ramps whose time between the
Liberty's slew thresholds is the slew asked, as bench.py) and its own load on the output.

The contract's numbers are tech/spec.yaml's, read as data (Contract.from_spec: seq_contract,
and char_seq for the conditions the figures are made in), the one statement that the
characterizer and the sequential gate read too; below, 'the long setup' is seq_contract
long_setup_ns (5 ns), 'the storing edges' history_edges (2), 'the watch' watch_ns (5 ns) and
'the push-out' char_seq pushout and pushout_floor_ns (max(10 %, 20 ps)).

CLK->Q (one instance per (CLK slew, load) point asked, in a deck of its own that ends T_TAIL
after its last measure; D at char_seq's data_slew_ns): the
contract's program seq_contract.clkq_edges, six CLK edges, falling first, one phase apart, CLK
high and D low as the supply ramps up (the characterizer's order: the port's CLK->Q depends on
what the edges before left in its nodes); D changes a window after an edge (the output has
settled) and the long setup before the next one, so that the edges take
    D = 0, 1, 0, 0, 1, 0.
Edge 0 sets the state; the edges whose D differs from the one before, 1 (rising, D=1), 2
(falling, D=0), 4 (falling, D=1) and 5 (rising, D=0), are measured: delay from CLK's to the
output's threshold crossing, the output's transition between the slew thresholds (divided by
slew_derate_from_library), and its levels before the edge and a window after (below 10 % /
above 90 % of VDD).  With the state function
(IQ or !IQ) they give cell_rise, cell_fall, rise_transition and fall_transition of the
rising_edge and falling_edge groups.

Constraints and pulse widths (the Liberty contract of issue 6) are found by bisection, every
search of a cell and corner stepped together (both ends of every range first, then a fixed
number of steps), each instance of a step in a deck of its own.  An
instance's storing edges (two: the measured kind, then the opposite one a phase before the
measured edge; in general of alternate kinds, a phase apart, the last one the opposite kind)
store D's old value in both paths, as a held state is stored (the port's timing depends on where
the other phase's pass device left its output node), then:
  setup (edge, D direction): D goes old -> new with its 50 % point `x` before CLK's 50 %;
  hold  (edge, D direction): D goes old -> new the long setup before CLK and back to old `x`
    after it;
  passes when the output shows the old value before the edge, the new one a window after, and
  its CLK->Q is within the push-out above the reference instance's (D changed the long setup
  before the edge and held).  The constraint's rise/fall is the direction of the D transition
  that is timed: the one before the edge for setup, the one after the edge (back to the old
  value) for hold.  The least passing `x` (the upper end of the last bracket) is the figure.
  min_pulse_width_high / _low: D takes the new value the long setup before a CLK pulse of width `x`
  (50 % to 50 %, at least a full ramp); passes when the output shows the old value before the
  pulse, crosses its threshold once after the pulse starts, and shows the new value a window
  after the pulse.  Both data values are searched; the figure is the larger.

A flop with an asynchronous reset (the reset contract: a third input with recovery / removal
groups or a clear arc, a statetable reset row) gets, with the reset released in every instance
above:
  clear (RESET_B -> Q, the output's `clear` arc) at the CLK->Q points: two more instances a
    point, each in a deck of its own that ends T_TAIL after its measure, whose CLK ends low /
    high after the storing edges (D = 1), then
    the reset asserts with the point's slew (its load the point's); cell_fall and
    fall_transition, each the larger of the two (the contract);
  recovery_rising / _falling, removal_rising / _falling (the release's rise_constraint) at the
    constraint points and the reset's min_pulse_width_low, in the same bisection decks as the
    other searches.  Their instances store D = 1 with the storing edges as above; the reset
    asserts T_ASSERT after the last and is released `x` before (recovery) or after (removal) the
    measured edge's threshold crossing.  Recovery passes as setup does (the edge takes D, CLK->Q
    within the push-out above the long-recovery reference, released the long setup before the
    edge); removal passes when the output shows the reset state before the edge and the watch
    after the release and never crosses its threshold after the edge (the edge is ignored).
    The pulse: CLK steady (low, then high: both searched, the wider counts), the reset pulses
    `x` wide from released to asserted and back; passes when the output crosses once and stays
    at the reset state.

A figure passes when |sim - table| <= max(rel * |table|, abs): CLK->Q with gate.yaml's
`tolerance` (5 %, 2 ps); constraints and pulse widths with `seq_tolerance`, whose abs adds both
bisections' resolutions to 2 ps (gate.yaml says why); the clear arc as CLK->Q, recovery and
removal as the constraints, the reset's pulse width as the clock's.
"""
import hashlib
import threading
from dataclasses import dataclass, field
from pathlib import Path

from . import bench
from . import libread
from . import seqleak
from .libread import outval

T_PU = 0.1e-9            # the supply and every source's start level ramp up from 0 V over this
T0 = 1e-9                # first edge
# ngspice's largest step, and the next ones when a run stops on 'timestep too small' (seen at CLK
# edges with D on a pass device's drain, at one step size and not at the next).  CLK->Q decks:
# 5 ps (delays within 0.3 ps and transitions within 1.1 ps of a 2 ps run on hvdetffk_1, typ, at
# [0][0], [1][1] and [-1][-1]); bisection decks, which use only delays against a reference of the
# same deck: 20 ps (delays within 0.5 ps of the 2 ps run)
TMAX_CLKQ = (5e-12, 4e-12, 3e-12)
TMAX_BISECT = (20e-12, 15e-12, 10e-12)
EPS = 1e-12
# a deck runs this long past its instance's last measure (one instance a deck): the time points
# up to the measures are those of a longer run (the end is a breakpoint, which moves only the
# last steps before it)
T_TAIL = 0.1e-9


@dataclass(frozen=True)
class Contract:
    """The double-edge flops' Liberty contract (tech/spec.yaml seq_contract) and the conditions
    its figures are made in (char_seq), read as data from the one statement that the
    characterizer and the sequential gate read too: no value of the bench's own."""
    long_setup: float      # s: 'long setup' / 'long hold': D settled this long before / after CLK
    watch: float           # s: a removal instance's output watched this long after the release
    history: int           # CLK edges (alternate kinds) that store the old value first
    edges: tuple           # the CLK->Q program (the characterizer's order: the port's CLK->Q
    capture: tuple         # depends on what the edges before left in its nodes): each edge's
                           # kind ("fall" | "rise", CLK at the other level first) and the D it takes
    pushout: float         # CLK->Q at most this fraction of the reference's magnitude above it ...
    floor: float           # s: ... or this much if more
    load: float            # F: the output load of the constraint and pulse-width runs
    d_slew: float          # s: D in the CLK->Q and pulse-width runs
    mpw_slew: float        # s: CLK in the pulse-width runs
    rpw_slew: float        # s: the reset's pulse

    @property
    def measured(self):
        """The CLK->Q edges measured: those whose D differs from the previous edge's."""
        return tuple(n for n in range(1, len(self.capture))
                     if self.capture[n] != self.capture[n - 1])

    @classmethod
    def from_spec(cls):
        k = lambda key: bench.spec_entry("seq_contract", key)       # noqa: E731
        c = lambda key: bench.spec_entry("char_seq", key)           # noqa: E731
        try:
            prog = [(str(e), d) for e, d in k("clkq_edges")]
            ct = cls(float(k("long_setup_ns")) * 1e-9, float(k("watch_ns")) * 1e-9,
                     k("history_edges"),
                     tuple({"R": "rise", "F": "fall"}.get(e, e) for e, _ in prog),
                     tuple(d for _, d in prog), float(c("pushout")),
                     float(c("pushout_floor_ns")) * 1e-9, float(c("constraint_load_pf")) * 1e-12,
                     float(c("data_slew_ns")) * 1e-9, float(c("mpw_clock_slew_ns")) * 1e-9,
                     float(c("reset_pulse_slew_ns")) * 1e-9)
        except (TypeError, ValueError) as e:
            raise bench.BenchError(f"tech/spec.yaml seq_contract / char_seq: bad entry ({e})") \
                from None
        bad = []
        if not ct.long_setup > 0 or not ct.watch > 0:
            bad.append("long_setup_ns and watch_ns must be positive")
        if isinstance(ct.history, bool) or not isinstance(ct.history, int) or ct.history < 2:
            bad.append(f"history_edges must be a whole number, 2 or more, not {ct.history!r}")
        if any(e not in ("rise", "fall") for e in ct.edges) or \
                any(a == b for a, b in zip(ct.edges, ct.edges[1:])) or \
                any(d not in (0, 1) or isinstance(d, bool) for d in ct.capture):
            bad.append(f"clkq_edges must be [R|F, 0|1] pairs, the edges of alternate kinds: "
                       f"{list(zip(ct.edges, ct.capture))}")
        elif {(ct.edges[n], ct.capture[n]) for n in ct.measured} != \
                {(e, d) for e in ("rise", "fall") for d in (0, 1)}:
            bad.append("clkq_edges must switch the output both ways on both edges")
        if not 0 < ct.pushout < 1 or ct.floor < 0:
            bad.append("char_seq pushout must be a fraction, pushout_floor_ns 0 or more")
        if not min(ct.load, ct.d_slew, ct.mpw_slew, ct.rpw_slew) > 0:
            bad.append("char_seq constraint_load_pf and the slews must be positive")
        if bad:
            raise bench.BenchError("tech/spec.yaml: " + "; ".join(bad))
        return ct


def _storing(clk, lvl, first, edge, rc, n, phase):
    """n CLK edges a phase apart from T0, of alternate kinds, the last one bringing CLK to
    lvl[first] (the other kind is `edge`): the storing edges of an instance (a held state is
    stored by edges of both kinds: the port's timing depends on where the other phase's pass
    device left its output node).  clk: a Wave; returns it."""
    kinds = [first if (n - 1 - j) % 2 == 0 else edge for j in range(n)]
    for j, e in enumerate(kinds):
        clk.ramp(T0 + j * phase, lvl[e], rc[e])
    return clk


def _start(first, edge, n):
    """The level name CLK starts at before n storing edges that end at `first`."""
    return first if n % 2 == 0 else edge


class Wave:
    """A PWL source: a start level, then linear ramps."""

    def __init__(self, v0):
        self.pts = [(0.0, v0)]

    @property
    def level(self):
        return self.pts[-1][1]

    def ramp(self, t, v, dur):
        if t < self.pts[-1][0] - 1e-15:
            raise bench.BenchError(f"PWL ramp at {t:.4g} s starts before the previous one ends "
                                   f"({self.pts[-1][0]:.4g} s)")
        if v != self.level:
            self.pts += [(t, self.level), (t + dur, v)]

    def pulse(self, t, v, width, r1, r2, f1, f2):
        """A pulse from the present level to v and back, its first ramp (r1) starting at t, its
        two threshold crossings `width` apart; f1, f2: the fraction of each ramp's time (and
        swing) before its crossing.  Narrower than a full-swing pulse allows, it is a triangle
        with the same slopes whose peak falls short of v."""
        v0 = self.level
        t1 = t + f1 * r1                         # first crossing
        t_back = t1 + width - f2 * r2            # second ramp's start for a full-swing pulse
        if t_back >= t + r1:
            self.ramp(t, v, r1)
            self.ramp(t_back, v0, r2)
            return
        # rise for a (peak h = a / r1 of the swing), fall at 1 / r2: the second crossing (at
        # 1 - f2 of the swing) comes (h - 1 + f2) * r2 after the peak
        # (at width 0 or below the peak reaches the threshold at most: a pulse the flop must
        # not take, a range's lower end)
        a = (width + f1 * r1 + (1 - f2) * r2) / (1 + r2 / r1)
        h = a / r1
        if a > 0:
            self.pts += [(t, v0), (t + a, v0 + h * (v - v0)), (t + a + h * r2, v0)]

    def spice(self):
        """The PWL text; a non-zero start level ramps up with the supply over T_PU."""
        pts = self.pts if self.pts[0][1] == 0 else [(0.0, 0.0), (T_PU, self.pts[0][1])] + self.pts[1:]
        return "PWL(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in pts) + ")"


def cross_time(lib, edge, ramp):
    """Time from a linear ramp's start to its input-threshold crossing."""
    pct = lib.thresholds[f"input_threshold_pct_{edge}"] / 100
    return ramp * (pct if edge == "rise" else 1 - pct)


@dataclass
class Inst:
    """One cell instance: its CLK and D waves (and reset wave: None holds it released), its load
    and its .meas lines."""
    clk: Wave
    d: Wave
    load: float
    meas: list = field(default_factory=list)
    rst: Wave = None
    k: int = None           # the number its nodes and .meas carry (None: its place in the deck)


def _meas_edge(k, tag, lib, vdd, clk_edge, out_rise, t_start, t_chk, crossings=False,
               trig=None):
    """.meas lines for one CLK edge (or the edge of `trig`, the reset's node) of instance k
    starting at t_start: output level before it (_b) and at t_chk (_a), CLK->Q delay (_d), output
    transition (_s); with `crossings`, the first and last output threshold crossings after
    t_start (_c1, _cl)."""
    th = {n: v / 100 * vdd for n, v in lib.thresholds.items()}
    q, c = f"v(q{k})", f"v({trig or f'c{k}'})"
    od = "rise" if out_rise else "fall"
    L = [f".meas tran {tag}b_{k} FIND {q} AT={t_start - EPS:.12g}",
         f".meas tran {tag}a_{k} FIND {q} AT={t_chk:.12g}",
         f".meas tran {tag}d_{k} TRIG {c} VAL={th[f'input_threshold_pct_{clk_edge}']:.6g} "
         f"{clk_edge.upper()}=1 TD={t_start:.12g} TARG {q} "
         f"VAL={th[f'output_threshold_pct_{od}']:.6g} {od.upper()}=1 TD={t_start:.12g}"]
    lo, hi = th[f"slew_lower_threshold_pct_{od}"], th[f"slew_upper_threshold_pct_{od}"]
    a, b = (lo, hi) if out_rise else (hi, lo)
    L.append(f".meas tran {tag}s_{k} TRIG {q} VAL={a:.6g} {od.upper()}=1 TD={t_start:.12g} "
             f"TARG {q} VAL={b:.6g} {od.upper()}=1 TD={t_start:.12g}")
    if crossings:
        half = th[f"output_threshold_pct_{od}"]
        L += [f".meas tran {tag}c1_{k} WHEN {q}={half:.6g} CROSS=1 TD={t_start:.12g}",
              f".meas tran {tag}cl_{k} WHEN {q}={half:.6g} CROSS=LAST TD={t_start:.12g}"]
    return L


def deck(cell, netlist, ports, sc, corner, insts, t_end, model_lib, tmax, wave=None):
    """The deck text; `wave` names a file for every instance's CLK, D and output (wrdata, one
    time column) for a check by hand."""
    vdd = float(corner["vdd"])
    L = [f"* indep seq: {cell} at {corner['models']} {vdd} V {corner['temp']} C",
         f".lib {model_lib} {corner['models']}",
         f".include {Path(netlist).resolve()}",
         f".temp {corner['temp']}",
         # no operating point (uic): with many bistable instances ngspice's gmin and source
         # stepping fail on some decks (slow corner); the supply and the sources ramp up from
         # 0 V instead, and the first CLK edge (at T0) sets every instance's state
         f"Vsupply vdd 0 PWL(0 0 {T_PU:.6g} {vdd})"]
    bench.check_seq_ports(cell, netlist, ports, sc)
    M = []
    for n, ins in enumerate(insts):
        k = n if ins.k is None else ins.k
        nodes = {"VDD": "vdd", "VSS": "0", sc.clock: f"c{k}", sc.data: f"d{k}", sc.out: f"q{k}"}
        L += [f"Vc{k} c{k} 0 {ins.clk.spice()}",
              f"Vd{k} d{k} 0 {ins.d.spice()}"]
        if sc.reset:
            nodes[sc.reset] = f"r{k}"
            rw = ins.rst or Wave(vdd * (1 - sc.reset_active))      # released
            L.append(f"Vr{k} r{k} 0 {rw.spice()}")
        elif ins.rst is not None:
            raise bench.BenchError(f"{cell}: an instance drives a reset the Liberty does not name")
        L += [f"X{k} " + " ".join(nodes[p] for p in ports) + f" {cell}",
              f"Cl{k} q{k} 0 {ins.load:.6g}"]
        M += ins.meas
    L.append(f".tran {tmax / 2:.3g} {t_end:.12g} 0 {tmax:.3g} uic")
    if wave:
        vecs = " ".join(f"v(c{k}) v(d{k}) v(q{k})" + (f" v(r{k})" if sc.reset else "")
                        for k in (n if ins.k is None else ins.k
                                  for n, ins in enumerate(insts)))
        M += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata {wave} {vecs}", ".endc"]
    return "\n".join(L + M + [".end", ""])


_MEMO = {}
_LOCKS = {}
_GUARD = threading.Lock()


def run(make_deck, netlist, run_dir, name, tries):
    """ngspice on make_deck(tmax), the next step size of `tries` on 'timestep too small' (the
    retry's files carry the try's number); each deck text (with the netlist and the kit's
    .spiceinit) runs once per process, a stopped one too."""
    last = None
    for n, tmax in enumerate(tries):
        text = make_deck(tmax)
        key = hashlib.sha256(text.encode() + Path(netlist).read_bytes()
                             + bench.spiceinit().read_bytes()).hexdigest()
        with _GUARD:
            lock = _LOCKS.setdefault(key, threading.Lock())
        with lock:
            if key not in _MEMO:
                tag = name if n == 0 else f"{name}_try{n}"
                try:
                    _MEMO[key], _ = bench.run_ngspice(text, run_dir, tag)
                except bench.BenchError as e:
                    log = Path(run_dir) / f"{tag}.log"
                    if "timestep too small" not in (log.read_text().lower() if log.exists()
                                                    else ""):
                        raise
                    _MEMO[key] = e
            if not isinstance(_MEMO[key], bench.BenchError):
                return _MEMO[key]
            last = _MEMO[key]
    raise bench.BenchError(f"{last} (with every step size of {tries})")


# ---- CLK->Q ------------------------------------------------------------------------------------

def _clear_inst(k, lv, sc, lib, vdd, load, rc, rr, win, phase, ct):
    """A clear instance: CLK ends at level lv after the storing edges (ct.history, a phase
    apart) that store D = the opposite of the reset state, then the reset asserts (its ramp
    `rr`) a phase later; its output's delay and transition from the reset's threshold crossing
    ('x<lv>' measures).  Returns the instance, its wanted levels (before, after) and the time
    of its last measure."""
    lvl = {"rise": vdd, "fall": 0.0}
    first, edge = ("fall", "rise") if lv == 0 else ("rise", "fall")    # first: to level lv
    clk = _storing(Wave(lvl[_start(first, edge, ct.history)]), lvl, first, edge, rc,
                   ct.history, phase)
    dv = 1 - sc.reset_state
    ins = Inst(clk, Wave(vdd * dv), load, rst=Wave(vdd * (1 - sc.reset_active)))
    on = "rise" if sc.reset_active else "fall"
    ts = T0 + ct.history * phase
    ins.rst.ramp(ts, vdd * sc.reset_active, rr[on])
    up = outval(sc, sc.reset_state) == 1
    ins.meas = _meas_edge(k, f"x{lv}", lib, vdd, on, up, ts, ts + rr[on] + win, trig=f"r{k}")
    return ins, (outval(sc, dv), outval(sc, sc.reset_state)), ts + rr[on] + win


def clkq_insts(sc, lib, corner, s, c, ct, clear):
    """The instances of CLK->Q point (s, c): [(Inst, time of its last measure)] (the CLK->Q
    instance, number 0, on the contract's program ct.edges / ct.capture with D at ct.d_slew;
    with `clear`, the two clear instances, 1 and 2), the clear instances' wanted levels
    {CLK level: (before, after)}, and the end of the program's timeline."""
    vdd = float(corner["vdd"])
    EDGES, CAPTURE, MEASURED = ct.edges, ct.capture, ct.measured
    rc = {e: bench.ramp_time(s, lib, e) for e in ("rise", "fall")}
    rd = {e: bench.ramp_time(ct.d_slew, lib, e) for e in ("rise", "fall")}
    ramp = max(list(rc.values()) + list(rd.values()))
    win = bench.WINDOW_MIN + ramp + bench.WINDOW_PER_F * c
    phase = win + ramp + ct.long_setup
    clk, d = Wave(vdd if EDGES[0] == "fall" else 0.0), Wave(vdd * CAPTURE[0])
    ins = Inst(clk, d, c, k=0)
    last = 0.0
    for n, e in enumerate(EDGES):
        t = T0 + n * phase
        clk.ramp(t, vdd if e == "rise" else 0.0, rc[e])
        if n + 1 < len(EDGES) and CAPTURE[n + 1] != CAPTURE[n]:
            d.ramp(t + win, vdd * CAPTURE[n + 1], rd["rise" if CAPTURE[n + 1] else "fall"])
        if n in MEASURED:
            up = outval(sc, CAPTURE[n]) == 1
            ins.meas += _meas_edge(0, f"e{n}", lib, vdd, e, up, t, t + win - EPS)
            last = t + win - EPS
    insts, wants = [(ins, last)], {}
    if clear:
        rr = {e: bench.ramp_time(s, lib, e) for e in ("rise", "fall")}
        for lv in (0, 1):
            x, wants[lv], t_x = _clear_inst(len(insts), lv, sc, lib, vdd, c, rc, rr, win, phase,
                                            ct)
            x.k = len(insts)
            insts.append((x, t_x))
    return insts, wants, T0 + len(EDGES) * phase


def clk_q(cell, netlist, ports, sc, lib, corner, points, ct, model_lib, run_dir, clear=()):
    """{(slew, load): {(clk edge, out dir): {"delay": s, "trans": s, "levels": (b, a),
    "want": (level before, level after)}}} (the contract's program ct.edges / ct.capture, D at
    ct.d_slew); for the points in `clear` (a cell with a reset) two clear instances more (the
    clock steady low and high, the reset's ramp at the point's slew), whose figures are under
    ("clear", 0 | 1).  Each instance in a deck of its own that ends T_TAIL after the instance's
    last measure (in one deck every instance takes every time step any of them needs, and runs
    to the end of the longest: the CLK->Q instance's edges)."""
    out = {}
    for s, c in points:
        if (s, c) in clear and ct.history >= len(ct.edges):
            raise bench.BenchError(f"{cell}: a clear instance's {ct.history} storing edges "
                                   f"and its reset do not fit the CLK->Q program's "
                                   f"{len(ct.edges)} phases")
        insts, wants, _ = clkq_insts(sc, lib, corner, s, c, ct, (s, c) in clear)
        meas = {}
        for ins, last in insts:
            meas.update(run(lambda tm, ins=ins, last=last: deck(
                cell, netlist, ports, sc, corner, [ins], last + T_TAIL, model_lib, tm),
                netlist, run_dir, f"clkq_{cell}_{s * 1e12:.0f}ps_{c * 1e15:.1f}fF"
                + (f"_{ins.k}" if ins.k else ""), TMAX_CLKQ))
        out[(s, c)] = clkq_figures(meas, sc, lib, wants, ct)
    return out


def clkq_figures(meas, sc, lib, wants, ct):
    """A CLK->Q point's figures from its instances' measures (the contract's program ct: its
    measured edges): {(clk edge, out dir) | ("clear", CLK level): {"delay", "trans", "levels",
    "want"}}."""
    r = {}
    for n in ct.measured:
        up = outval(sc, ct.capture[n]) == 1
        get = lambda x: meas.get(f"e{n}{x}_0")     # noqa: E731
        r[(ct.edges[n], "rise" if up else "fall")] = {
            "delay": get("d"), "trans": None if get("s") is None else get("s") / lib.slew_derate,
            "levels": (get("b"), get("a")), "want": (1 - int(up), int(up))}
    for n, lv in enumerate(sorted(wants), start=1):
        get = lambda x: meas.get(f"x{lv}{x}_{n}")     # noqa: E731
        r[("clear", lv)] = {"delay": get("d"), "levels": (get("b"), get("a")),
                            "trans": None if get("s") is None else get("s") / lib.slew_derate,
                            "want": wants[lv]}
    return r


# ---- constraints and pulse widths: bisection -------------------------------------------------

@dataclass
class Search:
    key: tuple                 # ("setup"|"hold", clk edge, d dir) or ("mpw", "high"|"low", d)
    lo: float
    hi: float
    d_slew: float
    clk_slew: float
    history: list = field(default_factory=list)     # (x, passed, why)
    error: str = None
    bound: bool = False        # a pulse-width search whose low end passes: the figure is <= lo

    @property
    def edge(self):
        if self.key[0] in ("mpw", "rmpw"):
            return "rise" if self.key[1] == "high" else "fall"
        return self.key[1]

    @property
    def new(self):
        """The D value the measured edge must take (None for a reset search: the instance
        takes D opposite the reset state)."""
        kind, _, x = self.key
        if kind == "mpw":
            return x
        if kind in RESET_KINDS:
            return None
        return int((kind == "setup") == (x == "rise"))


# the reset's searches: ("recovery" | "removal", clock edge, "rise" | "fall": the release's
# direction), ("rmpw", "low" | "high": the reset's active level, clock level 0 | 1)
RESET_KINDS = ("recovery", "removal", "rmpw")
T_ASSERT = 1e-9          # the reset asserts this long after the last storing edge's ramp
# a removal instance's output is watched at least ct.watch after the release (the contract:
# 5 ns after the last event, tech/spec.yaml seq_contract.watch_ns)


def _reset_inst(k, s, x, sc, lib, vdd, load, win, phase, tag, mode, ct):
    """An instance of a reset search at value x (mode 'test', or 'ref': the long-recovery
    reference, released ct.long_setup before the edge).  The storing CLK edges (ct.history, a
    phase apart) store D = the opposite of the reset state, then:
      recovery / removal: the reset asserts T_ASSERT after the last storing edge's ramp and is
        released x before (recovery) / after (removal) the measured edge's threshold crossing;
      rmpw: CLK stays at the level the last storing edge leaves (key[2]); the reset pulses from
        released to asserted and back, x wide (threshold to threshold).
    Returns (Inst, t_chk)."""
    kind = s.key[0]
    rc = {e: bench.ramp_time(s.clk_slew, lib, e) for e in ("rise", "fall")}
    rr = {e: bench.ramp_time(s.d_slew, lib, e) for e in ("rise", "fall")}
    lvl = {"rise": vdd, "fall": 0.0}
    on_d, off_d = ("rise", "fall") if sc.reset_active else ("fall", "rise")
    on, off = vdd * sc.reset_active, vdd * (1 - sc.reset_active)
    dv = 1 - sc.reset_state
    if kind == "rmpw":
        lv = s.key[2]
        edge = "rise" if lv else "fall"
    else:
        edge = s.edge
    first = "fall" if edge == "rise" else "rise"
    n = ct.history
    clk = _storing(Wave(lvl[_start(first, edge, n)]), lvl, first, edge, rc, n, phase)
    ts = T0 + n * phase
    ins = Inst(clk, Wave(vdd * dv), load, rst=Wave(off))
    if kind == "rmpw":
        # CLK ends at the pulse's level: the last storing edge brings it there
        ins.clk = clk = _storing(Wave(lvl[_start(edge, first, n)]), lvl, edge, first, rc, n,
                                 phase)
        ins.rst.pulse(ts, on, x, rr[on_d], rr[off_d], cross_time(lib, on_d, 1.0),
                      cross_time(lib, off_d, 1.0))
        t_chk = ts + x + rr[off_d] + win
        up = outval(sc, sc.reset_state) == 1
        ins.meas = _meas_edge(k, tag, lib, vdd, on_d, up, ts, t_chk, crossings=True,
                              trig=f"r{k}")
        return ins, t_chk
    clk.ramp(ts, lvl[edge], rc[edge])
    tc = ts + cross_time(lib, edge, rc[edge])
    ins.rst.ramp(T0 + (n - 1) * phase + rc[first] + T_ASSERT, on, rr[on_d])
    if mode == "ref":
        t50 = tc - ct.long_setup
    else:
        t50 = tc - x if kind == "recovery" else tc + x
    ins.rst.ramp(t50 - cross_time(lib, off_d, rr[off_d]), off, rr[off_d])
    t_chk = ts + win if kind == "recovery" else max(ts + win, t50 + ct.watch)
    up = outval(sc, dv) == 1
    ins.meas = _meas_edge(k, tag, lib, vdd, edge, up, ts, t_chk,
                          crossings=(kind == "removal"))
    return ins, t_chk


def _constraint_inst(k, s, x, sc, lib, vdd, load, win, phase, tag, mode, ct):
    """An instance for search s at value x; mode 'test' or 'ref' (D changed ct.long_setup
    before the edge and held).  Returns (Inst, t_chk: when its output is checked after the
    edge)."""
    if s.key[0] in RESET_KINDS:
        return _reset_inst(k, s, x, sc, lib, vdd, load, win, phase, tag, mode, ct)
    edge = s.edge
    first = "fall" if edge == "rise" else "rise"
    rc = {e: bench.ramp_time(s.clk_slew, lib, e) for e in ("rise", "fall")}
    rd = {e: bench.ramp_time(s.d_slew, lib, e) for e in ("rise", "fall")}
    lvl = {"rise": vdd, "fall": 0.0}
    new, old = s.new, 1 - s.new
    # the storing edges (ct.history of alternate kinds, a phase apart from T0, the last one
    # leaving CLK at the level before the measured edge) store D's old value in both paths, as
    # a held state is stored (the port's timing depends on where the other phase's pass device
    # left its output node); then the measured edge (or the pulse)
    clk = _storing(Wave(lvl[_start(first, edge, ct.history)]), lvl, first, edge, rc, ct.history,
                   phase)
    d = Wave(vdd * old)
    ts = T0 + ct.history * phase
    if s.key[0] != "mpw":
        clk.ramp(ts, lvl[edge], rc[edge])
    tc = ts + cross_time(lib, edge, rc[edge])
    dn, do = ("rise", "fall") if new else ("fall", "rise")
    kind = s.key[0]
    if kind == "setup" and mode == "test":
        t50 = tc - x
    else:
        t50 = tc - ct.long_setup
    d.ramp(t50 - cross_time(lib, dn, rd[dn]), vdd * new, rd[dn])
    t_chk = ts + win
    if kind == "hold" and mode == "test":
        tb = tc + x
        d.ramp(tb - cross_time(lib, do, rd[do]), vdd * old, rd[do])
    if kind == "mpw":
        clk.pulse(ts, lvl[edge], x, rc[edge], rc[first], cross_time(lib, edge, 1.0),
                  cross_time(lib, first, 1.0))
        t_chk = ts + x + rc[first] + win
    up = outval(sc, new) == 1
    ins = Inst(clk, d, load)
    ins.meas = _meas_edge(k, tag, lib, vdd, edge, up, ts, t_chk, crossings=(kind == "mpw"))
    return ins, t_chk


def _ref_key(s):
    """The reference a search's CLK->Q is held to: (edge, D value) for setup and hold, (recovery,
    edge) for recovery."""
    return ("recovery", s.edge) if s.key[0] == "recovery" else (s.edge, s.new)


@dataclass
class SearchResult:
    value: float               # the least passing x (s)
    resolution: float          # the last bracket's width (s)
    search: Search


def inst_end(s, t_chk, t_end):
    """Where the deck of a bisection instance of search s ends: T_TAIL after its check time
    t_chk for setup, hold and recovery (and their references), whose judge reads only the
    output before the edge, at t_chk, and its first threshold crossing after the edge (before
    t_chk when the levels pass); at the searches' common end t_end for a pulse width and a
    removal, whose judge counts the output's crossings over the whole run."""
    if s.key[0] in ("setup", "hold", "recovery"):
        return min(t_end, t_chk + T_TAIL)
    return t_end


def pushout_allowed(ref_delay, fraction, floor):
    """How far (s) a probe's CLK->Q may exceed its reference's: the larger of fraction x
    |reference| and `floor` (the contract's push-out: tech/spec.yaml char_seq pushout,
    pushout_floor_ns)."""
    return max(fraction * abs(ref_delay), floor)


def bisect_timeline(searches, lib, ct):
    """The bisection instances' window (after the measured edge), phase (between the storing
    edges and the measured one) and common end (the searches' widest value, a removal's watch),
    the output carrying ct.load."""
    load = ct.load
    ramp = max(max(bench.ramp_time(s.clk_slew, lib, e), bench.ramp_time(s.d_slew, lib, e))
               for s in searches for e in ("rise", "fall"))
    win = bench.WINDOW_MIN + ramp + bench.WINDOW_PER_F * load
    hi_x = max(max(s.hi for s in searches), 0.0)
    phase = win + ramp + ct.long_setup
    if hi_x + ramp > ct.long_setup:
        raise bench.BenchError(f"search range end {hi_x * 1e9:g} ns plus a ramp reaches the long "
                               f"setup ({ct.long_setup * 1e9:g} ns)")
    t_end = T0 + ct.history * phase + hi_x + ramp + win
    if any(s.key[0] == "removal" for s in searches):
        # a removal instance is watched ct.watch after its release, at the range's end as well
        t_end = max(t_end, T0 + ct.history * phase + ramp + hi_x + ct.watch + EPS)
    return win, phase, t_end


def bisect(cell, netlist, ports, sc, lib, corner, searches, steps, model_lib, run_dir, ct):
    """Run every search: both ends, then `steps` halvings; {key: SearchResult}; a search whose
    ends do not bracket the figure has .error set (its result value is None).  A constraint
    probe's CLK->Q may exceed the reference's by max(ct.pushout x |reference|, ct.floor); the
    output carries ct.load."""
    vdd = float(corner["vdd"])
    load = ct.load
    win, phase, t_end = bisect_timeline(searches, lib, ct)
    refs = sorted({(s.edge, s.new) for s in searches if s.key[0] in ("setup", "hold")})
    rrefs = sorted({s.edge for s in searches if s.key[0] == "recovery"})

    def judge(meas, k, tag, s, ref_delay):
        b, a, dl = (meas.get(f"{tag}{x}_{k}") for x in ("b", "a", "d"))
        if b is None or a is None:
            raise bench.BenchError(f"ngspice did not measure the levels of {s.key}")
        kind = s.key[0]
        if kind in RESET_KINDS:
            rs = sc.reset_state
            old_o = outval(sc, 1 - rs) if kind == "rmpw" else outval(sc, rs)
            new_o = outval(sc, 1 - rs) if kind == "recovery" else outval(sc, rs)
        else:
            old_o, new_o = outval(sc, 1 - s.new), outval(sc, s.new)
        lb, la = bench.level(b, vdd), bench.level(a, vdd)
        if lb != str(old_o):
            return False, f"output {lb} before the edge (the old value {old_o} expected)"
        if la != str(new_o):
            return False, f"output {la} after the edge"
        if kind in ("mpw", "rmpw"):
            c1, cl = meas.get(f"{tag}c1_{k}"), meas.get(f"{tag}cl_{k}")
            if c1 is None or cl is None or abs(cl - c1) > EPS:
                return False, "the output crossed its threshold more than once"
            return True, "captured" if kind == "mpw" else "cleared"
        if kind == "removal":
            if meas.get(f"{tag}c1_{k}") is not None:
                return False, "the output crossed its threshold (the edge was not ignored)"
            return True, "ignored"
        if dl is None:
            return False, "no CLK->Q"
        if dl > ref_delay + pushout_allowed(ref_delay, ct.pushout, ct.floor):
            return False, (f"CLK->Q {dl * 1e12:.1f} ps > reference {ref_delay * 1e12:.1f} ps + "
                           f"max({ct.pushout:g} x its magnitude, {ct.floor * 1e12:g} ps)")
        return True, f"CLK->Q {dl * 1e12:.1f} ps"

    def step(probes, name, ref=None):
        """probes: [(search, x)]; returns [(passed, why)] and the reference delays (simulated
        in this deck unless given)."""
        insts = []
        for k, (s, x) in enumerate(probes):
            ins, t_chk = _constraint_inst(k, s, x, sc, lib, vdd, load, win, phase, "p", "test",
                                          ct)
            insts.append((ins, inst_end(s, t_chk, t_end)))
        base = len(insts)
        ds, cs = next(q.d_slew for q in searches), next(q.clk_slew for q in searches)
        rsearch = ([Search(("setup", edge, "rise" if new else "fall"), 0, 0, ds, cs)
                    for edge, new in refs]
                   + [Search(("recovery", edge, "rise"), 0, 0, ds, cs) for edge in rrefs])
        for n, s in enumerate(rsearch if ref is None else []):
            ins, t_chk = _constraint_inst(base + n, s, 0.0, sc, lib, vdd, load, win, phase, "p",
                                          "ref", ct)
            insts.append((ins, inst_end(s, t_chk, t_end)))
        # one instance a deck: in one deck every instance takes every time step any of them
        # needs (a step of 30 searches: 62 s in one deck, about 1.4 s an instance alone)
        meas = {}
        for k, (ins, end) in enumerate(insts):
            ins.k = k
            meas.update(run(lambda tm, ins=ins, end=end: deck(cell, netlist, ports, sc, corner,
                                                              [ins], end, model_lib, tm),
                            netlist, run_dir, f"{name}_{k}", TMAX_BISECT))
        if ref is None:
            ref = {}
            for n, s in enumerate(rsearch):
                k = base + n
                ok, why = judge(meas, k, "p", s, float("inf"))
                what = ("the long-setup reference" if s.key[0] == "setup" else
                        "the long-recovery reference")
                if not ok or meas.get(f"pd_{k}") is None:
                    raise bench.BenchError(f"{cell}: {what} ({s.edge} edge, {s.key}) fails: "
                                           f"{why}")
                ref[_ref_key(s)] = meas[f"pd_{k}"]
        out = [judge(meas, k, "p", s, ref.get(_ref_key(s), 0.0))
               for k, (s, x) in enumerate(probes)]
        return out, ref

    if len({(s.d_slew, s.clk_slew) for s in searches}) != 1:
        raise bench.BenchError("one deck per (D slew, CLK slew) point")
    ends = [(s, s.lo) for s in searches] + [(s, s.hi) for s in searches]
    got, ref = step(ends, f"bisect_{cell}_ends")
    live = []
    for s, (ok_lo, why_lo), (ok_hi, why_hi) in zip(searches, got[:len(searches)],
                                                  got[len(searches):]):
        s.history += [(s.lo, ok_lo, why_lo), (s.hi, ok_hi, why_hi)]
        if ok_lo and ok_hi and s.key[0] == "mpw":
            s.bound = True        # the range's narrowest pulse captures: the figure is <= lo
        elif ok_lo or not ok_hi:
            s.error = (f"range [{s.lo * 1e12:.0f}, {s.hi * 1e12:.0f}] ps does not bracket the "
                       f"figure: low end {'passes' if ok_lo else 'fails'} ({why_lo}), high end "
                       f"{'passes' if ok_hi else 'fails'} ({why_hi})")
        else:
            live.append(s)
    lo = {s.key: s.lo for s in live}
    hi = {s.key: s.hi for s in live}
    for n in range(steps):
        if not live:
            break
        probes = [(s, (lo[s.key] + hi[s.key]) / 2) for s in live]
        got, _ = step(probes, f"bisect_{cell}_{n}", ref)
        for (s, x), (ok, why) in zip(probes, got):
            s.history.append((x, ok, why))
            if ok:
                hi[s.key] = x
            else:
                lo[s.key] = x
    out = {}
    for s in searches:
        if s.error:
            out[s.key] = SearchResult(None, None, s)
        elif s.bound:
            out[s.key] = SearchResult(s.lo, 0.0, s)
        else:
            out[s.key] = SearchResult(hi[s.key], hi[s.key] - lo[s.key], s)
    return out, ref


# ---- the check ---------------------------------------------------------------------------------

@dataclass
class Check:
    kind: str          # clk_q | clear | constraint | pulse_width | leakage | clock_power
    entry: str
    table_value: float
    sim_value: float
    allowed: float
    ok: bool
    floor: float = 0.0     # the absolute part of the tolerance: allowed = max(rel |table|, floor)


@dataclass
class Result:
    lib: Path
    cell: str
    corner: str
    checks: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures and bool(self.checks)

    def missed(self, kind=None):
        return [c for c in self.checks if not c.ok and (kind is None or c.kind == kind)]

    def summary(self):
        head = (f"{self.lib}: {self.cell} seq timing and leakage @ {self.corner}: "
                + ("PASS" if self.ok else f"FAIL ({len(self.failures)})"))
        rows = []
        for c in self.checks:
            pct = 100 * (c.sim_value / c.table_value - 1) if c.table_value else float("nan")
            u = {"leakage": "pW", "clock_power": "pJ"}.get(c.kind, "ps")    # figures x 1e12
            rows.append(f"  {c.entry:44s} table {c.table_value * 1e12:9.5g} {u}  sim "
                        f"{c.sim_value * 1e12:9.5g} {u}  {pct:+7.2f} %  allowed "
                        f"{c.allowed * 1e12:6.3g} {u}  {'ok' if c.ok else 'MISS'}")
        return "\n".join([head] + rows + ["  note: " + x for x in self.notes]
                         + ["  " + x for x in self.failures])


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGE_TYPES = {"rising_edge": "rise", "falling_edge": "fall"}
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")


def _norm(i, n, what):
    j = i + n if i < 0 else i
    if not 0 <= j < n:
        raise bench.BenchError(f"{what} index {i} is outside a table of {n}")
    return j


def plan(lib, cell, points, cpoints):
    """What a Liberty asks the bench to simulate: (SeqCell, clk_q entries [(timing_type, table,
    (i, j), slew, load, value)], constraint entries [(timing_type, table, (i, j), d slew, clk
    slew, value)], pulse widths {high|low: s}, failures)."""
    sc = libread.seq_cell(lib, cell)
    fails = list(sc.failures)
    cq, cons = [], []
    for tt in EDGE_TYPES:
        try:
            g = libread.timing_group(lib, cell, sc.out, sc.clock, tt)
        except libread.LibertyError as e:
            fails.append(str(e))
            continue
        for name in TABLES:
            t = libread.table(lib, g, name)
            for i, j in points:
                ii, jj = _norm(i, len(t.slews), "slew"), _norm(j, len(t.loads), "load")
                cq.append((tt, name, (ii, jj), float(t.slews[ii]), float(t.loads[jj]),
                           float(t.values[ii, jj])))
    for tt in CONSTRAINT_TYPES:
        try:
            g = libread.timing_group(lib, cell, sc.data, sc.clock, tt)
        except libread.LibertyError as e:
            fails.append(str(e))
            continue
        for name in ("rise_constraint", "fall_constraint"):
            t = libread.constraint_table(lib, g, name)
            for i, j in cpoints:
                ii = _norm(i, len(t.d_slews), "constrained pin slew")
                jj = _norm(j, len(t.clk_slews), "related pin slew")
                cons.append((tt, name, (ii, jj), float(t.d_slews[ii]), float(t.clk_slews[jj]),
                             float(t.values[ii, jj])))
    mpw = libread.min_pulse_width(lib, cell, sc.clock)
    for k in ("high", "low"):
        if k not in mpw:
            fails.append(f"pin {sc.clock} has no min_pulse_width_{k}")
    if sc.reset:
        # the reset contract: the output's clear (preset) arc at the points, recovery and removal
        # at the constraint points (the release's table), the reset's pulse width
        tt = "clear" if (sc.reset_state ^ int(sc.invert)) == 0 else "preset"
        od = "fall" if tt == "clear" else "rise"
        try:
            g = libread.timing_group(lib, cell, sc.out, sc.reset, tt)
            for name in (f"cell_{od}", f"{od}_transition"):
                t = libread.table(lib, g, name)
                for i, j in points:
                    ii, jj = _norm(i, len(t.slews), "slew"), _norm(j, len(t.loads), "load")
                    cq.append((tt, name, (ii, jj), float(t.slews[ii]), float(t.loads[jj]),
                               float(t.values[ii, jj])))
        except libread.LibertyError as e:
            fails.append(str(e))
        rel = "rise_constraint" if sc.reset_active == 0 else "fall_constraint"
        for tt in libread.RESET_TYPES:
            try:
                g = libread.timing_group(lib, cell, sc.reset, sc.clock, tt)
                t = libread.constraint_table(lib, g, rel)
            except libread.LibertyError as e:
                fails.append(str(e))
                continue
            for i, j in cpoints:
                ii = _norm(i, len(t.d_slews), "constrained pin slew")
                jj = _norm(j, len(t.clk_slews), "related pin slew")
                cons.append((tt, rel, (ii, jj), float(t.d_slews[ii]), float(t.clk_slews[jj]),
                             float(t.values[ii, jj])))
        lvl = "low" if sc.reset_active == 0 else "high"
        rm = libread.min_pulse_width(lib, cell, sc.reset).get(lvl)
        mpw[f"{sc.reset} {lvl}"] = rm
    return sc, cq, cons, mpw, fails


@dataclass
class Measured:
    """What the bench simulated for the entries a Liberty asks: CLK->Q entries (timing_type,
    table, (i, j), slew, load, table value, simulated value or None, problem), constraint entries
    (timing_type, table, (i, j), D slew, CLK slew, table value, SearchResult), pulse widths
    {high|low: (table value or None, [SearchResult of each D value])}, and failures."""
    cell: object
    clk_q: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    pulse: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def measure(lib, cell, corner, cfg, netlist, run_dir, points, cpoints):
    ports = bench.subckt_ports(Path(netlist).read_text(), cell)
    scfg = cfg["seq"]
    ct = Contract.from_spec()
    sc, cq, cons, mpw, fails = plan(lib, cell, points, cpoints)
    out = Measured(cell=sc, failures=list(fails))
    ml = cfg.get("model_lib", "cornerMOShv.lib")
    vdd = float(corner["vdd"])
    # CLK->Q, and the reset's clear arc in the same decks
    pts = sorted({(s, c) for _, _, _, s, c, _ in cq})
    clr = {(s, c) for tt, _, _, s, c, _ in cq if tt not in EDGE_TYPES}
    sim = clk_q(cell, netlist, ports, sc, lib, corner, pts, ct, ml, run_dir,
                clear=clr) if pts else {}
    for tt, name, idx, s, c, tv in cq:
        if tt in EDGE_TYPES:
            e = EDGE_TYPES[tt]
            ms = [(f"the {e} edge", sim[(s, c)][(e, "rise" if name in ("cell_rise",
                                                                     "rise_transition")
                                                 else "fall")])]
            why = "the edge does not capture D"
        else:
            # the table holds the larger of the clock-low and clock-high values
            ms = [(f"the {sc.reset} edge with CLK {'high' if lv else 'low'}",
                   sim[(s, c)][("clear", lv)]) for lv in (0, 1)]
            why = f"{sc.reset} does not set the output"
        sv, problem = None, None
        for what, m in ms:
            b, a = (bench.level(x, vdd) if x is not None else "?" for x in m["levels"])
            if (b, a) != tuple(str(x) for x in m["want"]):
                problem = (f"output levels {b} before and {a} after {what}, "
                           f"{''.join(map(str, m['want']))} expected ({why})")
                break
            v = m["delay"] if name.startswith("cell") else m["trans"]
            if v is None:
                problem = "ngspice could not measure it"
                break
            sv = v if sv is None else max(sv, v)
        out.clk_q.append((tt, name, idx, s, c, tv, None if problem else sv, problem))
    # constraints and pulse widths: one set of bisection decks per (D slew, CLK slew) point
    # (the bench's own search: its ranges and steps; the conditions are the contract's, ct)
    steps = int(scfg["steps"])
    crange = [float(x) * 1e-9 for x in scfg["constraint_range_ns"]]
    mrange = [float(x) * 1e-9 for x in scfg["pulse_range_ns"]]
    mslew = ct.mpw_slew
    groups = {}
    for tt, name, idx, ds, cs, tv in cons:
        kind, edge = tt.split("_")
        groups.setdefault((ds, cs), []).append(
            (Search((kind, "rise" if edge == "rising" else "fall", name.split("_")[0]),
                    crange[0], crange[1], ds, cs), (tt, name, idx, tv)))
    for k in ("high", "low"):
        for dv in (0, 1):
            groups.setdefault((ct.d_slew, mslew), []).append(
                (Search(("mpw", k, dv), mrange[0], mrange[1], ct.d_slew, mslew),
                 ("mpw", k, None, mpw.get(k))))
    if sc.reset:
        # the reset's pulse (its ramps at the contract's reset pulse slew, the storing CLK
        # edges at the pulse runs' slew), with CLK steady low and high
        k = "low" if sc.reset_active == 0 else "high"
        for lv in (0, 1):
            groups.setdefault((ct.rpw_slew, mslew), []).append(
                (Search(("rmpw", k, lv), mrange[0], mrange[1], ct.rpw_slew, mslew),
                 ("mpw", f"{sc.reset} {k}", None, mpw.get(f"{sc.reset} {k}"))))
    for n, ((ds, cs), items) in enumerate(sorted(groups.items())):
        found, _ = bisect(cell, netlist, ports, sc, lib, corner, [s for s, _ in items], steps,
                          ml, Path(run_dir) / f"bisect{n}", ct)
        for s, (tt, name, idx, tv) in items:
            r = found[s.key]
            if tt == "mpw":
                out.pulse.setdefault(name, (tv, []))[1].append(r)
            else:
                out.constraints.append((tt, name, idx, s.d_slew, s.clk_slew, tv, r))
    return out


def check(lib_path, cell, corner, cfg, netlist=None, run_dir=None, points=None, cpoints=None):
    """CLK->Q of both edge groups at the points, the four constraints at the constraint points
    and both pulse widths of one seq cell of one Liberty, against the bench's simulation.
    cfg: gate.yaml (points, tolerance, seq, seq_tolerance)."""
    lib = libread.read(lib_path)
    netlist = Path(netlist or bench.REPO / "build" / "pex" / f"{cell}.spice")
    if not netlist.exists():
        raise bench.BenchError(f"extracted netlist {netlist} does not exist (run `make pex`)")
    points = [tuple(p) for p in (points or cfg["points"])]
    cpoints = [tuple(p) for p in (cpoints or cfg["seq"]["constraint_points"])]
    res = Result(lib=Path(lib_path), cell=cell, corner=corner["name"])
    res.failures += bench.corner_mismatch(lib, corner)
    run_dir = Path(run_dir or bench.REPO / "build" / "run" / "resim" / f"seq_{cell}_{corner['name']}")
    m = measure(lib, cell, corner, cfg, netlist, run_dir, points, cpoints)
    res.failures += m.failures
    tol, stol = cfg["tolerance"], cfg["seq_tolerance"]
    resol = float(stol["resolution_s"])

    def add(kind, entry, tv, sv, rel, abs_s):
        allowed = max(rel * abs(tv), abs_s)
        ok = abs(sv - tv) <= allowed
        res.checks.append(Check(kind, entry, tv, sv, allowed, ok, abs_s))
        if not ok:
            res.failures.append(f"{entry}: table {tv * 1e12:.2f} ps, simulated {sv * 1e12:.2f} "
                                f"ps (off by {(sv - tv) * 1e12:+.2f} ps, allowed "
                                f"{allowed * 1e12:.2f} ps)")

    for tt, name, idx, s, c, tv, sv, problem in m.clk_q:
        entry = f"{tt} {name} [{idx[0]}][{idx[1]}]"
        if problem:
            res.failures.append(f"{entry}: {problem}")
        else:
            add("clk_q" if tt in EDGE_TYPES else "clear", entry, tv, sv, float(tol["rel"]),
                float(tol["abs_s"]))
    for tt, name, idx, ds, cs, tv, r in m.constraints:
        entry = f"{tt} {name} [{idx[0]}][{idx[1]}]"
        if r.value is None:
            res.failures.append(f"{entry}: {r.search.error}")
        else:
            add("constraint", entry, tv, r.value, float(stol["rel"]),
                float(stol["abs_s"]) + r.resolution + resol)
    for k, (tv, rs) in sorted(m.pulse.items()):
        # the clock's pulses (k high | low, one search per D value) and the reset's (k
        # '<pin> low', one search per clock level)
        entry = f"min_pulse_width_{k}" if " " not in k else \
            "{} min_pulse_width_{}".format(*k.split())
        var = (lambda q: f"D={q.search.key[2]}") if " " not in k else \
            (lambda q: f"{sc_clock(m)}={q.search.key[2]}")
        bad = [r for r in rs if r.value is None]
        for r in bad:
            res.failures.append(f"{entry} ({var(r)}): {r.search.error}")
        if tv is None or bad:       # a pulse width the Liberty lacks failed its structure
            continue
        r = max(rs, key=lambda r: (r.value, not r.search.bound))
        res.notes.append(f"{entry}: " + ", ".join(
            f"{var(q)} {q.value * 1e12:.1f} ps" for q in rs) + " (the wider counts)")
        for q in rs:
            if q.search.bound:
                res.notes.append(f"{entry} with {var(q)}: the range's narrowest pulse "
                                 f"({q.value * 1e12:.1f} ps) "
                                 f"{'captures' if ' ' not in k else 'clears'}")
        abs_s = float(stol["abs_s"]) + r.resolution + resol
        if r.search.bound and tv <= r.value:
            # every search captured at its narrowest pulse: the figure is at most that width, and
            # any table value up to it is right
            res.checks.append(Check("pulse_width", entry,
                                    tv, r.value, max(float(stol["rel"]) * tv, abs_s), True, abs_s))
            continue
        add("pulse_width", entry, tv, r.value, float(stol["rel"]), abs_s)
    # leakage: every leakage_power state and cell_leakage_power (indep/seqleak.py)
    seqleak.check_into(res, Check, lib, cell, corner, cfg, netlist, run_dir,
                       cfg.get("model_lib", "cornerMOShv.lib"))
    # a clock-gated flop (its cell.yaml's clock_gated:): the CLK pin's D = Q and D != Q groups
    from . import seqpower
    if seqpower.clock_gated(cell):
        seqpower.check_into(res, Check, lib, cell, corner, cfg, netlist, run_dir,
                            cfg.get("model_lib", "cornerMOShv.lib"), Contract.from_spec())
    return res


def sc_clock(m):
    return m.cell.clock


def simulate_grid(lib_path, cell, corner, cfg, netlist, run_dir):
    """The bench's own figures at every index point of a Liberty's CLK->Q and constraint tables
    (for a reference Liberty written by a test): {"clk_q": {timing_type: {table: values}},
    "constraint": {timing_type: {table: values}}, "pulse": {high|low: s}, "resolution": s,
    "leakage": {seqleak.State: W}}."""
    import numpy as np
    lib = libread.read(lib_path)
    sc = libread.seq_cell(lib, cell)
    g = libread.timing_group(lib, cell, sc.out, sc.clock, "rising_edge")
    t = libread.table(lib, g, "cell_rise")
    points = [(i, j) for i in range(len(t.slews)) for j in range(len(t.loads))]
    g = libread.timing_group(lib, cell, sc.data, sc.clock, "setup_rising")
    t = libread.constraint_table(lib, g, "rise_constraint")
    cpoints = [(i, j) for i in range(len(t.d_slews)) for j in range(len(t.clk_slews))]
    m = measure(lib, cell, corner, cfg, netlist, run_dir, points, cpoints)
    if m.failures:
        raise bench.BenchError(f"{cell}: {m.failures}")
    out = {"clk_q": {}, "constraint": {}, "pulse": {}, "resolution": 0.0}
    for tt, name, (i, j), s, c, tv, sv, problem in m.clk_q:
        if problem:
            raise bench.BenchError(f"{cell} {tt} {name} [{i}][{j}]: {problem}")
        # the reset's clear arc (timing_type clear) among the CLK->Q arcs: its own key
        a = out["clk_q"].setdefault(tt, {}).setdefault(name, np.zeros((len(set(p[0] for p in points)), len(set(p[1] for p in points)))))
        a[i, j] = sv
    for tt, name, (i, j), ds, cs, tv, r in m.constraints:
        if r.value is None:
            raise bench.BenchError(f"{cell} {tt} {name} [{i}][{j}]: {r.search.error}")
        a = out["constraint"].setdefault(tt, {}).setdefault(name, np.zeros((len(set(p[0] for p in cpoints)), len(set(p[1] for p in cpoints)))))
        a[i, j] = r.value
        out["resolution"] = max(out["resolution"], r.resolution)
    for k, (tv, rs) in m.pulse.items():
        if any(r.value is None for r in rs):
            raise bench.BenchError(f"{cell} min_pulse_width_{k}: {[r.search.error for r in rs]}")
        out["pulse"][k] = max(r.value for r in rs)
    # leakage of every state {seqleak.State: W}
    ports = bench.subckt_ports(Path(netlist).read_text(), cell)
    sim = seqleak.simulate(cell, netlist, ports, sc, corner, lib, seqleak.Cond.from_spec(),
                           cfg.get("model_lib", "cornerMOShv.lib"), Path(run_dir) / "leak")
    out["leakage"] = {st: f.power for st, f in sim.items()}
    return out
