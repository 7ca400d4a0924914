CONFIG ?= signoff/bowsar.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := convert shaping cal settle stability supply power sndr
HAND_DIR := build/hand

.PHONY: all test signoff $(BENCHES) flow hand-% clean

all: cosim

include mk/*.mk

# SIGN-OFF BENCHES, ONE CORNER
$(BENCHES): cosim extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: cosim extracted
	signoff run $(CONFIG)

# LOGIC FLOW
flow:
	$(PYTHON) flow/run.py

# PROJECT TESTS
test: cosim
	$(PYTHON) -m pytest -q

# BLOCK BENCHES
# The deck is copied with the corner's models, temperature and supply, and its relative paths made
# absolute. The supply line goes last, because ngspice keeps the last value of a parameter. slow_hot
# and fast_cold_low are the crossings of the specification's ranges, with the passives at the
# opposite extreme to the transistors.
HAND_MODELS_tt := tt
HAND_MODELS_slow_cold := ss
HAND_MODELS_fast_hot := ff
HAND_MODELS_slow_hot := ss_bcs
HAND_MODELS_fast_cold_low := ff_wcs
HAND_TEMP_tt := 27
HAND_TEMP_slow_cold := 0
HAND_TEMP_fast_hot := 85
HAND_TEMP_slow_hot := 85
HAND_TEMP_fast_cold_low := 0
HAND_VDD_tt := 1.2
HAND_VDD_slow_cold := 1.08
HAND_VDD_fast_hot := 1.32
HAND_VDD_slow_hot := 1.08
HAND_VDD_fast_cold_low := 1.08
HAND_RUN = $(HAND_DIR)/$*/$(CORNER)

hand-%:
	@test -n "$(HAND_MODELS_$(CORNER))" || { echo "hand-$*: unknown corner $(CORNER)"; exit 1; }
	rm -rf $(HAND_RUN)
	mkdir -p $(HAND_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(HAND_RUN)/.spiceinit
	echo "set num_threads=1" >> $(HAND_RUN)/.spiceinit
	sed -e 's#\.\./char/models_tt\.inc#$(CURDIR)/char/models_$(HAND_MODELS_$(CORNER)).inc#' \
		-e 's#\.\./#$(CURDIR)/#g' \
		-e '/^\.end$$/i .temp $(HAND_TEMP_$(CORNER))' \
		-e '/^\.end$$/i .param vdd=$(HAND_VDD_$(CORNER)) vddd=$(HAND_VDD_$(CORNER))' \
		benches/$*.sp > $(HAND_RUN)/bench.sp
	cd $(HAND_RUN) && PDK=ihp-sg13g2 ngspice -b bench.sp | tee run.log

clean:
	rm -rf build
