"""reports/<cell>.md: area, input capacitance per input, FO4 delay per input, the delay and
output transition at one fixed point (DRIVE_SLEW_NS, DRIVE_LOAD_PF), max_capacitance and leakage
of a cell at typical, beside the kit's cell of the same function and drive (1.2 V, from its
Liberty), with small pictures of the cell and the routed block; a cell of a drive family (DRIVES:
hvinv_2 and hvinv_4 beside hvinv_1) also says by how much its delay, output transition and
max_capacitance at that point differ from drive 1, ours and the kit's.  A tie cell (no input)
has area and leakage only.  python -m lurdet.report OUT_DIR  (figures from the committed Liberty
in lib/; one report per entry of REPORTS).  Where a non-unate input has several arcs (a mux's
select), its figures come from its default arc (no `when`: the worst of the conditional ones)."""
import functools
import shutil
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import REPO, tech
from .kit import KitError, kit

# our cell -> the kit's cell of the same function and drive (input pin names alike; OUTPUTS
# names the kit's output where it differs from ours)
REPORTS = {"hvinv_1": "sg13g2_inv_1", "hvinv_2": "sg13g2_inv_2", "hvinv_4": "sg13g2_inv_4",
           "hvnand2_1": "sg13g2_nand2_1", "hvnor2_1": "sg13g2_nor2_1",
           "hvmux2_1": "sg13g2_mux2_1", "hvtiehi": "sg13g2_tiehi", "hvtielo": "sg13g2_tielo"}
OUTPUTS = {"sg13g2_mux2_1": "X"}
# a drive family: each cell's figures at the fixed point beside drive 1's (ours and the kit's)
DRIVES = {"hvinv_2": "hvinv_1", "hvinv_4": "hvinv_1"}
DRIVE_SLEW_NS = 0.2      # the clock input_transition of tech/spec.yaml, a grid point
DRIVE_LOAD_PF = 0.04     # a grid point: about seven hvinv_1 inputs


def _unit_scale(lib, key, base):
    """Factor from the library's unit to `base` ('pW' for power, 'pf' for capacitance)."""
    if key == "leakage_power_unit":
        u = str(lib[key]).strip('"')
        num = float("".join(ch for ch in u if ch.isdigit() or ch == ".") or 1)
        pre = u.rstrip("W").lstrip("0123456789.")
        return num * {"f": 1e-3, "p": 1.0, "n": 1e3, "u": 1e6, "m": 1e9}[pre]
    if key == "capacitive_load_unit":
        v = lib[key]
        num, u = float(v[0]), str(v[1]).lower()
        return num * {"ff": 1e-3, "pf": 1.0}[u]
    raise KeyError(key)


def _table(t, name):
    g = t.get_group(name)
    i1 = np.array([float(x) for x in str(g["index_1"][0]).strip('"').split(",")])
    i2 = np.array([float(x) for x in str(g["index_2"][0]).strip('"').split(",")])
    return i1, i2, np.array(g.get_array("values"), dtype=float)


def lookup(tab, slew, load):
    """Bilinear NLDM lookup (linear extrapolation past the edges), as STA does."""
    i1, i2, v = tab

    def seg(ix, x):
        k = int(np.clip(np.searchsorted(ix, x) - 1, 0, len(ix) - 2))
        return k, (x - ix[k]) / (ix[k + 1] - ix[k])

    a, fa = seg(i1, slew)
    b, fb = seg(i2, load)
    v00, v01, v10, v11 = v[a, b], v[a, b + 1], v[a + 1, b], v[a + 1, b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb + v10 * fa * (1 - fb) + v11 * fa * fb)


@functools.lru_cache(maxsize=None)
def parsed(lib_path):
    """The parsed Liberty file (once per path: the kit's is large)."""
    return parse_liberty(Path(lib_path).read_text())


def inputs(lib_path, cell):
    """The cell's input pins in the Liberty, sorted."""
    c = parsed(str(lib_path)).get_group("cell", cell)
    return sorted(str(p.args[0]).strip('"') for p in c.get_groups("pin")
                  if str(p["direction"]).strip('"') == "input")


def timing_group(c, out, inp):
    """The timing group of out from inp: the only one, or the one without `when` (the default
    arc of a non-unate input)."""
    ts = [t for t in c.get_group("pin", out).get_groups("timing")
          if str(t["related_pin"]).strip('"') == inp]
    if len(ts) > 1:
        ts = [t for t in ts if t["when"] is None]
    if len(ts) != 1:
        raise ValueError(f"{c.args[0]}: {len(ts)} timing groups {inp}->{out} (one expected)")
    return ts[0]


