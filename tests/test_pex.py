"""The cells' parasitic extraction (lurdet/verify/pex.py) checked against capacitances computed
by hand.

Closed-form cases (tests/cases/pex/layouts.py, written into build/run/test_pex) are extracted
by the same code as the cells (`pex.pex`); every net's capacitance (net_caps: a coupler on both
its nets) must agree with a value computed here from the case's drawn dimensions and the
coefficients of the kit's Magic extraction rules (read from the kit's extract file, section
`variants ()`, by `kit_rules`) within tech/spec.yaml pex.closed_form_rel.  No number of
Magic's output enters a hand value.

Magic's model (8.3.629, learnt by probing it with small layouts and from its extractor's
source), as the hand values use it; c_a, c_p: a layer's defaultareacap / defaultperimeter,
c_o / c_so: defaultoverlap / defaultsideoverlap of a layer over another, halo: sidehalo (um):
- area: c_a x area over field; over another conductor c_o x area as a coupler, and no area
  capacitance to ground there (none at all over a shape of its own net: that area adds nothing).
- perimeter: every edge has c_p x length to ground, less the part of its fringe that lands on a
  shape: the fringe within distance d of an edge is the fraction F(c, d) = 0.6366 atan(0.02 c d)
  of it (c = c_a of the edge's layer for the ground part; 0.02 per um is FRINGE_MULT, 0.6366 is
  written so, about 2/pi).  A shape on a lower plane covering the band d1..d2 beside the edge
  takes F(c_a, d2) - F(c_a, d1) of the ground fringe away and adds c_so x length x
  (F(c_o, d2) - F(c_o, d1)) as a coupler (nothing when it is the edge's own net).  A shape on
  the same plane at distance s shields all but F(c_a, s).  Only what lies within the halo is
  seen: a shape reaching past it counts as reaching to the halo.
- sidewall: two facing edges of one layer at distance s couple c_sw x length / (s + offset),
  once per pair (defaultsidewall c_sw offset), none at s >= halo; Magic keeps the offset as
  whole nm ((int)(0.5 + 1000 x offset)) and then as whole steps of its 10 nm tech grid
  (cifoutput scalefactor), truncated towards zero: -0.057 um acts as -0.050 um.
- a MOSFET's gate (a fet type in allpoly) has poly's area capacitance, which pex() takes off
  again (drop_gate_area: the device model holds the channel's capacitance), and its edges along
  the diffusion no perimeter or fringe; diffusion has no capacitance of its own (the device models
  hold it), only what lines above it couple.
Must-fail cases: the old doubled (resistance) extraction of the coupled case, hand values from
a coefficient table with one coefficient 10 % off, and the tolerance just past each side.

Also: every cell's build/pex netlist has no resistor and its rc_bound (the R x C the
capacitance-only netlist leaves out) stays within pex.max_rc_ps; net_caps / net_resistance on
hand-written netlists (tests/cases/pex/*.spice); bad GDS given to pex().  About 10 s, one core."""
import copy
import importlib
import math
import re
from pathlib import Path

import pytest

from conftest import BUILD, need
from lurdet import tech
from lurdet.kit import kit
from lurdet.verify.common import ToolError
from tests.cases.pex import damage, layouts as L

P = importlib.import_module("lurdet.verify.pex")     # the module (lurdet.verify exports pex())
RUN = BUILD / "run" / "test_pex"
HERE = Path(__file__).resolve().parent / "cases" / "pex"
REL = tech.spec()["pex"]["closed_form_rel"]
MAX_RC_PS = tech.spec()["pex"]["max_rc_ps"]

# Magic's compiled-in constants of the fringe model (not in the kit's files): the halo
# multiplier is FRINGE_MULT x the area (or overlap) coefficient, per um; the fringe fraction
# within d of an edge is ATAN_SCALE x atan(multiplier x d).
FRINGE_MULT = 0.02
ATAN_SCALE = 0.6366
AF = 1e-18


# ---------------------------------------------------------------- the kit's rules

KEYS = {  # keyword: (number of type/plane fields, number of values, table)
    "defaultareacap": (2, 1, "areacap"),
    "defaultperimeter": (2, 1, "perimeter"),
    "defaultsidewall": (2, 2, "sidewall"),
    "defaultoverlap": (4, 1, "overlap"),
    "defaultsideoverlap": (4, 1, "sideoverlap"),
}


