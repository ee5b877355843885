# Review table

Each finding of the design review, with the test or run that covers it in this project and its
status: the review of the architecture (DR1 to DR12), the review of the first landing (L1 to L8)
and the review of the next two steps (W1 to W5). Unless another run is named, figures are from the
whole CI run (`.ci/run`, a clean clone) on commit a168c20 (DR10, L5, W2 and W4: on commit
8423998, the run of the README's results table, whose other figures are the same): every bench
ran with out_core drawn and extracted (capacitance only) and the other blocks schematic. "The crossings
record" is doc/crossings.md (`make crossings` on commit 17ec5cf, schematic, SIGNOFF PASS). The
cases of the second reading of the plan are in the document "Design review: second reading"
(doc/design_review.rst), each with its status.

| id | finding (short) | test or run here | status |
|---|---|---|---|
| DR1 | trim coverage left out the core's own mismatch | `trim` at tt, slow, fast prints `code` and `codes_to_end`; `trim_mismatch` (20 samples); a refused sample prints its untrimmed error (benches/trim.py); in the crossings record also at ss with res low and ff with res high (27 C, 3.3 V), each with 20 samples; `core_sigma` row in signoff/crossing_cases.toml | met: codes 30 (tt), 54 (slow), 7 (fast); tt samples 27 to 32. Crossings record: codes 4 to 7 (ss, res low) and 52 to 59 (ff, res high), at least 4 codes to the end, none refused. Core sigma 1.425 % over 60 samples at tt against the plan's revised 1.5 % (crossings record; also in CI through crossing_cases.toml) |
| DR2 | quantisation is 0.5/(F + code) | `trim` at fast, with the code printed | met: code 7 at fast, 0.60 % after trim (the outputs' own spread, not the step); worst of 20 samples at fast 1.01 % (crossings record) |
| DR3 | Rout capped by M5's impact ionisation | `rout` at 1.6 to 3.0 V at every corner, pin current including the substrate current; design note 4 gives g_ii of M5 | met, extracted: least 8.15 GOhm (fast), 20.6 (tt), 29.5 (slow), each the least chord over 0.1 V steps; at tt and slow the resistance falls further within the last step to 3.0 V. M5 at L = 0.5 um, g_ii 7 pA/V (tt), 16 pA/V (-40 C) |
| DR4 | start-up kick of the wrong sign | `startup` from every node at 0 V (VBP = VDD = 0, VBN = 0) at every corner and crossing | met: settled 8.8 to 9.9 us; crossings record 8.0 to 10.2 us; the core without its kick stays at zero current (trial runs, core and start-up) |
| DR5 | enable fought start-up; no PD in out_core | `startup`: t_en_us, idd_off_ua, iout_off_na, kick_ua at every corner (project rows) | met: t_en 1.9 to 2.7 us, EN-low supply current 0.0061 uA at most, outputs off 0.083 nA at most, kick after settling 0.0001 uA at most |
| DR6 | PGOOD high in the core's drop-out band | `startup` counts PGOOD high above VDD/2 from VDD = 0, over a 1 ms fall and rise; the project row pgood_dropout (largest deviation of any output from its settled value while PGOOD is high) at every corner and crossing | met: PGOOD never high below 2.51 V (tt), 2.54 V (fast), 2.57 V (slow); crossings record 2.28 V at least (ff, res high, 125 C). pgood_dropout 0.80 % at most (fast), crossings record 0.76 % at most (ss, res low, 125 C), limit 2 % |
| DR7 | settling at slow | `startup` at slow and at the crossings; `psrr` at every corner | met: settle 9.9 us (slow), 8.8 us (fast); crossings record 10.2 us at ss 125 C 3.0 V, where a trial run had read 16.1 us; ripple 0.024 uA pk-pk at most (slow), extracted |
| DR8 | benches read a dead output as a pass | tests/test_bench_rule.py: tests/cases/dead_output2.patch (IOUT2 dead) on a copy; rout, psrr, match and loop print no figure; the unpatched copy prints them | met (pytest) |
| DR9 | production procedure passed wrong readings | tests/test_trim.py: known codes at mid-range and both ends (with the half-step clamps), the inverted-step patch on a copy, missing, garbled, unsettled and off-temperature readings refused; also a [[fault]] entry | met (pytest; faults check of the sign-off) |
| DR10 | the model's 0.5 % is below one trim step | benches/model.py picks the code once by the production procedure on the transistors at 27 C, 3.3 V, and evaluates model and circuit at that same integer code; tests/test_model.py checks the model's own code choice against the step table | met: model row 0.0018 % (tt, code 30), 0.039 % (slow, code 54), 0.029 % (fast, code 7), CI run on 8423998; the model's own code equals the procedure's at each corner |
| DR11 | headroom budgeted at slow only | `rout` from 1.6 V at every corner, with the bench rule's margins (least Vds - Vdsat of each cell's M3, M5 and M7 over the sweep, every finger of the extracted core); `cell_margins` in crossing_cases.toml | met, extracted: every output's M3, M5 and M7 saturated by more than 0.1 V over 1.6 to 3.0 V at every corner, or the bench would print no figure. Crossings record (schematic): M7 0.164 V, M5 0.294 V, M3 0.509 V at least |
| DR12 | phase margin rule too thin at fast and extracted | `loop` at every corner, each cell at 1.6, 2.0 and 3.0 V, at code 32 and at the trimmed code, the worst margin over every 0 dB crossing | met, extracted: 85.1 to 85.7 deg; crossings record 85.05 deg at least (ff, -40 C, 3.6 V, schematic) |
| L1 | Rout agrees with the regulated-cascode formula; its least is set by M5's own gain | nothing asked | nothing to do: rout 8.15 GOhm at fast, extracted |
| L2 | bm_core's MNB 0.07 V above its knee at ff 125 C 3.0 V | `core_margins` rows (margin_mnb and the core's other devices) in signoff/crossing_cases.toml, in CI; the crossings record | met: MNB 0.379 V (ff 125 C 3.0 V), 0.207 V least (ss, res low, 125 C, 3.0 V), against the benches' 0.1 V |
| L3 | PGOOD falls where the outputs are already 1.35 % low; no bench figure for the drop-out margin | project row pgood_dropout in signoff/cgm_bias.toml from `startup`; its measurement's tests in tests/test_measure.py (known answer in both orders, only where PGOOD is high, PGOOD never high, garbled or missing input) | met: 0.80 % at most (fast), crossings record 0.76 % at most, limit 2 % |
| L4 | four pending rows were plan estimates, not limits | the plan's "Revision after the first landing": trim_supply in the crossings record (benches/trim_supply.sp); core_sigma in crossing_cases.toml (CI) and the record; rout at fast; pgood_floor and pgood_dropout for the trip points as built | met, the four rows dropped from signoff/pending: trim_dac supply 27.62 uA at code 63, tt (revision: 28.5); core sigma 1.425 % (1.5 %, with at least 4 codes to the end over the trim crossings' samples); Rout at fast 8.15 GOhm extracted (7 GOhm); PGOOD as built, pgood_dropout 0.80 % (2 %) |
| L5 | supply current peaks at power-up and at EN edges unreported | the startup bench prints idd_peak_ramp_ua, idd_2x_ramp_us, idd_peak_en_ua, idd_2x_en_us (cgmbias/post.py; cgmbias/measure.py window_peak and time_above with tests in tests/test_measure.py); doc/datasheet.md states them | met: ramp peak 124 to 149 uA, EN-edge peak 546 to 646 uA, above twice the settled current for 0.76 us at most (CI run on 8423998) |
| L6 | two documentation folders | one folder, doc/ | met |
| L7 | bm_core's header law four times too high | netlist/bm_core.spice header: I_C = 2 (1 - 1/sqrt K)^2 / (mu Cox (W/L) R^2) = 1/(2 mu Cox (W/L) R^2), mu Cox about 170 uA/V^2 from the built sizes | met: the law read against the header's own figures; the other headers' formulas (rc_cell's match sigma, trim_dac's unit law and supply, pgood's divider current, cgm_bias's capacitor) read against their own figures agree |
| L8 | the loop bench's 1 H DC hold resonates in the loop's band | benches/loop.py holds each output through a resistor whose DC drop the hold source restores (no inductor); cgmbias/measure.py takes the worst margin over every 0 dB crossing, tests in tests/test_measure.py (every crossing read; worst at the first, at the last, at a rising crossing; a gain that never crosses fails) | met: 85.1 to 85.7 deg, extracted |
| W1 | the bench rule's named devices vanish in the flat extracted core | cgmbias/bench.py finds each cell's M3, M5, M7 by their nets, saves every finger, judges each role by its least margin; tests/test_cells.py on tests/cases/out_core_extracted.spice; the loop cut by nets, tests/test_loopcut.py | met: every bench printed its figures with out_core extracted (the run above) |
| W2 | a circuit fault in a drawn block is never simulated; a layout fault that does not rebuild is never planted | the layout fault rebuilds (`build = "make layout"`, signoff/out_core.toml); the circuit faults are in trim_dac and startup, which stay schematic (tests/faults/trim_dac_fixed_59.patch, tests/faults/startup_sense_on_vbp.patch, [[fault]] entries in signoff/cgm_bias.toml) | met: LVS refuses the layout fault; spec:model fails under the trim DAC's fault (1.11 % tt, 0.92 % slow, 1.48 % fast in a trial run on a patched copy) and spec:settle under the start-up's (the core stays at zero current); faults check 3 of 3 in the CI run on 8423998 |
| W3 | one gate line for MIN and the four M3 would short the filter or undo the diode | layout/out_core.tcl: two gate buses through the array (IREF and GL), joined only through RF; dummies wholly on VSS; doc/out_core_layout.md | met: LVS match (signoff/out_core.toml, SIGNOFF PASS); the fault tests/faults/layout_gate_on_iref.patch (one M3 finger on IREF) is refused by LVS |
| W4 | a model that measures trim_dac's unit absorbs any trim_dac fault | cgmbias/model.py keeps IREF = (I_C/44)(F + code) with I_C from the core's own block simulation and F checked against netlist/trim_dac.spice; nothing is taken from the DAC's output; the fault is the fixed group at 59 units | met: the fault moves the model row to 0.92 to 1.48 % (trial run on a patched copy), and the sign-off's faults check catches it |
| W5 | trim crossings at -40 or 125 C are refused by the procedure; the deciding ones were not scheduled | trim crossings ss with res low and ff with res high at 27 C and 3.3 V, 20 samples each, codes_to_end at least 3, in crossing_cases.toml (CI) and the crossings record | met: codes 4 to 7 and 52 to 59, at least 4 codes to the end, worst error after trim 1.085 % (ss, res low, sample 1) |

