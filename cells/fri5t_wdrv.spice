.subckt fri5t_wdrv D WEN BL VDD VSS

* enable inverse
XMEN ENB WEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMEP ENB WEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* pull-up gate, nand of D and WEN
XMUP1 UP D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMUP2 UP WEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMUN1 UP D UPS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.145 PD=2.58 PS=1.29
XMUN2 UPS WEN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.145 AS=0.29 PD=1.29 PS=2.58

* pull-down gate, nor of D and the enable inverse
XMDP1 DNS D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 AD=0.145 AS=0.29 PD=1.29 PS=2.58 $ long, one of the pair holds full supply at idle
XMDP2 DN ENB DNS VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 AD=0.29 AS=0.145 PD=2.58 PS=1.29 $ long, one of the pair holds full supply at idle
XMDN1 DN D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMDN2 DN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* output pair
XMOP BL UP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ long, it holds full supply against the grounded bit line in standby
XMON BL DN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ overpowers MF through MA for a write 0

.ends
