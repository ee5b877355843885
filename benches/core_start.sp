* core_start bench: bm_core alone (drawn, extracted) started by the start-up block (schematic
* fixture, netlist/startup.spice), which drives PD and the kick. VDD steady at {vdd}; EN low until
* 2 us (PD high: the core powered down, its operating point the start of the run), then EN rises
* in 100 ns; PD falls, the kick pulls VBP down and the core starts. VBP is decoupled by the top's
* 2 pF MOS capacitor (netlist/cgm_bias.spice), since the kick sees that load; the other blocks'
* gates on VBP, VBPC, VBN and VBNC are not here (the macro's start-up rows hold them).
*
* M1's current is read from a bench replica of M1: the same kit device (W 40, L 20) with its gate
* at v(VBN) and its drain at v(xdut.n1), each copied by a unity-gain VCVS, and its source on VSS.
* The extracted netlist renumbers the devices but keeps the inner nets' schematic names, so this
* plain deck reads the same current from the schematic and from the extraction, and the copies
* load neither VBN nor N1.
*
* Prints t_core_us: from PD falling through VDD/2 to the last time M1's current is outside 1 % of
* its final value (the mean over 35 .. 40 us). A core that is not running at the end (final
* current below 1 uA, against 5.35 uA at the least over corners and crossings) or not settled
* (the means over 30 .. 31 us and 39 .. 40 us differ by more than 0.2 %) prints the time left to
* the end of the run, 38 us, which fails the 5 us limit. Also prints i_m1_ua (the final current).
.include ../netlist/bm_core.spice
.include ../netlist/startup.spice
XDUT VDD 0 PD VBP VBPC VBN VBNC bm_core
XSU VDD 0 EN VBN VBP PD startup
XCVBP VDD VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=18 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
VSUP VDD 0 {vdd}
VEN EN 0 PWL(0 0 2u 0 2.1u {vdd})
* M1's replica: gate and drain copied, current through a 0 V ammeter into its drain
EG GR 0 VBN 0 1
ED DR 0 xdut.n1 0 1
VMR DR DRM 0
XREP DRM GR 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
.save v(vdd) v(pd) i(vmr)
* Gear integration: with the trapezoidal rule the replica's drain current, through a node held by
* an ideal source, rang from point to point by up to 2 % about M1's channel current (its mean
* stayed right); with Gear it follows M1's own [id] within 0.3 % (schematic run at tt).
.options method=gear
.control
tran 2n 40u 0 10n
let irep = i(vmr)
let vhalf = v(vdd)[0]/2
meas tran tpd when v(pd)=$&vhalf fall=1
meas tran ifin avg irep from=35u to=40u
meas tran iearly avg irep from=30u to=31u
let ifinal = ifin
let drift = abs(iearly/ifinal - 1)
let outside = abs(irep - ifinal) gt 0.01*abs(ifinal)
let tlast = vecmax(time*outside)
let tcore = (tlast - tpd)/1e-6
if (ifinal lt 1e-6) or (drift gt 0.002)
  let tcore = (40e-6 - tpd)/1e-6
end
let im1 = ifinal/1e-6
echo "t_core_us = $&tcore"
echo "i_m1_ua = $&im1"
.endc
.end
