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
    operating point, and lurdet.simgate.seq.supply measures their current per state.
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
        if kind in ("tap", "fill"):
            out.append((c, f"{c}", {}))
        elif kind == "logic":
            ins, _ = pins_of(c)
            for vec in itertools.product((0, 1), repeat=len(ins)):
                tag = c + "".join(f"_{p}{v}" for p, v in zip(ins, vec))
                out.append((c, tag, dict(zip(ins, vec))))
        else:
            raise ToolError(f"{c}: unknown kind '{kind}' in cells/{c}/cell.yaml")
    return out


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
        if tech.cell(c).get("kind") == "logic":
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
    r = sim("\n".join(lines), run_dir, name=f"leak_{corner_key}")
    log = r.log.read_text(errors="replace").lower()
    for bad in NOT_CONVERGED:
        if bad in log:
            res.failures.append(f"ngspice operating point: '{bad}' (see {r.log})")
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
