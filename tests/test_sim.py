"""Simulation gates on the extracted netlists (lurdet.simgate).  Assumes `make all` ran:
build/gds/<cell>.gds and build/pex/<cell>.spice for every cell; fails, naming the file, if not.

1. Functional: build/pex/<cell>.spice in ngspice against cells/<cell>/<cell>.v in Icarus, at typ
   (mos_tt 3.30 V 25 C) and slow (mos_ss 3.00 V 125 C): every input vector read as 0 (< 10 % VDD)
   or 1 (> 90 % VDD), anything between fails; after every 0->1 and 1->0 change of every input
   the output is in its final band within 5 ns with 10 fF on it, and stays there.
   Damaged copies (tests/cases/sim/damages.yaml) that must fail: the output node cut from the
   devices, a pull-up slowed by 500 kOhm (levels right, settling late), a wrong Verilog model.
2. Taps and fills:
   (a) `hvtap | hvinv_1 | hvtap` extracted WITHOUT body tying: the inverter's nMOS body is net VSS
       and its pMOS body net VDD.  Negative case: `hvfill_1 | hvinv_1 | hvfill_1`, whose bodies
       must not be the rails.
   (b) hvtap and hvfill_1 alone, ngspice operating point at typ and slow: the current from VDD
       and into VSS below 1 nA; hvinv_1 below the same 1 nA bound for A=0 and for A=1.
       Damaged copy that must fail: hvtap with 1 GOhm between its rails.
"""
from pathlib import Path

import pytest
import yaml

from lurdet import REPO, tech
from lurdet.simgate import dc, functional
from lurdet.simgate.netlist import NetlistError, devices, subckt_ports

CASES = REPO / "tests" / "cases" / "sim"
RUN = REPO / "build" / "run" / "sim" / "tests"
DAMAGES = yaml.safe_load((CASES / "damages.yaml").read_text())
CORNERS = list(tech.corners())


def need(path):
    path = Path(path)
    if not path.exists():
        pytest.fail(f"missing input {path.relative_to(REPO)}: run `make all` (PDK=ihp-sg13g2) first")
    return path


@pytest.fixture(scope="module", autouse=True)
def inputs():
    for c in tech.cells():
        need(REPO / "build" / "gds" / f"{c}.gds")
        need(REPO / "build" / "pex" / f"{c}.spice")


# ---- damage recipes ---------------------------------------------------------------------------

def _device_line(line):
    return line[:1] in "XxMm"


def cut_net(text, net, new):
    """Rename every device terminal on `net` (nodes net, net.<n>) to `new`."""
    out = []
    for line in text.splitlines():
        if _device_line(line):
            tok = line.split(" ")
            tok = [new if (i in (1, 2, 3, 4) and t.split(".")[0] == net) else t
                   for i, t in enumerate(tok)]
            line = " ".join(tok)
        out.append(line)
    return "\n".join(out) + "\n"


def series_drain(text, device_type, ohm):
    """Move the drain of each device of `device_type` to a new node behind a resistor."""
    model = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}[device_type]
    out, n = [], 0
    for line in text.splitlines():
        tok = line.split(" ")
        if _device_line(line) and len(tok) > 5 and tok[5] == model:
            old, new = tok[1], f"dmg_slow{n}"
            tok[1] = new
            out.append(" ".join(tok))
            out.append(f"Rdmg{n} {new} {old} {ohm:g}")
            n += 1
        else:
            out.append(line)
    assert n, f"no {model} device to damage"
    return "\n".join(out) + "\n"


def longer(text, device_type, factor):
    """Every device of `device_type`: its l times `factor`."""
    model = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}[device_type]
    out = []
    for line in text.splitlines():
        tok = line.split(" ")
        if _device_line(line) and len(tok) > 5 and tok[5] == model:
            tok = [f"l={_um(t[2:]) * factor:g}u" if t.startswith("l=") else t for t in tok]
        out.append(" ".join(tok))
    assert out != text.splitlines(), f"no {model} device to damage"
    return "\n".join(out) + "\n"


def _um(v):
    """A SPICE length ('0.45u' or '4.5e-07') in um."""
    return float(v[:-1]) if v.endswith("u") else float(v) * 1e6


def rail_leak(text, cell, ohm):
    out = []
    for line in text.splitlines():
        if line.strip().lower().startswith(".ends"):
            out.append(f"Rdmg_leak VDD VSS {ohm:g}")
        out.append(line)
    return "\n".join(out) + "\n"


