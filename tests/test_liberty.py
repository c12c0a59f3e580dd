"""Liberty views (lurdet.char): the committed lib/*.lib against a fresh build within the gate,
damaged copies the gate must catch and near copies it must pass, the Liberty against the spec,
OpenSTA reading both corners, and the characterizer refusing a malformed netlist."""
import re
import shutil
import subprocess
import sys

import pytest

import toolslots
from conftest import BUILD, REPO, need
from lurdet import cdl, tech
from lurdet.char import compare, liberty

CORNERS = ("typ", "slow")
LIBS = {k: tech.spec()["corners"][k]["lib"] for k in CORNERS}
PY = sys.executable


def committed(k):
    return need(REPO / "lib" / LIBS[k])[0]


def built(k):
    return need(BUILD / "lib" / LIBS[k])[0]


def gate(a, b):
    """Run the gate as CI does: (exit code, output)."""
    p = subprocess.run([PY, "-m", "lurdet.char.compare", str(a), str(b)], cwd=REPO,
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


# ------------------------------------------------------------------ committed vs fresh build

@pytest.mark.parametrize("k", CORNERS)
def test_committed_liberty_matches_fresh_build(k):
    code, out = gate(committed(k), built(k))
    assert code == 0, f"lib/{LIBS[k]} differs from the fresh build (re-run `make lib` and copy " \
                      f"build/lib/{LIBS[k]} to lib/ if the change is intended):\n{out}"
    assert out.startswith("PASS")


# ------------------------------------------------------------------ damaged copies

def _timing(lib, cell="hvinv_1", pin="Y", related="A"):
    c = lib.find("cell", cell)
    for t in c.find("pin", pin).groups("timing"):
        if t.get("related_pin") == related:
            return t
    raise AssertionError(f"no timing {related}->{pin} in {cell}")


def _set_table(table, i, j, fn):
    """Apply fn to values[i][j] of a table group; return (old, new)."""
    vals = table.complex("values")
    row = [s.strip() for s in liberty.unquote(vals.values[i]).split(",")]
    old = float(row[j])
    new = fn(old)
    row[j] = repr(new)
    vals.values[i] = '"' + ", ".join(row) + '"'
    return old, new


def _set_attr(group, name, fn):
    for it in group.items:
        if isinstance(it, liberty.Attr) and it.name == name:
            old = float(it.value)
            new = fn(old)
            it.value = repr(new)
            return old, new
    raise AssertionError(f"no attribute {name}")


def _write(lib, path):
    path.write_text(lib.write() + "\n")
    return path


# figures that are not times, or times large enough that 1 % exceeds 0.5 ps
FIGURES = {
    "rise_capacitance": lambda lib: (lib.find("cell", "hvinv_1").find("pin", "A"), "rise_capacitance"),
    "cell_fall_large": lambda lib: (_timing(lib).groups("cell_fall")[0], (4, 4)),
    "rise_transition_large": lambda lib: (_timing(lib).groups("rise_transition")[0], (4, 3)),
    "leakage": lambda lib: (lib.find("cell", "hvinv_1").groups("leakage_power")[1], "value"),
    "rise_power": lambda lib: (lib.find("cell", "hvinv_1").find("pin", "Y")
                               .groups("internal_power")[0].groups("rise_power")[0], (4, 0)),
    "area": lambda lib: (lib.find("cell", "hvtap"), "area"),
}


def _damage(k, tmp_path, figure, factor):
    lib = liberty.read(committed(k))
    grp, where = FIGURES[figure](lib)
    if isinstance(where, tuple):
        old, new = _set_table(grp, *where, lambda v: v * factor)
    else:
        old, new = _set_attr(grp, where, lambda v: v * factor)
    if figure in ("cell_fall_large", "rise_transition_large"):
        assert 0.01 * abs(old) > 0.0005, f"{figure} {old} ns is too small for a 1 % case"
    return _write(lib, tmp_path / f"{figure}_{factor}.lib")


@pytest.mark.parametrize("k", CORNERS)
def test_gate_fails_a_halved_delay(k, tmp_path):
    lib = liberty.read(committed(k))
    old, new = _set_table(_timing(lib).groups("cell_rise")[0], 2, 2, lambda v: v / 2)
    code, out = gate(_write(lib, tmp_path / "half.lib"), committed(k))
    assert code == 1, out
    assert "cell_rise" in out and "values[2][2]" in out, out


@pytest.mark.parametrize("factor", (1.011, 0.989))
@pytest.mark.parametrize("figure", sorted(FIGURES))
def test_gate_fails_a_figure_off_by_1p1_percent(figure, factor, tmp_path):
    code, out = gate(_damage("typ", tmp_path, figure, factor), committed("typ"))
    assert code == 1, out
    assert len([ln for ln in out.splitlines() if ln.startswith("  ")]) == 1, out


@pytest.mark.parametrize("factor", (1.009, 0.991))
@pytest.mark.parametrize("figure", sorted(FIGURES))
def test_gate_passes_a_figure_off_by_0p9_percent(figure, factor, tmp_path):
    code, out = gate(_damage("typ", tmp_path, figure, factor), committed("typ"))
    assert code == 0, out


def _smallest_time(lib):
    """(table, i, j, value) of the smallest delay or transition of the library."""
    best = None
    for cell in lib.groups("cell"):
        for pin in cell.groups("pin"):
            for t in pin.groups("timing"):
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for g in t.groups(kind):
                        _, _, rows = liberty.table_values(g)
                        for i, row in enumerate(rows):
                            for j, v in enumerate(row):
                                if v > 0 and (best is None or v < best[3]):
                                    best = (g, i, j, v)
    return best


@pytest.mark.parametrize("shift_ps,code_wanted", ((0.6, 1), (-0.6, 1), (0.4, 0), (-0.4, 0)))
@pytest.mark.parametrize("k", CORNERS)
def test_gate_time_floor_is_half_a_ps(k, shift_ps, code_wanted, tmp_path):
    lib = liberty.read(committed(k))
    g, i, j, v = _smallest_time(lib)
    # 1 % of this figure is under 0.4 ps: only the 0.5 ps floor decides
    assert 0.01 * v < 0.0004, f"smallest time figure {v} ns is not small enough for this case"
    _set_table(g, i, j, lambda x: x + shift_ps * 1e-3)
    code, out = gate(_write(lib, tmp_path / "shift.lib"), committed(k))
    assert code == code_wanted, out


STRUCTURE = {
    "timing_sense": ('timing_sense : negative_unate;', 'timing_sense : positive_unate;'),
    "function": ('function : "!A";', 'function : "A";'),
    "timing_type": ('timing_type : combinational;', 'timing_type : combinational_rise;'),
    "index": ('index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");\n          values',
              'index_2 ("0.001, 0.005, 0.015, 0.04, 0.12");\n          values'),
    "cell_missing": ('cell (hvtap) {', 'cell (hvtap_x) {'),
    "pin_missing": ('pin (A) {', 'pin (B) {'),
}


@pytest.mark.parametrize("what", sorted(STRUCTURE))
def test_gate_fails_a_structure_change(what, tmp_path):
    text = committed("typ").read_text()
    a, b = STRUCTURE[what]
    assert a in text, f"case '{what}' no longer applies to the committed Liberty"
    bad = tmp_path / f"{what}.lib"
    bad.write_text(text.replace(a, b, 1))
    code, out = gate(bad, committed("typ"))
    assert code == 1, out


def test_gate_rejects_an_unreadable_file(tmp_path):
    bad = tmp_path / "broken.lib"
    bad.write_text(committed("typ").read_text().rsplit("}", 2)[0])
    code, out = gate(bad, committed("typ"))
    assert code == 2 and "error" in out, out


# ------------------------------------------------------------------ the Liberty against the spec

@pytest.mark.parametrize("k", CORNERS)
def test_liberty_follows_the_spec(k):
    lib = liberty.read(committed(k))
    spec = tech.spec()
    corner = tech.corners()[k]
    grid = spec["char"]
    lim = spec["limits"]
    assert lib.name == f"lurdet_hv_{corner['name']}"
    assert lib.num("nom_voltage") == pytest.approx(corner["vdd"])
    assert lib.num("nom_temperature") == pytest.approx(corner["temp"])
    assert lib.num("default_max_transition") == pytest.approx(lim["max_transition_ns"])
    for e in ("rise", "fall"):
        assert lib.num(f"slew_lower_threshold_pct_{e}") == grid["slew_lower_pct"]
        assert lib.num(f"slew_upper_threshold_pct_{e}") == grid["slew_upper_pct"]
        assert lib.num(f"input_threshold_pct_{e}") == grid["delay_pct"]
        assert lib.num(f"output_threshold_pct_{e}") == grid["delay_pct"]
    # one delay template per load grid: the spec's, and for a cell of drive d its loads then
    # 2x, 4x ... the largest up to d x it (measure.Grid.for_cell)
    templates = {g.name: g for g in lib.groups("lu_table_template")
                 if g.name.startswith("delay_template")}
    drives = sorted({tech.cell(c).get("drive", 1) for c in tech.cells()
                     if tech.cell(c)["kind"] == "logic"})
    assert len(templates) == len(drives)
    base = [float(x) for x in grid["load_pf"]]
    for d in drives:
        loads = base + [base[-1] * 2 ** k for k in range(1, d.bit_length())]
        t = templates[f"delay_template_{len(grid['slew_ns'])}x{len(loads)}"]
        assert t.complex("index_1").numbers() == pytest.approx(grid["slew_ns"])
        assert t.complex("index_2").numbers() == pytest.approx(loads)
    site = tech.site()
    assert [c.name for c in lib.groups("cell")] == tech.cells()
    for c in lib.groups("cell"):
        sites = c.num("area") / (site["width"] * site["height"])
        assert sites == pytest.approx(round(sites)) and round(sites) >= 1, c.name
        assert [g.name for g in c.groups("pg_pin")] == ["VDD", "VSS"] + cdl.body_pins(c.name)
        meta = tech.cell(c.name)
        if meta["kind"] == "seq":
            continue            # test_seq_cells_follow_the_contract
        if meta["kind"] == "tie":
            continue            # test_tie_cells_hold_their_constant
        if meta["kind"] != "logic":
            assert not c.groups("pin"), f"{c.name}: a {meta['kind']} cell has no signal pin"
            continue
        states = c.groups("leakage_power")
        ins = [p for p, d in meta["pins"].items() if d == "input"]
        assert len(states) == 2 ** len(ins)
        leak = [s.num("value") for s in states]
        assert c.num("cell_leakage_power") == pytest.approx(sum(leak) / len(leak), rel=1e-3)
        for p, d in meta["pins"].items():
            pin = c.find("pin", p)
            assert pin.get("direction") == d
            if d == "input":
                for x in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    assert pin.num(x) > 0
                assert pin.num("max_transition") == pytest.approx(lim["max_transition_ns"])
                continue
            assert pin.get("function") == meta["function"][p]
            # max_capacitance: largest load whose transition at the largest slew stays within
            # max_transition (interpolated), or the largest load when all do
            worst = None
            for t in pin.groups("timing"):
                _, loads, r = liberty.table_values(t.groups("rise_transition")[0])
                _, _, f = liberty.table_values(t.groups("fall_transition")[0])
                w = [max(a, b) for a, b in zip(r[-1], f[-1])]
                worst = w if worst is None else [max(a, b) for a, b in zip(worst, w)]
            mc = pin.num("max_capacitance")
            assert loads[0] <= mc <= loads[-1]
            lim_t = lim["max_transition_ns"]
            if mc < loads[-1] * (1 - 1e-4):
                k2 = next(n for n, x in enumerate(loads) if x > mc)
                interp = worst[k2 - 1] + (worst[k2] - worst[k2 - 1]) * (mc - loads[k2 - 1]) / (loads[k2] - loads[k2 - 1])
                assert interp == pytest.approx(lim_t, rel=1e-3)
            else:
                assert worst[-1] <= lim_t


@pytest.mark.parametrize("k", sorted(LIBS))
def test_body_pg_pins(k):
    """VNW / VPW as pg_pins (nwell / pwell, device layer) on the cells whose schematic has them,
    each the related_bias_pin of its rail, and in the voltage_map at that rail's voltage."""
    lib = liberty.read(committed(k))
    vdd = tech.corners()[k]["vdd"]
    vmap = {v.values[0]: float(v.values[1]) for v in lib.items
            if isinstance(v, liberty.Complex) and v.name == "voltage_map"}
    assert vmap == {"VDD": pytest.approx(vdd), "VSS": 0, "VNW": pytest.approx(vdd), "VPW": 0}
    kinds = {"VNW": "nwell", "VPW": "pwell"}
    seen = 0
    for c in lib.groups("cell"):
        body = cdl.body_pins(c.name)
        pg = {g.name: g for g in c.groups("pg_pin")}
        for rail, pin in (("VDD", "VNW"), ("VSS", "VPW")):
            assert pg[rail].get("related_bias_pin") == (pin if pin in body else None), c.name
            if pin in body:
                seen += 1
                assert pg[pin].get("pg_type") == kinds[pin]
                assert pg[pin].get("physical_connection") == "device_layer"
                assert pg[pin].get("voltage_name") == pin
    assert seen == 2 * sum(1 for c in tech.cells() if cdl.body_pins(c))


RESET_PINS = {tech.cell(c)["reset"]["pin"] for c in tech.cells() if tech.cell(c).get("reset")}


def static_current_cells(lib, k):
    """Cells with a leakage state above the logic cells' supply bound (1 nA x VDD): their edge
    energies are taken relative to each state's leakage and may be negative on the clock pin
    (lurdet/char/README.md, energies)."""
    vdd = float(tech.corners()[k]["vdd"])
    unit = lib.get("leakage_power_unit").strip('"')
    scale = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6}[unit]
    out = set()
    for c in lib.groups("cell"):
        for lp in c.groups("leakage_power"):
            if float(lp.get("value")) * scale > 1e-9 * vdd:
                out.add(c.name)
    return out


