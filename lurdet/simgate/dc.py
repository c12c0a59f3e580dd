"""DC gates of tap, fill and logic cells.

body_ties(logic, side):
    The context `side | logic | side` (e.g. hvtap | hvinv_1 | hvtap) is assembled with
    lurdet.layout.array.assemble and extracted by Magic WITHOUT body tying
    (lurdet.verify.pex(..., tie=False)), so every device body lands on whatever net the layout
    gives it.  With side = hvtap the gate requires each nMOS body on net VSS and each pMOS body on
    net VDD: the taps tie the substrate and the NWell to the rails.  With side = hvfill_1 (no
    ties) the bodies must NOT be the rails: the negative case, which shows the check can fail.

leakage(corner):
    One ngspice operating point per corner on the extracted netlists (build/pex, bodies tied as
    the row ties them): every tap and fill cell alone, and every logic cell at every input
    vector, each on its own VDD and VSS sources.  The current from VDD (and the current into VSS)
    must stay below LEAK_BOUND_A = 1 nA for each of them.  Every node has RSHUNT = 1e15 Ohm to
    ground (floating extraction nodes such as the fill's substrate would make the matrix
    singular); it adds V/1e15 per rail node, 3.3 fA at 3.3 V, to the measured currents.  Magic
    extracts no well or junction diodes, so for tap and fill cells this bounds any resistive path
    between the rails that extraction finds; a merged VDD/VSS fails as a missing port.
    The operating point must converge by itself: a gmin or source stepping failure fails.
    Seq cells (kind: seq) are left out: their state is written by clock edges, not found by an
    operating point, and lurdet.simgate.seq.supply measures their current per state.  A tie
    cell (kind: tie) is measured once, its output open.

tie_level(corner):
    Each tie cell (kind: tie) at one corner, on its extraction: the output's level at the
    operating point with tech/spec.yaml tie.current_a drawn from a tie-high output (pushed into a
    tie-low one) by a DC current source.  It passes when the output stays within
    tie.max_drop_v of its rail (VDD for a function "1", 0 V for "0") and its net is no rail net
    of the extraction (the output is driven through a device).
"""
import itertools
from dataclasses import dataclass, field
from pathlib import Path

from .. import REPO, tech
from ..verify import pex, sim
from ..verify.common import ToolError
from . import netlist as nl
from .functional import RSHUNT, logic_cells, pins_of

LEAK_BOUND_A = 1e-9
RAILS = {"n": "VSS", "p": "VDD"}
NOT_CONVERGED = ("gmin stepping failed", "source stepping failed", "singular matrix",
                 "transient op started")


@dataclass
class TieResult:
    context: str
    bodies: list = field(default_factory=list)     # (device, type, body node, body net)
    netlist: Path = None

    def tied(self):
        """True when every nMOS body is on VSS and every pMOS body on VDD."""
        return bool(self.bodies) and all(net == RAILS[t] for _, t, _, net in self.bodies)

    def untied(self):
        """True when no body is on the rail of its type."""
        return bool(self.bodies) and all(net != RAILS[t] for _, t, _, net in self.bodies)

    def summary(self):
        b = ", ".join(f"{d}({t}) body {net}" for d, t, _, net in self.bodies)
        return f"{self.context}: {b or 'no devices'}"


def body_ties(logic="hvinv_1", side="hvtap", gds_dir=None, run_dir=None):
    """Extract `side | logic | side` without tying and report each device's body net."""
    from ..layout.array import assemble
    gds_dir = Path(gds_dir or REPO / "build" / "gds")
    for c in (logic, side):
        if not (gds_dir / f"{c}.gds").exists():
            raise ToolError(f"{gds_dir / (c + '.gds')} does not exist (run `make gds` first)")
    top = f"ctx_{side}_{logic}"
    run_dir = Path(run_dir or REPO / "build" / "run" / "sim" / "ties" / top)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = assemble([[side, logic, side]], str(gds_dir), str(run_dir / f"{top}.gds"), top=top)
    net = pex(gds, top, run_dir / "pex", tie=False)
    text = Path(net).read_text()
    res = TieResult(context=f"{side} | {logic} | {side}", netlist=Path(net))
    for d in nl.devices(text, top):
        res.bodies.append((d["name"], d["type"], d["b"], d["nets"]["b"]))
    if not res.bodies:
        raise ToolError(f"extraction of {top} holds no MOS device; see {net}")
    return res


def leak_fails(idd, iss):
    """The DC bound: a state passes while the current from VDD and the current into VSS are both
    below LEAK_BOUND_A in magnitude; at or above it fails."""
    return max(abs(idd), abs(iss)) >= LEAK_BOUND_A


