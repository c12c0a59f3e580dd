"""The second opinion on the cells' capacitance (indep/pexcheck.py) against Magic's extraction.

* Agreement: for hvinv_1 and hvnand2_1, every net's total (build/gds/<cell>.gds through
  indep/pexcheck.py beside build/pex/<cell>.spice), within gate.yaml pex.tolerance.  The nets
  compared are every net of the cell: the signal pins and the rails (by name) and the internal
  nets (by their devices), listed in tests/cases/pex2nd/damages.yaml.
* What must fail: the old RC extraction (coupling counted twice, upstream magic issue #550,
  through lurdet's net_caps and through the check's own reading) on every signal net; a netlist
  copy with one net's capacitors halved, and one with them doubled, on that net, for every
  compared net; Magic's figure just past the tolerance on either side (just inside passes), on
  the comparison function and through the whole check; a net on one side only, a garbled
  netlist, a missing GDS or netlist, a missing or garbled kit rule: a clear error.
* The model on two closed-form layouts (an isolated Metal1 bar, two parallel bars): the rules'
  numbers by hand.
Assumes `make` ran (build/gds, build/pex); a missing input fails naming the file."""
import importlib
import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from conftest import REPO
from indep import pexcheck as P

CASES = yaml.safe_load((REPO / "tests/cases/pex2nd/damages.yaml").read_text())
CFG = P.load_config()
REL = float(CFG["tolerance"]["rel"])
RUN = REPO / "build/run/pex2nd/tests"
CELLS = list(CASES["nets"])
NETS = [(c, n) for c in CELLS for n in CASES["nets"][c]]


def need(path):
    path = Path(path)
    if not path.exists():
        pytest.fail(f"missing input {path.relative_to(REPO)}: run `make` (PDK=ihp-sg13g2) first")
    return path


def gds(cell):
    return need(REPO / CFG["gds_dir"] / f"{cell}.gds")


def spice(cell):
    return need(REPO / CFG["netlist_dir"] / f"{cell}.spice").read_text()


def fresh(name):
    d = RUN / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


_rows = {}


def rows(cell):
    """The check's rows of a cell on the build's GDS and netlist (once per session)."""
    if cell not in _rows:
        _rows[cell] = {r.net: r for r in P.check_texts(gds(cell), cell, spice(cell), CFG)}
    return _rows[cell]


def run_copy(cell, text, name):
    """The check on a netlist copy written to the run folder (the whole check, file to rows)."""
    d = fresh(name)
    (d / f"{cell}.spice").write_text(text)
    return {r.net: r for r in P.check(cell, CFG, gds_dir=gds(cell).parent, netlist_dir=d)}


def scale_net(text, net, f):
    """Every capacitor on `net` (node net or net.*) multiplied by f."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if len(tok) == 4 and tok[0][:1] in "Cc" and net in (t.split(".")[0] for t in tok[1:3]):
            line = f"{tok[0]} {tok[1]} {tok[2]} {P.spice_value(tok[3], line) * f * 1e15:.9g}f"
        out.append(line)
    return "\n".join(out) + "\n"


# ---- agreement ----------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_compared_nets(cell):
    """The check compares exactly the cell's nets listed in the cases (none lost or added)."""
    assert sorted(rows(cell)) == sorted(CASES["nets"][cell])


@pytest.mark.parametrize("cell,net", NETS)
def test_net_agrees_with_magic(cell, net):
    r = rows(cell)[net]
    print(P.table([r], REL))
    assert r.ok, (f"{cell} {net}: Magic {r.magic * 1e15:.4f} fF, indep {r.mine * 1e15:.4f} fF "
                  f"({r.diff * 100:+.2f} %, tolerance {REL * 100:.1f} %); the kit rules' gate "
                  f"term on this net (gate area at the poly area coefficient, left to the device "
                  f"model here): {r.gate * 1e15:.4f} fF")


# ---- what must fail -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rc_texts():
    """The old RC extraction of each cell (resistance on; bodies tied as the project ties them)."""
    pex = importlib.import_module("lurdet.verify.pex")
    out = {}
    for cell in CELLS:
        _, text = pex._magic(gds(cell), cell, fresh(f"rc_{cell}"), resistance=True)
        out[cell] = pex.tie_bodies(text)[0]
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_doubled_rc_extraction_fails(rc_texts, cell):
    pex = importlib.import_module("lurdet.verify.pex")
    text = rc_texts[cell]
    assert re.search(r"(?m)^R", text), "the resistance run wrote no resistor"
    for how, got in (("net_caps", P.check_texts(gds(cell), cell, text, CFG,
                                                magic_totals=pex.net_caps(text))),
                     ("pexcheck", P.check_texts(gds(cell), cell, text, CFG))):
        got = {r.net: r for r in got}
        print(how, "\n" + P.table(list(got.values()), REL))
        for net in CASES["signal"][cell]:
            assert not got[net].ok and got[net].diff < -REL, f"{how}: {cell} {net} passed"


