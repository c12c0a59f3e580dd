"""Closed-form layouts for the extraction's own test (tests/test_pex.py), written by the test
into build/run/test_pex.  Each case is one flat cell `CELL` drawn from the dimensions below
(um; the GDS grid is 1 nm); the test computes every net's capacitance from these same numbers
and the kit's extraction rules, and compares it with what lurdet.verify.pex.pex extracts.

Nets are named by text.  A net that reaches no device terminal is made a port, as the cells'
pins are: a Metal1 net by a Metal1.pin shape under its Metal1.text label (8/2 and 8/25), the
poly line by a GatPoly.pin shape (5/2) with its text on that layer; without it Magic marks the
net's capacitors "$ **FLOATING", which net_caps does not read.  Device terminals are named by
a text on Activ (1/0) or GatPoly (5/0), which Magic's GDS input takes as the name of the net
under it.

- `iso`:     Metal1 line ISO_W x ISO_L over field; net A.
- `coupled`: Metal1 lines A (below) and B (above), CPL_W wide, CPL_S apart over CPL_L
             (x 0 .. CPL_L); A runs on CPL_X to the left, B CPL_X to the right, each ending on
             the source of its own thick-oxide nMOS (DRV_*, `_driver`), whose gate lies
             DRV_DOWN beyond the line, on the side away from the other line.  The devices and
             the pins (Metal1.pin under the labels, as the cells draw them) make the nets ports with
             device terminals, which is what Magic's resistance extraction needs before it
             touches a net (so the doubled extraction can be shown on this case).
- `poly`:    GatPoly line POLY_W x POLY_L over field (no Activ); net P.
- `diff`:    Activ DIF_AW x DIF_AH in ThickGateOx (nSD: no pSD, an n-type diffusion), one
             Cont, a Metal1 line DIF_MW wide from inside the Activ (DIF_ML from its left edge)
             out over field to DIF_MX; no gate; net D.
- `device`:  a drawn gate stack that Magic takes as sg13_hv_nmos (Activ DEV_AW x DEV_AH,
             GatPoly DEV_L wide across it with DEV_EXT end caps, ThickGateOx), and a Metal1
             line DEV_MW wide across source, gate and drain, DEV_MO past the Activ on each side,
             centred on the Activ in y; nets A (the line), G, S, D.
"""
import sys
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(REPO))
from lurdet.layout.layers import LAYERS as _LAYERS  # noqa: E402

# the project's table and the kit's GatPoly pin layer (its name in the kit's layer table): a
# text on it names a poly net and makes it a port
LAYERS = dict(_LAYERS, **{"GatPoly.pin": (5, 2)})

CELL = "pexcase"

# 1. isolated Metal1 line
ISO_W, ISO_L = 0.5, 20.0

# 2. coupled Metal1 lines and their drivers
CPL_W, CPL_S, CPL_L, CPL_X = 0.5, 0.3, 100.0, 20.0
DRV_E = 1.0          # Activ past the line's end (along the line)
DRV_IN = 2.0         # line over the Activ from its end to the Activ's edge
DRV_SIDE = 1.75      # Activ past the line's inner side (the side towards the other line)
DRV_DOWN = 12.0      # from the line's outer side to the gate (past the side halo)
DRV_L = 0.45         # gate length (Gat.a3)
DRV_DRAIN = 3.55     # drain length past the gate
DRV_EXT = 1.0        # gate end caps past the Activ
DRV_CONT = 0.16

# 3. poly line over field
POLY_W, POLY_L = 0.5, 20.0

# 4. contacted diffusion, no gate
DIF_AW, DIF_AH = 4.0, 2.0
DIF_MW, DIF_ML, DIF_MX = 1.0, 1.5, 12.5      # line y centred on the Activ; x DIF_ML .. DIF_MX

# 5. Metal1 line over a device
DEV_AW, DEV_AH, DEV_L, DEV_EXT = 6.0, 10.0, 0.45, 0.5
DEV_MW, DEV_MO = 0.5, 3.0

TGO_MARGIN = 1.0


def _nm(v):
    return int(round(v * 1000))


class _Cell:
    def __init__(self):
        self.lay = db.Layout()
        self.lay.dbu = 0.001
        self.top = self.lay.create_cell(CELL)

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.lay.layer(*LAYERS[layer])).insert(
            db.Box(_nm(min(x1, x2)), _nm(min(y1, y2)), _nm(max(x1, x2)), _nm(max(y1, y2))))

    def text(self, layer, s, x, y):
        self.top.shapes(self.lay.layer(*LAYERS[layer])).insert(db.Text(s, db.Trans(_nm(x), _nm(y))))

    def write(self, out):
        self.lay.write(str(out))
        return out


PIN = 2.0            # pin length along a line


def _pin(c, layer, text_layer, name, x1, y1, x2, y2):
    c.rect(layer, x1, y1, x2, y2)
    c.text(text_layer, name, (x1 + x2) / 2, (y1 + y2) / 2)


def iso(out):
    c = _Cell()
    c.rect("Metal1", 0, 0, ISO_L, ISO_W)
    _pin(c, "Metal1.pin", "Metal1.text", "A", ISO_L / 2 - PIN / 2, 0, ISO_L / 2 + PIN / 2, ISO_W)
    return c.write(out)


