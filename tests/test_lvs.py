"""Kit LVS (run_lvs.py; verdict read from its log, as the deck exits 0 on a mismatch) of each
cell in its row context (lurdet.cellcheck.lvs_context) against the hand-written schematics,
and damaged copies; the schematics' well pins (VNW / VPW) against the wells of the layout."""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

import toolslots
from conftest import BUILD, need
from lurdet import cdl, cellcheck, tech
from lurdet.verify import ToolError, lvs
from tests.cases import damage

RUN = BUILD / "run" / "test_lvs"
WORKERS = toolslots.bound()      # LVS runs at a time; each takes one of the run's tool slots
SEQ = [c for c in tech.cells() if tech.cell(c)["kind"] == "seq"]     # the flops
PORT = "hvdetffs_1"                                                   # the Schmitt-trigger DETFF
RESET = "hvdetffr_1"                                                  # the DETFF with reset


STEP_CELL = "hvinv_1"           # one nMOS (MN0 w=0.74u l=0.45u), one pMOS (MP0 w=1.50u l=0.40u)
GRID = damage.GRID              # nm
GROWN = {"nmos_w_one_step_wider": ("n", "W", GRID), "nmos_w_one_step_narrower": ("n", "W", -GRID),
         "pmos_l_one_step_longer": ("p", "L", GRID)}
SCHEMATIC_EDITS = {
    # one device's w or l one grid step off in the schematic copy
    "schematic_mn0_w_745n": (STEP_CELL, lambda s: damage.cdl_device_param(
        s, STEP_CELL, "MN0", "w", "745.00n")),
    "schematic_mn0_w_735n": (STEP_CELL, lambda s: damage.cdl_device_param(
        s, STEP_CELL, "MN0", "w", "735.00n")),
    "schematic_mp0_l_405n": (STEP_CELL, lambda s: damage.cdl_device_param(
        s, STEP_CELL, "MP0", "l", "405.00n")),
    # just inside: the same value written another way (the deck matches W and L exactly)
    "schematic_mn0_w_740n": (STEP_CELL, lambda s: damage.cdl_device_param(
        s, STEP_CELL, "MN0", "w", "740.00n")),
    # two signal ports exchanged on the .SUBCKT line, the devices left on their nets
    "schematic_inv_a_y_swapped": ("hvinv_1", lambda s: damage.cdl_ports_swapped(
        s, "hvinv_1", "A", "Y")),
    "schematic_nand2_a_b_swapped": ("hvnand2_1", lambda s: damage.cdl_ports_swapped(
        s, "hvnand2_1", "A", "B")),
    "schematic_nor2_a_b_swapped": ("hvnor2_1", lambda s: damage.cdl_ports_swapped(
        s, "hvnor2_1", "A", "B")),
    "schematic_mux2_a0_a1_swapped": ("hvmux2_1", lambda s: damage.cdl_ports_swapped(
        s, "hvmux2_1", "A0", "A1")),
}
# asymmetric cells whose two inputs exchanged in a layout copy LVS must catch: the stack order
# (hvnand2_1's nMOS, hvnor2_1's pMOS) or the select's polarity (hvmux2_1's A0 and A1)
SWAPPED = {"nand2_inputs_swapped": ("hvnand2_1", "A", "B"),
           "nor2_inputs_swapped": ("hvnor2_1", "A", "B"),
           "mux2_data_swapped": ("hvmux2_1", "A0", "A1")}


def _schematic(tag, cell, edit):
    """The LVS context schematic of `cell` with the cell's own schematic replaced by a copy
    edited by edit(text) -> text (which must change it)."""
    d = RUN / "in" / tag
    d.mkdir(parents=True, exist_ok=True)
    text = (tech.REPO / "cells" / cell / f"{cell}.cdl").read_text()
    bad = edit(text)
    assert bad != text, tag
    (d / f"{cell}.cdl").write_text(bad)
    return cellcheck.context_cdl(cell, out_dir=d, cdl=d / f"{cell}.cdl")