@pytest.mark.parametrize("factor", CASES["scale"])
@pytest.mark.parametrize("cell,net", NETS)
def test_one_net_scaled_fails(cell, net, factor):
    got = run_copy(cell, scale_net(spice(cell), net, factor), f"scaled_{cell}_{net}_{factor}")
    r = got[net]
    assert r.magic == pytest.approx(rows(cell)[net].magic * factor, rel=1e-6, abs=0)
    assert not r.ok
    assert (r.diff > REL) if factor < 1 else (r.diff < -REL)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("inside", [True, False])
def test_tolerance_edges(cell, sign, inside):
    m = CASES["edge_margin"]
    t = sign * (REL - m if inside else REL + m)        # (mine - Magic) / Magic wanted
    net = CASES["edge_nets"][cell]
    base = rows(cell)[net]
    magic = base.mine / (1 + t)
    # the comparison function
    assert P.within(base.mine, magic, REL) is inside
    # the whole check: the net's capacitors scaled so that Magic's total is `magic`
    got = run_copy(cell, scale_net(spice(cell), net, magic / base.magic),
                   f"edge_{cell}_{sign}_{inside}")[net]
    assert got.diff == pytest.approx(t, abs=1e-6)
    assert got.ok is inside


def test_comparison_function_edges():
    m = CASES["edge_margin"]
    for sign in (1, -1):
        assert P.within(1.0 * (1 + sign * (REL - m)), 1.0, REL)
        assert not P.within(1.0 * (1 + sign * (REL + m)), 1.0, REL)
    assert not P.within(0.0, 0.0, REL) and not P.within(1e-15, -1e-15, REL)


def garble(text, case):
    op = case["op"]
    lines = text.splitlines()
    caps = [i for i, l in enumerate(lines) if re.match(r"C\d+ ", l)]
    if op == "suffix_first_cap":
        lines[caps[0]] += case["text"]
    elif op == "drop_last_token_first_cap":
        lines[caps[0]] = " ".join(lines[caps[0]].split()[:-1])
    elif op == "cut_from":
        lines = lines[:next(i for i, l in enumerate(lines) if l.startswith(case["text"]))]
    elif op == "keep_lines":
        lines = lines[:case["count"]]
    elif op == "rename_subckt":
        lines = [re.sub(r"^(\.subckt )\S+", r"\g<1>" + case["text"], l) for l in lines]
    elif op == "insert_line":
        lines.insert(caps[0], case["text"])
    elif op == "empty":
        lines = []
    elif op == "drop_caps_of":
        lines = [l for i, l in enumerate(lines)
                 if i not in caps or case["net"] not in l.split()[1:3]]
    elif op == "rename_net":
        lines = [" ".join(case["to"] if t == case["net"] else t for t in l.split()) for l in lines]
    else:
        raise ValueError(f"unknown damage {op}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", list(CASES["garbled"]) + [
    n for n, c in CASES["missing"].items() if c["op"] != "drop_label"])
def test_damaged_netlist_is_an_error(name, capsys):
    case = CASES["garbled"].get(name) or CASES["missing"][name]
    cell = case["cell"]
    text = garble(spice(cell), case)
    with pytest.raises(P.PexError, match=re.escape(case["error"])):
        run_copy(cell, text, f"damaged_{name}")
    # the command line: exit 2 and the message, no table
    d = RUN / f"damaged_{name}"
    code = P.main([cell, "--netlist-dir", str(d), "--gds-dir", str(gds(cell).parent)])
    out = capsys.readouterr()
    assert code == 2 and case["error"] in out.err and "within tolerance" not in out.out


def test_gds_without_a_label_is_an_error():
    case = CASES["missing"]["gds_without_label_B"]
    cell, net = case["cell"], case["net"]
    lay = db.Layout()
    lay.read(str(gds(cell)))
    gone = 0
    for li in lay.layer_indexes():
        shapes = lay.cell(cell).shapes(li)
        for s in list(shapes.each()):
            if s.is_text() and s.text.string == net:
                shapes.erase(s)
                gone += 1
    assert gone, f"{cell}.gds has no label {net}"
    d = fresh("gds_without_label")
    lay.write(str(d / f"{cell}.gds"))
    with pytest.raises(P.PexError, match=re.escape(case["error"])):
        P.check(cell, CFG, gds_dir=d, netlist_dir=spice_dir())


def spice_dir():
    return REPO / CFG["netlist_dir"]


def test_a_net_missing_from_either_side_of_the_comparison():
    with pytest.raises(P.PexError, match=r"nets on one side only: B \(GDS\)"):
        P.compare("c", {"A": 1e-15}, {"A": 1e-15, "B": 1e-15}, REL)
    with pytest.raises(P.PexError, match=r"nets on one side only: B \(netlist\)"):
        P.compare("c", {"A": 1e-15, "B": 1e-15}, {"A": 1e-15}, REL)


