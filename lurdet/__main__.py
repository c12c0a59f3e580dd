"""python -m lurdet kitcheck | pex CELL OUT | rc-bound CELL...

rc-bound: per cell, the net with the largest R x C that the capacitance-only extraction leaves
out (lurdet.verify.pex.rc_bound), against tech/spec.yaml pex.max_rc_ps; exit 1 past it."""
import sys

from .kit import KitError, kit
from .verify.common import ToolError


def main(argv):
    try:
        kit()
        if argv[:1] == ["kitcheck"]:
            print(f"kit: {kit().name} at {kit().root}")
            return 0
        if argv[:1] == ["pex"] and len(argv) == 3:
            import shutil
            from pathlib import Path
            from . import REPO
            from .verify import pex
            cell, out = argv[1], Path(argv[2])
            net = pex(REPO / "build" / "gds" / f"{cell}.gds", cell, REPO / "build" / "run" / "pex" / cell)
            out.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(net, out)
            return 0
        if argv[:1] == ["rc-bound"] and len(argv) >= 2:
            from . import REPO, tech
            from .verify.pex import check_rc_bound, rc_bound, rc_line
            limit, fail = tech.spec()["pex"]["max_rc_ps"], 0
            for cell in argv[1:]:
                b = rc_bound(REPO / "build" / "gds" / f"{cell}.gds", cell,
                             REPO / "build" / "run" / "rc_bound" / cell)
                print(rc_line(cell, b, limit))
                try:
                    check_rc_bound(b, limit)
                except ToolError as e:
                    print(f"{cell}: FAIL {e}")
                    fail = 1
            return fail
    except (KitError, ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(__doc__, file=sys.stderr)
    return 2


sys.exit(main(sys.argv[1:]))
