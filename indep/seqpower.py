"""The clock pin's internal_power of a clock-gated double-edge flop (a cell whose cells/<cell>/
cell.yaml has `clock_gated:`, read as data: the cell's statement that its CLK pin's power is
split by D = Q and D != Q): both groups, re-simulated with the bench's own decks.

The figure's definition is the contract's (tech/spec.yaml seq_contract clock_power_load_pf, the
statement the characterizer reads too): the output loaded with clock_power_load_pf; per CLK slew
of the Liberty's tables (gate.yaml power_points' slew indices)

- `when` D = Q: per edge kind the mean energy of the edges that keep the state, one in each state
  (so one at each level of the internal clock, which moves only at a capture), on the contract's
  steady program (seq_contract clock_steady_edges: D = 0, 0, 0, 1, 1, 1, edges 1, 2 keep state
  0, 3 captures, 4, 5 keep state 1; a kept edge's energy depends on the edge before it, so the
  program is the contract's, not the bench's);
- `when` D != Q: the group holds that edge kind's mean capture energy (both output directions)
  less the mean over every capture, which the output's internal_power related to CLK holds (the
  mean of its rise_power and fall_power at the load): checked as the sum a power tool adds for a
  capture, the D != Q entry plus that mean, against the simulated mean capture energy of the edge
  kind on the contract's CLK->Q program (seq_contract clkq_edges, edges 1, 2, 4, 5 capture).  The
  group alone is the difference of the two edge kinds' captures, about 1 fJ of 300 fJ on the
  stand-in, which the characterizer's 10 ps step moves by up to 0.12 fJ (its 5 ps and 2 ps
  agree within 0.004 fJ): below the energy tolerance's 0.1 fJ floor it is not resolved alone.

Energy of an edge (the library's split, as energy.py): (E_VDD + E_VSS) / 2 - C_load VDD^2 / 2 (the
load term only when the output switches), E_VDD = VDD x the charge out of the instance's own VDD
source from the edge's start over its window, E_VSS = VDD x the charge from its VSS pin into its
own 0 V source, each less that rail's static current (its mean over the window's last STATIC)
x the window.  The window is the bench's (bench.WINDOW_MIN + the slowest ramp + WINDOW_PER_F x
the load), D moving when it ends and settled the contract's long setup before the next edge; the
output must end it within SETTLE of its rail (else the window is doubled, E_TRIES in all).
Every instance in a deck of its own; the reset (if any) on the instance's own VDD (released).
A figure passes when |sim - table| <= max(rel |table|, floor) with gate.yaml
energy_tolerance.internal_power, the energy gate's tolerance.
"""
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import bench, energy, libread, seqleak
from .libread import outval
from .seq import T0, T_PU, TMAX_CLKQ, Wave, run

STATIC = 0.5e-9          # a rail's static current: its mean over the window's last 0.5 ns
SETTLE = 0.001           # the output within 0.1 % of VDD of its rail at a window's end
E_TRIES = 3
KINDS = ("rise_power", "fall_power")


def clock_gated(cell):
    """True when the cell's cell.yaml says its CLK pin's power is split by D = Q / D != Q."""
    p = bench.REPO / "cells" / cell / "cell.yaml"
    if not p.exists():
        raise bench.BenchError(f"{p} does not exist")
    return (yaml.safe_load(p.read_text()) or {}).get("clock_gated") is not None


def clock_load():
    """F: the output load of the CLK pin's internal_power (seq_contract clock_power_load_pf)."""
    v = bench.spec_entry("seq_contract", "clock_power_load_pf")
    try:
        v = float(v) * 1e-12
    except (TypeError, ValueError):
        raise bench.BenchError(f"tech/spec.yaml seq_contract.clock_power_load_pf: bad entry "
                               f"{v!r}") from None
    if not v > 0:
        raise bench.BenchError("tech/spec.yaml seq_contract.clock_power_load_pf must be positive")
    return v


def steady_program(ct):
    """The D each edge of the steady instance takes (seq_contract clock_steady_edges), its edge
    kinds those of the CLK->Q program (the bench's instances share the edge timeline)."""
    prog = bench.spec_entry("seq_contract", "clock_steady_edges")
    try:
        kinds = tuple({"R": "rise", "F": "fall"}[str(e)] for e, _ in prog)
        ds = tuple(d for _, d in prog)
    except (TypeError, ValueError, KeyError):
        raise bench.BenchError(f"tech/spec.yaml seq_contract.clock_steady_edges: bad entry "
                               f"{prog!r}") from None
    if kinds != tuple(ct.edges) or any(d not in (0, 1) or isinstance(d, bool) for d in ds):
        raise bench.BenchError(f"tech/spec.yaml seq_contract.clock_steady_edges {prog!r}: the "
                               f"edges must be the CLK->Q program's ({ct.edges}), each D 0 or 1")
    kept = [n for n in range(1, len(ds)) if ds[n] == ds[n - 1]]
    if sorted((ct.edges[n], ds[n]) for n in kept) != \
            sorted((e, v) for e in ("rise", "fall") for v in (0, 1)):
        raise bench.BenchError(f"tech/spec.yaml seq_contract.clock_steady_edges {prog!r} must "
                               f"keep each state on each edge kind once")
    return ds


