# pd_seq: rtl/pd_seq.sv -> Yosys (sky130_fd_sc_hd, typical Liberty) -> SPICE of kit cells.
# Included by the top Makefile (BUILD, PYTHON, PDK_ROOT come from there).
#   build/pd_seq/pd_seq.ys     synth/pd_seq.ys with $PDK_ROOT written out (yosys expands none)
#   build/pd_seq/pd_seq.json   the mapped netlist, read by tools/yosys2spice.py
#   build/pd_seq/pd_seq.v      the same as Verilog, for reading and for gate-level simulation
#   build/pd_seq/pd_seq.spice  .subckt pd_seq CLK RST_N PD HDR_B ISO RDY_I READY VDD VSS

PD_SEQ_DIR := $(BUILD)/pd_seq
PD_SEQ_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

pd_seq: $(PD_SEQ_DIR)/pd_seq.spice

$(PD_SEQ_DIR)/pd_seq.ys: synth/pd_seq.ys
	@mkdir -p $(@D)
	sed 's|\$$PDK_ROOT|$(PDK_ROOT)|g' $< > $@

# yosys runs from the repository top (the script's paths are relative to it); abc writes its
# scratch files under TMPDIR.
$(PD_SEQ_DIR)/pd_seq.json $(PD_SEQ_DIR)/pd_seq.v &: $(PD_SEQ_DIR)/pd_seq.ys rtl/pd_seq.sv
	TMPDIR=/tmp yosys -q -l $(PD_SEQ_DIR)/yosys.log -s $<

$(PD_SEQ_DIR)/pd_seq.spice: $(PD_SEQ_DIR)/pd_seq.json tools/yosys2spice.py
	$(PYTHON) tools/yosys2spice.py $< --kit $(PD_SEQ_KIT) --top pd_seq -o $@
