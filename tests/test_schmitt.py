"""The port's Schmitt stages: the hand schematic carries the widths that the paper's Eq. (1) and
(2) give with the hv models' thresholds (lurdet.schmitt), and each stage's real switching points
from ngspice lie on the right side of its targets' mid-point (a hysteresis: VSPL < VSPH)."""
import re

import pytest

from conftest import BUILD
from lurdet import cdl, schmitt, tech

CELL = "hvdetffs_1"
RUN = BUILD / "run" / "test_schmitt"


@pytest.fixture(scope="module")
def sizing():
    return schmitt.size(CELL, run_dir=RUN / "size")


def test_schematic_carries_the_equations_widths(sizing):
    bad = schmitt.check_widths(schmitt.cdl_devices(CELL), sizing)
    assert not bad, f"cells/{CELL}/{CELL}.cdl disagrees with python -m lurdet.schmitt: {bad}"


def test_feedback_devices_are_minimum_and_pairs_equal(sizing):
    wmin = schmitt.min_contacted_width()
    for d in ("MP5", "MN5", "MP8", "MN8"):
        assert sizing[d] == wmin
    assert sizing["MP3"] == sizing["MP4"] and sizing["MN3"] == sizing["MN4"]


@pytest.mark.parametrize("dev,step", [("MP4", +1), ("MN7", -1), ("MN5", +1)])
def test_one_grid_step_off_is_caught(sizing, dev, step):
    """Just past the limit: one device one snap step (10 nm) off its width fails; the good text
    passes."""
    text = cdl.schematic(CELL).read_text()
    devs = schmitt.cdl_devices(CELL)
    w = devs[dev][5]
    pat = re.compile(rf"^({dev} .* w=){w:.2f}u", re.M)
    assert pat.search(text), f"{dev} w={w:.2f}u not found in the schematic"
    bad_text = pat.sub(lambda m: f"{m.group(1)}{w + step * schmitt.SNAP:.2f}u", text)
    assert schmitt.check_widths(schmitt.cdl_devices(CELL, text), sizing) == []
    bad = schmitt.check_widths(schmitt.cdl_devices(CELL, bad_text), sizing)
    assert len(bad) == 1 and bad[0].startswith(dev)


@pytest.mark.parametrize("corner", list(tech.corners()))
@pytest.mark.parametrize("stage", sorted(schmitt.STAGES))
def test_real_switching_points(stage, corner):
    sp = schmitt.switching_points(CELL, stage, corner, run_dir=RUN / "sp")
    vdd = float(tech.corners()[corner]["vdd"])
    assert 0 < sp["VSPL"] < sp["VSPH"] < vdd
