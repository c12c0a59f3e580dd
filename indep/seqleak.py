"""Leakage of a double-edge flop (a seq cell) against the bench's own ngspice decks: every
leakage_power group (one per `when` state) and cell_leakage_power.

States.  A state is (CLK, D, IQ) with the reset (if the Liberty names one) released, and, with
the reset asserted, (CLK, D) with IQ at the reset's state (the statetable's reset row): 8
states, 12 with a reset.  Each `when` is read with the bench's own Boolean reader (boolfn) over
the clock, data and reset pins, the output pin (its value from its state_function: IQ or !IQ)
and the state's name; it must hold in exactly one state, and every state must be named by
exactly one group.  cell_leakage_power is checked against the mean of the states' simulated
figures.

Stimulus: one deck per state, one instance in it, its own sources.  The transient starts from
the operating point with CLK at the level opposite the state's, D at IQ and the reset released
(the flop held there indefinitely: the definition of the figure, the characterizer's), then
  one CLK edge to the state's level at T0 (IQ taken),
  the reset asserted PHASE later (states that have it asserted),
  D moved to the state's value PHASE later,
every edge a linear ramp whose time between the Liberty's slew thresholds is the contract's
`leak_edge_slew_ns` (tech/spec.yaml seq_contract, read as data: the statement the
characterizer reads too).  Every node has seq_contract's `leak_shunt_ohm` to ground (ngspice
rshunt: without it the port's operating point fails).  The output must show the state (below
10 % / above 90 % of VDD) at the end of the window.

Figure: the power every source delivers, averaged over seq_contract's `leak_window_us` after
the last event: VDD x the current out of the VDD source plus VDD x the current out of every input
held high (an input at VDD may feed the cell through a pass device, which returns part of it to
VDD: VDD's current alone can read negative); the VSS source (0 V) and inputs held low deliver
none.

One instance per deck, at tight tolerances (TOLERANCES).  The extraction puts resistors of
about 17 ohm in series with every device's rail contact; at ngspice's default tolerances a
deck's solution keeps microvolts of Newton error, tens of nA through those resistors, and their
mean over the window does not vanish: with eight flops in one deck the keeper flop hvdetffk_1
read 550 - 620 pW per state, against 0.3 - 6 pW alone at tight tolerances; and alone, at the
default tolerances, one instance still reads up to 13.5 pW away from its tight figure at typ
(hvdetffk_1, hvdetffr_1: -9.8 against 0.34 pW, 0.30 against 9.44 pW, moving with the largest
step).  At tight tolerances the figure moves by 0.1 pW at most with the largest step (10, 20,
50 ns) or a 1 fF load; the step is 100 ns there (every such state of the three flops at both
corners within 0.006 of its tolerance of a 10 ns run, the worst hvdetffk_1's !CLK&D&!Q at slow,
696.1 against 695.2 pW; tests/test_resim_seq.py holds hvdetffk_1 at slow to a 20 ns run).
Where the operating point fails at tight tolerances (the port hvdetffs_1 at typ, CLK high
before the edge: gmin and source stepping fail, and ngspice's transient fallback finds another
operating point), the deck runs again at ngspice's default tolerances, and its figure is
compared with the wider floor `floor_default_tol` (that resolution); there the figure moves
with the step (hvdetffs_1 at slow, !CLK&!D&!Q_N: 15.48, 15.44, 14.72 uW at 10, 20, 50 ns),
which stays 20 ns.
"""
from dataclasses import dataclass
from pathlib import Path

from . import bench
from . import boolfn
from . import energy
from . import libread
from .libread import outval

T0 = 1e-9                # the state-setting CLK edge
PHASE = 5e-9             # between the state-setting events
# (name, ngspice options, the largest step): tight first; the defaults where the operating point
# fails.  The window is steady state or a slow drift: the step is set by the tolerances
TOLERANCES = (("tight", "reltol=1e-6 vntol=1e-12 abstol=1e-15", 100e-9), ("default", "", 20e-9))
OP_FAILS = ("gmin stepping failed", "source stepping failed")


@dataclass(frozen=True)
class State:
    clk: int
    d: int
    iq: int
    rst: int = None           # the reset pin's level (None: no reset)


def states(sc):
    """The flop's states: (CLK, D, IQ) with the reset released; with the reset asserted (CLK,
    D) and IQ the reset's state."""
    out = []
    for c in (0, 1):
        for d in (0, 1):
            if sc.reset:
                off, on = 1 - sc.reset_active, sc.reset_active
                out += [State(c, d, q, off) for q in (0, 1)]
                out.append(State(c, d, sc.reset_state, on))
            else:
                out += [State(c, d, q) for q in (0, 1)]
    return out


