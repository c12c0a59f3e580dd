"""Simulation gates on the extracted netlists (build/pex/<cell>.spice).

    functional.check(cell, corner)  extracted netlist vs the cell's Verilog model (Icarus),
                                    every vector and every input change, with a settle bound
    dc.body_ties(...)               which nets the device bodies are on, in a tap / fill context
    dc.leakage(corner)              DC current between the rails of tap, fill and logic cells
    seq.edges(cell, corner)         double-edge (kind: seq) cells: the four D-before-edge cases
                                    at the Liberty setup + a margin, no transparency
    seq.verilog(edges result)       the same edge program on the cell's Verilog model (Icarus)
    seq.retention(cell, corner)     the output with the clock stopped high and low, >= 10 us
    seq.supply(cell, corner)        the supply current in each (CLK, D, IQ) state
    seqcases.cases(cell, corner)    the data cases: D moved on a grid while CLK is steady, after
                                    an edge with D = Q and one taking D; gated then changed; the
                                    reset near each edge and with the clock gated
    seqcases.gated_energy(...)      a clock-gated cell: C held and the VDD energy per gated edge

`python -m lurdet.simgate` runs them all at every corner and exits non-zero on any failure;
it writes build/reports/simgate.txt and, for the seq cells, simgate.json (retention, supply
current per state, the four cases' figures).
"""
