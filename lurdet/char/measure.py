"""One ngspice run per cell and corner: every grid point of every arc as an independent
instance of the extracted cell, each with its own input source, load and supply source, plus
one instance per input state for leakage.

Each arc instance sees its related input rise at T1 and fall at T2 = T1 + W (linear ramps of
slew / (upper - lower threshold) from 0 % to 100 %), side inputs held at the sensitizing state
on the instance's own rails.
Measured per instance and edge (ngspice .meas):
  delay       input at delay_pct to output at delay_pct
  transition  output between slew_lower_pct and slew_upper_pct (as is: slew_derate 1)
  input charge  charge the input source delivers during its ramp (0 % to 100 %) -> C = Q / VDD
  supply charge charge the instance's VDD source delivers over the whole window [edge, edge + W)
  ground charge charge that leaves the instance's VSS pin into its own 0 V source, same window
  settle        output voltage at the end of the window (must be at the rail)
Internal energy of an edge, split as the kit's sg13g2_stdcell does:
  (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2,  E_VDD = VDD * supply charge - P_VDD * W,
  E_VSS = VDD * ground charge - P_VSS * W,
with P_VDD and P_VSS the static powers of the final input state through each rail.  An STA tool
adds C * VDD^2 / 2 per output transition of its own, so a full cycle adds up to what the supply
gives, and the input's gate charge counts half on each edge (not all on the output's rise).
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import REPO, tech
from ..verify import ToolError
from ..verify.sim import sim, sim_many
from . import CharError
from .logic import arcs as find_arcs
from .logic import states, when
from .netlist import RAILS, cell_pins, check

RUN = REPO / "build" / "run" / "char"

T1 = 0.1e-9            # first edge (the transient starts from the DC operating point)
SETTLE = 8e-9          # window after the slowest ramp; doubled (at most MAX_TRIES times) if short
MAX_TRIES = 3
TSTEP = 2e-12          # = ngspice's largest time step (README: accuracy of the time step): against
                       # 1 ps at the same windows, delays and transitions move by at most 0.09 of the
                       # Liberty gate's tolerance, the rail charges by 0.26 % (hvinv_1, hvnor2_1 B,
                       # hvnand2_1 A, hvmux2_1 S, six grid points each, typ); half the steps of 1 ps.
                       # tests/test_char_window.py holds it with the windows to 1 ps and 12.2 ns
SETTLE_TOL = 0.001     # output within this fraction of VDD of its rail at the end of a window
OPTIONS = ""           # extra .option line (none: ngspice defaults)


@dataclass
class Grid:
    slews: list         # ns
    loads: list         # pF
    lower: float        # fractions of VDD
    upper: float
    mid: float

    @classmethod
    def from_spec(cls):
        c = tech.spec()["char"]
        g = cls([float(s) for s in c["slew_ns"]], [float(x) for x in c["load_pf"]],
                c["slew_lower_pct"] / 100.0, c["slew_upper_pct"] / 100.0, c["delay_pct"] / 100.0)
        if not (0 < g.lower < g.mid < g.upper < 1):
            raise CharError(f"tech/spec.yaml char: thresholds must satisfy 0 < lower < delay < upper < 100")
        for name, v in (("slew_ns", g.slews), ("load_pf", g.loads)):
            if not v or any(b <= a for a, b in zip(v, v[1:])) or v[0] <= 0:
                raise CharError(f"tech/spec.yaml char.{name} must be positive and increasing: {v}")
        return g

    @classmethod
    def for_cell(cls, cell):
        """The grid of one cell: the spec's, its loads extended for a cell of drive d
        (cell.yaml `drive`, a power of two, 1 when absent) by the largest load times 2, 4, ...
        up to d times it, as the kit scales its load index with the drive: a drive-d output's
        max_capacitance can then grow to d times drive 1's."""
        g = cls.from_spec()
        d = drive(cell)
        k, extra = 2, []
        while k <= d:
            extra.append(round(g.loads[-1] * k, 9))
            k *= 2
        return cls(g.slews, g.loads + extra, g.lower, g.upper, g.mid)


