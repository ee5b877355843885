* The macro in the bench drive (plan: "Benches"), shared by benches/drive.inc, whose trim pins
* are held by the bench, and benches/powercycle.sp, whose trim pins are driven from logic on VDD:
* the supply through 1 ohm and 5 nH, EN and the TRIM pins through 1 kOhm, each output through a
* 0 V ammeter, PGOOD and OUTOK into 50 fF each. The file that includes this one defines the trim
* pins' sources on nodes T0S..T5S (bits b0..b5 of {code}), the supply VSUP, the enable drive VEN
* (node ENS) and the output sources on nodes OUT1..OUT4.
XDUT VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK cgm_bias
RSUP VSUP VSUPL 1
LSUP VSUPL VDD 5n
REN ENS EN 1k
.param b0={code - 2*floor(code/2)}  b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}  b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}  b5={floor(code/32) - 2*floor(code/64)}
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
