fri5t stored-0 hold under bit-line activity
.include vwll.sp
.include ../cells/fri5t_bitcell.spice

.option gmin=1e-15 $ the default 1e-12 S across every junction is larger than the leakage that holds Q

* supplies
vdd vdd 0 {vdd}
vwll vwll 0 {vwll}
vread read 0 0
vhigh bl_high 0 {vdd}

* one cell on a grounded bit line and one on a bit line at VDD, with Q forced to the same level
Xlow 0 vwll read vdd 0 fri5t_bitcell
Xhigh bl_high vwll read vdd 0 fri5t_bitcell
vq q 0 0
vqlow xlow.q q 0
vqhigh xhigh.q q 0

.control
set num_threads=1

* Writes of 1 to another row of the column, every cycle, keep the bit line high for longest. At ss_cold,
* the slowest corner, WEN rises 1.13 ns after tick 0 and DIS 7.95 ns after it, and the bit line is
* below 10% of VDD 0.28 ns later, so it is high for 7.1 ns of the 10 ns cycle. The other corners give
* 6.9 ns or less. The share is rounded up to cover the bit line's edges.
let weight = 0.75

dc vq 0 1 1m
let supply = v(vdd)[0]

* net current that the cells drive into Q, each bit-line level weighted by its share of the cycle
let inflow = (1 - weight)*i(vqlow) + weight*i(vqhigh)
let x = v(xlow.x)
let points = length(inflow)

* Q settles where the inflow first turns negative, and the 0 is lost if X has left VDD by then
let settle = 9.99
let k = 1
while k < points
  if inflow[k] <= 0
    let settle = q[k-1] + (q[k] - q[k-1])*inflow[k-1]/(inflow[k-1] - inflow[k])
    if x[k] < 0.9*supply
      let settle = 9.99
    end
    let k = points
  end
  let k = k + 1
end
if inflow[0] <= 0
  let settle = 9.99
end

echo "q0_active_v = $&settle"
.endc

.end
