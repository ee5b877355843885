* Bench drive of cgm_bias, shared by the decks (plan: "Benches"): the macro and its loads from
* benches/dut.inc (the supply through 1 ohm and 5 nH, EN and the TRIM pins through 1 kOhm, each
* output through a 0 V ammeter, PGOOD and OUTOK into 50 fF), and the trim pins' sources, held by
* the bench: they follow the supply ramp in a transient, then stay at {vdd} (a bit on) or 0
* whatever VDD does later, and sit at their DC levels in an operating point or a DC sweep.
* The deck that includes this file defines the sources:
*   VSUP (node VSUP)  the supply, e.g. a 10 us ramp to {vdd}
*   VEN  (node ENS)   the enable drive
*   the output sources on nodes OUT1..OUT4
* and the parameters code (0..63) and tramp (VDD ramp time).
.include dut.inc
VT0 T0S 0 DC {b0*vdd} PWL(0 0 {tramp} {b0*vdd})
VT1 T1S 0 DC {b1*vdd} PWL(0 0 {tramp} {b1*vdd})
VT2 T2S 0 DC {b2*vdd} PWL(0 0 {tramp} {b2*vdd})
VT3 T3S 0 DC {b3*vdd} PWL(0 0 {tramp} {b3*vdd})
VT4 T4S 0 DC {b4*vdd} PWL(0 0 {tramp} {b4*vdd})
VT5 T5S 0 DC {b5*vdd} PWL(0 0 {tramp} {b5*vdd})
