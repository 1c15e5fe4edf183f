.subckt fri5t_decoder A0 A1 A2 A3 WLEN READ_FAR WEN_FAR DIS_FAR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VWLL VSS

* address complements
XA0N a0_n A0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ static, settles before tick 0
XA0P a0_n A0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XA1N a1_n A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XA1P a1_n A1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XA2N a2_n A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XA2P a2_n A2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XA3N a3_n A3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XA3P a3_n A3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* word-line enable buffer
XENN1 wlen_n WLEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78 $ light load on the sequencer's weak output gate
XENP1 wlen_n WLEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78 $ light load on the sequencer's weak output gate
XENN2 wlen_buf wlen_n VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ interlock pair, about 16 fF
XENP2 wlen_buf wlen_n VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58 $ interlock pair, about 16 fF

* array-ready interlock
* ready_n falls only with WLEN high, DIS_FAR low and READ_FAR or WEN_FAR high. The late READ_FAR and
* WEN_FAR pair sits next to the output so that its edge does not wait on the stack below.
XDISN dis_n DIS_FAR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ rising edge is not timed
XDISP dis_n DIS_FAR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ frees the interlock as DIS_FAR falls
XRDYNR ready_n READ_FAR ready_a VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=0.725 AS=0.725 PD=5.29 PS=5.29 $ three-high stack into 35 fF
XRDYNW ready_n WEN_FAR ready_a VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=0.725 AS=0.725 PD=5.29 PS=5.29 $ three-high stack into 35 fF
XRDYNE ready_a wlen_buf ready_b VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=0.725 AS=0.725 PD=5.29 PS=5.29 $ three-high stack into 35 fF
XRDYND ready_b dis_n VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=0.725 AS=1.45 PD=5.29 PS=10.58 $ three-high stack into 35 fF
XRDYPR ready_c READ_FAR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.29 AS=0.58 PD=2.29 PS=4.58 $ closing through the array lines is a backup
XRDYPW ready_n WEN_FAR ready_c VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.29 AS=0.29 PD=2.29 PS=2.29 $ closing through the array lines is a backup
XRDYPE ready_n wlen_buf VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=0.58 AS=1.16 PD=4.29 PS=8.58 $ closes every word line at tick 1 fall
XRDYPD ready_n dis_n VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.145 AS=0.29 PD=1.29 PS=2.58 $ closing through the array lines is a backup

* low predecoder, static part
XLN0A pre_lo0_a a1_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26 $ static, settles before tick 0
XLN0B pre_lo0_n a0_n pre_lo0_a VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.1218 PD=2.26 PS=1.13
XLP0A pre_lo0_n a1_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XLP0B pre_lo0_n a0_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XLN1A pre_lo1_a a1_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
XLN1B pre_lo1_n A0 pre_lo1_a VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.1218 PD=2.26 PS=1.13
XLP1A pre_lo1_n a1_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XLP1B pre_lo1_n A0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XLN2A pre_lo2_a A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
XLN2B pre_lo2_n a0_n pre_lo2_a VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.1218 PD=2.26 PS=1.13
XLP2A pre_lo2_n A1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XLP2B pre_lo2_n a0_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XLN3A pre_lo3_a A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
XLN3B pre_lo3_n A0 pre_lo3_a VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.1218 PD=2.26 PS=1.13
XLP3A pre_lo3_n A1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XLP3B pre_lo3_n A0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42

* low predecoder, gated by the interlock
XLG0NR line_lo0 ready_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.2175 AS=0.435 PD=1.79 PS=3.58 $ closing edge has half a tick to spare
XLG0NP line_lo0 pre_lo0_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.2175 AS=0.435 PD=1.79 PS=3.58
XLG0PR line_lo0 ready_n gate_lo0 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=0.58 AS=0.58 PD=4.29 PS=4.29 $ late input next to the output, four final gates
XLG0PP gate_lo0 pre_lo0_n VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=0.58 AS=1.16 PD=4.29 PS=8.58 $ four final gates
XLG1NR line_lo1 ready_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.2175 AS=0.435 PD=1.79 PS=3.58
XLG1NP line_lo1 pre_lo1_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.2175 AS=0.435 PD=1.79 PS=3.58
XLG1PR line_lo1 ready_n gate_lo1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=0.58 AS=0.58 PD=4.29 PS=4.29
XLG1PP gate_lo1 pre_lo1_n VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=0.58 AS=1.16 PD=4.29 PS=8.58
XLG2NR line_lo2 ready_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.2175 AS=0.435 PD=1.79 PS=3.58
XLG2NP line_lo2 pre_lo2_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.2175 AS=0.435 PD=1.79 PS=3.58
XLG2PR line_lo2 ready_n gate_lo2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=0.58 AS=0.58 PD=4.29 PS=4.29
XLG2PP gate_lo2 pre_lo2_n VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=0.58 AS=1.16 PD=4.29 PS=8.58
XLG3NR line_lo3 ready_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.2175 AS=0.435 PD=1.79 PS=3.58
XLG3NP line_lo3 pre_lo3_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.2175 AS=0.435 PD=1.79 PS=3.58
XLG3PR line_lo3 ready_n gate_lo3 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=0.58 AS=0.58 PD=4.29 PS=4.29
XLG3PP gate_lo3 pre_lo3_n VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=0.58 AS=1.16 PD=4.29 PS=8.58

