"""The README's row table is the one tech/row.yaml gives, and its two commands are the ones
.ci/run and the Makefile use."""
import re

from conftest import REPO
from lurdet import readme


def test_row_table_is_generated_from_row_yaml():
    text = (REPO / "README.md").read_text()
    assert readme.render(text) == text, "run: python -m lurdet.readme"


def test_two_commands():
    text = (REPO / "README.md").read_text()
    assert "    make          #" in text and "    make test     #" in text
    assert (REPO / ".ci" / "run").read_text().rstrip().endswith("make test")


def test_make_builds_every_view():
    # the user's first command, `make`, writes GDS, extraction, LEF, both Liberty files, the
    # library Verilog and the library CDL into build/ (a dry run that rebuilds all: -B -n)
    import subprocess
    r = subprocess.run(["make", "-B", "-n"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = r.stdout
    for what in ("-m lurdet.layout.build", "-m lurdet pex", "-m lurdet.layout.lef build/lef/",
                 "-m lurdet.char typ build/lib/lurdet_hv_typ_3p30V_25C.lib slow "
                 "build/lib/lurdet_hv_slow_3p00V_125C.lib",
                 "-m lurdet.char.verilog", "-m lurdet.cdl build/cdl/"):
        assert what in out, f"`make` does not run {what!r}"


# a reference document is cited by subject and section, never by its file name or a number
CITE_BAD = re.compile(r"refs? 0\d\d|\b\d{3}_[0-9a-f]{16}\b|keeperless-schmitt-detff\.txt|"
                      r"clock-gated-detff-shift-register\.txt")


def cites_by_name(text):
    """The lines of `text` that cite a reference document by file name or number."""
    return [l for l in text.splitlines() if CITE_BAD.search(l)]


def test_documents_are_cited_by_subject():
    import subprocess
    files = subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True,
                           check=True).stdout.split()
    assert files, "git ls-files listed nothing"
    bad = {f: cites_by_name((REPO / f).read_text(errors="replace"))
           for f in files if (REPO / f).is_file()}
    assert not {f: l for f, l in bad.items() if l}


def test_citation_check_catches_a_file_name_and_a_number():
    number = "0" * 3                  # built here, so that this file itself cites nothing
    assert cites_by_name(f"the port (refs {number}, Fig. 3)")
    assert cites_by_name("see keeperless-schmitt-detff" + ".txt, Sec. II")
    assert not cites_by_name("the keeperless Schmitt-trigger DETFF paper, Sec. II.B")
