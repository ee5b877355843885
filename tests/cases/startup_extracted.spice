* startup as an extraction gives it (a made-up case, written by hand for
* tests/test_core_devices.py): flat, renumbered, inner nets in lower case, the kick drawn as two
* fingers with drain and source exchanged on one. Known answer (cgmbias/loopcut.py kick_devices):
* the kick is X4 and X9, the nfets whose channel touches VBP.
.subckt startup VDD VSS EN VBN VBP PD
X0 EN VDD e1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=20
X1 e1 VDD e2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=20
X2 e2 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=20
X3 PD EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X4 VBP kg k1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X5 PD EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 eni PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X7 eni PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X8 kg VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X9 k1 kg VBP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X10 k1 eni VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X11 s1 VBN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=20
X12 s2 VBN s1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=20
X13 kg VBN s2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=20
C0 kg VSS 2.1f
C1 VBP VSS 4.4f
.ends