def damaged(name):
    d = DAMAGES[name]
    cell = d["cell"]
    good = (REPO / "build" / "pex" / f"{cell}.spice").read_text()
    if "net" in d:
        text = cut_net(good, d["net"], d["net"] + "_cut")
    elif "series_ohm" in d:
        text = series_drain(good, d["device_type"], float(d["series_ohm"]))
    elif "ohm" in d:
        text = rail_leak(good, cell, float(d["ohm"]))
    else:
        raise AssertionError(f"recipe {name} has no known damage")
    assert text != good
    out = RUN / "damaged" / f"{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return cell, out


# ---- 1. functional ----------------------------------------------------------------------------

def test_euler_sequence_takes_every_edge_once():
    for n in range(4):
        seq = functional.euler_sequence(n)
        arcs = list(zip(seq, seq[1:]))
        assert len(arcs) == n * 2 ** n and len(set(arcs)) == len(arcs)
        assert all(sum(a != b for a, b in zip(x, y)) == 1 for x, y in arcs)
        assert set(seq) == {tuple((v >> i) & 1 for i in range(n)) for v in range(2 ** n)}
        assert seq[0] == seq[-1] == (0,) * n


@pytest.mark.parametrize("cell,corner", functional.cases())
def test_functional(cell, corner):
    r = functional.check(cell, corner, run_dir=RUN / "func" / f"{cell}_{corner}")
    print(r.summary())
    assert r.ok, r.summary()
    assert r.vectors == 2 ** len(functional.pins_of(cell)[0])
    assert 0 < r.max_settle_s <= functional.SETTLE_BOUND_S


@pytest.mark.parametrize("corner", CORNERS)
def test_cut_output_is_caught(corner):
    cell, net = damaged("cut_output")
    r = functional.check(cell, corner, netlist=net, run_dir=RUN / "func" / f"cut_{corner}")
    print(r.summary())
    assert not r.ok
    # the floating output must be found wrong at a held vector, not only as a late edge
    assert any(f.startswith("vector") and "model" in f for f in r.failures), r.failures


@pytest.mark.parametrize("corner", CORNERS)
def test_slow_pullup_is_caught_by_the_settle_bound(corner):
    cell, net = damaged("slow_pullup")
    r = functional.check(cell, corner, netlist=net, run_dir=RUN / "func" / f"slow_{corner}")
    print(r.summary())
    assert not r.ok
    assert all("settles" in f for f in r.failures), r.failures     # every DC level still right
    assert r.max_settle_s > functional.SETTLE_BOUND_S


@pytest.fixture(scope="module")
def mux_swapped():
    """hvmux2_1's layout with A0 and A1 exchanged (damages.yaml mux_data_swapped), extracted."""
    from lurdet.verify.pex import pex
    from tests.cases import damage
    d = DAMAGES["mux_data_swapped"]
    cell, (a, b) = d["cell"], d["swap_labels"]
    out = RUN / "damaged" / "mux_data_swapped"
    out.mkdir(parents=True, exist_ok=True)
    gds = damage.swap_labels(REPO / "build" / "gds" / f"{cell}.gds", out / f"{cell}.gds", a, b)
    return cell, pex(gds, cell, out / "pex")


@pytest.mark.parametrize("corner", CORNERS)
def test_mux_data_inputs_swapped_is_caught(mux_swapped, corner):
    """The simulation gate fails the mux whose A0 and A1 are exchanged in its layout, at a held
    vector (a state with A0 != A1), at each corner; the good cell passes (test_functional)."""
    cell, net = mux_swapped
    r = functional.check(cell, corner, netlist=net, run_dir=RUN / "func" / f"mux_swap_{corner}")
    print(r.summary())
    assert not r.ok
    assert any(f.startswith("vector") and "model" in f for f in r.failures), r.failures


def test_wrong_model_is_caught(tmp_path):
    d = DAMAGES["wrong_model"]
    cell = d["cell"]
    src = (REPO / "cells" / cell / f"{cell}.v").read_text()
    old, new = d["replace"]
    assert old in src
    bad = tmp_path / f"{cell}.v"
    bad.write_text(src.replace(old, new))
    r = functional.check(cell, "typ", model_v=bad, run_dir=RUN / "func" / "wrong_model")
    assert not r.ok and any("model" in f for f in r.failures), r.failures


