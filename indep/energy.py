"""Internal power, leakage and input capacitance of a cell against the bench's own ngspice deck.

One deck per cell and corner.  It depends on the Liberty's indices, thresholds, functions and
`when`s but not on its values, so the built Liberty and its committed copy (and every damaged
copy of a test) share one run: `simulate` keeps the measures of each deck text it ran.

* Switching instances, one per (timing arc, slew, load) of the arc's timing table indices and of
  the internal_power points asked: the related input ramps up (linear, its lower-upper threshold
  time equal to the slew) and down one window later; the side inputs sit at the first state that
  makes the output follow it (the function, and the power group's `when`), tied to the
  instance's own rails; the output carries the load.  Each instance has its own VDD source and
  its own 0 V source on its VSS pin.  Per input edge the deck integrates the charge out of the
  VDD source and into the VSS source over the window that follows the edge, and the charge the
  input source gives over its ramp; it reads the output at the end of each window (within
  0.1 % of VDD of its rail, or the window is doubled, at most twice).
* Static instances, one per input state (all 2^N), every input on its own source: the average
  currents of the VDD source, the VSS source and the input sources over the run.

Figures (the kit's sg13g2_stdcell convention for the energy split):
  internal energy of an output edge = (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2,
      E_VDD = VDD * (charge out of VDD) - P_VDD(state after the edge) * window,
      E_VSS = VDD * (charge into VSS)   - P_VSS(state after the edge) * window;
  rise_power is the edge where the group's pin rises, fall_power where it falls;
  leakage of a state = the static power the cell takes from all its sources
      (VDD * I_VDD + VDD * the current of every input held high);
  cell_leakage_power = the mean over all input states;
  input capacitance = charge given by the input source over its ramp / VDD, at every point of
      each timing table related to the pin: rise_capacitance the mean over rising ramps,
      fall_capacitance over falling ones, capacitance their mean, the ranges their extremes.
"""
from dataclasses import dataclass, field
from pathlib import Path

from . import bench
from . import boolfn
from . import libread

E_WINDOW_MIN = 3e-9        # window after each edge: this, plus the slowest ramp ...
E_WINDOW_PER_F = 3e4       # ... plus 30 ns per pF of the largest load
E_TRIES = 3                # the window is doubled when an output has not settled, 3 tries
SETTLE = 0.001             # output within 0.1 % of VDD of its rail at the end of a window
KINDS = ("internal_power", "leakage_power", "capacitance")


def allowance(table, rel, floor):
    """How far a simulated figure may be from the table's: max(rel * |table|, floor)."""
    return max(rel * abs(table), floor)


def within(sim, table, rel, floor):
    """The energy gate's comparison: |sim - table| <= max(rel * |table|, floor); the one the
    logic cells' energy figures and the flops' leakage (seqleak.py) are held to."""
    return abs(sim - table) <= allowance(table, rel, floor)


def miss(entry, table, sim, allowed, unit, scale):
    """The failure line of a figure past its allowance, values shown in `unit` (SI / scale)."""
    return (f"{entry}: table {table / scale:.5g} {unit}, simulated {sim / scale:.5g} {unit} "
            f"(off by {(sim - table) / scale:+.4g} {unit}, allowed {allowed / scale:.4g} {unit})")


# ---- the deck ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Switch:
    related: str
    out: str
    side: tuple        # ((pin, 0|1), ...) sorted
    slew: float        # s
    load: float        # F


def _state_key(d):
    return tuple(sorted(d.items()))


