* bm_core as an extraction gives it (a made-up case, written by hand for tests/test_core_devices.py):
* one flat subcircuit with the schematic's ports, kit devices renumbered in no order, inner nets
* in lower case, drain and source exchanged on some fingers, dummies with every terminal on VSS,
* wiring as C lines. Known answer, found by nets (cgmbias/loopcut.py core_devices):
*   M1  X3 X17           (gate vbn, channel n1 - VSS; X17 with drain and source exchanged)
*   M2  X5 X9 X12 X20    (gate vbn, channel n2 - s2; X12 exchanged)
*   MP1 X1 X14 X22       (gate vbp, VDD to p1, which X2/X15/X23, gated by vbpc, join to vbn)
*   S2  s2
.subckt bm_core VDD VSS PD VBP VBPC VBN VBNC
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X1 p1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X2 VBN VBPC p1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X3 n1 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X4 VBN VBNC n1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X5 n2 VBN s2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=20
X6 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X7 VBP VBNC n2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X8 VBNC VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X9 n2 VBN s2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=20
X10 VBNC VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=9.5
X11 nbn VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X12 s2 VBN n2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=20
X13 VBPC nbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=5
X14 p1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X15 p1 VBPC VBN VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X16 VBN PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X17 VSS VBN n1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X18 nbn nbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=5
X19 VBPC VBPC pa VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X20 n2 VBN s2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=20
X21 pa VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4.9
X22 VDD VBP p1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X23 VBN VBPC p1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X24 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=20
X25 s2 VSS VSS sky130_fd_pr__res_high_po_2p85 l=105.84
C0 s2 VSS 12.5f
C1 VBN VSS 31.2f
C2 n1 VBNC 0.9f
C3 p1 VDD 3.1f
.ends
