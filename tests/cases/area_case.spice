* area case: own input for tests/test_area.py (hand-written; sizes chosen for known sums)
.subckt blk A B VSS N=3
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 um^2
XM2 A B VSS VSS sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m={N} mult={N} ad=0.29 as=0.29 $ 3 x 10
XR1 A B VSS sky130_fd_pr__res_high_po W=0.35
+ L=100 $ 35 um^2, its length on a continuation line
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ 36 um^2
XSUB A B VSS other_block $ a block of the project: not followed
C1 A VSS 5f
* XM9 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=100 (a comment: not counted)
.ends blk
