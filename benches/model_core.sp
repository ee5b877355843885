* cgm_bias model bench, block simulation of the core: bm_core with its start-up alone, powered up
* by a 10 us ramp of VDD and EN (as the macro's benches), then read once settled. benches/model.py
* runs it at several temperatures and supplies (a copy of the sign-off's header each), adds the
* saves of the core's devices that it reads, found by their nets in the netlist simulated
* (schematic, or the drawn core extracted: cgmbias/loopcut.py core_devices), and reads from the
* record: M1's current (the model's I_C) and how far it moved over the last 5 us, R's voltage and
* current (M2's), and the operating point that the mismatch estimate uses (gm of M1; gm and gmbs
* of M2, whose source sits on R; gm and Id of the PMOS mirror's M1 side).
.include ../netlist/bm_core.spice
.include ../netlist/startup.spice
.param tramp=10u
XSU VDD 0 EN VBN VBP PD startup
XBM VDD 0 PD VBP VBPC VBN VBNC bm_core
* VBP's decoupling as in the top (netlist/cgm_bias.spice): the start-up kick sees the same load
XCVBP VDD VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=18 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* supply through 1 ohm, EN through 1 kOhm (benches/drive.inc)
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
RSUP VSUP VDD 1
VEN ENS 0 PWL(0 0 {tramp} {vdd})
REN ENS EN 1k
.control
tran 20n 30u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata model_core.dat all
.endc
.end
