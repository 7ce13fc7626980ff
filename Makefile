KIT ?= sky130_fd_sc_hd
CORNER ?= tt
CELLS ?= inv_8 xnor2_1 a2bb2oi_1 mux2i_1 nand2_1 buf_1 einvp_1 dfrtp_1

# cells whose timing tables CI simulates, chosen by code path a kit; the others come from
# their committed samples in liberty/, and FULL=1 simulates every cell
ifeq ($(KIT),sky130_fd_sc_hdll)
REBUILT = xnor2_1 mux2i_1 dfrtp_1
else
REBUILT = inv_8 xnor2_1 einvp_1
endif
ifdef FULL
REBUILT = $(CELLS)
endif

# cells built and checked against their samples but left out of the merged library, because
# their model misses a gate; each stands in signoff/pending with its measured error
ifeq ($(KIT),sky130_fd_sc_hdll)
LEFT_OUT ?= einvp_1 mux2i_1
else
LEFT_OUT ?= einvp_1
endif
LEFT_OUT_FILES = $(foreach cell,$(LEFT_OUT),build/lib/$(KIT)/$(CORNER)/$(KIT)__$(cell).lib)

# transients of the CI sample, stated in the README
TRANSIENT_BUDGET = 4000
ROUNDTRIP ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	$(PDK_ROOT)/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz
TCLSH ?= tclsh
EXTRACT_CONFIG ?= signoff/twinpin_$(patsubst sky130_fd_sc_%,%,$(KIT)).toml
EXTRACTED_PINS ?= inv_8:A xnor2_1:A nand2_1:A buf_1:A a2bb2oi_1:A1_N mux2i_1:S
TWINPIN = $(TCLSH) bin/twinpin
LIBRARY = build/lib/$(KIT)/$(CORNER)/twinpin_$(KIT)_$(CORNER).lib
JOBS = build/jobs/$(KIT)_$(CORNER).mk
CELL_LIST = build/jobs/$(KIT)_$(CORNER).cells
PROGRESS = build/jobs/$(KIT)_$(CORNER).progress
WRITER = lib/twinpin/write.tcl lib/twinpin/liberty.tcl lib/twinpin/samples.tcl
GOALS := $(or $(MAKECMDGOALS),all)

.PHONY: all lib samples grid test check-fit check-admittance check-capacitance check-unseen check-paths check-synth check-roundtrip report-kits check-constraints \
	check-samples check-count bench bench-liberty clean
.DELETE_ON_ERROR:

ifndef TWINPIN_LOCKED

# every goal runs in a second make that holds a lock on build/, so that two builds in one
# tree cannot overwrite each other's extension, records or run folders
.PHONY: $(GOALS)
$(firstword $(GOALS)):
	@mkdir -p build
	@exec 9>>build/lock; \
	if ! flock -n 9; then \
		echo "make: build/ is in use by $$(cat build/lock.owner 2>/dev/null || echo another build); wait for it to end or stop it" >&2; \
		exit 1; \
	fi; \
	echo "make $(GOALS) in $(CURDIR) (pid $$$$, started $$(date '+%F %T'))" > build/lock.owner; \
	exec $(MAKE) --no-print-directory TWINPIN_LOCKED=1 $(GOALS)

$(wordlist 2,$(words $(GOALS)),$(GOALS)):
	@:

else

all: lib

include src/build.mk

# the cell list is kept in a file that changes only with CELLS, so that a new list
# rebuilds the jobs file and the merged library
ifneq ($(filter all lib samples check-% build/lib/% build/records/%,$(filter-out check-roundtrip,$(GOALS))),)
$(shell mkdir -p build/jobs && { [ "$$(cat $(CELL_LIST) 2>/dev/null)" = "$(CELLS) | $(REBUILT) | $(LEFT_OUT)" ] || echo "$(CELLS) | $(REBUILT) | $(LEFT_OUT)" > $(CELL_LIST); })

$(JOBS): lib/twinpin/jobs.tcl lib/twinpin/samples.tcl Makefile build/twinpin_numeric.so $(CELL_LIST)
	@mkdir -p $(dir $@)
	@$(TWINPIN) jobs $(KIT) $(CORNER) $(CELLS) --rebuilt $(REBUILT) > $@.tmp && mv $@.tmp $@

