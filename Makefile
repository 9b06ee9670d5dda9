CONFIG ?= signoff/hembi.toml
BENCH ?= access
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/logic.mk

PYTHON_EXE ?= python3

# The simulators' heap in transparent huge pages, where the host gives them on request (madvise).
# A macro deck's ngspice run holds about 2 GB, and with huge pages the first 0.85 us of
# macro_patterns at tt took 93 to 96 instead of 107 to 113 CPU-seconds, four runs of each side by
# side, on the same time points (doc/failures.md). A host without them ignores the setting.
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

.PHONY: all build layout layout-plot test test-measure test-netcap test-sequencer bench demo signoff check crossings reference clean

all: build

build: logic

test: test-measure test-netcap test-sequencer

test-measure:
	tclsh tests/test_measure.tcl

test-netcap:
	tclsh tests/test_netcap.tcl

test-sequencer:
	@mkdir -p build/tests
	iverilog -g2012 -o build/tests/seq_modes.vvp tests/seq_modes_tb.sv rtl/hembi_seq.sv
	vvp -n build/tests/seq_modes.vvp > build/tests/seq_modes.log
	@grep -E '^DONE bursts=[1-9][0-9]* errors=0$$' build/tests/seq_modes.log || { tail -20 build/tests/seq_modes.log; exit 1; }

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo: build
	signoff sim demo/hembi_demo.toml demo --corner tt --out build/demo
	@grep -E '^word|^errors' build/demo/spec/demo/tt/run.log

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

check: build test signoff

# The crossings are a record, not part of CI.
crossings: build
	tclsh scripts/crossings.tcl build/crossings doc/crossings.md

# The access deck at one corner (CORNER, tt unless given), then the same run folder again at
# reltol 1e-4 and chgtol 1e-16, for the line gap that the deck's own step control does not
# settle. About 40 CPU-minutes, not in CI. The deck's own run misses rows (bitline_match,
# vclamp_disturbance), so its exit status is not the test here; both logs must print every
# figure that the last step reads.
REFERENCE := build/reference/$(CORNER)
REFERENCE_RUN := $(REFERENCE)/spec/access/$(CORNER)

reference: build
	rm -rf $(REFERENCE)
	-signoff sim $(CONFIG) access --corner $(CORNER) --out $(REFERENCE)
	sed -i 's/^\.option chgtol=1e-15 bypass=1 klu$$/.option chgtol=1e-16 reltol=1e-4 klu/' $(REFERENCE_RUN)/run.sp
	grep -q '^\.option chgtol=1e-16 reltol=1e-4 klu$$' $(REFERENCE_RUN)/run.sp
	cd $(REFERENCE_RUN) && HOME=$(CURDIR)/$(REFERENCE)/spice ngspice -b run.sp > reference.log 2>&1
	@for log in run.log reference.log; do \
		echo "$$log:"; \
		grep -E '^(read_ns|dd_min_mv|line_gap_mv|latch_decided_frac) =' $(REFERENCE_RUN)/$$log; \
		test $$(grep -cE '^(read_ns|dd_min_mv|line_gap_mv|latch_decided_frac) =' $(REFERENCE_RUN)/$$log) -eq 4 || exit 1; \
	done

clean:
	rm -rf build

# LAYOUT
# The column, drawn by layout/column.tcl from the kit's device generators.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

layout: build/layout/hembi_column.gds
build: layout

build/layout/hembi_column.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@

# The plot in the README, committed with this command.
layout-plot: build/layout/hembi_column.gds
	$(PYTHON_EXE) scripts/layout_plot.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/column_layout.png 1200

STIMULI := $(patsubst %,build/stimuli/%.txt,patterns srf srf_power wake retention demo)
build: $(STIMULI)
build/stimuli/%.txt: scripts/host_program.tcl
	@mkdir -p $(@D)
	tclsh $< $* $@
