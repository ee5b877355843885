* pgood's core-in-regulation check (b): the trip fraction. A deck for the design (no row reads it),
* run on the schematic at the corners and crossings of signoff/crossings/crossings.toml:
*   signoff sim signoff/crossings/crossings.toml pgood_ok_trip --corner tt,slow,fast,ff_hot_3v0,ss_rlow_hot
* The core, the start-up and pgood power up from 0 V on a 10 us ramp (uic; the top's VBP capacitor
* on VBP). A second pgood, XP2, takes VBP from the core and VBN from the core's VBN less a slow
* ramp, 0 to 0.5 V over 20 ms from 40 us, so its copy current (XOM1's, M1's current / 16) falls
* from its running value. Prints trip_frac: XP2's copy current where its OK falls below VDD/2,
* over that current at 39.9 us (running). XOM1's current is read by its schematic name, so the
* deck runs on the schematic only.
.include ../netlist/bm_core.spice
.include ../netlist/startup.spice
.include ../netlist/pgood.spice
XSU  VDD 0 VDD VBN VBP PD startup
XBM  VDD 0 PD VBP VBPC VBN VBNC bm_core
XPG  VDD 0 PD VBN VBP PGOOD pgood
XCVBP VDD VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=18 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
CPG PGOOD 0 50f
VSUP VDD 0 PWL(0 0 10u {vdd})
XP2  VDD 0 0 VBN2 VBP PG2 pgood
CPG2 PG2 0 50f
VR VR 0 PWL(0 0 40u 0 20040u 0.5)
BVB VBN2 0 V = v(vbn) - v(vr)
EHALF HALF 0 VDD 0 0.5
.options method=gear
.save v(vdd) v(vbn) v(vbn2) v(xp2.ok) v(half) @m.xp2.xom1.msky130_fd_pr__nfet_g5v0d10v5[id]
.control
tran 50n 20040u 0 10u uic
meas tran vbn_run find v(vbn) at=39.9u
meas tran i_run find @m.xp2.xom1.msky130_fd_pr__nfet_g5v0d10v5[id] at=39.9u
meas tran i_trip find @m.xp2.xom1.msky130_fd_pr__nfet_g5v0d10v5[id] when v(xp2.ok)=v(half) fall=1 td=40u
meas tran vbn_trip find v(vbn2) when v(xp2.ok)=v(half) fall=1 td=40u
let frac = i_trip/i_run
echo "trip_frac = $&frac"
.endc
.end
