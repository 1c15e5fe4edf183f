.subckt fri5t_ctrl READ_IN DIS_IN SAE_IN WEN_IN READ DIS SAE WEN VDD VSS

* read line
XRN3 read3 READ_IN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ skewed for the rising read, the port buffer drives it
XRP3 read3 READ_IN VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ keeps the falling read within a tick
XRN4 READ read3 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ releases 0.5 pF after the word line closes
XRP4 READ read3 VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 AD=11.6 AS=11.6 PD=80.58 PS=80.58 $ 0.5 pF of cutoff gates and wire, fanout under 8

* discharge line
XDN1 dis1 DIS_IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 AD=0.232 AS=0.232 PD=2.18 PS=2.18 $ rising edge is not timed
XDP1 dis1 DIS_IN VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 AD=0.696 AS=0.696 PD=5.38 PS=5.38 $ skewed for the falling discharge
XDN2 DIS dis1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ floats the bit lines before the word line opens
XDP2 DIS dis1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ 16 discharge gates and wire, about 85 fF

* sense enable
XSN1 sae1 SAE_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ skewed for the rising enable
XSP1 sae1 SAE_IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ keeps the fall inside the fine-step window
XSN2 SAE sae1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58 $ falls with the clock, half a tick to spare
XSP2 SAE sae1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58 $ sets the access time, 16 enables of 9.6 fF and wire

* write enable
XWN1 wen1 WEN_IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ skewed for the rising enable
XWP1 wen1 WEN_IN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ falling edge is not timed
XWN2 WEN wen1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ write ends a tick after the word line closes
XWP2 WEN wen1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ 16 driver enables and wire, about 70 fF

.ends