def figures(lib_path, cell, out="Y"):
    """Area, leakage and max_capacitance of the cell; per input X: its capacitance, the FO4
    delay from X (the output drives four copies of X's capacitance), and the delay and output
    transition at (DRIVE_SLEW_NS, DRIVE_LOAD_PF)."""
    lib = parsed(str(lib_path))
    c = lib.get_group("cell", cell)
    cap = _unit_scale(lib, "capacitive_load_unit", "pf")
    pw = _unit_scale(lib, "leakage_power_unit", "pW")
    f = {"area_um2": float(c["area"]), "leak_pw": float(c["cell_leakage_power"]) * pw}
    if inputs(lib_path, cell):
        f["maxcap_ff"] = float(c.get_group("pin", out)["max_capacitance"]) * cap * 1e3
    for inp in inputs(lib_path, cell):
        cin = float(c.get_group("pin", inp)["capacitance"]) * cap          # pF
        t = timing_group(c, out, inp)
        tabs = {n: _table(t, n) for n in ("cell_rise", "cell_fall", "rise_transition",
                                          "fall_transition")}
        load = 4 * cin / cap                                               # library units
        s = 0.1
        for _ in range(50):                                                # self-consistent slew
            s = (lookup(tabs["rise_transition"], s, load)
                 + lookup(tabs["fall_transition"], s, load)) / 2
        rise, fall = lookup(tabs["cell_rise"], s, load), lookup(tabs["cell_fall"], s, load)
        x, y = DRIVE_SLEW_NS, DRIVE_LOAD_PF / cap                          # library units
        for k in ("rise", "fall"):
            f[f"pt_{k}_ps.{inp}"] = lookup(tabs[f"cell_{k}"], x, y) * 1e3
            f[f"pt_{k}_tr_ps.{inp}"] = lookup(tabs[f"{k}_transition"], x, y) * 1e3
        f.update({f"cin_ff.{inp}": cin * 1e3, f"fo4_rise_ps.{inp}": rise * 1e3,
                  f"fo4_fall_ps.{inp}": fall * 1e3, f"fo4_ps.{inp}": (rise + fall) / 2 * 1e3,
                  f"fo4_slew_ps.{inp}": s * 1e3})
    return f


def rows(pins):
    """(label, key, format) of the report's rows, for the given input pins."""
    out = [("area (um2)", "area_um2", "{:.3f}")]
    for p in pins:
        out += [(f"input capacitance, {p} (fF)", f"cin_ff.{p}", "{:.3f}"),
                (f"FO4 delay from {p}, mean of rise and fall (ps)", f"fo4_ps.{p}", "{:.1f}"),
                (f"FO4 delay from {p}, output rise (ps)", f"fo4_rise_ps.{p}", "{:.1f}"),
                (f"FO4 delay from {p}, output fall (ps)", f"fo4_fall_ps.{p}", "{:.1f}"),
                (f"FO4 input/output slew from {p}, 20-80% (ps)", f"fo4_slew_ps.{p}", "{:.1f}")]
        at = f"{DRIVE_SLEW_NS:g} ns / {DRIVE_LOAD_PF * 1e3:g} fF"
        for k in ("rise", "fall"):
            out += [(f"delay from {p} at {at}, output {k} (ps)", f"pt_{k}_ps.{p}", "{:.1f}"),
                    (f"output {k} transition from {p} at {at} (ps)", f"pt_{k}_tr_ps.{p}",
                     "{:.1f}")]
    if pins:
        out.append(("max_capacitance of the output (fF)", "maxcap_ff", "{:.1f}"))
    out.append(("leakage, mean over input states (pW)" if pins else "leakage (pW)", "leak_pw",
                "{:.3f}"))
    return out


def drive_rows(cell, base, ours, ours1, theirs, theirs1, pins):
    """How a drive-family cell's figures at the fixed point compare with drive 1's: ours
    against base, the kit's against its drive 1."""
    keys = []
    for p in pins:
        for k in ("rise", "fall"):
            keys += [(f"delay from {p}, output {k}", f"pt_{k}_ps.{p}"),
                     (f"output {k} transition from {p}", f"pt_{k}_tr_ps.{p}")]
    keys.append(("max_capacitance of the output", "maxcap_ff"))
    out = ["", f"## Drive: {cell} against {base} at input transition {DRIVE_SLEW_NS:g} ns, "
               f"load {DRIVE_LOAD_PF * 1e3:g} fF", "",
           f"| figure | {cell} / {base} | the kit's, same drives |", "|---|---|---|"]
    for label, k in keys:
        out.append(f"| {label} | {ours[k] / ours1[k]:.3f} | {theirs[k] / theirs1[k]:.3f} |")
    return out


