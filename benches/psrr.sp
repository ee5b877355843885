* cgm_bias psrr bench: after a 10 us power-up and 30 us of settling (more than 12 gate-line time
* constants of the slow corner), 100 mV pk-pk at 1 MHz rides on VDD; each output is held at
* 2.0 V. cgmbias/post.py prints ripple_uapp (x4), the pk-pk output current over the last 5
* cycles, only when the outputs are a valid operating point. benches/at_codes.py runs it, adding
* after drive.inc the saves of the rule's devices (M3, M5, M7 of each cell), found by their nets.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u tsine=40u
.include drive.inc
VRAMP VB 0 PWL(0 0 {tramp} {vdd})
VSUP VSUP VB SIN(0 0.05 1meg {tsine})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
VH1 OUT1 0 2.0
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
.save i(vm1) i(vm2) i(vm3) i(vm4) v(vdd)
.control
tran 5n 50u 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata psrr.dat all
.endc
.end
