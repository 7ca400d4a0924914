CONFIG ?= signoff/bowsar.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := convert cal settle stability supply power
HAND_DIR := build/hand

.PHONY: all test signoff $(BENCHES) hand-% clean

all: cosim

include mk/*.mk

# SIGN-OFF BENCHES, ONE CORNER
$(BENCHES): cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: cosim
	signoff run $(CONFIG)

# PROJECT TESTS
test: cosim
	$(PYTHON) -m pytest -q

# BLOCK BENCHES AT TT
# ngspice reads the kit's start-up file from the run folder.
hand-%:
	rm -rf $(HAND_DIR)/$*
	mkdir -p $(HAND_DIR)/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(HAND_DIR)/$*/.spiceinit
	echo "set num_threads=1" >> $(HAND_DIR)/$*/.spiceinit
	cd $(HAND_DIR)/$* && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/$*.sp | tee run.log

clean:
	rm -rf build
