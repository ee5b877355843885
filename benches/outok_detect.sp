* cgm_bias diagnostic-mode bench: OUTOK's response to a lost output, and the others' shift.
* 10 us power-up at code 32, every output held at 2.0 V through a bench switch (closed: 1 Ohm)
* and its 0 V ammeter, with 2 pF on each pin. From 40 us, eight events 40 us apart, each held
* 15 us and released:
*   events 1..4 (40, 80, 120, 160 us)   IOUT1..IOUT4 in turn stepped to 0.8 V (10 ns edges)
*   events 5..8 (200, 240, 280, 320 us) IOUT1..IOUT4 in turn left open (the switch opens, 10 ns)
* The record ends at 360 us. cgmbias/post.py prints, for each event, t_flag_us (event to OUTOK
* below VDD/2) and t_clear_us (release to OUTOK above VDD/2 again), and shift_pct: the other three
* outputs' largest shift from their values settled at 30..39 us, 10 us after the event and 10 us
* after its release; and, for the datasheet, the others' lowest and highest deviation over each
* event (dip_low_pct, dip_high_pct) and the time until they are back within 1 % (t_back_us);
* only when the outputs are a valid operating point before the first event. benches/deck.py runs
* it, adding after drive.inc the saves of the rule's devices (M3, M5, M7 of each cell), found by
* their nets in the netlist simulated.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
* the hold sources: 2.0 V, stepped to 0.8 V for 15 us at events 1..4
VH1 HS1 0 PWL(0 2.0 40u 2.0 40.01u 0.8 55u 0.8 55.01u 2.0)
VH2 HS2 0 PWL(0 2.0 80u 2.0 80.01u 0.8 95u 0.8 95.01u 2.0)
VH3 HS3 0 PWL(0 2.0 120u 2.0 120.01u 0.8 135u 0.8 135.01u 2.0)
VH4 HS4 0 PWL(0 2.0 160u 2.0 160.01u 0.8 175u 0.8 175.01u 2.0)
* the bench switches, open for 15 us at events 5..8 (control 1 V closed, 0 V open)
.model SWB sw vt=0.5 vh=0.1 ron=1 roff=1e12
S1 HS1 OUT1 SC1 0 SWB
S2 HS2 OUT2 SC2 0 SWB
S3 HS3 OUT3 SC3 0 SWB
S4 HS4 OUT4 SC4 0 SWB
VC1 SC1 0 PWL(0 1 200u 1 200.01u 0 215u 0 215.01u 1)
VC2 SC2 0 PWL(0 1 240u 1 240.01u 0 255u 0 255.01u 1)
VC3 SC3 0 PWL(0 1 280u 1 280.01u 0 295u 0 295.01u 1)
VC4 SC4 0 PWL(0 1 320u 1 320.01u 0 335u 0 335.01u 1)
CL1 IOUT1 0 2p
CL2 IOUT2 0 2p
CL3 IOUT3 0 2p
CL4 IOUT4 0 2p
.save i(vm1) i(vm2) i(vm3) i(vm4) v(vdd) v(outok)
.control
tran 20n 360u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata outok_detect.dat all
.endc
.end
