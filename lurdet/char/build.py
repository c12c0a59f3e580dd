"""The Liberty of one corner: header from tech/row.yaml and tech/spec.yaml, one cell group per
cell of tech/cells.txt (logic cells from measure.characterize, tap and fill cells with area
and pg_pins only)."""
from pathlib import Path


from ..layout.builder import DBU
from ..layout.lef import CellView
from ..verify.common import ToolError

from .. import REPO, cdl, tech
from . import CharError
from .liberty import Group, fmt, table
from .logic import when
from .measure import Corner, Grid
from .netlist import cell_pins

LIBRARY = "lurdet_hv"
DELAY_TEMPLATE = "delay_template_{n}x{m}"
POWER_TEMPLATE = "power_template_{n}x{m}"
GDS_DIR = REPO / "build" / "gds"
KINDS = ("logic", "tap", "fill")


def area(cell, gds_dir=GDS_DIR):
    """Cell area (um^2) from the prBoundary of its GDS; must be whole sites by the row height."""
    p = Path(gds_dir) / f"{cell}.gds"
    try:
        b = CellView(cell, p).boundary()
    except ToolError as e:
        raise CharError(str(e)) from None
    site = tech.site()
    w, h = round(b.width() * DBU, 4), round(b.height() * DBU, 4)
    sites = w / site["width"]
    if abs(h - site["height"]) > 1e-4 or abs(sites - round(sites)) > 1e-4:
        raise CharError(f"{p}: prBoundary {w} x {h} um is not whole sites of "
                        f"{site['width']} x {site['height']} um")
    return round(round(sites) * site["width"] * site["height"], 6)


def max_capacitance(loads, trans_rows, limit):
    """Largest load whose output transition (worst of rise/fall, at the largest slew) stays within
    `limit`, linear between grid loads; the largest load when all are within."""
    worst = [max(vals) for vals in zip(*trans_rows)]
    if worst[0] > limit:
        raise CharError(f"output transition {worst[0]:.4g} ns exceeds max_transition {limit} ns "
                        f"already at the smallest load {loads[0]} pF")
    for k in range(1, len(loads)):
        if worst[k] > limit:
            a, b = worst[k - 1], worst[k]
            return loads[k - 1] + (limit - a) * (loads[k] - loads[k - 1]) / (b - a)
    return loads[-1]


def header(corner, grid):
    spec = tech.spec()
    lim = spec["limits"]
    # one name per corner, as the kit's: OpenSTA warns "library already exists" when two
    # corners share a name (also with define_corners / read_liberty -corner)
    lib = Group("library", [f"{LIBRARY}_{corner.name}"])
    lib.attr("comment", f"lurdet_hv: 3.3 V thick-oxide cells on IHP SG13G2; corner {corner.name} "
                        f"({corner.models}, {corner.vdd:.2f} V, {corner.temp:g} C); NLDM from "
                        f"ngspice on Magic RC extraction (lurdet.char); internal_power per output "
                        f"edge = (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2 (the split of the kit's "
                        f"sg13g2_stdcell), E_VDD and E_VSS = VDD x the charge through each rail pin "
                        f"less leakage", quote=True)
    lib.attr("delay_model", "table_lookup")
    lib.attr("time_unit", "1ns", quote=True)
    lib.attr("voltage_unit", "1V", quote=True)
    lib.attr("current_unit", "1mA", quote=True)
    lib.attr("pulling_resistance_unit", "1kohm", quote=True)
    lib.attr("leakage_power_unit", "1pW", quote=True)
    lib.cplx("capacitive_load_unit", 1, "pf")
    lib.attr("nom_process", 1)
    lib.attr("nom_temperature", fmt(corner.temp))
    lib.attr("nom_voltage", fmt(corner.vdd))
    lib.cplx("voltage_map", "VDD", fmt(corner.vdd))
    lib.cplx("voltage_map", "VSS", 0)
    for pin, rail in tech.body_ties().items():       # the wells, at their rail's voltage
        lib.cplx("voltage_map", pin, fmt(corner.vdd) if rail == tech.row()["rails"]["vdd"] else 0)
    oc = lib.group("operating_conditions", corner.name)
    oc.attr("process", 1)
    oc.attr("temperature", fmt(corner.temp))
    oc.attr("voltage", fmt(corner.vdd))
    lib.attr("default_operating_conditions", corner.name)
    pct = {"lower": grid.lower, "upper": grid.upper, "mid": grid.mid}
    for edge in ("rise", "fall"):
        lib.attr(f"input_threshold_pct_{edge}", fmt(pct["mid"] * 100))
        lib.attr(f"output_threshold_pct_{edge}", fmt(pct["mid"] * 100))
        lib.attr(f"slew_lower_threshold_pct_{edge}", fmt(pct["lower"] * 100))
        lib.attr(f"slew_upper_threshold_pct_{edge}", fmt(pct["upper"] * 100))
    lib.attr("slew_derate_from_library", 1)
    lib.attr("default_max_transition", fmt(lim["max_transition_ns"]))
    lib.attr("default_max_fanout", fmt(lim["max_fanout"]))
    lib.attr("default_fanout_load", 1)
    lib.attr("default_cell_leakage_power", 0)
    lib.attr("default_leakage_power_density", 0)
    lib.attr("default_input_pin_cap", 0)
    lib.attr("default_output_pin_cap", 0)
    lib.attr("default_inout_pin_cap", 0)
    n, m = len(grid.slews), len(grid.loads)
    i1 = '"' + ", ".join(fmt(x) for x in grid.slews) + '"'
    i2 = '"' + ", ".join(fmt(x) for x in grid.loads) + '"'
    t = lib.group("lu_table_template", DELAY_TEMPLATE.format(n=n, m=m))
    t.attr("variable_1", "input_net_transition")
    t.attr("variable_2", "total_output_net_capacitance")
    t.cplx("index_1", i1)
    t.cplx("index_2", i2)
    p = lib.group("power_lut_template", POWER_TEMPLATE.format(n=n, m=m))
    p.attr("variable_1", "input_transition_time")
    p.attr("variable_2", "total_output_net_capacitance")
    p.cplx("index_1", i1)
    p.cplx("index_2", i2)
    return lib


