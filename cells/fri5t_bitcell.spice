.subckt fri5t_bitcell BL WL READ VDD VSS

* access and feedback
XMA BL WL Q VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.2175 AS=0.435 PD=1.79 PS=3.58 $ widest device, sinks the stored-0 leakage, drain shared with the mirrored cell
XMF Q X VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=1 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94 $ read pull-up, long and wide because its drain leakage at 0 C falls with both

* inverter with read cutoff
XMN X Q VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58 $ strong pull-down puts the trip under a threshold-dropped 1
XMP X Q P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.0609 PD=1.42 PS=0.71 $ weak and long, low trip and standby leakage
XMC P READ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.0609 AS=0.1218 PD=0.71 PS=1.42 $ minimum width, long for standby leakage

.ends
