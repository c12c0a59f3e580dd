"""Magic extraction: GDS -> ngspice netlist with each parasitic capacitance counted once.

The GDS is flattened first (device subcells extract wrongly otherwise) and DigiBnd (16/0) is
removed (Magic reads it as digisub and leaves a floating 'sub' node).

Capacitance only, no resistors.  Magic 8.3.629's resistance extraction (`extract do resistance`,
`extresist`, `ext2spice extresist on`) counts coupling capacitance twice: `extresist` adds each
coupling capacitor to the ground capacitance of the nodes it makes (A.t0, Y.n0, ...) and
`ext2spice` writes the coupler as well (upstream: RTimothyEdwards/magic issue #550, open).  On
hvnand2_1 that read A 1.589 fF, B 1.476 fF, Y 1.851 fF against 0.884, 0.849 and 0.981 fF without
it.  The resistances inside a cell are tens of ohms; what leaving them out costs is bounded by
`rc_bound`: a resistance run of the same GDS gives, for each net, the largest resistance from the
net's own node (its pin, for a pin) to any of its points; times the net's whole capacitance, that
bounds the Elmore delay the resistors would add.  The whole capacitance is the parasitic one and
the devices' own (gates, junctions, overlaps, which the models hold and which outweigh the wiring:
hvinv_1's A has 0.77 fF of wiring and 5.8 fF in all): `net_capacitance` measures it in ngspice,
the small-signal capacitance of the net with every other net held, the largest over its bias
points and both corners.  `tech/spec.yaml` pex.max_rc_ps holds
the largest of these below what the Liberty resolves; tests/test_pex.py checks it on every cell.

Gate area counted once.  The kit's Magic rules give poly's area capacitance to `allpoly`, which
the kit's tech file defines to include the transistor types (`allpoly allpolynonfet,allfets`), so
Magic adds each channel's area x poly's area coefficient (87.433 aF/um^2 at the nominal variant)
between the gate net and the device's body, on top of the device model's own gate capacitance
(a second opinion, indep/pexcheck.py, found it: 7.6-10.1 % of hvinv_1's and hvnand2_1's gate
nets and rails).  `drop_gate_area` takes that term off again, device by device (W x L from the
device line, the coefficient read from the kit's extraction rules), from the capacitor between
the gate net and the body node; a capacitor too small to hold it is an error, never a negative
value.  The channel's edges get no perimeter or fringe term from Magic (tests/test_pex.py), so
nothing else is left over the gate.

The block's wires are extracted by OpenROAD (openrcx with the kit's rules, block/flow.tcl), not
by Magic: the doubling above does not reach them; the cells' part of the block's timing is
their Liberty, made from this extraction."""
import heapq
import math
import re
import shutil
from pathlib import Path

import klayout.db as db

from ..kit import kit
from .common import ToolError, require, run

TCL = """\
gds read {gds}
load {top}
extract do local
{rc_on}
extract all
{rc}
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o {top}.pex.spice
quit -noprompt
"""
# Resistance extraction, only for the bound (rc_bound).  Magic finds nothing to extract on a
# cell of rails alone and then writes no netlist.
RC_ON = "extract do resistance"
RC = """ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on"""

MODEL_BODY = {"sg13_hv_nmos": "VSS", "sg13_hv_pmos": "VDD"}


def tie_bodies(text):
    """Give each device body the rail its tap ties it to in the row (the taps are other cells):
    every node of a body net (w_0_n44, w_0_n44.t0, ...) becomes VSS (nMOS) or VDD (pMOS).
    Returns (text, {body net: rail})."""
    ties = {}
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][:1] in "XxMm" and tok[5] in MODEL_BODY:
            body = tok[4].split(".")[0]
            if body not in ("VDD", "VSS"):
                rail = MODEL_BODY[tok[5]]
                if ties.get(body, rail) != rail:
                    raise ToolError(f"body net {body} holds both nMOS and pMOS bodies")
                ties[body] = rail
    if not ties:
        return text, ties
    out = []
    for line in text.splitlines():
        tok = line.split(" ")
        tok = [ties.get(t.split(".")[0], t) if t.split(".")[0] in ties else t for t in tok]
        out.append(" ".join(tok))
    return "\n".join(out) + "\n", ties


