* cgm_bias function bench: 10 us VDD ramp at code 32, settle, then average each output and the
* supply current over 10 us. Prints iout_ua (x4) and idd_ua through cgmbias/post.py, only when
* the outputs are a valid operating point (plan's bench rule). benches/deck.py runs it, adding
* after drive.inc the saves of the rule's devices (M3, M5, M7 of each cell), found by their nets
* in the netlist simulated (schematic or extracted).
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
VH1 OUT1 0 2.0
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
.save i(vm1) i(vm2) i(vm3) i(vm4) i(vsup) v(vdd) v(pgood)
.control
tran 20n 80u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata function.dat all
.endc
.end
