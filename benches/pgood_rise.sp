* pgood on a slow supply ramp, with the core and the start-up as schematic fixtures
* (netlist/bm_core.spice, netlist/startup.spice) and the top's VBP capacitor (XCVBP of
* netlist/cgm_bias.spice), all powered by the ramp itself from 0 V (every node starts at 0, uic): a
* bare operating point of the core can settle at zero current (design note 13). EN is tied to VDD,
* PGOOD drives 50 fF. VDD rises from 0 to {vdd} in 1 ms, holds for 0.2 ms, falls to 0 in 1 ms.
* Prints vdd_rise_v, the VDD at which PGOOD first rises above VDD/2, and vdd_fall_v, the VDD at
* which it falls below VDD/2 on the slow fall. A PGOOD that never rises leaves its measure
* unfound, and the run prints no figure.
.include ../netlist/bm_core.spice
.include ../netlist/startup.spice
.include ../netlist/pgood.spice
XSU  VDD 0 VDD VBN VBP PD startup
XBM  VDD 0 PD VBP VBPC VBN VBNC bm_core
XPG  VDD 0 PD VBN VBP PGOOD pgood
XCVBP VDD VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=18 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
CPG PGOOD 0 50f
VSUP VDD 0 PWL(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)
EHALF HALF 0 VDD 0 0.5
.options method=gear
.save v(vdd) v(pgood) v(half)
.control
tran 100n 2.2m 0 1u uic
meas tran vrise find v(vdd) when v(pgood)=v(half) rise=1
meas tran vfall find v(vdd) when v(pgood)=v(half) fall=1 td=1.2m
echo "vdd_rise_v = $&vrise"
echo "vdd_fall_v = $&vfall"
.endc
.end