def canonical_caps(text):
    """Magic writes the same capacitors in a run-dependent order and node order (C0 A VDD ... in
    one run, C5 VDD A ... in the next), and ngspice's results then differ in the last digits:
    enough to move a bisection step of the characterization.  Each capacitor's two nodes are put
    in order, the capacitors sorted and numbered again, in the lines where they stood: the same
    layout gives the same netlist text."""
    lines = text.splitlines()
    at, caps = [], []
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) == 4 and tok[0][:1] in "Cc" and tok[0][1:].isdigit():
            at.append(i)
            caps.append((*sorted(tok[1:3]), tok[3]))
    for n, (i, (a, b, v)) in enumerate(zip(at, sorted(caps))):
        lines[i] = f"C{n} {a} {b} {v}"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def flatten(gds, top, out):
    lay = db.Layout()
    try:
        lay.read(str(gds))
    except RuntimeError as e:
        raise ToolError(f"cannot read {gds}: {e}") from None
    c = lay.cell(top)
    if c is None:
        raise ToolError(f"{gds} has no cell '{top}'")
    c.flatten(True)
    li = lay.find_layer(16, 0)
    if li is not None:
        c.shapes(li).clear()
    lay.write(str(out))


def _has_gates(gds):
    lay = db.Layout()
    lay.read(str(gds))
    li = lay.find_layer(5, 0)
    return li is not None and not lay.top_cell().bbox_per_layer(li).empty()


def _magic(gds, top, run_dir, resistance):
    """One Magic run in a fresh run_dir: the netlist text as Magic wrote it (Path, text)."""
    require("magic")
    k = kit()
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    flat = run_dir / f"{top}.flat.gds"
    flatten(Path(gds).resolve(), top, flat)
    rc = resistance and _has_gates(flat)
    script = TCL.format(gds=flat.name, top=top, rc_on=RC_ON if rc else "", rc=RC if rc else "")
    (run_dir / "pex.tcl").write_text(script)
    code = run(["magic", "-dnull", "-noconsole", "-rcfile", k.magicrc], run_dir,
               run_dir / "magic.out", env=k.env(), stdin=script)
    net = run_dir / f"{top}.pex.spice"
    if code != 0 or not net.exists() or ".subckt" not in net.read_text().lower():
        raise ToolError(f"Magic extraction of {top} failed (exit {code}); see {run_dir}/magic.out")
    return net, net.read_text()


def poly_area_cap():
    """Poly's area capacitance to substrate in F/um^2: `defaultareacap allpoly active X` of the
    `variants ()` section of the kit's Magic extraction rules (X in aF/um^2)."""
    f = Path(kit().magicrc).parent / "ihp-sg13g2-extract.tech"
    if not f.is_file():
        raise ToolError(f"the kit's Magic extraction rules {f} are missing")
    section, found = None, []
    for line in f.read_text().splitlines():
        tok = line.split("#")[0].split()
        if tok[:1] == ["variants"]:
            section = " ".join(tok[1:])
        elif section == "()" and tok[:3] == ["defaultareacap", "allpoly", "active"]:
            found.append(tok)
    if len(found) != 1 or len(found[0]) != 4:
        raise ToolError(f"{f}: expected one 'defaultareacap allpoly active X' in variants (), "
                        f"found {found}")
    try:
        return float(found[0][3]) * 1e-18
    except ValueError:
        raise ToolError(f"{f}: cannot read {found[0]}") from None


def drop_gate_area(text, cap_per_um2):
    """Take each device's channel area x `cap_per_um2` (F/um^2) off the capacitor between its gate
    net and its body node (module docstring).  Device lines: X<name> D G S B model ... w=Wu l=Lu.
    Returns (text, {(gate, body): F taken off})."""
    take = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][:1] in "Xx" and len(tok) >= 6 and tok[5] in MODEL_BODY:
            par = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
            if "w" not in par or "l" not in par or set(par) - {"w", "l", "ad", "as", "pd", "ps"}:
                raise ToolError(f"cannot read the device line '{line}'")
            area_um2 = value(par["w"]) * value(par["l"]) * 1e12
            if area_um2 <= 0:
                raise ToolError(f"device line '{line}' has no channel area")
            key = tuple(sorted((tok[2], tok[4])))
            take[key] = take.get(key, 0.0) + area_um2 * cap_per_um2
    lines = text.splitlines()
    left = dict(take)
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) == 4 and tok[0][:1] in "Cc" and tok[0][1:].isdigit():
            key = tuple(sorted(tok[1:3]))
            if key in left:
                v = value(tok[3]) - left.pop(key)
                if v < -1e-21:
                    raise ToolError(f"'{line}' is smaller than the gate area term of "
                                    f"{key[0]}-{key[1]} ({value(tok[3]) - v:.4e} F)")
                lines[i] = f"{tok[0]} {tok[1]} {tok[2]} {max(v, 0.0) * 1e15:.6g}f"
    if left:
        raise ToolError(f"no capacitor between gate and body for {sorted(left)}")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else ""), take


