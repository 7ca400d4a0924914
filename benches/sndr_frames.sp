Loop filter coefficients at one trim code, for the sndr bench
.include ../char/models_tt.inc
.include ../cells/loop_core.sp
.include ../cells/loop_switches.sp
.param vdd=1.2
.include sndr_filter.inc
.param part=3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save topp topn outp outn fp fn
tran 1n 20.8u 0 5n
wrdata frames.dat v(topp) v(topn) v(outp) v(outn) v(fp) v(fn)
.endc
.end
