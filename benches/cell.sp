fri5t bitcell write and read
.include vwll.sp
.include ../cells/fri5t_bitcell.spice
.include ../cells/fri5t_wdrv.spice

* supplies
vdd vdd 0 {vdd}
vwll vwll 0 {vwll}

* strobe inputs, inverted by the kit buffers
* write 0 at 0 ns, write 1 at 10 ns, read at 20 ns
vwlin wlin 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 3.9n 0 4.0n {vdd} 11.0n {vdd} 11.1n 0 13.9n 0 14.0n {vdd} 21.0n {vdd} 21.1n 0 23.9n 0 24.0n {vdd})
vopenin openin 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 3.9n 0 4.0n {vdd} 11.0n {vdd} 11.1n 0 13.9n 0 14.0n {vdd})
vreadin readin 0 pwl(0 {vdd} 20.0n {vdd} 20.1n 0 25.0n 0 25.1n {vdd})
vdisin disin 0 pwl(0 0 0.1n {vdd} 6.25n {vdd} 6.35n 0 10.0n 0 10.1n {vdd} 16.25n {vdd} 16.35n 0 20.0n 0 20.1n {vdd} 26.25n {vdd} 26.35n 0)
vwenin wenin 0 pwl(0 {vdd} 0.1n 0 5.0n 0 5.1n {vdd} 10.0n {vdd} 10.1n 0 15.0n 0 15.1n {vdd})
vdin din 0 pwl(0 {vdd} 7.0n {vdd} 7.1n 0)

* strobe buffers, the word lines pull down to VWLL
Xwlbuf wlin vwll 0 vdd vdd wl sky130_fd_sc_hd__inv_4
Xopenbuf openin vwll 0 vdd vdd wlopen sky130_fd_sc_hd__inv_4
Xreadbuf readin 0 0 vdd vdd read sky130_fd_sc_hd__inv_4
Xdisbuf disin 0 0 vdd vdd dis sky130_fd_sc_hd__inv_4
Xwenbuf wenin 0 0 vdd vdd wen sky130_fd_sc_hd__inv_4
Xdbuf din 0 0 vdd vdd d sky130_fd_sc_hd__inv_4

* bit line with its discharge device and write driver
Cbl bl 0 30f
XMDIS bl dis 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AD=0.1885 AS=0.1885 PD=1.88 PS=1.88
Xwrite d wen bl vdd 0 fri5t_wdrv

* selected cell and a stored-0 neighbour
Xcell bl wl read vdd 0 fri5t_bitcell
Xother bl vwll read vdd 0 fri5t_bitcell

* X of this copy is held high, so its Q shows the level that MA alone passes for a write 1.
* Its word line stays closed during the read so that it does not load the read.
Xopen bl wlopen read vdd 0 fri5t_bitcell
vopenx xopen.x 0 {vdd}

* inverter trip
Xtrip 0 vwll 0 vdd 0 fri5t_bitcell
vtripq xtrip.q 0 0

.ic v(xcell.q)={vdd} v(xcell.x)=0 v(xother.q)=0 v(xother.x)={vdd} v(xopen.q)=0 v(bl)=0

.control
set num_threads=1

* inverter trip
dc vtripq 0 1.2 1m
let trip = 9.99
meas dc trip when v(xtrip.x)=v(xtrip.q)
set tripv = "$&trip"

save v(wl) v(wlopen) v(read) v(bl) v(xcell.q) v(xcell.x) v(xother.x) v(xopen.q) v(vdd)
tran 5p 30n
let supply = v(vdd)[0]
let half = supply/2
set halfv = "$&half"

* a failed measure keeps these
let twl0 = -1
let tq0 = -1
let q0end = 9
let x0end = -1
let q1end = -1
let q2end = -1
let twl1f = -1
let qopen = -1
let twl2 = -1
let tread = -1
let trestore = -1
let qreadmin = -1
let blread = -1
let xmin = -1

* write 0
meas tran twl0 when v(wl)=$halfv rise=1 from=0 to=9n
meas tran tq0 when v(xcell.q)=$tripv fall=1 from=0 to=9n
meas tran q0end find v(xcell.q) at=9.9n
meas tran x0end find v(xcell.x) at=9.9n

* write 1
meas tran twl1f when v(wl)=$halfv fall=1 from=10n to=19n
meas tran qopen find v(xopen.q) at=twl1f
meas tran q1end find v(xcell.q) at=19.9n

* read 1 and restore
meas tran twl2 when v(wl)=$halfv rise=1 from=20n to=29n
meas tran tread when v(read)=$halfv fall=1 from=20n to=29n
meas tran qreadmin min v(xcell.q) from=20n to=29n
meas tran trestore when v(xcell.q)=$tripv rise=last from=20n to=29n

* a strong pull-up can keep Q above the trip through the whole read, so it is restored as the word line opens
if (trestore < 0) & (qreadmin > $tripv) & (twl2 > 0)
  let trestore = twl2
end

let tstrobe = twl2 + 1.9e-9
meas tran blread find v(bl) at=tstrobe
meas tran xmin min v(xother.x) from=20n to=25n
meas tran q2end find v(xcell.q) at=29.9n

* figures, failing where a measure or a stored state is wrong
let write0 = (tq0 - twl0)*1e9
if (twl0 < 0) | (tq0 < 0) | (q0end > $tripv) | (x0end < 0.9*supply)
  let write0 = 99
end
let write1 = (qopen - $tripv)*1000
if (qopen < 0) | (q1end < 0.9*supply) | ($tripv > 9)
  let write1 = -999
end
let restore = (tread - trestore)*1e9
if (trestore < 0) | (tread < 0) | (q2end < 0.9*supply)
  let restore = -99
end
let droop = (supply - xmin)*1000
if xmin < 0
  let droop = 9999
end
let blv = blread
if (twl2 < 0) | (blread < 0)
  let blv = 0
end

echo "trip_v = $tripv"
echo "write0_ns = $&write0"
echo "write1_margin_mv = $&write1"
echo "restore_margin_ns = $&restore"
echo "x_droop_mv = $&droop"
echo "bl_read1_v = $&blv"
.endc

.end
