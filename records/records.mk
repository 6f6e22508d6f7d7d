# -------------------------------------------------------------------------------------------
# records.mk   Records outside CI: crossings, mismatch, header, model
# -------------------------------------------------------------------------------------------
# Included by the top Makefile. Each target runs signoff sim and leaves its table under
# build/records/NAME/spec/table.md; the figures go into the design notes by hand, with the
# run that made them. RECORD_JOBS follows the machine, as SIGNOFF_JOBS does.

RECORDS       := records/isaram_records.toml
RECORD_OUT    := $(BUILD)/records
RECORD_JOBS   ?= $(SIGNOFF_JOBS)
CROSSINGS     := x_ss_cold,x_ff_hot_low,x_ss_pass_low,x_ff_pass_high
SHORT_BENCHES := access offset vref_step sa_iso header_ramp write_margin write_end standby

.PHONY: crossings offset300 ripple-mismatch standby-header-x4 setup-hold sa-noise model-offset-sweep \
        latch-tolerance wake-flat ripple-iso-pd offset-window-edge sense-record

# ---- crossings: each block's shortest bench, offset with no mismatch -------------------------
crossings: netlists
	signoff sim $(RECORDS) $(SHORT_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  -j $(RECORD_JOBS) --out $(RECORD_OUT)/crossings; rc=$$?; \
	  cat $(RECORD_OUT)/crossings/spec/table.md; exit $$rc

# ---- offset, 300 fixed-seed samples at tt (R10) -----------------------------------------------
offset300: netlists
	signoff sim signoff/isaram.toml offset --corner tt --samples 300 \
	  -j $(RECORD_JOBS) --out $(RECORD_OUT)/offset300; rc=$$?; \
	  cat $(RECORD_OUT)/offset300/spec/table.md; exit $$rc

# ---- offset by device group and the access split, drawn column --------------------------------
# offset_share at tt without mismatch, then the access bench at ss_cold and fs_cold; each run's
# figures are printed from signoff's own output, and the devices' shifts from the bench's table.
SENSE_OUT := $(RECORD_OUT)/sense_record
sense-record: netlists
	@mkdir -p $(SENSE_OUT)
	signoff sim $(RECORDS) offset_share --corner tt --samples 0 \
	  -j $(RECORD_JOBS) --out $(SENSE_OUT)/offset_share > $(SENSE_OUT)/offset_share.log 2>&1; rc=$$?; \
	  echo "offset_share at tt, no mismatch (exit $$rc):"; cat $(SENSE_OUT)/offset_share.log; \
	  cat $(SENSE_OUT)/offset_share/spec/offset_share/tt/offset_share.txt || rc=1; \
	  signoff sim signoff/isaram.toml access --corner ss_cold,fs_cold \
	  -j $(RECORD_JOBS) --out $(SENSE_OUT)/access > $(SENSE_OUT)/access.log 2>&1 || rc=1; \
	  echo "access at ss_cold and fs_cold:"; cat $(SENSE_OUT)/access.log; exit $$rc

# ---- ripple with three mismatch seeds at the 1.62 V corners (R3) ------------------------------
ripple-mismatch: netlists
	signoff sim $(RECORDS) ripple_mismatch --samples 3 \
	  -j $(RECORD_JOBS) --out $(RECORD_OUT)/ripple_mismatch; rc=$$?; \
	  cat $(RECORD_OUT)/ripple_mismatch/spec/table.md; exit $$rc

# ---- standby with a header four times wider (R8) ----------------------------------------------
# The four main devices go from 60 to 240 fingers of 5 um; the rest of the header is unchanged.
HEADER_X4 := $(RECORD_OUT)/header_x4
standby-header-x4: netlists
	@mkdir -p $(HEADER_X4) $(HOME)/.xschem
	sed 's/W=300 nf=60/W=1200 nf=240/' xschem/header.sch > $(HEADER_X4)/header.sch
	@test $$(grep -c 'W=1200 nf=240' $(HEADER_X4)/header.sch) -eq 4 || { echo "header_x4: expected 4 main devices"; exit 1; }
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(HEADER_X4)) -N header.spice $(HEADER_X4)/header.sch
	signoff sim signoff/isaram.toml standby --corner ff_hot \
	  -j $(RECORD_JOBS) --out $(RECORD_OUT)/standby_header_x1
	signoff sim signoff/isaram.toml standby --corner ff_hot -D header_netlist=$(HEADER_X4)/header.spice \
	  -j $(RECORD_JOBS) --out $(RECORD_OUT)/standby_header_x4
	@echo "header as drawn:"; cat $(RECORD_OUT)/standby_header_x1/spec/table.md
	@echo "header four times wider:"; cat $(RECORD_OUT)/standby_header_x4/spec/table.md

# ---- input setup and hold at the five corners -------------------------------------------------
setup-hold: netlists
	signoff sim $(RECORDS) setup_hold --corner tt,ss_cold,ff_hot,fs_cold,sf_hot \
	  -j $(RECORD_JOBS) --out $(RECORD_OUT)/setup_hold; rc=$$?; \
	  cat $(RECORD_OUT)/setup_hold/spec/table.md; exit $$rc

# ---- latch noise at tt, an estimate from .noise -------------------------------------------------
sa-noise: netlists
	signoff sim $(RECORDS) sa_noise --corner tt -j 1 --out $(RECORD_OUT)/sa_noise; rc=$$?; \
	  cat $(RECORD_OUT)/sa_noise/spec/table.md; exit $$rc