def test_malformed_and_missing_netlists_are_clear_errors():
    with pytest.raises(NetlistError, match="not closed"):
        subckt_ports((CASES / "malformed.spice").read_text(), "hvinv_1")
    with pytest.raises(NetlistError, match="does not exist"):
        functional.check("hvinv_1", "typ", netlist=RUN / "no_such.spice",
                         run_dir=RUN / "func" / "missing")
    with pytest.raises(NetlistError, match="no subcircuit"):
        subckt_ports(".subckt other A\n.ends\n", "hvinv_1")


# ---- 2a. body ties ----------------------------------------------------------------------------

def test_taps_tie_the_bodies_to_the_rails():
    r = dc.body_ties("hvinv_1", "hvtap", run_dir=RUN / "ties" / "tap")
    print(r.summary())
    types = sorted(t for _, t, _, _ in r.bodies)
    assert types == ["n", "p"]
    for name, t, node, net in r.bodies:
        assert net == {"n": "VSS", "p": "VDD"}[t], f"{name} ({t}MOS) body on {node}"
    assert r.tied()
    # and the extraction really was untied: body nodes are the rails' own resistor nodes
    text = r.netlist.read_text()
    assert "w_0_" not in " ".join(d["b"] for d in devices(text, "ctx_hvtap_hvinv_1"))


def test_fills_do_not_tie_the_bodies():
    r = dc.body_ties("hvinv_1", "hvfill_1", run_dir=RUN / "ties" / "fill")
    print(r.summary())
    assert sorted(t for _, t, _, _ in r.bodies) == ["n", "p"]
    for name, t, node, net in r.bodies:
        assert net not in ("VSS", "VDD"), f"{name} ({t}MOS) body on rail {net} without a tap"
    assert r.untied() and not r.tied()


# ---- 2b. DC currents --------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_leakage(corner):
    r = dc.leakage(corner, run_dir=RUN / "leak" / corner)
    print(r.summary())
    assert r.ok, r.summary()
    seen = {(c, s) for c, s, _, _ in r.rows}
    assert {("hvtap", "-"), ("hvfill_1", "-"), ("hvinv_1", "A0"), ("hvinv_1", "A1")} <= seen
    for c, s, idd, iss in r.rows:
        assert abs(idd) < dc.LEAK_BOUND_A and abs(iss) < dc.LEAK_BOUND_A


@pytest.mark.parametrize("corner", CORNERS)
def test_rail_leak_is_caught(corner):
    cell, net = damaged("rail_leak")
    r = dc.leakage(corner, netlists={cell: net}, run_dir=RUN / "leak" / f"dmg_{corner}")
    print(r.summary())
    assert not r.ok
    assert all(f.startswith(cell) for f in r.failures), r.failures
    i = {c: idd for c, s, idd, _ in r.rows}[cell]
    v = tech.corners()[corner]["vdd"]
    assert i == pytest.approx(v / float(DAMAGES["rail_leak"]["ohm"]), rel=0.01)


# ---- 2c. tie cells: the output's level with a stated current -----------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_tie_level(corner):
    """Each tie cell holds its output within tech/spec.yaml tie.max_drop_v of its rail with
    tie.current_a drawn from (pushed into) it, at typ and slow."""
    r = dc.tie_level(corner, run_dir=RUN / "tie" / corner)
    print(r.summary())
    assert r.ok, r.summary()
    assert sorted(c for c, *_ in r.rows) == sorted(dc.tie_cells()) and len(r.rows) >= 2
    assert {v for _, _, v, _, _ in r.rows} == {0, 1}
    cur, bound = dc.tie_spec()
    assert r.current_a == cur and all(0 < d <= bound for *_, d in r.rows)


@pytest.mark.parametrize("corner", CORNERS)
def test_tie_level_bound_just_either_side(corner):
    """The drop bound just above the larger cell's drop passes both; between the two cells' drops
    only the larger one fails (one item fails, the rest pass); just below the smaller one both
    fail.  The same with the current: the bound held, a current that pushes the larger cell
    just past it fails that cell alone."""
    r = dc.tie_level(corner, run_dir=RUN / "tie" / f"b_{corner}")
    drops = sorted((d, c) for c, _, _, _, d in r.rows)
    (lo, c_lo), (hi, c_hi) = drops[0], drops[-1]
    assert lo < hi
    run = lambda **kw: dc.tie_level(corner, run_dir=RUN / "tie" / f"b_{corner}", **kw)
    assert run(max_drop_v=hi * 1.01).ok
    mid = run(max_drop_v=(lo + hi) / 2)
    assert not mid.ok and [f.split(":")[0] for f in mid.failures] == [c_hi]
    low = run(max_drop_v=lo * 0.99)
    assert sorted(f.split(":")[0] for f in low.failures) == sorted([c_lo, c_hi])
    # the larger drop is nearly linear in the current: 1.2x the current at a bound 1.1x its drop
    cur, _ = dc.tie_spec()
    past = run(current_a=cur * 1.2, max_drop_v=hi * 1.1)
    assert [f.split(":")[0] for f in past.failures] == [c_hi]
    assert run(current_a=cur * 0.9, max_drop_v=hi * 1.0).ok


