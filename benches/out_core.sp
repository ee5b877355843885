* out_core bench: the drawn output core alone. IREF from a 20 uA bench source, VBP from one kit
* PMOS unit (W 1, L 10) carrying 0.227 uA (the core's I_C/44, so that each cell's eleven M7 units
* carry about 2.5 uA), PD low, the four outputs swept together from 1.6 to 3.0 V through 0 V
* ammeters. Prints err_pct once for each output: 100 |I(IOUTk)/I(IREF) - 1|, the worst over the
* sweep. A dead or starved output reads as a large error (100 % when it sinks nothing).
.include ../netlist/out_core.spice
.param iref=20u ivbp=0.227u
XDUT VDD 0 PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK out_core
VSUP VSUP 0 {vdd}
RSUP VSUP VSUPL 1
LSUP VSUPL VDD 5n
VPD PD 0 0
* the diagnostic mode's ports: PGOOD held high from the bench supply, OUTOK loaded as a pin
RPG VSUP PGOOD 1k
COK OUTOK 0 50f
* reference current into the input diode, through an ammeter
IREF VDD IREFS {iref}
VMR IREFS IREF 0
* VBP: a kit PMOS diode of one M7 unit, biased by its own bench current
XPB VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
IPB VBP 0 {ivbp}
* outputs: one swept source, a 0 V ammeter to each pin; i(VMk) is the current sunk by IOUTk
VOUT OUTS 0 2.0
VM1 OUTS IOUT1 0
VM2 OUTS IOUT2 0
VM3 OUTS IOUT3 0
VM4 OUTS IOUT4 0
.save i(vmr) i(vm1) i(vm2) i(vm3) i(vm4)
* resolve 2 nA (0.01 % of 20 uA) from point to point
.options reltol=1e-6 abstol=1e-14
.control
dc VOUT 1.6 3.0 0.05
let e1 = vecmax(100*abs(i(vm1)/i(vmr) - 1))
let e2 = vecmax(100*abs(i(vm2)/i(vmr) - 1))
let e3 = vecmax(100*abs(i(vm3)/i(vmr) - 1))
let e4 = vecmax(100*abs(i(vm4)/i(vmr) - 1))
echo "err_pct = $&e1"
echo "err_pct = $&e2"
echo "err_pct = $&e3"
echo "err_pct = $&e4"
.endc
.end
