# DATASHEET RUNS, TT
# Whole-converter transistor runs that no row judges. Each takes about an hour.
DATASHEET_OUT ?= build/signoff

.PHONY: overrange sine
overrange sine: cosim extracted
	signoff sim $(CONFIG) $@ --corner tt -j 1 --out $(DATASHEET_OUT)/$@