def pg_pins(c):
    """VDD and VSS; and for a cell whose schematic has its wells as pins (lurdet.cdl.body_pins)
    VNW (pg_type nwell) and VPW (pwell), each the related_bias_pin of its rail."""
    try:
        body = cdl.body_pins(c.name)
    except cdl.CdlError as e:
        raise CharError(str(e)) from None
    bias = {rail: pin for pin, rail in tech.body_ties().items() if pin in body}
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        g = c.group("pg_pin", name)
        g.attr("pg_type", kind)
        g.attr("voltage_name", name)
        if name in bias:
            g.attr("related_bias_pin", bias[name], quote=True)
    for kind, name in tech.row()["body"].items():
        if name in body:
            g = c.group("pg_pin", name)
            g.attr("pg_type", kind)
            g.attr("physical_connection", "device_layer")
            g.attr("voltage_name", name)


def logic_cell(lib, res, grid, a):
    cell = res.cell
    lim = tech.spec()["limits"]
    n, m = len(grid.slews), len(grid.loads)
    dt, pt = DELAY_TEMPLATE.format(n=n, m=m), POWER_TEMPLATE.format(n=n, m=m)
    ins, outs = cell_pins(cell)
    func = tech.cell(cell).get("function") or {}
    c = lib.group("cell", cell)
    c.attr("area", fmt(a, 6))
    leak = [p for _, p in res.leakage]
    c.attr("cell_leakage_power", fmt(sum(leak) / len(leak)))
    for st, p in res.leakage:
        g = c.group("leakage_power")
        g.attr("value", fmt(p))
        g.attr("when", when(st), quote=True)
    pg_pins(c)
    for p in ins:
        g = c.group("pin", p)
        g.attr("direction", "input")
        g.attr("related_power_pin", "VDD", quote=True)
        g.attr("related_ground_pin", "VSS", quote=True)
        r, f = res.cap[p]["rise"], res.cap[p]["fall"]
        if not r or not f:
            raise CharError(f"{cell}: input {p} drives no arc, so its capacitance was not measured")
        cr, cf = sum(r) / len(r), sum(f) / len(f)
        g.attr("capacitance", fmt((cr + cf) / 2))
        g.attr("rise_capacitance", fmt(cr))
        g.cplx("rise_capacitance_range", fmt(min(r)), fmt(max(r)))
        g.attr("fall_capacitance", fmt(cf))
        g.cplx("fall_capacitance_range", fmt(min(f)), fmt(max(f)))
        g.attr("max_transition", fmt(lim["max_transition_ns"]))
    for o in outs:
        g = c.group("pin", o)
        g.attr("direction", "output")
        g.attr("function", func[o], quote=True)
        g.attr("related_power_pin", "VDD", quote=True)
        g.attr("related_ground_pin", "VSS", quote=True)
        mine = [ar for ar in res.arcs if ar.arc.pin == o]
        caps = []
        for ar in mine:
            caps.append(max_capacitance(grid.loads, [ar.tables["rise_transition"][-1],
                                                     ar.tables["fall_transition"][-1]],
                                        lim["max_transition_ns"]))
        g.attr("max_capacitance", fmt(min(caps)))
        g.attr("max_transition", fmt(lim["max_transition_ns"]))
        for ar in mine:
            t = g.group("timing")
            t.attr("related_pin", ar.arc.related, quote=True)
            t.attr("timing_sense", ar.arc.sense)
            t.attr("timing_type", "combinational")
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                table(t, k, dt, grid.slews, grid.loads, ar.tables[k])
        for ar in mine:
            ip = g.group("internal_power")
            ip.attr("related_pin", ar.arc.related, quote=True)
            for k in ("rise_power", "fall_power"):
                table(ip, k, pt, grid.slews, grid.loads, ar.tables[k])
    return c


def physical_cell(lib, cell, a):
    c = lib.group("cell", cell)
    c.attr("area", fmt(a, 6))
    pg_pins(c)
    return c


def kind(cell):
    k = tech.cell(cell).get("kind")
    if k not in KINDS:
        raise CharError(f"cells/{cell}/cell.yaml: kind '{k}' is not one of {KINDS}")
    return k


def library(corner_key, results, areas, cells):
    """Liberty tree of one corner from the logic results {cell: CellResult} and areas."""
    corner = Corner.get(corner_key)
    grid = Grid.from_spec()
    lib = header(corner, grid)
    for c in cells:
        if kind(c) == "logic":
            logic_cell(lib, results[c], grid, areas[c])
        else:
            physical_cell(lib, c, areas[c])
    return lib


def text(lib):
    return lib.write() + "\n"
