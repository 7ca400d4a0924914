# LOOP_CORE LAYOUT
LAYOUT_DIR := build/layout
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-picture

layout: $(LAYOUT_DIR)/loop_core.gds

# The kit's PCells run in KLayout, one at a time; gdstk places and wires the cells they give.
$(LAYOUT_DIR)/pcells.gds: layout/pcells.py layout/plan.py
	mkdir -p $(LAYOUT_DIR)
	$(KLAYOUT) -rd out=$@ -r layout/pcells.py

$(LAYOUT_DIR)/loop_core.gds: $(LAYOUT_DIR)/pcells.gds layout/loop_core.py layout/plan.py
	$(PYTHON) layout/loop_core.py $< $@

layout-picture: $(LAYOUT_DIR)/loop_core.gds
	$(KLAYOUT) -rd gds=$< -rd png=doc/loop_core_layout.png -rd size=800 -r layout/picture.py
