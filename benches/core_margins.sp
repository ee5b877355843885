* cgm_bias core margins bench: 10 us VDD ramp at code 32, settle, then print bm_core's headroom,
* Vds - Vdsat (magnitudes) of its cascode and sink devices, each as the least over 70..80 us:
*   margin_mnb_v   MNB, the VBPC replica branch's sink on VBN
*   margin_mnc1_v  MNC1, branch 1's NMOS cascode    margin_mnc2_v  MNC2, branch 2's NMOS cascode
*   margin_m1_v    M1 (under MNC1)                   margin_m2_v    M2 (under MNC2, above R)
*   margin_mp1_v   MP1, branch 1's PMOS mirror unit  margin_mpc1_v  MPC1, its unit cascode (VBPC)
* and core_ua, the core current (M1's drain current, averaged over 70..80 us). The margins print
* only while the core runs (core_ua at least 2 uA: the least constant-gm current at any corner or
* crossing is 5.4 uA, a dead core carries nanoamperes), so a dead core fails its rows rather than
* reading as saturated. The benches ask M3, M5 and M7 for 0.1 V; the core's devices are held to
* the same. ngspice's own meas and print make every figure, with no script.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
VH1 OUT1 0 2.0
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
.save @m.xdut.xbm.xmnb.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbm.xmnb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xbm.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbm.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xbm.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbm.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xbm.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbm.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xbm.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbm.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xdut.xbm.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbm.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.control
tran 20n 80u 0 50n uic
let mg_mnb = abs(@m.xdut.xbm.xmnb.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xbm.xmnb.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_mnc1 = abs(@m.xdut.xbm.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xbm.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_mnc2 = abs(@m.xdut.xbm.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xbm.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_m1 = abs(@m.xdut.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_m2 = abs(@m.xdut.xbm.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xbm.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_mp1 = abs(@m.xdut.xbm.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xbm.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mg_mpc1 = abs(@m.xdut.xbm.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xbm.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_core = 1e6 * @m.xdut.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran margin_mnb_v min mg_mnb from=70u to=80u
meas tran margin_mnc1_v min mg_mnc1 from=70u to=80u
meas tran margin_mnc2_v min mg_mnc2 from=70u to=80u
meas tran margin_m1_v min mg_m1 from=70u to=80u
meas tran margin_m2_v min mg_m2 from=70u to=80u
meas tran margin_mp1_v min mg_mp1 from=70u to=80u
meas tran margin_mpc1_v min mg_mpc1 from=70u to=80u
meas tran core_ua avg i_core from=70u to=80u
print core_ua
if core_ua < 2
  echo "no figure: the core carries under 2 uA (not running); margins not printed"
else
  print margin_mnb_v margin_mnc1_v margin_mnc2_v margin_m1_v margin_m2_v margin_mp1_v margin_mpc1_v
end
.endc
.end
