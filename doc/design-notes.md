# Design notes: failures met on the way

Each entry: what failed, its cause, its fix, and the run that showed it. Runs named "trial" were
made outside the project with single-threaded ngspice on the kit's models at the corner named;
runs named `signoff sim ...` are the project's benches.

## Output cells (rc_cell, out_core)

1. **Phase margin 13 to 16 deg in the first cut of the regulated cascode.** Cause: M4 at L = 10 um
   had its own transit delay (fT about 24 MHz), adding 10 to 25 deg of lag at the crossover, and
   its 86 fF gate loaded X. Fix: M4 W = 2, L = 5 (same W/L), plus a 140 fF MOS capacitor on G:
   87 to 88 deg at every corner (trial loop runs, Middlebrook's probe at M4's gate, 2 pF on the
   output; then `signoff sim signoff/cgm_bias.toml loop --corner tt`: 87.6 deg).
2. **A disabled output still sank 17 nA 1 us after PD (tt).** Cause: with only G clamped, M3 empties
   X, so M5 sits at Vgs about 0 with the whole output voltage across it, and its subthreshold
   current recharges X slowly. Fix: MPX lifts X to about VDD - 1.2 V while PD is high, so M5 is
   hard off: below 0.25 nA from 0.1 us (trial run, tt, slow, fast).
3. **A lower X cost output resistance at 3.0 V.** M4 W = 4, L = 5 was tried to lower X for more
   headroom at 1.6 V. Cause: M5's Vds rose, and its impact-ionisation current with it, so Rout at
   3.0 V fell to 7 GOhm at ff. Fix: M4 kept at W = 2, L = 5 (X about 1.16 V) (trial rout runs).
4. **Impact ionisation sets M5's length** (design review DR3). The simulated slope of M5's
   substrate current at Vout 3.0 V is 7 pA/V at tt and 16 pA/V at -40 C for L = 0.5 um, against
   about 1000 pA/V for L of 8 um or more (1/g_ii below 1 GOhm). L = 0.5 um was chosen (trial
   runs, tt and slow).
5. **A false phase-margin reading at the bench's LC resonance.** The bench's 1 H and 2 pF resonate
   at about 112 kHz, where the loop gain has a sharp notch; a first-crossing measurement read a
   false crossover there (-42 deg and +153 deg). Fix: the margin is taken at the last crossing of
   unit gain from above (cgmbias/measure.py `phase_margin`, with a test).

## Benches

6. **Ripple read 0.17 uA pk-pk with no ripple applied** (`signoff sim ... psrr --corner tt`,
   schematic). Cause: with each output held by an ideal source through a 0 V ammeter, trapezoidal
   integration rang from step to step in the ammeter current (20.72 / 20.87 uA alternating at the
   20 ns step). Fix: Gear integration in the shared bench drive (benches/drive.inc); the same run
   then read 0.016 uA, of which the 1 MHz component is the whole.
7. **Output resistance read 0.009 GOhm** (`signoff sim ... rout --corner tt`). Cause: the DC sweep's
   default tolerances leave about 1 pA of noise from point to point, and a 20 mV step at 10 GOhm
   moves the current by 2 pA. Fix: reltol 1e-7 and abstol 1e-15 in the rout deck and 0.1 V steps:
   35 GOhm at tt.

## Core and start-up (bm_core, startup)

Trial runs: operating points, power-up, EN steps and slow supply falls of bm_core with startup,
at tt, slow, fast and the crossings (ss 125 C 3.0 V, ff -40 C 3.0 V).

8. **The VBP diode taken through the branch-2 cascode had no headroom at ff, 125 C** (the cascode
   in triode, -0.09 V margin): there |Vth_p| < 2 Vdsat + 0.2 V. Fix: the diode at MP2's own drain;
   only branch 1 is PMOS-cascoded, on VBPC, so MP1 sits at the Vsd of every cascoded unit
   elsewhere and I_u = I_C/44 holds for them. The fixed 1.7 % mirror offset is absorbed by R.
9. **VBPC from a strong-inversion diode, sunk by a device gated by VBNC:** the mirror margin grew
   from 0.21 V to 0.35 V hot and the sink went into triode. Fix: a replica bias (a triode device
   under 11 unit cascodes), sunk by a quarter-M1 copy on VBN.
10. **Start-up deadlock:** the VBPC sink depends on VBN, so the kick pulled VBP down but VBPC stayed
    at VDD and VBN stuck at 0.2 V. Fix: a weak stack on VBNC and a diode (MSD) that lets VBPC
    follow the kicked VBP down. A PMOS-gated helper tried first stalled at ss, -40 C (body effect
    left VBPC at 1.9 V; start-up took 34 us) and was dropped.
11. **VBPC clamped to VSS in power-down drew 11 uA through the replica branch** (against < 1 uA with
    EN low, review DR5). Clamping VBPC to VDD instead slowed the EN restart to 6 to 11 us. Fix:
    clamp to VSS and open the replica branch with a PD switch.
12. **M1 at W/L 1 gave a drop-out of 2.31 V at ff, 125 C.** Fix: W/L 2 (W = 40, L = 20) with the
    same area, so the same mismatch term; the VBNC diode retuned from L = 13 to L = 9.5 um.
