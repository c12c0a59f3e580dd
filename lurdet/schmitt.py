"""Sizing of the port's degenerated Schmitt triggers from the paper's equations (1) and (2),
with thresholds taken from the kit's hv models.  python -m lurdet.schmitt [CELL]

The stage (the paper's MP3-MP5/MN3-MN5; MP6-MP8/MN6-MN8 are its twin):

    VDD -MP4(in)- p -MP3(in)- out -MN3(in)- m -MN4(in)- VSS
    feedback:  MP5 (gate out) from p to VSS,  MN5 (gate out) from m to VDD

Eq. (1):  (W/L)MP4 / (W/L)MP5 = (VSPL / (VDD - VSPL - VTHP))^2
Eq. (2):  (W/L)MN4 / (W/L)MN5 = ((VDD - VSPH) / (VSPH - VTHN))^2

What the cell fixes (cells/<cell>/cell.yaml `schmitt`): VSPL and VSPH (the paper merges the two
switching points into one: both VDD/2), the corner, the lengths (the kit's minimum hv lengths,
Gat.a3 / Gat.a4) and the feedback devices' width: the minimum contacted width Cnt.a + 2 Cnt.c
(narrower Activ cannot hold a contact).  MP3 = MP4 and MN3 = MN4 (Sec. II.C: MP3/MN3 are the
series partners of MP4/MN4; equal devices share one two-finger Magic device).

Threshold (method stated in cell.yaml): constant current, |ID| = I0 * W / L with |VDS| = VDD and
VBS = 0, one ngspice DC sweep of VGS per device, at the device's own W and L.  Since VTH depends
on W (roll-off) the width of MP4 / MN4 is found by fixed-point iteration (a fixed count).
"""
import sys
from pathlib import Path

from . import REPO, tech
from .verify.sim import sim as run_sim
from .verify.common import ToolError

ITERATIONS = 6
SNAP = 0.01          # widths are rounded to 10 nm (Magic's device grid is finer)


def min_contacted_width():
    r = tech.rules()
    return round(r["Cnt.a"] + 2 * r["Cnt.c"], 4)


def vth(kind, w, l, corner, run_dir, i0):
    """|VTH| (V) of sg13_hv_<kind> at W, L (um): |VGS| where |ID| = i0 * W / L, |VDS| = VDD."""
    c = tech.corners()[corner]
    vdd = float(c["vdd"])
    target = i0 * w / l
    if kind == "nmos":
        dev = f"XM d g 0 0 sg13_hv_nmos w={w}u l={l}u"
        src = f"Vd d 0 {vdd}\nVg g 0 0"
    elif kind == "pmos":
        dev = f"XM d g s s sg13_hv_pmos w={w}u l={l}u"
        src = f"Vd d 0 0\nVs s 0 {vdd}\nVg g 0 0"
    else:
        raise ValueError(f"unknown device kind '{kind}'")
    sweep = (f"dc Vg 0 {vdd} 0.001" if kind == "nmos" else f"dc Vg {vdd} 0 -0.001")
    deck = "\n".join([
        f"* lurdet schmitt: VTH of sg13_hv_{kind} w={w} l={l} at {c['name']}",
        f".lib cornerMOShv.lib {c['models']}",
        f".temp {c['temp']}",
        src, dev,
        ".control",
        sweep,
        "let id = abs(i(Vd))",
        f"meas dc vgs_at when id={target:.6e}",
        f"print {vdd} - vgs_at" if kind == "pmos" else "print vgs_at",
        ".endc", ".end", ""])
    res = run_sim(deck, Path(run_dir) / f"vth_{kind}_{w:g}_{l:g}", "vth")
    vgs = res["vgs_at"]
    return vgs if kind == "nmos" else vdd - vgs


def snap(w):
    return round(round(w / SNAP) * SNAP, 4)


def size(cell="hvdetffs_1", run_dir=None):
    """The widths Eq. (1) and (2) give: {'MP4': w, 'MN4': w, 'MP5': w, 'MN5': w, 'MP3': ...,
    'VTHP': v, 'VTHN': v, 'ratio_p': r, 'ratio_n': r, ...}, both Schmitt stages alike."""
    s = tech.cell(cell)["schmitt"]
    corner = s["corner"]
    vdd = float(tech.corners()[corner]["vdd"])
    vspl, vsph = float(s["vspl"]), float(s["vsph"])
    lp, ln = tech.rule("Gat.a4"), tech.rule("Gat.a3")
    wmin = min_contacted_width()
    i0 = float(s["vth_current_a"])
    run_dir = Path(run_dir or REPO / "build" / "run" / "schmitt" / cell)
    out = {"corner": corner, "VDD": vdd, "VSPL": vspl, "VSPH": vsph, "Lp": lp, "Ln": ln,
           "Wmin": wmin, "I0": i0}
    # Eq. (1): MP4 against the feedback MP5 (minimum), at VSPL
    wp = wmin
    for _ in range(ITERATIONS):
        vtp = vth("pmos", wp, lp, corner, run_dir, i0)
        ratio_p = (vspl / (vdd - vspl - vtp)) ** 2
        wp = snap(ratio_p * wmin * lp / lp)
    # Eq. (2): MN4 against the feedback MN5 (minimum), at VSPH
    wn = wmin
    for _ in range(ITERATIONS):
        vtn = vth("nmos", wn, ln, corner, run_dir, i0)
        ratio_n = ((vdd - vsph) / (vsph - vtn)) ** 2
        wn = snap(ratio_n * wmin * ln / ln)
    out.update(VTHP=vtp, VTHN=vtn, ratio_p=ratio_p, ratio_n=ratio_n,
               MP4=wp, MP3=wp, MP5=wmin, MN4=wn, MN3=wn, MN5=wmin)
    for a, b in (("MP4", "MP7"), ("MP3", "MP6"), ("MP5", "MP8"),
                 ("MN4", "MN7"), ("MN3", "MN6"), ("MN5", "MN8")):
        out[b] = out[a]
    return out


