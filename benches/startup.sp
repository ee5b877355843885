* cgm_bias startup bench. Every node starts at 0 V (uic): VBP = VDD = 0, VBN = 0, no bias set.
*   0 .. 10 us      VDD ramps 0 -> {vdd}, EN follows it (tied high)
*   60 us           EN falls (100 ns edge); 90..100 us: supply and output currents with EN low
*   100 us          EN rises (100 ns edge); t_en is timed from this edge
*   160 .. 1160 us  VDD falls slowly to 0; held at 0 until 1200 us
*   1200 .. 2200 us VDD rises slowly to {vdd}; held until 2300 us
* Outputs held at 2.0 V. cgmbias/post.py prints t_settle_us and t_pgood_us (from the start of the
* ramp), vdd_pg_v (the lowest VDD at which PGOOD > VDD/2 over the whole record, read where VDD is
* above 0.1 V, below every device's threshold: cgmbias/post.py LOGIC_VDD_MIN), t_en_us,
* idd_off_ua, iout_off_na, kick_ua (the kick's current once the core runs) and pg_dev_pct (the
* largest deviation of any output from its value settled at 150..160 us, while PGOOD is high
* over the slow fall and rise, 160..2200 us); for the diagnostic mode outok_vdd_v (the lowest VDD
* at which OUTOK > VDD/2), outok_off_v (the highest OUTOK from 2 us after EN falls until it
* rises) and outok_dev_pct (as pg_dev_pct, while OUTOK is high, over the whole record: the ramp
* against the outputs settled at 50..60 us, the rest against 150..160 us); only when the outputs
* are a valid operating point after the first power-up. benches/at_codes.py runs it, adding after drive.inc the saves of the
* bench rule's devices (M3, M5, M7 of each cell) and of the kick's drain current, all found by
* their nets (cgmbias/bench.py run_deck).
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd} 160u {vdd} 1160u 0 1200u 0 2200u {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd} 60u {vdd} 60.1u 0 100u 0 100.1u {vdd} 160u {vdd} 1160u 0 1200u 0 2200u {vdd})
VH1 OUT1 0 2.0
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
.save i(vm1) i(vm2) i(vm3) i(vm4) i(vsup) v(vdd) v(pgood) v(outok)
.control
tran 50n 2300u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat all
.endc
.end
