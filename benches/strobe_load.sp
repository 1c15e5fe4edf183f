fri5t strobe loads of one column
.include vwll.sp
.include ../cells/fri5t_column.spice

* each strobe rises alone in a window of its own
vdd vdd 0 {vdd}
vwll vwll 0 {vwll}
vread read 0 pwl(0 0 1n 0 1.1n {vdd})
vdis dis 0 pwl(0 0 3n 0 3.1n {vdd})
vsae sae 0 pwl(0 0 5n 0 5.1n {vdd})
vwen wen 0 pwl(0 0 7n 0 7.1n {vdd})
vd d 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
Cq q 0 12f

Xcolumn bl vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll read dis sae wen d trim0 trim1 q vdd 0 fri5t_column

.control
set num_threads=1
save i(vread) i(vdis) i(vsae) i(vwen) v(vdd)
tran 2p 9n
meas tran charge_read integ i(vread) from=0.5n to=2.5n
meas tran charge_dis integ i(vdis) from=2.5n to=4.5n
meas tran charge_sae integ i(vsae) from=4.5n to=6.5n
meas tran charge_wen integ i(vwen) from=6.5n to=8.5n
meas tran swing find v(vdd) at=1n
let load_read = -charge_read / swing * 1e15
let load_dis = -charge_dis / swing * 1e15
let load_sae = -charge_sae / swing * 1e15
let load_wen = -charge_wen / swing * 1e15
echo "read_load_ff = $&load_read"
echo "dis_load_ff = $&load_dis"
echo "sae_load_ff = $&load_sae"
echo "wen_load_ff = $&load_wen"
.endc

.end
