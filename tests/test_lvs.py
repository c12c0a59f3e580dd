"""Kit LVS (run_lvs.py; verdict read from its log, as the deck exits 0 on a mismatch) of each
cell in its row context (lurdet.cellcheck.lvs_context) against the hand-written schematics,
and damaged copies; the schematics' well pins (VNW / VPW) against the wells of the layout."""
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import BUILD, need
from lurdet import cdl, cellcheck, tech
from lurdet.verify import lvs
from tests.cases import damage

RUN = BUILD / "run" / "test_lvs"
WORKERS = 2
SEQ = [c for c in tech.cells() if tech.cell(c)["kind"] == "seq"]     # the flops
PORT = "hvdetffs_1"                                                   # the Schmitt-trigger DETFF
RESET = "hvdetffr_1"                                                  # the DETFF with reset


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
    g, top, _ = _damaged("nand2_inputs_swapped", "hvnand2_1",
                         lambda a, b: damage.swap_labels(a, b, "A", "B"))
    jobs["nand2_inputs_swapped"] = (g, cellcheck.context_cdl("hvnand2_1", out_dir=RUN / "in"), top)
    for c in SEQ:
        g, top, _ = _damaged(f"{c}_d_clk_swapped", c, damage.d_clk_swapped)
        jobs[f"{c}_d_clk_swapped"] = (g, cellcheck.context_cdl(c, out_dir=RUN / "in"), top)
    if PORT in SEQ:
        g, top, counts["n4_cut"] = _damaged("n4_cut", PORT, damage.n4_cut)
        jobs["n4_cut"] = (g, cellcheck.context_cdl(PORT, out_dir=RUN / "in"), top)
    if RESET in SEQ:
        g, top, counts["reset_gate_cut"] = _damaged("reset_gate_cut", RESET, damage.reset_gate_cut)
        jobs["reset_gate_cut"] = (g, cellcheck.context_cdl(RESET, out_dir=RUN / "in"), top)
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


def test_nand2_inputs_swapped_is_caught(results):
    # A and B exchanged in the layout: its stack has B next to the output where the hand
    # schematic states A (the mission's "two inputs of an asymmetric cell swapped")
    assert results["nand2_inputs_swapped"].status == "FAIL"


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
