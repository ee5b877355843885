* cgm_bias model bench, block simulation of the core: bm_core with its start-up alone, powered up
* by a 10 us ramp of VDD and EN (as the macro's benches), then read once settled. Prints M1's
* current ic_a (the model's I_C), R from its own voltage and current (r_ohm), M2's current
* (i2_a, the PMOS diode's), and the operating point that the mismatch estimate uses: gm of M1, gm
* and gmbs of M2 (all four copies; its source sits on R), gm and Id of the PMOS mirror's M1 side
* (44 units). benches/model.py
* runs it at several temperatures and supplies (a copy of the sign-off's header each).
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
.save v(xbm.s2) @m.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
.save @m.xbm.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbm.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]
.save @m.xbm.xm2.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
.save @m.xbm.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbm.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
.control
tran 20n 30u 0 50n uic
let n = length(time) - 1
let ic = @m.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[id][n]
let i2 = @m.xbm.xm2.msky130_fd_pr__nfet_g5v0d10v5[id][n]
let r = v(xbm.s2)[n] / i2
let gm1 = @m.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm][n]
let gm2 = @m.xbm.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm][n]
let gmb2 = @m.xbm.xm2.msky130_fd_pr__nfet_g5v0d10v5[gmbs][n]
let gmp = @m.xbm.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm][n]
let idp = @m.xbm.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id][n]
* the settled value: M1's current at 25 us, 5 us before the end, against the end
meas tran ic25 find @m.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] at=25u
let drift = abs(ic - ic25) / ic
echo "ic_a = $&ic"
echo "i2_a = $&i2"
echo "r_ohm = $&r"
echo "gm1_s = $&gm1"
echo "gm2_s = $&gm2"
echo "gmb2_s = $&gmb2"
echo "gmp_s = $&gmp"
echo "idp_a = $&idp"
echo "drift = $&drift"
.endc
.end