def env(sc, st):
    """The values a `when` may name in state st: the inputs, the output pin, the state."""
    e = {sc.clock: st.clk, sc.data: st.d, sc.state: st.iq, sc.out: outval(sc, st.iq)}
    if sc.reset:
        e[sc.reset] = st.rst
    return e


def states_where(sc, when):
    tree = boolfn.parse(when)
    return [st for st in states(sc) if boolfn.evaluate(tree, env(sc, st))]


def label(sc, st):
    return " ".join(f"{k}={v}" for k, v in env(sc, st).items())


@dataclass(frozen=True)
class Cond:
    """The conditions of the figure, the contract's (tech/spec.yaml seq_contract, the statement
    the characterizer reads too): edge slew (s), window after the last event (s, s), node shunt
    (ohm)."""
    edge_slew: float
    window: tuple
    shunt: float

    @classmethod
    def from_spec(cls):
        k = lambda key: bench.spec_entry("seq_contract", key)       # noqa: E731
        w = k("leak_window_us")
        try:
            a, b = (float(x) * 1e-6 for x in w)
            c = cls(float(k("leak_edge_slew_ns")) * 1e-9, (a, b), float(k("leak_shunt_ohm")))
        except (TypeError, ValueError) as e:
            raise bench.BenchError(f"tech/spec.yaml seq_contract: bad leakage entry ({e})") \
                from None
        if not 0 <= a < b:
            raise bench.BenchError(f"tech/spec.yaml seq_contract.leak_window_us {w} is not "
                                   f"[start, end] after the last event")
        if not c.edge_slew > 0 or not c.shunt > 0:
            raise bench.BenchError("tech/spec.yaml seq_contract: leak_edge_slew_ns and "
                                   "leak_shunt_ohm must be positive")
        return c


def deck(cell, netlist, ports, sc, corner, lib, st, cond, model_lib, options, tmax):
    """The deck of one state (ngspice `options`, the largest step `tmax`); returns (text,
    window start, window end)."""
    vdd = float(corner["vdd"])
    bench.check_seq_ports(cell, netlist, ports, sc)
    ramp = {e: bench.ramp_time(cond.edge_slew, lib, e) for e in ("rise", "fall")}

    def pwl(b0, events):
        """A source at level b0 (0/1) from the operating point on, then ramps [(t, level)]."""
        pts, b = [(0.0, vdd * b0)], b0
        for t, nb in events:
            if nb != b:
                pts += [(t, vdd * b), (t + ramp["rise" if nb else "fall"], vdd * nb)]
                b = nb
        return "PWL(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in pts) + ")", pts[-1][0]

    t = T0
    clk, t_last = pwl(1 - st.clk, [(t, st.clk)])
    rst = None
    if sc.reset:
        ev = []
        if st.rst == sc.reset_active:
            t += PHASE
            ev = [(t, sc.reset_active)]
        rst, tr = pwl(1 - sc.reset_active, ev)
        t_last = max(t_last, tr)
    if st.d != st.iq:
        t += PHASE
    dat, td = pwl(st.iq, [(t, st.d)])
    t_last = max(t_last, td)
    a, b = t_last + cond.window[0], t_last + cond.window[1]
    src = [("vc", "c", sc.clock, clk, st.clk), ("vdat", "d", sc.data, dat, st.d)]
    if sc.reset:
        src.append(("vr", "r", sc.reset, rst, st.rst))
    nodes = {"VDD": "vdd", "VSS": "vss", sc.out: "q"}
    L = [f"* indep seqleak: {cell} at {corner['models']} {vdd} V {corner['temp']} C, "
         f"{label(sc, st)}",
         f".lib {model_lib} {corner['models']}",
         f".include {Path(netlist).resolve()}",
         f".temp {corner['temp']}",
         f"vsup vdd 0 {vdd:.6g}",
         "vgnd vss 0 0"]
    for name, node, pin, w, _ in src:
        nodes[pin] = node
        L.append(f"{name} {node} 0 {w}")
    L.append("x1 " + " ".join(nodes[p] for p in ports) + f" {cell}")
    if options:
        L.append(f".options {options}")
    L.append(f".options rshunt={cond.shunt:.6g}")
    L.append(f".tran {tmax / 10:.3g} {b:.12g} 0 {tmax:.3g}")
    M = [f".meas tran isup AVG i(vsup) FROM={a:.12g} TO={b:.12g}"]
    M += [f".meas tran i{name} AVG i({name}) FROM={a:.12g} TO={b:.12g}"
          for name, _, _, _, high in src if high]
    M.append(f".meas tran qend FIND v(q) AT={b:.12g}")
    return "\n".join(L + M + [".end", ""]), a, b




