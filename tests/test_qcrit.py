"""The radiation gate: the critical charge of every storage node of every flop
(lurdet.radiation.qcrit, build/reports/qcrit.json from `make radiation`), checked by the
independent bench (indep/qcrit.py), and reports/radiation.md regenerated from it.

1. Complete: every seq cell of tech/cells.txt has a storage map; qcrit.json holds a figure or a
   stated bound for every (node, CLK level, stored value) of every flop's map, and the kit's
   sg13g2_dfrbp_1, at typ and slow, made under the engine's present settings; every flop's
   weakest node has a figure.
2. The bisection's limits, on hvdetffs_1's weakest node at typ (its figure Q from qcrit.json),
   both ends only: a range [0.9 Q, 1.1 Q] gives a figure (just inside), [0.5 fC, 0.9 Q] gives
   "> hi" and [1.1 Q, 200 fC] "< lo" (just past).  Bad input: a storage node the netlist lacks,
   an unknown cell, a cell that is no flop or has no storage map, a malformed netlist, no
   ngspice on PATH (the CLI's `error:` and exit 2), a node that holds no state (a wrong map).
3. The independent bench: for each flop and corner, its weakest node does not upset at 0.9 x
   Qcrit and upsets at 1.1 x Qcrit.  Damaged copies of qcrit.json fail it: every figure of a
   flop and corner halved or doubled (a charge-scale error), the weakest node's figure halved.
4. Damaged extraction: hvdetffs_1 with node 4 cut from MP2 (tests/test_sim_seq.py's recipe,
   tests/cases/sim/damages.yaml cut_node4): n3 and nq with CLK low give other results than the
   good cell's.
5. reports/radiation.md: regenerated from qcrit.json its Qcrit tables equal the committed copy
   (numbers within one bisection bracket either way); its spacing tables are
   lurdet.radiation.spacing's pairs.
Cost on one core: about 10 ngspice runs of 2 to 4 instances (2) and (4), one run of 3 instances
per flop and corner (3), two more for the damaged copies: about 40 s.
"""
import copy
import json
import os
import re
import subprocess
import sys

import pytest

from conftest import BUILD, REPO, need
from lurdet import tech
from lurdet.radiation import RadError
from lurdet.radiation import qcrit as q
from lurdet.radiation import report as rep
from indep import qcrit as iq

JSON = BUILD / "reports" / "qcrit.json"
RUN = BUILD / "run" / "radiation" / "tests"
CORNERS = list(tech.corners())
FLOPS = q.seq_flops()


@pytest.fixture(scope="module")
def data():
    need(JSON)
    return json.loads(JSON.read_text())


def figure(data, cell, corner):
    return q.weakest(data["cells"][cell]["corners"][corner]["least"])


# ---- 1. complete ---------------------------------------------------------------------------------

def test_every_seq_cell_has_a_storage_map():
    seq = [c for c in tech.cells() if tech.cell(c).get("kind") == "seq"]
    assert seq
    for c in seq:
        assert tech.cell(c).get("storage"), f"{c}: no storage map in cells/{c}/cell.yaml"
        f = q.flop(c)                       # the map's nodes are nodes of the extraction
        assert f.storage == q.check_storage(c, tech.cell(c)["storage"], c)
    assert FLOPS == seq + [q.KIT_REF]


def test_settings_are_the_engines(data):
    s = data["settings"]
    now = q.settings()
    assert s == json.loads(json.dumps(now)), "qcrit.json is stale: run `make radiation`"
    assert s["range_fc"] == [0.5, 200.0] and s["steps"] == 8 and s["scale"] == "log"
    assert s["strike_times_ns"][0] < 0.083 and s["strike_times_ns"][-1] == pytest.approx(2.5833, abs=1e-3)
    assert s["tf_ps"] == [20.0, 50.0, 100.0]
    # the bench states the same conditions on its own
    iq.check_settings(data, JSON)