def pex(gds, top, run_dir, tie=True):
    """The capacitance-only extraction of `top` (module docstring): devices and capacitors, the
    gate area counted once, bodies tied to their rails, capacitors in canonical order.  Returns
    the netlist's Path."""
    net, text = _magic(gds, top, run_dir, resistance=False)
    if re.search(r"(?m)^R", text):
        raise ToolError(f"capacitance-only extraction of {top} wrote resistors; see {net}")
    text, _ = drop_gate_area(text, poly_area_cap())
    if tie:
        text, _ = tie_bodies(text)
    net.write_text(canonical_caps(text))
    return net


VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "a": 1e-18}


def value(tok):
    """A SPICE value ('0.1134f', '15.0154', '2k') in SI units; anything else is an error."""
    m = VALUE.match(tok)
    if not m or m.group(2).lower() not in SCALE:
        raise ToolError(f"cannot read the value '{tok}'")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def net_caps(text):
    """{net: total capacitance in F} of a netlist: every capacitor counted on both its nets
    (a net's total is what it has to charge); a capacitor between a net and itself on neither.
    Node N.t0 counts as net N."""
    tot = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][:1] in "Cc" and not tok[0].lower().startswith(".c"):
            if len(tok) != 4:
                raise ToolError(f"cannot read the capacitor line '{line}'")
            a, b = (t.split(".")[0] for t in tok[1:3])
            if a != b:
                for n in (a, b):
                    tot[n] = tot.get(n, 0.0) + value(tok[3])
    return tot


def net_resistance(text):
    """{net: largest resistance from the net's own node N to any of its nodes (N.t0, N.n1, ...)}
    of an RC netlist, in ohm: the shortest resistor path to each node, which is never less than
    the effective resistance between the two (parallel paths only lower it).  A resistor joining
    two nets, or a net whose resistors do not reach every one of its nodes from N, is an error."""
    graph = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][:1] in "Rr":
            if len(tok) != 4:
                raise ToolError(f"cannot read the resistor line '{line}'")
            a, b = tok[1:3]
            if a.split(".")[0] != b.split(".")[0]:
                raise ToolError(f"resistor '{line}' joins two nets")
            r = value(tok[3])
            graph.setdefault(a, []).append((b, r))
            graph.setdefault(b, []).append((a, r))
    nets = {}
    for node in graph:
        nets.setdefault(node.split(".")[0], set()).add(node)
    out = {}
    for net, nodes in nets.items():
        if net not in graph:
            raise ToolError(f"net {net}: its resistors do not reach the node {net}")
        dist, todo = {net: 0.0}, [(0.0, net)]
        while todo:
            d, u = heapq.heappop(todo)
            if d > dist[u]:
                continue
            for v, r in graph[u]:
                if d + r < dist.get(v, float("inf")):
                    dist[v] = d + r
                    heapq.heappush(todo, (d + r, v))
        if set(dist) != nodes:
            raise ToolError(f"net {net}: nodes {sorted(nodes - set(dist))} unreached from {net}")
        out[net] = max(dist.values())
    return out


def device_lines(text):
    """The device and capacitor lines of a capacitance-only subcircuit text, and its nets
    (sorted).  Anything else inside the subcircuit but its header and end is an error."""
    lines, nets = [], set()
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*") or tok[0].lower() in (".subckt", ".ends"):
            continue
        if tok[0][:1] in "Xx" and len(tok) >= 6 and tok[5] in MODEL_BODY:
            nets.update(tok[1:5])
        elif tok[0][:1] in "Cc" and len(tok) == 4:
            value(tok[3])
            nets.update(tok[1:3])
        else:
            raise ToolError(f"cannot read the line '{line}' of a capacitance-only netlist")
        lines.append(line)
    if not lines:
        raise ToolError("the netlist has no device and no capacitor")
    return lines, sorted(nets)


FREQ = 1e6          # Hz: the ac probe's frequency, far below every cell's RC corners


