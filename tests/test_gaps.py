"""GAPS.md is the one list of figures not yet met: a table CI prints, each row with an id,
what, target, now."""
from conftest import REPO


def rows():
    lines = (REPO / "GAPS.md").read_text().splitlines()
    head = [i for i, l in enumerate(lines) if l.startswith("| id | what |")]
    assert len(head) == 1, "GAPS.md must hold exactly one table"
    out = []
    for l in lines[head[0] + 2:]:
        if not l.startswith("|"):
            break
        cells = [c.strip() for c in l.strip("|").split("|")]
        out.append(cells)
    return out


def test_gaps_table_is_well_formed():
    ids = set()
    for r in rows():
        assert len(r) == 5 and all(r[:4]), r
        assert r[0] not in ids
        ids.add(r[0])


def test_ci_prints_gaps():
    text = (REPO / "lurdet" / "ci.py").read_text()
    assert "GAPS.md" in text and "print_gaps()" in text


def used_ids():
    """{id: item} of the '## Ids' table: every id ever given."""
    lines = (REPO / "GAPS.md").read_text().splitlines()
    at = [i for i, l in enumerate(lines) if l.strip() == "## Ids"]
    assert len(at) == 1, "GAPS.md must hold one '## Ids' section"
    out = {}
    for l in lines[at[0] + 1:]:
        if l.startswith("| G"):
            k, item = [c.strip() for c in l.strip("|").split("|")][:2]
            assert k not in out, f"id {k} listed twice"
            out[k] = item
    return out


def id_problems(rows, used):
    """What is wrong with the table's ids against the list of ids ever given: an id not on the
    list, or a row whose item is not the one the list names for its id (its first words)."""
    out = []
    for r in rows:
        if r[0] not in used:
            out.append(f"{r[0]} is not in the '## Ids' list")
        elif used[r[0]].split(":")[0].split(" (")[0].lower()[:24] not in r[1].lower():
            out.append(f"{r[0]} names '{r[1][:40]}', the list gives it to '{used[r[0]]}'")
    return out


def test_ids_are_never_reused():
    assert id_problems(rows(), used_ids()) == []
    assert len(used_ids()) >= 12
    # every id ever given stays in the list: G1 up to the highest, none missing (a met row's id
    # is kept there, so that it is never given again)
    nums = sorted(int(k[1:]) for k in used_ids())
    assert nums == list(range(1, nums[-1] + 1)), nums


def test_a_reused_id_is_caught():
    used = {"G3": "deep LVS of the routed block (met)", "G8": "hvdetffs_1 static supply current"}
    ok = [["G8", "hvdetffs_1 static supply current: ...", "t", "n", "s"]]
    assert id_problems(ok, used) == []
    reused = [["G3", "hvdetffs_1 static supply current: ...", "t", "n", "s"]]
    assert id_problems(reused, used)
    new = [["G12", "something new", "t", "n", "s"]]
    assert id_problems(new, used)


def test_phase_2_is_listed_while_not_built():
    """The mission's phase 2 (the clock-gated flop and its shift-register block) is a row until
    a clock-gated seq cell is in tech/cells.txt."""
    from lurdet import tech
    text = " ".join(r[1] for r in rows())
    if "hvdetffcg_1" not in tech.cells():
        assert "hvdetffcg_1" in text and "shift-register block" in text


def test_an_unbuilt_cell_is_a_listed_miss_only_while_gaps_names_it():
    """conftest.unbuilt_listed: a cell folder not in tech/cells.txt passes only while an open row
    names it with 'no layout' in its 'now' column; without the row, or with the words elsewhere, it
    fails."""
    import pytest
    from conftest import unbuilt_listed
    row = "| G99 | the flop hvdetffzz_1 | built | no layout: a recipe in progress | issue 0 |"
    assert unbuilt_listed("hvdetffzz_1", gaps=row) == row
    for text in ("", row.replace("hvdetffzz_1", "hvdetffyy_1"),
                 "| G99 | the flop hvdetffzz_1, no layout | built | a recipe | issue 0 |",
                 row.replace("| issue 0 |", "")):
        with pytest.raises(pytest.fail.Exception, match="hvdetffzz_1"):
            unbuilt_listed("hvdetffzz_1", gaps=text)