@pytest.mark.parametrize("k", CORNERS)
def test_internal_power_follows_the_kits_split(k):
    """The header states the split (E_VDD + E_VSS) / 2 - C VDD^2 / 2 of sg13g2_stdcell; with it
    no entry is negative (counting the VDD source alone made fast falling entries negative).
    A cell with a static current (the port, GAPS.md G8) may have negative clock-pin entries, the
    energy its states' leakage already counts; it must then be an open row of GAPS.md, and its
    other pins' entries stay positive."""
    lib = liberty.read(committed(k))
    assert "(E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2" in lib.get("comment")
    static = static_current_cells(lib, k)
    gaps = (REPO / "GAPS.md").read_text()
    for c in static:
        assert f"{c} static supply current" in gaps, f"{c} draws a static current, not in GAPS.md"
    n = 0
    for c in lib.groups("cell"):
        for pin in c.groups("pin"):
            clock = (pin.get("clock") or "").strip('"') == "true"
            for ip in pin.groups("internal_power"):
                # both tables; a clear arc's power (related RESET_B) has its fall_power only
                kinds = ("fall_power",) if ip.get("related_pin") in RESET_PINS else ("rise_power", "fall_power")
                for kind in kinds:
                    rows = [liberty.Complex("", [v]).numbers()
                            for v in ip.groups(kind)[0].complex("values").values]
                    if c.name in static and clock:
                        continue
                    assert min(min(r) for r in rows) > 0, f"{c.name}/{pin.name} {kind}: {rows}"
                    n += 1
    assert n >= 2


