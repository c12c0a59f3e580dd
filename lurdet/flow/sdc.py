"""The block SDC, written from tech/spec.yaml (the one source of clock, derates and limits).

    python -m lurdet.flow.sdc OUT.sdc

The clock is a real one on the block's clock port (spec clock.port).  The register's flops
take their state on both edges, so both edges launch and capture: the input and output delays
are given after (before) the rising edge and, with -clock_fall -add_delay, the falling edge,
and OpenSTA times each flop-to-flop path over the half period from the DETFFs' rising_edge /
falling_edge and setup_/hold_rising / _falling arcs (KIT-NOTES).  The clock is ideal here; the
flow propagates it after clock_tree_synthesis.

Numbers are in the Liberty's units: ns and pF (tests/test_spec.py checks the Liberty's)."""
import sys
from pathlib import Path

from .. import REPO, tech

SDC = REPO / "block" / "chain.sdc"


def _n(v):
    return f"{float(v):.3f}"


def sdc(spec=None):
    s = spec or tech.spec()
    try:
        c, d, lim = s["clock"], s["derates"], s["limits"]
        name, port = c["name"], c["port"]
        inputs = "[all_inputs -no_clocks]"
        lines = [
            "# block SDC: written by lurdet.flow.sdc from tech/spec.yaml, do not edit (ns, pF)",
            "# both clock edges launch and capture (double-edge flops): delays on each edge",
            f"create_clock -name {name} -period {_n(c['period_ns'])} [get_ports {port}]",
            f"set_clock_uncertainty {_n(c['uncertainty_ns'])} [get_clocks {name}]",
            f"set_input_delay {_n(c['input_delay_ns'])} -clock {name} {inputs}",
            f"set_input_delay {_n(c['input_delay_ns'])} -clock {name} -clock_fall -add_delay "
            f"{inputs}",
            f"set_output_delay {_n(c['output_delay_ns'])} -clock {name} [all_outputs]",
            f"set_output_delay {_n(c['output_delay_ns'])} -clock {name} -clock_fall -add_delay "
            f"[all_outputs]",
            f"set_input_transition {_n(c['input_transition_ns'])} [all_inputs]",
            f"set_load {_n(c['output_load_pf'])} [all_outputs]",
            f"set_timing_derate -early -cell_delay {_n(d['early'])}",
            f"set_timing_derate -late -cell_delay {_n(d['late'])}",
            f"set_max_transition {_n(lim['max_transition_ns'])} [current_design]",
            f"set_max_fanout {int(lim['max_fanout'])} [current_design]",
        ]
    except (KeyError, TypeError) as e:
        raise ValueError(f"tech/spec.yaml lacks {e} (clock with its port, derates and limits "
                         f"are required)")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text = sdc()
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    Path(argv[0]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[0]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
