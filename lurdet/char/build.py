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
from .measure import LEAK_RESOLUTION_PW, Corner, Grid
from .netlist import cell_pins
from . import seq as seqchar

LIBRARY = "lurdet_hv"
DELAY_TEMPLATE = "delay_template_{n}x{m}"
POWER_TEMPLATE = "power_template_{n}x{m}"
GDS_DIR = REPO / "build" / "gds"
CONSTRAINT_TEMPLATE = "constraint_template_{n}x{n}"
PASSIVE_TEMPLATE = "passive_power_template_{n}"
KINDS = ("logic", "seq", "tie", "tap", "fill")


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


SEQ_COMMENT = (
    "; double-edge flops (statetable, both edges): CLK->Q with D settled half a period before "
    "the edge; setup / hold = the least time from D's 50 % to CLK's 50 % (hold: CLK's 50 % to "
    "D's 50 %, D returning to the old value) at which Q takes (keeps) the new value with CLK->Q "
    "at most {pct:g} % (at least {floor:g} ns) above its long-setup value, and min_pulse_width = the narrowest CLK pulse "
    "(50 % to 50 %, CLK transition {mpw:g} ns) after whose edges Q is correct, each by bisection "
    "in {steps} steps over a stated range, both ends simulated first (Q load {load:g} pF); "
    "CLK internal_power with D steady, D internal_power with CLK steady, the output's "
    "internal_power the mean of the rising- and falling-edge events; leakage: the power VDD, CLK "
    "and D deliver, averaged {leak_from:g}-{leak_to:g} us after the state is set")
RESET_COMMENT = (
    "; flops with an asynchronous reset: clear = reset 50 % to Q 50 %, Q at 1 before, CLK steady, "
    "the larger of the CLK-low and CLK-high values; recovery = the least time from the release's "
    "50 % to CLK's 50 % at which the edge takes D = 1 with CLK->Q within the push-out of the "
    "release {lead:g} ns before; removal = the least time from CLK's 50 % to the release's 50 % "
    "at which the edge is ignored; the reset pin's min_pulse_width (transition {rpw:g} ns) = the "
    "narrowest pulse that leaves Q = 0 from Q = 1, CLK steady, the larger of both CLK levels; "
    "by the same bisection; the reset pin's internal_power with CLK steady and the state kept, Q's related "
    "to it the clear event (the mean of both CLK levels); leakage also from the reset pin")


GATED_COMMENT = (
    "; clock-gated flops: CLK internal_power when D = Q the mean of the edges that keep the state "
    "(both states, so both levels of the internal clock), when D != Q the capture's energy of "
    "that edge less the mean of the output's internal_power related to CLK (the capture's whole "
    "energy stays in the output's arc as for every flop; the two groups a power tool adds give "
    "that edge's capture), both at the output load {load:g} pF")


TIE_COMMENT = (
    "; tie cells (one output, a constant through a device): leakage the power VDD delivers at "
    "the operating point with the output open, written as 0 within {res:g} pW of zero (what the "
    "operating point resolves: they have no DC path)")


