"""Every setting of the block flow, derived from tech/row.yaml, tech/spec.yaml and lurdet.tech,
and written as one Tcl file that block/flow.tcl sources.  Nothing in the Tcl carries a number of
its own: tests/test_spec.py reads the same settings."""
import math
import os
import sys
from pathlib import Path

from .. import REPO, tech
from ..kit import kit
from ..verify.common import ToolError
from . import chain

RUN = REPO / "build" / "run" / "block"
OUT = REPO / "build" / "block"      # make block's merged GDS and LVS schematic, at stable paths
REPORTS = REPO / "build" / "reports"
# The cells' views the flow reads: build/ (`make gds lef lib verilog`).  LURDET_VIEWS (development
# only, never for sign-off) names another folder of the same shape (gds/, lef/lurdet_hv.lef,
# lib/, verilog/lurdet_hv.v), e.g. stand-ins for cells whose views are not drawn yet; the
# block's report then names it.
VIEWS_DEFAULT = (REPO / "build").resolve()
VIEWS = Path(os.environ.get("LURDET_VIEWS") or VIEWS_DEFAULT).resolve()
GDS_DIR = VIEWS / "gds"
CELL_LEF = VIEWS / "lef" / "lurdet_hv.lef"   # `make lef` (equal to lef/, tests check)
CELL_VERILOG = VIEWS / "verilog" / "lurdet_hv.v"   # `make verilog`: models with specify
LIB_DIRS = (VIEWS / "lib", REPO / "lib")    # characterizer output, then committed copy

UTILIZATION = 0.40        # cell area / core area
SEED = 42                 # detailed_route's seed (placement and pin placement are deterministic)
DRT_END_ITER = 64         # detailed route iteration limit (a count, never seconds)
ROUTING_LAYERS = ("Metal2", "Metal4")   # signal routing; Metal1 holds the cells and rails
PIN_LAYERS = {"hor": "Metal3", "ver": "Metal2"}
# Power: Metal1 followpins on the rails, joined by a core ring on Metal3 (horizontal) and
# Metal2 (vertical) to which the rails are extended.
RING = {"layers": ("Metal3", "Metal2"), "width": 1.2, "spacing": 0.6, "core_offset": 0.6}
WIRE_RC = {"signal": "Metal2", "clock": "Metal3"}   # set_wire_rc layers for CTS and the resizer
# clock tree: at most CTS_MAX_FANOUT flops on a leaf buffer.  The flops' CLK pins take 0.010 to
# 0.014 pF at slow (pass devices on CLK): six of them and their routed wire put 0.11 pF on a
# leaf, past hvbuf_2's max_capacitance of 0.1 pF; with four a leaf stays under it.
CTS_MAX_FANOUT = 4
HOLD_MARGIN = 0.20        # ns: repair_timing -hold leaves this much hold slack after placement
                          # (routing took about 0.1 ns of it on the first runs)
REPAIR_ITERATIONS = 20    # repair_timing's iteration limit (a count)
MARGIN_SITES = 10         # die edge to core, x (sites) and y (rows: the core starts on a row)
MARGIN_ROWS = 1

# GDS layer numbers of the routing stack (libs.tech/klayout/tech/sg13g2.lyp): drawing 0, pin 2,
# text 25.  The kit's LVS reads port names from the text layers.
ROUTING_GDS = {
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "TopVia2": 133, "TopMetal2": 134,
}


def library_file(corner):
    """The Liberty of a spec corner: the characterizer's build/lib copy, else the committed one."""
    name = tech.spec()["corners"][corner]["lib"]
    dirs = LIB_DIRS
    for d in dirs:
        if (d / name).exists():
            return (d / name).resolve()
    raise ToolError(f"no Liberty {name} for corner '{corner}' in "
                    f"{', '.join(str(d) for d in dirs)} (run `make lib`)")


def rc_rules(corner):
    """The kit openrcx rules paired with a spec corner."""
    f = kit().tech / "librelane" / "openrcx" / tech.spec()["corners"][corner]["rc"]
    if not f.exists():
        raise ToolError(f"kit RC rules {f} for corner '{corner}' are missing")
    return f


def corners():
    """Spec corners in a fixed order: typ first, then the others sorted."""
    names = list(tech.spec()["corners"])
    return sorted(names, key=lambda n: (n != "typ", n))


def tracks():
    """make_tracks arguments per routing layer: preferred direction from row.yaml, the other
    direction from the nearest layer of that direction."""
    t = tech.row()["tracks"]
    names = list(t)
    out = []
    for i, n in enumerate(names):
        own = t[n]
        other = next(t[m] for m in sorted(names, key=lambda m: abs(names.index(m) - i))
                     if t[m]["direction"] != own["direction"])
        if own["direction"] == "HORIZONTAL":
            y, x = own, other
        else:
            x, y = own, other
        out.append((n, x["offset"], x["pitch"], y["offset"], y["pitch"]))
    return out


def _cell_area(name):
    from ..layout.lef import CellView
    v = CellView(name, GDS_DIR / f"{name}.gds")
    b = v.boundary()
    return b.width() * 0.001, b.height() * 0.001