def deck(cell, netlist, ports, inputs, outputs, corner, lib, switches, states, model_lib,
         window):
    """Deck text and its timeline (t_rise, t_fall, t_end)."""
    vdd = float(corner["vdd"])
    ramps = [(bench.ramp_time(s.slew, lib, "rise"), bench.ramp_time(s.slew, lib, "fall"))
             for s in switches]
    tr_max = max([max(r) for r in ramps] or [0.0])
    t_rise = bench.T_SETTLE
    t_fall = t_rise + tr_max + window
    t_end = t_fall + tr_max + window
    L = [f"* indep energy: {cell} at {corner['models']} {vdd} V {corner['temp']} C",
         f".lib {model_lib} {corner['models']}",
         f".include {Path(netlist).resolve()}",
         f".temp {corner['temp']}"]
    M = []

    def connect(nodes, what):
        extra = [q for q in ports if q not in nodes]
        if extra:
            raise bench.BenchError(f"netlist port(s) {extra} of {cell} are not pins the Liberty "
                                   f"names")
        missing = [q for q in nodes if q not in ports]
        if missing:
            raise bench.BenchError(f"pin(s) {missing} are not ports of {cell} in {netlist}")
        return f"X{what} " + " ".join(nodes[q] for q in ports) + f" {cell}"

    eps = 1e-12
    for k, (s, (trr, trf)) in enumerate(zip(switches, ramps)):
        nodes = {"VDD": f"sd{k}", "VSS": f"sg{k}", s.related: f"in{k}", s.out: f"out{k}"}
        for q, b in s.side:                       # side inputs on the instance's own rails
            nodes[q] = f"sd{k}" if b else f"sg{k}"
        for q in outputs:
            if q != s.out:
                nodes[q] = f"open{k}_{q.lower()}"
        L += [connect(nodes, f"s{k}"),
              f"Vd{k} sd{k} 0 {vdd}",
              f"Vg{k} sg{k} 0 0",
              f"Vi{k} in{k} 0 PWL(0 0 {t_rise:.9g} 0 {t_rise + trr:.9g} {vdd} {t_fall:.9g} {vdd} "
              f"{t_fall + trf:.9g} 0)",
              f"Cl{k} out{k} 0 {s.load:.9g}"]
        M += [f".meas tran o0_{k} FIND v(out{k}) AT={t_rise - eps:.9g}",
              f".meas tran o1_{k} FIND v(out{k}) AT={t_fall - eps:.9g}",
              f".meas tran o2_{k} FIND v(out{k}) AT={t_end - eps:.9g}",
              f".meas tran qr_{k} INTEG i(Vi{k}) FROM={t_rise:.9g} TO={t_rise + trr:.9g}",
              f".meas tran qf_{k} INTEG i(Vi{k}) FROM={t_fall:.9g} TO={t_fall + trf:.9g}",
              f".meas tran dr_{k} INTEG i(Vd{k}) FROM={t_rise:.9g} TO={t_fall:.9g}",
              f".meas tran df_{k} INTEG i(Vd{k}) FROM={t_fall:.9g} TO={t_end:.9g}",
              f".meas tran gr_{k} INTEG i(Vg{k}) FROM={t_rise:.9g} TO={t_fall:.9g}",
              f".meas tran gf_{k} INTEG i(Vg{k}) FROM={t_fall:.9g} TO={t_end:.9g}"]
    for n, st in enumerate(states):         # node names differ from every measure's name
        nodes = {"VDD": f"ud{n}", "VSS": f"ug{n}"}
        for m, (q, b) in enumerate(st):
            nodes[q] = f"u{n}_{m}"
            L.append(f"Vt{n}_{m} u{n}_{m} 0 {vdd if b else 0}")
            M.append(f".meas tran pt{n}_{m} AVG i(Vt{n}_{m}) FROM={t_rise:.9g} TO={t_end:.9g}")
        for q in outputs:
            nodes[q] = f"uopen{n}_{q.lower()}"
        L += [connect(nodes, f"p{n}"), f"Vpd{n} ud{n} 0 {vdd}", f"Vpg{n} ug{n} 0 0"]
        M += [f".meas tran pd{n} AVG i(Vpd{n}) FROM={t_rise:.9g} TO={t_end:.9g}",
              f".meas tran pg{n} AVG i(Vpg{n}) FROM={t_rise:.9g} TO={t_end:.9g}"]
    L.append(f".tran {bench.TMAX / 2:.3g} {t_end:.9g} 0 {bench.TMAX:.3g}")
    return "\n".join(L + M + [".end", ""]), (t_rise, t_fall, t_end)


