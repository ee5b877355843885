* cgm_bias model bench, block simulation of the output core alone (out_core: the drawn one when
* the sign-off gives its extraction). IREF from a bench source {iref}; VBP from one kit PMOS unit
* (W 1, L 10, a diode) carrying {ivbp}, the core's unit current at the corner, so that each cell's
* M7 units carry what they carry in the macro; PD low; PGOOD high from the supply through 1 kOhm
* and OUTOK into 50 fF (the diagnostic AND, as the macro drives and loads them); the four outputs
* held together through 0 V ammeters. Two sweeps, written for benches/model.py: IREF from 10 to
* 40 uA at 2.0 V (the output ratio and its slope; with the input diode's voltage, its gm/Id, which
* is M3's), then the outputs from 1.6 to 3.0 V at {iref} (the output conductance).
.include ../netlist/out_core.spice
.param iref=20u ivbp=0.227u
XDUT VDD 0 PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK out_core
VSUP VSUP 0 {vdd}
RSUP VSUP VDD 1
VPD PD 0 0
RPG VSUP PGOOD 1k
COK OUTOK 0 50f
IREF VDD IREFS {iref}
VMR IREFS IREF 0
XPB VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
IPB VBP 0 {ivbp}
VOUT OUTS 0 2.0
VM1 OUTS IOUT1 0
VM2 OUTS IOUT2 0
VM3 OUTS IOUT3 0
VM4 OUTS IOUT4 0
.save i(vmr) v(iref) i(vm1) i(vm2) i(vm3) i(vm4)
* resolve 2 nA (0.01 % of 20 uA) from point to point
.options reltol=1e-6 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames
dc IREF 10u 40u 5u
wrdata model_iref.dat i(vmr) v(iref) i(vm1) i(vm2) i(vm3) i(vm4)
dc VOUT 1.6 3.0 0.1
wrdata model_vout.dat i(vmr) i(vm1) i(vm2) i(vm3) i(vm4)
.endc
.end
