# SEQUENCER LIBRARY FOR D_COSIM
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/bowsar_ctrl_cosim.so
COSIM_SRC := rtl/bowsar_ctrl_cosim.sv rtl/bowsar_ctrl.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names its library after the first source ending in .v, so the
# wrapper is linked in under that name. ngspice exits 0 even when Verilator
# fails, so the library's presence is the check.
$(COSIM_LIB): $(COSIM_SRC) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(CURDIR)/rtl/bowsar_ctrl_cosim.sv $(COSIM_DIR)/bowsar_ctrl_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module bowsar_ctrl_cosim -Wall \
		bowsar_ctrl_cosim.v $(CURDIR)/rtl/bowsar_ctrl.sv > vlnggen.log 2>&1
	@test -f $(COSIM_LIB) || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: no library built"; exit 1; }
