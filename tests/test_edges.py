"""Bounds of the physical gates, each with a case just past it (must fail) and one at or just
inside it (must pass): the tap distance of the block's rows, and the LEF pin-on-shape check
(a pin moved by one grid step in each direction)."""
import re

import pytest

from conftest import BUILD, REPO, need
from lurdet import tech
from lurdet.flow.run import tap_check
from lurdet.layout import lef

SITE = tech.site()["width"]
GRID = 0.005


def _row_def(path, gap_sites, tap_sites):
    """One row: a tap, inverters, and a second tap whose centre is gap_sites sites from the
    first one's, then a last tap closing the row at the same pitch (taps tap_sites wide)."""
    comps, x = [], 0
    for i in range(3):
        comps.append(f"    - T{i} hvtap + PLACED ( {x * 480} 0 ) N ;")
        x += gap_sites
    total = x - gap_sites + tap_sites
    text = "\n".join([
        "VERSION 5.8 ;", "DESIGN edge ;", "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {total * 480} 4620 ) ;",
        f"ROW ROW_0 lurdet_hv_site 0 0 N DO {total} BY 1 STEP 480 0 ;",
        f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS", "END DESIGN", ""])
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def widths():
    from lurdet.layout.lef import CellView
    return {c: CellView(c, need(BUILD / "gds" / f"{c}.gds")[0]).boundary().width()
            for c in tech.cells()}


def test_tap_distance_edges(widths, tmp_path):
    limit_sites = round(tech.tap_distance() / SITE)
    tap_sites = round(widths[tech.row()["tap"]["cell"]] / (SITE * 1000))
    at, _ = tap_check(_row_def(tmp_path / "at.def", limit_sites, tap_sites), widths)
    past, worst = tap_check(_row_def(tmp_path / "past.def", limit_sites + 1, tap_sites), widths)
    assert at == [], at
    assert any("apart" in p for p in past), past
    assert worst == pytest.approx((limit_sites + 1) * SITE)


@pytest.mark.parametrize("pin", ["A", "Y", "VDD", "VSS"])
@pytest.mark.parametrize("dx,dy", [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)])
def test_lef_pin_moved_one_grid_step_is_caught(pin, dx, dy, tmp_path):
    gds = need(*(BUILD / "gds" / f"{c}.gds" for c in tech.cells()))
    t = (REPO / "lef" / "lurdet_hv.lef").read_text()
    m = re.search(rf"(MACRO hvinv_1.*?PIN {pin}\n.*?RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                  t, re.S)
    x1, y1, x2, y2 = (float(v) for v in m.groups()[1:])
    moved = f"{x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f}"
    p = tmp_path / "moved.lef"
    p.write_text(t[:m.start(2)] + moved + t[m.end(5):])
    problems = lef.check(p, BUILD / "gds")
    assert any(f"hvinv_1.{pin}:" in q for q in problems), problems


def test_lef_unmoved_passes():
    gds = need(*(BUILD / "gds" / f"{c}.gds" for c in tech.cells()))
    assert lef.check(REPO / "lef" / "lurdet_hv.lef", BUILD / "gds") == []
