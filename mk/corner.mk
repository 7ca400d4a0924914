# BLOCK BENCHES AT ANY CORNER
# The deck is copied with the corner's models, temperature and supply, and its relative paths made
# absolute. The supply line goes last, because ngspice keeps the last value of a parameter.
CORNER_MODELS_tt := tt
CORNER_MODELS_slow_cold := ss
CORNER_MODELS_fast_hot := ff
CORNER_TEMP_tt := 27
CORNER_TEMP_slow_cold := 0
CORNER_TEMP_fast_hot := 85
CORNER_VDD_tt := 1.2
CORNER_VDD_slow_cold := 1.08
CORNER_VDD_fast_hot := 1.32
CORNER_DIR = build/corner/$*/$(CORNER)

.PHONY: corner-%
corner-%:
	@test -n "$(CORNER_MODELS_$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 1; }
	rm -rf $(CORNER_DIR)
	mkdir -p $(CORNER_DIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(CORNER_DIR)/.spiceinit
	echo "set num_threads=1" >> $(CORNER_DIR)/.spiceinit
	sed -e 's#\.\./char/models_tt\.inc#$(CURDIR)/char/models_$(CORNER_MODELS_$(CORNER)).inc#' \
		-e 's#\.\./#$(CURDIR)/#g' \
		-e '/^\.end$$/i .temp $(CORNER_TEMP_$(CORNER))' \
		-e '/^\.end$$/i .param vdd=$(CORNER_VDD_$(CORNER)) vddd=$(CORNER_VDD_$(CORNER))' \
		benches/$*.sp > $(CORNER_DIR)/deck.sp
	cd $(CORNER_DIR) && PDK=ihp-sg13g2 ngspice -b deck.sp | tee run.log