@pytest.mark.parametrize("cell", FLOPS)
@pytest.mark.parametrize("corner", CORNERS)
def test_every_storage_node_has_a_figure(data, cell, corner):
    assert cell in data["cells"], f"{cell} is not in qcrit.json"
    r = data["cells"][cell]["corners"][corner]
    f = q.flop(cell)
    s = data["settings"]
    bases = sorted(q.searches(f))
    assert sorted((x["node"], x["phase"], x["stored"]) for x in r["levels"]) == bases
    for x in r["levels"]:
        assert abs(x["level_v"] - x["other_v"]) >= q.MIN_SPLIT * r["vdd"]
        assert x["pull"] == ("down" if x["level_v"] > x["other_v"] else "up")
    # every (node, CLK level, IQ) at every strike time with the time sweep's tf
    got = {(n["node"], n["phase"], n["stored"], n["t_after_ns"], n["tf_ps"]) for n in r["nodes"]}
    tf0 = s["seed"]["tf_ps"]
    want = {(n, p, iq, t, tf0) for n, p, iq in bases for t in s["strike_times_ns"]}
    assert want <= got
    res = s["resolution"]
    for n in r["nodes"]:
        assert n["state"] in ("figure", "pruned", "below", "above"), n
        a, b = n["bracket_fc"]
        if n["state"] == "figure":
            assert n["qcrit_fc"] == b and b / a <= 1 + res + 1e-4, n
        if n["role"] == "seed" and n["state"] == "figure":
            assert n["trace"][0] == [s["range_fc"][0], False] and n["trace"][1] == [s["range_fc"][1], True]
    # per node: the least is no more than one bracket above any figure or pruned bound
    nodes = sorted({n["node"] for n in r["nodes"]})
    assert sorted(x["node"] for x in r["least"]) == nodes
    for x in r["least"]:
        mine = [n for n in r["nodes"] if n["node"] == x["node"]]
        if x["bound"] == "":
            for n in mine:
                if n["state"] == "figure":
                    assert n["qcrit_fc"] >= x["qcrit_fc"] - 1e-9
                if n["state"] == "pruned":
                    # (figures are stored to 1e-4 fC: the bound's rounding)
                    assert n["qcrit_fc"] * (1 + res) >= x["qcrit_fc"] - 1e-3, (x, n)
    w = q.weakest(r["least"])
    assert w["bound"] == "", f"{cell} @ {corner}: the weakest node has no figure ({w})"
    print(f"{cell} @ {corner}: weakest {w['node']} CLK {w['phase']} IQ {w['stored']} "
          f"{w['t_after_ns']} ns tf {w['tf_ps']} ps {w['qcrit_fc']:.2f} fC; "
          f"{r['ngspice_runs']} runs, {r['seconds']:.1f} s")


def test_cost_is_bounded(data):
    """The stage's instance runs: at most the seeds' (2 + steps each), one probe of every other
    search, and the survivors' descent and bisection (counted, printed)."""
    runs = data["cost"]["ngspice_runs"]
    print(f"qcrit.json: {runs} ngspice runs, {data['cost']['instance_runs']} instance runs, "
          f"{data['cost']['seconds_summed']} s summed, {data['cost']['wall_s']} s wall")
    assert data["cost"]["instance_runs"] <= 6000


# ---- 2. the bisection's limits and bad input --------------------------------------------------------

PORT = "hvdetffs_1"


@pytest.fixture(scope="module")
def weakest_port(data):
    w = figure(data, PORT, "typ")
    assert w["bound"] == ""
    return w


@pytest.mark.parametrize("case", ["inside", "past_hi", "past_lo"])
def test_bisection_limits(weakest_port, case):
    w = weakest_port
    Q = w["qcrit_fc"] * 1e-15
    rng = {"inside": (0.9 * Q, 1.1 * Q), "past_hi": (0.5e-15, 0.9 * Q),
           "past_lo": (1.1 * Q, 200e-15)}[case]
    r = q.run_cell(PORT, "typ", run_root=RUN / f"limits_{case}", q_range=rng, steps=0,
                   only={(w["node"], w["phase"])}, times=[w["t_after_ns"] * 1e-9],
                   tfs=[w["tf_ps"] * 1e-12])
    s = [x for x in r.searches if x.stored == w["stored"]][0]
    rec = s.record()
    print(case, rec)
    assert r.runs <= 3                      # the levels, then both ends
    if case == "inside":
        assert rec["bound"] == "" and rec["qcrit_fc"] == pytest.approx(1.1 * Q * 1e15, rel=1e-3)
    elif case == "past_hi":
        assert rec["bound"] == ">" and rec["qcrit_fc"] == pytest.approx(0.9 * Q * 1e15, rel=1e-3)
    else:
        assert rec["bound"] == "<" and rec["qcrit_fc"] == pytest.approx(1.1 * Q * 1e15, rel=1e-3)


