# ----------------------------------------------------------------------------
# layout.mk   Drawn cells: Magic runs each cell's Tcl script
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(BUILD)/layout/sense_col.gds

$(BUILD)/layout/sense_col.gds: layout/sense_col.tcl
	@mkdir -p $(@D)
	LAYOUT_OUT=$(abspath $(@D)) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/sense_col.log 2>&1
	@grep -q '^sense_col: ' $(@D)/sense_col.log || { echo "magic wrote no sense_col layout (see $(@D)/sense_col.log)"; rm -f $@; exit 1; }

# The committed picture of the layout; remade on request only.
.PHONY: layout-png
layout-png: $(BUILD)/layout/sense_col.gds
	klayout -zz -rd gds=$< -rd png=layout/sense_col.png -r layout/render.py