def _damaged(tag, cell, make):
    """The LVS context of `cell` with the cell replaced by make(good_gds, out_gds)."""
    d = RUN / "in" / tag
    d.mkdir(parents=True, exist_ok=True)
    for c in cellcheck.lvs_context(cell):
        shutil.copy(BUILD / "gds" / f"{c}.gds", d / f"{c}.gds")
    n = make(BUILD / "gds" / f"{cell}.gds", d / f"{cell}.gds")
    g, top = cellcheck.lvs_context_gds(cell, gds_dir=d, out_dir=d)
    return g, top, n


@pytest.fixture(scope="module")
def results():
    need(*(BUILD / "gds" / f"{c}.gds" for c in tech.cells()))
    jobs = {}
    for c in tech.cells():
        g, top = cellcheck.lvs_context_gds(c, out_dir=RUN / "in")
        jobs[c] = (g, cellcheck.context_cdl(c, out_dir=RUN / "in"), top)
    counts = {}
    for tag, on, cell in (("no_gate_contact", "gate", "hvinv_1"),
                          ("no_ndrain_contacts", "ndrain", "hvinv_1"),
                          ("tap_without_ties", "all", "hvtap")):
        g, top, counts[tag] = _damaged(
            tag, cell, lambda a, b, on=on: damage.remove_contacts(a, b, on)[1])
        jobs[tag] = (g, cellcheck.context_cdl(cell, out_dir=RUN / "in"), top)
    for tag, (cell, x, y) in SWAPPED.items():
        g, top, _ = _damaged(tag, cell, lambda a, b, x=x, y=y: damage.swap_labels(a, b, x, y))
        jobs[tag] = (g, cellcheck.context_cdl(cell, out_dir=RUN / "in"), top)
    for c in SEQ:
        g, top, _ = _damaged(f"{c}_d_clk_swapped", c, damage.d_clk_swapped)
        jobs[f"{c}_d_clk_swapped"] = (g, cellcheck.context_cdl(c, out_dir=RUN / "in"), top)
    if PORT in SEQ:
        g, top, counts["n4_cut"] = _damaged("n4_cut", PORT, damage.n4_cut)
        jobs["n4_cut"] = (g, cellcheck.context_cdl(PORT, out_dir=RUN / "in"), top)
    if RESET in SEQ:
        g, top, counts["reset_gate_cut"] = _damaged("reset_gate_cut", RESET, damage.reset_gate_cut)
        jobs["reset_gate_cut"] = (g, cellcheck.context_cdl(RESET, out_dir=RUN / "in"), top)
    # one grid step (5 nm) on one device, in the layout and in the schematic, and the
    # schematic's ports swapped on its .SUBCKT line (each against the good other side)
    for tag, (mos, dim, step) in GROWN.items():
        g, top, counts[tag] = _damaged(
            tag, STEP_CELL, lambda a, b, m=mos, d=dim, s=step: damage.one_gate_grown(a, b, m, d, s))
        jobs[tag] = (g, cellcheck.context_cdl(STEP_CELL, out_dir=RUN / "in"), top)
    for tag, (cell, edit) in SCHEMATIC_EDITS.items():
        jobs[tag] = (jobs[cell][0], _schematic(tag, cell, edit), jobs[cell][2])
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(lvs, g, cdl, top, RUN / k) for k, (g, cdl, top) in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    res["_counts"] = counts
    return res


@pytest.mark.parametrize("cell", tech.cells())
def test_cell_matches_hand_schematic(results, cell):
    r = results[cell]
    assert r.ok, f"{cell}: LVS {r.status}, see {r.run_dir}"


def test_only_input_contact_removed_is_caught(results):
    assert results["_counts"]["no_gate_contact"] == 1  # node A has one contact
    assert results["no_gate_contact"].status == "FAIL"