def net_capacitance(text, run_dir):
    """{net: F}: each net's whole small-signal capacitance (parasitic and device) in the
    capacitance-only netlist `text` (pex()'s, bodies tied): an ac source of 1 V on the net, every
    other net held by a source at 0 V ac, -Im(I) / (2 pi f) at FREQ; the largest over the
    net's bias at 0, VDD / 2 and VDD with the others all at 0 or all at VDD, at every corner of
    tech/row.yaml (one ngspice run per corner)."""
    from .. import tech
    from .sim import sim
    lines, nets = device_lines(text)
    src = {n: f"vp{i}" for i, n in enumerate(nets)}
    out = {}
    for key, c in tech.corners().items():
        v = float(c["vdd"])
        deck = [f"* lurdet.verify.pex net_capacitance ({key})", f".lib cornerMOShv.lib {c['models']}",
                f".temp {float(c['temp']):g}", *lines]
        deck += [f"{src[n]} {n} 0 dc 0 ac 0" for n in nets]
        deck += [".control"]
        names = {}
        for i, n in enumerate(nets):
            for j, (bn, bo) in enumerate((b, o) for b in (0.0, v / 2, v) for o in (0.0, v)):
                deck += [f"alter {src[m]} dc={bn if m == n else bo:g}" for m in nets]
                deck += [f"alter @{src[m]}[acmag]={1 if m == n else 0}" for m in nets]
                k = f"cap_{i}_{j}"
                names[k] = n
                deck += [f"ac lin 1 {FREQ:g} {FREQ:g}",
                         f"let {k} = -imag({src[n]}#branch) / (2 * pi * {FREQ:g})",
                         f"print {k}", "destroy all"]
        deck += [".endc", ".end", ""]
        r = sim("\n".join(deck), Path(run_dir) / key, name="netcap")
        missing = sorted(set(names) - set(r.measures))
        if missing:
            raise ToolError(f"net_capacitance ({key}): no value for {missing[:3]}; see {r.log}")
        for k, n in names.items():
            if not r.measures[k] > 0:
                raise ToolError(f"net_capacitance ({key}): {n} reads {r.measures[k]} F; "
                                f"see {r.log}")
            out[n] = max(out.get(n, 0.0), r.measures[k])
    return out


def rc_bound(gds, top, run_dir):
    """{net: (R ohm, C F, R x C s)} for every net with resistors: R its largest resistance from
    its own node (net_resistance) in a resistance run, C its whole capacitance, parasitic and
    device (net_capacitance on pex()'s netlist).  A cell without devices has no resistance run
    and gives {}."""
    run_dir = Path(run_dir)
    ctext = pex(gds, top, run_dir / "c").read_text()
    if not _has_gates(run_dir / "c" / f"{top}.flat.gds"):
        return {}
    _, rtext = _magic(gds, top, run_dir / "rc", resistance=True)
    rtext, _ = tie_bodies(rtext)
    caps, res = net_capacitance(ctext, run_dir / "netcap"), net_resistance(rtext)
    if not res:
        raise ToolError(f"the resistance run of {top} wrote no resistor; see {run_dir / 'rc'}")
    missing = sorted(set(res) - set(caps))
    if missing:
        raise ToolError(f"{top}: nets {missing} have resistors but no capacitance")
    return {n: (r, caps[n], r * caps[n]) for n, r in res.items()}


def worst_rc(bound):
    """The net with the largest R x C of an rc_bound dict: (net, R x C in ps), (None, 0.0) for
    {} (a cell without gates has no resistance run).  An entry that is not three finite
    non-negative numbers (R ohm, C F, R x C s) with R x C = R * C is an error."""
    worst = (None, 0.0)
    for net, v in bound.items():
        try:
            r, c, rc = (float(x) for x in v)
        except (TypeError, ValueError):
            raise ToolError(f"rc bound of {net}: {v!r} is not (R, C, R x C)") from None
        if not all(math.isfinite(x) and x >= 0 for x in (r, c, rc)) or \
                not math.isclose(rc, r * c, rel_tol=1e-9, abs_tol=1e-30):
            raise ToolError(f"rc bound of {net}: {v!r} is not (R, C, R x C) in ohm, F, s")
        if worst[0] is None or rc * 1e12 > worst[1]:
            worst = (net, rc * 1e12)
    return worst


def check_rc_bound(bound, max_rc_ps):
    """The gate on rc_bound: (net, R x C in ps) of its largest R x C (worst_rc) when that is at
    most max_rc_ps (tech/spec.yaml pex.max_rc_ps); a ToolError naming the net and both figures
    when it is past it, or when the limit is not a positive number."""
    try:
        limit = float(max_rc_ps)
    except (TypeError, ValueError):
        raise ToolError(f"max_rc_ps {max_rc_ps!r} is not a number") from None
    if not (math.isfinite(limit) and limit > 0):
        raise ToolError(f"max_rc_ps {max_rc_ps!r} is not a positive number")
    net, ps = worst_rc(bound)
    if ps > limit:
        r, c, _ = bound[net]
        raise ToolError(f"net {net}: R x C {r:.4g} ohm x {c * 1e15:.4g} fF = {ps:.4g} ps, past "
                        f"the limit {limit:g} ps (pex.max_rc_ps)")
    return net, ps


def rc_line(cell, bound, max_rc_ps):
    """One line on a cell's rc_bound: its net of largest R x C against the limit, or that it has
    no resistance run (the `rc-bound` command and tests/test_pex.py print it)."""
    net, ps = worst_rc(bound)
    if net is None:
        return f"{cell}: no gates, no resistance run"
    r, c, _ = bound[net]
    return (f"{cell}: largest R x C on {net}: {r:.1f} ohm x {c * 1e15:.3f} fF = {ps:.4f} ps "
            f"(limit {max_rc_ps} ps)")
