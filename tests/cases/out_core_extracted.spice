* Known netlist for the tests of the bench rule's device finder and of the loop cut: out_core
* in the form of a flat extraction (written by hand for tests/test_cells.py and
* tests/test_loopcut.py). The schematic's ports; kit devices renumbered in array order; inner
* nets under Magic's names (x1_X for net X of instance x1, a_<x>_<y># where no label reaches);
* the mirror devices in four fingers whose drain and source alternate, M7 as eleven devices, M5
* in two fingers in cells 2 and 3, M4 as two devices in cells 2 and 4; parasitic capacitors as
* C lines; the diagnostic window on each cell's X (two replicas of M4 gated by X, the flag's
* sources, switches and diode) and the AND that makes OUTOK, X87..X127, none of them a role or a
* loop. The known answer, by cell (X, G; M3; M5; M7; M4):
*   IOUT1  x1_X, a_n412_1034#         X1 X2 X3 X4;     X20;      X30..X40;  X21
*   IOUT2  a_1220_n88#, x2_G          X5 X6 X7 X8;     X22 X23;  X41..X51;  X24 X25
*   IOUT3  x3_X, a_2810_1034#         X9 X10 X11 X12;  X26 X27;  X52..X62;  X28
*   IOUT4  x4_X, x4_G                 X13 X14 X15 X16; X29;      X63..X73;  X74 X75
.subckt out_core VDD VSS PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK
* input diode, four fingers
X0 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X80 VSS IREF IREF VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X81 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X82 VSS IREF IREF VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
* M3 of each cell, four fingers, drain and source alternating
X1 x1_X a_300_2210# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X2 VSS a_300_2210# x1_X VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X3 x1_X a_300_2210# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X4 VSS a_300_2210# x1_X VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X5 a_1220_n88# a_300_2210# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03
+ ps=14.58 w=7 l=12
X6 VSS a_300_2210# a_1220_n88# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03
+ ps=14.58 w=7 l=12
X7 a_1220_n88# a_300_2210# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03
+ ps=14.58 w=7 l=12
X8 VSS a_300_2210# a_1220_n88# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03
+ ps=14.58 w=7 l=12
X9 x3_X a_300_2210# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X10 VSS a_300_2210# x3_X VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X11 x3_X a_300_2210# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X12 VSS a_300_2210# x3_X VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X13 x4_X a_300_2210# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X14 VSS a_300_2210# x4_X VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X15 x4_X a_300_2210# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X16 VSS a_300_2210# x4_X VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
* dummies, wholly on VSS
X17 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
X18 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=12
* gate-line filter, its capacitor and its power-down clamp
X19 IREF a_300_2210# VSS sky130_fd_pr__res_high_po_0p35 l=200
X76 VSS a_300_2210# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.22 pd=36.58 as=5.22 ps=36.58 w=18 l=18
X77 a_300_2210# PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
* cascodes (M5) and feedback devices (M4)
X20 IOUT1 a_n412_1034# x1_X VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.5
X21 a_n412_1034# x1_X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=5
X22 IOUT2 x2_G a_1220_n88# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X23 a_1220_n88# x2_G IOUT2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X24 x2_G a_1220_n88# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=5
X25 VSS a_1220_n88# x2_G VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=5
X26 IOUT3 a_2810_1034# x3_X VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X27 x3_X a_2810_1034# IOUT3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X28 a_2810_1034# x3_X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=5
X29 x4_X x4_G IOUT4 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.5
X74 x4_G x4_X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=5
X75 x4_G x4_X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=5
* M7 of each cell, eleven devices in the well row
X30 a_n412_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X31 VDD VBP a_n412_1034# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X32 a_n412_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X33 VDD VBP a_n412_1034# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X34 a_n412_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X35 VDD VBP a_n412_1034# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X36 a_n412_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X37 VDD VBP a_n412_1034# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X38 a_n412_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X39 VDD VBP a_n412_1034# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X40 a_n412_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X41 x2_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X42 VDD VBP x2_G w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X43 x2_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X44 VDD VBP x2_G w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X45 x2_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X46 VDD VBP x2_G w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X47 x2_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X48 VDD VBP x2_G w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X49 x2_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X50 VDD VBP x2_G w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X51 x2_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X52 a_2810_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X53 VDD VBP a_2810_1034# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X54 a_2810_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X55 VDD VBP a_2810_1034# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X56 a_2810_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X57 VDD VBP a_2810_1034# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X58 a_2810_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X59 VDD VBP a_2810_1034# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X60 a_2810_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X61 VDD VBP a_2810_1034# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X62 a_2810_1034# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X63 x4_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X64 VDD VBP x4_G w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X65 x4_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X66 VDD VBP x4_G w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X67 x4_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X68 VDD VBP x4_G w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X69 x4_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X70 VDD VBP x4_G w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X71 x4_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X72 VDD VBP x4_G w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X73 x4_G VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
* compensation capacitors on G and the power-down clamps of G and lifts of X, cells 1 and 2
* (cells 3 and 4 drawn without them here: they are not roles of the bench rule)
X78 VSS a_n412_1034# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=7
X79 a_n412_1034# PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X83 VDD PD x1_X VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X84 VSS x2_G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=7
X85 VSS PD x2_G VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X86 a_1220_n88# PD VDD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
* the diagnostic window on X of each cell (its low and high replicas of M4 gated by X, the
* flag's sources from VBP, its switches and its diode F), drain and source exchanged on some
* as an extraction may write them; none of them is a role or a loop
X87 a_117_311# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X88 a_117_311# x1_X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=10
X89 a_117_355# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X90 a_117_355# x1_X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=10
X91 a_117_402# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X92 a_117_447# a_117_311# a_117_402# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X93 a_117_447# a_117_355# x1_F VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X94 x1_F x1_F VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X95 a_217_311# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X96 VSS a_1220_n88# a_217_311# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=10
X97 a_217_355# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X98 a_217_355# a_1220_n88# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=10
X99 a_217_402# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X100 a_217_402# a_217_311# a_217_447# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X101 a_217_490# a_217_355# a_217_447# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X102 a_217_490# a_217_490# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X103 a_317_311# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X104 a_317_311# x3_X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=10
X105 a_317_355# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X106 a_317_355# x3_X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=10
X107 a_317_402# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X108 a_317_447# a_317_311# a_317_402# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X109 a_317_447# a_317_355# x3_F VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X110 x3_F x3_F VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X111 a_417_311# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X112 VSS x4_X a_417_311# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=10
X113 a_417_355# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X114 a_417_355# x4_X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=10
X115 a_417_402# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X116 a_417_402# a_417_311# a_417_447# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X117 a_417_490# a_417_355# a_417_447# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X118 a_417_490# a_417_490# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
* the AND: OUTOK = PGOOD and the four flags
X119 a_3300_150# VBP VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X120 VDD PGOOD a_3300_150# w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X121 a_3300_150# PGOOD a_3300_210# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X122 a_3300_210# x1_F a_3300_270# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X123 a_3300_330# a_217_490# a_3300_270# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X124 a_3300_330# x3_F a_3300_390# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X125 a_3300_390# a_417_490# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X126 OUTOK a_3300_150# VDD w_n20_2400# sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X127 VSS a_3300_150# OUTOK VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C0 x1_X VSS 21.3f
C1 a_1220_n88# VSS 24.0f
C2 a_300_2210# VSS 0.412p
C3 x4_G a_n412_1034# 0.8f
.ends out_core