@dataclass
class Table1:
    slews: list        # s
    values: list       # J


def table1(lib, g, name):
    """A one-index internal_power table (index_1 the pin's transition) of group g, in s and J."""
    tabs = g.get_groups(name)
    if len(tabs) != 1:
        raise libread.LibertyError(f"internal_power group holds {len(tabs)} '{name}' tables "
                                   f"(one expected)")
    tab = tabs[0]
    tname = libread.text(tab.args[0]) if tab.args else None
    tpl = libread._template(lib, tname, "power_lut_template") \
        if tname and tname != "scalar" else None
    i1 = libread._index(tab, tpl, "index_1")
    vals = tab.get_array("values").ravel()
    if len(vals) != len(i1):
        raise libread.LibertyError(f"'{name}' has {len(vals)} values for {len(i1)} indices")
    return Table1([float(x) * lib.time_s for x in i1], [float(v) * lib.energy_j for v in vals])


def groups(lib, cell, sc):
    """{"gated" | "enabled": (when, {kind: Table1})} of the CLK pin, and failures: the D = Q and
    D != Q groups (each `when` must name exactly the reset-released states with D equal to /
    different from the output)."""
    fails, out = [], {}
    pin = libread.pins(libread.cell(lib, cell)).get(sc.clock)
    if pin is None:
        return out, [f"{cell} has no pin {sc.clock}"]
    rel = [st for st in seqleak.states(sc)
           if not sc.reset or st.rst == 1 - sc.reset_active]
    want = {"gated": {st for st in rel if st.d == outval(sc, st.iq)},
            "enabled": {st for st in rel if st.d != outval(sc, st.iq)}}
    for g in pin.get_groups("internal_power"):
        w = libread.text(g.get("when"))
        if not w:
            fails.append(f"{sc.clock} internal_power without when (a clock-gated flop's groups "
                         f"are D = Q and D != Q)")
            continue
        try:
            got = set(seqleak.states_where(sc, w))
        except Exception as e:          # the reader's error names the `when`
            fails.append(f"{sc.clock} internal_power when {w}: {e}")
            continue
        key = next((k for k, v in want.items() if got == v), None)
        if key is None:
            fails.append(f"{sc.clock} internal_power when {w}: names neither D = "
                         f"{sc.out} nor D != {sc.out} (with the reset released)")
        elif key in out:
            fails.append(f"{sc.clock} internal_power: two groups for {key} "
                         f"({out[key][0]}, {w})")
        else:
            try:
                out[key] = (w, {k: table1(lib, g, k) for k in KINDS})
            except libread.LibertyError as e:
                fails.append(f"{sc.clock} internal_power when {w}: {e}")
    for k, what in (("gated", "D = Q"), ("enabled", "D != Q")):
        if k not in out:
            fails.append(f"{sc.clock} has no internal_power group when {what} (a clock-gated "
                         f"flop's clock pin)")
    return out, fails


