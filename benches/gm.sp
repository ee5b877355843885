* cgm_bias gm bench: what the constant-gm current holds constant. IOUT1 is the tail of an NMOS
* differential pair (two bench devices W 10, L 2, drains on VDD, bulk on VSS as in a front end on
* the substrate, both gates at 3.3 V): each side carries half the tail, in moderate inversion, and
* the common source sits about 1.5 V below the gates (Vgs with body effect), near 1.8 V, inside
* the output's compliance range (1.6 to 3.0 V). The gates may stand above VDD at slow
* (3.0 V): the drains then sit 0.3 V below them, under a threshold, and the pair stays saturated.
* The other outputs are held at 2.0 V. Beside it, the same pair on an ideal 20 uA tail (a current
* that does not move with temperature), for comparison. 10 us power-up at code 32, settled by
* 50 us; cgmbias/post.py prints gm_us (one side's gm at the end of the record), tail_ua (IOUT1's
* current) and gm_fixed_us (the reference pair's), only when the outputs are a valid operating
* point (the bench rule) and the common source lies within 1.6 to 3.0 V. Run over temperature
* with signoff sim's --at temp=... . benches/deck.py runs it, adding after drive.inc the saves of
* the rule's devices (M3, M5, M7 of each cell), found by their nets in the netlist simulated.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
* the pair: common source on OUT1 (IOUT1 through its ammeter VM1), gates fixed
XPA VDD GP OUT1 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB VDD GP OUT1 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
VGP GP 0 3.3
* the reference pair: the same devices and gates on a fixed 20 uA tail
XQA VDD GP QS 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQB VDD GP QS 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
IQT QS 0 20u
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
.save i(vm1) i(vm2) i(vm3) i(vm4) v(out1)
.save @m.xpa.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xpa.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xqa.msky130_fd_pr__nfet_g5v0d10v5[gm]
.control
tran 20n 50u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata gm.dat all
.endc
.end