def match_leakage(cell, groups, states, where, failures, noun, many, name):
    """[(when, value, state)] of the Liberty's leakage_power groups [(when, value)], each
    matched to the one state of `states` its when holds in (where(when) -> states); a group
    without when, a when holding in another number of states, no group at all, and a state
    named by other than one group go to `failures` (noun / many / name(state) word them)."""
    out, covered = [], {}
    for w, v in groups:
        if not w:
            failures.append(f"leakage_power without when: the bench checks one {noun} per group")
            continue
        try:
            sts = where(w)
        except boolfn.FunctionError as e:
            failures.append(f"leakage_power when '{w}': {e}")
            continue
        if len(sts) != 1:
            failures.append(f"leakage_power when '{w}' holds in {len(sts)} {many}")
            continue
        covered.setdefault(sts[0], []).append(w)
        out.append((w, v, sts[0]))
    if not groups:
        failures.append(f"{cell} has no leakage_power group")
    else:
        for st in states:
            if len(covered.get(st, [])) != 1:
                failures.append(f"{noun} {name(st)} is named by {len(covered.get(st, []))} "
                                f"leakage_power groups (one expected)")
    return out


# ---- running it (each deck text once per process) ----------------------------------------------

def _run(text, netlist, run_dir, name):
    r = bench.run_once(text, netlist, run_dir, name)
    if isinstance(r, bench.BenchError):
        raise r
    return r


@dataclass
class Sim:
    """What one deck gave: per Switch the internal energies of the output's rising and falling
    edges (J) and the input capacitances of the rising and falling ramps (F); per state the
    leakage (W)."""
    energy: dict = field(default_factory=dict)    # Switch -> {"rise": J, "fall": J}
    cap: dict = field(default_factory=dict)       # Switch -> {"rise": F, "fall": F}
    leakage: dict = field(default_factory=dict)   # state key -> W
    window: float = 0.0
    unsettled: list = field(default_factory=list)


def simulate(cell, netlist, ports, inputs, outputs, functions, corner, lib, switches, model_lib,
             run_dir):
    vdd = float(corner["vdd"])
    switches = sorted(set(switches), key=lambda s: (s.related, s.out, s.side, s.slew, s.load))
    states = [_state_key(e) for e in boolfn.states_where(None, inputs, {})]
    trees = {o: boolfn.parse(f) for o, f in functions.items()}
    ramp = max([max(bench.ramp_time(s.slew, lib, "rise"), bench.ramp_time(s.slew, lib, "fall"))
                for s in switches] or [0.0])
    window = E_WINDOW_MIN + ramp + E_WINDOW_PER_F * max([s.load for s in switches] or [0.0])
    for attempt in range(E_TRIES):
        text, (t_rise, t_fall, t_end) = deck(cell, netlist, ports, inputs, outputs, corner, lib,
                                             switches, states, model_lib, window)
        meas = _run(text, netlist, Path(run_dir), f"energy_{cell}")
        sim = Sim(window=window)
        for n, st in enumerate(states):
            need = [f"pd{n}", f"pg{n}"] + [f"pt{n}_{m}" for m in range(len(st))]
            if any(k not in meas for k in need):
                raise bench.BenchError(f"ngspice did not measure static state {st} of {cell}")
            p = -vdd * meas[f"pd{n}"]
            p += sum(-vdd * meas[f"pt{n}_{m}"] for m, (q, b) in enumerate(st) if b)
            sim.leakage[st] = p
        rails = {st: (-vdd * meas[f"pd{n}"], vdd * meas[f"pg{n}"]) for n, st in enumerate(states)}
        for k, s in enumerate(switches):
            need = [f"{x}_{k}" for x in ("o0", "o1", "o2", "qr", "qf", "dr", "df", "gr", "gf")]
            if any(x not in meas for x in need):
                raise bench.BenchError(f"ngspice did not measure switching instance {k} of {cell}")
            side = dict(s.side)
            y1 = boolfn.evaluate(trees[s.out], dict(side, **{s.related: 1}))
            y0 = boolfn.evaluate(trees[s.out], dict(side, **{s.related: 0}))
            want = [y0, y1, y0]
            got = [meas[f"o{e}_{k}"] for e in range(3)]
            if any(abs(g - w * vdd) > SETTLE * vdd for g, w in zip(got, want)):
                sim.unsettled.append((s, got, want))
            e = {}
            for edge, (d, g, t0, t1, rel) in (("r", ("dr", "gr", t_rise, t_fall, 1)),
                                               ("f", ("df", "gf", t_fall, t_end, 0))):
                st = _state_key(dict(side, **{s.related: rel}))
                p_vdd, p_vss = rails[st]
                e_vdd = -vdd * meas[f"{d}_{k}"] - p_vdd * (t1 - t0)
                e_vss = vdd * meas[f"{g}_{k}"] - p_vss * (t1 - t0)
                e[edge] = (e_vdd + e_vss) / 2 - s.load * vdd * vdd / 2
            # the output rises after the input edge that takes it to 1
            sim.energy[s] = {"rise": e["r"] if y1 else e["f"], "fall": e["f"] if y1 else e["r"]}
            sim.cap[s] = {"rise": -meas[f"qr_{k}"] / vdd, "fall": meas[f"qf_{k}"] / vdd}
        if not sim.unsettled:
            return sim
        window *= 2
    s, got, want = sim.unsettled[0]
    raise bench.BenchError(f"{cell}: output {s.out} not within {SETTLE * 100:g} % of its rail at "
                           f"the end of a {window / 2 * 1e9:.1f} ns window after {E_TRIES} tries "
                           f"(slew {s.slew * 1e9:g} ns, load {s.load * 1e12:g} pF: {got} V, "
                           f"wanted levels {want})")


