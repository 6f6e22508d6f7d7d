# ----------------------------------------------------------------------------
# pd_seq.mk   pd_seq from SystemVerilog to a SPICE netlist of kit cells
# ----------------------------------------------------------------------------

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