include $(JOBS)
endif

# the first make counts the jobs to run, the second runs them and prints one line a job
lib:
	@$(TWINPIN) progress start $(PROGRESS) \
		$$($(MAKE) --no-print-directory -n $(LIBRARY) | grep -c 'bin/twinpin \(capacitance\|timing\|constraint\) ')
	@TWINPIN_PROGRESS=$(PROGRESS) exec $(MAKE) -s --no-print-directory $(LIBRARY)
	@$(TWINPIN) progress end $(PROGRESS) $(LIBRARY) $(KIT) $(CORNER)

# every cell simulated, then copied to liberty/ with the stamp of its inputs
samples:
	@$(MAKE) --no-print-directory lib FULL=1
	@$(TWINPIN) samples write $(KIT) $(CORNER) $(CELLS)

check-samples: build/twinpin_numeric.so
	$(TWINPIN) samples check $(KIT) $(CORNER) $(CELLS)

check-count: $(LIBRARY)
	$(TWINPIN) check count $(TRANSIENT_BUDGET) $(RECORDS_$(KIT)_$(CORNER))

# refined index values are committed, so only a change of method or kit needs this
grid: build/twinpin_numeric.so
	for cell in $(CELLS); do $(TWINPIN) grid $(KIT) $(CORNER) $$cell || exit 1; done

test: build/twinpin_numeric.so
	$(TCLSH) tests/all.tcl

check-capacitance: $(LIBRARY) $(addprefix extracted-,$(CELLS))
	$(TWINPIN) second $(KIT) $(CORNER)
	$(TWINPIN) check capacitance $(KIT) $(CORNER)
	$(TWINPIN) report capacitance $(KIT) $(CORNER)

# one pin a cell on the Magic netlist, for the report; a cell not in EXTRACTED_PINS takes its first input
.PHONY: extract $(addprefix extracted-,$(CELLS))
extract:
	signoff extract --out build/extracted/log $(EXTRACT_CONFIG) $(addprefix $(KIT)__,$(CELLS))

$(addprefix extracted-,$(CELLS)): extracted-%: $(LIBRARY) extract
	$(TWINPIN) extracted $(KIT) $(CORNER) $* $(patsubst $*:%,%,$(filter $*:%,$(EXTRACTED_PINS)))

# both kits' libraries must be built first (make lib, and make lib KIT=sky130_fd_sc_hdll)
report-kits: build/twinpin_numeric.so
	$(TWINPIN) report kits $(CORNER)

# the spiral-inductor paper's elements from one ngspice run of its Table I
check-fit: build/twinpin_numeric.so
	$(TWINPIN) check fit

# one AC session a cell, compared with the capacitance records of every pin
check-admittance: $(ADMITTANCE_$(KIT)_$(CORNER)) $(CAPACITANCE_$(KIT)_$(CORNER))
	$(TWINPIN) check admittance $(KIT) $(CORNER) $(CELLS)

check-unseen: $(LIBRARY)
	$(TWINPIN) unseen $(KIT) $(CORNER)

check-paths: $(LIBRARY)
	$(TWINPIN) paths $(KIT) $(CORNER) $(LEFT_OUT)

check-synth: $(LIBRARY)
	$(TWINPIN) synth $(KIT) $(CORNER)

# each constraint kind simulated again at its written value and 2 % or 1 ps short of it
check-constraints: $(LIBRARY)
	$(TWINPIN) check constraints $(KIT) $(CORNER)

# the shipped files are only read, and the written copies stay in build/roundtrip
check-roundtrip: build/twinpin_numeric.so
	$(TWINPIN) lib roundtrip $(ROUNDTRIP)

bench: build/twinpin_numeric.so
	$(TCLSH) bench/lib.tcl $(KIT) $(CORNER) $(CELLS)

bench-liberty: build/twinpin_numeric.so
	$(TCLSH) bench/liberty.tcl $(ROUNDTRIP)

# the lock file stays, because the make that holds it is still running
clean:
	find build -mindepth 1 -maxdepth 1 ! -name lock ! -name lock.owner -exec rm -rf {} +

endif