def drive(cell):
    """A cell's drive (cell.yaml `drive`): a power of two, 1 when absent."""
    d = tech.cell(cell).get("drive", 1)
    if isinstance(d, bool) or not isinstance(d, int) or d < 1 or d & (d - 1):
        raise CharError(f"cells/{cell}/cell.yaml: drive {d!r} is not a power of two (1, 2, 4, ...)")
    return d


@dataclass
class Corner:
    key: str            # typ | slow
    name: str           # typ_3p30V_25C
    models: str
    vdd: float
    temp: float

    @classmethod
    def get(cls, key):
        cs = tech.corners()
        if key not in cs:
            raise CharError(f"unknown corner '{key}' (tech/row.yaml corners: {sorted(cs)})")
        c = cs[key]
        return cls(key, c["name"], c["models"], float(c["vdd"]), float(c["temp"]))


@dataclass
class ArcResult:
    arc: object
    tables: dict = field(default_factory=dict)   # cell_rise, ... -> [[slew][load]] (ns / pJ)


@dataclass
class CellResult:
    cell: str
    corner: Corner
    arcs: list              # ArcResult
    cap: dict               # pin -> {"rise": [pF...], "fall": [pF...]} over the grid
    leakage: list           # [(state dict, pW)]
    window: float           # s
    log: Path = None


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def _head(cell, sub, corner):
    V = corner.vdd
    return [f"* lurdet.char: {cell} at {corner.name} ({corner.models}, {V} V, {corner.temp} C)",
            f".lib cornerMOShv.lib {corner.models}",
            f".include {sub.path.resolve()}",
            f".temp {corner.temp:g}",
            f"vhi hi 0 {V:g}",
            ""]


def _inst(cell, sub, name, nodes, vdd_node, vss_node):
    conn = {**nodes, "VDD": vdd_node, "VSS": vss_node}
    for p in sub.ports:
        conn.setdefault(p, f"nc_{name}_{p}")
    return f"x{name} " + " ".join(conn[p] for p in sub.ports) + f" {cell}"


def _arc_instance(cell, sub, corner, grid, arc, a, i, j, window):
    """(lines, measures, end time) of the instance of arc number a at grid point (slew i, load
    j): the related input rises at T1 and falls at T1 + window, each edge measured over its
    window."""
    V = corner.vdd
    T2 = T1 + window
    o_first = "rise" if arc.sense == "positive_unate" else "fall"
    o_second = "fall" if o_first == "rise" else "rise"
    ramp = grid.slews[i] * 1e-9 / (grid.upper - grid.lower)
    c = grid.loads[j]
    k = f"{a}_{i}_{j}"
    # side inputs on the instance's own rails: their share of the charge is the cell's
    nodes = {q: (f"vdd_{k}" if arc.side[q] else f"vss_{k}") for q in arc.side}
    nodes[arc.related] = f"in_{k}"
    nodes[arc.pin] = f"out_{k}"
    lines = [_inst(cell, sub, k, nodes, f"vdd_{k}", f"vss_{k}"),
             f"vs_{k} vdd_{k} 0 {V:g}",
             f"vg_{k} vss_{k} 0 0",
             f"vi_{k} in_{k} 0 " + _pwl([(0, 0), (T1, 0), (T1 + ramp, V), (T2, V), (T2 + ramp, 0)]),
             f"cl_{k} out_{k} 0 {c:g}p"]
    meas = []
    for e, (t0, idir, odir) in enumerate(((T1, "rise", o_first), (T2, "fall", o_second)), 1):
        t_end = t0 + window
        lo, hi = (grid.lower, grid.upper) if odir == "rise" else (grid.upper, grid.lower)
        meas += [
            f".meas tran d{e}_{k} trig v(in_{k}) val={grid.mid * V:.6g} td={t0:.6e} {idir}=1"
            f" targ v(out_{k}) val={grid.mid * V:.6g} td={t0:.6e} {odir}=1",
            f".meas tran t{e}_{k} trig v(out_{k}) val={lo * V:.6g} td={t0:.6e} {odir}=1"
            f" targ v(out_{k}) val={hi * V:.6g} td={t0:.6e} {odir}=1",
            f".meas tran q{e}_{k} integ i(vi_{k}) from={t0:.6e} to={t0 + ramp:.6e}",
            f".meas tran e{e}_{k} integ i(vs_{k}) from={t0:.6e} to={t_end:.6e}",
            f".meas tran g{e}_{k} integ i(vg_{k}) from={t0:.6e} to={t_end:.6e}",
            f".meas tran v{e}_{k} find v(out_{k}) at={t_end - 1e-12:.6e}",
        ]
    return lines, meas, T2 + window