SIZED = ("MP3", "MP4", "MP5", "MN3", "MN4", "MN5", "MP6", "MP7", "MP8", "MN6", "MN7", "MN8")


def check_widths(devices, sizing):
    """Mismatches between a schematic's devices ({name: (d, g, s, b, model, w, l)}, as
    cdl_devices gives) and the sizing: width off by more than half the snap grid, length not the
    kit's minimum; [] when they agree."""
    bad = []
    for d in SIZED:
        if d not in devices:
            bad.append(f"{d}: not in the schematic")
            continue
        w, l = devices[d][5], devices[d][6]
        if abs(w - sizing[d]) > SNAP / 2 + 1e-9:
            bad.append(f"{d}: W {w} um, the equations give {sizing[d]} um")
        want_l = sizing["Lp"] if d.startswith("MP") else sizing["Ln"]
        if abs(l - want_l) > 1e-9:
            bad.append(f"{d}: L {l} um, the minimum is {want_l} um")
    return bad


STAGES = {1: {"in": "n1", "out": "n2", "devices": ("MP3", "MP4", "MP5", "MN3", "MN4", "MN5")},
          2: {"in": "n3", "out": "n4", "devices": ("MP6", "MP7", "MP8", "MN6", "MN7", "MN8")}}
RAMP_S = 10e-6       # each way: 0.33 V/us at 3.3 V
RAMP_STEP_S = 2e-9   # max time step: 0.7 mV of input per step


def cdl_devices(cell, text=None):
    """{device name: (d, g, s, b, model, w, l)} from the cell's hand schematic, or from `text`
    (W, L in um)."""
    from . import cdl
    out = {}
    text = text if text is not None else cdl.schematic(cell).read_text()
    for line in text.splitlines():
        t = line.split()
        if not t or not t[0].upper().startswith("M"):
            continue
        kw = dict(x.split("=", 1) for x in t[6:] if "=" in x)
        um = lambda v: float(v.lower().rstrip("u"))
        out[t[0]] = (*t[1:5], t[5], um(kw["w"]), um(kw["l"]))
    return out


def switching_points(cell, stage, corner, run_dir=None):
    """The real switching points of one Schmitt stage of the hand schematic.  The stage is
    bistable between its two points, so a DC sweep may jump branches; a slow transient ramp
    (0 to VDD and back, RAMP_S each way, much slower than the stage) follows the physical
    branch: VSPH = input where the output falls through VDD/2 on the way up, VSPL = input where
    it rises through VDD/2 on the way down."""
    st = STAGES[stage]
    devs = cdl_devices(cell)
    c = tech.corners()[corner]
    vdd = float(c["vdd"])
    names = {st["in"]: "in", st["out"]: "out", "VDD": "VDD", "VSS": "0", "VNW": "VDD", "VPW": "0"}
    lines = [f"* lurdet schmitt: stage {stage} of {cell} at {c['name']}",
             f".lib cornerMOShv.lib {c['models']}", f".temp {c['temp']}",
             f"Vdd VDD 0 {vdd}", f"Vin in 0 PWL(0 0 {RAMP_S:g} {vdd} {2 * RAMP_S:g} 0)"]
    for d in st["devices"]:
        if d not in devs:
            raise KeyError(f"{cell}: the schematic has no {d} (Schmitt stage {stage})")
        dn, g, s, b, model, w, l = devs[d]
        nodes = [names.get(n, f"{n}_{stage}") for n in (dn, g, s, b)]
        lines.append(f"X{d} {' '.join(nodes)} {model} w={w}u l={l}u")
    half = vdd / 2
    lines += [f".tran {RAMP_STEP_S:g} {2 * RAMP_S:g} 0 {RAMP_STEP_S:g}",
              ".control", "run",
              f"meas tran vsph find v(in) when v(out)={half} fall=1",
              f"meas tran vspl find v(in) when v(out)={half} rise=1",
              ".endc", ".end", ""]
    run_dir = Path(run_dir or REPO / "build" / "run" / "schmitt" / cell)
    res = run_sim("\n".join(lines), run_dir / f"stage{stage}_{corner}", "ramp")
    return {"VSPH": res["vsph"], "VSPL": res["vspl"]}


def main(argv):
    cell = argv[0] if argv else "hvdetffs_1"
    try:
        s = size(cell)
    except (KeyError, ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{cell}: Schmitt sizing at {s['corner']} (VDD {s['VDD']} V), VSPL {s['VSPL']} V, "
          f"VSPH {s['VSPH']} V")
    print(f"  VTHP {s['VTHP']:.4f} V at W {s['MP4']} L {s['Lp']};  VTHN {s['VTHN']:.4f} V at "
          f"W {s['MN4']} L {s['Ln']}  (|ID| = {s['I0']:g} A x W/L, |VDS| = VDD)")
    print(f"  Eq.(1) ratio {s['ratio_p']:.4f}: MP4 = MP7 = {s['MP4']} um (MP5 = MP8 = {s['MP5']})")
    print(f"  Eq.(2) ratio {s['ratio_n']:.4f}: MN4 = MN7 = {s['MN4']} um (MN5 = MN8 = {s['MN5']})")
    for stage in STAGES:
        for corner in tech.corners():
            sp = switching_points(cell, stage, corner)
            print(f"  stage {stage} at {corner}: ngspice VSPL {sp['VSPL']:.3f} V, VSPH {sp['VSPH']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
