# LOOP_CORE LAYOUT
LAYOUT_DIR := build/layout
EXTRACTED_DIR := build/extracted
# The kit's PCell library writes and deletes fixed file names in the temporary folder, so two KLayout
# runs on one machine break each other unless each has a folder of its own.
KLAYOUT := mkdir -p $(LAYOUT_DIR)/tmp && TMPDIR=$(CURDIR)/$(LAYOUT_DIR)/tmp \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-picture extracted

layout: $(LAYOUT_DIR)/loop_core.gds

# The kit's PCells run in KLayout, one at a time; gdstk places and wires the cells they give.
$(LAYOUT_DIR)/pcells.gds: layout/pcells.py layout/plan.py
	$(KLAYOUT) -rd out=$@ -r layout/pcells.py

$(LAYOUT_DIR)/loop_core.gds: $(LAYOUT_DIR)/pcells.gds layout/loop_core.py layout/plan.py
	$(PYTHON) layout/loop_core.py $< $@

# EXTRACTED LOOP_CORE FOR THE CONVERTER BENCHES
# Magic writes every finger as a device of its own. The joined netlist evaluates one device per group
# with m fingers, and the converter configuration simulates it. signoff extract fails on a layout that
# does not match the schematic, so this stays out of the layout target, which the planted LVS fault builds.
extracted: $(EXTRACTED_DIR)/loop_core_merged.spice

$(EXTRACTED_DIR)/loop_core_merged.spice: $(LAYOUT_DIR)/loop_core.gds cells/loop_core.sp layout/merge_fingers.py
	rm -f $@
	signoff extract signoff/loop_core.toml loop_core
	$(PYTHON) layout/merge_fingers.py $(EXTRACTED_DIR)/loop_core.spice $@

layout-picture: $(LAYOUT_DIR)/loop_core.gds
	$(KLAYOUT) -rd gds=$< -rd png=doc/loop_core_layout.png -rd size=800 -r layout/picture.py
