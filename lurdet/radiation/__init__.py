"""Single-event figures of the flops.

    python -m lurdet.radiation.qcrit     critical charge of every storage node (build/reports/qcrit.json)
    python -m lurdet.radiation.report    reports/radiation.md from qcrit.json and the layout's node pairs

Modules: qcrit (the strike bench and its bisection), report (the Markdown report), spacing (the
sensitive node pairs of a layout: `spacing.pairs(cell, gds_path=None)`).
"""


class RadError(RuntimeError):
    """Bad input to the radiation benches (unknown cell, no storage map, malformed netlist,
    missing tool, a node that the netlist lacks...)."""