def _deck(cell, netlist, ports, sc, corner, model_lib, s, load, d_seq, win_extra, tmax, ct, lib):
    """One instance on CLK edges of the contract's kinds (ct.edges) taking D = d_seq: the deck
    text, each edge's (start, window end), and the measure names."""
    vdd = float(corner["vdd"])
    rc = {e: bench.ramp_time(s, lib, e) for e in ("rise", "fall")}
    rd = {e: bench.ramp_time(ct.d_slew, lib, e) for e in ("rise", "fall")}
    ramp = max(list(rc.values()) + list(rd.values()))
    win = (bench.WINDOW_MIN + ramp + bench.WINDOW_PER_F * load) * win_extra
    phase = win + ramp + ct.long_setup
    edges = ct.edges
    clk, d = Wave(vdd if edges[0] == "fall" else 0.0), Wave(vdd * d_seq[0])
    times = []
    for n, e in enumerate(edges):
        t = T0 + n * phase
        clk.ramp(t, vdd if e == "rise" else 0.0, rc[e])
        times.append((t, t + win))
        if n + 1 < len(edges) and d_seq[n + 1] != d_seq[n]:
            d.ramp(t + win, vdd * d_seq[n + 1], rd["rise" if d_seq[n + 1] else "fall"])
    bench.check_seq_ports(cell, netlist, ports, sc)
    nodes = {"VDD": "vdd", "VSS": "vss", sc.clock: "c", sc.data: "d", sc.out: "q"}
    if sc.reset:
        nodes[sc.reset] = "vdd" if sc.reset_active == 0 else "vss"
    L = [f"* indep seqpower: {cell} at {corner['models']} {vdd} V {corner['temp']} C",
         f".lib {model_lib} {corner['models']}",
         f".include {Path(netlist).resolve()}",
         f".temp {corner['temp']}",
         f"Vdd vdd 0 PWL(0 0 {T_PU:.6g} {vdd})", "Vss vss 0 0",
         f"Vc c 0 {clk.spice()}", f"Vd d 0 {d.spice()}",
         "X0 " + " ".join(nodes[p] for p in ports) + f" {cell}",
         f"Cl q 0 {load:.6g}",
         f".tran {tmax / 2:.3g} {times[-1][1] + 0.1e-9:.12g} 0 {tmax:.3g} uic"]
    for n, (t0, t1) in enumerate(times[1:], start=1):
        L += [f".meas tran ev{n} INTEG i(Vdd) FROM={t0:.12g} TO={t1:.12g}",
              f".meas tran eg{n} INTEG i(Vss) FROM={t0:.12g} TO={t1:.12g}",
              f".meas tran av{n} AVG i(Vdd) FROM={t1 - STATIC:.12g} TO={t1:.12g}",
              f".meas tran ag{n} AVG i(Vss) FROM={t1 - STATIC:.12g} TO={t1:.12g}",
              f".meas tran qb{n} FIND v(q) AT={t0 - 1e-12:.12g}",
              f".meas tran qa{n} FIND v(q) AT={t1:.12g}"]
    return "\n".join(L + [".end", ""]), times


def edge_energies(cell, netlist, ports, sc, corner, model_lib, run_dir, s, load, d_seq, ct, lib,
                  name):
    """[(edge kind, output switched, J)] of edges 1..5 of one instance taking D = d_seq (the
    window doubled until every edge's output ends within SETTLE of its rail)."""
    vdd = float(corner["vdd"])
    for tries in range(E_TRIES):
        x = 2 ** tries
        text, times = _deck(cell, netlist, ports, sc, corner, model_lib, s, load, d_seq, x,
                            TMAX_CLKQ[0], ct, lib)
        m = run(lambda tm, x=x: _deck(cell, netlist, ports, sc, corner, model_lib, s, load,
                                      d_seq, x, tm, ct, lib)[0],
                netlist, run_dir, f"{name}_w{x}", TMAX_CLKQ)
        out, short = [], []
        for n in range(1, len(times)):
            vals = {k: m.get(f"{k}{n}") for k in ("ev", "eg", "av", "ag", "qb", "qa")}
            if any(v is None for v in vals.values()):
                raise bench.BenchError(f"{cell} {name}: ngspice gave no value for edge {n} "
                                       f"({vals})")
            want = outval(sc, d_seq[n])
            before = outval(sc, d_seq[n - 1])
            if abs(vals["qa"] - want * vdd) > SETTLE * vdd:
                short.append(n)
            if bench.level(vals["qb"], vdd) != str(before):
                raise bench.BenchError(f"{cell} {name}: the output is {vals['qb']:.3g} V before "
                                       f"edge {n}, not {before}")
            w = times[n][1] - times[n][0]
            e_vdd = -(vals["ev"] - vals["av"] * w) * vdd
            e_vss = (vals["eg"] - vals["ag"] * w) * vdd
            sw = want != before
            out.append((ct.edges[n], sw, (e_vdd + e_vss) / 2 - (load * vdd * vdd / 2 if sw
                                                                else 0.0)))
        if not short:
            return out
    raise bench.BenchError(f"{cell} {name}: the output is not within {SETTLE:.1%} of its rail "
                           f"at the end of edges {short} after {E_TRIES} windows")


def simulate(cell, netlist, ports, sc, corner, lib, slews, ct, model_lib, run_dir):
    """{slew: {"gated" | "enabled" | "capture": {"rise_power" | "fall_power": J}}} (module
    docstring; "capture": the edge kind's mean capture energy)."""
    load = clock_load()
    out = {}
    for s in slews:
        tag = f"{cell}_{s * 1e12:.0f}ps"
        gated = edge_energies(cell, netlist, ports, sc, corner, model_lib, run_dir, s, load,
                              steady_program(ct), ct, lib, f"clkpow_gated_{tag}")
        capt = edge_energies(cell, netlist, ports, sc, corner, model_lib, run_dir, s, load,
                             ct.capture, ct, lib, f"clkpow_capture_{tag}")
        r = {"gated": {}, "enabled": {}, "capture": {}}
        every = [e for _, sw, e in capt if sw]
        for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            g = [e for k, sw, e in gated if k == edge and not sw]
            c = [e for k, sw, e in capt if k == edge and sw]
            if len(g) != 2 or len(c) != 2:
                raise bench.BenchError(f"{cell}: {len(g)} gated and {len(c)} capturing {edge} "
                                       f"edges (2 each expected: the programs)")
            r["gated"][kind] = sum(g) / 2
            r["enabled"][kind] = sum(c) / 2 - sum(every) / len(every)
            r["capture"][kind] = sum(c) / 2
        out[s] = r
    return out


