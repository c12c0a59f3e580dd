# Area: the LEF view and the routed block.
#   make lef       build/lef/lurdet_hv.lef from build/gds (the committed copy is lef/lurdet_hv.lef;
#                  tests/test_lef.py checks they are equal and that every pin RECT lies on its
#                  GDS pin shape)
#   make lefcheck  the pin check of the committed LEF against build/gds
#   make block     the double-edge shift register (the seq cells, the logic cells between them)
#                  through OpenROAD (block/flow.tcl: clock tree, hold repair, routing), merged
#                  GDS (build/block/chain.gds, every cell an instance), timing per corner, the
#                  gate-level simulation of the routed netlist with build/verilog/lurdet_hv.v,
#                  kit DRC and deep LVS against build/block/chain.cdl (the cells' schematics and
#                  the netlist), picture; summary in build/reports/block.txt and block.json.
#                  Reads the Liberty from build/lib (`make lib`), else the committed lib/.
#   make block-src regenerate the committed block/chain.v and block/chain.sdc (from tech/spec.yaml)
.PHONY: lef lefcheck block block-src

LEF_SRC := lurdet/layout/lef.py lurdet/layout/layers.py lurdet/tech.py lurdet/cdl.py tech/row.yaml \
  tech/cells.txt $(foreach c,$(CELLS),cells/$(c)/cell.yaml cells/$(c)/$(c).cdl)

lef: build/lef/lurdet_hv.lef
build/lef/lurdet_hv.lef: $(CELLS:%=build/gds/%.gds) $(LEF_SRC) | kitcheck
	$(PY) -m lurdet.layout.lef $@

lefcheck: $(CELLS:%=build/gds/%.gds) | kitcheck
	$(PY) -m lurdet.layout.lef --check lef/lurdet_hv.lef

# the Liberty rule is mk/char.mk's (second expansion: its variables are read after this file)
block: build/lef/lurdet_hv.lef $(CELLS:%=build/gds/%.gds) $$(LIB_TYP) $$(LIB_SLOW) $$(VERILOG) | kitcheck
	$(PY) -m lurdet.flow.run

block-src:
	$(PY) -m lurdet.flow.chain block/chain.v
	$(PY) -m lurdet.flow.sdc block/chain.sdc
