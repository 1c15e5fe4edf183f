.include fri5t_bitcell.spice
.include fri5t_sense.spice
.include fri5t_wdrv.spice

.subckt fri5t_column BL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 READ DIS SAE WEN D TRIM0 TRIM1 Q VDD VSS

* cells
Xcell0 BL WL0 READ VDD VSS fri5t_bitcell
Xcell1 BL WL1 READ VDD VSS fri5t_bitcell
Xcell2 BL WL2 READ VDD VSS fri5t_bitcell
Xcell3 BL WL3 READ VDD VSS fri5t_bitcell
Xcell4 BL WL4 READ VDD VSS fri5t_bitcell
Xcell5 BL WL5 READ VDD VSS fri5t_bitcell
Xcell6 BL WL6 READ VDD VSS fri5t_bitcell
Xcell7 BL WL7 READ VDD VSS fri5t_bitcell
Xcell8 BL WL8 READ VDD VSS fri5t_bitcell
Xcell9 BL WL9 READ VDD VSS fri5t_bitcell
Xcell10 BL WL10 READ VDD VSS fri5t_bitcell
Xcell11 BL WL11 READ VDD VSS fri5t_bitcell
Xcell12 BL WL12 READ VDD VSS fri5t_bitcell
Xcell13 BL WL13 READ VDD VSS fri5t_bitcell
Xcell14 BL WL14 READ VDD VSS fri5t_bitcell
Xcell15 BL WL15 READ VDD VSS fri5t_bitcell

* discharge, sense and write
XMDIS BL DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AD=0.1885 AS=0.1885 PD=1.88 PS=1.88 $ bit line from VDD to under 20 mV in 0.7 ns at ss_cold, 3 ns allowed
Xsense BL SAE TRIM0 TRIM1 Q VDD VSS fri5t_sense
Xwrite D WEN BL VDD VSS fri5t_wdrv

.ends
