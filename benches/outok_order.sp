* cgm_bias diagnostic-mode bench: OUTOK falls before a slowly pulled-down output loses current.
* 10 us power-up at code 32, outputs held at 2.0 V. From 40 us, each output in turn (IOUT1 at 40 us,
* IOUT2 at 110 us, IOUT3 at 180 us, IOUT4 at 250 us) is pulled from 2.0 V to 0 V on a 40 us ramp
* (50 mV/us), held 5 us and returned to 2.0 V in 10 ns; 25 us later the next begins; the record
* ends at 320 us. cgmbias/post.py prints m3_drop_pct for each: how far that cell's M3 drain current
* (the sum over its devices) has fallen below its value settled over the 5 us before the ramp, in
* %, at the moment OUTOK falls below VDD/2; judged on M3, not on the pin, whose 0 V source and load
* move the pin's current (design review B2). Only when the outputs are a valid operating point
* before the first ramp. benches/deck.py runs it, adding after drive.inc the saves of the rule's
* devices (M3, M5, M7 of each cell) and M3's drain currents, found by their nets.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
VH1 OUT1 0 PWL(0 2.0 40u 2.0 80u 0 85u 0 85.01u 2.0)
VH2 OUT2 0 PWL(0 2.0 110u 2.0 150u 0 155u 0 155.01u 2.0)
VH3 OUT3 0 PWL(0 2.0 180u 2.0 220u 0 225u 0 225.01u 2.0)
VH4 OUT4 0 PWL(0 2.0 250u 2.0 290u 0 295u 0 295.01u 2.0)
.save i(vm1) i(vm2) i(vm3) i(vm4) v(vdd) v(outok)
.control
tran 20n 320u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata outok_order.dat all
.endc
.end
