"""The independent re-simulation bench: one Liberty arc against ngspice on the extracted netlist.

Each (slew, load) point asked has a deck of its own: one instance of the cell (ports matched by
name from the netlist's .subckt line), side inputs tied so that the output follows the related pin
(from the Liberty function, and its `when` if any), a capacitor of the table's load on the
output, and on the related pin a linear PWL ramp whose time between the Liberty slew thresholds
equals the table's slew index (times slew_derate_from_library):

    0 ... T_SETTLE: input low;  then a rising ramp;  held until t_fall;  then a falling ramp;
    held to the end.

ngspice .meas gives, for each point, the output levels before the rise, before the fall and at
the end (the observed sense: negative_unate is 1, 0, 1), and the delays (input threshold to output
threshold, both from the Liberty, 50 % here) and output transitions (between the slew thresholds,
divided by the derate) after each input edge.  The observed sense must equal the Liberty's
timing_sense; cell_rise / rise_transition are compared with the output's rising edge, wherever
the input edge that makes it is, and cell_fall / fall_transition with the falling one.

A table value passes when |sim - table| <= max(rel * |table|, abs) (5 % and 2 ps in gate.yaml).
"""
import hashlib
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
import yaml

import toolslots     # the run's bound on tool processes (standalone: no lurdet code)

from . import boolfn
from . import libread

REPO = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

T_SETTLE = 0.5e-9        # input held low before the rising ramp
WINDOW_MIN = 3e-9        # time after each ramp for the output to settle, plus the ramp ...
WINDOW_PER_F = 3e4       # ... plus 30 ns per pF of the largest load; the level checks (10 % /
                         # 90 % of VDD before the next edge) fail a point that did not settle
TMAX = 2e-12             # largest time step ngspice may take
LOW, HIGH = 0.10, 0.90   # levels: below 10 % of VDD is 0, above 90 % is 1


class BenchError(RuntimeError):
    """The bench could not run (missing tool, kit, netlist, bad input)."""


# The flops' Liberty contract (seq_contract) and the conditions its figures are made in
# (char_seq): tech/spec.yaml, read here as data, the one statement the characterizer and the
# sequential gate read too (this bench shares no code with them)
SPEC = REPO / "tech" / "spec.yaml"


@lru_cache(None)
def spec():
    if not SPEC.exists():
        raise BenchError(f"{SPEC} does not exist (the flops' Liberty contract)")
    return yaml.safe_load(SPEC.read_text()) or {}


def spec_entry(section, key):
    """tech/spec.yaml section.key; a missing section or key is a BenchError (no default)."""
    sec = spec().get(section)
    if not isinstance(sec, dict) or key not in sec:
        raise BenchError(f"tech/spec.yaml has no {section}.{key} (the double-edge flops' Liberty "
                         f"contract the bench checks against)")
    return sec[key]


def within(sim, table, rel=0.05, abs_s=2e-12):
    """The gate's comparison: |sim - table| <= max(rel * |table|, abs_s)."""
    return abs(sim - table) <= max(rel * abs(table), abs_s)


# ---- netlist -----------------------------------------------------------------------------------

def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    ports = None
    for line in joined.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            if ports is not None:
                raise BenchError(f"subcircuit {name} defined twice")
            ports = [t for t in tok[2:] if "=" not in t]
    if ports is None:
        raise BenchError(f"no '.subckt {name}' in the netlist")
    opened = sum(1 for l in joined.splitlines() if l.split()[:1] and l.split()[0].lower() == ".subckt")
    closed = sum(1 for l in joined.splitlines() if l.split()[:1] and l.split()[0].lower() == ".ends")
    if opened != closed:
        raise BenchError(f"netlist has {opened} .subckt and {closed} .ends")
    return ports


# ---- kit and ngspice ---------------------------------------------------------------------------

def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set (it must hold ihp-sg13g2)")
    p = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not p.exists():
        raise BenchError(f"no {KIT} ngspice .spiceinit under PDK_ROOT={root}")
    return p


