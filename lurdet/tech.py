"""The row (tech/row.yaml), the rule numbers (tech/rules.yaml) and the sign-off spec (tech/spec.yaml)."""
import math
from functools import lru_cache

import yaml

from . import REPO

TECH = REPO / "tech"


@lru_cache(None)
def row():
    return yaml.safe_load((TECH / "row.yaml").read_text())


@lru_cache(None)
def rules():
    return yaml.safe_load((TECH / "rules.yaml").read_text())


@lru_cache(None)
def spec():
    return yaml.safe_load((TECH / "spec.yaml").read_text())


class SpecError(ValueError):
    """tech/spec.yaml lacks an entry a bench reads (no bench has a default of its own)."""


def spec_entry(section, key):
    """tech/spec.yaml `section`.`key`; a missing section or key is a SpecError naming it."""
    sec = spec().get(section)
    if not isinstance(sec, dict):
        raise SpecError(f"tech/spec.yaml has no '{section}' section (wanted: {section}.{key})")
    if key not in sec:
        raise SpecError(f"tech/spec.yaml {section} has no '{key}'")
    return sec[key]


def seq_contract(key):
    """An entry of tech/spec.yaml seq_contract: the double-edge flops' Liberty contract that the
    characterizer, the independent bench and the sequential gate share."""
    return spec_entry("seq_contract", key)


def rule(name):
    return rules()[name]


def site():
    return row()["site"]


def corners():
    return row()["corners"]


def tap_distance():
    """Max centre-to-centre distance of tap cells in a row, from LU.a / LU.b."""
    r = row()
    w = r["site"]["width"]
    lu = min(rule(n) for n in r["tap"]["rule"])
    return math.floor(round((2 * lu - 2 * w) / w, 6)) * w


def body_ties():
    """{body pin: the rail it is tied to at the block level}, in pin order: the NWell pin (pMOS
    bodies) to VDD, then the p-substrate pin (nMOS bodies) to VSS (tech/row.yaml body)."""
    r = row()
    return {r["body"]["nwell"]: r["rails"]["vdd"], r["body"]["pwell"]: r["rails"]["vss"]}


def snap(v, grid=0.005):
    return round(round(v / grid) * grid, 4)


@lru_cache(None)
def cell(name):
    p = REPO / "cells" / name / "cell.yaml"
    if not p.exists():
        raise KeyError(f"unknown cell '{name}' (no {p.relative_to(REPO)})")
    return yaml.safe_load(p.read_text())


def cells():
    """Every cell of the library, in the order of tech/cells.txt."""
    return [c.strip() for c in (TECH / "cells.txt").read_text().split() if c.strip()]