## Steps 2 and 3 as landed, and the drawn leaves (R1 to R5, B3, B5)

The review of steps 2 and 3 as landed (R1 to R5) and the findings of the review of the work beyond
the specification that bear on drawing the leaves (B3, B5; B4 belongs to the macro's drawing,
below; B1 and B2 to the diagnostic mode, at the end). Unless another run is named, figures are from
the whole CI run (`.ci/run`, a clean clone) on commit 0a749cd, in which every bench simulated all
five leaf blocks extracted (capacitance only) under the schematic top.

| id | finding (short) | test or run here | status |
|---|---|---|---|
| R1 | the model row checked composition: the core's law was fitted at the corner's own point | benches/model.py fits the core's law on block points at -40, -25, -10, 27, 70, 100 and 125 C (3.3 V) and at 3.0 and 3.6 V at 70 C, leaving out every point at the corner's temperature (at 70 C the supply points go to -10 C); the output mirror's ratio is still taken at the corner (it has no temperature law); cgmbias/model.py fit_core takes any temperature set, tests in tests/test_model.py (a law recovered at temperatures it was not given; supply points without their anchor refused) | met: the row, now a prediction, reads 0.0196 % (tt), 0.086 % (slow), 0.109 % (fast) against its 0.5 %; the core's law alone predicts I_C at the corner within -0.023 %, +0.084 % and -0.104 % |
| R2 | pgood's (b) replica resistor W 1.41 against the core R's W 2.85 | XROK kept at W 1.41, with the figures that decide it in its comment and pgood's header: at W 2.85 the same resistance takes about 5,700 um^2 against 1,740 (pgood over its 10,000 um^2 budget), while (b)'s trip fraction moves by at most 0.005; benches/pgood_ok_trip.sp (schematic, through signoff/crossings/crossings.toml) read at tt, slow, fast and the two hot low-supply crossings with low resistors, commit 02ca47c; design note 42 | met as a stated choice: trip fraction 0.605 (tt), 0.737 (slow), 0.504 (fast), 0.513 (ff, res low, 125 C, 3.0 V), 0.542 (ss, res low, 125 C, 3.0 V) at W 1.41; 0.605, 0.732, 0.507, 0.517, 0.538 at W 2.85 |
| R3 | a hard short of one output moves the others by tens of % | benches/short.sp (IOUT1 shorted to ground in 10 ns, held 30 us, released; cgmbias/measure.py crosstalk with tests) through `signoff sim -j 3 --out build/short signoff/cgm_bias.toml short --corner tt,slow,fast` on commit abd8f00, all five leaves extracted; doc/datasheet.md states the figures | stated, no row (step 6 bounds the settled shift): the others dip to -20.6 % (tt), -27.6 % (slow), -15.8 % (fast) and overshoot to +16.7 / +35.1 / +6.8 % at the short, -22.7 / -34.7 / -11.4 % and +26.1 / +34.6 / +17.5 % at the release; back within 1 % 2.3 to 3.2 us after either edge; settled shift 10 us after an edge 0.001 % at most |
| R4 | the match sigma is given without its uncertainty | doc/datasheet.md states the sigma with its 95 % confidence interval from the sample count (chi-square, 39 degrees of freedom: 0.819 to 1.284 times the estimate) | met: 0.345 % over 40 samples, 95 % interval 0.28 to 0.44 %; the same bench on the earlier views read 0.24 % (CI run on 8423998, out_core extracted) and 0.31 % (trim_dac drawn, commit 1cfd0f5): the extracted netlists give every unit and finger its own mismatch draw, so each view draws other samples |
| R5 | nothing shows that the current holds the gm it biases | benches/gm.sp: IOUT1 as the tail of an NMOS pair (W 10, L 2, gates at 3.3 V, common source near 1.8 V, inside the compliance range, or no figure), beside the same pair on a fixed 20 uA tail; `make plots` runs it at -40, 0, 27, 85 and 125 C at tt, slow and fast and draws doc/plots/gm.png | met: one side's gm 104.0 to 94.8 uS over -40 to 125 C at tt (9.1 % of its 27 C value; 8.7 % slow, 9.5 % fast), where the same pair on a fixed tail spreads 48 % (125 to 77 uS); `make plots` on commit d62fbf0 (doc/plots/README.md), all five leaves extracted; doc/datasheet.md "The gm it holds" gives the table, doc/plots/gm.png the curve; design note 45 (the first gate voltage put the tail below compliance) |
| B3 | the area budgets did not add up | each block's area from its drawing (the sign-off's area figure of its own configuration), against the plan's budgets: bm_core 28,000, trim_dac 11,000, startup 1,000, pgood 10,000 um^2; doc/datasheet.md's area table | met: bm_core 18,341, trim_dac 9,450.5, startup 755.4, pgood 7,839.2, out_core 13,868 um^2: 50,254 um^2 of leaves against the plan's 63,868 |
| B5 | dac_law against a diode fixture reads the fixture's channel-length modulation | signoff/trim_dac.toml's row dac_law is the ratio IREF(code)/IREF(0) against (60 + code)/60 over the 64 codes, with the real core and out_core's input as schematic fixtures (benches/trim_dac.sp) | met: 0.0015 % at most at every corner (code 63), limit 0.1 %; the fixed-59 fault moves it to 0.87 % at code 63 (a trial run on a patched copy, commit 1cfd0f5) |