def deck(cell, sub, corner, grid, arcs, inputs, outputs, window):
    """Every arc instance and every leakage instance of a cell in one deck, one window for all
    (the form lurdet.verify.sim.split_instances cuts into one deck per instance; tests hold the
    split run to the combined one)."""
    V = corner.vdd
    lines = _head(cell, sub, corner)
    meas = []
    t3 = T1 + 2 * window
    for a, arc in enumerate(arcs):
        for i in range(len(grid.slews)):
            for j in range(len(grid.loads)):
                ln, me, t3 = _arc_instance(cell, sub, corner, grid, arc, a, i, j, window)
                lines += ln
                meas += me
    for n, st in enumerate(states(inputs)):
        ln, me = _leak_lines(cell, sub, V, n, st)
        lines += ln
        meas += me
    if OPTIONS:
        lines.append(f".option {OPTIONS}")
    lines += ["", f".tran {TSTEP:.3e} {t3:.6e}"] + meas + [".end", ""]
    return "\n".join(lines)


def _leak_lines(cell, sub, V, n, st):
    """(lines, measures) of the leakage instance of input state number n: its rails' currents
    at the operating point (t = 0): the state of a logic cell is its inputs'.  Averaged over
    the run, one instance a deck read hvinv_1's 0.292 pW (A = 0) as -0.084 pW: the Newton noise
    of the extraction's rail resistors at 1 ps steps."""
    nodes = {q: ("hi" if v else "0") for q, v in st.items()}
    k = f"leak{n}"
    return ([_inst(cell, sub, k, nodes, f"vdd_{k}", f"vss_{k}"),
             f"vl_{k} vdd_{k} 0 {V:g}",
             f"vm_{k} vss_{k} 0 0"],
            [f".meas tran l{n} find i(vl_{k}) at=0",
             f".meas tran m{n} find i(vm_{k}) at=0"])


def instance_deck(cell, sub, corner, lines, meas, t_end):
    """One instance's deck: the head, its lines, the transient to t_end at the fixed step."""
    opts = [f".option {OPTIONS}"] if OPTIONS else []
    return "\n".join(_head(cell, sub, corner) + lines + opts +
                      ["", f".tran {TSTEP:.3e} {t_end:.6e}"] + meas + [".end", ""])


# The window of an arc instance (each edge: from its input ramp's start): the ramp, then the
# larger of SETTLE_MIN and SETTLE_BASE plus SETTLE_PER_PF x the load over the drive, doubled (at
# most MAX_TRIES times) for an instance whose output has not crossed its thresholds or is not
# within SETTLE_TOL of its rail at the end of either edge's window.  The window only bounds the
# run, but a stack's inner node (hvnor2_1's pMOS pair, hvnand2_1's nMOS pair) goes on moving
# below threshold for tens of ns after the output has settled: its charge counts in the edge's
# energy and its level moves the next edge's delay.  On hvnor2_1's B at slew 0.05 ns, 1 fF, slow,
# the output-falling energy against the window of before issue 16 (the slowest ramp + 8 ns,
# 12.2 ns): -1.5 % of its fall_power at 1.6 ns after the ramp, -1.0 % at 3 ns, -0.6 % at 5 ns
# (and +0.4 % more at 24 ns); SETTLE_MIN keeps every figure within the Liberty gate's 1 % of the
# long window (tests/test_char_window.py).  SETTLE_PER_PF: hvnor2_1's rise at 0.1 pF, slow, needs
# about 8 ns after the ramp.  Mean window over the 5 x 5 grid at drive 1: 7.5 ns, 1.6 times less
# than 12.2 ns.
SETTLE_MIN = 5e-9
SETTLE_BASE = 1.5e-9
SETTLE_PER_PF = 80e-9
LEAK_T = 10 * TSTEP         # a leakage instance's run: its operating point is what it measures