def markdown(cell, kit_cell, pins, ours, theirs, corner, drive=None):
    out = [f"# {cell} at typical, beside the kit's {kit_cell}", "",
           "Generated by `python -m lurdet.report` from the committed Liberty; do not edit.", "",
           f"| figure | {cell} ({corner['name']}, {corner['vdd']:.2f} V) | {kit_cell} (typ_1p20V_25C, 1.20 V) | ratio |",
           "|---|---|---|---|"]
    for label, key, fmt in rows(pins):
        a, b = ours[key], theirs[key]
        out.append(f"| {label} | {fmt.format(a)} | {fmt.format(b)} | {a / b:.2f} |")
    out += drive or []
    if not pins:
        out += ["", "A tie cell: its output is driven through a device (its schematic); its "
                    "level under load is the simulation gate's (`python -m lurdet.simgate "
                    "tielevel`).", "", f"![{cell}]({cell}.png)", ""]
        return "\n".join(out)
    out += ["",
            "FO4 from an input: the cell drives four copies of that input's capacitance, its other",
            "inputs held at the value that lets the output follow; the input slew is the output slew",
            "of the same stage (iterated), delays are 50%-50% from the NLDM tables.",
            f"The fixed point: input transition {DRIVE_SLEW_NS:g} ns (20-80%), load "
            f"{DRIVE_LOAD_PF * 1e3:g} fF, from the same tables.  max_capacitance: ours is the "
            "largest load of the cell's grid whose output transition stays within the spec's "
            "max_transition at the largest input transition (the characterizer's rule); where "
            "even the grid's largest load (100 fF x the cell's drive) stays within, it is that "
            "load, as for every cell here: then it follows the grid, which grows with the drive, "
            "not a measured limit.  The kit's is its Liberty's own figure, quoted.",
            "Where an input has conditional arcs (a mux's select), its figures are its default "
            "arc's: at each table point the worse of the conditional arcs.",
            "The thick-oxide cell trades speed for its 3.3 V swing: compare energy and noise margin,",
            "not delay alone.", "",
            f"![{cell}]({cell}.png) ![routed block](block.png)", ""]
    return "\n".join(out)


def _out(lib_path, cell):
    """The cell's one output pin in the Liberty."""
    c = parsed(str(lib_path)).get_group("cell", cell)
    outs = [str(p.args[0]).strip('"') for p in c.get_groups("pin")
            if str(p["direction"]).strip('"') == "output"]
    if len(outs) != 1:
        raise ValueError(f"{cell}: {len(outs)} output pins (one expected)")
    return outs[0]


def main(argv):
    out = (Path(argv[0]) if argv else REPO / "build" / "reports").resolve()
    try:
        k = kit()
    except KitError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    corner = tech.corners()["typ"]
    lib = REPO / "lib" / f"lurdet_hv_{corner['name']}.lib"
    if not lib.exists():
        print(f"error: {lib.relative_to(REPO)} is missing", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    from .layout.render import png
    site = tech.site()
    for cell, kit_cell in REPORTS.items():
        pins = inputs(lib, cell)
        if inputs(k.stdcell_lib_typ, kit_cell) != pins:
            print(f"error: {kit_cell} has inputs {inputs(k.stdcell_lib_typ, kit_cell)}, "
                  f"{cell} has {pins}", file=sys.stderr)
            return 2
        ours = figures(lib, cell, _out(lib, cell))
        theirs = figures(k.stdcell_lib_typ, kit_cell, OUTPUTS.get(kit_cell, _out(lib, cell)))
        drive = None
        if cell in DRIVES:
            base = DRIVES[cell]
            drive = drive_rows(cell, base, ours, figures(lib, base, _out(lib, base)), theirs,
                               figures(k.stdcell_lib_typ, REPORTS[base],
                                       OUTPUTS.get(REPORTS[base], _out(lib, base))), pins)
        (out / f"{cell}.md").write_text(markdown(cell, kit_cell, pins, ours, theirs, corner,
                                                 drive))
        gds = REPO / "build" / "gds" / f"{cell}.gds"
        w = round(float(ours["area_um2"]) / site["height"] / site["width"])   # sites
        png(gds, out / f"{cell}.png", 55 * w, 480)
    blk = REPO / "build" / "reports" / "block.png"
    if out != blk.parent and blk.exists():
        shutil.copy(blk, out / "block.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
