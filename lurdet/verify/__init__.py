"""One small interface to every sign-off tool, as OpenRAM's verify keeps it.

    drc(gds, top, run_dir)            -> DrcResult   (kit run_drc.py --no_density, extra rules on)
    lvs(gds, cdl, top, run_dir, deep) -> LvsResult   (kit run_lvs.py, Status read from its log)
    pex(gds, top, run_dir)            -> Path        (Magic: capacitance-only ngspice netlist)
    sim(deck, run_dir)                -> SimResult   (ngspice -b, one thread, kit .spiceinit)

Each raises ToolError with a clear message when the tool is missing or fails to run at all;
a design that fails the check is a result, not an exception.
"""
from .common import ToolError, require
from .drc import DrcResult, drc
from .lvs import LvsResult, lvs
from .pex import pex
from .sim import SimResult, sim

__all__ = ["ToolError", "require", "drc", "DrcResult", "lvs", "LvsResult", "pex", "sim", "SimResult"]