def header(corner, grid, seq=False, reset=False, tie=False, grids=None, gated=False):
    spec = tech.spec()
    lim = spec["limits"]
    # one name per corner, as the kit's: OpenSTA warns "library already exists" when two
    # corners share a name (also with define_corners / read_liberty -corner)
    lib = Group("library", [f"{LIBRARY}_{corner.name}"])
    lib.attr("comment", f"lurdet_hv: 3.3 V thick-oxide cells on IHP SG13G2; corner {corner.name} "
                        f"({corner.models}, {corner.vdd:.2f} V, {corner.temp:g} C); NLDM from "
                        f"ngspice on Magic capacitance-only extraction (lurdet.char); internal_power per output "
                        f"edge = (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2 (the split of the kit's "
                        f"sg13g2_stdcell), E_VDD and E_VSS = VDD x the charge through each rail pin "
                        f"less leakage; a cell of drive d (2, 4) has the loads of the grid and "
                        f"then 2x, 4x ... its largest, up to d x it (a template per grid), so its "
                        f"max_capacitance can grow with its drive; a non-unate input (a mux's "
                        f"select) has a conditional arc per sensitizing state and a default arc "
                        f"without when whose tables are their largest value at each point"
                        + (SEQ_COMMENT.format(
                            pct=seqchar.SeqSpec.from_spec().pushout * 100,
                            floor=seqchar.SeqSpec.from_spec().floor,
                            mpw=seqchar.SeqSpec.from_spec().mpw_slew,
                            steps=seqchar.SeqSpec.from_spec().steps,
                            load=seqchar.SeqSpec.from_spec().load,
                            leak_from=seqchar.SeqSpec.from_spec().leak_window[0] * 1e6,
                            leak_to=seqchar.SeqSpec.from_spec().leak_window[1] * 1e6)
                           if seq else "")
                        + (RESET_COMMENT.format(
                            rpw=seqchar.SeqSpec.from_spec().with_reset().rpw_slew,
                            lead=seqchar.SeqSpec.from_spec().long_setup * 1e9)
                           if reset else "")
                        + (GATED_COMMENT.format(load=seqchar.SeqSpec.from_spec().clk_power_load)
                           if gated else "")
                        + (TIE_COMMENT.format(res=LEAK_RESOLUTION_PW) if tie else ""), quote=True)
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
    # one delay and one power template per load grid (a cell of a larger drive has more loads:
    # measure.Grid.for_cell); the name holds the size, and a size has one grid
    seen = {}
    for g_ in [grid] + list(grids or []):
        mm = len(g_.loads)
        if mm in seen:
            if seen[mm] != g_.loads:
                raise CharError(f"two load grids of {mm} points: {seen[mm]} and {g_.loads}")
            continue
        seen[mm] = g_.loads
        i2 = '"' + ", ".join(fmt(x) for x in g_.loads) + '"'
        t = lib.group("lu_table_template", DELAY_TEMPLATE.format(n=n, m=mm))
        t.attr("variable_1", "input_net_transition")
        t.attr("variable_2", "total_output_net_capacitance")
        t.cplx("index_1", i1)
        t.cplx("index_2", i2)
        p = lib.group("power_lut_template", POWER_TEMPLATE.format(n=n, m=mm))
        p.attr("variable_1", "input_transition_time")
        p.attr("variable_2", "total_output_net_capacitance")
        p.cplx("index_1", i1)
        p.cplx("index_2", i2)
    if seq:
        s = seqchar.SeqSpec.from_spec()
        k = len(s.slews)
        ic = '"' + ", ".join(fmt(x) for x in s.slews) + '"'
        c = lib.group("lu_table_template", CONSTRAINT_TEMPLATE.format(n=k))
        c.attr("variable_1", "constrained_pin_transition")
        c.attr("variable_2", "related_pin_transition")
        c.cplx("index_1", ic)
        c.cplx("index_2", ic)
        q = lib.group("power_lut_template", PASSIVE_TEMPLATE.format(n=n))
        q.attr("variable_1", "input_transition_time")
        q.cplx("index_1", i1)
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


def sdf_cond(side):
    """The SDF condition of a conditional arc's side state, as the kit writes it:
    'A0 == 1'b0 && A1 == 1'b1'."""
    return " && ".join(f"{p} == 1'b{v}" for p, v in side.items())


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
        for ar in (x for x in mine if x.arc.simulated):
            caps.append(max_capacitance(grid.loads, [ar.tables["rise_transition"][-1],
                                                     ar.tables["fall_transition"][-1]],
                                        lim["max_transition_ns"]))
        g.attr("max_capacitance", fmt(min(caps)))
        g.attr("max_transition", fmt(lim["max_transition_ns"]))
        for ar in mine:
            t = g.group("timing")
            t.attr("related_pin", ar.arc.related, quote=True)
            if ar.arc.when:
                t.attr("sdf_cond", sdf_cond(ar.arc.side), quote=True)
            t.attr("timing_sense", ar.arc.sense)
            t.attr("timing_type", "combinational")
            if ar.arc.when:
                t.attr("when", ar.arc.when, quote=True)
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                table(t, k, dt, grid.slews, grid.loads, ar.tables[k])
        for ar in mine:
            if not ar.arc.simulated:
                continue                    # the default arc: its power is in the conditional ones
            ip = g.group("internal_power")
            ip.attr("related_pin", ar.arc.related, quote=True)
            if ar.arc.when:
                ip.attr("when", ar.arc.when, quote=True)
            for k in ("rise_power", "fall_power"):
                table(ip, k, pt, grid.slews, grid.loads, ar.tables[k])
    return c


def table1(group, type_, template, index_1, values):
    """A one-index table group (passive power)."""
    g = group.group(type_, template)
    g.cplx("index_1", '"' + ", ".join(fmt(x) for x in index_1) + '"')
    g.cplx("values", '"' + ", ".join(fmt(x) for x in values) + '"')
    return g


