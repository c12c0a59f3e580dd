"""Single-event (radiation) figures of the flops, measured from their layouts and netlists.

    python -m lurdet.radiation.qcrit     critical charge of every storage node (build/reports/qcrit.json)
    python -m lurdet.radiation.report    reports/radiation.md from qcrit.json and the layout's node pairs
    python -m lurdet.radiation.spacing   sensitive node pairs of each flop's layout (build/reports/spacing.json)

Modules: qcrit (the strike bench and its bisection), report (the Markdown report), spacing (the
sensitive node pairs of a layout: `spacing.pairs(cell, gds_path=None)`).
"""


class RadError(RuntimeError):
    """Bad input to the radiation benches (unknown cell, no storage map, malformed netlist,
    missing tool, a node that the netlist lacks...)."""
