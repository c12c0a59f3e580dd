"""The block's constraints and flow settings are tech/spec.yaml's (and lurdet.tech's): the
committed SDC read back line by line, the corner-RC pairs the flow used, the Liberty limit and
units, the tap distance."""
import re

import pytest

from conftest import BUILD, REPO, need
from lurdet import tech
from lurdet.flow import chain, config, sdc

SDC = REPO / "block" / "chain.sdc"
FLOW_TCL = REPO / "block" / "flow.tcl"
RUN = BUILD / "run" / "block" / "flow"


def _sdc_values(text):
    """What each SDC command sets, read independently of lurdet.flow.sdc."""
    num = r"([-+\d.eE]+)"
    pats = {
        "clock": rf"^create_clock -name (\S+) -period {num} \[get_ports (\S+)\]\s*$",
        "uncertainty": rf"^set_clock_uncertainty {num} \[get_clocks (\S+)\]\s*$",
        "input_delay": rf"^set_input_delay {num} -clock (\S+) \[all_inputs -no_clocks\]\s*$",
        "input_delay_fall": rf"^set_input_delay {num} -clock (\S+) -clock_fall -add_delay "
                            rf"\[all_inputs -no_clocks\]\s*$",
        "output_delay": rf"^set_output_delay {num} -clock (\S+) \[all_outputs\]\s*$",
        "output_delay_fall": rf"^set_output_delay {num} -clock (\S+) -clock_fall -add_delay "
                             rf"\[all_outputs\]\s*$",
        "input_transition": rf"^set_input_transition {num} \[all_inputs\]\s*$",
        "load": rf"^set_load {num} \[all_outputs\]\s*$",
        "early": rf"^set_timing_derate -early -cell_delay {num}\s*$",
        "late": rf"^set_timing_derate -late -cell_delay {num}\s*$",
        "max_transition": rf"^set_max_transition {num} \[current_design\]\s*$",
        "max_fanout": rf"^set_max_fanout {num} \[current_design\]\s*$",
    }
    out = {}
    for k, p in pats.items():
        m = re.findall(p, text, re.M)
        assert len(m) == 1, f"SDC has {len(m)} '{k}' line(s)"
        out[k] = m[0]
    commands = [l for l in text.splitlines() if l.strip() and not l.startswith("#")]
    assert len(commands) == len(pats), "SDC holds commands the spec does not give"
    return out


def test_committed_sdc_matches_spec():
    s = tech.spec()
    c, d, lim = s["clock"], s["derates"], s["limits"]
    v = _sdc_values(SDC.read_text())
    # a real clock on the block's clock port (no virtual clock): the register's CLK
    assert v["clock"][0] == c["name"] and v["clock"][2] == c["port"] == chain.clock_port()
    assert c["port"] in chain.ports()
    assert float(v["clock"][1]) == pytest.approx(c["period_ns"])
    assert float(v["uncertainty"][0]) == pytest.approx(c["uncertainty_ns"])
    assert v["uncertainty"][1] == c["name"]
    # both edges launch and capture: the I/O delays are given after / before each edge
    for k in ("input_delay", "input_delay_fall"):
        assert float(v[k][0]) == pytest.approx(c["input_delay_ns"])
        assert v[k][1] == c["name"]
    for k in ("output_delay", "output_delay_fall"):
        assert float(v[k][0]) == pytest.approx(c["output_delay_ns"])
        assert v[k][1] == c["name"]
    assert 0 < c["input_delay_ns"] < c["period_ns"] / 2
    assert 0 < c["output_delay_ns"] < c["period_ns"] / 2
    assert float(v["input_transition"]) == pytest.approx(c["input_transition_ns"])
    assert float(v["load"]) == pytest.approx(c["output_load_pf"])
    assert float(v["early"]) == pytest.approx(d["early"])
    assert float(v["late"]) == pytest.approx(d["late"])
    assert float(v["max_transition"]) == pytest.approx(lim["max_transition_ns"])
    assert int(float(v["max_fanout"])) == lim["max_fanout"]