13. **A bare operating point of the core can settle at zero current** (it did at ff, 125 C, 3.0 V).
    The benches therefore bias by a transient power-up, or check the operating point they use
    (the plan's bench rule).

## Trim DAC and power-good (trim_dac, pgood)

Trial runs: the DAC with the real core into a diode load at tt, slow, fast and the crossings; pgood
on slow triangles and 10 us ramps of VDD with the real core.

14. **The DAC's PD switch dropped about 0.3 V:** with its body on VDD it sat near threshold. Fix:
    body tied to its own source (its own n-well): under 50 mV.
15. **A trim pin's pull-down (W = 0.42, L = 20 nfet, gate at VDD) passed 8 uA at 3.6 V.** Fix:
    pull-downs mirrored from one VBP unit: 0.23 uA at tt, 0.45 uA at ff, 125 C.
16. **pgood's core-in-regulation check first compared a VBP copy with an M2 + R replica.** With an
    ideal stand-in core it tripped at 0.75 to 0.83 of nominal; with the real core it never
    tripped, because VBP carries M2's current, which follows VBN at any level. Fix: compare a copy
    of M1's current (from VBN) with a resistor-degenerated replica on VBN.
17. **pgood's reference taken from VBN spread 1.17 to 1.49 V.** Fix: its own reference, the Vgs of
    a W/L 0.4 nfet at I_C/11: 0.97 to 1.03 V over corners and temperature.
18. **The regulation check's mirror mismatch held PGOOD low up to 2.91 V in one ss, -40 C sample**
    (W = 4, L = 10 mirror). Fix: the mirror enlarged to 160 um^2 and the trip lowered; it now trips
    at 0.50 (ff, 125 C) to 0.75 (ss, -40 C) of nominal, below the plan's "about 80 %".
19. **PGOOD read high at VDD 0.47 to 0.9 V when hot:** the stack's leakage beat the core-free
    pull-up, and the output pfet was strong. Fix: long top stack devices (W/L 1/4), a weak output
    pfet (W/L 1/19), and a 70 fF MIM capacitor from NG to VDD so NG follows fast ramps.
20. **Supply current with EN low read 2.6 uA** (`signoff sim signoff/cgm_bias.toml startup
    --corner tt`, limit 1 uA, review DR5). Cause: pgood's 1.3 MOhm VDD divider was always
    connected. Fix: a PMOS switch at the divider's top, gated by PD: 0.005 uA at tt, 0.006 uA at
    fast, and the thresholds moved by under 10 mV (2.51 V falling at tt, the same run).
21. **Simulator artefact in the trial decks:** trapezoidal integration at a 1 us maximum step rang,
    giving a false PGOOD spike (0.47 V at VDD 0.93 V, ss, -40 C) and IREF moving by 0.25 % from
    point to point. Gear integration removes it; the project's benches use Gear (note 6).

## Drawn output core (layout/out_core.tcl) and the benches on it

Runs: `make layout`, then `signoff run signoff/out_core.toml` (DRC, LVS, extraction, its row) and
`signoff extract signoff/out_core.toml out_core` while drawing; the benches on the extracted core by
`signoff sim signoff/cgm_bias.toml BENCH --corner tt`.

22. **Every device drawn at the origin.** Cause: the kit's `..._draw` procedures reset the box to
    the origin of the edit cell, so a second device drawn in the same cell lands on the first.
    Fix: each device is its own cell, made once, and placed as an instance at its own place.
23. **`getcell` refused in batch Magic ("box is in cell ...").** Cause: with no selection the
    command takes the cell under the box, which after a generator call is the device's cell.
    Fix: `select top cell` before each `getcell`.
24. **RF's serpentine came out short.** Cause: an `nf` key in the resistor's parameters overrode the
    generator's serpentine legs. Fix: `nf` left out; 8 legs of 25.41 um, l = 200.03 um as
    extracted against 200 um in the schematic (LVS within 1 %).
25. **DRC m3.2 and m3.6 at the first metal-4 jog rows.** Cause: the jogs' metal-3 landing pads sat
    at the rows of the array's own metal-3 straps. Fix: the jog rows moved to -10.2 and -11.2 um.
26. **Unequal X wiring between the four cells: 124, 78, 98 and 200 um of track, 35 to 56 fF, and
    18 fF from X4 to GL** (first extraction). Cause: each cell's X ran around the array to its
    own side. Fix: risers over the middle of the array, 78 um each; X wiring now 35.0 to 43.7 fF
    (`signoff run signoff/out_core.toml` on fd6626d), and gm5/C(X) 0.63 to 0.70 GHz, at least 48
    times the loop's crossover.
27. **Every bench would have printed no figure on the extracted core** (design review W1). Cause:
    the bench rule saved named device quantities of the schematic (`@m.xdut.xout.x1.xm3...`),
    while the extracted core is flat, renumbered, with M3 and M5 as four fingers and M7 as eleven
    devices. Fix: cgmbias/bench.py finds each cell's M3 (drain X, source VSS, gate the mirror
    line), M5 (drain the output) and M7 (pfet on VBP driving G) by their nets, saves every finger,
    and judges each role by its least margin; the loop cut (cgmbias/loopcut.py) likewise moves
    every device of one loop's M4 to the probe in the flat netlist (tests/test_cells.py,
    tests/test_loopcut.py on tests/cases/out_core_extracted.spice).