def window_for(grid, i, j, drive_=1):
    """The first window of the instance at grid point (slew i, load j) of a cell of drive
    drive_."""
    ramp = grid.slews[i] * 1e-9 / (grid.upper - grid.lower)
    return ramp + max(SETTLE_MIN, SETTLE_BASE + SETTLE_PER_PF * grid.loads[j] / drive_)


DEFAULT_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def default_tables(tables):
    """The default (non_unate, no `when`) arc's timing tables from its conditional arcs' tables
    [{kind: [[slew][load]]}]: the largest value of each point, so that a tool that does not know
    the side state takes the worst.  No power tables: the conditional arcs' internal_power
    groups carry their `when`."""
    if not tables:
        raise CharError("a default arc needs at least one conditional arc")
    out = {}
    for k in DEFAULT_TABLES:
        rows = [t[k] for t in tables]
        out[k] = [[max(vals) for vals in zip(*row)] for row in zip(*rows)]
    return out


def default_arc(arc, results):
    """ArcResult of the default arc `arc` from the simulated arcs of the same pins."""
    mine = [r.tables for r in results if r.arc.simulated and r.arc.related == arc.related
            and r.arc.pin == arc.pin]
    return ArcResult(arc, default_tables(mine))


def characterize(cell, corner_key, pex_dir=None, run_root=RUN):
    """Simulate one logic cell at one corner; return its CellResult."""
    corner = Corner.get(corner_key)
    grid = Grid.for_cell(cell)
    sub = check(cell, pex_dir) if pex_dir else check(cell)
    inputs, outputs = cell_pins(cell)
    functions = tech.cell(cell).get("function") or {}
    all_arcs = find_arcs(cell, inputs, outputs, functions)
    if not all_arcs:
        raise CharError(f"cell {cell}: no timing arc (check its function in cell.yaml)")
    arcs = [a for a in all_arcs if a.simulated]
    V = corner.vdd
    run_dir = Path(run_root) / corner.key / cell
    d = drive(cell)
    # one deck per instance, each arc instance with its own window (window_for), the leakage
    # instances with a run of LEAK_T (they read the operating point)
    keys = [(a, i, j) for a in range(len(arcs)) for i in range(len(grid.slews))
            for j in range(len(grid.loads))]
    windows = {key: window_for(grid, key[1], key[2], d) for key in keys}
    decks = {}
    for n, st in enumerate(states(inputs)):
        ln, me = _leak_lines(cell, sub, V, n, st)
        decks[f"leak{n}"] = instance_deck(cell, sub, corner, ln, me, LEAK_T)
    m = {}
    todo = list(keys)
    for attempt in range(MAX_TRIES):
        for (a, i, j) in todo:
            ln, me, t_end = _arc_instance(cell, sub, corner, grid, arcs[a], a, i, j, windows[(a, i, j)])
            decks[f"{a}_{i}_{j}"] = instance_deck(cell, sub, corner, ln, me, t_end)
        r = _run_decks(decks, run_dir, cell, attempt)
        m.update(r.measures)
        decks = {}
        if attempt == 0:
            missing = [f"{x}{n}" for x in "lm" for n in range(2 ** len(inputs))
                       if f"{x}{n}" not in m]
            if missing:
                raise CharError(f"{cell} at {corner.key}: ngspice gave no leakage value for "
                                f"{missing}; see {r.log}")
        # an instance whose window ended before its output crossed a threshold (a measure ngspice
        # could not take) or settled is run again with the window doubled
        short, lacking = [], []
        for (a, i, j) in todo:
            first_high = arcs[a].sense == "positive_unate"
            k = f"{a}_{i}_{j}"
            gone = [f"{x}{e}_{k}" for x in "dtqegv" for e in (1, 2) if f"{x}{e}_{k}" not in m]
            if gone:
                lacking += gone
                short.append((a, i, j))
            elif any(abs(m[f"v{e}_{k}"] - (V if high else 0.0)) > SETTLE_TOL * V
                     for e, high in ((1, first_high), (2, not first_high))):
                short.append((a, i, j))
        if not short:
            break
        for key in short:
            windows[key] *= 2
            for x in "dtqegv":
                for e in (1, 2):
                    m.pop(f"{x}{e}_{key[0]}_{key[1]}_{key[2]}", None)
        todo = short
    else:
        k = "_".join(map(str, short[0]))
        if lacking:
            raise CharError(f"{cell} at {corner.key}: ngspice gave no value for {len(lacking)} "
                            f"measure(s) after {MAX_TRIES} windows, e.g. {lacking[:6]}; see {r.log}")
        raise CharError(f"{cell} at {corner.key}: outputs not settled after {MAX_TRIES} windows "
                        f"(last {windows[short[0]] / 2 * 1e9:.1f} ns), e.g. instance {k}; see {r.log}")
    window = max(windows.values())

    leak = []
    leak_vss = {}           # static power through the ground pin, per state (pW)
    for n, st in enumerate(states(inputs)):
        leak.append((st, -m[f"l{n}"] * V * 1e12))          # pW
        leak_vss[tuple(sorted(st.items()))] = m[f"m{n}"] * V * 1e12
    leak_of = {tuple(sorted(st.items())): p for st, p in leak}
    results, cap = [], {p: {"rise": [], "fall": []} for p in inputs}
    for a, arc in enumerate(arcs):
        first = "rise" if arc.sense == "positive_unate" else "fall"
        second = "fall" if first == "rise" else "rise"
        tabs = {t: [[None] * len(grid.loads) for _ in grid.slews] for t in
                ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        for i in range(len(grid.slews)):
            for j, c in enumerate(grid.loads):
                k = f"{a}_{i}_{j}"
                for e, odir, rel in ((1, first, 1), (2, second, 0)):
                    st = tuple(sorted({**arc.side, arc.related: rel}.items()))
                    w = windows[(a, i, j)]
                    e_vdd = -m[f"e{e}_{k}"] * V - leak_of[st] * 1e-12 * w
                    e_vss = m[f"g{e}_{k}"] * V - leak_vss[st] * 1e-12 * w
                    e_load = c * 1e-12 * V * V
                    tabs[f"cell_{odir}"][i][j] = m[f"d{e}_{k}"] * 1e9
                    tabs[f"{odir}_transition"][i][j] = m[f"t{e}_{k}"] * 1e9
                    tabs[f"{odir}_power"][i][j] = ((e_vdd + e_vss) / 2 - e_load / 2) * 1e12
                cap[arc.related]["rise"].append(-m[f"q1_{k}"] / V * 1e12)
                cap[arc.related]["fall"].append(m[f"q2_{k}"] / V * 1e12)
        results.append(ArcResult(arc, tabs))
    for arc in all_arcs:
        if not arc.simulated:
            results.append(default_arc(arc, results))
    # delays may be negative (a slow input and a light load); transitions may not
    bad = [(a.arc.related, t) for a in results for t in a.tables
           if any(v is None or not math.isfinite(v) or (t.endswith("transition") and v <= 0)
                  for row in a.tables[t] for v in row)]
    if bad:
        raise CharError(f"{cell} at {corner.key}: missing, infinite or non-positive figures in {bad}; "
                        f"see {r.log}")
    return CellResult(cell, corner, results, cap, leak, window, r.log)


def _run_decks(decks, run_dir, cell, attempt):
    """Every deck of {instance key: text} its own ngspice run `<cell>_<key>` (a later attempt:
    `<cell>_w<attempt>_<key>`), at most lurdet.verify.sim.limit() at once."""
    name = cell if attempt == 0 else f"{cell}_w{attempt}"
    try:
        return sim_many({f"{name}_{k}": t for k, t in decks.items()}, run_dir, failed_meas_ok=True)
    except ToolError as e:
        raise CharError(str(e)) from e


@dataclass
class TieResult:
    cell: str
    corner: Corner
    pin: str                # the output
    value: int              # its function: 1 (tie high) or 0 (tie low)
    leakage: float          # pW: the power VDD delivers, output open
    log: Path = None


def tie_value(cell):
    """(output pin, 0 | 1) of a tie cell (cell.yaml kind: tie): one output, no input, its
    function the constant."""
    ins, outs = cell_pins(cell)
    func = (tech.cell(cell).get("function") or {})
    if ins or len(outs) != 1 or str(func.get(outs[0] if outs else None, "")).strip() not in ("0", "1"):
        raise CharError(f"cells/{cell}/cell.yaml: a tie cell has one output whose function is "
                        f"\"0\" or \"1\" and no input (pins {ins + outs}, function {func})")
    return outs[0], int(str(func[outs[0]]).strip())


def tie_deck(cell, sub, corner):
    V = corner.vdd
    conn = {"VDD": "vdd", "VSS": "0"}
    nodes = " ".join(conn.get(p, f"nc_{p}") for p in sub.ports)
    return "\n".join([
        f"* lurdet.char: tie cell {cell} at {corner.name} ({corner.models}, {V} V, {corner.temp} C)",
        f".lib cornerMOShv.lib {corner.models}",
        f".include {sub.path.resolve()}",
        f".temp {corner.temp:g}",
        f"xt {nodes} {cell}",
        f"vl vdd 0 {V:g}",
        f".tran {TSTEP:.3e} {10 * TSTEP:.3e}",
        ".meas tran l0 find i(vl) at=0",
        ".end", ""])


def characterize_tie(cell, corner_key, pex_dir=None, run_root=RUN):
    """A tie cell at one corner: its leakage (the output open)."""
    corner = Corner.get(corner_key)
    sub = check(cell, pex_dir) if pex_dir else check(cell)
    pin, value = tie_value(cell)
    try:
        r = sim(tie_deck(cell, sub, corner), Path(run_root) / corner.key / cell, name=cell)
    except ToolError as e:
        raise CharError(str(e)) from e
    if "l0" not in r.measures:
        raise CharError(f"{cell} at {corner.key}: ngspice gave no leakage; see {r.log}")
    return TieResult(cell, corner, pin, value,
                     tie_leakage(-r.measures["l0"] * corner.vdd * 1e12, cell, corner.key), r.log)


LEAK_RESOLUTION_PW = 1e-3   # 1 fW: a tie cell's operating point reads its supply current to
                            # about 1e-5 pW either side of zero (no DC path: a diode-connected
                            # device at Vgs = Vds = 0 and an output device with nothing to drive)


def tie_leakage(p_pw, cell, corner_key):
    """A tie cell's leakage (pW) as the Liberty writes it: the measured power; within
    LEAK_RESOLUTION_PW of zero, 0 (below what the operating point resolves); more negative than
    that, an error (a supply delivering power back is no leakage)."""
    if p_pw >= LEAK_RESOLUTION_PW:
        return p_pw
    if p_pw > -LEAK_RESOLUTION_PW:
        return 0.0
    raise CharError(f"{cell} at {corner_key}: the supply delivers {p_pw:.4g} pW back, below "
                    f"-{LEAK_RESOLUTION_PW:g} pW: not a leakage")


__all__ = ["Grid", "Corner", "CellResult", "characterize", "characterize_tie", "TieResult", "deck", "RAILS", "when"]