def test_node_not_in_netlist_is_an_error(tmp_path):
    good = need(BUILD / "pex" / f"{PORT}.spice")[0].read_text()
    bad = re.sub(r"(?<![\w.])n1(?=[\s.]|$)", "n1x", good, flags=re.M)
    assert bad != good
    p = tmp_path / f"{PORT}.spice"
    p.write_text(bad)
    with pytest.raises(RadError, match=r"storage node\(s\) \['n1'\]"):
        q.flop(PORT, p)


def test_cell_without_storage_map_is_an_error(monkeypatch):
    meta = copy.deepcopy(tech.cell(PORT))
    del meta["storage"]
    real = tech.cell
    monkeypatch.setattr(tech, "cell", lambda c: meta if c == PORT else real(c))
    with pytest.raises(RadError, match="no `storage:` map"):
        q.flop(PORT)
    meta["storage"] = {"n1": ["hi"]}
    with pytest.raises(RadError, match="not a list of CLK levels"):
        q.flop(PORT)


def test_storage_of_an_internal_clock_is_refused(monkeypatch):
    """A flop whose storage levels are of an internal clock (hvdetffcg_1: storage_clock: C):
    the bench sets CLK only, so it refuses rather than strike in the wrong phase."""
    meta = copy.deepcopy(tech.cell(PORT))
    meta["storage_clock"] = "C"
    real = tech.cell
    monkeypatch.setattr(tech, "cell", lambda c: meta if c == PORT else real(c))
    with pytest.raises(RadError, match="internal clock C"):
        q.flop(PORT)


def test_node_that_holds_no_state_is_an_error(monkeypatch):
    """A wrong map: the rival's CKB (the inverted clock) holds the same level whatever is stored."""
    cell = "hvdetffk_1"
    meta = copy.deepcopy(tech.cell(cell))
    meta["storage"] = {"CKB": ["high"]}
    real = tech.cell
    monkeypatch.setattr(tech, "cell", lambda c: meta if c == cell else real(c))
    with pytest.raises(RadError, match="does not hold the state"):
        q.run_cell(cell, "typ", run_root=RUN / "ckb", steps=0)


def cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "lurdet.radiation.qcrit", *args], cwd=REPO,
                          capture_output=True, text=True, env=env)


@pytest.mark.parametrize("args,msg", [
    (["--cells", "nocell"], "unknown cell 'nocell'"),
    (["--cells", "hvinv_1"], "not a flop"),
    (["--cells", PORT, "--corners", "nocorner"], "unknown corner 'nocorner'"),
    (["--range", "5,1", "--cells", PORT], "0 < lo < hi"),
])
def test_cli_bad_input(args, msg, tmp_path):
    out = tmp_path / "q.json"
    r = cli(*args, "--out", str(out))
    assert r.returncode == 2 and r.stderr.startswith("error:") and msg in r.stderr, r.stderr
    assert not out.exists()


def test_cli_malformed_netlist(tmp_path):
    text = need(BUILD / "pex" / f"{PORT}.spice")[0].read_text()
    p = tmp_path / "cut.spice"
    p.write_text("\n".join(ln for ln in text.splitlines() if not ln.lower().startswith(".ends")))
    r = cli("--cells", PORT, "--netlist", str(p), "--out", str(tmp_path / "q.json"))
    assert r.returncode == 2 and "malformed netlist" in r.stderr, r.stderr
    r = cli("--cells", PORT, "--netlist", str(tmp_path / "none.spice"),
            "--out", str(tmp_path / "q.json"))
    assert r.returncode == 2 and "netlist not found" in r.stderr, r.stderr


