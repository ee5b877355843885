# Review table

Each finding of the design review of the architecture (DR1 to DR12), with the test or run that
covers it in this project and its status. Figures are schematic, from the whole sign-off run
named in the README's results table unless another run is named. The cases of the second review
of the plan are in the document "Design review: second reading" (doc/), each with its status.

| id | finding (short) | test or run here | status |
|---|---|---|---|
| DR1 | trim coverage left out the core's own mismatch | `trim` at tt, slow, fast prints `code` and `codes_to_end`; `trim_mismatch` (20 samples); a refused sample prints its untrimmed error (benches/trim.py) | met: codes 28 (tt), 51 (slow), 6 (fast); over 20 samples at slow codes 47 to 55 and at fast 4 to 8 (`signoff sim` of the trim bench at each), none refused. The core's own sigma is 1.43 % against the plan's 1.3 % (pending row core-mismatch) |
| DR2 | quantisation is 0.5/(F + code) | `trim` at fast, with the code printed | met: code 6 at fast, 0.02 % after trim; worst of 20 samples at fast 1.09 % |
| DR3 | Rout capped by M5's impact ionisation | `rout` at 1.6 to 3.0 V at every corner, pin current including the substrate current; design note 4 gives g_ii of M5 | met on the schematic: least 7.06 GOhm (fast); M5 at L = 0.5 um, g_ii 7 pA/V (tt), 16 pA/V (-40 C). Extracted: pending (layout-out_core) |
| DR4 | start-up kick of the wrong sign | `startup` from every node at 0 V (VBP = VDD = 0, VBN = 0) at every corner | met: settled 11.8 to 12.4 us; the core without its kick stays at zero current (trial runs, core and start-up) |
| DR5 | enable fought start-up; no PD in out_core | `startup`: t_en_us, idd_off_ua, iout_off_na, kick_ua at every corner (project rows) | met: t_en 2.2 to 2.7 us, EN-low supply current 0.006 uA at most, outputs off 0.11 nA at most, kick after settling 0.0001 uA at most |
| DR6 | PGOOD high in the core's drop-out band | `startup` counts PGOOD high above VDD/2 from VDD = 0, over a 1 ms fall and rise, at every corner | met: PGOOD never high below 2.51 V (tt), 2.54 V (fast), 2.58 V (slow). The plan's 0.2 V margin above the core's drop-out depends on its definition: open (pending row pgood-dropout-margin); crossings not yet run as benches (pending row crossings) |
| DR7 | settling at slow | `startup` at slow; `psrr` at every corner | met: settle 11.8 us (slow), 12.4 us (fast); ripple 0.020 uA pk-pk at most (slow). Trial run at the ss 125 C crossing: 16.1 us (pending row crossings) |
| DR8 | benches read a dead output as a pass | tests/test_bench_rule.py: tests/cases/dead_output2.patch (IOUT2 dead) on a copy; rout, psrr, match and loop print no figure; the unpatched copy prints them | met (pytest) |
| DR9 | production procedure passed wrong readings | tests/test_trim.py: known codes at mid-range and both ends (with the half-step clamps), the inverted-step patch on a copy, missing, garbled, unsettled and off-temperature readings refused; also a [[fault]] entry | met (pytest; faults check of the sign-off) |
| DR10 | the model's 0.5 % is below one trim step | the model bench picks the code once by the production procedure at 27 C | not built yet (pending rows model, cgm_bias:spec:model) |
| DR11 | headroom budgeted at slow only | `rout` from 1.6 V at every corner, with the bench rule's margins printed (least Vds - Vdsat of M3, M5, M7 over the sweep) | met: every output's M3, M5 and M7 saturated by more than 0.1 V over 1.6 to 3.0 V at every corner, or the bench would print no figure |
| DR12 | phase margin rule too thin at fast and extracted | `loop` at every corner, each cell at 1.6, 2.0 and 3.0 V, at code 32 and at the trimmed code | met on the schematic: 87.5 to 87.9 deg. Extracted: pending (layout-out_core) |
