# Area: simulation gates and the independent re-simulation bench.
#   make simgate  extracted netlists (build/pex) vs the Verilog models at typ and slow, body ties
#                 of the tap / fill context, DC rail currents; the seq cells' four D-before-edge
#                 cases at the Liberty setup (build/lib), transparency, a reset's clear, hold,
#                 recovery and removal cases, retention, supply current per state and their
#                 library Verilog on the same edges; the data cases (D moved on a grid while
#                 CLK is steady, gated then changed, the reset near each edge and with the clock
#                 gated) and a clock-gated cell's energy per gated edge; report in
#                 build/reports/simgate.txt
#   make resim    the independent bench (indep/) on build/lib and lib/ at typ and slow: timing
#                 arcs, internal power, leakage and input capacitance of every logic cell of
#                 tech/cells.txt, CLK->Q, setup/hold and pulse widths of every seq cell (a
#                 reset's clear delay, recovery, removal and pulse width); report in
#                 build/reports/resim.txt (needs `make lib` first)
# The pytest modules tests/test_sim.py, tests/test_sim_seq.py, tests/test_sim_seqcases.py,
# tests/test_resim.py and tests/test_resim_seq.py run the
# same gates and their damaged copies.
.PHONY: simgate resim

simgate: gds pex lib verilog | kitcheck
	$(PY) -m lurdet.simgate all

resim: pex | kitcheck
	$(PY) -m indep gate
