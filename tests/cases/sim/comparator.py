"""Damaged copies of a clock-gated flop's extraction (tests/cases/sim/damages.yaml
comparator_stuck_*): the D-versus-Q comparator's output stuck.  Written by tests/test_sim_seqcases.py
to build/run; never a netlist of the library."""
import re

from lurdet.simgate import netlist as nl


def as_instances(cdl):
    """A hand schematic's M lines as X lines (the extraction's form) for nl.devices."""
    return re.sub(r"^M", "X", cdl, flags=re.M)


def nets(text, cell, clock="CLK"):
    """(EN, ENB) of `cell`, found by their devices: the two nets gating the devices whose channel
    is on the clock pin (the phase latch's and the clock latch's transmission gates); EN is the
    one driven by a device gated by the other (the inverter EN = !ENB), ENB the AOI22's output."""
    devs = nl.devices(text, cell)
    on_clk = [d for d in devs if clock in (d["nets"]["d"], d["nets"]["s"])]
    gates = sorted({d["nets"]["g"] for d in on_clk} - {clock})
    if len(gates) != 2:
        raise ValueError(f"{cell}: the devices on {clock} are gated by {gates}, not two nets")
    a, b = gates

    def drives(x, y):
        return any(d["nets"]["g"] == y and x in (d["nets"]["d"], d["nets"]["s"]) for d in devs)

    if drives(a, b) and not drives(b, a):
        return a, b
    if drives(b, a) and not drives(a, b):
        return b, a
    raise ValueError(f"{cell}: neither of {gates} is the inverse of the other")


def stuck(text, cell, rail):
    """(damaged text, devices changed): every device gate on ENB (the comparator's output, the
    inverter making EN among them) moved to `rail`: VDD holds the clock gated (EN = 0, ENB = 1:
    stuck disabling), VSS holds it enabled (EN = 1, ENB = 0: stuck enabling).  The AOI22 still
    drives the ENB net, which no gate reads any more."""
    _, enb = nets(text, cell)
    names = {d["name"] for d in nl.devices(text, cell) if d["nets"]["g"] == enb}
    out = [f"* DELIBERATE TEST BUG: {cell}'s comparator output ENB ({enb}) stuck at {rail}: every",
           f"* device gate on it moved to {rail}.  A damaged copy for a test; not the cell."]
    n = 0
    for line in text.splitlines():
        tok = line.split(" ")
        if tok and tok[0] in names:
            tok[2] = rail                        # X d g s b model ...
            line = " ".join(tok)
            n += 1
        out.append(line)
    if n != len(names):
        raise ValueError(f"{cell}: {len(names)} devices on {enb}, {n} lines changed")
    return "\n".join(out) + "\n", n
