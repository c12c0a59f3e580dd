"""The state-holding nets of each flop (lurdet.radiation.holding): the rule on every flop's
extraction equals its cell.yaml storage map; planted maps (an entry removed, one added) and a
netlist whose stack node lost its label are caught; the switch-level rule on small hand netlists
(a latch's loop holds, a transparent path and a constant stack node do not); a netlist without
devices fails.  Cost: one ngspice run of 8 instances per flop at typ (about 3 s each), and two
more for the planted netlists."""
import copy
import re

import pytest

from conftest import BUILD, need
from lurdet import tech
from lurdet.radiation import RadError
from lurdet.radiation import holding as h

RUN = BUILD / "run" / "radiation" / "tests" / "holding"
FLOPS = [c for c in tech.cells() if tech.cell(c).get("kind") == "seq"]


@pytest.fixture(scope="module")
def results():
    return {c: h.holding(c, run_root=RUN) for c in FLOPS}


@pytest.mark.parametrize("cell", FLOPS)
def test_rule_equals_the_storage_map(results, cell):
    res = results[cell]
    print(cell, h.held(res))
    assert h.check(cell, res) == []
    assert h.held(res)                       # something holds state in every flop


def test_the_stack_nodes_of_hvdetffr_1(results):
    """The review's four nets: FA's stack nodes hold with CLK high, FB's with CLK low; the NANDs'
    stack nodes XA / XB join the loop structurally but sit on VSS whatever is stored."""
    m = h.held(results["hvdetffr_1"])
    assert m["FNA"] == ["high"] and m["FPA"] == ["high"]
    assert m["FNB"] == ["low"] and m["FPB"] == ["low"]
    r = results["hvdetffr_1"]
    assert r["high"]["XA"]["why"] == "feedback" and not r["high"]["XA"]["holds"]
    assert r["low"]["XB"]["why"] == "feedback" and not r["low"]["XB"]["holds"]


@pytest.mark.parametrize("change", ["drop", "add", "level"])
def test_a_planted_map_is_caught(results, change):
    st = copy.deepcopy(tech.cell("hvdetffr_1")["storage"])
    if change == "drop":
        del st["FNB"]
        want = "FNB holds state with CLK low: not in"
    elif change == "add":
        st["XA"] = ["high"]
        want = "lists XA with CLK high"
    else:
        st["FPA"] = ["low"]
        want = "FPA holds state with CLK high"
    bad = h.check("hvdetffr_1", results["hvdetffr_1"], st)
    assert any(want in b for b in bad), bad


def test_an_unlabelled_stack_node_is_caught(tmp_path, monkeypatch):
    """FNA's label lost: the map's FNA is no node of the netlist (an error); with FNA taken off
    the map too, the rule finds the unnamed a_..# net holding state."""
    good = need(BUILD / "pex" / "hvdetffr_1.spice")[0].read_text()
    bad = re.sub(r"(?<![\w.#])FNA(?![\w#])", "a_674_68#", good)
    assert bad != good
    p = tmp_path / "hvdetffr_1.spice"
    p.write_text(bad)
    with pytest.raises(RadError, match=r"\['FNA'\].*the layout must label them"):
        h.holding("hvdetffr_1", p, run_root=RUN / "unlabelled")
    meta = copy.deepcopy(tech.cell("hvdetffr_1"))
    del meta["storage"]["FNA"]
    real = tech.cell
    monkeypatch.setattr(tech, "cell", lambda c: meta if c == "hvdetffr_1" else real(c))
    res = h.holding("hvdetffr_1", p, run_root=RUN / "unlabelled")
    probs = h.check("hvdetffr_1", res)
    assert any("a_674_68# holds state" in b and "no name" in b for b in probs), probs


def _mos(name, d, g, s, t):
    return dict(name=name, d=d, g=g, s=s, b="B", type=t, model="m",
                nets={"d": d, "g": g, "s": s, "b": "B"})


def _inv(k, a, y):
    return [_mos(f"n{k}", y, a, "VSS", "n"), _mos(f"p{k}", y, a, "VDD", "p")]


RAILS = {"VDD": 1, "VSS": 0}


@pytest.mark.parametrize("clk,holds", [(1, False), (0, True)])
def test_structure_of_a_latch(clk, holds):
    """D -[pass, gate CLK]- A -[inv]- AB -[inv]- A (a keeper loop with a clocked feedback):
    transparent with CLK high (A driven from D through an on device: no loop through a
    data-dependent device alone... the loop is still there structurally, so the level check
    decides); with CLK low A and AB hold by feedback."""
    devs = ([_mos("t", "D", "CLK", "A", "n")] + _inv(1, "A", "AB")
            + [_mos("fn", "A", "CKB", "F", "n"), _mos("fn2", "F", "AB", "VSS", "n"),
               _mos("fp", "A", "CLK", "G", "p"), _mos("fp2", "G", "AB", "VDD", "p")]
            + _inv(2, "CLK", "CKB"))
    const, ccc, hold, why = h.structure(devs, dict(RAILS, CLK=clk), inputs_x=["D"])
    assert const["CKB"] == 1 - clk
    if holds:
        assert {"A", "AB", "F", "G"} <= hold and why["A"] == "feedback"
    else:
        # CLK high: the feedback's clocked devices are off, A follows D: nothing holds
        assert not ({"A", "AB"} & hold), hold


def test_structure_charge_storage():
    """A dynamic node: D -[pass, gate CLK]- N, N drives an inverter: with CLK low, N has no
    path to any terminal and drives a gate (charge); an isolated net driving no gate does not."""
    devs = [_mos("t", "D", "CLK", "N", "n"), _mos("t2", "D", "CLK", "M", "n")] + _inv(1, "N", "Y")
    _, _, hold, why = h.structure(devs, dict(RAILS, CLK=0), inputs_x=["D"])
    assert why.get("N") == "charge" and "M" not in hold and "Y" not in hold


def test_netlist_without_devices_fails(tmp_path):
    p = tmp_path / "hvdetffr_1.spice"
    good = need(BUILD / "pex" / "hvdetffr_1.spice")[0].read_text()
    p.write_text("\n".join(ln for ln in good.splitlines() if not ln.startswith("X")))
    with pytest.raises(RadError):
        h.holding("hvdetffr_1", p, run_root=RUN / "nodev")
