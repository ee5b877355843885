* cgm_bias match bench: one mismatch sample; 10 us power-up at code 32, settle, average each
* output over 50..60 us with the outputs held at 2.0 V. cgmbias/post.py prints mismatch_pct =
* 100 (I1 - I2) / mean(I1, I2), only when the outputs are a valid operating point; the sign-off
* takes its sigma over the samples. benches/deck.py runs it, adding after drive.inc the saves of
* the rule's devices (M3, M5, M7 of each cell), found by their nets in the netlist simulated.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
VH1 OUT1 0 2.0
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
.save i(vm1) i(vm2) i(vm3) i(vm4)
.control
tran 20n 60u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata match.dat all
.endc
.end
