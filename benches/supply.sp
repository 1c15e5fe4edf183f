fri5t supply: continuous checkerboard reads at 100 MHz
.include harness_mapped.sp
.include stimulus/supply.sp

.tran 50p {tstop}
.save v(clk) i(vdd) i(vwll) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(clk) i(vdd) i(vwll) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
