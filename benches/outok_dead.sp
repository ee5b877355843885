* cgm_bias diagnostic-mode bench: OUTOK with the core held in its zero-current state. The startup
* bench's power-up (every node from 0 V, a 10 us ramp to {vdd}, EN tied high, outputs held at
* 2.0 V) with a bench source holding the core's VBN at 0 V throughout, so the beta multiplier
* never conducts whatever the start-up does. Prints outok_dead_v, the highest OUTOK over the hold
* after the ramp (10..60 us); and, as a note of what the dead core leaves, pgood_dead_v. A plain
* deck: it reads no output current (no bench rule applies; a live output is not expected).
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
VH1 OUT1 0 2.0
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
* the core held dead: VBN (the top's net between bm_core, startup and pgood) at 0 V
VDEAD xdut.vbn 0 0
.save v(outok) v(pgood) v(vdd)
.control
tran 50n 60u 0 100n uic
* the highest level over 10..60 us, by a mask (no .meas: each prints a line that reads as a figure)
let after = time ge 10u
let okmax = vecmax(v(outok) * after)
let pgmax = vecmax(v(pgood) * after)
echo "outok_dead_v = $&okmax"
echo "pgood_dead_v = $&pgmax"
.endc
.end