def _input_caps(g, r, f):
    cr, cf = sum(r) / len(r), sum(f) / len(f)
    g.attr("capacitance", fmt((cr + cf) / 2))
    g.attr("rise_capacitance", fmt(cr))
    g.cplx("rise_capacitance_range", fmt(min(r)), fmt(max(r)))
    g.attr("fall_capacitance", fmt(cf))
    g.cplx("fall_capacitance_range", fmt(min(f)), fmt(max(f)))


def seq_cell(lib, res, grid, a):
    """A double-edge flop: statetable (no ff group), CLK clock pin with min pulse widths, D's
    setup/hold on both edges, the output's rising_edge / falling_edge arcs (lurdet.char.seq)."""
    sc, arcs = res.sc, res.arcs
    s = seqchar.SeqSpec.from_spec()
    lim = tech.spec()["limits"]
    n, m = len(grid.slews), len(grid.loads)
    dt, pt = DELAY_TEMPLATE.format(n=n, m=m), POWER_TEMPLATE.format(n=n, m=m)
    ct, qt = CONSTRAINT_TEMPLATE.format(n=len(s.slews)), PASSIVE_TEMPLATE.format(n=n)
    c = lib.group("cell", sc.name)
    c.attr("area", fmt(a, 6))
    leak = [p for _, p in arcs.leakage]
    c.attr("cell_leakage_power", fmt(sum(leak) / len(leak)))
    for st, p in arcs.leakage:
        g = c.group("leakage_power")
        g.attr("value", fmt(p))
        g.attr("when", sc.when(*st), quote=True)
    pg_pins(c)
    names, rows = sc.statetable
    st = c.group("statetable", *(f'"{x}"' for x in names))
    st.attr("table", rows, quote=True)
    on = None if not sc.reset else sc.reset_off      # the reset released in the `when`s
    # CLK
    g = c.group("pin", sc.clock)
    g.attr("direction", "input")
    g.attr("clock", "true")
    g.attr("related_power_pin", "VDD", quote=True)
    g.attr("related_ground_pin", "VSS", quote=True)
    _input_caps(g, arcs.cap[sc.clock]["rise"], arcs.cap[sc.clock]["fall"])
    g.attr("max_transition", fmt(lim["max_transition_ns"]))
    g.attr("min_pulse_width_high", fmt(res.mpw("high")))
    g.attr("min_pulse_width_low", fmt(res.mpw("low")))
    if sc.gated:
        # a clock-gated flop: D = Q (the gated edge) and D != Q (the capture, less what the
        # output's arc holds), tech/spec.yaml seq_contract clock_power_load_pf
        for w, key in zip(sc.clock_whens(), ("gated", "enabled")):
            ip = g.group("internal_power")
            ip.attr("when", w, quote=True)
            for k in ("rise_power", "fall_power"):
                table1(ip, k, qt, grid.slews, arcs.clk_gated[key][k])
    else:
        for iq in (0, 1):
            ip = g.group("internal_power")
            ip.attr("when", sc.when(d=iq, iq=iq, rst=on), quote=True)
            for k in ("rise_power", "fall_power"):
                table1(ip, k, qt, grid.slews, arcs.clk_power[iq][k])
    # D
    g = c.group("pin", sc.data)
    g.attr("direction", "input")
    g.attr("related_power_pin", "VDD", quote=True)
    g.attr("related_ground_pin", "VSS", quote=True)
    _input_caps(g, arcs.cap[sc.data]["rise"], arcs.cap[sc.data]["fall"])
    g.attr("max_transition", fmt(lim["max_transition_ns"]))
    for typ in seqchar.TYPES:
        t = g.group("timing")
        t.attr("related_pin", sc.clock, quote=True)
        t.attr("timing_type", typ)
        for ddir in ("rise", "fall"):
            table(t, f"{ddir}_constraint", ct, s.slews, s.slews,
                  res.constraint_table(typ, ddir, len(s.slews)))
    for lvl in (0, 1):
        ip = g.group("internal_power")
        ip.attr("when", sc.when(clk=lvl, rst=on), quote=True)
        for k in ("rise_power", "fall_power"):
            table1(ip, k, qt, grid.slews, arcs.data_power[lvl][k])
    if sc.reset:
        reset_pin(c, res, grid, s, lim, ct, qt)
    # Q / Q_N
    g = c.group("pin", sc.out)
    g.attr("direction", "output")
    g.attr("state_function", sc.state_function, quote=True)
    g.attr("related_power_pin", "VDD", quote=True)
    g.attr("related_ground_pin", "VSS", quote=True)
    caps = [max_capacitance(grid.loads, [arcs.tables[(e, "rise_transition")][-1],
                                         arcs.tables[(e, "fall_transition")][-1]],
                            lim["max_transition_ns"]) for e in ("rising_edge", "falling_edge")]
    g.attr("max_capacitance", fmt(min(caps)))
    g.attr("max_transition", fmt(lim["max_transition_ns"]))
    for edge in ("rising_edge", "falling_edge"):
        t = g.group("timing")
        t.attr("related_pin", sc.clock, quote=True)
        t.attr("timing_sense", "non_unate")
        t.attr("timing_type", edge)
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            table(t, k, dt, grid.slews, grid.loads, arcs.tables[(edge, k)])
    if sc.reset:
        t = g.group("timing")
        t.attr("related_pin", sc.reset, quote=True)
        odir = "rise" if sc.level(sc.reset_state) else "fall"
        adir = "rise" if sc.reset_on else "fall"
        t.attr("timing_sense", "positive_unate" if odir == adir else "negative_unate")
        t.attr("timing_type", "clear" if odir == "fall" else "preset")
        for k in (f"cell_{odir}", f"{odir}_transition"):
            table(t, k, dt, grid.slews, grid.loads, arcs.clear[k])
    ip = g.group("internal_power")
    ip.attr("related_pin", sc.clock, quote=True)
    for k in ("rise_power", "fall_power"):
        table(ip, k, pt, grid.slews, grid.loads, arcs.out_power[k])
    if sc.reset:
        ip = g.group("internal_power")
        ip.attr("related_pin", sc.reset, quote=True)
        for k, v in arcs.clear_power.items():
            table(ip, k, pt, grid.slews, grid.loads, v)
    return c


