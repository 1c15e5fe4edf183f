.subckt fri5t_bitcell BL WL READ VDD VSS

* access and feedback
XMA BL WL Q VSS sky130_fd_pr__nfet_01v8 W=3 L=0.2 AD=0.435 AS=0.87 PD=3.29 PS=6.58 $ drain shared with the mirrored cell, wide so that its leakage holds a stored 0 at 0 C and keeps the read ceiling, 0.2 long to halve what a high bit line leaks back into Q
XMF Q X VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=1 AD=0.725 AS=0.725 PD=5.58 PS=5.58 $ read pull-up, 1 um long where its drain leakage at 0 C is least, and wide since that leakage hardly grows with width

* inverter with read cutoff
XMN X Q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ strong pull-down puts the trip under a threshold-dropped 1
XMP X Q P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.0609 PD=1.42 PS=0.71 $ weak and long for a low trip, and X must still rise within a write of 0
XMC P READ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42 $ minimum width, long for standby leakage

.ends
