CONFIG ?= signoff/bowsar.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := convert cal settle stability supply power
HAND_DIR := build/hand

.PHONY: all test signoff $(BENCHES) hand-% clean

all: cosim

include mk/*.mk

# SIGN-OFF BENCHES, ONE CORNER
$(BENCHES): cosim extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: cosim extracted
	signoff run $(CONFIG)

# PROJECT TESTS
test: cosim
	$(PYTHON) -m pytest -q

# BLOCK BENCHES
# ngspice reads the kit's start-up file from the run folder. The bench is copied there with its
# model include switched to the corner's, so relative paths become absolute.
HAND_MODELS_tt := tt
HAND_MODELS_slow_cold := ss
HAND_MODELS_fast_hot := ff
HAND_RUN = $(HAND_DIR)/$*/$(CORNER)

hand-%:
	@test -n "$(HAND_MODELS_$(CORNER))" || { echo "hand-$*: unknown corner $(CORNER)"; exit 1; }
	rm -rf $(HAND_RUN)
	mkdir -p $(HAND_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(HAND_RUN)/.spiceinit
	echo "set num_threads=1" >> $(HAND_RUN)/.spiceinit
	sed -e 's#\.\./char/models_tt\.inc#../char/models_$(HAND_MODELS_$(CORNER)).inc#' \
		-e 's#\.\./#$(CURDIR)/#g' benches/$*.sp > $(HAND_RUN)/bench.sp
	cd $(HAND_RUN) && PDK=ihp-sg13g2 ngspice -b bench.sp | tee run.log

clean:
	rm -rf build