def test_missing_gds_or_netlist_is_an_error(capsys):
    empty = fresh("empty")
    with pytest.raises(P.PexError, match="hvinv_1.gds does not exist"):
        P.check("hvinv_1", CFG, gds_dir=empty, netlist_dir=spice_dir())
    with pytest.raises(P.PexError, match="hvinv_1.spice does not exist"):
        P.check("hvinv_1", CFG, gds_dir=gds("hvinv_1").parent, netlist_dir=empty)
    assert P.main(["hvinv_1", "--gds-dir", str(empty)]) == 2
    assert "does not exist" in capsys.readouterr().err
    with pytest.raises(P.PexError, match="has no cell 'nosuchcell'"):
        P.extract(gds("hvinv_1"), "nosuchcell", P.kit_layers())


def kit_file(*parts):
    return need(P.kit_dir().joinpath(*parts))


@pytest.mark.parametrize("edit,error", [
    (lambda s: re.sub(r"(?m)^ defaultsidewall\s+allm1 .*\n", "", s, count=1),
     "lacks [('defaultsidewall', 'm1')]"),
    (lambda s: re.sub(r"(?m)^( defaultoverlap\s+allm1 metal1 allpoly active)\s+\S+",
                      r"\1 7x8", s, count=1), "cannot read the rule"),
    (lambda s: s.replace("variants ()\n", "variants (x)\n"), "no 'variants ()' section"),
    (lambda s: s.replace(" sidehalo", " #sidehalo"), "sidehalo"),
])
def test_garbled_kit_rules_are_an_error(edit, error):
    text = kit_file("magic", "ihp-sg13g2-extract.tech").read_text()
    bad = edit(text)
    assert bad != text
    d = fresh("rules")
    (d / "extract.tech").write_text(bad)
    with pytest.raises(P.PexError, match=re.escape(error)):
        P.read_rules(d / "extract.tech")


def test_missing_kit_layer_or_config_is_an_error():
    defs = kit_file("klayout", "tech", "lvs", "rule_decks", "layers_definitions.lvs").read_text()
    d = fresh("kitlayers")
    (d / "layers.lvs").write_text(re.sub(r"(?m)^via1_drw\s*=.*$", "", defs))
    with pytest.raises(P.PexError, match="no layer \\['via1_drw'\\]"):
        P.kit_layers(d / "layers.lvs")
    (d / "gate.yaml").write_text("corners: {}\n")
    with pytest.raises(P.PexError, match="no 'pex' section"):
        P.load_config(d / "gate.yaml")


# ---- the model by hand --------------------------------------------------------------------------

def bars(name, boxes, labels):
    lay = db.Layout()
    lay.dbu = 0.001
    c = lay.create_cell(name)
    layers = P.kit_layers()
    m1, text = lay.layer(*layers["m1"]), lay.layer(*layers["m1_text"])
    for b in boxes:
        c.shapes(m1).insert(db.DBox(*b))
    for t, x, y in labels:
        c.shapes(text).insert(db.DText(t, x, y))
    d = fresh("byhand")
    lay.write(str(d / f"{name}.gds"))
    return d / f"{name}.gds"


def test_isolated_metal1_bar_by_hand():
    r = P.read_rules()
    g, caps = P.my_totals(bars("bar", [(0, 0, 10, 0.5)], [("A", 5, 0.25)]), "bar", CFG)
    want = (r.area["m1"] * 10 * 0.5 + r.perim["m1"] * 21) * 1e-18      # 35.015 x 5 + 39.585 x 21
    assert caps.c == {("A", "VSS"): pytest.approx(want, rel=1e-9, abs=0)}


def test_parallel_metal1_bars_by_hand():
    r = P.read_rules()
    s, L = 0.3, 10.0
    g, caps = P.my_totals(bars("two", [(0, 0, L, 0.5), (0, 0.5 + s, L, 1.0 + s)],
                               [("A", 5, 0.25), ("B", 5, 1.05)]), "two", CFG)
    c, off = r.sidewall["m1"]
    k = CFG["fringe_k"] * r.area["m1"]
    shielded = 2 / math.pi * math.atan(k * s)            # the facing edge's fringe reaches B
    sub = (r.area["m1"] * L * 0.5 + r.perim["m1"] * (L + 1.0) + r.perim["m1"] * L * shielded)
    assert caps.c[("A", "B")] == pytest.approx(c * L / (s + off) * 1e-18, rel=1e-9, abs=0)
    assert caps.c[("A", "VSS")] == pytest.approx(sub * 1e-18, rel=1e-9, abs=0)
    assert caps.c[("B", "VSS")] == pytest.approx(sub * 1e-18, rel=1e-9, abs=0)