def test_cli_missing_ngspice(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))          # python by its full path, no ngspice
    r = cli("--cells", PORT, "--corners", "typ", "--out", str(tmp_path / "q.json"), env=env)
    assert r.returncode == 2 and "ngspice" in r.stderr and r.stderr.startswith("error:"), r.stderr
    assert not (tmp_path / "q.json").exists()


# ---- 3. the independent bench ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", FLOPS)
def test_indep_agrees(data, cell):
    res = iq.check(JSON, cells=[cell], run_dir=RUN / "indep")
    assert len(res) == len(CORNERS)
    for r in res:
        print(r.summary())
        assert r.ok, r.summary()
        assert r.upsets == {0.9: False, 1.1: True}


@pytest.mark.parametrize("what,factor", [("all", 0.5), ("all", 2.0), ("weakest", 0.5)])
def test_indep_catches_a_damaged_figure(data, what, factor, tmp_path):
    """Every figure of a flop and corner halved or doubled (a charge-scale error: I0 against Q),
    or the weakest node's figure alone halved.  (The weakest figure alone doubled is no longer
    the weakest: a bench that checks one node per flop and corner checks another one then.)"""
    cell, corner = "hvdetffk_1", "typ"
    bad = copy.deepcopy(data)
    nodes = bad["cells"][cell]["corners"][corner]["least"]
    w = q.weakest(nodes)
    for n in (nodes if what == "all" else [w]):
        n["qcrit_fc"] = round(n["qcrit_fc"] * factor, 4)
    assert q.weakest(nodes) is w
    p = tmp_path / "qcrit.json"
    p.write_text(json.dumps(bad))
    res = iq.check(p, cells=[cell], corners=[corner],
                   run_dir=RUN / f"indep_damaged_{what}_{factor:g}")
    print(res[0].summary())
    assert not res[0].ok
    # halved: 0.45 and 0.55 x the true Qcrit do not upset; doubled: 1.8 and 2.2 x do
    assert res[0].upsets == ({0.9: False, 1.1: False} if factor < 1 else {0.9: True, 1.1: True})


def test_indep_bad_input(tmp_path):
    p = tmp_path / "q.json"
    p.write_text("{not json")
    with pytest.raises(iq.bench.BenchError, match="not JSON"):
        iq.check(p)
    data = json.loads(need(JSON)[0].read_text())
    data["settings"]["tf_ps"] = 100.0
    p.write_text(json.dumps(data))
    with pytest.raises(iq.bench.BenchError, match="other conditions"):
        iq.check(p)


def test_indep_shares_no_code_with_the_engine():
    text = (REPO / "indep" / "qcrit.py").read_text()
    assert "lurdet" not in re.sub(r'""".*?"""|#.*', "", text, flags=re.S)


# ---- 4. the damaged extraction -----------------------------------------------------------------------

def test_node4_cut_changes_the_figures(data):
    from test_sim_seq import cut_node4, node4_by_devices
    good = need(BUILD / "pex" / f"{PORT}.spice")[0].read_text()
    bad = cut_node4(good, PORT, node4_by_devices(good, PORT), "n4_cut")
    p = RUN / "n4_cut" / f"{PORT}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(bad)
    sel = {("n3", "low"), ("nq", "low")}
    kw = dict(steps=3, only=sel, times=[q.PHASE], tfs=[50e-12])
    r = q.run_cell(PORT, "typ", netlist=p, run_root=RUN / "n4_cut", **kw)
    good = q.run_cell(PORT, "typ", run_root=RUN / "n4_good", **kw)
    was = {s.base: s.record() for s in good.searches}
    differ = []
    for s in r.searches:
        g, b = was[s.base], s.record()
        print(s.key, "good", rep.fig(g), "cut", rep.fig(b), b["bracket_fc"])
        lo, hi = b["bracket_fc"]
        inside = b["bound"] == "" and g["bound"] == "" and lo <= g["qcrit_fc"] <= hi * 1.001
        if g["bound"] != b["bound"] or (b["bound"] == "" and not inside):
            differ.append(s.base)
    # n3 reaches nq only through n4 and MP2: a strike that flips it no longer reaches Q_N; nq,
    # undriven while CLK is low, flips at a small charge
    assert {("n3", "low", 0), ("n3", "low", 1), ("nq", "low", 0), ("nq", "low", 1)} <= set(differ)


