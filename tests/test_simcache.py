"""lurdet.verify.sim's deck cache (issue 16: where two gates run the same deck, one runs it and
both read its log): a deck run again is read from the cache with the same measures; a change of
the deck, of a file it includes, or of a kit model file it reaches through .lib runs it again; a
run that failed is not kept; an included file that cannot be found, or LURDET_SIM_CACHE=0, runs
every time."""
import importlib
import os

import pytest

from lurdet.verify import ToolError

vsim = importlib.import_module("lurdet.verify.sim")

DECK = """* cache case
.include {inc}
v1 a 0 1
xr a b divider
r2 b 0 1k
.tran 1n 10n
.meas tran vb find v(b) at=5n
.end
"""
SUB = """.subckt divider a b
r1 a b {r}
.ends
"""


@pytest.fixture
def case(tmp_path, monkeypatch):
    monkeypatch.setattr(vsim, "CACHE", tmp_path / "cache")
    monkeypatch.delenv("LURDET_SIM_CACHE", raising=False)
    inc = tmp_path / "divider.spice"
    inc.write_text(SUB.format(r="1k"))
    return tmp_path, inc


def counts():
    return vsim.runs(), vsim.hits()


def test_the_same_deck_is_read_back(case):
    tmp, inc = case
    deck = DECK.format(inc=inc)
    r0 = counts()
    a = vsim.sim(deck, tmp / "one", "d")
    r1 = counts()
    b = vsim.sim(deck, tmp / "two", "d")
    r2 = counts()
    assert (r1[0] - r0[0], r1[1] - r0[1]) == (1, 0)
    assert (r2[0] - r1[0], r2[1] - r1[1]) == (0, 1)
    assert a.measures == b.measures and a.measures["vb"] == pytest.approx(0.5, rel=1e-6, abs=0)
    assert (tmp / "two" / "d.out").read_text() == (tmp / "one" / "d.out").read_text()


def test_a_changed_deck_or_include_runs_again(case):
    tmp, inc = case
    deck = DECK.format(inc=inc)
    vsim.sim(deck, tmp / "a", "d")
    r0 = counts()
    vsim.sim(deck.replace("r2 b 0 1k", "r2 b 0 3k"), tmp / "b", "d")
    assert counts()[0] - r0[0] == 1
    inc.write_text(SUB.format(r="3k"))
    os.utime(inc, ns=(1, 1))
    r1 = counts()
    m = vsim.sim(deck, tmp / "c", "d").measures
    assert counts()[0] - r1[0] == 1 and m["vb"] == pytest.approx(0.25, rel=1e-6, abs=0)


def test_a_failed_run_is_not_kept(case):
    tmp, inc = case
    bad = DECK.format(inc=inc).replace("xr a b divider", "xr a b nosuchsubckt")
    for d in ("a", "b"):
        r0 = counts()
        with pytest.raises(ToolError):
            vsim.sim(bad, tmp / d, "d")
        assert counts()[0] - r0[0] == 1
    assert not any((tmp / "cache").glob("*.out")) if (tmp / "cache").exists() else True


def test_no_cache_without_the_included_file_or_when_turned_off(case, monkeypatch):
    tmp, inc = case
    deck = DECK.format(inc=inc)
    assert vsim.cache_key(DECK.format(inc=tmp / "missing.spice"), tmp, "", tmp) is None
    vsim.sim(deck, tmp / "a", "d")
    monkeypatch.setenv("LURDET_SIM_CACHE", "0")
    r0 = counts()
    vsim.sim(deck, tmp / "b", "d")
    assert counts()[0] - r0[0] == 1 and counts()[1] == r0[1]


def test_a_kit_model_file_counts(case, tmp_path):
    """.lib names a file of the model folder: the key follows its content and every file's size
    and time in that folder (the corner library includes them)."""
    models = tmp_path / "models"
    models.mkdir()
    (models / "corner.lib").write_text(".lib tt\n.include cards.lib\n.endl tt\n")
    (models / "cards.lib").write_text("* cards v1\n")
    deck = "* k\n.lib corner.lib tt\n.end\n"
    k1 = vsim.cache_key(deck, tmp_path / "run", "init", models)
    assert k1 is not None and k1 == vsim.cache_key(deck, tmp_path / "run", "init", models)
    (models / "cards.lib").write_text("* cards v2, longer\n")
    vsim._DIGESTS.clear()
    assert vsim.cache_key(deck, tmp_path / "run", "init", models) != k1
    assert vsim.cache_key(deck, tmp_path / "run", "other init", models) != \
        vsim.cache_key(deck, tmp_path / "run", "init", models)


@pytest.mark.parametrize("cmd", ["wrdata wave.txt v(b)", "write out.raw", "print v(b) > out.txt",
                                 "echo done > flag"])
def test_a_deck_that_writes_a_file_is_not_cached(case, cmd):
    """Its log is not all it leaves: run again every time (the file is written again)."""
    tmp, inc = case
    deck = DECK.format(inc=inc).replace(".end", f".control\nrun\n{cmd}\n.endc\n.end")
    assert vsim.cache_key(deck, tmp, "", tmp) is None
    plain = DECK.format(inc=inc).replace(".end", ".control\nrun\nprint v(b)\n.endc\n.end")
    assert vsim.cache_key(plain, tmp, "", tmp) is not None