28. **The loop bench's 1 H DC hold resonated with the 2 pF load at 112 kHz** (design review L8;
    see note 5), inside the loop's band. Fix: each output held through 100 kOhm from a source set to
    Vout + I x 100 kOhm, restored by a few operating points until the output is within 1 mV of
    Vout: one real pole at 0.8 MHz and no resonance; the phase margin is the worst over every
    crossing of unit gain (`signoff sim signoff/cgm_bias.toml loop --corner tt`, extracted core:
    87.5 deg, one crossing in each of 24 loops).

## At the crossings (bm_core, rc_cell)

Runs: `signoff run signoff/crossings/crossings.toml` whole (each block's shortest bench once at the
crossings; `make crossings` writes the crossings record, doc/crossings.md, which names its commit),
and trial runs of single decks at one crossing. ss_rlow_hot is ss with res and cap low, 125 C,
3.0 V; ff_hot_3v0 is ff with res and cap low, 125 C, 3.0 V.

29. **bm_core's VBPC sink MNB sat 0.07 V above its knee at ff_hot_3v0, and in triode (-0.07 V) at
    ss_rlow_hot** (trial runs), while it was a quarter-M1 copy on VBN. Cause: gated by VBN it had
    M1's own overdrive, up to 0.47 V hot with low resistors, while VBPC sits only 0.3 to 0.5 V
    above VSS at 3.0 V there. Fix: MNB mirrors a wide NMOS diode (MNBD, W/L 8) fed by 11 VBP
    units, so its Vdsat is 0.14 V at most: 0.38 V above its knee at ff_hot_3v0 and 0.21 V at
    ss_rlow_hot (the crossings record); held in CI by signoff/crossing_cases.toml.
30. **A mismatch sample at ss, res low, 27 C, 3.3 V trimmed to 2 codes from code 0** with the core
    centred at 20.80 uA an output (trim bench, 20 samples). Cause: low resistors raise the
    untrimmed current the most (I ~ 1/R^2), and the core's own mismatch adds to it. Fix: R
    re-centred to 20.48 uA an output at tt: codes 4 to 7 there and 52 to 59 at ff with res high,
    at least 4 from either end (the crossings record); held in CI by crossing_cases.toml.