def test_committed_sdc_is_the_generated_one():
    assert SDC.read_text() == sdc.sdc(), "block/chain.sdc is stale: run `make block-src`"


def test_sdc_rejects_a_spec_without_limits():
    s = dict(tech.spec())
    s.pop("limits")
    with pytest.raises(ValueError, match="limits"):
        sdc.sdc(s)


def test_sdc_rejects_a_clock_without_its_port():
    s = dict(tech.spec())
    s["clock"] = {k: v for k, v in s["clock"].items() if k != "port"}
    with pytest.raises(ValueError, match="port"):
        sdc.sdc(s)


def test_flow_corner_rc_pairs_are_the_spec():
    spec = tech.spec()["corners"]
    assert sorted(config.corners()) == sorted(spec)
    for c in spec:
        assert config.rc_rules(c).name == spec[c]["rc"]
        assert config.rc_rules(c).parent.name == "openrcx"


def test_last_flow_run_used_the_spec_pairs():
    """The flow log of `make block`: each corner's Liberty read for that corner, each rules file
    read, and the SPEF of each corner read back for that corner."""
    params, log = need(RUN / "params.tcl", RUN / "flow.log")
    p, text = params.read_text(), log.read_text()
    spec = tech.spec()["corners"]
    for c in spec:
        rules = re.search(rf"^set rc\({c}\) (\S+)$", p, re.M).group(1)
        assert rules.endswith("/" + spec[c]["rc"])
        lib = re.search(rf"^set lib\({c}\) (\S+)$", p, re.M).group(1)
        assert lib.endswith("/" + spec[c]["lib"])
        assert f"Reading extraction model file {rules}" in text
        assert re.search(rf"^LURDET-TIMING {c} ", text, re.M)
    tcl = FLOW_TCL.read_text()
    assert "read_liberty -corner $c $lib($c)" in tcl
    assert "extract_parasitics -ext_model_file $rc($c)" in tcl
    assert "read_spef -corner $c $out_dir/$design.$c.spef" in tcl


def _liberty(corner):
    try:
        f = config.library_file(corner)
    except Exception as e:               # a missing Liberty fails the gate, with the reason
        pytest.fail(str(e))
    return f.read_text()


@pytest.mark.parametrize("corner", sorted(tech.spec()["corners"]))
def test_liberty_max_transition_and_units(corner):
    text = _liberty(corner)
    m = re.search(r"default_max_transition\s*:\s*([\d.eE+-]+)\s*;", text)
    assert m, "Liberty has no default_max_transition"
    assert float(m.group(1)) == pytest.approx(tech.spec()["limits"]["max_transition_ns"])
    # the SDC's numbers are ns and pF: the Liberty's units must be those
    assert re.search(r'time_unit\s*:\s*"1ns"', text)
    assert re.search(r"capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*pf\s*\)", text, re.I)


def test_tap_distance_of_the_flow():
    p = need(RUN / "params.tcl")[0].read_text()
    assert float(re.search(r"^set tap_distance (\S+)$", p, re.M).group(1)) == \
        pytest.approx(tech.tap_distance())
    # tapcell's -distance is its checkerboard pitch (each row gets a tap every 2 x distance)
    assert "tapcell -distance [expr {$tap_distance / 2.0}]" in FLOW_TCL.read_text()


def test_tracks_are_the_row_yaml():
    t = tech.row()["tracks"]
    for layer, xo, xp, yo, yp in config.tracks():
        own = t[layer]
        if own["direction"] == "HORIZONTAL":
            assert (yo, yp) == (own["offset"], own["pitch"])
        else:
            assert (xo, xp) == (own["offset"], own["pitch"])


def test_floorplan_on_the_row_grid():
    fp = config.floorplan()
    site = tech.site()
    x0, y0, x1, y1 = fp["core"]
    for v in (x0, x1):
        assert abs(v / site["width"] - round(v / site["width"])) < 1e-6
    for v in (y0, y1):
        assert abs(v / site["height"] - round(v / site["height"])) < 1e-6
