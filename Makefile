# ----------------------------------------------------------------------------
# Makefile   Isaram build, main job and test command
# ----------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
LEAVES     := bitcell8t row_decoder precharge write_driver sense_amp header sense_col
NETLISTS   := $(LEAVES:%=$(BUILD)/xschem/%.spice)
PYTHON     ?= python3

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists pd_seq stimulus pattern test pytest signoff clean seq-flow
all: pattern

netlists: $(NETLISTS) pd_seq layout

# The whole-macro benches' stimulus is committed; this writes it again from its generator.
stimulus:
	$(PYTHON) tools/gen_stimulus.py --out benches

# The main job: the checkerboard pattern on the whole macro at the typical corner.
pattern: netlists
	signoff sim signoff/isaram.toml pattern --corner tt

# The test command: the measurement code's tests, sign-off of every configuration, open items.
# SIGNOFF_JOBS: runs side by side, the lesser of the cores and the whole-macro runs that fit
# in the memory available now, at least 1. A whole-macro run holds about 3.1 GB; 3.6 GB a run
# and 1 GB kept back leave room for the offset samples and signoff itself.
RUN_MB       := 3600
SPARE_MB     := 1024
ifeq ($(origin SIGNOFF_JOBS),undefined)
SIGNOFF_JOBS := $(shell cores=$$(nproc 2>/dev/null || echo 1); \
                  avail=$$(awk '/^MemAvailable:/ { print int($$2 / 1024) }' /proc/meminfo 2>/dev/null); \
                  jobs=$$(( ($${avail:-0} - $(SPARE_MB)) / $(RUN_MB) )); \
                  [ $$jobs -gt $$cores ] && jobs=$$cores; [ $$jobs -lt 1 ] && jobs=1; echo $$jobs)
endif
test: netlists
	$(PYTHON) -m pytest -q tests
	@echo "== signoff run -j $(SIGNOFF_JOBS) ($$(nproc) cores) =="
	@rc=0; for c in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$c || rc=1; done; \
	  echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; exit $$rc

# Leaf cells: xschem writes each schematic as a .subckt with its pins in the schematic's pin order.
# sense_col places precharge and sense_amp by their symbols, found on the library path in xschem/.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt for $*"; rm -f $@; exit 1; }

$(BUILD)/xschem/sense_col.spice: xschem/precharge.sch xschem/sense_amp.sch xschem/precharge.sym xschem/sense_amp.sym

clean:
	rm -rf $(BUILD)

# pd_seq: SystemVerilog synthesised by Yosys to sky130_fd_sc_hd, then written as SPICE (rules in synth/pd_seq.mk).
-include synth/pd_seq.mk

# pd_seq through the stock OpenROAD flow on sky130hd, and the PNG of the routed block.
seq-flow:
	$(PYTHON) flow/run_flow.py $(BUILD)/flow
	klayout -zz -rd gds=$(BUILD)/flow/results/sky130hd/pd_seq/base/6_final.gds \
	  -rd png=doc/pd_seq_routed.png -r flow/render.py

# The drawn sense column: Magic Tcl to .mag and GDS (rules in layout/layout.mk).
include layout/layout.mk

# Records outside CI: crossings, offset300, ripple-mismatch, standby-header-x4.
include records/records.mk
