# ----------------------------------------------------------------------------
# Makefile   builds and tests the arithcells views
# ----------------------------------------------------------------------------

CELLS      := arc_xor2_1 arc_xnx2_1 arc_mx2i_1 arc_cmp42_1
# cells whose layout is drawn; the others stand in signoff/pending
DRAWN      := arc_xor2_1 arc_xnx2_1 arc_mx2i_1 arc_cmp42_1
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

.PHONY: all cells pin-access lib corners verilog block test clean check-sources
.DEFAULT_GOAL := all

# in order: characterisation reads the extracted netlists, the models the tt Liberty
all:
	$(MAKE) cells
	$(MAKE) lib
	$(MAKE) verilog

# ----------------------------------------------------------------------------
# Layout views
# ----------------------------------------------------------------------------

check-sources:
	@$(if $(strip $(MISSING)),echo "error: $(firstword $(MISSING)) missing" >&2; exit 1,true)

# a failed cell keeps no GDS or LEF that a later make would take as up to date
.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: $$(wildcard cells/$$*/$$*.mag) $$(wildcard magic/build.tcl) | check-sources
	@mkdir -p build/gds build/lef build/log
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) magic/build.tcl \
	    </dev/null >build/log/$*.magic.log 2>&1 \
	    || { rm -f build/gds/$*.gds build/lef/$*.lef; \
	         reason=$$(grep -m 1 '^error: ' build/log/$*.magic.log); \
	         echo "$${reason:-error: cells/$*/$*.mag: magic failed}, see build/log/$*.magic.log" >&2; \
	         exit 1; }

# views/ is touched only once every cell has built
cells: $(GDS) $(LEF)
	@mkdir -p views/lef
	$(if $(DRAWN),cp $(LEF) views/lef/,@echo "no cell is drawn yet")
	$(if $(DRAWN),$(SIGNOFF) extract $(CONFIG) $(DRAWN),@true)

# router access over the full placement array, 36 CPU minutes and 271 s
# on 8 cores (2026-12-23), so CI checks the committed runs/pin_access.txt
# against its inputs hash
pin-access:
	tclsh tcl/pin_access.tcl

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

CHAR_SOURCES  := tcl/arithcells.tcl tcl/spice.tcl tcl/wave.tcl tcl/char.tcl tcl/liberty.tcl cells/cells.tcl
LIB_CORNERS   := tt ss
EXTRA_CORNERS := ff sf fs
STEM_tt       := arithcells_typ_1p20V_25C
STEM_ss       := arithcells_slow_1p08V_125C
STEM_ff       := arithcells_fast_1p32V_m40C
STEM_sf       := arithcells_sf_1p20V_25C
STEM_fs       := arithcells_fs_1p20V_25C
LIBS          := $(foreach c,$(LIB_CORNERS),build/lib/$(STEM_$c).lib)
EXTRA_LIBS    := $(foreach c,$(EXTRA_CORNERS),build/lib/$(STEM_$c).lib)

# one rule a job, written from the cell table
build/char/jobs.mk: $(CHAR_SOURCES) arith.tcl
	@mkdir -p build/char
	@tclsh arith.tcl char-jobs $(CELLS) >$@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# Only the goals that run jobs read the job list. It is a plain include,
# so a failed writer stops them before any job or char-lib runs.
CHAR_GOALS := lib corners build/lib/% build/char/%
ifneq ($(filter $(CHAR_GOALS),$(MAKECMDGOALS)),)
include build/char/jobs.mk
endif

define library
build/lib/$$(STEM_$(1)).lib: $$(foreach c,$$(DRAWN),$$(CHAR_JOBS_$(1)_$$(c)))
	tclsh arith.tcl char-lib $(1) $$@ $$(DRAWN)
endef
$(foreach c,$(LIB_CORNERS) $(EXTRA_CORNERS),$(eval $(call library,$(c))))

# views/lib is touched only once both corners have built
lib: $(LIBS)
	@mkdir -p views/lib
	cp $(LIBS) views/lib/
	@cat $(foreach c,$(LIB_CORNERS),build/char/$c/cost.$(STEM_$c).txt) >build/char/cost.txt
	@cat build/char/cost.txt
	@awk '{ runs += $$3; ns += $$5; cpu += $$7 } END { printf "characterisation: %d runs, %.0f ns simulated, %.1f CPU minutes\n", runs, ns, cpu / 60 }' build/char/cost.txt

corners: $(EXTRA_LIBS)
	@mkdir -p views/lib
	cp $(EXTRA_LIBS) views/lib/
	@cat $(foreach c,$(EXTRA_CORNERS),build/char/$c/cost.$(STEM_$c).txt)

# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------

verilog:
	@rm -rf build/verilog
	tclsh tcl/verilog.tcl -to build/verilog -lib views/lib/$(STEM_tt).lib $(CELLS)
	@mkdir -p views/verilog
	cp $(CELLS:%=build/verilog/%.v) views/verilog/

# ----------------------------------------------------------------------------
# Multiplier block
# ----------------------------------------------------------------------------

# written, checked in Icarus, then placed, routed and filled from the views
block:
	tclsh tcl/mult.tcl -design hybrid -to build/mult8
	tclsh tests/test_mult8.tcl views/verilog
	flow/mult8/run.sh flow fill timing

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
	start=$$(date +%s); \
	$(SIGNOFF) run signoff/mult8.toml -j $(NPROC) || status=1; \
	echo "stage signoff mult8: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