## The macro drawn (B4)

The finding of the review of the work beyond the specification that bears on drawing the whole
macro. Unless another run is named, figures are from the whole CI run (`.ci/run`, a clean clone)
on commit 9842c04.

| id | finding (short) | test or run here | status |
|---|---|---|---|
| B4 | stripping the top's wire loads for LVS would leave the models configuration's top with no wiring, and the macro's psrr row could print nothing: the cell finder looked for an out_core instance and a VBP port, which a flat extracted macro has neither of | the top keeps its marked wire-load section, each value the top's share of the net from the drawn macro's extraction (`make wire-loads`, cgmbias/wireload.py with tests/test_wireload.py: a known share, to VDD and the rest in either order, a missing net, block or port and a garbled line fail); `make layout` writes the device-only copy build/layout/cgm_bias_lvs.spice that the macro's LVS reads (and stops if a capacitor is left); the benches use the sign-off's netlist alone when it defines cgm_bias, and the finder takes each output cell by nets in a flat macro, VBP as the one net gating a pfet on every cell's G (cgmbias/loopcut.py, cgmbias/bench.py; tests/test_macro_flat.py on tests/cases/macro_flat.spice, a flat extracted-style macro generated by tests/extracted_style.py --macro: the roles found, and plain errors for an M7 gated elsewhere, a cell with no M7, an IOUT with no nfet, a swapped port order) | met: signoff/cgm_bias_macro.toml's LVS matches and its psrr_macro row reads 0.044 / 0.052 / 0.045 uA (tt / slow / fast) on the whole macro extracted flat; the finder gives the same roles (M3 4, M5 4, M7 11 fingers a cell) on a flat and a hierarchical netlist, and psrr on a flat macro made of the same extracted blocks equals the hierarchical run to six digits (trial runs on commit bb1c1b3) |


