* cgm_bias rout bench: DC output resistance of each output over 1.6 to 3.0 V, at code 32. All
* four outputs are swept together by one source through their ammeters; the ammeter current is
* the pin current, so M5's substrate (impact-ionisation) current, which leaves through the bulk,
* counts against it. cgmbias/post.py prints rout_gohm (x4: the least dV/dI over the sweep) only
* when every output stays within 8 to 48 uA and M3, M5, M7 saturated over the whole sweep.
* benches/at_codes.py runs it, adding after drive.inc the saves of those devices, found by their
* nets in the netlist simulated (schematic or extracted).
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 {vdd}
VEN ENS 0 {vdd}
VOUT OUTS 0 2.0
VH1 OUT1 OUTS 0
VH2 OUT2 OUTS 0
VH3 OUT3 OUTS 0
VH4 OUT4 OUTS 0
.save i(vm1) i(vm2) i(vm3) i(vm4)
* the solution must resolve 10 pA in 20 uA over a 0.1 V step (10 GOhm): default tolerances leave
* about 1 pA of noise from point to point, which reads as 0.01 GOhm.
.options reltol=1e-7 abstol=1e-15
.control
dc VOUT 1.6 3.0 0.1
set wr_singlescale
set wr_vecnames
wrdata rout.dat all
.endc
.end