31. **Untrimmed core current sigma 1.51 % over 60 samples at tt** against the plan's revised
    1.5 % (the crossings configuration's core_sigma row on the circuits of ac64c42). Cause: R's
    own mismatch. Trial runs of that bench with one group's mismatch removed at a time (its
    `mult` set huge) split the 1.51 % into the PMOS mirror MP1/MP2 1.35 %, M1/M2 0.58 % and R
    0.51 % (res_high_po's 2.06 %/sqrt(W L) at W = 1.41, L = 51.76, doubled by I ~ 1/R^2). Fix: R
    at W = 2.85, L = 105.84, the same 12.2 kOhm at a standard width with four times the area:
    0.25 % from R, 1.42 % in all (the crossings record); held in CI by crossing_cases.toml.
32. **rc_cell's M7 left saturation at ss_rlow_hot.** Vds - Vdsat read -0.031 V at code 32 and
    -0.005 V at the trimmed code 5 (-0.052 V at 1.6 V in the loop bench), so every bench that
    applies the bench rule printed no figure there and ten rows of the crossings record had no
    value at that crossing. Cause: low resistors hot give the largest core current (I_C
    19.8 uA, M7 4.8 uA at Vdsat 0.57 V), while slow NMOS raise G = Vgs(M4) + Vgs(M5) to 2.47 V,
    leaving 0.53 V across M7 at 3.0 V. M7's Vdsat is VBP's overdrive, so only G can move, and G
    moves with X = Vgs(M4); a lower X moves M3's Vds away from the input diode's and raises the
    systematic error that out_core's out_error row holds to 0.2 %. Attempts (trial runs of
    `signoff sim ... --schematic`: the loop bench at ss_rlow_hot for M7's least margin at 1.6 V,
    out_core's row at fast):
    - M4 W = 2, M7 of 8 units: margin 0.061 V (below the rule's 0.1 V), error 0.117 %;
    - M4 W = 3, 11 units: 0.103 V, 0.136 %; M4 W = 3, 8 units: 0.204 V, 0.198 %;
    - M4 W = 4, 11 units: 0.207 V, 0.197 %; M4 W = 4, 8 units: 0.295 V, 0.263 % (error missed);
    - M5 W = 40 (a lower Vgs(M5)): +0.01 V only, M5 being near weak inversion already.
    Fix: M4 W = 3.5, L = 5 with M7 kept at 11 units: 0.161 V at 1.6 V out, 0.183 V at code 32
    and 2.0 V; error 0.169 % at fast (0.168 % extracted, `signoff run signoff/out_core.toml`);
    X about 1.06 V at tt. The least output resistance at fast rose from 7.06 to 8.39 GOhm
    (schematic), since at 1.6 V M5 gains Vds (the reverse of note 3's trade at 3.0 V). A wider
    margin at both ends needs M7 biased at a lower overdrive from its own diode, which this
    drawing does not have.

## The behavioural model and the startup bench's peaks

33. **The model's core law missed by up to 0.47 % at the ends of the temperature range.**
    With mu Cox(T) as one power law (T/T0)^-m fitted over -40 to 125 C, the residual of the core's
    block simulations was -0.41 %, +0.15 %, +0.42 %, +0.28 %, -0.43 % at -40, -10, 27, 70 and
    125 C at tt (-0.45 % at 125 C, fast): a curvature that one exponent cannot follow, and the
    ends are where the slow and fast corners are judged (trial fits on the core alone, commit
    82304a2). Cause: the built core is not the ideal square-law beta multiplier (gm(M1) R is
    0.70, not 1, with M2's body effect), so its temperature law is not one power of T. Fix: the
    exponent runs with temperature, m + m2 ln(T/T0), fitted over five temperatures: residual
    within 0.03 % at every corner, and the model bench's error 0.0006 % at tt, 0.04 % at slow and
    0.03 % at fast (`signoff sim signoff/cgm_bias.toml model`, commit cdefeef).
34. **The model's mismatch estimate read 2.38 % for the core's sigma, against 1.43 % measured.**
    Cause: the estimate took M2's source-to-R loop without M2's body effect; M2's source sits on
    V_R, so gmbs adds to R's feedback (the loop's denominator (1 + eta) R + 1/gm2 - 1/gm1 grows
    from 4.0 to 8.9 kOhm at tt, gmbs/gm of M2 0.40) and every term falls. Fix: gmbs of M2 from
    the core's block simulation in the formula: 1.28 % at tt (the model bench), against 1.425 %
    over 60 samples (the crossings record), whose own sampling spread is about 9 %.
35. **The startup bench gave no figure at any corner once it printed the supply peaks.** The new
    peak window began at t = 0, while the transient's record begins at its first step (0.5 ns),
    so the measurement refused the window and every startup row read "not measured", and the
    start-up fault's [[fault]] could catch nothing (a whole `signoff run signoff/cgm_bias.toml`
    on the working tree after commit cdefeef). Cause: a window written from the deck's timing
    rather than from the record. Fix: the power-up window starts at the record's first time
    (cgmbias/post.py); every startup row reads again, and the fault is caught.

## The drawn leaves (bm_core, startup, pgood, trim_dac) and the benches on them

Runs: `make layout`, `signoff extract signoff/NAME.toml NAME` and `signoff run signoff/NAME.toml`
while drawing; the macro's benches by `signoff sim signoff/cgm_bias.toml BENCH --corner tt` with
the block's layout key set.

36. **Latch-up spacing in bm_core (Magic's LU.2).** In the M1/M2 row (W 40) and the row of the
    small NMOS (W 20), parts of the n+ diffusion lay more than 15 um from a substrate tap (the
    first `signoff run signoff/bm_core.toml --only drc`). Fix: a tie strip between every two
    fingers of the M row (pitch 21 to 22 um) and a second strip above the small row.
37. **Thick-oxide notch between narrow devices (KLayout's hvi.2a).** MNS1..3 (W 0.42) placed
    0.42 um apart left a 0.05 um notch in the thick-oxide layer that Magic derives between them.
    Fix: 1.1 um apart. Magic's licon.7 at the M row's last tie strip against R's tap ring, and an
    m1 VSS strap drawn with a contact row but no li under it (li.3, ct.2, m1.2), were mended the
    same way, by moving or dropping the shape.
38. **Magic's extraction of a serpentine's length does not follow its leg length smoothly.** In
    trial extractions of bm_core's R, legs of 27.93 and 27.945 um came out as l = 43.32 and
    102.08 um; pgood's XROK steps from l = 799.92 to 802.79 um between legs of 38.92 and
    38.925 um; the divider's legs of 33.35 um extracted as 799.23 / 497.91 / 33.35 um against the
    schematic's 789 / 490 / 33 (pgood's first LVS failed on it). Cause: the extracted length
    counts the bends and contacts, not legs x leg length. Fix: each leg length chosen from the
    block's own extraction (R: 27.94 um, l = 105.85 against 105.84, -0.018 % on M1's current;
    the divider 32.89 um and XROK 38.92 um), and pgood's schematic carries the extracted
    lengths (788.19, 491.01, 32.89, 799.92 um).
39. **core_start printed a negative time, a false pass** (first runs of benches/core_start.sp).
    Cause: in a `.control` block `>` is output redirection, not a comparison: the line wrote a
    file and left the vector empty. Fix: `gt`, `lt` and `or`.
40. **core_start's replica of M1 rang from point to point by up to 2 %** (the mean was right; the
    first tt run printed 37.95 us, no start). Cause: trapezoidal integration on a drain current
    through a node held by an ideal source (as note 6). Fix: Gear integration in the deck; the
    replica then follows M1's own current within 0.3 % (schematic run, tt).
41. **pgood_floor read 0.000055 V at tt once pgood was extracted** (`signoff sim
    signoff/cgm_bias.toml startup --corner tt`, pgood's layout key set, commit 19b4128). Cause:
    PGOOD's track ran 33 um beside NG's (3.65 fF). In the first nanoseconds of the ramp the
    supply rings by about 2 mV at about 2.3 GHz (the bench's 5 nH against the macro's
    capacitance) and PGOOD followed it with a small lead: one sample read PGOOD 35 uV against
    VDD 60 uV, which the bench counts as high (above VDD/2 from VDD = 0). Fix: PGOOD's track with
    no long neighbour and its pin at the block's edge (1.1 fF to NG); PGOOD/VDD in the first
    50 ns at most 0.12, pgood_floor 2.502 V (commit 9179cee). The bench's rule stays as the plan
    writes it; its margin against such ringing is that ratio, about 4x.
42. **pgood's (b) replica resistor kept at W 1.41** (design review R2; not a failure, a choice
    with its figures). At the core R's W 2.85 the same 184 kOhm needs L 1618.62 um, about
    5,700 um^2 of serpentine against 1,740 um^2, which takes pgood over its 10,000 um^2 budget,
    while (b)'s trip fraction moves by at most 0.005 (benches/pgood_ok_trip.sp, schematic, at
    tt, slow, fast and the two hot crossings with low resistors, commit 02ca47c).
