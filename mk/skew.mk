# CONVERTER BENCHES WITH SKEWED SEQUENCER LINES, TT
# The deck, the macro and the skewed copy of the sequencer's bridges are copied with absolute paths,
# and run with the sign-off options of the typical corner. The bench's figures follow the run.
SKEW_DIR = build/skew/$*

.PHONY: convert-skew shaping-skew
convert-skew shaping-skew: %-skew: cosim
	rm -rf $(SKEW_DIR)
	mkdir -p $(SKEW_DIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SKEW_DIR)/.spiceinit
	printf 'set num_threads=1\nset xtrtol=7\n' >> $(SKEW_DIR)/.spiceinit
	sed -e 's#\$$ROOT#$(CURDIR)#' benches/bowsar_logic_skew.sp > $(SKEW_DIR)/bowsar_logic_skew.sp
	sed -e 's#^\.include bowsar_logic\.sp#.include bowsar_logic_skew.sp#' cells/bowsar.sp > $(SKEW_DIR)/bowsar.sp
	sed -e 's#^\.include \.\./cells/bowsar\.sp#.include bowsar.sp#' -e 's#^\.include frame\.inc#.include $(CURDIR)/benches/frame.inc#' \
		-e 's#\.\./#$(CURDIR)/#g' benches/$*.sp > $(SKEW_DIR)/$*.sp
	cd $(SKEW_DIR) && PDK=ihp-sg13g2 ngspice -b $*.sp > run.log 2>&1
	SIGNOFF_DIR=$(SKEW_DIR) SIGNOFF_CORNER=tt SIGNOFF_VDDD=1.2 $(PYTHON) -m bowsar.$* | tee $(SKEW_DIR)/figures.txt