def run_ngspice(deck, run_dir, name):
    """ngspice -b in run_dir with the kit's .spiceinit; returns {measure: value} and the log.
    The deck asks for the delay and transition after both input edges; those that the cell's
    sense makes impossible print 'Error: measure ... failed!' in the log, and are not used."""
    exe = shutil.which("ngspice")
    if not exe:
        raise BenchError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # ngspice runs its device models on 2 OpenMP threads unless told otherwise (OMP_NUM_THREADS
    # alone does not do it): one thread per run, set in this run's copy of the kit .spiceinit
    (run_dir / ".spiceinit").write_text(spiceinit().read_text() + "\nset num_threads=1\n")
    (run_dir / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:        # under a tool slot: at most JOBS / make's -jN / nproc tools at once in the run
        p = toolslots.run([exe, "-b", f"{name}.sp"], cwd=run_dir, env=env, capture_output=True,
                          text=True)
    except toolslots.SlotError as e:
        raise BenchError(str(e)) from e
    log = p.stdout + p.stderr
    (run_dir / f"{name}.log").write_text(log)
    if p.returncode != 0:
        raise BenchError(f"ngspice exit {p.returncode} on {run_dir / (name + '.sp')}")
    for bad in ("gmin stepping failed", "source stepping failed", "timestep too small",
                "singular matrix", "could not find", "unknown subckt", "error on line"):
        if bad in log.lower():
            raise BenchError(f"ngspice: '{bad}' in {run_dir / (name + '.log')}")
    meas = {}
    for m in re.finditer(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?[0-9][0-9.]*(?:e[-+]?[0-9]+)?)",
                         log, re.M | re.I):
        meas[m.group(1).lower()] = float(m.group(2))
    return meas, log


# ---- the deck ----------------------------------------------------------------------------------

@dataclass
class Point:
    slew: float     # s, table index
    load: float     # F


def ramp_time(slew, lib, edge):
    """0-100 % time of a linear ramp whose lower-upper threshold time is slew * derate."""
    lo = lib.thresholds[f"slew_lower_threshold_pct_{edge}"]
    hi = lib.thresholds[f"slew_upper_threshold_pct_{edge}"]
    return slew * lib.slew_derate / ((hi - lo) / 100.0)


def deck(cell, netlist, ports, arc, lib, corner, points, model_lib, wave=None, side=None):
    """The deck text and the side-input values (`side`, or the first that sensitizes the arc
    under its `when`); `wave` names a file for the waveforms (wrdata, one time column) for a
    check by hand."""
    vdd = float(corner["vdd"])
    if side is None:
        side = boolfn.sensitizing(arc.function, arc.inputs, arc.related, arc.when)
    th = lib.thresholds
    tr_max = max(max(ramp_time(p.slew, lib, "rise"), ramp_time(p.slew, lib, "fall")) for p in points)
    win = WINDOW_MIN + tr_max + WINDOW_PER_F * max(p.load for p in points)
    t_rise = T_SETTLE
    t_fall = t_rise + tr_max + win
    t_end = t_fall + tr_max + win
    L = [f"* indep resim: {cell} {arc.related}->{arc.pin} at {corner['models']} {vdd} V "
         f"{corner['temp']} C",
         f".lib {model_lib} {corner['models']}",
         f".include {Path(netlist).resolve()}",
         f".temp {corner['temp']}",
         f"Vsupply vdd 0 {vdd}"]
    v = {k: th[k] / 100 * vdd for k in th}
    for k, p in enumerate(points):
        trr, trf = ramp_time(p.slew, lib, "rise"), ramp_time(p.slew, lib, "fall")
        nodes = {"VDD": "vdd", "VSS": "0", arc.related: f"in{k}", arc.pin: f"out{k}"}
        for q, b in side.items():
            nodes[q] = "vdd" if b else "0"
        for q in arc.outputs:
            if q != arc.pin:
                nodes[q] = f"{q.lower()}_open{k}"     # other outputs: unloaded
        check_ports(cell, netlist, ports, nodes)
        L.append(f"Vin{k} in{k} 0 PWL(0 0 {t_rise:.6g} 0 {t_rise + trr:.6g} {vdd} "
                 f"{t_fall:.6g} {vdd} {t_fall + trf:.6g} 0)")
        L.append(f"X{k} " + " ".join(nodes[q] for q in ports) + f" {cell}")
        L.append(f"Cload{k} out{k} 0 {p.load:.6g}")
        o, i = f"v(out{k})", f"v(in{k})"
        eps = 1e-12
        L += [f".meas tran lv0_{k} FIND {o} AT={t_rise - eps:.6g}",
              f".meas tran lv1_{k} FIND {o} AT={t_fall - eps:.6g}",
              f".meas tran lv2_{k} FIND {o} AT={t_end - eps:.6g}"]
        for ie, td, vin in (("r", t_rise, v["input_threshold_pct_rise"]),
                            ("f", t_fall, v["input_threshold_pct_fall"])):
            edge = "RISE" if ie == "r" else "FALL"
            L.append(f".meas tran d{ie}r_{k} TRIG {i} VAL={vin:.6g} {edge}=1 "
                     f"TARG {o} VAL={v['output_threshold_pct_rise']:.6g} RISE=1 TD={td:.6g}")
            L.append(f".meas tran d{ie}f_{k} TRIG {i} VAL={vin:.6g} {edge}=1 "
                     f"TARG {o} VAL={v['output_threshold_pct_fall']:.6g} FALL=1 TD={td:.6g}")
            lo_r, hi_r = v["slew_lower_threshold_pct_rise"], v["slew_upper_threshold_pct_rise"]
            lo_f, hi_f = v["slew_lower_threshold_pct_fall"], v["slew_upper_threshold_pct_fall"]
            L.append(f".meas tran s{ie}r_{k} TRIG {o} VAL={lo_r:.6g} RISE=1 TD={td:.6g} "
                     f"TARG {o} VAL={hi_r:.6g} RISE=1 TD={td:.6g}")
            L.append(f".meas tran s{ie}f_{k} TRIG {o} VAL={hi_f:.6g} FALL=1 TD={td:.6g} "
                     f"TARG {o} VAL={lo_f:.6g} FALL=1 TD={td:.6g}")
    L.append(f".tran {TMAX / 2:.3g} {t_end:.6g} 0 {TMAX:.3g}")
    if wave:
        vecs = " ".join(f"v(in{k}) v(out{k})" for k in range(len(points)))
        L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata {wave} {vecs}", ".endc"]
    L += [".end", ""]
    return "\n".join(L), side


