# Characterization (lurdet/char): Liberty of both corners and the library Verilog.
#   make lib       build/lib/lurdet_hv_{typ_3p30V_25C,slow_3p00V_125C}.lib from build/pex/*.spice
#   make verilog   build/verilog/lurdet_hv.v (functional models + specify from the typ Liberty)
# One command builds both corners, one ngspice process per core the command may use (lurdet.char --jobs).
.PHONY: lib verilog
all: lib verilog

LIB_TYP  := build/lib/lurdet_hv_typ_3p30V_25C.lib
LIB_SLOW := build/lib/lurdet_hv_slow_3p00V_125C.lib
VERILOG  := build/verilog/lurdet_hv.v
CHAR_SRC := $(wildcard lurdet/char/*.py) lurdet/tech.py lurdet/kit.py lurdet/cdl.py \
            tech/row.yaml tech/spec.yaml tech/cells.txt $(foreach c,$(CELLS),cells/$(c)/cell.yaml cells/$(c)/$(c).cdl)

lib: $(LIB_TYP) $(LIB_SLOW)
verilog: $(VERILOG)

$(LIB_TYP) $(LIB_SLOW) &: $(CELLS:%=build/pex/%.spice) $(CELLS:%=build/gds/%.gds) $(CHAR_SRC) | kitcheck
	$(PY) -m lurdet.char typ $(LIB_TYP) slow $(LIB_SLOW)

$(VERILOG): $(LIB_TYP) $(foreach c,$(CELLS),cells/$(c)/$(c).v) lurdet/char/verilog.py lurdet/char/liberty.py
	$(PY) -m lurdet.char.verilog --lib $(LIB_TYP) --out $@
