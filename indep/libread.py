"""What the bench needs from a Liberty file, read with the liberty-parser package: units,
thresholds, nominal conditions, a cell's pins and function, one timing arc's tables with
their indices (taken from the table, or from its lu_table_template), a cell's internal_power
tables (power_lut_template), leakage_power groups and input pin capacitances; in seconds,
farads, joules and watts."""
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

try:
    from liberty.parser import parse_liberty
except ImportError as e:       # pragma: no cover - a missing package is a clear error
    raise SystemExit(f"indep: the liberty-parser package is not installed ({e})")


class LibertyError(ValueError):
    """A Liberty file the bench cannot read, or that lacks what the check needs."""


def text(v):
    """An attribute value as a plain string (liberty-parser keeps quoted strings escaped)."""
    if v is None:
        return None
    v = getattr(v, "value", v)
    return str(v).strip().strip('"')


TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
VOLT_UNITS = {"1V": 1.0, "1mV": 1e-3, "10mV": 1e-2, "100mV": 1e-1}
LEAK_UNITS = {"1W": 1.0, "1mW": 1e-3, "1uW": 1e-6, "1nW": 1e-9, "100pW": 1e-10, "10pW": 1e-11,
              "1pW": 1e-12, "1fW": 1e-15}
SLEW_VARS = {"input_net_transition", "input_transition_time"}
LOAD_VARS = {"total_output_net_capacitance"}


@dataclass
class Table:
    name: str
    slews: np.ndarray          # s
    loads: np.ndarray          # F
    values: np.ndarray         # s, [slew index][load index]


@dataclass
class Arc:
    cell: str
    pin: str
    related: str
    sense: str
    timing_type: str
    when: str
    function: str
    inputs: list
    outputs: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)


@dataclass
class Library:
    path: Path
    name: str
    time_s: float
    cap_f: float
    nom_voltage: float
    nom_temperature: float
    thresholds: dict           # pct values, keys as in Liberty
    slew_derate: float
    group: object = None
    volt: float = 1.0          # V per voltage_unit
    leak_w: float = None       # W per leakage_power_unit (None: the file states none)

    @property
    def energy_j(self):
        """J per internal_power table unit: voltage_unit x capacitive_load_unit."""
        return self.volt * self.cap_f


THRESHOLD_KEYS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
    "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80,
}


def read(path):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"Liberty file {path} does not exist")
    try:
        g = parse_liberty(path.read_text())
    except Exception as e:
        raise LibertyError(f"{path}: not a readable Liberty file ({type(e).__name__}: {e})")
    if g.group_name != "library":
        raise LibertyError(f"{path}: top group is '{g.group_name}', not 'library'")
    tu = text(g.get("time_unit"))
    if tu not in TIME_UNITS:
        raise LibertyError(f"{path}: time_unit {tu!r} is not one of {sorted(TIME_UNITS)}")
    cu = g.get("capacitive_load_unit")
    try:
        cap = float(cu[0]) * CAP_UNITS[str(cu[1]).strip('"').lower()]
    except (TypeError, KeyError, IndexError, ValueError):
        raise LibertyError(f"{path}: capacitive_load_unit {cu!r} is not (n, ff|pf|nf)")
    for k in ("nom_voltage", "nom_temperature"):
        if g.get(k) is None:
            raise LibertyError(f"{path}: no {k}")
    th = {k: float(g.get(k, d)) for k, d in THRESHOLD_KEYS.items()}
    vu = text(g.get("voltage_unit")) or "1V"
    if vu not in VOLT_UNITS:
        raise LibertyError(f"{path}: voltage_unit {vu!r} is not one of {sorted(VOLT_UNITS)}")
    lu = text(g.get("leakage_power_unit"))
    if lu is not None and lu not in LEAK_UNITS:
        raise LibertyError(f"{path}: leakage_power_unit {lu!r} is not one of {sorted(LEAK_UNITS)}")
    return Library(path=path, name=text(g.args[0]) if g.args else "?", time_s=TIME_UNITS[tu],
                   cap_f=cap, nom_voltage=float(g["nom_voltage"]),
                   nom_temperature=float(g["nom_temperature"]), thresholds=th,
                   slew_derate=float(g.get("slew_derate_from_library", 1.0)), group=g,
                   volt=VOLT_UNITS[vu], leak_w=LEAK_UNITS[lu] if lu else None)