# ---- the check ---------------------------------------------------------------------------------

@dataclass
class Check:
    table: str
    index: tuple
    slew: float
    load: float
    table_value: float
    sim_value: float
    ok: bool


@dataclass
class Result:
    lib: Path
    cell: str
    arc: str
    corner: str
    liberty_sense: str = None
    observed_sense: str = None
    side: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures and bool(self.checks)

    def summary(self):
        head = (f"{self.lib}: {self.cell} {self.arc} @ {self.corner}: sense Liberty "
                f"{self.liberty_sense}, simulated {self.observed_sense}: "
                + ("PASS" if self.ok else f"FAIL ({len(self.failures)})"))
        rows = [f"  {c.table:16s} [{c.index[0]:2d}][{c.index[1]:2d}] slew {c.slew * 1e9:6.3f} ns "
                f"load {c.load * 1e12:6.3f} pF  table {c.table_value * 1e12:9.2f} ps  "
                f"sim {c.sim_value * 1e12:9.2f} ps  {100 * (c.sim_value / c.table_value - 1) if c.table_value else float('nan'):+6.2f} %  "
                f"{'ok' if c.ok else 'MISS'}" for c in self.checks]
        return "\n".join([head] + rows + ["  " + f for f in self.failures])


def level(x, vdd):
    return "0" if x < LOW * vdd else "1" if x > HIGH * vdd else "x"


def _norm_index(i, n, what):
    j = i + n if i < 0 else i
    if not 0 <= j < n:
        raise BenchError(f"{what} index {i} is outside a table of {n}")
    return j


def corner_mismatch(lib, corner):
    """Where the Liberty's nom_voltage / nom_temperature disagree with the bench's corner."""
    out = []
    vdd = float(corner["vdd"])
    if abs(lib.nom_voltage - vdd) > 1e-6:
        out.append(f"Liberty nom_voltage {lib.nom_voltage} V, corner {vdd} V")
    if abs(lib.nom_temperature - float(corner["temp"])) > 1e-6:
        out.append(f"Liberty nom_temperature {lib.nom_temperature} C, corner {corner['temp']} C")
    return out


