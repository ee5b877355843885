* cgm_bias crosstalk bench: one output shorted to ground and released. 10 us power-up at code 32,
* outputs held at 2.0 V; at 50 us IOUT1's hold source falls to 0 V in 10 ns (a hard short of the
* pin to VSS through its 0 V ammeter), is held there 30 us, and rises back to 2.0 V in 10 ns at
* 80 us; the record ends at 110 us. cgmbias/post.py prints, for the other three outputs (the
* worst of them, in % of each one's value settled at 40..50 us): the lowest and highest
* deviation after the short and after the release (short_low_pct, short_high_pct,
* release_low_pct, release_high_pct), the time from each edge until all three stay within 1 %
* (t_back_short_us, t_back_release_us), and the largest settled shift 10 us after each edge
* (shift_short_pct, shift_release_pct); only when the outputs are a valid operating point before
* the short and again at the end. benches/deck.py runs it, adding after drive.inc the saves of
* the rule's devices (M3, M5, M7 of each cell), found by their nets in the netlist simulated.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
VH1 OUT1 0 PWL(0 2.0 50u 2.0 50.01u 0 80u 0 80.01u 2.0)
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
.save i(vm1) i(vm2) i(vm3) i(vm4)
.control
tran 10n 110u 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata short.dat all
.endc
.end
