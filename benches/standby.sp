fri5t standby: all ones and all zeros with the clock stopped
.include harness_mapped.sp
.include stimulus/standby.sp

* lone cells written to 1 and 0, whose supply current gives the array's share
* The drawn column's extraction is flat, so the cell's schematic is included here. With the column's
* schematic, ngspice keeps the first of the two equal definitions.
.include ../cells/fri5t_bitcell.spice
Vone vone 0 {vdd}
Vzero vzero 0 {vdd}
Vbl_one bl_one 0 PWL(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
Vwl_one wl_one 0 PWL(0 {vwll} 2n {vwll} 2.1n {vdd} 3n {vdd} 3.1n {vwll})
Vwl_zero wl_zero 0 PWL(0 {vwll} 2n {vwll} 2.1n {vdd} 3n {vdd} 3.1n {vwll})
Xone bl_one wl_one 0 vone 0 fri5t_bitcell
Xzero 0 wl_zero 0 vzero 0 fri5t_bitcell

* Over the long steps of a stopped clock the trapezoidal rule rang on the supply currents, about
* 0.36 mA from step to step, and left a bias in their average. Gear's method does not ring.
* The figures are taken with the clock stopped, where the step sits at its cap, so the truncation
* error may be twice the default, which saves about a fifth of the run's iterations.
.option method=gear trtol=15
.tran 50p {tstop} 0 10n
.save i(vdd) i(vwll) i(vseq) i(vone) i(vzero)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata standby.dat i(vdd) i(vwll) i(vseq) i(vone) i(vzero)
.endc
.end