def test_output_contacts_to_ndrain_removed_is_caught(results):
    assert results["_counts"]["no_ndrain_contacts"] >= 1
    assert results["no_ndrain_contacts"].status == "FAIL"


def test_tap_without_ties_is_caught(results):
    # the probe inverter's bodies then float: the tap's LVS context must see it
    assert results["tap_without_ties"].status == "FAIL"


@pytest.mark.parametrize("tag", sorted(SWAPPED))
def test_asymmetric_inputs_swapped_is_caught(results, tag):
    # two inputs exchanged in the layout: hvnand2_1's stack (hvnor2_1's) has B next to the
    # output where the hand schematic states A; hvmux2_1 passes A1 where it states A0 (the
    # mission's "two inputs of an asymmetric cell swapped"); the good layout passes above
    cell = SWAPPED[tag][0]
    assert results[cell].ok
    assert results[tag].status == "FAIL"


@pytest.mark.parametrize("cell", SEQ)
def test_flop_d_and_clk_swapped_is_caught(results, cell):
    # D and CLK exchanged in a layout copy (issue 6, item 7); the good layout passes above
    assert results[cell].ok
    assert results[f"{cell}_d_clk_swapped"].status == "FAIL"


def test_port_schmitt_node_4_cut_is_caught(results):
    """hvdetffs_1 with its Schmitt-2 output n4 cut off MP2 (every contact of n4 on MP2's
    diffusion removed, issue 6 item 7): kit LVS must fail; the good layout passes above."""
    assert PORT in SEQ, f"{PORT} is not in tech/cells.txt"
    assert results["_counts"]["n4_cut"] >= 1
    assert results[PORT].ok
    assert results["n4_cut"].status == "FAIL"


def test_reset_device_gate_cut_is_caught(results):
    """hvdetffr_1 with the gate of MNA2 (the RESET_B nMOS of latch A's NAND, beside MNA1's LA
    gate) cut off the RESET_B net: kit LVS must fail; the good layout passes above."""
    assert RESET in SEQ, f"{RESET} is not in tech/cells.txt"
    assert results["_counts"]["reset_gate_cut"] == 1
    assert results[RESET].ok
    assert results["reset_gate_cut"].status == "FAIL"


def test_nand2_schematic_states_the_stack_order():
    # MN0 (gate A) on the output, MN1 (gate B) on VSS, joined by n1
    text = (tech.REPO / "cells" / "hvnand2_1" / "hvnand2_1.cdl").read_text()
    dev = {t[0]: t[1:5] for t in (ln.split() for ln in text.splitlines()) if t and t[0][0] == "M"}
    assert dev["MN0"][:3] == ["Y", "A", "n1"] and dev["MN1"][:3] == ["n1", "B", "VSS"], dev


def test_schematic_is_hand_written_not_extracted():
    # the schematic carries the hand-written header and uses the kit's device names; no
    # extracted netlist (KLayout's or Magic's) is ever used as a reference
    for c in tech.cells():
        text = (tech.REPO / "cells" / c / f"{c}.cdl").read_text()
        assert "Hand-written" in text or "No devices" in text, c
        assert "Extracted" not in text and "NGSPICE file created" not in text


def test_committed_library_cdl_is_the_cells_schematics():
    from lurdet.cdl import library_cdl
    assert (tech.REPO / "cdl" / "lurdet_hv.cdl").read_text() == library_cdl()