@dataclass
class LeakResult:
    corner: str
    rows: list = field(default_factory=list)   # (cell, state, I_VDD, I_VSS)
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures

    def summary(self):
        out = [f"leakage @ {self.corner} (bound {LEAK_BOUND_A:g} A): "
               + ("PASS" if self.ok else f"FAIL ({len(self.failures)})")]
        for cell, state, idd, iss in self.rows:
            out.append(f"  {cell:10s} {state:12s} I(VDD) {idd:+.3e} A  I(VSS) {iss:+.3e} A")
        out += ["  " + f for f in self.failures]
        return "\n".join(out)


def _cases(cells):
    """(cell, instance tag, {input: 0/1}) for every cell: taps/fills once, logic per vector."""
    out = []
    for c in cells:
        kind = tech.cell(c).get("kind")
        if kind == "seq":
            # a flop's state is not a DC solution (its storage nodes float at some phases):
            # its supply current per state is measured by transients in lurdet.simgate.seq.supply
            continue
        if kind in ("tap", "fill", "tie"):
            out.append((c, f"{c}", {}))
        elif kind == "logic":
            ins, _ = pins_of(c)
            for vec in itertools.product((0, 1), repeat=len(ins)):
                tag = c + "".join(f"_{p}{v}" for p, v in zip(ins, vec))
                out.append((c, tag, dict(zip(ins, vec))))
        else:
            raise ToolError(f"{c}: unknown kind '{kind}' in cells/{c}/cell.yaml")
    return out


def operating_point(lines, run_dir, name, failures):
    """Run the deck `lines`; an operating point that did not converge by itself (gmin or source
    stepping, a singular matrix) is a failure in `failures`."""
    r = sim("\n".join(lines), run_dir, name=name)
    log = r.log.read_text(errors="replace").lower()
    for bad in NOT_CONVERGED:
        if bad in log:
            failures.append(f"ngspice operating point: '{bad}' (see {r.log})")
    return r


def leakage(corner_key, cells=None, netlists=None, run_dir=None):
    """DC rail currents at one corner.  netlists: {cell: path} overriding build/pex/<cell>.spice."""
    corner = tech.corners()[corner_key]
    vdd = float(corner["vdd"])
    cells = cells or tech.cells()
    netlists = dict(netlists or {})
    run_dir = Path(run_dir or REPO / "build" / "run" / "sim" / "leak" / corner_key)
    lines = [f"* lurdet simgate leakage at {corner['name']}",
             f".lib cornerMOShv.lib {corner['models']}",
             f".option rshunt={RSHUNT:g}",
             f".temp {corner['temp']}"]
    ports = {}
    for c in cells:
        if tech.cell(c).get("kind") == "seq":
            continue
        path = Path(netlists.get(c, REPO / "build" / "pex" / f"{c}.spice"))
        text, ports[c] = nl.read(path, c)
        lines.append(f".include {path.resolve()}")
    res = LeakResult(corner=corner["name"])
    probes = []
    for c, tag, vec in _cases(cells):
        t = tag.lower()
        nodes = {"VDD": f"vdd_{t}", "VSS": f"vss_{t}"}
        lines.append(f"Vdd_{t} vdd_{t} 0 {vdd}")
        lines.append(f"Vss_{t} vss_{t} 0 0")
        if tech.cell(c).get("kind") in ("logic", "tie"):
            ins, outs = pins_of(c)
            for p in ins:
                nodes[p] = f"{p.lower()}_{t}"
                lines.append(f"Vin_{p.lower()}_{t} {p.lower()}_{t} 0 {vec[p] * vdd}")
            for p in outs:
                nodes[p] = f"{p.lower()}_{t}"
        lines.append(nl.instance(c, ports[c], nodes, inst=f"X_{t}"))
        probes.append((c, tag, t))
    lines += [".control", "set num_threads=1",  # else ngspice runs 2 OpenMP threads
              "op"]
    for _, _, t in probes:
        lines.append(f"let idd_{t} = -i(vdd_{t})")
        lines.append(f"let iss_{t} = i(vss_{t})")
    lines.append("print " + " ".join(f"idd_{t} iss_{t}" for _, _, t in probes))
    lines += [".endc", ".end", ""]
    r = operating_point(lines, run_dir, f"leak_{corner_key}", res.failures)
    for c, tag, t in probes:
        idd, iss = r.measures.get(f"idd_{t}"), r.measures.get(f"iss_{t}")
        state = tag[len(c) + 1:] or "-"
        if idd is None or iss is None:
            res.failures.append(f"{tag}: ngspice printed no rail current")
            continue
        res.rows.append((c, state, idd, iss))
        worst = max(abs(idd), abs(iss))
        if leak_fails(idd, iss):
            res.failures.append(f"{tag}: rail current {worst:.3e} A >= {LEAK_BOUND_A:g} A")
    return res


def tie_cells():
    return [c for c in tech.cells() if tech.cell(c).get("kind") == "tie"]


def tie_spec():
    t = tech.spec().get("tie")
    if not isinstance(t, dict) or not all(isinstance(t.get(k), (int, float)) and t[k] > 0
                                          for k in ("current_a", "max_drop_v")):
        raise ToolError("tech/spec.yaml tie: needs positive current_a and max_drop_v")
    return float(t["current_a"]), float(t["max_drop_v"])