43. **Two benches read devices by their schematic names** (the startup bench's kick current,
    `@m.xdut.xsu.xmk1...`; the model bench's core block deck, `@m.xbm.xm1...` and friends):
    with startup or bm_core drawn, the names vanish and the rows read nothing. Fix: both find
    their devices by nets (cgmbias/loopcut.py kick_devices and core_devices, with extracted-style
    cases in tests/cases/), summing each role over its fingers by |Id| (an extracted finger may
    have its drain and source exchanged).
44. **The model bench's noise check refused the drawn core** ("a poly resistor without noise in
    the band": `signoff sim signoff/cgm_bias.toml model --corner tt`, bm_core extracted, commit
    4fa43b5). Cause: R's dummy strips are res_high_po devices with both ends on VSS; they carry
    no signal, so no noise. Fix: a resistor with both ends on one net, found by its nets, is left
    out of that check (cgmbias/noise.py shorted_resistors); the noise figure is unchanged
    (4.78 nA rms at tt).
45. **The gm bench's pair sat below the outputs' compliance range** (`make plots` on commit
    abd8f00: the gm runs at fast, 85 and 125 C printed no figure, IOUT1's M5 0.05 to 0.09 V
    above its knee). Cause: with the gates at 2.7 V the common source sat at 1.29 to 1.33 V, not
    the 1.8 V the deck's header assumed: the pair's bulk is on VSS, and its body effect puts Vgs
    near 1.5 V. Fix: the gates at 3.3 V (source 1.79 to 1.82 V at 125 C, the three corners), and
    the bench prints no figure unless the common source lies within 1.6 to 3.0 V
    (cgmbias/post.py gm, with a test).