def test_well_pins_are_the_wells_not_tied_inside():
    """A cell's schematic has VNW / VPW exactly when its layout leaves that well off the rails:
    the tapless logic cells and the fill carry them, the tap (whose ties put its NWell on VDD and
    its substrate on VSS) does not."""
    need(*(BUILD / "gds" / f"{c}.gds" for c in tech.cells()))
    ties = tech.body_ties()
    for c in tech.cells():
        wells = cellcheck.well_nets(c)
        assert all(len(v) == 1 for v in wells.values()), (c, wells)
        untied = [p for p in ties if wells[p] == [""]]
        assert cdl.body_pins(c) == untied, (c, wells)
        for p in ties:
            assert wells[p] in ([""], [ties[p]]), (c, p, wells)   # never the other rail
        if tech.cell(c)["kind"] in cellcheck.SIGNAL_KINDS:
            assert cdl.body_pins(c) == list(ties), c             # tapless
    assert cdl.body_pins("hvtap") == [] and cellcheck.well_nets("hvtap") == {
        p: [r] for p, r in ties.items()}


def test_a_tap_without_ties_has_wells_of_its_own(tmp_path):
    """The tap's contacts cut: its wells leave the rails, so its schematic without well pins
    would no longer hold; well_nets must see it."""
    damage.remove_contacts(BUILD / "gds" / "hvtap.gds", tmp_path / "hvtap.gds", "all")
    assert cellcheck.well_nets("hvtap", gds_dir=tmp_path) == {p: [""] for p in tech.body_ties()}


def test_schematic_pins_have_the_library_form(tmp_path, monkeypatch):
    for c in tech.cells():
        sig = list(tech.cell(c).get("pins") or {})
        assert cdl.pins(c) == sig + ["VDD", "VSS"] + cdl.body_pins(c)
        assert cdl.power_pins(c) == ["VDD", "VSS"] + cdl.body_pins(c)
    # a schematic whose well pins are swapped is a clear error, not a silent pin order
    bad = tmp_path / "cells" / "hvinv_1"
    bad.mkdir(parents=True)
    (bad / "hvinv_1.cdl").write_text(".SUBCKT hvinv_1 A Y VDD VSS VPW VNW\n.ENDS hvinv_1\n")
    monkeypatch.setattr(cdl, "REPO", tmp_path)
    with pytest.raises(cdl.CdlError, match="VPW VNW"):
        cdl.pins("hvinv_1")


# ---- one grid step on one device; ports swapped on the .SUBCKT line; garbled input -------------

def test_one_grid_step_wider_or_longer_in_the_layout_is_caught(results):
    """hvinv_1's nMOS Activ grown 5 nm towards its rail (W 740 -> 745 nm), or cut back 5 nm
    there (W 735 nm), and its pMOS gate poly grown 5 nm (L 400 -> 405 nm), each against the good
    schematic: LVS must fail, and for that device alone (its nets still match; the kit's
    cross-reference says MatchWithWarning: W or L differs).  The unchanged copy, the step just
    inside, passes (test_cell_matches_hand_schematic)."""
    assert results[STEP_CELL].ok
    assert results["_counts"]["nmos_w_one_step_wider"] == ((740, 450), (740 + GRID, 450))
    assert results["_counts"]["nmos_w_one_step_narrower"] == ((740, 450), (740 - GRID, 450))
    assert results["_counts"]["pmos_l_one_step_longer"] == ((1500, 400), (1500, 400 + GRID))
    for tag, layout, schem in (("nmos_w_one_step_wider", (745.0, 450.0), (740.0, 450.0)),
                               ("nmos_w_one_step_narrower", (735.0, 450.0), (740.0, 450.0)),
                               ("pmos_l_one_step_longer", (1500.0, 405.0), (1500.0, 400.0))):
        r = results[tag]
        assert r.status == "FAIL", tag
        diff = damage.lvs_device_differences(r.run_dir)
        assert [(d[2], d[3], d[4]) for d in diff] == [("MatchWithWarning", layout, schem)], diff


