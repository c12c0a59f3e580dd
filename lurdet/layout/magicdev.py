"""Drive Magic's SG13G2 device generators from Python.

Magic writes every file into its current folder and names generated cells by a hash, so each
call runs in its own folder and renames each device before writing its GDS."""
import shutil
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import kit
from ..verify.common import ToolError, require, run

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


@dataclass(frozen=True)
class Device:
    name: str      # instance name in the schematic, e.g. MN0
    kind: str      # nmos or pmos
    w: float       # width of one finger, um (Magic's w; total = w x nf)
    l: float       # length, um
    nf: int = 1

    @property
    def model(self):
        return MODELS[self.kind]

    def tcl(self, cellname):
        # No vias (their Metal2 fails M2.d), no top/bottom gate contacts (they hit the rails),
        # no guard ring: the row provides wells and taps.
        return (f"set g [magic::gencell_makecell sg13g2::{self.model} w {self.w:.3f} l {self.l:.3f} "
                f"nf {self.nf} m 1 guard 0 topc 0 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0]\n"
                f"load $g\ncellname rename $g {cellname}\nsave {cellname}\n"
                f"gds write {cellname}.gds\n")


def generate(devices, run_dir, prefix):
    """Make each device with Magic; return {device name: klayout.db.Layout}."""
    require("magic")
    k = kit()
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    names = {d.name: f"{prefix}_{d.name}".lower() for d in devices}
    script = "".join(d.tcl(names[d.name]) for d in devices) + "quit -noprompt\n"
    (run_dir / "gen.tcl").write_text(script)
    rc = run(["magic", "-dnull", "-noconsole", "-rcfile", k.magicrc], run_dir, run_dir / "magic.out",
             env=k.env(), stdin=script)
    out = {}
    for d in devices:
        gds = run_dir / f"{names[d.name]}.gds"
        if not gds.exists():
            raise ToolError(f"Magic did not make device {d.name} ({d.model} w={d.w} l={d.l}); "
                            f"exit {rc}, see {run_dir}/magic.out")
        lay = db.Layout()
        lay.read(str(gds))
        out[d.name] = lay
    return out
