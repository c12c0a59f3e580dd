"""The state-holding nets of each flop, from its extracted netlist, by a stated mechanical rule.

    python -m lurdet.radiation.holding [CELL ...] [--netlist FILE]

A net holds the state in a CLK level p when both of these hold:

1. Structure (switch level, no simulation).  CLK at p, every tie (RESET_B) inactive, D an input
   of either value.  Constants: a ternary switch-level walk from every internal net unknown (X),
   D X: a net whose every on-or-X channel path to a terminal (rail, CLK, tie, D, a constant net)
   ends on terminals of one value v, at least one of them through devices that are on, is v
   (CKB = !CLK).  Then every device is on, off or data-dependent (its gate not a constant); the
   channel-connected components (CCC) join nets through on and data-dependent devices, stopping
   at terminals.  A CCC depends on the CCCs of the gates of its data-dependent devices (those
   inside it or between it and a terminal).  A CCC holds state when it lies on a cycle of that
   dependence (a net held through devices gated by nets that depend on it: feedback), or when
   no on or data-dependent device joins it to any terminal and one of its nets drives a gate
   (charge storage: a net with no conducting path to a rail or an input).
2. Level.  The net's level with 0 stored and with 1 stored, the same inputs, differ by at least
   qcrit.MIN_SPLIT x VDD, for D moved to 0 and for D moved to 1 after the storing edges (one
   ngspice run per cell at typ: 8 instances, CLK level x stored value x D after the edges, as
   qcrit writes the state).  This drops a net the structure joins to a loop but that sits at
   one level whatever is stored (a NAND's stack node under an always-on reset device) and a
   transparent latch's node (it follows D there).

A net that passes both in level p holds state in p.  Its strike is a radiation search
(lurdet.radiation.qcrit strikes each cell.yaml `storage:` node in its levels); `check` tells
which state-holding nets the map misses, which map entries the rule does not find, and which
state-holding nets the extraction leaves unnamed (a_..#: the layout must label them with the
schematic's name).
"""
import argparse
import sys
from pathlib import Path

from .. import tech
from ..simgate import netlist as nl
from ..verify.common import ToolError
from ..verify.sim import sim
from . import RadError
from . import qcrit as q

RUN = q.RUN.parent / "holding"
SETTLE_D = 0.8e-9           # D moves this long after the last storing edge starts ...
LEVELS_AT = q.PHASE         # ... and the levels are read this long after it (the strike's time)


# ---- 1. structure --------------------------------------------------------------------------------

def _state(dev, val):
    g = val.get(dev["nets"]["g"], "X")
    if g == "X":
        return "X"
    return "on" if (g == 1) == (dev["type"] == "n") else "off"