def _template(lib, name, kind="lu_table_template"):
    for t in lib.group.get_groups(kind):
        if t.args and text(t.args[0]) == name:
            return t
    raise LibertyError(f"{lib.path}: no {kind} '{name}'")


def _index(tab, tpl, key):
    if key in tab:
        return tab.get_array(key).ravel()
    if tpl is not None and key in tpl:
        return tpl.get_array(key).ravel()
    raise LibertyError(f"table {tab.group_name} has no {key} (nor has its template)")


def table(lib, tgroup, name, power=False):
    """A table of a timing group (values in s) or, with power=True, of an internal_power group
    (values in J; template from power_lut_template)."""
    tabs = tgroup.get_groups(name)
    if len(tabs) != 1:
        raise LibertyError(f"{tgroup.group_name} group holds {len(tabs)} '{name}' tables "
                           f"(one expected)")
    tab = tabs[0]
    tname = text(tab.args[0]) if tab.args else None
    kind = "power_lut_template" if power else "lu_table_template"
    tpl = _template(lib, tname, kind) if tname and tname != "scalar" else None
    v1 = text(tpl.get("variable_1")) if tpl is not None else "input_net_transition"
    v2 = text(tpl.get("variable_2")) if tpl is not None else "total_output_net_capacitance"
    i1, i2 = _index(tab, tpl, "index_1"), _index(tab, tpl, "index_2")
    vals = tab.get_array("values")
    if vals.shape != (len(i1), len(i2)):
        raise LibertyError(f"'{name}' values are {vals.shape}, indices {len(i1)} x {len(i2)}")
    if v1 in SLEW_VARS and v2 in LOAD_VARS:
        slews, loads = i1, i2
    elif v1 in LOAD_VARS and v2 in SLEW_VARS:
        slews, loads, vals = i2, i1, vals.T
    else:
        raise LibertyError(f"'{name}': template variables {v1}, {v2} are not slew and load")
    return Table(name=name, slews=slews * lib.time_s, loads=loads * lib.cap_f,
                 values=vals * (lib.energy_j if power else lib.time_s))


def same_when(a, b, inputs):
    """True when two `when` strings (None: none) hold in the same input states."""
    if not a or not b:
        return not a and not b
    from .boolfn import states_where
    return states_where(a, inputs, {}) == states_where(b, inputs, {})


def arc(lib, cell, pin, related, names, when=None):
    """The timing group of cell/pin with this related_pin: the only one, or (a non-unate input's
    conditional arcs beside a default one) the one whose `when` holds in the same states as
    `when` (None: the group without `when`)."""
    cells = [c for c in lib.group.get_groups("cell") if c.args and text(c.args[0]) == cell]
    if len(cells) != 1:
        raise LibertyError(f"{lib.path}: {len(cells)} cells named '{cell}'")
    c = cells[0]
    pins = {text(p.args[0]): p for p in c.get_groups("pin") if p.args}
    if pin not in pins:
        raise LibertyError(f"{lib.path}: cell {cell} has no pin {pin}")
    inputs = sorted(n for n, p in pins.items() if text(p.get("direction")) == "input")
    outputs = sorted(n for n, p in pins.items() if text(p.get("direction")) == "output")
    if related not in inputs:
        raise LibertyError(f"{lib.path}: {related} is not an input pin of {cell} ({inputs})")
    groups = [t for t in pins[pin].get_groups("timing") if text(t.get("related_pin")) == related]
    if len(groups) > 1 or when:
        groups = [t for t in groups if same_when(text(t.get("when")), when, inputs)]
    if len(groups) != 1:
        raise LibertyError(f"{lib.path}: {cell}/{pin} has {len(groups)} timing groups for "
                           f"related_pin {related}" + (f" when '{when}'" if when else
                                                        " without when") + " (one expected)")
    t = groups[0]
    a = Arc(cell=cell, pin=pin, related=related, sense=text(t.get("timing_sense")),
            timing_type=text(t.get("timing_type")) or "combinational", when=text(t.get("when")),
            function=text(pins[pin].get("function")), inputs=inputs, outputs=outputs)
    if not a.function:
        raise LibertyError(f"{lib.path}: {cell}/{pin} has no function")
    for n in names:
        a.tables[n] = table(lib, t, n)
    return a