# ---- 5. the report ---------------------------------------------------------------------------------------

NUM = re.compile(r"[-+]?\d+\.\d+")


def qcrit_part(text):
    return text.split("\n## Sensitive node pairs")[0]


def same_within(a, b, rel):
    """Line by line: the same words; numbers within rel (a '> hi' bound may meet a figure near hi)."""
    la, lb = a.splitlines(), b.splitlines()
    if len(la) != len(lb):
        return False
    for x, y in zip(la, lb):
        if x == y:
            continue
        sx, sy = NUM.sub("#", x.replace("> ", "")), NUM.sub("#", y.replace("> ", ""))
        if sx != sy:
            return False
        for u, v in zip(NUM.findall(x), NUM.findall(y)):
            if abs(float(u) - float(v)) > max(rel * abs(float(v)), 0.02):
                return False
    return True


def test_report_tables_regenerate(data):
    committed = (REPO / "reports" / "radiation.md").read_text()
    fresh = rep.markdown(data, {})
    tol = 2 * data["settings"]["resolution"]
    assert same_within(qcrit_part(fresh), qcrit_part(committed), tol), \
        "reports/radiation.md: run `make radiation-report` and copy build/reports/radiation.md"


def test_report_compare_catches_a_change():
    text = (REPO / "reports" / "radiation.md").read_text()
    part = qcrit_part(text)
    m = re.search(r"\| (\d+\.\d+) \|", part)
    v = float(m.group(1))
    for f, ok in ((1.02, True), (1.10, False), (0.5, False)):
        moved = part[:m.start(1)] + f"{v * f:.2f}" + part[m.end(1):]
        assert same_within(moved, part, 0.048) == ok, f
    assert not same_within(part.replace("| n1 |", "| n9 |", 1), part, 0.048)


