"""The README's row table is the one tech/row.yaml gives, and its two commands are the ones
.ci/run and the Makefile use."""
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