def kit_rules(extract=None, cifout=None):
    """The coefficients the closed forms use, from the kit's Magic extraction rules:
    {'areacap'|'perimeter': {(types, plane): aF/um2 | aF/um}, 'sidewall': {(types, plane):
    (aF, offset um)}, 'overlap'|'sideoverlap': {(types, othertypes): aF/um2 | aF/um},
    'sidehalo': um, 'grid': um (Magic's tech grid, cifoutput scalefactor)}.  Only the section
    `variants ()` (the style Magic loads, ngspice()) is read; a missing section, a line there
    that is not one of KEYS with numbers, and a rule given twice are errors."""
    d = kit().tech / "magic"
    extract = Path(extract or d / "ihp-sg13g2-extract.tech")
    cifout = Path(cifout or d / "ihp-sg13g2-cifout.tech")
    out = {t: {} for _, _, t in KEYS.values()}
    section = None
    for n, raw in enumerate(extract.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if line[0] == "sidehalo" and "sidehalo" not in out:
            out["sidehalo"] = float(line[1])
            continue
        if line[0] == "variants":
            section = line[1:]
            continue
        if line[0] == "end":
            section = None
        if section != ["()"]:
            continue
        if line[0] not in KEYS:
            raise ToolError(f"{extract}:{n}: '{raw.strip()}' is not a rule the closed forms read")
        nt, nv, table = KEYS[line[0]]
        if len(line) != 1 + nt + nv:
            raise ToolError(f"{extract}:{n}: '{raw.strip()}' has {len(line) - 1} fields, "
                            f"not {nt + nv}")
        try:
            vals = tuple(float(v) for v in line[1 + nt:])
        except ValueError:
            raise ToolError(f"{extract}:{n}: '{raw.strip()}': not a number") from None
        key = (line[1], line[2]) if nt == 2 else (line[1], line[3])
        if key in out[table]:
            raise ToolError(f"{extract}:{n}: {line[0]} {key} given twice")
        out[table][key] = vals if nv > 1 else vals[0]
    if not out["areacap"] or "sidehalo" not in out:
        raise ToolError(f"{extract}: no capacitance rules in 'variants ()' or no sidehalo")
    m = re.search(r"(?m)^\s*scalefactor\s+(\d+)\s+nanometers", cifout.read_text())
    if not m:
        raise ToolError(f"{cifout}: no 'scalefactor N nanometers'")
    out["grid"] = int(m.group(1)) / 1000
    return out


def offset(k, key):
    """A defaultsidewall offset (um) as Magic applies it: whole nm, (int)(0.5 + 1000 x offset)
    with C's cast (towards zero), then whole tech grid steps (C's integer division)."""
    nm = int(0.5 + k["sidewall"][key][1] * 1000)
    step = round(k["grid"] * 1000)
    return int(nm / step) * step / 1000


def F(c, d):
    """The fraction of an edge's fringe that lies within d (um) of it, for coefficient c."""
    return ATAN_SCALE * math.atan(FRINGE_MULT * c * d)


# ---------------------------------------------------------------- hand values per case
# Each returns {net: F}.  Geometric preconditions of the closed form are asserted first.

M1, POLY = ("allm1", "metal1"), ("allpoly", "active")
M1_HVDIFF, M1_POLY = ("allm1", "alldiffhvnonfet"), ("allm1", "allpoly")


def hand_iso(k):
    """A line over field: area and full perimeter, nothing else within the halo."""
    ca, cp = k["areacap"][M1], k["perimeter"][M1]
    a = ca * L.ISO_W * L.ISO_L + cp * 2 * (L.ISO_W + L.ISO_L)
    return {"A": a * AF, "sub": a * AF}


def _driven_line(k):
    """Ground capacitance of one coupled line with its driver's source under its end (the two
    lines are mirror images).  Perimeter, edge by edge:
      end over the source: fringe on the Activ within DRV_E of the edge is its own net's;
      far end (over field, the other line's end and driver more than the halo away): full;
      inner side: DRV_IN over the source (Activ DRV_SIDE past it), CPL_X - DRV_IN over field,
        CPL_L facing the other line, which shields all but F(c_a, CPL_S);
      outer side: DRV_IN over the source whose Activ runs DRV_DOWN (past the halo) to the gate,
        so all of the halo is covered; the rest over field.
    Area: over field only (over its own source it adds nothing)."""
    ca, cp, halo = k["areacap"][M1], k["perimeter"][M1], k["sidehalo"]
    assert L.DRV_DOWN > halo and L.CPL_X - L.DRV_IN > halo       # gate, other driver: unseen
    assert max(L.DRV_E, L.DRV_SIDE, L.CPL_S) < halo
    length = L.CPL_X + L.CPL_L
    area = ca * L.CPL_W * (length - L.DRV_IN)
    perim = cp * (L.CPL_W * (1 - F(ca, L.DRV_E)) + L.CPL_W
                  + L.DRV_IN * (1 - F(ca, L.DRV_SIDE)) + (L.CPL_X - L.DRV_IN)
                  + L.CPL_L * F(ca, L.CPL_S)
                  + L.DRV_IN * (1 - F(ca, halo)) + (length - L.DRV_IN))
    return area + perim


def _gate(k, width, length, ext):
    """A gate `length` long across an Activ `width` wide with end caps `ext`: poly's area
    capacitance over the end caps only (Magic gives it over the channel too, and
    lurdet.verify.pex.drop_gate_area takes that off: the device model holds the channel's
    capacitance), perimeter only along the end caps (the edges along the diffusion carry
    none).  `width` is the channel's: it enters no term."""
    ca, cp = k["areacap"][POLY], k["perimeter"][POLY]
    return ca * length * 2 * ext + cp * 2 * (2 * ext + length)


def hand_coupled(k):
    """Two lines facing over CPL_L: sidewall coupling c_sw L / (s + offset), each line's ground
    capacitance from _driven_line, each driver's gate from _gate (its drain has no
    capacitance: nothing lies over it)."""
    cs = k["sidewall"][M1][0]
    couple = cs * L.CPL_L / (L.CPL_S + offset(k, M1))
    line = _driven_line(k)
    gate = _gate(k, L.DRV_E + L.DRV_IN, L.DRV_L, L.DRV_EXT)
    return {"A": (line + couple) * AF, "B": (line + couple) * AF,
            "GA": gate * AF, "GB": gate * AF, "VSS": 2 * (line + gate) * AF}


def hand_poly(k):
    """A poly line over field (no Activ under it): poly's area and perimeter coefficients."""
    ca, cp = k["areacap"][POLY], k["perimeter"][POLY]
    p = ca * L.POLY_W * L.POLY_L + cp * 2 * (L.POLY_W + L.POLY_L)
    return {"P": p * AF, "sub": p * AF}


def hand_diff(k):
    """A contacted n diffusion (no gate): the diffusion has no capacitance; the Metal1 line has
    none over it (its own net) and along the edges over it only the fringe that passes the
    Activ's edge: its left end DIF_ML from the Activ's edge, its sides (DIF_AH - DIF_MW) / 2.
    Over field: area and full perimeter."""
    ca, cp, halo = k["areacap"][M1], k["perimeter"][M1], k["sidehalo"]
    side = (L.DIF_AH - L.DIF_MW) / 2
    assert max(L.DIF_ML, side) < halo
    inside, outside = L.DIF_AW - L.DIF_ML, L.DIF_MX - L.DIF_AW
    d = (ca * L.DIF_MW * outside
         + cp * (L.DIF_MW * (1 - F(ca, L.DIF_ML)) + L.DIF_MW
                 + 2 * inside * (1 - F(ca, side)) + 2 * outside))
    return {"D": d * AF, "sub": d * AF}


def hand_device(k):
    """A Metal1 line across an nMOS (source | gate | drain) and DEV_MO over field each side.
    Over source and drain: overlap c_o(m1, hv diff) x area and, from each long side, the fringe
    on the diffusion out to the Activ's edge e away: c_so(m1, hv diff) x F(c_o, e), the ground
    fringe losing F(c_a, e).  Over the gate likewise with m1 over poly, the gate and its end cap
    (both poly types) reaching e + DEV_EXT.  Ends and the parts over field: full perimeter,
    area.  The gate: _gate plus its coupler to the line; source, drain: their couplers only."""
    ca, cp, halo = k["areacap"][M1], k["perimeter"][M1], k["sidehalo"]
    cod, csod = k["overlap"][M1_HVDIFF], k["sideoverlap"][M1_HVDIFF]
    cop, csop = k["overlap"][M1_POLY], k["sideoverlap"][M1_POLY]
    e = (L.DEV_AH - L.DEV_MW) / 2
    ep = e + L.DEV_EXT
    assert ep < halo and L.DEV_MO < halo
    sd = (L.DEV_AW - L.DEV_L) / 2                       # source / drain length under the line
    c_sd = cod * L.DEV_MW * sd + 2 * csod * sd * F(cod, e)
    c_g = cop * L.DEV_MW * L.DEV_L + 2 * csop * L.DEV_L * F(cop, ep)
    ground = (ca * L.DEV_MW * 2 * L.DEV_MO
              + cp * (2 * L.DEV_MW + 2 * 2 * L.DEV_MO
                      + 2 * 2 * sd * (1 - F(ca, e)) + 2 * L.DEV_L * (1 - F(ca, ep))))
    gate = _gate(k, L.DEV_AH, L.DEV_L, L.DEV_EXT)
    return {"A": (ground + 2 * c_sd + c_g) * AF, "S": c_sd * AF, "D": c_sd * AF,
            "G": (gate + c_g) * AF, "VSS": (ground + gate) * AF}


HAND = {"iso": hand_iso, "coupled": hand_coupled, "poly": hand_poly, "diff": hand_diff,
        "device": hand_device}
assert set(HAND) == set(L.CASES)


# ---------------------------------------------------------------- extraction of the cases

def within(magic, hand, rel=REL):
    """The closed-form gate: Magic's value within rel of the hand value."""
    return abs(magic - hand) <= rel * abs(hand)


_EXTRACTED = {}


def extract(case):
    """pex.pex of the case (once per session): (netlist text, net_caps of it)."""
    if case not in _EXTRACTED:
        RUN.mkdir(parents=True, exist_ok=True)
        gds = L.CASES[case](RUN / f"{case}.gds")
        text = P.pex(gds, L.CELL, RUN / case).read_text()
        _EXTRACTED[case] = (text, P.net_caps(text))
    return _EXTRACTED[case]


@pytest.fixture(scope="module")
def rules():
    return kit_rules()


@pytest.mark.parametrize("case", list(L.CASES))
def test_closed_form(case, rules):
    _, magic = extract(case)
    hand = HAND[case](rules)
    rows, bad = [], []
    for net in sorted(set(hand) | set(magic)):
        m, h = magic.get(net, 0.0), hand.get(net, 0.0)
        err = (m - h) / h * 100 if h else float("inf")
        rows.append(f"{case:8s} {net:4s} magic {m * 1e15:9.5f} fF  hand {h * 1e15:9.5f} fF  "
                    f"{err:+8.4f} %")
        if net not in hand or net not in magic or not within(m, h):
            bad.append(rows[-1])
    print("\n" + "\n".join(rows))
    (RUN / f"closed_form_{case}.txt").write_text("\n".join(rows) + "\n")
    assert not bad, f"outside {REL:.0%} (or a net on one side only):\n" + "\n".join(bad)


def test_devices_are_what_the_cases_say():
    """The drawn gate stacks extract as thick-oxide nMOS of the drawn size, the contacted
    diffusion (no gate) as no device, the lines over field as none either."""
    dev = re.findall(r"(?m)^X\S* (\S+) (\S+) (\S+) (\S+) (\S+) .*w=(\S+) l=(\S+)$",
                     extract("device")[0])
    assert dev == [("D", "G", "S", "VSS", "sg13_hv_nmos", "10u", "0.45u")]
    cpl = sorted(re.findall(r"(?m)^X\S* (\S+) (\S+) (\S+) \S+ (\S+) .*w=(\S+) l=(\S+)$",
                            extract("coupled")[0]))
    assert cpl == [("A", "GA", "DA", "sg13_hv_nmos", "3u", "0.45u"),
                   ("DB", "GB", "B", "sg13_hv_nmos", "3u", "0.45u")]
    for case in ("iso", "poly", "diff"):
        assert not re.search(r"(?m)^[XxMm]", extract(case)[0]), case


# ---------------------------------------------------------------- must fail

def test_doubled_extraction_fails_on_the_coupled_case(rules):
    """The resistance run (`_magic(..., resistance=True)`), which counts every coupler again on
    the nodes it makes, is what pex() extracted before: on the coupled lines it must miss."""
    good = extract("coupled")[1]
    _, text = P._magic(RUN / "coupled.gds", L.CELL, RUN / "coupled_rc", resistance=True)
    assert re.search(r"(?m)^C\S* A\.t0 ", text), "the resistance run made no node of A"
    caps, hand = P.net_caps(text), hand_coupled(rules)
    for net in ("A", "B"):
        print(f"doubled {net}: magic {caps[net] * 1e15:.5f} fF, hand {hand[net] * 1e15:.5f} fF, "
              f"{(caps[net] / hand[net] - 1) * 100:+.2f} %")
        assert not within(caps[net], hand[net]), net
    # the same lines from the capacitance-only run pass (as in test_closed_form)
    assert all(within(good[n], hand[n]) for n in ("A", "B"))


DAMAGE = [  # case, net, table, key, index of the value (sidewall: 0 = coefficient)
    ("iso", "A", "areacap", M1, None),
    ("iso", "A", "perimeter", M1, None),
    ("coupled", "A", "sidewall", M1, 0),
    ("poly", "P", "areacap", POLY, None),
    ("poly", "P", "perimeter", POLY, None),
    ("device", "S", "sideoverlap", M1_HVDIFF, None),
    ("device", "S", "overlap", M1_HVDIFF, None),
    ("diff", "D", "perimeter", M1, None),
]


@pytest.mark.parametrize("case, net, table, key, idx", DAMAGE)
@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_a_coefficient_ten_percent_off_fails(case, net, table, key, idx, factor, rules):
    """A damaged copy of the parsed table, one coefficient x factor, on a net it carries."""
    bad = copy.deepcopy(rules)
    v = bad[table][key]
    bad[table][key] = (v[0] * factor, v[1]) if idx == 0 else v * factor
    magic = extract(case)[1][net]
    good, worse = HAND[case](rules)[net], HAND[case](bad)[net]
    print(f"{case} {net} {table} {key} x{factor}: {(magic / worse - 1) * 100:+.2f} % "
          f"(good table {(magic / good - 1) * 100:+.4f} %)")
    assert within(magic, good)
    assert not within(magic, worse)


@pytest.mark.parametrize("sign", [-1, 1])
def test_tolerance_edges(sign, rules):
    h = hand_iso(rules)["A"]
    assert within(h * (1 + sign * 0.99 * REL), h)
    assert not within(h * (1 + sign * 1.01 * REL), h)


def test_the_offset_is_kept_on_magics_grid(rules):
    """-0.057 um acts as -0.050 um (whole nm, then whole 10 nm steps, towards zero); the offset
    taken as written would put the coupled lines' hand value 1.7 % high, past the tolerance."""
    assert rules["grid"] == pytest.approx(0.01)
    assert offset(rules, M1) == pytest.approx(-0.05)
    assert offset(rules, POLY) == pytest.approx(-0.02)
    plain = copy.deepcopy(rules)
    plain["sidewall"][M1] = (plain["sidewall"][M1][0], 0.0)
    assert offset(plain, M1) == 0.0
    cs, raw = rules["sidewall"][M1]
    as_written = hand_coupled(rules)["A"] + cs * L.CPL_L * (
        1 / (L.CPL_S + raw) - 1 / (L.CPL_S + offset(rules, M1))) * AF
    assert not within(extract("coupled")[1]["A"], as_written)


# ---------------------------------------------------------------- bad rules, bad GDS

def test_rules_without_the_section_fail(tmp_path):
    src = kit().tech / "magic" / "ihp-sg13g2-extract.tech"
    with pytest.raises(ToolError, match="no capacitance rules"):
        kit_rules(damage.rules_without_section(src, tmp_path / "x.tech"))


@pytest.mark.parametrize("line, match", [
    (" defaultfringe allm1 metal1 12.0", "not a rule"),
    (" defaultareacap allm1 metal1 3x.0", "not a number"),
    (" defaultsidewall allm1 metal1 28.7", "fields"),
    (" defaultareacap allm1 metal1 35.015", "given twice"),
])
def test_rules_with_a_line_not_read_fail(line, match, tmp_path):
    src = kit().tech / "magic" / "ihp-sg13g2-extract.tech"
    with pytest.raises(ToolError, match=match):
        kit_rules(damage.rules_with_line(src, tmp_path / "x.tech", line))


@pytest.mark.parametrize("what", ["garbled", "missing"])
def test_bad_gds_is_an_error(what, tmp_path):
    gds = damage.garbled_gds(tmp_path / "g.gds") if what == "garbled" else tmp_path / "none.gds"
    with pytest.raises(ToolError):
        P.pex(gds, L.CELL, tmp_path / "run")
    assert not (tmp_path / "run" / f"{L.CELL}.pex.spice").exists()


def test_wrong_top_cell_is_an_error(tmp_path):
    gds = L.iso(tmp_path / "iso.gds")
    with pytest.raises(ToolError, match="no cell"):
        P.pex(gds, "nosuchcell", tmp_path / "run")


# ---------------------------------------------------------------- net_caps, net_resistance

def _case(name):
    return (HERE / f"{name}.spice").read_text()


def test_net_caps_on_a_hand_netlist():
    c = P.net_caps(_case("mesh"))
    assert c == pytest.approx({"N": 3.5e-15, "M": 2.5e-15, "GND": 2e-15}, rel=1e-12, abs=0)
    s = P.net_caps(_case("self_cap"))                  # A-A.t0 on neither net
    assert s == pytest.approx({"A": 3e-15, "B": 4e-15, "VSS": 1e-15}, rel=1e-12, abs=0)


def test_net_resistance_takes_the_shorter_path_and_the_farthest_node():
    r = P.net_resistance(_case("mesh"))
    assert r == pytest.approx({"N": 37.0, "M": 1000.0}, rel=1e-12)


@pytest.mark.parametrize("name, match", [
    ("unreached", r"unreached"), ("no_root", r"do not reach the node N"),
    ("joined", r"joins two nets"), ("bad_value", r"cannot read the value '10x'")])
def test_net_resistance_errors(name, match):
    with pytest.raises(ToolError, match=match):
        P.net_resistance(_case(name))


def test_net_caps_bad_value_is_an_error():
    with pytest.raises(ToolError, match=r"cannot read the value '1.2ff'"):
        P.net_caps(_case("bad_value"))


# ---------------------------------------------------------------- the cells: R x C left out

@pytest.mark.parametrize("cell", tech.cells())
def test_cell_has_no_resistor_and_rc_within_limit(cell):
    spice, gds = need(BUILD / "pex" / f"{cell}.spice", BUILD / "gds" / f"{cell}.gds")
    text = spice.read_text()
    assert ".subckt" in text.lower()
    assert not re.search(r"(?m)^[Rr]", text), f"{spice} has a resistor line"
    bound = P.rc_bound(gds, cell, RUN / "rc" / cell)
    print(P.rc_line(cell, bound, MAX_RC_PS))
    try:
        P.check_rc_bound(bound, MAX_RC_PS)
    except ToolError as e:
        # a listed miss: only while GAPS.md holds it as an open row with its figure
        row = gaps_row(f"{cell} extraction: largest R x C")
        assert row, f"{e}; not in GAPS.md"
        net, ps = P.worst_rc(bound)
        assert f"{net} {ps:.2f} ps" in row, (row, net, ps)
        print(f"listed miss (GAPS.md): {e}")


def gaps_row(what):
    """The GAPS.md table row whose 'what' starts with `what`, or None."""
    for line in (tech.REPO / "GAPS.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("| G") and len(cells) == 5 and cells[1].startswith(what):
            return line
    return None


def test_a_miss_not_in_gaps_fails():
    """The listed-miss branch above accepts a past-the-limit cell only through its GAPS row."""
    assert gaps_row("no such cell extraction: largest R x C") is None


# ---- the whole capacitance of a net (parasitic and device) -----------------------------------

def _liberty_cap(corner, cell, pin):
    from lurdet.char import liberty
    lib = liberty.read(tech.REPO / "lib" / tech.spec()["corners"][corner]["lib"])
    c = next(g for g in lib.groups("cell") if g.name == cell)
    return c.find("pin", pin).num("capacitance") * 1e-12          # pF -> F


@pytest.fixture(scope="module")
def inv_caps():
    text = need(BUILD / "pex" / "hvinv_1.spice")[0].read_text()
    return text, P.net_capacitance(text, RUN / "netcap" / "hvinv_1")


def test_net_capacitance_holds_the_devices(inv_caps):
    """hvinv_1's A: the whole capacitance is at least the Liberty's input capacitance at both
    corners (the mean over a swing; the bound takes the largest bias point) and at most twice it
    (a factor of 2 is caught), and far above A's wiring alone."""
    text, caps = inv_caps
    wiring = P.net_caps(text)["A"]
    for corner in tech.spec()["corners"]:
        lib = _liberty_cap(corner, "hvinv_1", "A")
        assert lib <= caps["A"] <= 2 * lib, (corner, lib, caps["A"])
    assert caps["A"] > 4 * wiring
    assert set(caps) == {"A", "Y", "VDD", "VSS"}


def test_net_capacitance_without_devices_misses(inv_caps):
    """The wiring alone (the devices dropped from the deck) falls below the Liberty's input
    capacitance: the check above fails on it, as on the bound this module first had."""
    text, _ = inv_caps
    wires = "\n".join(l for l in text.splitlines() if not l.startswith("X")) + "\n"
    caps = P.net_capacitance(wires, RUN / "netcap" / "wires")
    assert caps["A"] == pytest.approx(P.net_caps(text)["A"], rel=1e-3, abs=0)
    assert caps["A"] < _liberty_cap("typ", "hvinv_1", "A")


@pytest.mark.parametrize("bad, match", [
    (".subckt c A\nR0 A B 10\n.ends\n", "cannot read the line"),
    (".subckt c A\nC0 A B 1x\n.ends\n", "cannot read the value"),
    (".subckt c A\n.ends\n", "no device and no capacitor"),
])
def test_net_capacitance_refuses_what_it_cannot_read(bad, match, tmp_path):
    with pytest.raises(ToolError, match=match):
        P.net_capacitance(bad, tmp_path)


def _bound(rc_ps):
    r = 20.0
    return {"A": (r, rc_ps * 1e-12 / r, rc_ps * 1e-12)}


def test_rc_limit_just_inside_passes():
    inside = MAX_RC_PS * 0.99
    assert P.check_rc_bound(_bound(inside), MAX_RC_PS) == ("A", pytest.approx(inside))
    assert P.check_rc_bound(_bound(MAX_RC_PS), MAX_RC_PS)[0] == "A"    # at the limit: within


def test_rc_limit_just_past_fails():
    with pytest.raises(ToolError, match="A"):
        P.check_rc_bound(_bound(MAX_RC_PS * 1.01), MAX_RC_PS)


def test_rc_worst_is_the_largest_in_either_order():
    small, big = (10.0, 1e-15, 1e-14), (30.0, 2e-15, 6e-14)
    for bound in ({"S": small, "B": big}, {"B": big, "S": small}):
        assert P.worst_rc(bound) == ("B", pytest.approx(0.06))
        with pytest.raises(ToolError, match="B"):       # 0.06 ps past a 0.05 ps limit, 0.01 not
            P.check_rc_bound(bound, 0.05)
    assert P.worst_rc({}) == (None, 0.0)
    assert P.check_rc_bound({}, MAX_RC_PS) == (None, 0.0)


@pytest.mark.parametrize("bad", [
    {"A": (10.0, 1e-15)}, {"A": (10.0, 1e-15, float("nan"))}, {"A": (-10.0, -1e-15, 1e-14)},
    {"A": (10.0, 1e-15, 5e-14)}, {"A": ("x", 1e-15, 1e-14)}])
def test_rc_garbled_bound_is_an_error(bad):
    with pytest.raises(ToolError):
        P.check_rc_bound(bad, MAX_RC_PS)


@pytest.mark.parametrize("limit", [0, -1, float("nan"), None])
def test_rc_bad_limit_is_an_error(limit):
    with pytest.raises(ToolError):
        P.check_rc_bound(_bound(0.1), limit)


def test_rc_bound_of_a_garbled_gds_is_an_error(tmp_path):
    with pytest.raises(ToolError):
        P.rc_bound(damage.garbled_gds(tmp_path / "g.gds"), L.CELL, tmp_path / "run")


# ---------------------------------------------------------------- the channel area counted once

def test_gate_area_left_in_fails_on_the_device_case(rules):
    """Magic's own text (before drop_gate_area) carries poly's area capacitance over the channel
    on top of the device model's: on the device case's gate net and its body rail it must miss
    the hand value; with drop_gate_area (pex()) test_closed_form passes."""
    hand = HAND["device"](rules)
    _, raw = P._magic(RUN / "device.gds", L.CELL, RUN / "device_raw", resistance=False)
    raw, _ = P.tie_bodies(raw)
    magic = P.net_caps(raw)
    assert not within(magic["G"], hand["G"]) and not within(magic["VSS"], hand["VSS"])
    channel = 10.0 * 0.45 * P.poly_area_cap()               # the device's W x L (see above)
    assert magic["G"] - hand["G"] == pytest.approx(channel, rel=REL, abs=0)


def test_poly_area_cap_is_the_kits():
    assert P.poly_area_cap() == pytest.approx(rules_areacap_poly() * 1e-18, rel=1e-12, abs=0)


def rules_areacap_poly():
    return kit_rules()["areacap"][POLY]


NET = """.subckt c A Y VDD VSS
X0 Y A VSS sub sg13_hv_nmos ad=0p pd=0u as=0p ps=0u w=2u l=0.5u
X1 Y A VDD w_1# sg13_hv_pmos ad=0p pd=0u as=0p ps=0u w=1u l=0.5u
C0 A sub 0.2f
C1 A w_1# 0.1f
C2 A Y 0.3f
.ends
"""


def test_drop_gate_area_takes_w_times_l_off_the_gate_body_capacitor():
    k = 10e-18                                               # 10 aF/um^2
    text, took = P.drop_gate_area(NET, k)
    caps = {tuple(l.split()[1:3]): P.value(l.split()[3]) for l in text.splitlines()
            if l.startswith("C")}
    assert caps[("A", "sub")] == pytest.approx(0.2e-15 - 1.0 * k, rel=1e-9, abs=0)      # 2 x 0.5 um^2
    assert caps[("A", "w_1#")] == pytest.approx(0.1e-15 - 0.5 * k, rel=1e-9, abs=0)     # 1 x 0.5 um^2
    assert caps[("A", "Y")] == pytest.approx(0.3e-15, rel=1e-9, abs=0)                   # not a gate-body pair
    assert took == {("A", "sub"): pytest.approx(1.0 * k, rel=1e-9, abs=0), ("A", "w_1#"): pytest.approx(0.5 * k, rel=1e-9, abs=0)}


@pytest.mark.parametrize("bad, match", [
    (NET.replace("C0 A sub 0.2f", "C0 A sub 0.005f"), "smaller than the gate area"),
    (NET.replace("C1 A w_1# 0.1f\n", ""), "no capacitor between gate and body"),
    (NET.replace("w=2u", "w=2u m=2"), "cannot read the device line"),
    (NET.replace("l=0.5u\nX1", "\nX1"), "cannot read the device line"),
    (NET.replace("w=2u", "w=0u"), "no channel area"),
    (NET.replace("0.2f", "0.2ff"), "cannot read the value"),
])
def test_drop_gate_area_errors(bad, match):
    with pytest.raises(ToolError, match=match):
        P.drop_gate_area(bad, 10e-18)


def test_drop_gate_area_just_inside_and_just_past():
    """A capacitor exactly the gate term goes to zero (inside); one 1 % under it is an error."""
    k = 10e-18
    exact = NET.replace("0.2f", f"{1.0 * k * 1e15:.6g}f")
    text, _ = P.drop_gate_area(exact, k)
    assert "C0 A sub 0f" in text
    under = NET.replace("0.2f", f"{0.99 * k * 1e15:.6g}f")
    with pytest.raises(ToolError, match="smaller"):
        P.drop_gate_area(under, k)


def test_poly_area_cap_of_garbled_rules_is_an_error(tmp_path, monkeypatch):
    src = Path(kit().magicrc).parent / "ihp-sg13g2-extract.tech"
    (tmp_path / "ihp-sg13g2.magicrc").write_text("")
    text = src.read_text()
    for bad in (text.replace("defaultareacap     allpoly active 87.433", "", 1),
                text.replace("defaultareacap     allpoly active 87.433",
                             "defaultareacap     allpoly active x87", 1)):
        assert bad != text
        (tmp_path / "ihp-sg13g2-extract.tech").write_text(bad)
        monkeypatch.setattr(kit(), "magicrc", tmp_path / "ihp-sg13g2.magicrc")
        with pytest.raises(ToolError):
            P.poly_area_cap()
    (tmp_path / "ihp-sg13g2-extract.tech").unlink()
    with pytest.raises(ToolError, match="missing"):
        P.poly_area_cap()