def test_report_regenerates(tmp_path):
    """The whole report, spacing tables included (lurdet.radiation.spacing, branch rad-s)."""
    r = subprocess.run([sys.executable, "-m", "lurdet.radiation.report", str(tmp_path)], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    fresh = (tmp_path / "radiation.md").read_text()
    committed = (REPO / "reports" / "radiation.md").read_text()
    assert same_within(fresh, committed, 2 * q.settings()["resolution"])


# ---- 6. the sweep's search, planted (no ngspice: a model of Qcrit answers the decks) -----------

INST = re.compile(r"^\* instance (\d+): (\S+), CLK (\w+), IQ (\d), strike ([\d.e+-]+) ns after "
                  r"the edge, (?:Q ([\d.e+-]+) fC, tf ([\d.e+-]+) ps|no strike)", re.M)


def fake_sim(model, V=3.3):
    """sim() for run_cell: every instance's output shows the state; a struck one is upset when
    its charge exceeds model(node, phase, iq, t_ns, tf_ps) (fC); a node's level is V x IQ."""
    calls = []

    def sim(text, run_dir, name="deck"):
        calls.append((name, len(INST.findall(text))))
        m = {}
        for k, node, ph, iq, t, qq, tf in INST.findall(text):
            k, iq = int(k), int(iq)
            out = iq * V
            m[f"ob_{k}"] = out
            if qq:
                up = float(qq) > model(node, ph, iq, float(t), float(tf))
                m[f"oa_{k}"] = V - out if up else out
            else:
                m[f"lv_{k}"] = iq * V
        return type("R", (), {"measures": m, "log": "fake"})()
    return sim, calls


TIMES = [0.02e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.5e-9, 1e-9, q.PHASE]


@pytest.mark.parametrize("mirror", [False, True])
def test_sweep_finds_the_least_in_the_middle(monkeypatch, mirror):
    """Qcrit of LA falls to 20 fC at 0.2 ns (the middle of the list) and rises on both sides;
    mirrored, the profile runs the other way over the list (the least at the same middle time,
    the seed's neighbours now the strongest).  tf 100 ps is the weakest there (x 0.9)."""
    ts = [round(t * 1e9, 6) for t in TIMES]
    prof = [40, 33, 26, 20, 27, 35, 45]
    if mirror:
        prof = prof[::-1]

    def model(node, ph, iq, t, tf):
        i = min(range(len(ts)), key=lambda j: abs(ts[j] - t))
        base = prof[i] * (1.0 if iq else 1.3)
        return base * {20: 1.05, 50: 1.0, 100: 0.9}[round(tf)]
    sim, calls = fake_sim(model)
    monkeypatch.setattr(q, "sim", sim)
    r = q.run_cell("hvdetffr_1", "typ", only={("LA", "high")}, times=TIMES, tfs=q.TFS)
    best = r.least[0]
    want_t = ts[prof.index(min(prof))]
    assert best["bound"] == "" and best["t_after_ns"] == want_t and best["tf_ps"] == 100
    assert best["stored"] == 1
    exact = min(prof) * 0.9
    assert exact <= best["qcrit_fc"] <= exact * (1 + q.settings()["resolution"]) + 1e-6
    print(mirror, best, len(calls), sum(n for _, n in calls))


def test_sweep_seed_already_least(monkeypatch):
    """The least at the seed itself: every other search is pruned by its one probe."""
    def model(node, ph, iq, t, tf):
        return 15.0 if (round(t, 4), round(tf), iq) == (0.05, 50, 0) else 60.0
    sim, calls = fake_sim(model)
    monkeypatch.setattr(q, "sim", sim)
    r = q.run_cell("hvdetffr_1", "typ", only={("LA", "high")}, times=TIMES, tfs=q.TFS)
    best = r.least[0]
    assert (best["t_after_ns"], best["tf_ps"], best["stored"]) == (0.05, 50, 0)
    assert 15.0 <= best["qcrit_fc"] <= 15.0 * (1 + q.settings()["resolution"])
    assert all(s.state == "pruned" for s in r.searches if s.role != "seed")


@pytest.mark.parametrize("times,tfs", [
    ([], q.TFS), (TIMES, []), (TIMES[::-1], q.TFS), (TIMES[:3] + TIMES[2:], q.TFS),
    ([-1e-12] + TIMES[1:], q.TFS), (TIMES[:-1] + [q.PHASE * 1.5], q.TFS),
    (TIMES, [50e-12, 20e-12]), (TIMES, [2e-12, 50e-12]), (["0.1n"], q.TFS),
    ([float("nan")], q.TFS)])
def test_garbled_sweep_lists_fail(times, tfs):
    with pytest.raises(RadError):
        q.check_sweep(times, tfs)
    with pytest.raises(RadError):
        q.run_cell("hvdetffr_1", "typ", times=times, tfs=tfs)


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_and_weakest_on_unequal_inputs(order):
    """least_of: the least figure wins whatever the order; a '<' bound before any figure;
    weakest: the same over per-node records."""
    ss = [q.Search("N", "high", 0, t, 50e-12, 1e-15, 1e-15 * v, 3.3, state="figure")
          for t, v in ((0.1e-9, 30.0), (0.2e-9, 20.0), (0.5e-9, 40.0))][::order]
    best = q.least_of(ss, 0.0237)
    assert best["qcrit_fc"] == 20.0 and best["t_after_ns"] == 0.2
    ss2 = ss + [q.Search("N", "low", 1, 1e-9, 20e-12, 0.5e-15, 200e-15, 3.3, state="below")]
    assert q.least_of(ss2[::order], 0.0237)["bound"] == "<"
    recs = [{"node": "A", "bound": "", "qcrit_fc": 12.0}, {"node": "B", "bound": "", "qcrit_fc": 9.0},
            {"node": "C", "bound": ">", "qcrit_fc": 5.0}][::order]
    assert q.weakest(recs)["node"] == "B"