# ---- latch decision against the solver's tolerances, drawn column and schematic ---------------
# Every figure is in the run logs under each folder's spec/latch_tolerance; the table holds the
# printed rows only.
latch-tolerance: netlists
	signoff sim $(RECORDS) latch_tolerance --corner tt,ss_cold \
	  -j $(RECORD_JOBS) --out $(RECORD_OUT)/latch_tolerance; rc=$$?; \
	  cat $(RECORD_OUT)/latch_tolerance/spec/table.md; \
	  signoff sim $(RECORDS) latch_tolerance --corner tt,ss_cold --schematic \
	  -j $(RECORD_JOBS) --out $(RECORD_OUT)/latch_tolerance_schematic || rc=1; \
	  cat $(RECORD_OUT)/latch_tolerance_schematic/spec/table.md; exit $$rc

# ---- model: random offsets against clock period and supply ripple ---------------------------
# The model's checkerboard, 50 rounds a run, each column's offset drawn from one of 20 seeds,
# at four clock periods, with and without 50 mV pp square ripple. Parameters: the typical file.
MODEL_OUT    := $(RECORD_OUT)/model_offset_sweep
KIT_VERILOG  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
model-offset-sweep:
	@mkdir -p $(MODEL_OUT)
	iverilog -g2012 -DFUNCTIONAL -o $(MODEL_OUT)/model.vvp model/tb_pattern.sv model/isaram.sv \
	  rtl/pd_seq.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	@printf '%-10s %-10s %-6s %s\n' period_ns ripple_mv seeds errors > $(MODEL_OUT)/table.txt
	@for period in 40 20 10 6; do for ripple in 0 50; do total=0; \
	  for seed in $$(seq 1 20); do \
	    out=$$(vvp -n $(MODEL_OUT)/model.vvp +params=model/isaram_tt.params +seed=$$seed \
	      +period=$$period +ripple_mv=$$ripple +rounds=50) || exit 1; \
	    e=$$(echo "$$out" | sed -n 's/^model_errors = //p'); [ -n "$$e" ] || exit 1; \
	    total=$$((total + e)); done; \
	  printf '%-10s %-10s %-6s %s\n' $$period $$ripple 20 $$total >> $(MODEL_OUT)/table.txt; \
	done; done; cat $(MODEL_OUT)/table.txt

# ---- wake on a flat supply, the five corners ----------------------------------------------------
# The ripple run holds wake_time and retention_errors; this is the same cycle's power-down and
# wake alone, with the checkerboard set by .ic and no ripple, recorded beside it.
wake-flat: netlists
	signoff sim $(RECORDS) wake --corner tt,ss_cold,ff_hot,fs_cold,sf_hot \
	  -j $(RECORD_JOBS) --out $(RECORD_OUT)/wake_flat; rc=$$?; \
	  cat $(RECORD_OUT)/wake_flat/spec/table.md; exit $$rc

# ---- planted cases on a copy of the tree -----------------------------------------------------
# A copy without build/ and .git, the deliberate-test-bug patch applied, its netlists built.
# $(1) is the record's folder, $(2) the patch.
define patched_copy
	rm -rf $(1) && mkdir -p $(1)/tree $(HOME)/.xschem
	tar -c --exclude=./build --exclude=./.git . | tar -x -C $(1)/tree
	patch -d $(1)/tree -p1 < $(2)
	$(MAKE) -C $(1)/tree netlists
endef

# ---- ripple run with ISO tied to PD, at tt -----------------------------------------------------
# A [[fault]] would rerun the whole cycle at five corners, so this case is a record: the copy's
# ripple run at tt must count retention errors.
ISO_PD := $(abspath $(RECORD_OUT))/ripple_iso_pd
ripple-iso-pd:
	$(call patched_copy,$(ISO_PD),tests/cases/faults/ripple_iso_from_pd.patch)
	cd $(ISO_PD)/tree && signoff sim signoff/isaram.toml ripple --corner tt --out $(ISO_PD)/run \
	  > $(ISO_PD)/sim.log 2>&1; cat $(ISO_PD)/sim.log; \
	  n=$$(sed -n 's/.*retention_errors=\([0-9][0-9]*\).*/\1/p' $(ISO_PD)/sim.log | head -1); \
	  [ -n "$$n" ] || { echo "ripple-iso-pd: no retention_errors printed"; exit 1; }; \
	  [ "$$n" -gt 0 ] || { echo "ripple-iso-pd: retention_errors = 0, the planted case was not caught"; exit 1; }; \
	  echo "ripple-iso-pd: retention_errors = $$n, the planted case is caught"

# ---- offset bisection with its trip point outside the window (V4) ----------------------------
# The copy's offset bench carries a 60 mV reference offset on both cells, so its run at tt must
# fail. The record passes only if signoff reports ngspice's exit status 1 and the run's log
# holds the bench's window-edge message for each cell, so that a failure of another kind is not
# taken for this one.
EDGE_OUT := $(abspath $(RECORD_OUT))/offset_window_edge
offset-window-edge:
	$(call patched_copy,$(EDGE_OUT),tests/cases/faults/bench_offset_window_edge.patch)
	cd $(EDGE_OUT)/tree && signoff sim signoff/isaram.toml offset --corner tt --samples 0 \
	  --out $(EDGE_OUT)/run > $(EDGE_OUT)/sim.log 2>&1; rc=$$?; cat $(EDGE_OUT)/sim.log; \
	  if [ $$rc -eq 1 ] && grep -q 'ngspice: exit code 1' $(EDGE_OUT)/sim.log \
	    && [ $$(grep -c "offset bisection ended at the window's edge" $(EDGE_OUT)/run/spec/offset/tt/run.log) -eq 2 ] \
	    && grep -q "second-row offset bisection ended at the window's edge" $(EDGE_OUT)/run/spec/offset/tt/run.log; \
	  then echo "offset-window-edge: the patched run failed at the window's edge for both cells, as it must"; \
	  else echo "offset-window-edge: the patched run did not fail at the window's edge (exit $$rc)"; exit 1; fi
