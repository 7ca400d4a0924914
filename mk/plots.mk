# DATASHEET PLOTS
# SIGNOFF_SPEC is the spec folder of a sign-off run, which holds its cal and sndr run folders.
SIGNOFF_SPEC ?= build/signoff/bowsar/spec
PLOTS ?= model,cal,layout

.PHONY: plots
plots: layout
	$(PYTHON) tools/plots.py $(SIGNOFF_SPEC) --only $(PLOTS) --gds $(LAYOUT_DIR)/loop_core.gds --out doc/plots
