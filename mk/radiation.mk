# Area: radiation figures of the flops (lurdet/radiation, indep/qcrit.py).
#   make radiation         build/reports/qcrit.json: the critical charge of every storage node of
#                          every seq cell of tech/cells.txt with a `storage:` map (cell.yaml) and of
#                          the kit's sg13g2_dfrbp_1, at typ and slow, strike times 0.02-2.58 ns
#                          after the edge, tf 20 / 50 / 100 ps (lurdet.radiation.qcrit: two ngspice
#                          jobs, 226 runs, about 570 CPU s, 5 min wall)
#   make radiation-report  build/reports/radiation.md from it and the layouts' sensitive node
#                          pairs (lurdet.radiation.report; the committed copy is reports/radiation.md)
# tests/test_holding.py checks each storage map against the extraction (lurdet.radiation.holding);
# tests/test_qcrit.py checks both, with the independent bench (python3 -m indep.qcrit).
.PHONY: radiation radiation-report

QCRIT_SRC := lurdet/radiation/__init__.py lurdet/radiation/qcrit.py lurdet/char/seq.py lurdet/char/measure.py \
  lurdet/simgate/netlist.py tech/row.yaml tech/spec.yaml tech/cells.txt $(SEQ_CELLS:%=cells/%/cell.yaml)

radiation: build/reports/qcrit.json
build/reports/qcrit.json: $(SEQ_CELLS:%=build/pex/%.spice) $(QCRIT_SRC) | kitcheck
	$(PY) -m lurdet.radiation.qcrit --out $@

radiation-report: build/reports/qcrit.json lurdet/radiation/report.py lurdet/radiation/spacing.py \
  lurdet/radiation/holding.py $(SEQ_CELLS:%=build/gds/%.gds) $(SEQ_CELLS:%=build/pex/%.spice) | kitcheck
	$(PY) -m lurdet.radiation.report build/reports
