"""Damaged inputs for the extraction's test (tests/test_pex.py), written by the test into its
run folder: a GDS no reader can take, and copies of the kit's Magic extraction rules with the
capacitance section removed or with a line the closed forms cannot read."""
from pathlib import Path

from tests.cases.pex import layouts


def garbled_gds(out):
    """The isolated line's GDS cut off inside its header record."""
    good = layouts.iso(Path(out).with_name(Path(out).stem + ".good.gds"))
    Path(out).write_bytes(Path(good).read_bytes()[:10])
    return out


def rules_without_section(src, out, section="variants ()"):
    """The extraction rules with the line `section` and everything up to the next `variants`
    line left out."""
    keep, skip = [], False
    for line in Path(src).read_text().splitlines(keepends=True):
        if line.strip() == section:
            skip = True
            continue
        if skip and line.strip().startswith("variants"):
            skip = False
        if not skip:
            keep.append(line)
    if not skip and len(keep) == len(Path(src).read_text().splitlines()):
        raise ValueError(f"{src} has no line '{section}'")
    Path(out).write_text("".join(keep))
    return out


def rules_with_line(src, out, line, after="defaultareacap     allm1 metal1"):
    """The extraction rules with `line` put after the first line that starts with `after`."""
    text = Path(src).read_text().splitlines(keepends=True)
    for i, t in enumerate(text):
        if t.strip().startswith(after):
            text.insert(i + 1, line.rstrip("\n") + "\n")
            Path(out).write_text("".join(text))
            return out
    raise ValueError(f"{src} has no line starting '{after}'")