def out_arc(lib, cell, sc, load_index_of):
    """({slew s: the mean of rise_power and fall_power (J) at the load load_index_of (F)} of the
    output's internal_power related to the clock, or None; failures)."""
    pin = libread.pins(libread.cell(lib, cell)).get(sc.out)
    gs = [g for g in (pin.get_groups("internal_power") if pin is not None else [])
          if libread.text(g.get("related_pin")) == sc.clock and not g.get("when")]
    if len(gs) != 1:
        return None, [f"{sc.out}: {len(gs)} internal_power groups related to {sc.clock} "
                      f"(one expected: a capture's energy)"]
    try:
        t = {k: libread.table(lib, gs[0], k, power=True) for k in KINDS}
    except libread.LibertyError as e:
        return None, [f"{sc.out} internal_power related to {sc.clock}: {e}"]
    loads = list(t["rise_power"].loads)
    hit = [n for n, c in enumerate(loads) if abs(c - load_index_of) <= 1e-6 * load_index_of]
    if not hit:
        return None, [f"{sc.out} internal_power related to {sc.clock}: no load "
                      f"{load_index_of * 1e12:g} pF (seq_contract clock_power_load_pf) in "
                      f"{[c * 1e12 for c in loads]}"]
    n = hit[0]
    return {float(s): (t["rise_power"].values[i, n] + t["fall_power"].values[i, n]) / 2
            for i, s in enumerate(t["rise_power"].slews)}, []


def check_into(res, check_cls, lib, cell, corner, cfg, netlist, run_dir, model_lib, ct):
    """The CLK pin's two internal_power groups of a clock-gated flop at gate.yaml power_points'
    slew indices, added to `res` (an indep.seq Result) as checks of kind 'clock_power'."""
    sc = libread.seq_cell(lib, cell)
    gs, fails = groups(lib, cell, sc)
    res.failures += fails
    if not gs:
        return None
    tol = cfg["energy_tolerance"]["internal_power"]
    rel, floor = float(tol["rel"]), float(tol["floor"])
    ports = bench.subckt_ports(Path(netlist).read_text(), cell)
    idx = sorted({i for i, _ in cfg["power_points"]})
    pts = {}
    for key, (w, tabs) in gs.items():
        for kind, t in tabs.items():
            for i in idx:
                j = i + len(t.slews) if i < 0 else i
                if not 0 <= j < len(t.slews):
                    raise bench.BenchError(f"power_points slew index {i} is outside a table of "
                                           f"{len(t.slews)}")
                pts[(key, w, kind, j)] = (t.slews[j], t.values[j])
    sim = simulate(cell, netlist, ports, sc, corner, lib, sorted({s for s, _ in pts.values()}),
                   ct, model_lib, Path(run_dir) / "clkpow")
    qarc, qfail = out_arc(lib, cell, sc, load_index_of=clock_load())
    res.failures += qfail
    for (key, w, kind, j), (s, tv) in sorted(pts.items()):
        entry = f"{sc.clock} internal_power when {w} {kind} [{j}]"
        if key == "gated":
            sv = sim[s][key][kind]
        else:
            # the sum a power tool adds for a capture: this entry and the output's arc (the
            # mean of its rise and fall) at the slew and the clock power load
            if qarc is None:
                continue
            q = next((v for k, v in qarc.items() if abs(k - s) <= 1e-6 * s), None)
            if q is None:
                res.failures.append(f"{entry}: the output's internal_power related to "
                                    f"{sc.clock} has no slew {s * 1e9:g} ns")
                continue
            tv, sv = tv + q, sim[s]["capture"][kind]
            entry += f" + {sc.out} internal_power related {sc.clock} (mean) at " \
                     f"{clock_load() * 1e12:g} pF"
        allowed = energy.allowance(tv, rel, floor)
        ok = energy.within(sv, tv, rel, floor)
        res.checks.append(check_cls("clock_power", entry, tv, sv, allowed, ok, floor))
        if not ok:
            res.failures.append(energy.miss(entry, tv, sv, allowed, "fJ", 1e-15))
    return sim