# ---- cells: pins, internal power, leakage, input capacitance ---------------------------------

def cell(lib, name):
    cells = [c for c in lib.group.get_groups("cell") if c.args and text(c.args[0]) == name]
    if len(cells) != 1:
        raise LibertyError(f"{lib.path}: {len(cells)} cells named '{name}'")
    return cells[0]


def pins(cgroup):
    """{name: pin group} of a cell, in the file's order."""
    return {text(p.args[0]): p for p in cgroup.get_groups("pin") if p.args}


def directions(cgroup):
    """(inputs, outputs, {output: function}) of a cell; inputs and outputs sorted by name."""
    ps = pins(cgroup)
    ins = sorted(n for n, p in ps.items() if text(p.get("direction")) == "input")
    outs = sorted(n for n, p in ps.items() if text(p.get("direction")) == "output")
    funcs = {o: text(ps[o].get("function")) for o in outs}
    return ins, outs, funcs


@dataclass
class PowerArc:
    pin: str                   # the pin group that holds the internal_power group
    related: str
    when: str
    tables: dict = field(default_factory=dict)     # rise_power / fall_power -> Table (J)


def internal_power(lib, cname):
    """Every internal_power group of a cell, with its rise_power and fall_power tables."""
    out = []
    for pname, p in pins(cell(lib, cname)).items():
        for g in p.get_groups("internal_power"):
            rel = text(g.get("related_pin"))
            if not rel:
                raise LibertyError(f"{lib.path}: {cname}/{pname}: internal_power without "
                                   f"related_pin")
            a = PowerArc(pin=pname, related=rel, when=text(g.get("when")))
            for n in ("rise_power", "fall_power"):
                if g.get_groups(n):
                    a.tables[n] = table(lib, g, n, power=True)
            out.append(a)
    return out


def leakage(lib, cname):
    """(cell_leakage_power in W or None, [(when, W)]) of a cell."""
    c = cell(lib, cname)
    groups = c.get_groups("leakage_power")
    clp = c.get("cell_leakage_power")
    if (groups or clp is not None) and lib.leak_w is None:
        raise LibertyError(f"{lib.path}: leakage figures but no leakage_power_unit")
    states = []
    for g in groups:
        v = g.get("value")
        if v is None:
            raise LibertyError(f"{lib.path}: {cname}: leakage_power without value")
        states.append((text(g.get("when")), float(v) * lib.leak_w))
    return (None if clp is None else float(clp) * lib.leak_w), states


CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")
CAP_RANGES = ("rise_capacitance_range", "fall_capacitance_range")


def capacitances(lib, cname):
    """{input pin: {attribute: F, range attribute: (min F, max F)}} with the attributes the
    Liberty gives."""
    out = {}
    for pname, p in pins(cell(lib, cname)).items():
        if text(p.get("direction")) != "input":
            continue
        d = {}
        for k in CAP_ATTRS:
            if p.get(k) is not None:
                d[k] = float(p.get(k)) * lib.cap_f
        for k in CAP_RANGES:
            v = p.get(k)
            if v is not None:
                try:
                    lo, hi = (float(x) for x in v)
                except (TypeError, ValueError):
                    raise LibertyError(f"{lib.path}: {cname}/{pname}: {k} {v!r} is not (min, max)")
                d[k] = (lo * lib.cap_f, hi * lib.cap_f)
        out[pname] = d
    return out


# ---- sequential cells: clock, statetable, edge arcs, constraints, pulse widths ----------------

SEQ_GROUPS = ("statetable", "ff", "latch", "ff_bank", "latch_bank")
CONSTRAINED_VARS = {"constrained_pin_transition"}
RELATED_VARS = {"related_pin_transition"}


def is_seq(cgroup):
    """A cell the Liberty describes as sequential: a clock pin or a state group."""
    if any(cgroup.get_groups(g) for g in SEQ_GROUPS):
        return True
    return any(text(p.get("clock")) == "true" for p in cgroup.get_groups("pin"))