def check(lib_path, cell, pin, related, corner, points, tables=None, netlist=None, run_dir=None,
          model_lib="cornerMOShv.lib", rel=0.05, abs_s=2e-12, when=None):
    """Re-simulate one arc at the given (slew index, load index) points and compare.  `when`
    picks a conditional arc of a non-unate input; without it, an input with several arcs gives
    its default (non_unate) arc, which is held to the largest of every sensitizing side
    state's simulated value at each point."""
    tables = tables or ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    lib = libread.read(lib_path)
    arc = libread.arc(lib, cell, pin, related, tables, when=when)
    netlist = Path(netlist or REPO / "build" / "pex" / f"{cell}.spice")
    if not netlist.exists():
        raise BenchError(f"extracted netlist {netlist} does not exist (run `make pex`)")
    ports = subckt_ports(netlist.read_text(), cell)
    name_ = f"{related}->{pin}" + (f" when {arc.when}" if arc.when else "")
    res = Result(lib=Path(lib_path), cell=cell, arc=name_, corner=corner["name"],
                 liberty_sense=arc.sense)
    vdd = float(corner["vdd"])
    res.failures += corner_mismatch(lib, corner)
    if arc.timing_type != "combinational":
        res.failures.append(f"timing_type {arc.timing_type}: the bench checks combinational arcs")
    default = arc.sense == "non_unate" and not arc.when
    sides = ([env for env, _ in boolfn.all_sensitizing(arc.function, arc.inputs, related)]
             if default else [None])
    # the (slew, load) values each table holds at each asked index point
    want = []
    for name, t in arc.tables.items():
        for (i, j) in points:
            ii = _norm_index(i, len(t.slews), "slew")
            jj = _norm_index(j, len(t.loads), "load")
            want.append((name, (ii, jj), float(t.slews[ii]), float(t.loads[jj]),
                         float(t.values[ii, jj])))
    uniq = sorted({(s, c) for _, _, s, c, _ in want})
    pts = [Point(s, c) for s, c in uniq]
    run_dir = Path(run_dir or REPO / "build" / "run" / "resim" / f"{cell}_{corner['name']}")
    sims, senses_all = {}, set()      # (table, idx) -> [simulated value per side]
    for n, side in enumerate(sides):
        tag = "" if side is None else "_" + "".join(f"{q}{b}" for q, b in side.items())
        meas = point_meas(cell, netlist, ports, arc, lib, corner, pts, model_lib, side, run_dir,
                          f"{cell}_{related}_{pin}_p{{k}}"
                          + (f"_w{_tag(arc.when)}" if arc.when else "") + tag)
        res.side = meas.pop("side")
        senses = set()
        for k, p in enumerate(pts):
            lv = [meas.get(f"lv{m}_{k}") for m in range(3)]
            if None in lv:
                raise BenchError(f"ngspice did not measure the levels of point {k}")
            lv = "".join(level(x, vdd) for x in lv)
            s_ = {"101": "negative_unate", "010": "positive_unate"}.get(lv)
            if s_ is None:
                res.failures.append(f"slew {p.slew * 1e9:g} ns load {p.load * 1e12:g} pF"
                                    + (f" side {side}" if side else "") + f": output "
                                    f"levels {lv} (before rise, before fall, end) are neither "
                                    f"sense (not settled, or not following {related})")
            senses.add(s_)
        if len(senses) != 1 or None in senses:
            continue
        sense = senses.pop()
        senses_all.add(sense)
        if not default and arc.sense != sense:
            res.failures.append(f"timing_sense {arc.sense} in the Liberty, but the output "
                                f"{'falls' if sense == 'negative_unate' else 'rises'} when "
                                f"{related} rises ({sense})")
        # out rise comes after the input fall (negative) or rise (positive)
        e_or = "f" if sense == "negative_unate" else "r"
        e_of = "r" if sense == "negative_unate" else "f"
        src = {"cell_rise": f"d{e_or}r", "cell_fall": f"d{e_of}f",
               "rise_transition": f"s{e_or}r", "fall_transition": f"s{e_of}f"}
        derate = {"cell_rise": 1.0, "cell_fall": 1.0}
        for name, idx, s, c, tv in want:
            k = uniq.index((s, c))
            key = f"{src[name]}_{k}"
            if key not in meas:
                res.failures.append(f"{name}[{idx[0]}][{idx[1]}]"
                                    + (f" side {side}" if side else "")
                                    + ": ngspice could not measure it")
                continue
            sims.setdefault((name, idx), []).append(meas[key] / derate.get(name, lib.slew_derate))
    res.observed_sense = "/".join(sorted(senses_all)) or "None"
    if default and len(senses_all) == 2:
        res.observed_sense = "non_unate"
    elif default:
        res.failures.append(f"a default non_unate arc, but the sensitizing states gave the "
                            f"senses {sorted(senses_all)} (both expected)")
    for name, idx, s, c, tv in want:
        vals = sims.get((name, idx), [])
        if len(vals) != len(sides):
            continue                       # a failure is already listed
        sv = max(vals)
        ok = within(sv, tv, rel, abs_s)
        res.checks.append(Check(name, idx, s, c, tv, sv, ok))
        if not ok:
            res.failures.append(f"{name}[{idx[0]}][{idx[1]}]: table {tv * 1e12:.2f} ps, "
                                f"simulated {sv * 1e12:.2f} ps"
                                + (f" (the largest of {len(vals)} side states)" if default else "")
                                + f" (off by {(sv - tv) * 1e12:+.2f} ps, allowed "
                                f"{max(rel * abs(tv), abs_s) * 1e12:.2f} ps)")
    return res


