# ----------------------------------------------------------------------------
# Makefile   builds and tests the arithcells views
# ----------------------------------------------------------------------------

CELLS      := arc_xor2_1 arc_xnx2_1
# cells whose layout is drawn; the others stand in signoff/pending
DRAWN      := arc_xor2_1 arc_xnx2_1
NPROC      := $(shell nproc 2>/dev/null || echo 1)
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF    := $(shell command -v signoff 2>/dev/null || echo /opt/signoff/bin/signoff)
CONFIG     := signoff/arithcells.toml

GDS        := $(DRAWN:%=build/gds/%.gds)
LEF        := $(DRAWN:%=build/lef/%.lef)
MISSING    := $(foreach c,$(DRAWN),$(foreach v,mag spice,$(if $(wildcard cells/$c/$c.$v),,cells/$c/$c.$v)))
MISSING    += $(if $(wildcard magic/build.tcl),,magic/build.tcl)

# one magic per cell, in parallel
MAKEFLAGS  += --jobs=$(NPROC) --output-sync=target

.PHONY: all cells verilog test clean check-sources
.DEFAULT_GOAL := all

all: cells verilog

# ----------------------------------------------------------------------------
# Layout views
# ----------------------------------------------------------------------------

check-sources:
	@$(if $(strip $(MISSING)),echo "error: $(firstword $(MISSING)) missing" >&2; exit 1,true)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: $$(wildcard cells/%/%.mag) $$(wildcard magic/build.tcl) | check-sources
	@mkdir -p build/gds build/lef build/log
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) magic/build.tcl \
	    </dev/null >build/log/$*.magic.log 2>&1 \
	    || { echo "error: magic failed on $*, see build/log/$*.magic.log" >&2; exit 1; }

# views/ is touched only once every cell has built
cells: $(GDS) $(LEF)
	@mkdir -p views/lef
	$(if $(DRAWN),cp $(LEF) views/lef/,@echo "no cell is drawn yet")
	$(if $(DRAWN),$(SIGNOFF) extract $(CONFIG) $(DRAWN),@true)

# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------

verilog:
	@rm -rf build/verilog
	tclsh tcl/verilog.tcl -to build/verilog $(CELLS)
	@mkdir -p views/verilog
	cp $(CELLS:%=build/verilog/%.v) views/verilog/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# both always run, the count line from tests/run.tcl stays visible
test:
	@status=0; \
	start=$$(date +%s); \
	tclsh tests/run.tcl || status=1; \
	echo "stage project tests: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	$(SIGNOFF) run $(CONFIG) -j $(NPROC) || status=1; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
