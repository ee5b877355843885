* Known netlist for the loop-cut tests: a regulated-cascode cell used four times (hierarchical,
* as the schematic is), with the diagnostic window on X (replicas of M4 gated by X, the flag F)
* and the AND that makes OUTOK, which close no loop. Written by hand for tests/test_loopcut.py.
.subckt rc_cell VDD VSS PD GATE VBP OUT F
XM3 X GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=26 L=12
XM5 OUT G X VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.7
XM4 G X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
+ ad=2.9 as=2.9
XM7 G VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=11 mult=11
XMPD G PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XMLS NL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
XMDL NL X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=10
XMHS NH VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10
XMDH NH X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10
XMFS S1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
XMSL S2 NL S1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
XMSH F NH S2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XMFD F F VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
.ends rc_cell
.subckt out_core VDD VSS PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK
XMIN IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=26 L=12
XC1 VDD VSS PD IREF VBP IOUT1 F1 rc_cell
XC2 VDD VSS PD IREF VBP IOUT2 F2 rc_cell
XC3 VDD VSS PD IREF VBP IOUT3 F3 rc_cell
XC4 VDD VSS PD IREF VBP IOUT4 F4 rc_cell
XMAR NO VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
XMAQ NO PGOOD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
XMAP NO PGOOD A0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XMA1 A0 F1 A1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XMA2 A1 F2 A2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XMA3 A2 F3 A3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XMA4 A3 F4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XMOP OUTOK NO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XMON OUTOK NO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends out_core
.subckt cgm_bias VDD VSS IREF IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK
XOUT VDD VSS 0 IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK out_core
.ends cgm_bias