# ---- the check -----------------------------------------------------------------------------------

@dataclass
class Check:
    kind: str          # internal_power | leakage_power | capacitance
    entry: str         # e.g. "A->Y rise_power [0][0]", "when !A", "A rise_capacitance_range min"
    table_value: float
    sim_value: float
    allowed: float
    ok: bool
    unit: str          # fJ, pW, fF (display)


UNITS = {"internal_power": ("fJ", 1e-15), "leakage_power": ("pW", 1e-12),
         "capacitance": ("fF", 1e-15)}


@dataclass
class Result:
    lib: Path
    cell: str
    corner: str
    checks: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures and bool(self.checks)

    def missed(self, kind=None):
        return [c for c in self.checks if not c.ok and (kind is None or c.kind == kind)]

    def summary(self):
        head = (f"{self.lib}: {self.cell} energy and charge @ {self.corner}: "
                + ("PASS" if self.ok else f"FAIL ({len(self.failures)})"))
        rows = []
        for c in self.checks:
            u, f = UNITS[c.kind][0], UNITS[c.kind][1]
            pct = 100 * (c.sim_value / c.table_value - 1) if c.table_value else float("nan")
            rows.append(f"  {c.kind:14s} {c.entry:38s} table {c.table_value / f:10.5g} {u}  "
                        f"sim {c.sim_value / f:10.5g} {u}  {pct:+7.2f} %  "
                        f"{'ok' if c.ok else 'MISS'}")
        return "\n".join([head] + rows + ["  " + x for x in self.failures])


def _norm(i, n, what):
    j = i + n if i < 0 else i
    if not 0 <= j < n:
        raise bench.BenchError(f"{what} index {i} is outside a table of {n}")
    return j


