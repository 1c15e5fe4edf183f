fri5t strobes from the routed sequencer through the control buffers and the decoder
.include vwll.sp
.include ../cells/fri5t_ctrl.spice
.include ../cells/fri5t_decoder.spice

* supplies
VDD vdd 0 {vdd}
VSEQ vdd_seq 0 {vdd}
VBENCH vdd_bench 0 {vdd}
VWLL vwll 0 {vwll}
VSS vss 0 0
VHALF half 0 {vdd/2}

* clock, rising at the sequencer near 1.35 ns and every 2.5 ns after
VCLK clk_source 0 PULSE(0 {vdd} 1.2n 100p 100p 1.15n 2.5n)
XCLK clk_source vss vss vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4

* controls, read at address 5 on the tick near 11.35 ns and write at address 10 near 21.35 ns
* The write's address and we arrive just after the read's edge, as from a synchronous requester,
* and the read must keep its own.
VRST rst_source 0 PWL(0 0 2.5n 0 2.6n {vdd})
VEN en_source 0 PWL(0 0 9.9n 0 10n {vdd} 23n {vdd} 23.1n 0)
VWE we_source 0 PWL(0 0 11.45n 0 11.55n {vdd})
VA0 a0_source 0 PWL(0 {vdd} 11.45n {vdd} 11.55n 0)
VA1 a1_source 0 PWL(0 0 11.45n 0 11.55n {vdd})
VA2 a2_source 0 PWL(0 {vdd} 11.45n {vdd} 11.55n 0)
VA3 a3_source 0 PWL(0 0 11.45n 0 11.55n {vdd})
XRST rst_source vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_1
XEN en_source vss vss vdd_bench vdd_bench en sky130_fd_sc_hd__buf_1
XWE we_source vss vss vdd_bench vdd_bench we sky130_fd_sc_hd__buf_1
XA0 a0_source vss vss vdd_bench vdd_bench a0 sky130_fd_sc_hd__buf_1
XA1 a1_source vss vss vdd_bench vdd_bench a1 sky130_fd_sc_hd__buf_1
XA2 a2_source vss vss vdd_bench vdd_bench a2 sky130_fd_sc_hd__buf_1
XA3 a3_source vss vss vdd_bench vdd_bench a3 sky130_fd_sc_hd__buf_1

* sequencer, control buffers, decoder
XSEQ clk rst_n en we a0 a1 a2 a3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dis_in read_in wlen wen_in sae_in addr0 addr1 addr2 addr3
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ vdd_seq vss fri5t_seq
XCTRL read_in dis_in sae_in wen_in read dis sae wen vdd vss fri5t_ctrl
XDEC addr0 addr1 addr2 addr3 wlen read wen dis wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vwll vss fri5t_decoder

* array loads
* Lumped at the far end. Wire resistance is left out, so near and far ends are one node.
CREAD read 0 400f
CDIS dis 0 85f
CSAE sae 0 52f
CWEN wen 0 68f
CWL0 wl0 0 30f
CWL1 wl1 0 30f
CWL2 wl2 0 30f
CWL3 wl3 0 30f
CWL4 wl4 0 30f
CWL5 wl5 0 30f
CWL6 wl6 0 30f
CWL7 wl7 0 30f
CWL8 wl8 0 30f
CWL9 wl9 0 30f
CWL10 wl10 0 30f
CWL11 wl11 0 30f
CWL12 wl12 0 30f
CWL13 wl13 0 30f
CWL14 wl14 0 30f
CWL15 wl15 0 30f

.control
set num_threads=1
save clk half read dis sae wen sae_in wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
tran 10p 30n 0 20p
let h = v(half)[0]

* a measure that does not resolve keeps this value, which fails every limit
let read_tick = 1
let write_tick = 1
let t_read_wl_rise = 1
let t_read_wl_fall = 1
let t_read_rise = 1
let t_read_fall = 1
let t_read_dis_fall = 1
let t_read_dis_rise = 1
let t_sae_rise = 1
let t_sae_fall = 1
let t_sae_in_rise = 1
let t_write_wl_rise = 1
let t_write_wl_fall = 1
let t_wen_rise = 1
let t_wen_fall = 1
let t_write_dis_fall = 1
let t_write_dis_rise = 1

* read cycle
meas tran read_tick when v(clk)=$&h rise=1 td=10.5n
meas tran t_read_wl_rise when v(wl5)=$&h rise=1 td=10.5n
meas tran t_read_wl_fall when v(wl5)=$&h fall=1 td=10.5n
meas tran t_read_rise when v(read)=$&h rise=1 td=10.5n
meas tran t_read_fall when v(read)=$&h fall=1 td=10.5n
meas tran t_read_dis_fall when v(dis)=$&h fall=1 td=10.5n
meas tran t_read_dis_rise when v(dis)=$&h rise=1 td=10.5n
meas tran t_sae_rise when v(sae)=$&h rise=1 td=10.5n
meas tran t_sae_fall when v(sae)=$&h fall=1 td=10.5n
meas tran t_sae_in_rise when v(sae_in)=$&h rise=1 td=10.5n

