* cgm_bias power-cycle bench: PGOOD and OUTOK when the supply collapses in microseconds and
* returns. The part as a chip drives it: EN tied to VDD and each trim pin driven from logic on
* VDD, each through 1 kOhm (benches/dut.inc), so every pin falls with the supply; outputs held at
* 2.0 V. Every node starts at 0 V (uic):
*   0 .. 10 us      VDD ramps 0 -> {vdd}; settled by 50..60 us
*   60 .. 61 us     VDD falls to 0 in 1 us, held at 0 for 2 us; 63 .. 73 us ramps back in 10 us
*   130 .. 131 us   VDD falls to 0 in 1 us, held at 0 for 200 us; 331 .. 341 us ramps back
*   400 .. 401 us   VDD dips to 0.5 V in 1 us, held 2 us; 403 .. 404 us back to {vdd} in 1 us
*   460 .. 463 us   VDD falls to 0 in 3 us, held at 0 for 2 us; 465 .. 475 us ramps back
*   each event's settled window is the last 10 us before the next fall (or the record's end)
* cgmbias/post.py prints, for each event in that order, pc_pg_v (the lowest VDD at which PGOOD >
* VDD/2 from the fall to the event's end, read where VDD is above 0.1 V as the startup bench reads
* vdd_pg_v) and pc_outok_v (the same for OUTOK); for the three 10 us ramps, pc_pgood_us and
* pc_settle_us (from the ramp's start until PGOOD is high, and every output within 10 % of its
* value in the event's settled window); only when the outputs are a valid operating point at the
* end. benches/at_codes.py runs it at code 32 and at the part's trimmed code, adding after dut.inc
* the saves of the bench rule's devices, found by their nets.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include dut.inc
* logic on VDD: each trim bit at VDD (on) or 0, EN at VDD, each through dut.inc's 1 kOhm
ET0 T0S 0 VDD 0 {b0}
ET1 T1S 0 VDD 0 {b1}
ET2 T2S 0 VDD 0 {b2}
ET3 T3S 0 VDD 0 {b3}
ET4 T4S 0 VDD 0 {b4}
ET5 T5S 0 VDD 0 {b5}
VEN ENS VDD 0
VSUP VSUP 0 PWL(0 0 {tramp} {vdd} 60u {vdd} 61u 0 63u 0 73u {vdd} 130u {vdd} 131u 0 331u 0
+ 341u {vdd} 400u {vdd} 401u 0.5 403u 0.5 404u {vdd} 460u {vdd} 463u 0 465u 0 475u {vdd})
VH1 OUT1 0 2.0
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
.save i(vm1) i(vm2) i(vm3) i(vm4) v(vdd) v(pgood) v(outok)
.control
tran 20n 530u 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata powercycle.dat all
.endc
.end