## The diagnostic mode (B1, B2)

The findings of the review of the work beyond the specification that bear on the diagnostic mode
(OUTOK, plan step 6). Unless another run is named, figures are from the whole CI run (`.ci/run`, a
clean clone) on commit 8351962, every leaf extracted under the top.

| id | finding (short) | test or run here | status |
|---|---|---|---|
| B1 | a flag built from a replica of M4 against a VBP-biased load reads OK when the core is off (EN low, VDD rising from 0, an EN edge, a slow fall) | OUTOK = PGOOD (its rise delayed until the outputs settle) AND the four flags (netlist/out_core.spice); each flag is a current into a diode that needs no core, so a cell with no current reads not OK (netlist/rc_cell.spice); rows on the startup bench: outok_power (every output within 2 % of its settled value while OUTOK is high, over the ramp, the EN toggles and the slow fall and rise), outok_power_vdd (OUTOK never high below 2.2 V), outok_power_off (OUTOK low with EN low); outok_power_dead (benches/outok_dead.sp: the core held at zero current by a bench source on VBN); the figures' tests in tests/test_post_outok.py | met but one row: deviation while OUTOK is high 1.50 / 2.04 / 0.81 % (tt / slow / fast), limit 2 %, missed at slow and pending (a race at EN's falling edge that the samples decide, design note 67); lowest VDD with OUTOK high 2.50 V; OUTOK at most 3e-10 V with EN low and 3e-6 V with the core dead. Two failures on the way are design notes 59 and 60 (OUTOK high while the outputs settled; OUTOK behind the outputs at EN's falling edge, three attempts) |
| B2 | "the others within 0.1 %" fails by about 100x in the transient (the faulty cell's M3 draws its channel charge from the shared gate line), and "OUTOK before the current falls 1 %" cannot hold for an open pin or a fast pull | outok_shift bounds the others' settled shift 10 us after each event and after its release (benches/outok_detect.sp: each output stepped to 0.8 V and left open with 2 pF, in turn); their transient dip and recovery are datasheet figures ("Diagnostic mode: OUTOK" and the crosstalk section, benches/short.sp re-run with the mode); outok_order judges a slow pull-down (40 us ramp, benches/outok_order.sp) on that cell's M3 drain current, not on the pin | met: settled shift 0.008 / 0.009 / 0.0007 %, limit 0.1 %; M3's current 0.57 / 0.69 / 0.73 % below regulated when OUTOK falls, limit 1 %. The others' dip: -3.7 to -6.6 % for a step to 0.8 V, -90 to -95 % for an open pin reconnected, back within 1 % in 3.7 us at most |
| P1 | PGOOD and OUTOK kept their charge after a 1 us supply collapse | benches/powercycle.sp, four project rows | met: low by 2.53 V (PGOOD) and 2.51 V (OUTOK) at worst; design notes 65 and 66 |