46. **Two blocks drew device cells of the same name** (`d_col`, `d_sw1` in bm_core and
    trim_dac; the first trial build of layout/cgm_bias.tcl, before a92ddf4). Placing both GDS in one macro, Magic warned that each cell "already existed" and
    kept the one it read last, so one block would have been drawn with the other's devices. Fix:
    bm_core's two cells renamed (`bm_col`, `bm_sw1`; its LVS and row unchanged), and `make
    layout` stops when the macro's build log holds that warning.
47. **The VBP capacitor's two n-wells 1.4 um apart** (the first `signoff run
    signoff/cgm_bias_macro.toml --only drc` on the drawn macro, before a92ddf4: Magic's nwell.8, HV n-well to HV
    n-well under 2.0 um, at x 172 to 174). Cause: the two W 20, L 18 pfets placed at a 22 um
    pitch, each in its own n-tap ring. Fix: a 23 um pitch (2.4 um between the wells); DRC clean.
48. **The levels bench's sweep error was taken as one-sided** (benches/levels.sp while it was
    written; trial runs at tt on the extracted macro, before its commit e68de46). A fast sweep was expected to read each
    level on its safe side, so the fine window opened 20 mV on that side only; at 33 V/ms the gate
    line's 1 us lag put VIL on the other side, and bits 0 to 2 printed no VIL. Fix: the window
    opens 50 mV before the first sweep's level and 70 mV after it; the level printed is the
    slowest sweep's (0.1 V/ms), and the change from a sweep at twice that rate is printed
    (rate_err_mv, 3.1 mV at most).
49. **The levels bench judged "the macro runs" across two codes** (same trial runs; mended in
    e68de46). It compared
    the outputs at the two held points of a sweep, which sit at different codes, and called bits
    4 and 5 not running. Fix: each held point's four outputs are compared with one another.
50. **ngspice control-language traps met in that bench**: `continue` inside a nested `foreach`
    left the outer loop (the EN off search never ran); `$name{$k}` and `$?name$k` do not
    substitute; every `.meas` prints a `name = value` line, which the sign-off takes as a figure.
    Fix: `if` blocks in place of `continue`, indexed vectors kept in a results plot, and averages
    and crossings by vector arithmetic, with no `.meas` (commits e68de46 and 3798974).
51. **EN held between its off and on levels leaves the core oscillating** (seen, not mended).
    In trial runs of the levels bench's decks on the extracted macro at tt, EN held at 1.55 V put
    PD near 1.0 V: the power-down switches fought the core and the start-up's kick, VBN swung
    0.69 to 1.19 V with a period of about 1.2 us, and the supply current averaged 243 uA. Driven
    from logic the pin passes that range only on its edges; the datasheet ("Input levels") states
    the range to avoid. An EN input with hysteresis would remove it; it is not built.
52. **The kit's generator draws a guardless pfet's n-well only 0.18 um past its diffusion ends**
    (Magic's diff/tap.17, HV n-well over p-diffusion under 0.33 um, at every detector pfet, in
    the first build of the diagnostic mode's drawing, before 66c677f). The turned MLS, MFS, MHS
    and MSL had only their generator's own wells. Fix: one n-well drawn over each cell's
    detector pfets, 0.33 um past their diffusion, merged with M7's.
53. **NL shorted to VDD** (`signoff extract signoff/out_core.toml out_core`, same build: VDD
    held four pfet gates and MLS's drain). NL's m2 run left its riser at x0 + 13.4 um, over M7's
    source strap (VDD, m2, x0 + 13.1 um), which runs up to the VBP bus. Fix: NL's riser at x0 +
    13.7, NH's at x0 + 14.45, NL's m2 starting 0.14 um left of its via.
54. **Thick-oxide notches between the detector's devices and their neighbours** (KLayout's
    hvi.2a, the first `signoff run signoff/out_core.toml` with the mode: 8 places). MSH and MFD
    0.72 um apart, and MDH 0.92 um from MCC, left gaps under 0.7 um in the thick-oxide layer that
    Magic derives. Fix: MFD and MCC each 0.4 um further right (as note 37).
55. **The macro's IREF run crossed the AND's VDD and VBP risers** (`signoff extract
    signoff/cgm_bias_macro.toml cgm_bias` on the first macro build with the mode: VDD, VBP and
    IREF one net). out_core's VDD and VBP rose to the AND in m3 at x 108 and 109 um, across the
    m3 run that the top draws from IREF's riser to trim_dac at y -5 um (out_core's own
    coordinates), which no check of out_core alone can see. Fix: both rise in m4 up to y 9 um,
    then in m3 under the flags' m4 tracks.
56. **The delay's second inverter read a floating gate** (`signoff extract signoff/out_core.toml
    out_core`, the first build of PGOOD's delay: DL split in two, MEN's gate alone). The m1 stub
    that joins MEP's and MEN's gate pads stopped 0.01 um under MEN's pad: at W 0.42 the pad of a
    device hung under its strip sits 0.29 um higher than at W 1, and the stub was measured from
    the W 1 devices beside it. Fix: MEN's stub ends at the pad's middle (y - 0.3 um); LVS matches.
57. **The delay's quarter unit more than 15 um from a tap** (Magic's LU.3 on the same build). MD1
    and MD2 stand 20 um tall in their own n-well, tapped only by the n-tap strip at their upper
    ends, where VDD arrives; their lower ends (D1) were 21 um from it. Fix: a second n-tap strip
    under their lower ends; MEN's drain via also moved up 0.1 um, off its gate pad (m1.2); DRC
    clean.

## The diagnostic mode's circuit (rc_cell's window, out_core's AND and delay) and its benches

58. **A narrow low-side replica put the window's low edge above X** (trial runs with X forced
    through a copy of the window, whole macro schematic, tt / slow / fast, before 0eafa1b). MDL at
    W 0.42 L 5 against one unit placed the low edge 30 mV below X at tt but 5 mV above it at slow
    and 90 mV below at fast: a false flag at slow. W 0.42 lies in another width bin of the kit's
    model than M4's W 3.5, and its threshold moves differently over the corners. Fix: MDL at
    W 0.7 L 10 against a half unit (edges 82 / 43 / 160 mV below X); MDH at W 0.42 L 10 against
    one unit (85 / 80 / 97 mV above), the same bin's device on each side of the window, none
    close to X at any corner.
59. **OUTOK high while the outputs were still settling** (`signoff sim signoff/cgm_bias.toml
    startup --corner tt,slow,fast --schematic` on ebc51a3: outok_dev_pct 100 %). The flags read
    each cell's regulation, not its current: at tt OUTOK rose 8.3 us into the ramp, with PGOOD,
    while the outputs carried 16.5 of their 20.5 uA (the core and the gate line still settling).
    The outputs reach 2 % of their settled value up to 3.4 us after PGOOD rises (tt, EN edge).
    Fix: PGOOD's rise reaches the AND through a delay (DL charged by a narrow VBP unit into a
    0.5 pF pfet capacitor, read at about VDD/2 by a long inverter), 4.5 / 10.4 / 21.6 us after
    PGOOD at fast / tt / slow; PGOOD's fall acts at once.
60. **OUTOK fell after the outputs at EN's falling edge** (same bench, schematic, after the
    delay). PD lifts each cell's X through MPX and the outputs fall within about 1 ns of PD
    crossing a threshold, while PGOOD, and so NO, follow PD only some 100 ns later. Three
    attempts, each recorded by the same command at slow (the worst corner): a clamp XMOD (OUTOK
    to VSS, gate PD) at W 4 L 0.5 against the output pfet at W 1 L 1: 3.0 to 3.9 % while OUTOK
    was still high; XMOD at W 10 with the pfet weakened to W 0.42 L 8: 5.2 % (the weaker pfet
    alone did not help; XMOD could not empty OUTOK's 50 fF in the nanosecond); XMOD at W 30:
    1.35 % (1.51 % with the delay's source below), under the row's 2 %. Kept: XMOD W 30, the
    pfet W 0.42 L 8.
61. **OUTOK read as high at a supply of microvolts** (the same runs: outok_vdd_v 9 nV to 40 uV,
    and outok_dev_pct 100 % from samples in the first nanoseconds and while VDD was held at 0 V
    at fast). In the record's first nanoseconds, and with VDD held at 0 V through the bench's
    1 Ohm and 5 nH, VDD rings at tens of microvolts while OUTOK keeps a few tens of microvolts on
    its 50 fF: no device conducts there, and a node's "level" is a ratio of capacitances (as
    note 41 found for PGOOD). Fix: OUTOK's figures read its level only where VDD is above 10 mV;
    raised to 0.1 V for PGOOD's and OUTOK's figures alike by note 64.
62. **The delay's source moved the outputs 40 us into a power-up** (`signoff sim
    signoff/cgm_bias.toml trim --corner slow` on df1abde, every leaf extracted: the production
    procedure refused the part, its two readings 64.753 and 64.799 uA apart by 0.07 %, against
    its 0.05 %; psrr_macro ran at code 32 alone at slow in `signoff run
    signoff/cgm_bias_macro.toml` on 73722e4). Two W 1 L 20 pfets in series from VBP charged DL;
    as DL reached VDD they left saturation, and their channel charge went into VBP: the outputs
    dipped by 0.05 uA around 40 us (ss, 27 C), where the procedure's first reading lies. Fix: one
    W 0.42 L 20 pfet (a fifth of the gate area): 0.006 % between the readings (trial run, the
    same corner, schematic); the delay moved by less than 10 %.
63. **PGOOD read high at a supply of nanovolts after the power-down** (`signoff run
    signoff/cgm_bias.toml` on df1abde, every leaf extracted: pgood_floor 10 nV and pgood_dropout
    100 % at fast; the same bench on bf6ff63, before the mode, kept PGOOD below -8.6 uV there).
    The delay's capacitor was a pfet on VDD: on the bench's slow fall VDD dragged DL below VSS,
    where a junction caught it, and DL's slow return over the 40 us that VDD is held at 0 V lifted
    PGOOD, through their wiring in out_core, to +13 uV, above half a supply of 20 nV. A bleeder
    on PGOOD (an nfet with its gate on VSS, W 4 or W 20, tried on the bench's pin) changed
    nothing: the charge comes through capacitance. Fix: the capacitor an nfet on VSS (W 10
    L 14): PGOOD stays below -12.6 uV over the hold (trial run on the extracted netlist of that
    run with the device replaced), and the delay after PGOOD became 6.2 / 10.1 / 14.8 us (fast /
    tt / slow, schematic) from 4.5 / 10.4 / 21.6 us.
64. **PGOOD read high at a supply of 0.7 uV in the first nanoseconds of the power-up** (the
    whole `.ci/run` on a clean clone of 5470d2d: pgood_floor 7.4e-7 V at fast, at the trimmed
    code 7; at code 32 the first sample past 1 ns read VDD 20 uV, PGOOD 18 uV). The bench's ramp
    starts with a corner on the supply's 5 nH: VDD rings through zero by up to 7 mV in the first
    nanoseconds (a rerun of that deck at a 0.1 ns step: -2.8 to +7.3 mV over 0 to 4 ns), and
    PGOOD, coupled to VDD at about 0.14 of it, lags it; where a time step lands just after a
    zero crossing, PGOOD reads above half of a supply of microvolts. No device conducts there,
    and the circuit cannot change it (any coupling that lags trips it at some crossing); the
    run before it passed because no sample fell there. Fix: PGOOD's and OUTOK's levels are read
    where VDD is above 0.1 V (cgmbias/post.py LOGIC_VDD_MIN), below every device's threshold
    (0.45 V at the lowest, ff at 125 C), so no level that a device can drive is left out; the
    same record then reads 2.533 V at fast, code 7. The rows' limits are unchanged.

## PGOOD and OUTOK after a fast collapse of the supply (benches/powercycle.sp)

65. **PGOOD and OUTOK read high at VDD 0.1 V after the supply collapsed in 1 us** (`signoff sim
    signoff/cgm_bias.toml powercycle --corner tt,slow,fast` on f49a9ce with the bench added, every
    leaf extracted, EN and the trim pins on VDD through 1 kOhm). The lowest VDD with PGOOD above
    VDD/2 (read where VDD is above 0.1 V) over each event, tt / slow / fast: a 1 us fall, off 2 us,
    the 10 us ramp: 0.103 / 0.102 / 0.107 V; the same off 200 us: 0.101 / 0.113 / 0.134 V; a dip to
    0.5 V with 1 us edges: 0.500 V at each (PGOOD follows VDD through the dip); a 3 us fall, off 2
    us: 0.109 / 0.106 / 1.575 V. OUTOK reads the same, 1.06 and 1.54 V for the 3 us fall at tt and
    fast. At tt PGOOD still holds 0.47 V as VDD reaches 0 V and 0.33 V as the ramp starts, OUTOK
    0.76 and 0.58 V. Settling and PGOOD's time after each ramp were met (14.7 and 14.3 us at most).
    Cause: PGOOD's only pull-down is the output inverter's nfet XON2, gated by NG, and on a fall NG
    did not rise: the 70 fF capacitor XCNG from NG to VDD (note 19) dragged NG below VSS as VDD fell
    (to -0.59 V at tt, -0.71 V at slow: trial runs of this deck on the schematic of f49a9ce), so
    XON2 stayed off and the output pfet XOP2 stayed on, and PGOOD followed VDD down until XOP2
    stopped conducting at 0.3 to 0.6 V; its drain junction then holds that level for hundreds of
    microseconds, and XON2 turns on again only once VDD passes its threshold on the next ramp. The
    comparator itself took about 0.1 us from NDIV crossing VREF to CO at half its swing (the same
    trial runs), too late for 2.2 V on a fall of 3 V/us even with NG free. OUTOK's stage in out_core
    is an inverter of the same kind, whose input NO rises as PGOOD falls: with PGOOD following VDD
    down, OUTOK kept its charge likewise.
66. **The fix: NG free, the divider led by a capacitor, a stronger pull-up** (trial runs of
    benches/powercycle.sp on the schematic at code 32, the lowest VDD with PGOOD high over the first
    three events, tt / slow / fast). Attempt 1 kept XCNG and added a pull-down fed from a node held
    at the old supply (a store charged through a pfet diode, a pfet that conducts once VDD falls
    |Vtp| below it, an nfet on PGOOD): PGOOD was emptied on every fall, but on the way down it
    stayed high to VDD = 1.97 / 1.32 / 2.70 V (OUTOK 1.27 V at slow), since the comparator switches
    too late for 2.2 V whatever empties the node afterwards. Attempt 2, with no store: XCNG removed
    and a 0.2 pF MIM capacitor across the divider's top XRA, so that NDIV follows a fall at a larger
    share than k and crosses VREF early: 2.24 / 2.26 / 2.34 V; the same with XCNG kept read 0.11 /
    0.10 / 0.10 V, so XCNG was what held NG down. Attempt 3: 0.4 pF gave 2.42 / 2.37 / 2.56 V and
    0.81 pF 2.53 / 2.44 / 2.72 V, but 2.25 V (OUTOK) at ss, 125 C, 3.0 V, where NG's pull-up (two W
    0.42 L 20 pfets, 0.8 uA) rose slowly. Fix: 0.81 pF (XCFF, 18 x 22.2 um over XRA, between the
    DTOP and NDIV runs) and the pull-up at W 0.84 (1.4 uA at tt): 2.67 / 2.62 / 2.73 V (OUTOK 2.66 /
    2.61 / 2.81 V), 2.42 V (OUTOK 2.41 V) at ss, 125 C, 3.0 V and 2.58 V (OUTOK 2.57 V) at ff, -40
    C, 3.0 V; a 3 us fall 2.69 / 2.71 / 2.76 V, a 10 us fall 2.56 / 2.64 / 2.58 V, a 0.3 us fall
    2.29 / 2.22 / 2.48 V (OUTOK 2.19 V at slow). Once PGOOD falls while VDD is still above 2.2 V,
    XON2 empties it at once and nothing refills it, so the store of attempt 1 was dropped. With
    every leaf drawn and extracted (`signoff sim signoff/cgm_bias.toml powercycle --corner
    tt,slow,fast` on the working tree of the fix) the four events read PGOOD 2.55 / 2.55 / 2.57 /
    2.63 V at tt, 2.53 / 2.53 / 2.58 / 2.67 V at slow and 2.70 / 2.70 / 2.72 / 2.71 V at fast, OUTOK
    2.51 V at the lowest (slow), PGOOD's time after the ramps 14.3 us and settling 14.7 us at most.
    pgood's supply current went from 6.2 to 6.8 uA at tt (trial run, the function bench's power-up,
    schematic); its area is unchanged, 7,839.2 um^2 (XCNG's MIM over the pull-up is gone). The
    startup bench's rows hold (`signoff sim signoff/cgm_bias.toml startup --corner tt,slow,fast`,
    the same tree) but one, note 67.
67. **outok_power read 2.04 % at slow, a race that the samples decide** (the same startup run, code
    32; limit 2 %). At EN's falling edge the outputs turn off within about 1 ns of OUTOK (note 60),
    and the figure is the largest deviation at a sample where OUTOK is still above VDD/2. The same
    circuit read 1.92 % on f49a9ce and 2.45 % on f9a171c, whose only change to that deck is the
    bench drive's element order (benches/dut.inc split out of drive.inc): the matrix order moves the
    time steps. That deck run to 60.4 us at a 1 ns maximum step (trial, the fix's extracted netlist)
    puts the last sample above VDD/2 at 1.93 % and OUTOK's crossing, interpolated, at 4.1 %: in
    continuous time the row is missed at slow, before this fix as after it. Not mended here: the
    margin needs OUTOK's clamp on a signal earlier than PD (EN itself, routed to out_core), as note
    60 found; the row stands in signoff/pending with these figures.
68. **A 0.1 um notch of m4 beside XCFF's top plate** (`signoff run signoff/pgood.toml` on the
    working tree of the fix, before 8351962: KLayout m4.5ab and Magic met4.2 and met4.5b at the
    plate's two left corners). The strip that joins the plate to the DTOP run ended 10.9 um from the
    plate's centre, 5 nm inside the plate's ends (10.905), so a 0.1 um gap between the run and each
    of the plate's corners was left open beyond it, and Magic took the wide plate for unrelated
    metal across it. Fix: the strip reaches 11.3 um from the centre, past the plate's ends: no
    violation in either deck.