def test_tie_output_on_a_rail_is_caught(tmp_path):
    """A tie cell whose output is drawn onto its rail (damages.yaml tie_output_on_rail) fails the
    gate by name, though its level would pass."""
    from lurdet.verify.pex import pex
    from tests.cases import damage
    d = DAMAGES["tie_output_on_rail"]
    cell, (pin, rail) = d["cell"], d["pin_to_rail"]
    gds = damage.pin_to_rail(REPO / "build" / "gds" / f"{cell}.gds", tmp_path / f"{cell}.gds",
                             pin, rail)
    net = pex(gds, cell, tmp_path / "pex")
    r = dc.tie_level("typ", netlists={cell: net}, run_dir=RUN / "tie" / "rail")
    print(r.summary())
    assert not r.ok
    assert [f.split(":")[0] for f in r.failures] == [cell]
    assert "no net of its own" in r.failures[0]


@pytest.mark.parametrize("corner", CORNERS)
def test_weak_tie_is_caught(corner):
    """A tie-low whose output device is ten times longer (damages.yaml tie_weak) fails; the
    tie-high beside it passes."""
    d = DAMAGES["tie_weak"]
    good = (REPO / "build" / "pex" / f"{d['cell']}.spice").read_text()
    out = RUN / "damaged" / "tie_weak.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(longer(good, d["device_type"], float(d["length_factor"])))
    r = dc.tie_level(corner, netlists={d["cell"]: out}, run_dir=RUN / "tie" / f"weak_{corner}")
    print(r.summary())
    assert [f.split(":")[0] for f in r.failures] == [d["cell"]]
    assert {c for c, *_ in r.rows} == set(dc.tie_cells())


def test_tie_gate_inputs_missing_or_garbled(monkeypatch):
    """A missing netlist, a netlist without the cell, a spec without tie: clear errors, never a
    verdict; a cell that is no tie is refused."""
    with pytest.raises(NetlistError, match="does not exist"):
        dc.tie_level("typ", netlists={"hvtiehi": RUN / "no_such.spice"},
                     run_dir=RUN / "tie" / "missing")
    bad = RUN / "tie" / "garbled.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(".subckt other L_HI VDD VSS\n.ends\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        dc.tie_level("typ", netlists={"hvtiehi": bad}, run_dir=RUN / "tie" / "garbled")
    with pytest.raises(dc.ToolError, match="not a tie cell"):
        dc.tie_level("typ", cells=["hvinv_1"], run_dir=RUN / "tie" / "notie")
    spec = dict(tech.spec())
    spec.pop("tie")
    monkeypatch.setattr(tech, "spec", lambda: spec)
    with pytest.raises(dc.ToolError, match="tie"):
        dc.tie_level("typ", run_dir=RUN / "tie" / "nospec")


# ---- the extraction is the same text every time ------------------------------------------------

def test_extraction_is_canonical(tmp_path):
    """Two Magic extractions of one cell give the same netlist (the capacitors put in a canonical
    order, lurdet.verify.pex.canonical_caps: Magic's own order changes from run to run, and the
    characterization's bisections with it); a netlist whose capacitors are permuted and their
    nodes swapped comes out the same, and one with a capacitor's value changed does not."""
    from lurdet.verify.pex import canonical_caps, pex
    a = pex(REPO / "build" / "gds" / "hvinv_1.gds", "hvinv_1", tmp_path / "a").read_text()
    b = pex(REPO / "build" / "gds" / "hvinv_1.gds", "hvinv_1", tmp_path / "b").read_text()
    assert a.splitlines()[1:] == b.splitlines()[1:]
    assert a.splitlines()[1:] == (REPO / "build" / "pex" / "hvinv_1.spice").read_text().splitlines()[1:]
    lines = a.splitlines()
    caps = [i for i, ln in enumerate(lines) if ln.startswith("C")]
    assert len(caps) >= 2
    shuffled = list(lines)
    for i, j in zip(caps, reversed(caps)):
        n, x, y, v = lines[j].split()
        shuffled[i] = f"C{len(caps) - 1 - caps.index(i)} {y} {x} {v}"
    assert canonical_caps("\n".join(shuffled) + "\n") == a
    n, x, y, v = lines[caps[0]].split()
    changed = list(lines)
    changed[caps[0]] = f"{n} {x} {y} {float(v.rstrip('f')) * 1.01:.5f}f"
    assert canonical_caps("\n".join(changed) + "\n") != a