def test_static_current_cells_are_only_the_port():
    """Just past the bound: the keeper flop's leakage stays under 1 nA x VDD in every state."""
    for k in CORNERS:
        assert static_current_cells(liberty.read(committed(k)), k) == {"hvdetffs_1"}


def test_timing_sense_follows_the_function():
    lib = liberty.read(committed("typ"))
    t = _timing(lib)
    assert t.get("timing_sense") == "negative_unate"      # hvinv_1: Y = !A
    assert t.get("timing_type") == "combinational"


INVERTERS = ("hvinv_1", "hvinv_2", "hvinv_4")


@pytest.mark.parametrize("k", CORNERS)
def test_inverter_drive_shows_in_the_liberty(k):
    """hvinv_1, hvinv_2, hvinv_4 (drive 1, 2, 4): at one load of every grid (40 fF) and each
    input slew, the delays and the output transitions fall with the drive; max_capacitance
    grows in proportion to it (each the largest load of its grid, where the transition at the
    largest slew stays within max_transition: 1 : 2 : 4, within 25 %); the input capacitance
    grows with it (1.6 to 2.4 x per step)."""
    lib = liberty.read(committed(k))
    cells = [lib.find("cell", c) for c in INVERTERS]
    drives = [tech.cell(c).get("drive", 1) for c in INVERTERS]
    assert drives == [1, 2, 4]
    vals = []
    for c in cells:
        t = c.find("pin", "Y").groups("timing")[0]
        row = {}
        for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            _, loads, v = liberty.table_values(t.groups(n)[0])
            j = min(range(len(loads)), key=lambda i: abs(loads[i] - 0.04))
            assert loads[j] == pytest.approx(0.04)
            row[n] = [r[j] for r in v]
        vals.append(row)
    for a, b in zip(vals, vals[1:]):
        for n in a:
            assert all(y < x for x, y in zip(a[n], b[n])), n
    caps = [c.find("pin", "Y").num("max_capacitance") for c in cells]
    for cap, d in zip(caps, drives):
        assert cap / caps[0] == pytest.approx(d, rel=0.25)
    cin = [c.find("pin", "A").num("capacitance") for c in cells]
    for a, b in zip(cin, cin[1:]):
        assert 1.6 <= b / a <= 2.4


