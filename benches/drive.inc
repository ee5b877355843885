* Bench drive of cgm_bias, shared by the decks (plan: "Benches"): the supply through 1 ohm and
* 5 nH, EN and the TRIM pins through 1 kOhm, each output through a 0 V ammeter, PGOOD into 50 fF.
* The deck that includes this file defines the sources:
*   VSUP (node VSUP)  the supply, e.g. a 10 us ramp to {vdd}
*   VEN  (node ENS)   the enable drive
*   the output sources on nodes OUT1..OUT4
* and the parameters code (0..63) and tramp (VDD ramp time). The trim pins follow the supply ramp
* in a transient, and sit at their DC levels in an operating point or a DC sweep.
XDUT VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK cgm_bias
RSUP VSUP VSUPL 1
LSUP VSUPL VDD 5n
REN ENS EN 1k
.param b0={code - 2*floor(code/2)}  b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}  b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}  b5={floor(code/32) - 2*floor(code/64)}
VT0 T0S 0 DC {b0*vdd} PWL(0 0 {tramp} {b0*vdd})
VT1 T1S 0 DC {b1*vdd} PWL(0 0 {tramp} {b1*vdd})
VT2 T2S 0 DC {b2*vdd} PWL(0 0 {tramp} {b2*vdd})
VT3 T3S 0 DC {b3*vdd} PWL(0 0 {tramp} {b3*vdd})
VT4 T4S 0 DC {b4*vdd} PWL(0 0 {tramp} {b4*vdd})
VT5 T5S 0 DC {b5*vdd} PWL(0 0 {tramp} {b5*vdd})
RT0 T0S TRIM0 1k
RT1 T1S TRIM1 1k
RT2 T2S TRIM2 1k
RT3 T3S TRIM3 1k
RT4 T4S TRIM4 1k
RT5 T5S TRIM5 1k
* ammeters: i(VMk) is the current sunk by IOUTk
VM1 OUT1 IOUT1 0
VM2 OUT2 IOUT2 0
VM3 OUT3 IOUT3 0
VM4 OUT4 IOUT4 0
CPG PGOOD 0 50f
COK OUTOK 0 50f
* Gear integration: with the outputs held by ideal sources, trapezoidal integration rings from
* step to step in the ammeter currents (0.15 uA pk-pk at a 20 ns step, no ripple applied).
.options method=gear