def reset_pin(c, res, grid, s, lim, ct, qt):
    """The reset pin of a reset flop (RESET-CONTRACT.md): capacitance, min_pulse_width at its
    asserted level, recovery and removal on both CLK edges (release transition x CLK transition),
    internal power with CLK steady."""
    sc, arcs = res.sc, res.arcs
    g = c.group("pin", sc.reset)
    g.attr("direction", "input")
    g.attr("related_power_pin", "VDD", quote=True)
    g.attr("related_ground_pin", "VSS", quote=True)
    _input_caps(g, arcs.cap[sc.reset]["rise"], arcs.cap[sc.reset]["fall"])
    g.attr("max_transition", fmt(lim["max_transition_ns"]))
    g.attr(f"min_pulse_width_{'low' if sc.reset_on == 0 else 'high'}", fmt(res.rpw()))
    release = "rise" if sc.reset_off else "fall"
    for typ in seqchar.RESET_TYPES:
        t = g.group("timing")
        t.attr("related_pin", sc.clock, quote=True)
        t.attr("timing_type", typ)
        table(t, f"{release}_constraint", ct, s.slews, s.slews,
              res.constraint_table(typ, release, len(s.slews)))
    for lvl in (0, 1):
        ip = g.group("internal_power")
        ip.attr("when", sc.when(clk=lvl), quote=True)
        for k in ("rise_power", "fall_power"):
            table1(ip, k, qt, grid.slews, arcs.reset_power[lvl][k])


def tie_cell(lib, res, a):
    """A tie cell: its one output with the constant function, driven through a device (the
    cell's schematic); leakage with the output open."""
    c = lib.group("cell", res.cell)
    c.attr("area", fmt(a, 6))
    c.attr("cell_leakage_power", fmt(res.leakage))
    pg_pins(c)
    g = c.group("pin", res.pin)
    g.attr("direction", "output")
    g.attr("function", str(res.value), quote=True)
    g.attr("related_power_pin", "VDD", quote=True)
    g.attr("related_ground_pin", "VSS", quote=True)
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
    flops = [seqchar.seq_cell(c) for c in cells if kind(c) == "seq"]
    grids = {c: Grid.for_cell(c) for c in cells if kind(c) == "logic"}
    lib = header(corner, grid, seq=bool(flops), reset=any(f.reset for f in flops),
                 gated=any(f.gated for f in flops),
                 tie=any(kind(c) == "tie" for c in cells), grids=list(grids.values()))
    for c in cells:
        if kind(c) == "logic":
            logic_cell(lib, results[c], grids[c], areas[c])
        elif kind(c) == "seq":
            seq_cell(lib, results[c], grid, areas[c])
        elif kind(c) == "tie":
            tie_cell(lib, results[c], areas[c])
        else:
            physical_cell(lib, c, areas[c])
    return lib


def text(lib):
    return lib.write() + "\n"
