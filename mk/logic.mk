# SEQUENCER BENCHES
# logic-tb runs the Verilator bench around the analog model, reset-x the Icarus reset test. Each
# prints its figures, and each fails when its build fails.
LOGIC_DIR := build/logic
LOGIC_TB := $(LOGIC_DIR)/logic_tb/logic_tb
RESET_X := $(LOGIC_DIR)/reset_x.vvp
LOGIC_RTL := rtl/bowsar_ctrl.sv

.PHONY: logic-tb reset-x
logic-tb: $(LOGIC_TB)
	@$(LOGIC_TB)

reset-x: $(RESET_X)
	@vvp -n $(RESET_X)

$(LOGIC_TB): $(LOGIC_RTL) benches/logic_tb.cpp mk/logic.mk
	@rm -rf $(LOGIC_DIR)/logic_tb
	@mkdir -p $(LOGIC_DIR)/logic_tb
	@verilator --cc --exe --build -j 1 -Wall --x-assign unique --x-initial unique --top-module bowsar_ctrl \
		-Mdir $(LOGIC_DIR)/logic_tb -o logic_tb $(CURDIR)/$(LOGIC_RTL) $(CURDIR)/benches/logic_tb.cpp \
		> $(LOGIC_DIR)/logic_tb.log 2>&1 \
		|| { cat $(LOGIC_DIR)/logic_tb.log; echo "logic-tb: build failed"; exit 1; }

$(RESET_X): $(LOGIC_RTL) benches/reset_x.sv mk/logic.mk
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wall -o $(RESET_X) benches/reset_x.sv $(LOGIC_RTL) > $(LOGIC_DIR)/reset_x.log 2>&1 \
		|| { cat $(LOGIC_DIR)/reset_x.log; rm -f $(RESET_X); echo "reset-x: build failed"; exit 1; }