@dataclass
class SeqCell:
    cell: str
    clock: str                 # the pin with clock : true
    data: str                  # the other input
    out: str                   # the output pin
    invert: bool               # state_function "!IQ" (the output is the inverted state)
    state: str                 # the statetable's internal node name (IQ)
    failures: list = field(default_factory=list)   # what the contract asks that the cell lacks
    reset: str = None          # an asynchronous reset pin (the reset contract), else None
    reset_active: int = 0      # its active level (0: low)
    reset_state: int = 0       # the state it forces


def outval(sc, iq):
    """The output's level (0 / 1) in state iq of a flop sc (its state_function IQ or !IQ): the one
    function the flop's timing (seq.py) and leakage (seqleak.py) checks read it with."""
    return iq ^ 1 if sc.invert else iq


RESET_TYPES = ("recovery_rising", "recovery_falling", "removal_rising", "removal_falling")


def _reset_pin(c, ps, clock, others):
    """Of the two inputs besides the clock, the reset: the one whose pin holds recovery / removal
    groups, or the related pin of the output's clear / preset arc."""
    cand = set()
    for n in others:
        if any(text(t.get("timing_type")) in RESET_TYPES for t in ps[n].get_groups("timing")):
            cand.add(n)
    for p in ps.values():
        for t in p.get_groups("timing"):
            if text(t.get("timing_type")) in ("clear", "preset") and text(t.get("related_pin")) in others:
                cand.add(text(t.get("related_pin")))
    if len(cand) != 1:
        raise LibertyError(f"{c}: inputs {others} besides {clock}: no single one is a reset "
                           f"(recovery / removal groups or a clear arc name {sorted(cand)})")
    return cand.pop()


STATETABLE_ROWS = {("R", "L"): "L", ("R", "H"): "H", ("F", "L"): "L", ("F", "H"): "H"}


def _statetable_rows(tab):
    """[(inputs, current states, next states)] of a statetable `table` string."""
    rows = []
    for row in tab.replace("\\\n", " ").split(","):
        parts = [p.split() for p in row.split(":")]
        if len(parts) != 3:
            raise LibertyError(f"statetable row '{row.strip()}' is not 'inputs : state : next'")
        rows.append(tuple(tuple(p) for p in parts))
    return rows