def _driver(c, x_end, y_in, y_out, toward, gate, drain):
    """The source of an nMOS under a line's end.  The line spans y_in .. y_out (y_in its side
    towards the other line), ends at x_end and runs on in direction `toward` (+1 or -1 in x).
    The Activ takes DRV_E past the end and DRV_IN along the line, DRV_SIDE past the line's side
    towards the other line, and runs away from the other line, DRV_DOWN past the line's outer
    side, to a gate crossing it (DRV_L long, DRV_EXT end caps), then DRV_DRAIN of drain."""
    s = 1 if y_out > y_in else -1                       # away from the other line
    xa, xb = x_end - toward * DRV_E, x_end + toward * DRV_IN
    y_near = y_in - s * DRV_SIDE                        # the Activ's edge towards the other line
    y_gate = y_out + s * DRV_DOWN                       # the gate's edge nearer the line
    y_far = y_gate + s * (DRV_L + DRV_DRAIN)
    c.rect("Activ", xa, y_near, xb, y_far)
    c.rect("GatPoly", xa - DRV_EXT * toward, y_gate, xb + DRV_EXT * toward, y_gate + s * DRV_L)
    yc = (y_in + y_out) / 2
    xc = x_end + toward * (CPL_W / 2)
    h = DRV_CONT / 2
    c.rect("Cont", xc - h, yc - h, xc + h, yc + h)
    c.rect("ThickGateOx", xa - toward * (DRV_EXT + TGO_MARGIN), y_near - s * TGO_MARGIN,
           xb + toward * (DRV_EXT + TGO_MARGIN), y_far + s * TGO_MARGIN)
    c.text("GatPoly", gate, xa - toward * DRV_EXT / 2, y_gate + s * DRV_L / 2)
    c.text("Activ", drain, (xa + xb) / 2, y_gate + s * (DRV_L + DRV_DRAIN / 2))


def coupled(out):
    c = _Cell()
    ya0, ya1 = 0.0, CPL_W
    yb0, yb1 = CPL_W + CPL_S, 2 * CPL_W + CPL_S
    c.rect("Metal1", -CPL_X, ya0, CPL_L, ya1)                    # A
    c.rect("Metal1", 0, yb0, CPL_L + CPL_X, yb1)                 # B
    for (y0, y1), name in (((ya0, ya1), "A"), ((yb0, yb1), "B")):
        _pin(c, "Metal1.pin", "Metal1.text", name, CPL_L / 2 - PIN, y0, CPL_L / 2, y1)
    # A's driver below it at its left end, B's above it at its right end
    _driver(c, -CPL_X, ya1, ya0, +1, "GA", "DA")
    _driver(c, CPL_L + CPL_X, yb0, yb1, -1, "GB", "DB")
    return c.write(out)


def poly(out):
    c = _Cell()
    c.rect("GatPoly", 0, 0, POLY_L, POLY_W)
    _pin(c, "GatPoly.pin", "GatPoly.pin", "P",
         POLY_L / 2 - PIN / 2, 0, POLY_L / 2 + PIN / 2, POLY_W)
    return c.write(out)


def diff(out):
    c = _Cell()
    c.rect("Activ", 0, 0, DIF_AW, DIF_AH)
    ym = DIF_AH / 2
    c.rect("Metal1", DIF_ML, ym - DIF_MW / 2, DIF_MX, ym + DIF_MW / 2)
    xc = DIF_ML + DIF_MW / 2
    c.rect("Cont", xc - 0.08, ym - 0.08, xc + 0.08, ym + 0.08)
    c.rect("ThickGateOx", -TGO_MARGIN, -TGO_MARGIN, DIF_AW + TGO_MARGIN, DIF_AH + TGO_MARGIN)
    _pin(c, "Metal1.pin", "Metal1.text", "D",
         DIF_MX - PIN, ym - DIF_MW / 2, DIF_MX, ym + DIF_MW / 2)
    return c.write(out)


def device(out):
    c = _Cell()
    c.rect("Activ", 0, 0, DEV_AW, DEV_AH)
    g0 = (DEV_AW - DEV_L) / 2
    c.rect("GatPoly", g0, -DEV_EXT, g0 + DEV_L, DEV_AH + DEV_EXT)
    c.rect("ThickGateOx", -DEV_MO - TGO_MARGIN, -DEV_EXT - TGO_MARGIN,
           DEV_AW + DEV_MO + TGO_MARGIN, DEV_AH + DEV_EXT + TGO_MARGIN)
    ym = DEV_AH / 2
    c.rect("Metal1", -DEV_MO, ym - DEV_MW / 2, DEV_AW + DEV_MO, ym + DEV_MW / 2)
    _pin(c, "Metal1.pin", "Metal1.text", "A",
         -DEV_MO, ym - DEV_MW / 2, -DEV_MO + PIN, ym + DEV_MW / 2)
    c.text("GatPoly", "G", g0 + DEV_L / 2, DEV_AH + DEV_EXT / 2)
    c.text("Activ", "S", g0 / 2, DEV_AH / 4)
    c.text("Activ", "D", DEV_AW - g0 / 2, DEV_AH / 4)
    return c.write(out)


CASES = {"iso": iso, "coupled": coupled, "poly": poly, "diff": diff, "device": device}


if __name__ == "__main__":
    d = Path(sys.argv[1] if len(sys.argv) > 1 else REPO / "build" / "run" / "test_pex")
    d.mkdir(parents=True, exist_ok=True)
    print([str(f(d / f"{n}.gds")) for n, f in CASES.items()])