@dataclass
class Figure:
    power: float        # W
    tolerances: str     # the TOLERANCES name the run needed
    q: float            # the output at the window's end (V)


def simulate(cell, netlist, ports, sc, corner, lib, cond, model_lib, run_dir):
    """{State: Figure} of every state."""
    vdd = float(corner["vdd"])
    out = {}
    for st in states(sc):
        name = f"leak_{''.join(str(x) for x in (st.clk, st.d, st.iq))}" + \
            ("" if st.rst is None else f"_r{st.rst}")
        last = None
        for tn, opts, tmax in TOLERANCES:
            text, a, b = deck(cell, netlist, ports, sc, corner, lib, st, cond, model_lib, opts,
                              tmax)
            got = bench.run_once(text, netlist, Path(run_dir), name + ("" if tn == "tight" else f"_{tn}"))
            if isinstance(got, bench.BenchError):
                last = got
                if any(f in str(got) for f in OP_FAILS):
                    continue
                raise got
            need = ["isup", "qend"] + [f"i{n}" for n, lvl in (("vc", st.clk), ("vdat", st.d),
                                                            ("vr", st.rst)) if lvl]
            if any(k not in got for k in need):
                raise bench.BenchError(f"{cell}: ngspice did not measure the leakage of state "
                                       f"{label(sc, st)} (see {Path(run_dir) / name}.log)")
            p = -vdd * sum(got[k] for k in need if k != "qend")
            out[st] = Figure(p, tn, got["qend"])
            break
        else:
            raise bench.BenchError(f"{cell}: state {label(sc, st)}: {last} (with every "
                                   f"tolerance set)")
    return out


def check_into(res, check_cls, lib, cell, corner, cfg, netlist, run_dir, model_lib):
    """The leakage checks of one seq cell, added to `res` (an indep.seq Result) as checks of
    kind 'leakage' (check_cls: indep.seq.Check), failures and notes."""
    sc = libread.seq_cell(lib, cell)
    ports = bench.subckt_ports(Path(netlist).read_text(), cell)
    cond = Cond.from_spec()
    tol = cfg["seq_leakage"]
    rel, floor = float(tol["rel"]), float(tol["floor"])
    floor_def = float(tol["floor_default_tol"])
    vdd = float(corner["vdd"])
    clp, groups = libread.leakage(lib, cell)
    sim = simulate(cell, netlist, ports, sc, corner, lib, cond, model_lib, Path(run_dir) / "leak")

    def add(entry, tv, fig):
        # the energy gate's comparison and failure line (energy.within, allowance, miss)
        fl = floor if fig.tolerances == "tight" else floor_def
        allowed = energy.allowance(tv, rel, fl)
        ok = energy.within(fig.power, tv, rel, fl)
        res.checks.append(check_cls("leakage", entry, tv, fig.power, allowed, ok, fl))
        if not ok:
            res.failures.append(energy.miss(entry, tv, fig.power, allowed, "pW", 1e-12))

    for st, fig in sim.items():
        want = outval(sc, st.iq)
        if abs(fig.q - want * vdd) > bench.LOW * vdd:
            res.failures.append(f"leakage state {label(sc, st)}: the output is {fig.q:.3g} V at "
                                f"the window's end, not {want} (the instance does not hold the "
                                f"state)")
        if fig.tolerances != "tight":
            res.notes.append(f"leakage state {label(sc, st)}: the operating point fails at tight "
                             f"tolerances; simulated at ngspice's {fig.tolerances} tolerances "
                             f"(floor {floor_def * 1e12:g} pW)")
    for w, v, st in energy.match_leakage(cell, groups, sim, lambda w: states_where(sc, w),
                                         res.failures, "state", "states of the flop (one expected)",
                                         lambda st: label(sc, st)):
        add(f"leakage_power when {w}", v, sim[st])
    if clp is None:
        res.failures.append(f"{cell} has no cell_leakage_power")
    else:
        mean = sum(f.power for f in sim.values()) / len(sim)
        worst = "tight" if all(f.tolerances == "tight" for f in sim.values()) else "default"
        add("cell_leakage_power (mean of states)", clp, Figure(mean, worst, 0.0))
    return sim