def test_one_grid_step_off_in_the_schematic_is_caught(results):
    """The schematic copy's MN0 w=745.00n or w=735.00n (one step wider or narrower than drawn)
    and MP0 l=405.00n (one step longer): LVS fails on that device; the same W written another way (w=740.00n for 0.74u) is
    the step just inside and passes.  The kit deck sets no W / L tolerance for its MOS devices
    (test_kit_deck_matches_mos_w_and_l_exactly), so the unchanged value is the only one inside."""
    for tag, dev, layout, schem in (("schematic_mn0_w_745n", "N0", (740.0, 450.0), (745.0, 450.0)),
                                    ("schematic_mn0_w_735n", "N0", (740.0, 450.0), (735.0, 450.0)),
                                    ("schematic_mp0_l_405n", "P0", (1500.0, 400.0), (1500.0, 405.0))):
        r = results[tag]
        assert r.status == "FAIL", tag
        diff = damage.lvs_device_differences(r.run_dir)
        assert len(diff) == 1 and diff[0][1].endswith(dev), diff
        assert diff[0][2:] == ("MatchWithWarning", layout, schem), diff
    same = results["schematic_mn0_w_740n"]
    assert same.status == "PASS" and damage.lvs_device_differences(same.run_dir) == []


def test_kit_deck_matches_mos_w_and_l_exactly():
    """Where 'exact' comes from: the kit deck calls no tolerance() and gives an
    EqualDeviceParameters comparer only to its inductor and diode classes (custom_devices); its
    MOS devices are plain MOS4 classes, so KLayout's default compare of W and L applies (equal to
    about 1e-6 relative, far below the 1 nm database unit).  If the kit adds a MOS tolerance
    this fails, and the one-step cases above must move to its limit."""
    from lurdet.kit import kit
    deck = kit().lvs_script.parent
    files = sorted(deck.glob("*.lvs")) + sorted((deck / "rule_decks").glob("*.lvs"))
    assert any(f.name == "sg13g2.lvs" for f in files) and len(files) > 10, files
    code = {f.name: "\n".join(ln.split("#")[0] for ln in f.read_text().splitlines())
            for f in files}
    assert [n for n, t in code.items() if re.search(r"\btolerance\s*\(", t)] == []
    users = {n for n, t in code.items() if "equal_parameters" in t}
    assert users == {"custom_devices.lvs"}, users
    classes = re.findall(r"^class (\w+)(.*?)^end", code["custom_devices.lvs"], re.M | re.S)
    assert sorted(c for c, body in classes if "equal_parameters" in body) == [
        "DeviceCustomInd", "EnDiode"]
    assert "RBA::DeviceClassMOS4Transistor.new" in code["custom_reader.lvs"]


def test_ports_swapped_on_the_subckt_line_fail_cell_lvs_and_the_pin_check(
        results, tmp_path, monkeypatch):
    """hvinv_1's schematic copy with A and Y swapped on its .SUBCKT line, hvnand2_1's and
    hvnor2_1's with A and B, hvmux2_1's with A0 and A1: the cell LVS FAILS each.  The deck pairs the context's top-level ports by name, but
    the context schematic (cellcheck.context_cdl) connects each cell by position in the
    library's pin order (cellcheck.library_pins), as a block's netlist does, so the swapped
    pins meet the wrong nets.  The pin check (lurdet.cdl.pins, run on every cell by
    test_schematic_pins_have_the_library_form and by `python -m lurdet.cdl`, which writes the
    library CDL) refuses each too, and in the block the deep LVS fails on them (test_block:
    ..._ports_swapped_...)."""
    for tag in ("schematic_inv_a_y_swapped", "schematic_nand2_a_b_swapped",
                "schematic_nor2_a_b_swapped", "schematic_mux2_a0_a1_swapped"):
        assert results[tag].status == "FAIL", tag
    cells = tmp_path / "cells"
    for c in tech.cells():
        (cells / c).mkdir(parents=True)
        shutil.copy(tech.REPO / "cells" / c / f"{c}.cdl", cells / c / f"{c}.cdl")
    monkeypatch.setattr(cdl, "REPO", tmp_path)
    assert cdl.library_cdl() == (tech.REPO / "cdl" / "lurdet_hv.cdl").read_text()  # control
    for tag, want in (("schematic_inv_a_y_swapped", "Y A VDD VSS VNW VPW"),
                      ("schematic_nand2_a_b_swapped", "B A Y VDD VSS VNW VPW"),
                      ("schematic_nor2_a_b_swapped", "B A Y VDD VSS VNW VPW"),
                      ("schematic_mux2_a0_a1_swapped", "A1 A0 S Y VDD VSS VNW VPW")):
        cell = SCHEMATIC_EDITS[tag][0]
        good = (cells / cell / f"{cell}.cdl").read_text()
        (cells / cell / f"{cell}.cdl").write_text((RUN / "in" / tag / f"{cell}.cdl").read_text())
        with pytest.raises(cdl.CdlError, match=f"pins {want} are not"):
            cdl.pins(cell)
        with pytest.raises(cdl.CdlError, match=f"pins {want} are not"):
            cdl.library_cdl()
        (cells / cell / f"{cell}.cdl").write_text(good)