# ---- a deck of independent instances runs one instance a deck ---------------------------------

SPLIT_DECK = """* two instances and a shared source
.include cell.spice
vhi hi 0 3.3
xa_1 in_a_1 out_a_1 hi 0 inv
vi_a_1 in_a_1 0 pwl(0 0 1n 3.3)
cl_a_1 out_a_1 0 1f
xb in_b out_b hi 0 inv
vi_b in_b 0 pwl(0 3.3 1n 0)
cl_b out_b 0 1f
.tran 1p 2n
.meas tran d_a_1 trig v(in_a_1) val=1.65 rise=1 targ v(out_a_1) val=1.65 fall=1
.meas tran l0 avg i(vi_b) from=0 to=2n
.end
"""


def test_split_instances_gives_each_instance_its_lines():
    """Each instance gets its elements, nodes and measures (a measure by the nodes and sources
    it reads, whatever its name: `l0` reads vi_b), keys may hold `_`, shared lines go in every
    deck, and no line is lost."""
    from lurdet.verify.sim import split_instances
    d = split_instances(SPLIT_DECK)
    assert sorted(d) == ["a_1", "b"]
    a, b = d["a_1"].splitlines(), d["b"].splitlines()
    shared = ["* two instances and a shared source", ".include cell.spice", "vhi hi 0 3.3",
              ".tran 1p 2n", ".end"]
    for ln in shared:
        assert ln in a and ln in b
    assert [ln for ln in a if ln not in shared] == [ln for ln in SPLIT_DECK.splitlines()
                                                   if "_a_1" in ln or ln.startswith("xa_1")]
    assert ".meas tran l0 avg i(vi_b) from=0 to=2n" in b and not any("vi_b" in ln for ln in a)
    assert set(a) | set(b) == set(SPLIT_DECK.splitlines())


def test_split_instances_refuses_what_it_cannot_split():
    """A measure that reads two instances, or an instance named twice, is a clear error."""
    from lurdet.verify import ToolError
    from lurdet.verify.sim import split_instances
    two = SPLIT_DECK.replace(".end", ".meas tran z find v(out_a_1) when v(out_b)=1\n.end")
    with pytest.raises(ToolError, match="reads two instances"):
        split_instances(two)
    with pytest.raises(ToolError, match="twice"):
        split_instances(SPLIT_DECK.replace("xb in_b", "xa_1 in_b"))


def test_split_run_gives_the_combined_runs_values(tmp_path):
    """hvinv_1's characterization deck at typ, its first load row: one instance a deck at the
    characterizer's fixed 1 ps step gives the delays and transitions of the combined deck to
    0.01 ps (the step, not the deck, sets the time points), its energies to 0.1 %."""
    from lurdet.char import measure
    from lurdet.char.logic import arcs as find_arcs
    from lurdet.char.netlist import cell_pins, check
    from lurdet.verify.sim import sim, sim_split
    cell = "hvinv_1"
    sub = check(cell, REPO / "build" / "pex")
    inputs, outputs = cell_pins(cell)
    arcs = find_arcs(cell, inputs, outputs, tech.cell(cell).get("function") or {})
    grid = measure.Grid.from_spec()
    grid.slews, grid.loads = grid.slews[:1], grid.loads[:2]
    window = 2e-9
    text = measure.deck(cell, sub, measure.Corner.get("typ"), grid, arcs, inputs, outputs, window)
    one = sim(text, tmp_path / "one", "deck").measures
    split = sim_split(text, tmp_path / "split", "deck").measures
    assert sorted(one) == sorted(split)
    for k, v in one.items():
        if k[0] in "dt" and k[1].isdigit():
            assert split[k] == pytest.approx(v, abs=1e-14), k
        elif k[0] in "eg" and k[1].isdigit():
            assert split[k] == pytest.approx(v, rel=1e-3, abs=1e-18), k