def seq_cell(lib, cname):
    """The clock, data and output pins of a double-edge flop described by a statetable, and the
    contract's structural failures (an ff group, a statetable that does not take D on both
    edges and hold otherwise, an output without state_function)."""
    c = cell(lib, cname)
    ps = pins(c)
    clocks = [n for n, p in ps.items() if text(p.get("clock")) == "true"]
    ins = [n for n, p in ps.items() if text(p.get("direction")) == "input"]
    outs = [n for n, p in ps.items() if text(p.get("direction")) == "output"]
    if len(clocks) != 1:
        raise LibertyError(f"{lib.path}: seq cell {cname} has {len(clocks)} pins with "
                           f"clock : true (one expected)")
    data = [n for n in ins if n not in clocks]
    reset = None
    if len(data) == 2 and len(outs) == 1:
        reset = _reset_pin(f"{lib.path}: seq cell {cname}", ps, clocks[0], data)
        data = [n for n in data if n != reset]
    if len(data) != 1 or len(outs) != 1:
        raise LibertyError(f"{lib.path}: seq cell {cname}: inputs {ins}, outputs {outs} (the "
                           f"bench checks one clock, one data input, an optional reset and one "
                           f"output)")
    fails = []
    for g in ("ff", "latch", "ff_bank", "latch_bank"):
        if c.get_groups(g):
            fails.append(f"{cname} has a{'n' if g[0] == 'f' else ''} {g} group (the contract "
                         f"asks for a statetable only: an ff group is a single-edge flop)")
    sts = c.get_groups("statetable")
    state = "IQ"
    ractive, rstate = None, None
    want_in = [clocks[0], data[0]] + ([reset] if reset else [])
    if len(sts) != 1:
        fails.append(f"{cname} has {len(sts)} statetable groups (one expected)")
    else:
        st = sts[0]
        names = [text(a).split() for a in st.args]
        if len(names) != 2:
            raise LibertyError(f"{lib.path}: {cname}: statetable needs (inputs, states)")
        sin, sstate = names
        if sorted(sin) != sorted(want_in) or len(sstate) != 1:
            fails.append(f"{cname}: statetable over {sin} -> {sstate}, not "
                         f"({' '.join(want_in)}) -> one state")
        else:
            state = sstate[0]
            ic, idt = sin.index(clocks[0]), sin.index(data[0])
            ir = sin.index(reset) if reset else None
            got = {}
            for r_in, r_cur, r_next in _statetable_rows(text(st.get("table")) or ""):
                if len(r_in) != len(sin) or len(r_next) != 1:
                    raise LibertyError(f"{lib.path}: {cname}: statetable row {r_in} : {r_cur} "
                                       f": {r_next}")
                if reset:
                    # the reset row: clock and data '-', the reset at a level, a fixed state
                    if (r_in[ic], r_in[idt]) == ("-", "-") and r_in[ir] in ("L", "H") \
                            and r_next[0] in ("L", "H"):
                        if ractive is not None:
                            fails.append(f"{cname}: statetable has two reset rows")
                        ractive, rstate = int(r_in[ir] == "H"), int(r_next[0] == "H")
                        continue
                    # the other rows hold with the reset released ('-' would let it act)
                    got[(r_in[ic], r_in[idt], r_in[ir])] = r_next[0]
                    continue
                got[(r_in[ic], r_in[idt])] = r_next[0]
            if reset:
                if ractive is None:
                    fails.append(f"{cname}: statetable has no reset row (a row in which "
                                 f"{reset} alone sets {state}, {clocks[0]} and {data[0]} '-')")
                off = {None: "H", 0: "H", 1: "L"}[ractive]
                bad = [k for k in got if k[2] != off]
                if bad:
                    fails.append(f"{cname}: statetable rows {bad} do not have {reset} released "
                                 f"({off})")
                got = {k[:2]: v for k, v in got.items() if k[2] == off}
            for k, v in STATETABLE_ROWS.items():
                if got.get(k) != v:
                    fails.append(f"{cname}: statetable gives {got.get(k)} for {k[0]} on "
                                 f"{clocks[0]} with {data[0]} {k[1]} (the contract: {v})")
            # no edge: an 'N' input row, or the clock's levels L and H (OpenSTA knows no 'N'
            # input value: STA-1304), each with next state N
            holds = {e: v for (e, _), v in got.items() if e in ("N", "L", "H")}
            steady = ("N" in holds) or ("L" in holds and "H" in holds)
            if not steady or any(v != "N" for v in holds.values()):
                fails.append(f"{cname}: statetable does not hold the state (N) without a "
                             f"{clocks[0]} edge")
    o = ps[outs[0]]
    sf = text(o.get("state_function"))
    if sf is None:
        raise LibertyError(f"{lib.path}: {cname}/{outs[0]} has no state_function")
    sf = sf.replace(" ", "")
    if sf not in (state, f"!{state}", f"{state}'"):
        raise LibertyError(f"{lib.path}: {cname}/{outs[0]} state_function '{sf}' is not "
                           f"{state} or !{state}")
    invert = sf != state
    if reset and ractive is None:
        # no reset row: the level and state from the output's clear / preset arc (the bench
        # still simulates; the structure has failed above)
        arcs = [t for t in o.get_groups("timing") if text(t.get("related_pin")) == reset
                and text(t.get("timing_type")) in ("clear", "preset")]
        if len(arcs) != 1:
            raise LibertyError(f"{lib.path}: {cname}: neither a statetable reset row nor one "
                               f"clear / preset arc tells {reset}'s active level")
        tt, sense = text(arcs[0].get("timing_type")), text(arcs[0].get("timing_sense"))
        out_to = 0 if tt == "clear" else 1
        # positive_unate: the output follows the pin, so it clears when the pin falls
        ractive = int((sense == "positive_unate") != (out_to == 0))
        rstate = out_to ^ int(invert)
    if reset:
        o_rst = [t for t in o.get_groups("timing") if text(t.get("related_pin")) == reset]
        want = "clear" if (rstate ^ int(invert)) == 0 else "preset"
        if [text(t.get("timing_type")) for t in o_rst] != [want]:
            fails.append(f"{cname}/{outs[0]}: timing related to {reset} is "
                         f"{[text(t.get('timing_type')) for t in o_rst]}, not one {want} arc")
        else:
            # the output follows the reset's assertion: an active-low clear (or active-high
            # preset) is positive_unate
            sense = "positive_unate" if (ractive == 0) == (want == "clear") else "negative_unate"
            got = text(o_rst[0].get("timing_sense"))
            if got != sense:
                fails.append(f"{cname}/{outs[0]}: the {want} arc's timing_sense is {got}, not "
                             f"{sense}")
        tts = sorted(text(t.get("timing_type")) for t in ps[reset].get_groups("timing")
                     if text(t.get("related_pin")) == clocks[0])
        if tts != sorted(RESET_TYPES):
            fails.append(f"{cname}/{reset}: timing types related to {clocks[0]} are {tts}, not "
                         f"{sorted(RESET_TYPES)}")
        k = "low" if ractive == 0 else "high"
        if ps[reset].get(f"min_pulse_width_{k}") is None:
            fails.append(f"{cname}/{reset}: no min_pulse_width_{k}")
    return SeqCell(cell=cname, clock=clocks[0], data=data[0], out=outs[0],
                   invert=invert, state=state, failures=fails, reset=reset,
                   reset_active=ractive or 0, reset_state=rstate or 0)