def point_meas(cell, netlist, ports, arc, lib, corner, pts, model_lib, side, run_dir, name):
    """The measures of every point of `pts`, each from a deck of its own whose window is the
    point's own (its ramp and load: in one deck every point takes the slowest point's window
    and every time step any point needs), renamed to the point's number k (lv0_k, drf_k, ...);
    "side": the side-input values.  `name` holds {k}, the point's number in the file names."""
    meas = {}
    for k, p in enumerate(pts):
        text, meas["side"] = deck(cell, netlist, ports, arc, lib, corner, [p], model_lib,
                                  side=side)
        got = _run(text, netlist, run_dir, name.format(k=k))
        meas.update({re.sub(r"_0$", f"_{k}", m): v for m, v in got.items()})
    return meas


def _run(text, netlist, run_dir, name):
    """run_once's measures, or its BenchError raised: a deck text runs once per process (the
    Liberty copies of one cell whose indices, thresholds and functions agree share it: the deck
    depends on those, not on the table values)."""
    r = run_once(text, netlist, run_dir, name)
    if isinstance(r, BenchError):
        raise r
    return r


def _tag(when):
    return re.sub(r"[^A-Za-z0-9]+", "_", when.replace("!", "n"))


def simulate_grid(lib_path, cell, pin, related, corner, slews, loads, netlist=None, run_dir=None,
                  model_lib="cornerMOShv.lib"):
    """Simulated tables over a full grid (for a reference Liberty): {table: values[slew][load]}
    in seconds, and the observed sense.  The Liberty supplies units, thresholds and function."""
    lib = libread.read(lib_path)
    arc = libread.arc(lib, cell, pin, related, [])
    netlist = Path(netlist or REPO / "build" / "pex" / f"{cell}.spice")
    ports = subckt_ports(netlist.read_text(), cell)
    pts = [Point(s, c) for s in slews for c in loads]
    run_dir = Path(run_dir or REPO / "build" / "run" / "resim" / f"grid_{cell}_{corner['name']}")
    meas = point_meas(cell, netlist, ports, arc, lib, corner, pts, model_lib, None, run_dir,
                      f"grid_{cell}_p{{k}}")
    vdd = float(corner["vdd"])
    lv = {"".join(level(meas[f"lv{n}_{k}"], vdd) for n in range(3)) for k in range(len(pts))}
    if lv not in ({"101"}, {"010"}):
        raise BenchError(f"grid simulation: output levels {sorted(lv)}")
    neg = lv == {"101"}
    e_or, e_of = ("f", "r") if neg else ("r", "f")
    src = {"cell_rise": f"d{e_or}r", "cell_fall": f"d{e_of}f",
           "rise_transition": f"s{e_or}r", "fall_transition": f"s{e_of}f"}
    out = {}
    for name, key in src.items():
        vals = np.array([meas[f"{key}_{k}"] for k in range(len(pts))]).reshape(len(slews), len(loads))
        out[name] = vals if name.startswith("cell") else vals / lib.slew_derate
    return out, ("negative_unate" if neg else "positive_unate")


def check_ports(cell, netlist, ports, want):
    """The netlist's ports are exactly `want`: the pins the Liberty names and the rails."""
    extra = [p for p in ports if p not in want]
    if extra:
        raise BenchError(f"netlist port(s) {extra} of {cell} are not pins the Liberty names")
    missing = [p for p in want if p not in ports]
    if missing:
        raise BenchError(f"pin(s) {missing} are not ports of {cell} in {netlist}")


def check_seq_ports(cell, netlist, ports, sc):
    """check_ports for a flop: clock, data, output, reset and the rails."""
    check_ports(cell, netlist, ports,
                {"VDD", "VSS", sc.clock, sc.data, sc.out} | ({sc.reset} if sc.reset else set()))


_MEMO = {}
_LOCKS = {}
_GUARD = threading.Lock()


def run_once(text, netlist, run_dir, name):
    """ngspice on one deck text, once per process (the built Liberty, its copy and the tests'
    damaged copies share it): its measures, or the BenchError of a run that stopped (kept too)."""
    key = hashlib.sha256(text.encode() + Path(netlist).read_bytes()
                         + spiceinit().read_bytes()).hexdigest()
    with _GUARD:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _MEMO:
            try:
                _MEMO[key] = run_ngspice(text, run_dir, name)[0]
            except BenchError as e:
                _MEMO[key] = e
        return _MEMO[key]