def plan(lib, cell, points):
    """What to simulate for `cell`: (switches, timing grids {(related, out): (side, slews,
    loads)}, power entries [(PowerArc, table, (i, j), Switch)], failures)."""
    cg = libread.cell(lib, cell)
    inputs, outputs, functions = libread.directions(cg)
    failures = []
    for o, f in functions.items():
        if not f:
            raise libread.LibertyError(f"{lib.path}: {cell}/{o} has no function")
    switches, grids, entries = [], {}, []
    for o in outputs:
        for r in inputs:
            if not boolfn.depends(functions[o], inputs, r):
                continue
            try:
                arc = libread.arc(lib, cell, o, r, ["cell_rise"])
            except libread.LibertyError as e:
                failures.append(f"no timing arc {r}->{o} to take the capacitance grid from ({e})")
                continue
            side = _state_key(boolfn.sensitizing(functions[o], inputs, r, arc.when))
            t = arc.tables["cell_rise"]
            grids[(r, o)] = (side, [float(x) for x in t.slews], [float(x) for x in t.loads])
            switches += [Switch(r, o, side, float(s), float(c)) for s in t.slews for c in t.loads]
    seen = set()
    for pa in libread.internal_power(lib, cell):
        if pa.pin not in outputs:
            failures.append(f"internal_power of input pin {pa.pin} (related {pa.related}): the "
                            f"bench checks output pins only")
            continue
        if pa.related not in inputs or not boolfn.depends(functions[pa.pin], inputs, pa.related):
            failures.append(f"internal_power {pa.related}->{pa.pin}: {pa.pin} does not follow "
                            f"{pa.related}; the bench checks switching arcs only")
            continue
        seen.add((pa.related, pa.pin))
        for n in ("rise_power", "fall_power"):
            if n not in pa.tables:
                failures.append(f"internal_power {pa.related}->{pa.pin} has no {n}")
        side = _state_key(boolfn.sensitizing(functions[pa.pin], inputs, pa.related, pa.when))
        for n, t in pa.tables.items():
            for (i, j) in points:
                ii, jj = _norm(i, len(t.slews), "slew"), _norm(j, len(t.loads), "load")
                sw = Switch(pa.related, pa.pin, side, float(t.slews[ii]), float(t.loads[jj]))
                switches.append(sw)
                entries.append((pa, n, (ii, jj), sw))
    for key in sorted(set(grids) - seen):
        failures.append(f"no internal_power group for the arc {key[0]}->{key[1]}")
    return inputs, outputs, functions, switches, grids, entries, failures


def check(lib_path, cell, corner, points, tolerance, netlist=None, run_dir=None,
          model_lib="cornerMOShv.lib"):
    """Internal power at the `points` (index pairs into each power table), leakage of every
    `when` state and cell_leakage_power, and each input pin's capacitances, against the bench's
    own simulation.  tolerance: {kind: {"rel": r, "floor": SI value}}."""
    lib = libread.read(lib_path)
    netlist = Path(netlist or bench.REPO / "build" / "pex" / f"{cell}.spice")
    if not netlist.exists():
        raise bench.BenchError(f"extracted netlist {netlist} does not exist (run `make pex`)")
    ports = bench.subckt_ports(netlist.read_text(), cell)
    res = Result(lib=Path(lib_path), cell=cell, corner=corner["name"])
    vdd = float(corner["vdd"])
    res.failures += bench.corner_mismatch(lib, corner)
    inputs, outputs, functions, switches, grids, entries, fails = plan(lib, cell, points)
    res.failures += fails
    if not switches and inputs:
        res.failures.append(f"{cell}: no switching arc to simulate")
        return res
    # a cell without inputs (a tie cell) has its leakage checked only: one static state
    run_dir = Path(run_dir or bench.REPO / "build" / "run" / "resim" / f"energy_{cell}_{corner['name']}")
    sim = simulate(cell, netlist, ports, inputs, outputs, functions, corner, lib, switches,
                   model_lib, run_dir)

    def add(kind, entry, tv, sv):
        tol = tolerance[kind]
        rel, floor = float(tol["rel"]), float(tol["floor"])
        allowed = allowance(tv, rel, floor)
        ok = within(sv, tv, rel, floor)
        res.checks.append(Check(kind, entry, tv, sv, allowed, ok, UNITS[kind][0]))
        if not ok:
            res.failures.append(miss(f"{kind} {entry}", tv, sv, allowed, *UNITS[kind]))

    # internal power
    for pa, n, (i, j), sw in entries:
        t = pa.tables[n]
        add("internal_power", f"{pa.related}->{pa.pin} {n} [{i}][{j}]"
            + (f" when {pa.when}" if pa.when else ""),
            float(t.values[i, j]), sim.energy[sw][n.split("_")[0]])
    # leakage
    clp, states = libread.leakage(lib, cell)
    for w, v, key in ([] if not inputs and not states else match_leakage(
            cell, states, sim.leakage,
            lambda w: [_state_key(x) for x in boolfn.states_where(w, inputs, functions)],
            res.failures, "input state", "input states (the bench checks one state per group)",
            lambda key: str(dict(key)))):
        # (a cell without inputs, a tie cell, has one state: its cell_leakage_power alone)
        add("leakage_power", f"when {w}", v, sim.leakage[key])
    if clp is None:
        res.failures.append(f"{cell} has no cell_leakage_power")
    else:
        mean = sum(sim.leakage.values()) / len(sim.leakage)
        add("leakage_power", "cell_leakage_power (mean of states)", clp, mean)
    # input capacitance
    caps = libread.capacitances(lib, cell)
    for p in inputs:
        rise = [sim.cap[Switch(p, o, side, s, c)]["rise"]
                for (r, o), (side, slews, loads) in grids.items() if r == p
                for s in slews for c in loads]
        fall = [sim.cap[Switch(p, o, side, s, c)]["fall"]
                for (r, o), (side, slews, loads) in grids.items() if r == p
                for s in slews for c in loads]
        d = caps.get(p, {})
        if "capacitance" not in d:
            res.failures.append(f"input pin {p} has no capacitance")
        if not rise:
            res.failures.append(f"input pin {p} drives no timing arc: no capacitance grid")
            continue
        mr, mf = sum(rise) / len(rise), sum(fall) / len(fall)
        want = {"capacitance": (mr + mf) / 2, "rise_capacitance": mr, "fall_capacitance": mf}
        for k, sv in want.items():
            if k in d:
                add("capacitance", f"{p} {k}", d[k], sv)
        for k, vals in (("rise_capacitance_range", rise), ("fall_capacitance_range", fall)):
            if k in d:
                add("capacitance", f"{p} {k} min", d[k][0], min(vals))
                add("capacitance", f"{p} {k} max", d[k][1], max(vals))
    return res


