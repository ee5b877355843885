* Known netlist for the loop-cut tests: out_core flattened with its own device names, as an
* extraction gives it, with each cell's diagnostic window on X (X13..X44) and the AND that makes
* OUTOK (X45..X53), which close no loop. Written by hand for tests/test_loopcut.py.
.subckt out_core VDD VSS PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK
X0 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=26 L=12
X1 xa gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=26 L=12
X2 IOUT1 ga xa VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.7
X3 ga xa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
X4 xb gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=26 L=12
X5 IOUT2 gb xb VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.7
X6 gb xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
X7 xc gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=26 L=12
X8 IOUT3 gc xc VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.7
X9 gc xc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
X10 xd gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=26 L=12
X11 IOUT4 gd xd VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.7
X12 gd xd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
X13 nla VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
X14 nla xa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=10
X15 nha VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10
X16 nha xa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10
X17 s1a VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
X18 s2a nla s1a VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
X19 fa nha s2a VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
X20 fa fa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
X21 nlb VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
X22 VSS xb nlb VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=10
X23 nhb VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10
X24 nhb xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10
X25 s1b VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
X26 s2b nlb s1b VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
X27 s2b nhb fb VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
X28 fb fb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
X29 nlc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
X30 nlc xc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=10
X31 nhc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10
X32 nhc xc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10
X33 s1c VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
X34 s2c nlc s1c VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
X35 fc nhc s2c VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
X36 fc fc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
X37 nld VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
X38 VSS xd nld VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=10
X39 nhd VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10
X40 nhd xd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10
X41 s1d VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
X42 s2d nld s1d VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
X43 s2d nhd fd VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
X44 fd fd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
X45 no VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
X46 no PGOOD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
X47 no PGOOD a0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
X48 a0 fa a1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
X49 a1 fb a2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
X50 a2 fc a3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
X51 a3 fd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
X52 OUTOK no VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
X53 OUTOK no VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends out_core
.subckt cgm_bias VDD VSS IREF IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK
XOUT VDD VSS 0 IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK out_core
.ends cgm_bias
