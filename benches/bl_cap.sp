fri5t bit-line capacitance of the far column
.include vwll.sp
.include ../cells/fri5t_column.spice

* a read before the word line opens, every cell storing 0
vdd vdd 0 {vdd}
vwll vwll 0 {vwll}
vread read 0 {vdd}
vdis dis 0 0
vsae sae 0 0
vwen wen 0 0
vd d 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0

Xcolumn bl vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll vwll read dis sae wen d trim0 trim1 q vdd 0 fri5t_column

* test current from ground up through the read's range
ibl 0 bl pwl(0 0 10p 10u)
.ic v(bl)=0
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell1.q)=0 v(xcolumn.xcell2.q)=0 v(xcolumn.xcell3.q)=0
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell5.q)=0 v(xcolumn.xcell6.q)=0 v(xcolumn.xcell7.q)=0
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell9.q)=0 v(xcolumn.xcell10.q)=0 v(xcolumn.xcell11.q)=0
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell13.q)=0 v(xcolumn.xcell14.q)=0 v(xcolumn.xcell15.q)=0

.control
set num_threads=1
save v(bl)
tran 2p 4n
meas tran t_low when v(bl)=0.2 rise=1
meas tran t_high when v(bl)=0.8 rise=1
if t_high > t_low
  let cap = 10e-6 * (t_high - t_low) / 0.6 * 1e15
else
  let cap = 999
end
echo "bl_cap_ff = $&cap"
.endc

.end