def cts_buffers(cells=None):
    """The cells clock_tree_synthesis may use: the logic cells of tech/cells.txt (or `cells`,
    {name: cell.yaml}) with one input and an output function equal to it (buffers; the tree is
    built of buffers only).  Without one CTS stops (RSZ-0110: no buffer in the library)."""
    out = []
    for c, meta in (chain.logic_cells() if cells is None else cells).items():
        pins = meta.get("pins") or {}
        ins = [p for p, d in pins.items() if d == "input"]
        outs = [p for p, d in pins.items() if d == "output"]
        if len(ins) == 1 and len(outs) == 1 and \
                str((meta.get("function") or {}).get(outs[0], "")).replace(" ", "") == ins[0]:
            out.append(c)
    if not out:
        raise ToolError("clock_tree_synthesis needs a buffer cell (OpenROAD RSZ-0110): "
                        "tech/cells.txt holds no logic cell whose output function is its input")
    return out


def floorplan(util=UTILIZATION):
    """Die and core boxes (um): a near-square core of whole rows and sites holding the register
    at the target utilization (taps included), the core origin on the site and Metal1 track
    grid.  The clock tree's buffers come on top (a few cells against a target of 0.40)."""
    site = tech.site()
    sw, sh = site["width"], site["height"]
    tap_w, _ = _cell_area(tech.row()["tap"]["cell"])
    logic = sum(n * _cell_area(c)[0] for c, n in chain.counts().items()) * sh
    rows = max(2, round(math.sqrt(logic / util) / sh))
    width = math.ceil(logic / util / (rows * sh) / sw) * sw
    # two endcap taps per row and one tap per tap_distance: add their area and widen to keep util
    taps_per_row = 2 + int(width // tech.tap_distance())
    width = math.ceil((logic / rows + taps_per_row * tap_w * sh) / util / sh / sw) * sw
    mx = MARGIN_SITES * sw
    my = MARGIN_ROWS * sh
    core = (mx, my, mx + width, my + rows * sh)
    die = (0.0, 0.0, core[2] + mx, core[3] + my)
    return {"die": tuple(round(v, 3) for v in die), "core": tuple(round(v, 3) for v in core),
            "rows": rows, "sites": round(width / sw)}


def settings():
    k = kit()
    fp = floorplan()
    bufs = cts_buffers()
    rails = tech.row()["rails"]
    return {
        "design": chain.MODULE,
        "verilog": REPO / "block" / "chain.v",
        "sdc": REPO / "block" / "chain.sdc",
        "tech_lef": k.tech_lef,
        "cell_lef": CELL_LEF,
        "corners": corners(),
        "lib": {c: library_file(c) for c in corners()},
        "rc": {c: rc_rules(c) for c in corners()},
        "site": tech.site()["name"],
        "die": fp["die"],
        "core": fp["core"],
        "tracks": tracks(),
        "tap_distance": tech.tap_distance(),
        "tap_master": tech.row()["tap"]["cell"],
        "fill_masters": [c for c in tech.cells() if tech.cell(c)["kind"] == "fill"],
        # the tie cells the register's constants get (insert_tiecells): {cell pin ...}
        "tie_cells": [x for v in sorted(chain.tie_cells()) for x in chain.tie_cells()[v]],
        "clock_port": chain.clock_port(),
        "cts_buffers": bufs,
        "cts_root_buffer": max(bufs, key=lambda c: _cell_area(c)[0]),
        "cts_max_fanout": CTS_MAX_FANOUT,
        "max_fanout": tech.spec()["limits"]["max_fanout"],
        # the cells' well pins and the rail each is tied to: {VNW VDD VPW VSS}
        "body_ties": [x for pin, rail in tech.body_ties().items() for x in (pin, rail)],
        "rail_width": rails["width"],
        "vdd": rails["vdd"],
        "vss": rails["vss"],
        "ring": RING,
        "pin_layers": PIN_LAYERS,
        "routing_layers": ROUTING_LAYERS,
        "seed": SEED,
        "wire_rc_signal": WIRE_RC["signal"],
        "wire_rc_clock": WIRE_RC["clock"],
        "hold_margin": HOLD_MARGIN,
        "repair_iterations": REPAIR_ITERATIONS,
        "drt_end_iter": DRT_END_ITER,
        "cdl_masters": [REPO / "cells" / c / f"{c}.cdl" for c in tech.cells()],
        "python": sys.executable,
        "report_dir": REPORTS / "block",
    }


def _tcl(v):
    if isinstance(v, (list, tuple)):
        return "{" + " ".join(_tcl(x) for x in v) + "}"
    if isinstance(v, float):
        return f"{v:.4f}".rstrip("0").rstrip(".") if v != int(v) else f"{v:.1f}"
    s = str(v)
    return "{" + s + "}" if (" " in s or not s) else s


def params_tcl(s, out_dir):
    """The Tcl file block/flow.tcl sources."""
    L = ["# written by lurdet.flow.config: the flow's every setting"]
    flat = {k: v for k, v in s.items() if not isinstance(v, dict)}
    for k, v in sorted(flat.items()):
        L.append(f"set {k} {_tcl(v)}")
    for k in ("lib", "rc"):
        for c, v in sorted(s[k].items()):
            L.append(f"set {k}({c}) {_tcl(v)}")
    for k, v in sorted(s["ring"].items()):
        L.append(f"set ring_{k} {_tcl(v)}")
    for k, v in sorted(s["pin_layers"].items()):
        L.append(f"set pin_layer_{k} {_tcl(v)}")
    L.append(f"set out_dir {_tcl(out_dir)}")
    return "\n".join(L) + "\n"