* high predecoder
XHN0A pre_hi0_a a3_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26 $ static, settles before tick 0
XHN0B pre_hi0_n a2_n pre_hi0_a VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.1218 PD=2.26 PS=1.13
XHP0A pre_hi0_n a3_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XHP0B pre_hi0_n a2_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XHN1A pre_hi1_a a3_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
XHN1B pre_hi1_n A2 pre_hi1_a VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.1218 PD=2.26 PS=1.13
XHP1A pre_hi1_n a3_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XHP1B pre_hi1_n A2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XHN2A pre_hi2_a A3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
XHN2B pre_hi2_n a2_n pre_hi2_a VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.1218 PD=2.26 PS=1.13
XHP2A pre_hi2_n A3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XHP2B pre_hi2_n a2_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XHN3A pre_hi3_a A3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
XHN3B pre_hi3_n A2 pre_hi3_a VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.1218 PD=2.26 PS=1.13
XHP3A pre_hi3_n A3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XHP3B pre_hi3_n A2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42
XHI0N line_hi0 pre_hi0_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ four final gates, static
XHI0P line_hi0 pre_hi0_n VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XHI1N line_hi1 pre_hi1_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XHI1P line_hi1 pre_hi1_n VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XHI2N line_hi2 pre_hi2_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XHI2P line_hi2 pre_hi2_n VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XHI3N line_hi3 pre_hi3_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XHI3P line_hi3 pre_hi3_n VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* final gates and word-line drivers
XROW0 line_lo0 line_hi0 WL0 VDD VWLL VSS fri5t_decoder_row
XROW1 line_lo1 line_hi0 WL1 VDD VWLL VSS fri5t_decoder_row
XROW2 line_lo2 line_hi0 WL2 VDD VWLL VSS fri5t_decoder_row
XROW3 line_lo3 line_hi0 WL3 VDD VWLL VSS fri5t_decoder_row
XROW4 line_lo0 line_hi1 WL4 VDD VWLL VSS fri5t_decoder_row
XROW5 line_lo1 line_hi1 WL5 VDD VWLL VSS fri5t_decoder_row
XROW6 line_lo2 line_hi1 WL6 VDD VWLL VSS fri5t_decoder_row
XROW7 line_lo3 line_hi1 WL7 VDD VWLL VSS fri5t_decoder_row
XROW8 line_lo0 line_hi2 WL8 VDD VWLL VSS fri5t_decoder_row
XROW9 line_lo1 line_hi2 WL9 VDD VWLL VSS fri5t_decoder_row
XROW10 line_lo2 line_hi2 WL10 VDD VWLL VSS fri5t_decoder_row
XROW11 line_lo3 line_hi2 WL11 VDD VWLL VSS fri5t_decoder_row
XROW12 line_lo0 line_hi3 WL12 VDD VWLL VSS fri5t_decoder_row
XROW13 line_lo1 line_hi3 WL13 VDD VWLL VSS fri5t_decoder_row
XROW14 line_lo2 line_hi3 WL14 VDD VWLL VSS fri5t_decoder_row
XROW15 line_lo3 line_hi3 WL15 VDD VWLL VSS fri5t_decoder_row

.ends

.subckt fri5t_decoder_row LOW HIGH WL VDD VWLL VSS
XGN1 select_n LOW stack VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=0.58 PD=8.58 PS=4.29 $ gated line next to the output, it arrives last
XGN2 stack HIGH VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=0.58 AS=1.16 PD=4.29 PS=8.58 $ series pair pulls the driver gate in under 50 ps
XGP1 select_n LOW VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.29 AS=0.58 PD=2.29 PS=4.58 $ closing edge has half a tick to spare
XGP2 select_n HIGH VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.29 AS=0.58 PD=2.29 PS=4.58

* The pull-down returns to VWLL, not VSS, so that idle word lines raise the cells' hold-0 leakage.
* Its body stays on VSS.
XDP WL select_n VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ 16 access gates and the row wire of the extracted columns
XDN WL select_n VWLL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ closes the row within 0.2 ns
.ends