@dataclass
class TieLevelResult:
    corner: str
    current_a: float
    max_drop_v: float
    rows: list = field(default_factory=list)       # (cell, output, rail value 0/1, V, drop)
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures and bool(self.rows)

    def summary(self):
        out = [f"tie level @ {self.corner} ({self.current_a * 1e6:g} uA drawn from a tie-high, "
               f"pushed into a tie-low; drop bound {self.max_drop_v:g} V): "
               + ("PASS" if self.ok else f"FAIL ({len(self.failures)})")]
        for cell, pin, val, v, drop in self.rows:
            out.append(f"  {cell:10s} {pin} = {val}: {v:.4f} V, {drop * 1e3:.2f} mV from the rail")
        out += ["  " + f for f in self.failures]
        return "\n".join(out)


def tie_level(corner_key, cells=None, netlists=None, run_dir=None, current_a=None,
              max_drop_v=None):
    """Output level of each tie cell with the stated current (tie_spec(), or the arguments)."""
    corner = tech.corners()[corner_key]
    vdd = float(corner["vdd"])
    cur, bound = tie_spec()
    cur = cur if current_a is None else current_a
    bound = bound if max_drop_v is None else max_drop_v
    cells = tie_cells() if cells is None else list(cells)
    if not cells:
        raise ToolError("no tie cell (cell.yaml kind: tie) to check")
    netlists = dict(netlists or {})
    run_dir = Path(run_dir or REPO / "build" / "run" / "sim" / "tie" / corner_key)
    res = TieLevelResult(corner=corner["name"], current_a=cur, max_drop_v=bound)
    lines = [f"* lurdet simgate tie level at {corner['name']}",
             f".lib cornerMOShv.lib {corner['models']}",
             f".option rshunt={RSHUNT:g}",
             f".temp {corner['temp']}",
             f"Vdd vdd 0 {vdd}"]
    outs = {}
    for c in cells:
        if tech.cell(c).get("kind") != "tie":
            raise ToolError(f"{c}: not a tie cell (kind: {tech.cell(c).get('kind')})")
        ins, o = pins_of(c)
        func = str((tech.cell(c).get("function") or {}).get(o[0] if o else None, "")).strip()
        if ins or len(o) != 1 or func not in ("0", "1"):
            raise ToolError(f"cells/{c}/cell.yaml: a tie cell has one output of function "
                            f"\"0\" or \"1\" and no input")
        path = Path(netlists.get(c, REPO / "build" / "pex" / f"{c}.spice"))
        text, ports = nl.read(path, c)
        rails = [tech.row()["rails"]["vdd"], tech.row()["rails"]["vss"]]
        missing = [p for p in rails if p not in ports]
        if missing:
            raise ToolError(f"{path}: subcircuit {c} has no port {missing} (ports {ports})")
        if o[0] not in ports:
            # Magic names a net that holds two labels once: an output drawn onto a rail is
            # extracted as the rail, and the output's port is gone
            res.failures.append(f"{c}: output {o[0]} is no net of its own in the extraction "
                                f"(ports {ports}): it is a rail net, not driven through a device")
            continue
        drains = [d for d in nl.devices(text, c) if o[0] in (d["d"].split(".")[0],
                                                              d["s"].split(".")[0])]
        if not drains:
            res.failures.append(f"{c}: output {o[0]} is the channel terminal of no device")
            continue
        lines.append(f".include {path.resolve()}")
        t = c.lower()
        node = f"out_{t}"
        lines.append(nl.instance(c, ports, {"VDD": "vdd", "VSS": "0", o[0]: node}, inst=f"X_{t}"))
        # a current source from n+ to n- through itself: out of a tie-high, into a tie-low
        lines.append(f"I_{t} {node} 0 {cur:g}" if func == "1" else f"I_{t} 0 {node} {cur:g}")
        outs[c] = (o[0], int(func), node)
    if not outs:
        return res
    lines += [".control", "set num_threads=1", "op"]
    for _, _, n in outs.values():
        lines.append(f"let lvl_{n} = v({n})")
    lines.append("print " + " ".join(f"lvl_{n}" for _, _, n in outs.values()))
    lines += [".endc", ".end", ""]
    r = operating_point(lines, run_dir, f"tie_{corner_key}", res.failures)
    for c, (pin, val, node) in outs.items():
        v = r.measures.get(f"lvl_{node}")
        if v is None:
            res.failures.append(f"{c}: ngspice printed no level for {pin}")
            continue
        drop = (vdd - v) if val else v
        res.rows.append((c, pin, val, v, drop))
        if not drop <= bound:
            res.failures.append(f"{c}: {pin} = {v:.4f} V, {drop:.4f} V from its rail > {bound:g} V")
    return res

