KIT ?= sky130_fd_sc_hd
CORNER ?= tt
CELLS ?= inv_8 xnor2_1
ROUNDTRIP ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	$(PDK_ROOT)/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz
TCLSH ?= tclsh
TWINPIN = $(TCLSH) bin/twinpin
LIBRARY = build/lib/$(KIT)/$(CORNER)/twinpin_$(KIT)_$(CORNER).lib
WRITER = lib/twinpin/write.tcl lib/twinpin/liberty.tcl
SIMULATION = build/twinpin_numeric.so bin/twinpin decks/capacitance.sp decks/timing.sp \
	$(addprefix lib/twinpin/,twinpin.tcl util.tcl records.tcl numeric.tcl raw.tcl kit.tcl logic.tcl \
	netlist.tcl deck.tcl run.tcl capacitance.tcl timing.tcl grid.tcl)

.PHONY: all lib grid test check-capacitance check-unseen check-paths check-roundtrip bench bench-liberty clean
.DELETE_ON_ERROR:

all: lib

include src/build.mk

build/jobs/$(KIT)_$(CORNER).mk: lib/twinpin/jobs.tcl Makefile build/twinpin_numeric.so
	@mkdir -p $(dir $@)
	$(TWINPIN) jobs $(KIT) $(CORNER) $(CELLS) > $@.tmp && mv $@.tmp $@

ifneq ($(filter all lib check-% build/lib/% build/records/%,$(filter-out check-roundtrip,$(MAKECMDGOALS)))$(if $(MAKECMDGOALS),,all),)
include build/jobs/$(KIT)_$(CORNER).mk
endif

lib: $(LIBRARY)

# refined index values are committed, so only a change of method or kit needs this
grid: build/twinpin_numeric.so
	for cell in $(CELLS); do $(TWINPIN) grid $(KIT) $(CORNER) $$cell || exit 1; done

test: build/twinpin_numeric.so
	$(TCLSH) tests/all.tcl

check-capacitance: $(LIBRARY)
	$(TWINPIN) second $(KIT) $(CORNER) inv_8 A
	$(TWINPIN) report capacitance $(KIT) $(CORNER)
	$(TWINPIN) check capacitance $(KIT) $(CORNER)

check-unseen: $(LIBRARY)
	$(TWINPIN) unseen $(KIT) $(CORNER)

check-paths: $(LIBRARY)
	$(TWINPIN) paths $(KIT) $(CORNER)

# the shipped files are only read, and the written copies stay in build/roundtrip
check-roundtrip: build/twinpin_numeric.so
	$(TWINPIN) lib roundtrip $(ROUNDTRIP)

bench: build/twinpin_numeric.so
	$(TCLSH) bench/lib.tcl $(KIT) $(CORNER) $(CELLS)

bench-liberty: build/twinpin_numeric.so
	$(TCLSH) bench/liberty.tcl $(ROUNDTRIP)

clean:
	rm -rf build