* write cycle
meas tran write_tick when v(clk)=$&h rise=1 td=20.5n
meas tran t_write_wl_rise when v(wl10)=$&h rise=1 td=20.5n
meas tran t_write_wl_fall when v(wl10)=$&h fall=1 td=20.5n
meas tran t_wen_rise when v(wen)=$&h rise=1 td=20.5n
meas tran t_wen_fall when v(wen)=$&h fall=1 td=20.5n
meas tran t_write_dis_fall when v(dis)=$&h fall=1 td=20.5n
meas tran t_write_dis_rise when v(dis)=$&h rise=1 td=20.5n

let read_wl_rise_ns = (t_read_wl_rise - read_tick)*1e9
let read_wl_fall_ns = (t_read_wl_fall - read_tick)*1e9
let read_rise_ns = (t_read_rise - read_tick)*1e9
let read_fall_ns = (t_read_fall - read_tick)*1e9
let read_dis_fall_ns = (t_read_dis_fall - read_tick)*1e9
let read_dis_rise_ns = (t_read_dis_rise - read_tick)*1e9
let sae_rise_ns = (t_sae_rise - read_tick)*1e9
let sae_fall_ns = (t_sae_fall - read_tick)*1e9
let sae_chain_ns = (t_sae_rise - t_sae_in_rise)*1e9
let write_wl_rise_ns = (t_write_wl_rise - write_tick)*1e9
let write_wl_fall_ns = (t_write_wl_fall - write_tick)*1e9
let wen_rise_ns = (t_wen_rise - write_tick)*1e9
let wen_fall_ns = (t_wen_fall - write_tick)*1e9
let write_dis_fall_ns = (t_write_dis_fall - write_tick)*1e9
let write_dis_rise_ns = (t_write_dis_rise - write_tick)*1e9

* unaddressed word lines, from reset release to the end
let other_wl_max_v = 0
foreach row 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  meas tran peak max v(wl$row) from=3n to=30n
  let other_wl_max_v = max(other_wl_max_v, peak)
end
let peak = 0
meas tran peak max v(wl5) from=20.5n to=30n
let other_wl_max_v = max(other_wl_max_v, peak)
meas tran peak max v(wl10) from=3n to=20.5n
let other_wl_max_v = max(other_wl_max_v, peak)

* strobes that belong to the other cycle
let stray_strobe_max_v = 0
meas tran peak max v(wen) from=3n to=20.5n
let stray_strobe_max_v = max(stray_strobe_max_v, peak)
meas tran peak max v(sae) from=20.5n to=30n
let stray_strobe_max_v = max(stray_strobe_max_v, peak)
meas tran peak max v(read) from=20.5n to=30n
let stray_strobe_max_v = max(stray_strobe_max_v, peak)

* idle state at the end, counted in wrong strobes
let idle_errors = 0
if v(dis)[length(time)-1] < $&h
  let idle_errors = idle_errors + 1
end
if v(read)[length(time)-1] > $&h
  let idle_errors = idle_errors + 1
end
if v(wen)[length(time)-1] > $&h
  let idle_errors = idle_errors + 1
end
if v(sae)[length(time)-1] > $&h
  let idle_errors = idle_errors + 1
end

echo "read_wl_rise_ns = $&read_wl_rise_ns"
echo "read_wl_fall_ns = $&read_wl_fall_ns"
echo "read_rise_ns = $&read_rise_ns"
echo "read_fall_ns = $&read_fall_ns"
echo "read_dis_fall_ns = $&read_dis_fall_ns"
echo "read_dis_rise_ns = $&read_dis_rise_ns"
echo "sae_rise_ns = $&sae_rise_ns"
echo "sae_fall_ns = $&sae_fall_ns"
echo "sae_chain_ns = $&sae_chain_ns"
echo "write_wl_rise_ns = $&write_wl_rise_ns"
echo "write_wl_fall_ns = $&write_wl_fall_ns"
echo "wen_rise_ns = $&wen_rise_ns"
echo "wen_fall_ns = $&wen_fall_ns"
echo "write_dis_fall_ns = $&write_dis_fall_ns"
echo "write_dis_rise_ns = $&write_dis_rise_ns"
echo "other_wl_max_v = $&other_wl_max_v"
echo "stray_strobe_max_v = $&stray_strobe_max_v"
echo "idle_errors = $&idle_errors"
.endc
.end