def timing_group(lib, cname, pin, related, timing_type):
    """The one timing group of cell/pin with this related_pin and timing_type."""
    p = pins(cell(lib, cname)).get(pin)
    if p is None:
        raise LibertyError(f"{lib.path}: cell {cname} has no pin {pin}")
    gs = [t for t in p.get_groups("timing") if text(t.get("related_pin")) == related
          and (text(t.get("timing_type")) or "combinational") == timing_type]
    if len(gs) != 1:
        raise LibertyError(f"{lib.path}: {cname}/{pin} has {len(gs)} timing groups with "
                           f"related_pin {related} and timing_type {timing_type} (one expected)")
    return gs[0]


@dataclass
class CTable:
    """A constraint table: values [constrained (data) slew index][related (clock) slew index]."""
    name: str
    d_slews: np.ndarray        # s
    clk_slews: np.ndarray      # s
    values: np.ndarray         # s


def constraint_table(lib, tgroup, name):
    tabs = tgroup.get_groups(name)
    if len(tabs) != 1:
        raise LibertyError(f"{text(tgroup.get('timing_type'))} group holds {len(tabs)} '{name}' "
                           f"tables (one expected)")
    tab = tabs[0]
    tname = text(tab.args[0]) if tab.args else None
    tpl = _template(lib, tname) if tname and tname != "scalar" else None
    if tpl is None:
        raise LibertyError(f"'{name}' has no template naming its variables")
    v1, v2 = text(tpl.get("variable_1")), text(tpl.get("variable_2"))
    i1, i2 = _index(tab, tpl, "index_1"), _index(tab, tpl, "index_2")
    vals = tab.get_array("values")
    if vals.shape != (len(i1), len(i2)):
        raise LibertyError(f"'{name}' values are {vals.shape}, indices {len(i1)} x {len(i2)}")
    if v1 in CONSTRAINED_VARS and v2 in RELATED_VARS:
        ds, cs = i1, i2
    elif v1 in RELATED_VARS and v2 in CONSTRAINED_VARS:
        ds, cs, vals = i2, i1, vals.T
    else:
        raise LibertyError(f"'{name}': template variables {v1}, {v2} are not "
                           f"constrained_pin_transition and related_pin_transition")
    return CTable(name=name, d_slews=ds * lib.time_s, clk_slews=cs * lib.time_s,
                  values=vals * lib.time_s)


def min_pulse_width(lib, cname, pin):
    """{"high": s, "low": s} of the clock pin's min_pulse_width_high / _low attributes."""
    p = pins(cell(lib, cname)).get(pin)
    out = {}
    for k in ("high", "low"):
        v = p.get(f"min_pulse_width_{k}")
        if v is not None:
            out[k] = float(v) * lib.time_s
    return out
