# lurdet_hv: `make` builds the library into build/; `make test` runs every sign-off gate.
# The machine may preset PDK for another kit: only a PDK given on the command line counts.
ifneq ($(origin PDK),command line)
PDK := ihp-sg13g2
endif
export PDK
PY ?= python3
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1
CELLS := $(shell cat tech/cells.txt)
# the flops (cell.yaml kind: seq)
SEQ_CELLS := $(shell for c in $(CELLS); do grep -q '^kind: *seq' cells/$$c/cell.yaml && echo $$c; done)

.PHONY: all kitcheck deps gds pex cdl reports test ci-cost clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds pex cdl lef

kitcheck:
	@$(PY) -m lurdet kitcheck

gds: $(CELLS:%=build/gds/%.gds)
pex: $(CELLS:%=build/pex/%.spice)

LAYOUT_SRC := $(addprefix lurdet/layout/,builder.py build.py magicdev.py layers.py) lurdet/kit.py \
  lurdet/tech.py tech/row.yaml tech/rules.yaml

build/gds/%.gds: cells/$$*/$$*.py $(LAYOUT_SRC) | kitcheck
	$(PY) -m lurdet.layout.build $* $@

cdl: build/cdl/lurdet_hv.cdl
build/cdl/lurdet_hv.cdl: $(foreach c,$(CELLS),cells/$(c)/$(c).cdl) tech/cells.txt lurdet/cdl.py
	$(PY) -m lurdet.cdl $@

build/pex/%.spice: build/gds/%.gds lurdet/verify/pex.py | kitcheck
	$(PY) -m lurdet pex $* $@

# reports/<cell>.md (lurdet.report REPORTS) and their pictures, from the committed Liberty (the routed block's picture
# comes from `make block`); reports/detff.md (lurdet.detff_report: our DETFFs (the seq cells) beside the kit's flop,
# from the committed Liberty, the extractions and ngspice)
reports: $(CELLS:%=build/gds/%.gds) lib/lurdet_hv_typ_3p30V_25C.lib lurdet/report.py \
         $(SEQ_CELLS:%=build/pex/%.spice) lurdet/detff_report.py | kitcheck
	$(PY) -m lurdet.report build/reports
	$(PY) -m lurdet.detff_report build/reports

# Python packages the gates import; installed only when one is missing
deps:
	@$(PY) -c "import klayout.db, yaml, numpy, pytest, liberty" 2>/dev/null || \
	  $(PY) -m pip install -q --disable-pip-version-check -r requirements.txt

# every view from source, then every gate, with stage times and the gaps list
test: deps | kitcheck
	$(PY) -m lurdet.ci

# reports/ci-cost.md: the cost profile of the last `make test` (build/reports/ci-cost.json, written at
# its end with build/reports/ci-cost.md): wall and CPU per stage and test module, the characterizer's
# ngspice runs and CPU per cell, corner and table kind
ci-cost:
	$(PY) -m lurdet.cicost --out reports/ci-cost.md

clean:
	rm -rf build

# Fragments owned by each area (characterization, simulation gates, physical views and block)
-include mk/*.mk