def test_missing_lvs_input_is_an_error():
    """No schematic (or no layout): lvs() raises before running the deck, never a verdict."""
    g, top = cellcheck.lvs_context_gds(STEP_CELL, out_dir=RUN / "in")
    with pytest.raises(ToolError, match="does not exist"):
        lvs(g, RUN / "in" / "no_such.cdl", top, RUN / "missing_schematic")
    good = cellcheck.context_cdl(STEP_CELL, out_dir=RUN / "in")
    with pytest.raises(ToolError, match="does not exist"):
        lvs(RUN / "in" / "no_such.gds", good, top, RUN / "missing_layout")
    with pytest.raises(FileNotFoundError):
        cellcheck.context_cdl(STEP_CELL, out_dir=RUN / "in", cdl=RUN / "in" / "no_such.cdl")


@pytest.mark.parametrize("case", ["subckt_without_name", "subckt_pin_count", "empty"])
def test_garbled_schematic_is_an_error(case):
    """The context schematic with its cell's .SUBCKT line garbled (no name left; a pin list that
    no longer fits its instance) or emptied: the deck's netlist reader stops (exit 1) and lvs()
    raises; no PASS and no FAIL verdict is read.  A .SUBCKT line the context builder cannot read
    is refused before the deck runs (cdl.CdlError)."""
    g, top = cellcheck.lvs_context_gds(STEP_CELL, out_dir=RUN / "in")
    good = cellcheck.context_cdl(STEP_CELL, out_dir=RUN / "in").read_text()
    line = ".SUBCKT hvinv_1 A Y VDD VSS VNW VPW"
    assert line in good
    bad = {"subckt_without_name": good.replace(line, ".SUBCKT"),
           "subckt_pin_count": good.replace(line, ".SUBCKT hvinv_1 A Y VDD (VSS VNW VPW"),
           "empty": ""}[case]
    p = RUN / "in" / f"garbled_{case}.cdl"
    p.write_text(bad)
    with pytest.raises(ToolError, match="could not run"):
        lvs(g, p, top, RUN / f"garbled_{case}")
    out = (RUN / f"garbled_{case}" / "run_lvs.out").read_text(errors="replace")
    assert {"subckt_without_name": "Expected a word", "subckt_pin_count": "Pin count mismatch",
            "empty": "Can't find a schematic counterpart"}[case] in out
    cell_copy = RUN / "in" / f"garbled_{case}_cell.cdl"
    cell_copy.write_text((tech.REPO / "cells" / STEP_CELL / f"{STEP_CELL}.cdl").read_text()
                         .replace(line, ".SUBCKT"))
    with pytest.raises(cdl.CdlError, match=f"no .SUBCKT {STEP_CELL}"):
        cellcheck.context_cdl(STEP_CELL, out_dir=RUN / "in" / f"garbled_{case}", cdl=cell_copy)