def structure(devs, terminals, inputs_x=()):
    """Switch-level structure of one CLK level.  devs: netlist.devices(); terminals: {net: 0/1}
    (rails, CLK, ties); inputs_x: input nets of unknown value (D).  Returns (constants {net: v},
    ccc [set of nets], holding [set of nets], why {net: 'feedback' | 'charge'})."""
    term = dict(terminals)
    xin = set(inputs_x)
    nets = set()
    for d in devs:
        nets.update((d["nets"]["d"], d["nets"]["g"], d["nets"]["s"]))
    internal = sorted(nets - set(term) - xin)
    val = dict(term)
    val.update({n: "X" for n in xin})

    def walk(n, val):
        """(values reached through on-only paths, values reached through on-or-X paths)."""
        seen, stack, sure, maybe = {n}, [(n, True)], set(), set()
        best = {n: True}
        while stack:
            m, all_on = stack.pop()
            for d in devs:
                a, b = d["nets"]["d"], d["nets"]["s"]
                if m not in (a, b):
                    continue
                st = _state(d, val)
                if st == "off":
                    continue
                o = b if m == a else a
                on = all_on and st == "on"
                if o in term or o in xin or (o in val and val[o] != "X" and o != n):
                    v = val[o]
                    maybe.add(v)
                    if on:
                        sure.add(v)
                    continue
                if o not in best or (on and not best[o]):
                    best[o] = on
                    seen.add(o)
                    stack.append((o, on))
        return sure, maybe

    changed = True
    while changed:
        changed = False
        for n in internal:
            if val.get(n, "X") != "X":
                continue
            sure, maybe = walk(n, val)
            if len(maybe) == 1 and "X" not in maybe and sure == maybe:
                val[n] = next(iter(maybe))
                changed = True
    const = {n: v for n, v in val.items() if v != "X" and n not in term}
    ends = set(term) | xin | set(const)
    # channel-connected components through on and data-dependent devices
    parent = {n: n for n in internal if n not in const}

    def find(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for d in devs:
        if _state(d, val) == "off":
            continue
        a, b = d["nets"]["d"], d["nets"]["s"]
        if a in parent and b in parent:
            parent[find(a)] = find(b)
    groups = {}
    for n in parent:
        groups.setdefault(find(n), set()).add(n)
    ccc = list(groups.values())
    of = {n: i for i, c in enumerate(ccc) for n in c}
    deps = [set() for _ in ccc]
    touches = [False] * len(ccc)
    drives = [False] * len(ccc)
    gates = {d["nets"]["g"] for d in devs}
    for i, c in enumerate(ccc):
        drives[i] = bool(c & gates)
    for d in devs:
        st = _state(d, val)
        if st == "off":
            continue
        a, b = d["nets"]["d"], d["nets"]["s"]
        for x, y in ((a, b), (b, a)):
            if x in of:
                if y in ends:
                    touches[of[x]] = True
                if st == "X" and d["nets"]["g"] in of:
                    deps[of[x]].add(of[d["nets"]["g"]])
    # cycles: i reaches itself through deps
    holding, why = set(), {}
    for i, c in enumerate(ccc):
        seen, stack, cyc = set(), list(deps[i]), False
        while stack:
            j = stack.pop()
            if j == i:
                cyc = True
                break
            if j in seen:
                continue
            seen.add(j)
            stack.extend(deps[j])
        if cyc:
            for n in c:
                holding.add(n)
                why[n] = "feedback"
        elif not touches[i] and drives[i]:
            for n in c:
                holding.add(n)
                why[n] = "charge"
    return const, ccc, holding, why


def candidates(f, devs):
    """{CLK level: {net: why}} of the structural rule for the Flop f."""
    out = {}
    for lvl in ("high", "low"):
        term = {"VDD": 1, "VSS": 0, f.clock: q.LEVELS[lvl]}
        term.update({p: 1 for p, r in f.rails.items() if r == "VDD"})
        term.update({p: 0 for p, r in f.rails.items() if r == "VSS"})
        term.update(f.ties)
        _, _, hold, why = structure(devs, term, inputs_x=[f.data])
        out[lvl] = {n: why[n] for n in sorted(hold)}
    return out


# ---- 2. level -----------------------------------------------------------------------------------

def _node(n):
    """ngspice's name of an instance's internal net (Magic's a_..# names keep their #)."""
    return n


def levels_deck(f, corner, cands):
    """One deck: per CLK level, stored value and D after the edges, an instance of the cell;
    .meas of every candidate net of that level at the strike's time."""
    name, models, V, temp = corner
    inst = [(lvl, iq, d) for lvl in ("high", "low") if cands.get(lvl) for iq in (0, 1)
            for d in (0, 1)]
    n_edges = max(len(f.clock_levels(q.LEVELS[lvl])) for lvl, _, _ in inst)
    t0 = q.T_PU + q.T1 + q.R_INIT + q.HISTORY
    te = t0 + (n_edges - 1) * q.PHASE          # every instance's last edge starts here
    ts = te + LEVELS_AT
    L = [f"* lurdet.radiation.holding: {f.name} at {name}, levels of the state-holding candidates",
         f".lib {f.model_lib} {models}", f".include {Path(f.netlist).resolve()}",
         f".temp {temp:g}", f"vdd vdd 0 {q._pwl([(0, 0), (q.T_PU, V)])}", "vss vss 0 0", ""]
    M = []
    for k, (lvl, iq, d) in enumerate(inst):
        levels = f.clock_levels(q.LEVELS[lvl])
        first = te - q.PHASE * (len(levels) - 1)
        pts, cur = [(0, 0), (q.T_PU, (1 - levels[0]) * V)], 1 - levels[0]
        for e, lv in enumerate(levels):
            t = first + e * q.PHASE
            pts += [(t, cur * V), (t + q.R_INIT, lv * V)]
            cur = lv
        td = first - q.HISTORY - q.R_INIT
        dpts = [(0, 0), (q.T_PU, (1 - iq) * V), (td, (1 - iq) * V), (td + q.R_INIT, iq * V),
                (te + SETTLE_D, iq * V), (te + SETTLE_D + q.R_INIT, d * V)]
        nodes = q.instance_nodes(f, k, L, V)
        L += [f"* instance {k}: CLK {lvl}, IQ {iq}, D {d} after the edges",
              f"vc_{k} clk_{k} 0 {q._pwl(pts)}", f"vd_{k} d_{k} 0 {q._pwl(dpts)}",
              f"x{k} " + " ".join(nodes[p] for p in f.ports) + f" {f.name}",
              f"cl_{k} q_{k} 0 {q.load_pf():g}p"]
        for j, n in enumerate(cands[lvl]):
            node = nodes[n] if n in f.ports else f"x{k}.{_node(n)}"
            M.append(f".meas tran v_{k}_{j} find v({node}) at={ts:.6e}")
        M.append(f".meas tran o_{k} find v(q_{k}) at={ts:.6e}")
    L += ["", f".option {q.RSHUNT}", f".tran {ts / 50:.4e} {ts + q.TAIL:.6e} uic"] + M + [".end", ""]
    return "\n".join(L), inst


def holding(cell, netlist=None, corner_key="typ", run_root=RUN):
    """{CLK level: {net: {'why', 'split_v': least |V(IQ=1) - V(IQ=0)| over D, 'holds'}}} of
    the cell's extraction (or `netlist`)."""
    f = q.flop(cell, netlist)
    text = Path(f.netlist).read_text(errors="replace")
    devs = nl.devices(text, f.name)
    if not devs:
        raise RadError(f"{f.netlist}: no MOS device in subckt {f.name}")
    cands = candidates(f, devs)
    corner = q.corner_of(cell, corner_key)
    V = corner[2]
    deck, inst = levels_deck(f, corner, {k: list(v) for k, v in cands.items()})
    try:
        r = sim(deck, Path(run_root) / corner_key / cell, name="levels")
    except ToolError as e:
        raise RadError(str(e)) from None
    out = {}
    for lvl, nets in cands.items():
        out[lvl] = {}
        for j, n in enumerate(nets):
            splits = []
            for d in (0, 1):
                v = []
                for iq in (0, 1):
                    k = inst.index((lvl, iq, d))
                    m = r.measures.get(f"v_{k}_{j}")
                    o = r.measures.get(f"o_{k}")
                    if m is None or o is None:
                        raise RadError(f"{cell}: ngspice gave no level of {n} (instance {k}); "
                                       f"see {r.log}")
                    if abs(o - f.out_level(iq) * V) > V / 2:
                        raise RadError(f"{cell}: instance {k} (CLK {lvl}, IQ {iq}, D {d}) does "
                                       f"not show the state written at its output; see {r.log}")
                    v.append(m)
                splits.append(abs(v[1] - v[0]))
            s = min(splits)
            out[lvl][n] = {"why": nets[n], "split_v": round(s, 4),
                           "holds": s >= q.MIN_SPLIT * V}
    return out


def held(res):
    """{net: [CLK levels]} of the nets that hold state (both rules)."""
    m = {}
    for lvl in ("high", "low"):
        for n, r in res.get(lvl, {}).items():
            if r["holds"]:
                m.setdefault(n, []).append(lvl)
    return m


def unnamed(net):
    return net.startswith("a_") and net.endswith("#")


def check(cell, res, storage=None):
    """[problem strings]: state-holding nets missing from the storage map (or in fewer levels),
    map entries the rule does not find, state-holding nets without a name."""
    storage = storage if storage is not None else (tech.cell(cell).get("storage") or {})
    h = held(res)
    bad = []
    for n, lv in sorted(h.items()):
        if unnamed(n):
            bad.append(f"{cell}: {n} holds state (CLK {', '.join(lv)}) and has no name in the "
                       f"extraction: label it in the layout with its schematic name")
        missing = [x for x in lv if x not in (storage.get(n) or [])]
        if missing:
            bad.append(f"{cell}: {n} holds state with CLK {', '.join(missing)}: not in its "
                       f"cell.yaml storage map")
    for n, lv in sorted(storage.items()):
        extra = [x for x in lv if x not in h.get(n, [])]
        if extra:
            bad.append(f"{cell}: storage map lists {n} with CLK {', '.join(extra)}, where the rule "
                       f"finds no state")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m lurdet.radiation.holding",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--netlist")
    ap.add_argument("--run-dir", default=str(RUN))
    a = ap.parse_args(argv)
    cells = a.cells or [c for c in q.seq_flops() if c != q.KIT_REF]
    bad = []
    try:
        for c in cells:
            res = holding(c, a.netlist, run_root=a.run_dir)
            for lvl in ("high", "low"):
                for n, r in res[lvl].items():
                    print(f"{c:<12} CLK {lvl:<4} {n:<14} {r['why']:<8} split {r['split_v']:.3f} V"
                          f"  {'holds' if r['holds'] else '-'}")
            print(f"{c}: state-holding {held(res)}")
            bad += check(c, res)
    except (RadError, nl.NetlistError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for b in bad:
        print("problem:", b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