def simulate_grid(lib_path, cell, corner, netlist=None, run_dir=None, model_lib="cornerMOShv.lib"):
    """The bench's own figures over each timing arc's full grid, for a reference Liberty:
    {"power": {(related, out): {"rise_power": [[J]], "fall_power": [[J]]}},
     "leakage": {state key: W}, "cap": {pin: {attribute: F or (min, max)}}}."""
    lib = libread.read(lib_path)
    netlist = Path(netlist or bench.REPO / "build" / "pex" / f"{cell}.spice")
    ports = bench.subckt_ports(netlist.read_text(), cell)
    inputs, outputs, functions, switches, grids, _, fails = plan(lib, cell, [])
    if not grids:
        raise bench.BenchError(f"{cell}: {fails}")
    run_dir = Path(run_dir or bench.REPO / "build" / "run" / "resim" / f"egrid_{cell}_{corner['name']}")
    sim = simulate(cell, netlist, ports, inputs, outputs, functions, corner, lib, switches,
                   model_lib, run_dir)
    out = {"power": {}, "leakage": dict(sim.leakage), "cap": {}}
    charge = {}
    for (r, o), (side, slews, loads) in grids.items():
        out["power"][(r, o)] = {
            f"{e}_power": [[sim.energy[Switch(r, o, side, s, c)][e] for c in loads] for s in slews]
            for e in ("rise", "fall")}
        q = charge.setdefault(r, {"rise": [], "fall": []})
        for e in ("rise", "fall"):
            q[e] += [sim.cap[Switch(r, o, side, s, c)][e] for s in slews for c in loads]
    for r, q in charge.items():
        mr, mf = sum(q["rise"]) / len(q["rise"]), sum(q["fall"]) / len(q["fall"])
        out["cap"][r] = {"capacitance": (mr + mf) / 2, "rise_capacitance": mr,
                         "fall_capacitance": mf,
                         "rise_capacitance_range": (min(q["rise"]), max(q["rise"])),
                         "fall_capacitance_range": (min(q["fall"]), max(q["fall"]))}
    return out
