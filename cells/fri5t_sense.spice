.subckt fri5t_sense BL SAE TRIM0 TRIM1 Q VDD VSS

* input and foot
XMIN SENSE BL FOOT VSS sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 AD=0.7 AS=0.35 PD=5.38 PS=2.69 $ widest that keeps BL under 2 fF, one finger since narrow ones lose drive
XMFOOT FOOT SAE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.29 AS=0.58 PD=2.29 PS=4.58 $ a few mV of drop at full read current

* weak pull-up and trim legs
* the pull-ups are nfets whose body effect sets a current near mid-rail that tracks the input device over process
XMLIMIT LIMIT VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ caps the through-current once sense is low
XMPU0 LIMIT VDD SENSE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ trim unit, trip at code 0
XMPU1 LIMIT TRIM0 SENSE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ one unit
XMPU2A LIMIT TRIM1 SENSE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ two units
XMPU2B LIMIT TRIM1 SENSE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ two units

* precharge
* sense is restored only once both SAE and its delayed copy are low, so the latch has closed before sense rises
XMPCA PRECHARGE SAE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.06 PD=1.42 PS=0.71 $ restores sense well inside the idle gap
XMPCB SENSE SAE_DELAYED PRECHARGE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.06 PD=1.42 PS=0.71 $ restores sense well inside the idle gap

* detector
XMDETP DETECT SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.37 AS=0.37 PD=3.1 PS=3.1 $ strong side, trips while sense is still above mid-rail
XMDETN DETECT SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ minimum, little load on sense

* enable delay
XMD1N SAE_B1 SAE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ minimum, closes the latch promptly
XMD1P SAE_B1 SAE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26 $ minimum, closes the latch promptly
XMD2N SAE_D2 SAE_B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ long, sets the wait before a 0 is taken
XMD2P SAE_D2 SAE_B1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 AD=0.24 AS=0.24 PD=2.26 PS=2.26 $ long, sets the wait before a 0 is taken
XMD3N SAE_DELAYED_B SAE_D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ long, sets the wait before a 0 is taken
XMD3P SAE_DELAYED_B SAE_D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 AD=0.24 AS=0.24 PD=2.26 PS=2.26 $ long, sets the wait before a 0 is taken
XMD4N SAE_DELAYED SAE_DELAYED_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ long, sets the wait before a 0 is taken
XMD4P SAE_DELAYED SAE_DELAYED_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 AD=0.24 AS=0.24 PD=2.26 PS=2.26 $ long, sets the wait before a 0 is taken

* latch input
* a 1 is taken as soon as detect rises, but a 0 only once the delayed SAE has given sense time to fall
* a 1 slower than that delay (cold slow corners, bit line near the trip) still dips Q for a moment
* SAE alone closes both sides
XMLP1 LATCH_P1 SAE_B1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.37 AS=0.18 PD=3.1 PS=1.55 $ drives the pin driver through a stack of three
XMLP2 LATCH_P2 SAE_DELAYED_B LATCH_P1 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.18 AS=0.18 PD=1.55 PS=1.55 $ drives the pin driver through a stack of three
XMLP3 LATCH_N DETECT LATCH_P2 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.18 AS=0.37 PD=1.55 PS=3.1 $ drives the pin driver through a stack of three
XMLN3 LATCH_N DETECT LATCH_N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.12 PD=2.26 PS=1.13 $ drives the pin driver
XMLN1 LATCH_N1 SAE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.12 AS=0.24 PD=1.13 PS=2.26 $ drives the pin driver

* latch loop, keeper off while the input is open
XMBN LATCH LATCH_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ keeper only
XMBP LATCH LATCH_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ keeper only
XMKP1 KEEP_P SAE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ minimum, keeper only
XMKP3 LATCH_N LATCH KEEP_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ minimum, keeper only
XMKN3 LATCH_N LATCH KEEP_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ minimum, keeper only
XMKN1 KEEP_N SAE_B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.06 AS=0.12 PD=0.71 PS=1.42 $ minimum, keeper only
XMKN2 KEEP_N SAE_DELAYED_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.06 AS=0.12 PD=0.71 PS=1.42 $ minimum, keeper only

* pin driver
XMQN Q LATCH_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ flip-flop input and 10 fF of wire
XMQP Q LATCH_N VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ flip-flop input and 10 fF of wire

.ends
