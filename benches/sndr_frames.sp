Loop filter coefficients at one trim code, for the sndr bench
.include ../char/models_tt.inc
.include ../cells/loop_core.sp
.include ../cells/loop_switches.sp
.param vdd=1.2
.include sndr_filter.inc
.param part=3

* The frames run twice from the same operating point, the second time with the residues reversed, so
* that half the difference of the two runs is free of every offset. A second clear cycle in one run
* did not reset the states alike with mismatch at slow_cold.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save topp topn outp outn fp fn
tran 1n 10.0u 0 100n
wrdata frames.dat v(topp) v(topn) v(outp) v(outn) v(fp) v(fn)
alterparam sign=-1
reset
save topp topn outp outn fp fn
tran 1n 10.0u 0 100n
wrdata frames_reversed.dat v(topp) v(topn) v(outp) v(outn) v(fp) v(fn)
.endc
.end