def test_arcs_of_a_non_unate_input_as_the_kit_writes_its_mux():
    """The characterizer's arcs from the function alone: a mux's data inputs one unate arc each;
    its select one positive_unate arc when !A0&A1, one negative_unate when A0&!A1 and a default
    non_unate arc (not simulated); an XOR's inputs the same form; a NOR's inputs unate."""
    from lurdet.char.logic import arcs
    got = [(a.related, a.sense, a.when, a.simulated)
           for a in arcs("m", ["A0", "A1", "S"], ["Y"], {"Y": "(!S&A0)|(S&A1)"})]
    assert got == [("A0", "positive_unate", None, True), ("A1", "positive_unate", None, True),
                   ("S", "positive_unate", "!A0&A1", True),
                   ("S", "negative_unate", "A0&!A1", True), ("S", "non_unate", None, False)]
    got = [(a.related, a.sense, a.when) for a in arcs("x", ["A", "B"], ["Y"], {"Y": "A^B"})]
    assert got[:3] == [("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
                       ("A", "non_unate", None)]
    got = [(a.related, a.sense, a.when) for a in arcs("n", ["A", "B"], ["Y"], {"Y": "!(A|B)"})]
    assert got == [("A", "negative_unate", None), ("B", "negative_unate", None)]


def _groups(cell, pin, kind):
    return cell.find("pin", pin).groups(kind)


@pytest.mark.parametrize("k", CORNERS)
def test_mux_liberty_as_the_kit_writes_its_mux(k):
    """hvmux2_1 in both committed Liberty files: A0->Y and A1->Y positive_unate without `when`;
    S->Y a positive_unate arc when "!A0&A1" (sdf_cond "A0 == 1'b0 && A1 == 1'b1"), a
    negative_unate arc when "A0&!A1" and a default non_unate arc, each with its four tables;
    the default's tables the largest of the two at every point; S's internal_power once per
    `when`; leakage in all eight input states."""
    lib = liberty.read(committed(k))
    c = lib.find("cell", "hvmux2_1")
    ts = _groups(c, "Y", "timing")
    by = {}
    for t in ts:
        by[(liberty.unquote(t.get("related_pin")), t.get("timing_sense"),
            liberty.unquote(t.get("when")) if t.get("when") is not None else None)] = t
    assert set(by) == {("A0", "positive_unate", None), ("A1", "positive_unate", None),
                       ("S", "positive_unate", "!A0&A1"), ("S", "negative_unate", "A0&!A1"),
                       ("S", "non_unate", None)}
    assert liberty.unquote(by[("S", "positive_unate", "!A0&A1")].get("sdf_cond")) == \
        "A0 == 1'b0 && A1 == 1'b1"
    assert liberty.unquote(by[("S", "negative_unate", "A0&!A1")].get("sdf_cond")) == \
        "A0 == 1'b1 && A1 == 1'b0"
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for t in by.values():
        assert [g.type for g in t.items if hasattr(g, "type") and g.type in names] == list(names)
    for n in names:
        d = liberty.table_values(by[("S", "non_unate", None)].groups(n)[0])[2]
        a = liberty.table_values(by[("S", "positive_unate", "!A0&A1")].groups(n)[0])[2]
        b = liberty.table_values(by[("S", "negative_unate", "A0&!A1")].groups(n)[0])[2]
        assert d == [[max(x, y) for x, y in zip(ra, rb)] for ra, rb in zip(a, b)], n
    ips = [(liberty.unquote(g.get("related_pin")),
            liberty.unquote(g.get("when")) if g.get("when") is not None else None)
           for g in _groups(c, "Y", "internal_power")]
    assert sorted(ips, key=str) == sorted([("A0", None), ("A1", None), ("S", "!A0&A1"),
                                           ("S", "A0&!A1")], key=str)
    assert len(c.groups("leakage_power")) == 8


def test_tie_leakage_resolution_just_either_side():
    """A tie cell's measured leakage: at or just above the resolution as measured; just inside
    it on either side 0; just past it below zero an error (never a negative leakage)."""
    from lurdet.char import CharError
    from lurdet.char.measure import LEAK_RESOLUTION_PW as R, tie_leakage
    assert tie_leakage(R * 1.01, "t", "typ") == R * 1.01
    assert tie_leakage(R, "t", "typ") == R
    assert tie_leakage(R * 0.99, "t", "typ") == 0.0
    assert tie_leakage(-R * 0.99, "t", "typ") == 0.0
    with pytest.raises(CharError, match="not a leakage"):
        tie_leakage(-R * 1.01, "t", "typ")


@pytest.mark.parametrize("k", CORNERS)
@pytest.mark.parametrize("cell,pin,value", [("hvtiehi", "L_HI", "1"), ("hvtielo", "L_LO", "0")])
def test_tie_cells_hold_their_constant(k, cell, pin, value):
    """A tie cell: one output pin of the constant function, no input, no timing; its leakage
    (no DC path: at most the operating point's resolution, written as 0 below it, never
    negative) and its rails."""
    c = liberty.read(committed(k)).find("cell", cell)
    pins = c.groups("pin")
    assert [p.name for p in pins] == [pin]
    assert pins[0].get("direction") == "output"
    assert liberty.unquote(pins[0].get("function")) == value
    assert not pins[0].groups("timing")
    assert c.num("cell_leakage_power") >= 0
    assert {g.name for g in c.groups("pg_pin")} >= {"VDD", "VSS"}


# ------------------------------------------------------------------ OpenSTA

STA_PLAIN = """read_liberty {typ}
read_liberty {slow}
read_verilog {net}
link_design chain
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [get_ports y]
set_input_transition 0.2 [get_ports a]
set_load 0.01 [get_ports y]
report_checks -path_delay max -fields {{slew cap}} -digits 4
"""
STA_CORNERS = """define_corners typ slow
read_liberty -corner typ {typ}
read_liberty -corner slow {slow}
"""
CHAIN = """module chain (a, y);
  input a;
  output y;
  wire n1;
  hvinv_1 u1 (.A(a), .Y(n1));
  hvinv_1 u2 (.A(n1), .Y(y));
endmodule
"""


def _sta(script, tmp_path, name):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (`sta`) is not on PATH"
    f = tmp_path / f"{name}.tcl"
    f.write_text(script)
    p = toolslots.run([sta, "-no_init", "-no_splash", "-exit", str(f)], cwd=tmp_path,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    bad = [ln for ln in out.splitlines() if "error" in ln.lower() or "warning" in ln.lower()]
    return p.returncode, out, bad


def test_opensta_reads_both_corners(tmp_path):
    net = tmp_path / "chain.v"
    net.write_text(CHAIN)
    code, out, bad = _sta(STA_PLAIN.format(typ=committed("typ"), slow=committed("slow"), net=net),
                          tmp_path, "plain")
    assert code == 0 and not bad, out
    assert "hvinv_1" in out and "data arrival time" in out, out
    code, out, bad = _sta(STA_CORNERS.format(typ=committed("typ"), slow=committed("slow")),
                          tmp_path, "corners")
    assert code == 0 and not bad, out


# ------------------------------------------------------------------ malformed input

def test_characterizer_rejects_a_subckt_missing_a_pin(tmp_path):
    pex = tmp_path / "pex"
    pex.mkdir()
    for c in tech.cells():
        shutil.copy(need(BUILD / "pex" / f"{c}.spice")[0], pex / f"{c}.spice")
    net = pex / "hvinv_1.spice"
    lines = net.read_text().splitlines()
    for n, ln in enumerate(lines):
        t = ln.split()
        if t and t[0].lower() == ".subckt" and t[1] == "hvinv_1":
            assert "A" in t[2:]
            lines[n] = " ".join(x for x in t if x != "A")
            break
    else:
        raise AssertionError("no .subckt hvinv_1 in the extracted netlist")
    net.write_text("\n".join(lines) + "\n")
    out = tmp_path / "out.lib"
    out.write_text("keep\n")
    p = subprocess.run([PY, "-m", "lurdet.char", "typ", str(out), "--pex-dir", str(pex),
                        "--run-root", str(tmp_path / "run")], cwd=REPO, capture_output=True, text=True)
    assert p.returncode != 0
    assert "malformed netlist" in p.stderr and "hvinv_1" in p.stderr and "['A']" in p.stderr, p.stderr
    assert out.read_text() == "keep\n", "a failed run must leave the output untouched"
    assert not (tmp_path / "run").exists(), "no simulation may start on a malformed netlist"


def test_characterizer_rejects_an_unknown_corner(tmp_path):
    p = subprocess.run([PY, "-m", "lurdet.char", "fast", str(tmp_path / "x.lib")], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "unknown corner 'fast'" in p.stderr, p.stderr


# ------------------------------------------------------------------ the double-edge flops

SEQ = [c for c in tech.cells() if tech.cell(c)["kind"] == "seq"]
SEQ_SPEC = tech.spec()["char_seq"]
STATETABLE = "R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N"
CONSTRAINTS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
# RESET-CONTRACT.md: the reset row first, the others with RESET_B high
RESET_STATETABLE = ("- - L : - : L, R L H : - : L, R H H : - : H, F L H : - : L, F H H : - : H, "
                    "L - H : - : N, H - H : - : N")
RESET_TYPES = ("recovery_rising", "recovery_falling", "removal_rising", "removal_falling")


def test_the_library_has_both_flops():
    assert {"hvdetffs_1", "hvdetffk_1"} <= set(SEQ), SEQ


def _seq_pins(cell):
    meta = tech.cell(cell)
    out = [p for p, d in meta["pins"].items() if d == "output"]
    assert len(out) == 1
    rst = (meta.get("reset") or {}).get("pin")
    return meta["clock"], [p for p, d in meta["pins"].items()
                           if d == "input" and p not in (meta["clock"], rst)][0], out[0]


@pytest.mark.parametrize("cell", SEQ)
@pytest.mark.parametrize("k", CORNERS)
def test_seq_cells_follow_the_contract(k, cell):
    """The Liberty contract of the DETFFs: statetable, no ff; CLK a clock with min pulse widths and
    internal power with D steady; D's four constraints over the constraint grid; Q's rising_edge
    and falling_edge arcs over the char grid; leakage per (CLK, D, Q) state."""
    lib = liberty.read(committed(k))
    seq_contract(lib, cell)


def seq_contract(lib, cell):
    c = lib.find("cell", cell)
    assert c is not None, f"no cell {cell}"
    clk, d, q = _seq_pins(cell)
    meta = tech.cell(cell)
    rst = (meta.get("reset") or {}).get("pin")
    on = f"&{rst}" if rst else ""          # the reset released in the `when`s of the other pins
    assert not c.groups("ff") and not c.groups("latch")
    st = c.groups("statetable")
    assert len(st) == 1
    if rst:
        assert [liberty.unquote(a) for a in st[0].args] == [f"CLK D {rst}", "IQ"]
        assert st[0].get("table") == RESET_STATETABLE
    else:
        assert [liberty.unquote(a) for a in st[0].args] == ["CLK D", "IQ"]
        assert st[0].get("table") == STATETABLE
    opin = c.find("pin", q)
    assert opin.get("direction") == "output"
    assert opin.get("state_function") == meta["function"][q].replace(" ", "")
    assert opin.get("function") is None
    cp = c.find("pin", clk)
    assert cp.get("direction") == "input" and cp.get("clock") == "true"
    for x in ("capacitance", "rise_capacitance", "fall_capacitance", "min_pulse_width_high",
              "min_pulse_width_low"):
        assert cp.num(x) > 0, x
    whens = sorted(ip.get("when") for ip in cp.groups("internal_power"))
    assert whens == sorted([f"!{d}{on}&" + (q if meta["function"][q].startswith("!") else f"!{q}"),
                            f"{d}{on}&" + (f"!{q}" if meta["function"][q].startswith("!") else q)])
    dp = c.find("pin", d)
    assert dp.get("direction") == "input" and dp.num("capacitance") > 0
    types = [t.get("timing_type") for t in dp.groups("timing")]
    assert sorted(types) == sorted(CONSTRAINTS)
    for t in dp.groups("timing"):
        assert t.get("related_pin") == clk
        for kind in ("rise_constraint", "fall_constraint"):
            i1, i2, rows = liberty.table_values(t.groups(kind)[0])
            assert i1 == pytest.approx(SEQ_SPEC["constraint_slew_ns"])
            assert i2 == pytest.approx(SEQ_SPEC["constraint_slew_ns"])
            lo, hi = SEQ_SPEC[f"{t.get('timing_type').split('_')[0]}_range_ns"]
            assert all(lo < v <= hi for r in rows for v in r), (t.get("timing_type"), kind, rows)
    tmpl = lib.find("lu_table_template", dp.groups("timing")[0].groups("rise_constraint")[0].name)
    assert tmpl.get("variable_1") == "constrained_pin_transition"
    assert tmpl.get("variable_2") == "related_pin_transition"
    assert sorted(ip.get("when") for ip in dp.groups("internal_power")) == sorted([clk + on, f"!{clk}{on}"])
    arcs = {t.get("timing_type"): t for t in opin.groups("timing")}
    assert sorted(arcs) == (["clear", "falling_edge", "rising_edge"] if rst else
                            ["falling_edge", "rising_edge"])
    for t in (arcs["rising_edge"], arcs["falling_edge"]):
        assert t.get("related_pin") == clk
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            i1, i2, _ = liberty.table_values(t.groups(kind)[0])
            assert i1 == pytest.approx(tech.spec()["char"]["slew_ns"])
            assert i2 == pytest.approx(tech.spec()["char"]["load_pf"])
    ips = opin.groups("internal_power")
    assert [ip.get("related_pin") for ip in ips] == ([clk, rst] if rst else [clk])
    loads = tech.spec()["char"]["load_pf"]
    assert loads[0] <= opin.num("max_capacitance") <= loads[-1]
    leak = c.groups("leakage_power")
    n = 12 if rst else 8
    assert len(leak) == n
    for g in leak:
        names = [x.lstrip("!") for x in g.get("when").split("&")]
        assert names == ([clk, d, rst, q] if rst else [clk, d, q]), g.get("when")
        if rst and f"!{rst}" in g.get("when").split("&"):
            assert f"!{q}" in g.get("when").split("&"), g.get("when")   # reset: IQ = 0 only
    assert len({g.get("when") for g in leak}) == n
    assert c.num("cell_leakage_power") == pytest.approx(sum(g.num("value") for g in leak) / n, rel=1e-3)
    if rst:
        reset_contract(lib, cell)


def _seq_timing(lib, cell, pin, typ):
    for t in lib.find("cell", cell).find("pin", pin).groups("timing"):
        if t.get("timing_type") == typ:
            return t
    raise AssertionError(f"{cell}/{pin}: no {typ}")


SEQ_DAMAGE = {
    # name: (cell, pin, timing_type, table, (i, j), factor) -- each must fail the gate
    "halved_clk_to_q": ("hvdetffs_1", "Q_N", "rising_edge", "cell_fall", (2, 2), 0.5),
    "halved_clk_to_q_k": ("hvdetffk_1", "Q", "falling_edge", "cell_rise", (2, 2), 0.5),
    "halved_setup": ("hvdetffk_1", "D", "setup_rising", "rise_constraint", (1, 1), 0.5),
    "halved_hold": ("hvdetffs_1", "D", "hold_falling", "fall_constraint", (1, 1), 0.5),
}


@pytest.mark.parametrize("what", sorted(SEQ_DAMAGE))
def test_gate_fails_a_halved_seq_table(what, tmp_path):
    cell, pin, typ, table, (i, j), f = SEQ_DAMAGE[what]
    lib = liberty.read(committed("typ"))
    g = _seq_timing(lib, cell, pin, typ).groups(table)[0]
    old, new = _set_table(g, i, j, lambda v: v * f)
    assert abs(old - new) > max(0.01 * abs(old), 0.0005), f"{what}: {old} too small to show"
    code, out = gate(_write(lib, tmp_path / f"{what}.lib"), committed("typ"))
    assert code == 1 and table in out, out


@pytest.mark.parametrize("cell", SEQ)
def test_gate_fails_swapped_edges(cell, tmp_path):
    """rising_edge and falling_edge exchanged: the tables differ (checked here), so the gate sees
    it; and one arc relabelled (two falling_edge groups) is a structure miss."""
    text = committed("typ").read_text()
    lib = liberty.read(committed("typ"))
    _, _, q = _seq_pins(cell)
    r = liberty.table_values(_seq_timing(lib, cell, q, "rising_edge").groups("cell_rise")[0])[2]
    f = liberty.table_values(_seq_timing(lib, cell, q, "falling_edge").groups("cell_rise")[0])[2]
    differ = [abs(a - b) > max(0.01 * abs(b), 0.0005) for ra, rb in zip(r, f) for a, b in zip(ra, rb)]
    assert any(differ), f"{cell}: the edges' cell_rise tables agree within the gate"
    start = text.index(f"cell ({cell})")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)
    body = text[start:end]
    swapped = body.replace("timing_type : rising_edge;", "@@").replace(
        "timing_type : falling_edge;", "timing_type : rising_edge;").replace("@@", "timing_type : falling_edge;")
    assert swapped != body
    bad = tmp_path / "swapped.lib"
    bad.write_text(text[:start] + swapped + text[end:])
    code, out = gate(bad, committed("typ"))
    assert code == 1 and "cell_rise" in out, out
    relabel = body.replace("timing_type : rising_edge;", "timing_type : falling_edge;")
    bad.write_text(text[:start] + relabel + text[end:])
    code, out = gate(bad, committed("typ"))
    assert code == 1 and "rising_edge" in out, out


SEQ_TEXT = {
    "statetable": ('table : "R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N";',
                   'table : "R L : - : L, R H : - : H, F L : - : N, F H : - : N, L - : - : N, H - : - : N";'),
    "state_function": ('state_function : "IQ";', 'state_function : "!IQ";'),
    "clock": ("clock : true;", "clock : false;"),
    "setup_type": ("timing_type : setup_falling;", "timing_type : setup_rising;"),
    "leak_when": ('when : "!CLK&!D&!Q";', 'when : "!CLK&!D&Q";'),
}


@pytest.mark.parametrize("what", sorted(SEQ_TEXT))
def test_gate_fails_a_seq_text_change(what, tmp_path):
    text = committed("typ").read_text()
    a, b = SEQ_TEXT[what]
    assert a in text, f"case '{what}' no longer applies to the committed Liberty"
    bad = tmp_path / f"{what}.lib"
    bad.write_text(text.replace(a, b, 1))
    code, out = gate(bad, committed("typ"))
    assert code == 1, out


SEQ_FIGURES = {
    "min_pulse_width_high": lambda lib: (lib.find("cell", "hvdetffs_1").find("pin", "CLK"), "min_pulse_width_high"),
    "min_pulse_width_low": lambda lib: (lib.find("cell", "hvdetffk_1").find("pin", "CLK"), "min_pulse_width_low"),
    "clk_power": lambda lib: (lib.find("cell", "hvdetffk_1").find("pin", "CLK")
                              .groups("internal_power")[0].groups("rise_power")[0], (0, 4)),
    "d_power": lambda lib: (lib.find("cell", "hvdetffs_1").find("pin", "D")
                            .groups("internal_power")[1].groups("fall_power")[0], (0, 2)),
    "q_power": lambda lib: (lib.find("cell", "hvdetffs_1").find("pin", "Q_N")
                            .groups("internal_power")[0].groups("rise_power")[0], (4, 4)),
    "setup_large": lambda lib: (_seq_timing(lib, "hvdetffk_1", "D", "setup_falling")
                                .groups("fall_constraint")[0], None),
}


def _largest_cell(g):
    _, _, rows = liberty.table_values(g)
    return max(((i, j) for i in range(len(rows)) for j in range(len(rows[0]))),
               key=lambda ij: abs(rows[ij[0]][ij[1]]))


@pytest.mark.parametrize("factor,code_wanted", ((1.011, 1), (0.989, 1), (1.009, 0), (0.991, 0)))
@pytest.mark.parametrize("figure", sorted(SEQ_FIGURES))
def test_gate_seq_figure_at_1_percent(figure, factor, code_wanted, tmp_path):
    lib = liberty.read(committed("typ"))
    grp, where = SEQ_FIGURES[figure](lib)
    if where is None:
        where = _largest_cell(grp)
    if isinstance(where, tuple):
        if grp.complex("index_2") is None:          # a one-index (passive power) table
            vals = grp.complex("values")
            row = [s.strip() for s in liberty.unquote(vals.values[0]).split(",")]
            old = float(row[where[1]])
            row[where[1]] = repr(old * factor)
            vals.values[0] = '"' + ", ".join(row) + '"'
        else:
            old, _ = _set_table(grp, *where, lambda v: v * factor)
    else:
        old, _ = _set_attr(grp, where, lambda v: v * factor)
    if figure in ("min_pulse_width_high", "min_pulse_width_low", "setup_large"):
        assert 0.01 * abs(old) > 0.0005, f"{figure} {old} ns is too small for a 1 % case"
    code, out = gate(_write(lib, tmp_path / f"{figure}.lib"), committed("typ"))
    assert code == code_wanted, out


# ------------------------------------------------------------------ the flops and the tools

def test_yosys_reads_the_liberty_with_lib():
    ys = shutil.which("yosys")
    assert ys, "yosys is not on PATH"
    for k in CORNERS:
        p = toolslots.run([ys, "-q", "-p", f"read_liberty -lib {committed(k)}; stat"],
                           capture_output=True, text=True)
        assert p.returncode == 0 and "ERROR" not in p.stdout + p.stderr, p.stdout + p.stderr


EQUIV = """read_lef {tech_lef}
read_lef {lef}
read_lef {copies}
read_liberty {lib}
read_verilog {top}
link_design top
report_equiv_cells -all [get_lib_cells {cell}]
"""


def _macro_copies(cell, names, out):
    """A LEF with the cell's macro under each of `names` (report_equiv_cells takes only cells
    with a physical master)."""
    t = (REPO / "lef" / "lurdet_hv.lef").read_text()
    s = t.index(f"MACRO {cell}\n")
    e = t.index(f"END {cell}\n", s) + len(f"END {cell}")
    m = t[s:e]
    body = "".join(m.replace(f"MACRO {cell}", f"MACRO {n}").replace(f"END {cell}", f"END {n}")
                   + "\n" for n in names)
    out.write_text('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n' + body + "END LIBRARY\n")
    return out


def _ff_copy(text, cell, new):
    """The cell's group renamed `new` and its statetable replaced by an ff group (a single-edge
    flop, as a tool would take an ff-described DETFF)."""
    start = text.index(f"cell ({cell})")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else text.rindex("}")
    body = text[start:end].replace(f"cell ({cell})", f"cell ({new})", 1)
    s0 = body.index("statetable (")
    s1 = body.index("}", s0) + 1
    ff = 'ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }'
    return body[:s0] + ff + body[s1:]


@pytest.mark.parametrize("cell", SEQ)
def test_openroad_does_not_pair_a_detff_with_a_single_edge_flop(cell, tmp_path):
    """report_equiv_cells: the statetable DETFF has no equivalent among single-edge flops of the
    same pins; the same cell written with an ff group (the damaged copy) is paired with one."""
    orr = shutil.which("openroad")
    assert orr, "openroad is not on PATH"
    text = committed("typ").read_text()
    cut = text.rindex("}")
    single = _ff_copy(text, cell, "sedff_a")
    damaged = _ff_copy(text, cell, "sedff_b")
    lib = tmp_path / "equiv.lib"
    lib.write_text(text[:cut] + "  " + single + "\n  " + damaged + "\n}\n")
    copies = _macro_copies(cell, ("sedff_a", "sedff_b"), tmp_path / "copies.lef")
    pins = [p for p in tech.cell(cell)["pins"]]
    top = tmp_path / "top.v"
    top.write_text(f"module top ({', '.join(pins)});\n"
                   + "".join(f"  {'output' if d == 'output' else 'input'} {p};\n"
                             for p, d in tech.cell(cell)["pins"].items())
                   + f"  {cell} u0 ({', '.join(f'.{p}({p})' for p in pins)});\nendmodule\n")
    from lurdet.kit import kit
    outs = {}
    for c in (cell, "sedff_b"):
        f = tmp_path / f"{c}.tcl"
        f.write_text(EQUIV.format(lib=lib, cell=c, tech_lef=kit().tech_lef,
                                  lef=REPO / "lef" / "lurdet_hv.lef", copies=copies, top=top)
                     + "exit\n")
        p = toolslots.run([orr, "-no_init", "-no_splash", "-exit", str(f)], cwd=tmp_path,
                           capture_output=True, text=True)
        outs[c] = p.stdout + p.stderr
        assert p.returncode == 0, outs[c]
    assert "sedff_a" not in outs[cell] and "sedff_b" not in outs[cell], outs[cell]
    assert "sedff_a" in outs["sedff_b"], outs["sedff_b"]


# ------------------------------------------------------------------ the reset flop (RESET-CONTRACT.md)
# These read the fresh build (build/lib, `make lib`), not the committed Liberty: they need no layout
# of their own beyond what `make lib` characterizes.

RESET = [c for c in SEQ if tech.cell(c).get("reset")]


def test_the_library_has_the_reset_flop():
    assert RESET == ["hvdetffr_1"], RESET
    assert tech.cell("hvdetffr_1")["reset"] == {"pin": "RESET_B", "active": "low", "state": 0}


def reset_contract(lib, cell):
    """The reset flop's entries of RESET-CONTRACT.md and their sanity: the statetable's reset row,
    Q's clear arc (RESET_B falling -> Q falling, over RESET_B transition x load), RESET_B's pulse
    width, recovery and removal on both CLK edges (over RESET_B x CLK transition, within the spec's
    ranges, recovery + removal > 0: the window in which a release is unsafe has a width),
    internal power with CLK steady."""
    c = lib.find("cell", cell)
    meta = tech.cell(cell)
    rst, clk = meta["reset"]["pin"], meta["clock"]
    q = [p for p, d in meta["pins"].items() if d == "output"][0]
    st = c.groups("statetable")[0]
    rows = [r.split() for r in st.get("table").split(",")]
    assert rows[0] == ["-", "-", "L", ":", "-", ":", "L"], f"{cell}: no reset row first: {rows}"
    assert all(r[2] == "H" for r in rows[1:]), rows
    grid = tech.spec()["char"]
    clear = [t for t in c.find("pin", q).groups("timing") if t.get("timing_type") == "clear"]
    assert len(clear) == 1
    t = clear[0]
    assert t.get("related_pin") == rst and t.get("timing_sense") == "positive_unate"
    assert not t.groups("cell_rise") and not t.groups("rise_transition")
    for kind in ("cell_fall", "fall_transition"):
        i1, i2, v = liberty.table_values(t.groups(kind)[0])
        assert i1 == pytest.approx(grid["slew_ns"]) and i2 == pytest.approx(grid["load_pf"])
        for row in v:
            assert all(x > 0 for x in row), (kind, v)
            assert all(b > a for a, b in zip(row, row[1:])), f"{kind} not rising with the load: {v}"
    # the clear is no faster than Q's own falling edge through the output stage: at least a
    # quarter of the faster CLK->Q fall at the same point, at most the slowest CLK->Q fall + 1 ns
    edges = [t2 for t2 in c.find("pin", q).groups("timing") if t2.get("timing_type").endswith("_edge")]
    _, _, cl = liberty.table_values(t.groups("cell_fall")[0])
    ck = [liberty.table_values(e.groups("cell_fall")[0])[2] for e in edges]
    for i in range(len(cl)):
        for j in range(len(cl[0])):
            lo = min(x[i][j] for x in ck)
            hi = max(x[i][j] for x in ck)
            assert lo / 4 < cl[i][j] < hi + 1.0, (i, j, cl[i][j], lo, hi)
    rp = c.find("pin", rst)
    assert rp.get("direction") == "input" and rp.get("clock") is None
    for x in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert rp.num(x) > 0, x
    for x in ("rise_capacitance_range", "fall_capacitance_range"):
        lo, hi = rp.complex(x).numbers()
        assert 0 < lo <= hi
    lo, hi = SEQ_SPEC["reset_pulse_range_ns"]
    assert lo < rp.num("min_pulse_width_low") < hi
    assert rp.get("min_pulse_width_high") is None
    types = {t.get("timing_type"): t for t in rp.groups("timing")}
    assert sorted(types) == sorted(RESET_TYPES), sorted(types)
    tables = {}
    for typ, t in types.items():
        assert t.get("related_pin") == clk
        assert not t.groups("fall_constraint"), f"{typ}: RESET_B is released by its rise only"
        i1, i2, v = liberty.table_values(t.groups("rise_constraint")[0])
        assert i1 == pytest.approx(SEQ_SPEC["constraint_slew_ns"])
        assert i2 == pytest.approx(SEQ_SPEC["constraint_slew_ns"])
        lo, hi = SEQ_SPEC[f"{typ.split('_')[0]}_range_ns"]
        assert all(lo < x < hi for r in v for x in r), (typ, v)
        tables[typ] = v
        tmpl = lib.find("lu_table_template", t.groups("rise_constraint")[0].name)
        assert tmpl.get("variable_1") == "constrained_pin_transition"
        assert tmpl.get("variable_2") == "related_pin_transition"
    for edge in ("rising", "falling"):
        for ra, rb in zip(tables[f"recovery_{edge}"], tables[f"removal_{edge}"]):
            assert all(a + b > 0 for a, b in zip(ra, rb)), (edge, tables)
    assert sorted(ip.get("when") for ip in rp.groups("internal_power")) == sorted([clk, f"!{clk}"])
    ips = [ip for ip in c.find("pin", q).groups("internal_power") if ip.get("related_pin") == rst]
    assert len(ips) == 1 and ips[0].groups("fall_power") and not ips[0].groups("rise_power")


@pytest.mark.parametrize("cell", RESET)
@pytest.mark.parametrize("k", CORNERS)
def test_reset_flop_follows_the_contract(k, cell):
    seq_contract(liberty.read(built(k)), cell)


def _cell_text(text, cell):
    start = text.index(f"cell ({cell})")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else text.rindex("}")
    return start, end


def _damaged_reset(k, what, tmp_path):
    """A copy of the built Liberty with one reset entry damaged (the clear arc halved, recovery and
    removal on the rising edge swapped, the statetable's reset row dropped)."""
    text = built(k).read_text()
    start, end = _cell_text(text, "hvdetffr_1")
    body = text[start:end]
    if what == "clear_halved":
        lib = liberty.read(built(k))
        c = lib.find("cell", "hvdetffr_1")
        t = [t for t in c.find("pin", "Q").groups("timing") if t.get("timing_type") == "clear"][0]
        g = t.groups("cell_fall")[0]
        _, _, v = liberty.table_values(g)
        for i in range(len(v)):
            for j in range(len(v[0])):
                _set_table(g, i, j, lambda x: x / 2)
        return _write(lib, tmp_path / f"{what}.lib")
    if what == "recovery_removal_swapped":
        new = body.replace("timing_type : recovery_rising;", "@@").replace(
            "timing_type : removal_rising;", "timing_type : recovery_rising;").replace(
            "@@", "timing_type : removal_rising;")
    elif what == "reset_row_dropped":
        new = body.replace('table : "- - L : - : L, ', 'table : "')
    assert new != body, what
    bad = tmp_path / f"{what}.lib"
    bad.write_text(text[:start] + new + text[end:])
    return bad


DAMAGE = ("clear_halved", "recovery_removal_swapped", "reset_row_dropped")


@pytest.mark.parametrize("what", DAMAGE)
def test_damaged_reset_entries_are_caught(what, tmp_path):
    """Each damaged copy fails a check the good Liberty passes: the comparison gate against the
    good one (the good one against itself passes), and the contract check or OpenSTA's figures."""
    good = built("typ")
    code, out = gate(good, good)
    assert code == 0, out
    bad = _damaged_reset("typ", what, tmp_path)
    code, out = gate(bad, good)
    assert code == 1, out
    if what == "reset_row_dropped":
        with pytest.raises(AssertionError, match="no reset row first"):
            reset_contract(liberty.read(bad), "hvdetffr_1")
    if what == "clear_halved":
        assert "cell_fall" in out, out
        # the library Verilog's clear path (from the good Liberty) no longer matches it
        v = need(BUILD / "verilog" / "lurdet_hv.v")[0]
        same = tmp_path / "v" / good.name
        same.parent.mkdir()
        for lib, want in ((good, 0), (bad, 1)):
            same.write_text(lib.read_text())
            p = subprocess.run([PY, "-m", "lurdet.char.verilog", "--check", str(v), str(same)],
                               cwd=REPO, capture_output=True, text=True)
            assert p.returncode == want, p.stdout + p.stderr
            if want:
                assert "RESET_B" in p.stdout, p.stdout
    if what == "recovery_removal_swapped":
        # the tables differ at the STA point, so OpenSTA's recovery figure moves
        lib = liberty.read(good)
        rec, rem = (_reset_point(lib, f"{x}_rising") for x in ("recovery", "removal"))
        assert abs(rec - rem) > 0.002, (rec, rem)


RESET_TOP = """module top (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  hvdetffr_1 f (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));
endmodule
"""
RESET_STA = """read_liberty {lib}
read_verilog {net}
link_design top
set sta_preset_clear_arcs_enabled 1
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition 0.2 [get_clocks clk]
set_input_transition 0.2 [get_ports {{rst_n d}}]
set_input_delay 1.0 -clock clk [get_ports {{rst_n d}}]
set_input_delay 1.0 -clock clk -clock_fall -add_delay [get_ports {{rst_n d}}]
set_output_delay 0 -clock clk [get_ports q]
set_load 0.015 [get_ports q]
report_checks -path_delay max -rise_from [get_clocks clk] -to [get_pins f/RESET_B] -digits 5
report_checks -path_delay max -fall_from [get_clocks clk] -to [get_pins f/RESET_B] -digits 5
report_checks -path_delay min -rise_from [get_clocks clk] -to [get_pins f/RESET_B] -digits 5
report_checks -path_delay min -fall_from [get_clocks clk] -to [get_pins f/RESET_B] -digits 5
report_checks -path_delay max -from [get_ports rst_n] -to [get_ports q] -digits 5
"""


def _reset_point(lib, typ, x=0.2, y=0.2):
    t = [t for t in lib.find("cell", "hvdetffr_1").find("pin", "RESET_B").groups("timing")
         if t.get("timing_type") == typ][0]
    i1, i2, v = liberty.table_values(t.groups("rise_constraint")[0])
    return v[i1.index(x)][i2.index(y)]


def reset_sta(lib_path, tmp_path):
    """{(check, capturing CLK edge): library time} and the RESET_B -> Q delay OpenSTA reports."""
    net = tmp_path / "top.v"
    net.write_text(RESET_TOP)
    code, out, bad = _sta(RESET_STA.format(lib=lib_path, net=net), tmp_path, "reset")
    assert code == 0 and not bad, out
    found = {}
    for block in out.split("Startpoint:")[1:]:
        m = re.search(r"^\s*([-\d.]+)\s+[-\d.]+\s+library (recovery|removal) time", block, re.M)
        edges = re.findall(r"clock clk \((rise|fall) edge\)", block)
        if m:
            found[(m.group(2), edges[-1])] = float(m.group(1))
    delay = None
    blocks = [b for b in out.split("Startpoint:")[1:] if "rst_n" in b.split("\n")[0] and "(output port" in b]
    for b in blocks:
        m = re.search(r"^\s*([-\d.]+)\s+[-\d.]+\s+[v^]\s+f/Q \(hvdetffr_1\)", b, re.M)
        if m:
            delay = float(m.group(1))
    return found, delay, out


@pytest.mark.parametrize("k", CORNERS)
def test_opensta_reports_recovery_and_removal(k, tmp_path):
    """OpenSTA reads the built Liberty and times RESET_B against both CLK edges: a recovery check
    (max) and a removal check (min) per edge, each with the library time of the table at RESET_B
    and CLK transition 0.2 ns; and the RESET_B -> Q path through the clear arc."""
    found, delay, out = reset_sta(built(k), tmp_path)
    lib = liberty.read(built(k))
    want = {("recovery", "rise"): _reset_point(lib, "recovery_rising"),
            ("recovery", "fall"): _reset_point(lib, "recovery_falling"),
            ("removal", "rise"): _reset_point(lib, "removal_rising"),
            ("removal", "fall"): _reset_point(lib, "removal_falling")}
    assert set(found) == set(want), out
    for key, v in want.items():
        # OpenSTA subtracts the recovery time from the capturing edge (a setup-like check) and
        # adds the removal time to it (hold-like): it prints them with those signs
        sign = -1 if key[0] == "recovery" else 1
        assert found[key] == pytest.approx(sign * v, abs=0.00001), (key, found[key], v, out)
    t = [t for t in lib.find("cell", "hvdetffr_1").find("pin", "Q").groups("timing")
         if t.get("timing_type") == "clear"][0]
    i1, i2, v = liberty.table_values(t.groups("cell_fall")[0])
    assert delay == pytest.approx(v[i1.index(0.2)][i2.index(0.015)], abs=0.0002), out


def test_opensta_sees_the_swapped_recovery(tmp_path):
    """The damaged copy with recovery_rising and removal_rising swapped: OpenSTA's recovery figure
    on the rising edge is then the removal table's, not the good Liberty's."""
    bad = _damaged_reset("typ", "recovery_removal_swapped", tmp_path)
    found, _, out = reset_sta(bad, tmp_path)
    lib = liberty.read(built("typ"))
    good, rem = (_reset_point(lib, f"{x}_rising") for x in ("recovery", "removal"))
    assert found[("recovery", "rise")] == pytest.approx(-rem, abs=0.00001), out
    assert abs(found[("recovery", "rise")] + good) > 0.002, out


@pytest.mark.parametrize("k", CORNERS)
def test_yosys_reads_the_built_liberty_with_lib(k):
    ys = shutil.which("yosys")
    assert ys, "yosys is not on PATH"
    p = toolslots.run([ys, "-q", "-p", f"read_liberty -lib {built(k)}; stat"],
                       capture_output=True, text=True)
    assert p.returncode == 0 and "ERROR" not in p.stdout + p.stderr, p.stdout + p.stderr


@pytest.mark.parametrize("reset,msg", (
    ({"pin": "RST", "active": "low", "state": 0}, "reset pin 'RST' is not an input pin"),
    ({"pin": "CLK", "active": "low", "state": 0}, "reset pin 'CLK' is not an input pin"),
    ({"pin": "RESET_B", "active": "lo", "state": 0}, "reset active 'lo'"),
    ({"pin": "RESET_B", "active": "low", "state": 2}, "reset state '2'"),
    ({"pin": "RESET_B", "active": "low"}, "reset must be {pin, active, state}"),
    (None, "one data input, at most a reset"),
))
def test_characterizer_rejects_a_bad_reset(monkeypatch, reset, msg):
    """A malformed `reset:` in cell.yaml is a clear error before any simulation; without it the
    reset flop has two data inputs."""
    from lurdet.char import CharError, seq
    meta = dict(tech.cell("hvdetffr_1"))
    if reset is None:
        meta.pop("reset")
    else:
        meta["reset"] = reset
    real = tech.cell
    monkeypatch.setattr(tech, "cell", lambda c: meta if c == "hvdetffr_1" else real(c))
    with pytest.raises(CharError, match=re.escape(msg)):
        seq.seq_cell("hvdetffr_1")


def test_characterizer_needs_the_reset_ranges(monkeypatch):
    """A spec without the reset ranges is a clear error for a reset flop only."""
    from lurdet.char import CharError, seq
    spec = {k: v for k, v in tech.spec().items()}
    spec["char_seq"] = {k: v for k, v in spec["char_seq"].items() if k != "removal_range_ns"}
    monkeypatch.setattr(tech, "spec", lambda: spec)
    seq.SeqSpec.for_cell(seq.seq_cell("hvdetffk_1"))
    with pytest.raises(CharError, match="removal_range_ns"):
        seq.SeqSpec.for_cell(seq.seq_cell("hvdetffr_1"))


# ---- a clock-gated flop's CLK internal_power (cell.yaml clock_gated:) -------------------------

def test_clock_gated_whens_are_d_equal_and_unequal_to_q():
    from lurdet.char import seq as cseq
    sc = cseq.seq_cell("hvdetffcg_1")
    assert sc.gated and not cseq.seq_cell("hvdetffr_1").gated
    assert sc.clock_whens() == ("(D&RESET_B&Q)|(!D&RESET_B&!Q)", "(D&RESET_B&!Q)|(!D&RESET_B&Q)")


@pytest.mark.parametrize("value", [{"gated": "D = Q"}, {"gated": "D != Q", "enabled": "D = Q"},
                                   "D = Q", {"gated": "D = Q", "enabled": "D != Q_N"}])
def test_clock_gated_must_name_both_conditions(value, monkeypatch):
    from lurdet.char import CharError, seq as cseq
    meta = dict(tech.cell("hvdetffcg_1"), clock_gated=value)
    monkeypatch.setattr(cseq.tech, "cell", lambda c: meta)
    with pytest.raises(CharError, match="clock_gated must be"):
        cseq.seq_cell("hvdetffcg_1")


@pytest.mark.parametrize("order", [0, 1])
def test_clock_gated_power_on_unequal_inputs(order):
    """D = Q: per edge kind the mean of the two kept edges (state 0, state 1); D != Q: the edge
    kind's mean capture less the mean of every capture (what the output's arc holds), on unequal
    figures in both orders of the states and of the captures."""
    from lurdet.char import seq as cseq
    a, b = (10.0, 30.0) if order == 0 else (30.0, 10.0)
    clkp = {0: {"rise_power": [a], "fall_power": [a + 1]},
            1: {"rise_power": [b], "fall_power": [b + 1]}}
    r, f = ([300.0, 340.0], [310.0, 330.0]) if order == 0 else ([340.0, 300.0], [330.0, 310.0])
    g = cseq.clock_gated_power(clkp, [{"rise_power": r, "fall_power": f}])
    assert g["gated"] == {"rise_power": [20.0], "fall_power": [21.0]}
    assert g["enabled"]["rise_power"][0] == pytest.approx(0.0)
    r2 = [v + 4.0 for v in r]       # the rising edge's captures 4 above: +2 / -2 about the mean
    g = cseq.clock_gated_power(clkp, [{"rise_power": r2, "fall_power": f}])
    assert g["enabled"]["rise_power"][0] == pytest.approx(2.0)
    assert g["enabled"]["fall_power"][0] == pytest.approx(-2.0)
    # a power tool's sum for a capture (D != Q entry + the output's mean) is that edge's mean
    every = (sum(r2) + sum(f)) / 4
    assert g["enabled"]["rise_power"][0] + every == pytest.approx(sum(r2) / 2)
    with pytest.raises(cseq.CharError, match="miss an edge kind"):
        cseq.clock_gated_power(clkp, [{"rise_power": r, "fall_power": []}])


def test_clock_power_load_is_a_grid_load(monkeypatch):
    from lurdet.char import CharError, seq as cseq
    from lurdet.char.measure import Grid
    s, grid = cseq.SeqSpec.from_spec(), Grid.from_spec()
    assert s.clk_power_index(grid) == 0
    s.clk_power_load = 0.002
    with pytest.raises(CharError, match="clock_power_load_pf"):
        s.clk_power_index(grid)
