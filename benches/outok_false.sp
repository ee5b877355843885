* cgm_bias diagnostic-mode bench: no false flag anywhere in the outputs' compliance range.
* 10 us power-up at code 32, the four outputs held together at 2.0 V until 40 us, then swept
* together up to 3.0 V (40..50 us) and down to 1.6 V (50..120 us, 20 mV/us); then on down, out of
* compliance, to 0.8 V (120..160 us), and back to 2.0 V (160..170 us); the record ends at 180 us.
* cgmbias/post.py prints outok_min_frac, the lowest OUTOK over 1.6 to 3.0 V (40..120 us) as a
* fraction of VDD, and outok_trip_v, the outputs' voltage when OUTOK falls below VDD/2 on the way
* down past 1.6 V (the mode's compliance edge: where the window on X trips, an analog figure that
* mismatch moves); only when the outputs are a valid operating point before the sweep (30..39 us).
* benches/deck.py runs it, adding after drive.inc the saves of the rule's devices (M3, M5, M7 of
* each cell), found by their nets.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
VHS OUTS 0 PWL(0 2.0 40u 2.0 50u 3.0 120u 1.6 160u 0.8 170u 2.0)
VH1 OUTS OUT1 0
VH2 OUTS OUT2 0
VH3 OUTS OUT3 0
VH4 OUTS OUT4 0
.save i(vm1) i(vm2) i(vm3) i(vm4) v(vdd) v(outok) v(outs)
.control
tran 20n 180u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata outok_false.dat all
.endc
.end
