# cgm_bias

`cgm_bias` is a trimmed constant-gm bias macro for an automotive sensor-interface chip, on SKY130
with the 5 V g5v0d10v5 MOS and res_high_po, running from 3.0 to 3.6 V over -40 to 125 C. A
cascoded beta-multiplier core sets a current that is constant-gm by design (it rises with
temperature; only its 27 C value is trimmed), a 6-bit binary-weighted trim mirror set by six static
pins scales it by (60 + code)/92, and four regulated-cascode cells sink 20 uA each: in every cell a
feedback device senses the mirror drain and drives the cascode gate, so the output resistance is
tens of gigaohms. An enable pin powers the macro down, a power-good flag says that the supply
and the core are in regulation, and a diagnostic flag, OUTOK, says that every output regulates:
in each cell a window on the mirror drain X (two replicas of the feedback device against core
units) flags an output left open, shorted to ground or pulled out of its compliance, and OUTOK is
PGOOD (after a settling delay) AND the four cells' flags. Every block is a hand-written ngspice subcircuit in `netlist/`,
and every block is also drawn, each by a short Magic script from the kit's device generators with
the matching it needs (`layout/NAME.tcl`, `doc/NAME_layout.md`): the core with M1 between its four
M2, the trim DAC's 123 units in one common-centroid array, the output core (the input mirror and
the four cells) in another, each cell's window replicas over its feedback device, the AND and its
delay beside the array, the power-good comparator's pair in a centroid row, and the start-up.
A sixth script, `layout/cgm_bias.tcl`, places the five into the macro, 286.2 x 220.5 um, and draws
the top by hand (straps, straight runs on named layers, the VBP capacitor, the pins at the edges);
its LEF is in `lef/` (`doc/cgm_bias_layout.md`). Each drawn block is checked alone (DRC, LVS,
extraction and one row of its own), the whole macro likewise (DRC, LVS, flat extraction, the LEF,
and the supply-ripple row on the whole macro extracted), and every row of the specification runs
with all five blocks extracted under the top, whose wire loads come from the macro's extraction.
It is for the designer who places it on a chip: the pins, their levels and their places are below.

```
          VDD ─────┬─────────────────┬───────────────────┬──────────────────┐
   EN ─► startup ──┼─PD─► bm_core ───┼─VBP,VBPC─► trim_dac ──IREF──► out_core ──► IOUT1..4 (sinks)
         (EN buffer,   (beta multiplier, K=4,   (60 + code units,   (input mirror, gate-line
          gated kick)   R = res_high_po)         TRIM0..5 pins)      RC, 4 x rc_cell)
                             └──VBN,VBP──► pgood (VDD divider against a core-made reference,
                                                  core-in-regulation, hold-low) ─► PGOOD
                                                  PGOOD ─► out_core: OUTOK = PGOOD (delayed rise)
                                                  AND the four cells' windows on X ─► OUTOK
   PD (EN low) powers down bm_core, trim_dac, out_core and pgood; the kick acts only with EN high.
```

```
 y 220.5 ┌─────────────────────── VDD (m3, the whole top edge) ────────────────────────┐
         │ bm_core (ports on its right edge) ─────────────►│spine│ pgood       PGOOD ─┤ m3, y 180.0
     123 ├─ mid channel: VSS, PD, VBP to the left channel ─┤     ├────────────────────┤
         │ out_core           │ VBP capacitor              │     │ startup        EN ─┤ m3, y 109.3
         │ out_core: AND to x 149 ── PGOOD in (y 95), OUTOK out (y 93), m3 ─── OUTOK ─┤ m3, y 93.0
      63 │                    ├──────────────────────────────────────────────────────┤
         │                    │ trim_dac                                             │
         │ IOUT1..4 at x 8-89 │ TRIM2 1 5 0 4 3 at x 161-247 (m2)                    │
       0 └─────────────────────── VSS (m1, the whole bottom edge) ─────────────────────┘
           x 0             127  131                        197   206              286.2 um
```

## Pins

Positions from `lef/cgm_bias.lef` (um from the macro's lower left corner); levels from the levels
bench at tt, slow and fast (`doc/datasheet.md`, "Input levels").

| pin | direction | edge, layer, position | what |
|---|---|---|---|
| VDD | supply | top, met3, whole edge | 3.0 to 3.6 V |
| VSS | supply | bottom, met1, whole edge | ground, the only net that taps the substrate |
| EN | input | right, met3, y 109.3 | high = on; a weak pull-down reads an open pin as off; low powers every block down (outputs below 10 nA, supply below 1 uA). VIH 2.21 V, VIL 1.35 V |
| TRIM0..TRIM5 | inputs, static | bottom, met2, x 207.055, 183.855, 160.655, 247.455, 224.255, 201.055 | trim code = TRIM5..TRIM0 as a binary number (pin high = bit on); 32 is untrimmed; each output is (60 + code)/92 of the untrimmed current. VIH 2.89 V, VIL 1.79 V: drive from logic on VDD, not from 1.8 V |
| IOUT1..IOUT4 | analog outputs (sinks) | bottom, met3, x 8.31, 35.31, 62.31, 89.31 | 20 uA each at the trimmed code, regulated from 1.6 to 3.0 V; each is a regulated-cascode sink |
| PGOOD | output | right, met3, y 180.0 | high when VDD is above its trip point and the core is in regulation; low from VDD = 0, also on the power-up that follows a collapse of the supply to 0 V in 1 us (the power-cycle bench; on that fall it is low by VDD = 2.53 V at the worst, CI run on 8351962, extracted), and with EN low |
| OUTOK | output | right, met3, y 92.97 | high while every output regulates and PGOOD has been high for its settling delay (6.5 to 15.8 us); low within 1.8 us of an output left open, shorted to ground or pulled below its compliance, at once with EN low, and from VDD = 0, also after a collapse of the supply to 0 V in 1 us (doc/datasheet.md, "Diagnostic mode: OUTOK") |

## Key parameters

Over tt, slow and fast (the corners below); from the whole CI run on commit 8351962, all five
blocks extracted under the top with its wire loads from the drawn macro, unless named. Full
table: `doc/datasheet.md`.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| each output after trim, 27 C, 3.3 V (error from 20 uA; 20 samples) | | 0.09 | 1.09 | % |
| each output after trim, -40 / 27 / 125 C (tt, model, `make model-records`, doc/model_records.md) | 14.02 | 20.01 | 28.76 | uA |
| output resistance, 1.6 to 3.0 V (least chord over 0.1 V steps; at tt and slow the resistance falls further within the last step to 3.0 V) | 8.15 | 20.6 | 29.5 | GOhm |
| output ripple, 100 mV pk-pk at 1 MHz on VDD (the whole macro extracted flat) | 0.049 | 0.049 | 0.057 | uA pk-pk |
| output-to-output mismatch (sigma, 40 samples, tt; 95 % interval 0.26 to 0.41) | | 0.322 | | % |
| phase margin, 2 pF | 85.0 | 85.2 | 85.6 | deg |
| supply current, outputs excluded (the diagnostic mode's 1.1 to 4.2 uA included) | 38.4 | 66.7 | 127.3 | uA |
| lowest VDD with PGOOD high on a fall of VDD to 0 V in 1 us (power-cycle bench) | 2.53 | 2.55 | 2.70 | V |
| OUTOK low after an output is stepped to 0.8 V or left open | 0.56 | 0.89 to 1.08 | 1.76 | us |
| output voltage at which OUTOK falls (outputs pulled down together) | 0.926 | 0.942 | 0.980 | V |
| OUTOK high after PGOOD (its settling delay, 10 us ramp) | 6.5 | 10.7 | 15.8 | us |
| output noise, 10 Hz to 1 MHz, rms | 4.49 | 4.75 | 5.00 | nA |
| gm of a pair biased by one output, -40 to 125 C (spread, `make plots`, doc/plots/README.md) | | 9 | | % |
| input levels of EN and TRIM0..5: VIL / VIH (levels bench, commit 9842c04, extracted; drive from logic on VDD) | 1.35 | | 2.89 | V |
| area: the macro's bounding box, 286.2 x 220.5 um (plan: 72,000) | | 63,107 | | um^2 |

## Results

From the whole CI run (`.ci/run` on a clean clone, which runs `make test`) on commit `8351962`,
2026-12-26: `SIGNOFF PASS` on each configuration but `signoff/cgm_bias.toml`, which says `SIGNOFF
OPEN`: its row outok_power is missed at slow and stands in `signoff/pending` (below). Every bench of
`signoff/cgm_bias.toml` ran on the sign-off's netlist, which holds all five blocks drawn and
extracted (capacitance only, its layout keys) under the top, `netlist/cgm_bias.spice`, a
schematic whose wire loads between the blocks are set from the drawn macro's extraction (`make
wire-loads`, doc/cgm_bias_layout.md). That is more than the specification asks (its extracted
rows run the drawn output core with the rest schematic); its rows marked schematic ran on that
netlist too. The sign-off's own table marks each locked row with the view that the specification
names for it. The model row compares the behavioural model with that netlist. The psrr row also
runs on the whole macro extracted flat (`signoff/cgm_bias_macro.toml`, below). The worst over the
corners is given, with its corner: tt is 27 C, 3.3 V; slow is ss, res and cap high, -40 C, 3.0 V;
fast is ff, res and cap low, 125 C, 3.6 V. The datasheet, `doc/datasheet.md`, gives min / typ /
max for each, and the figures that no row bounds.

| row | limit | worst | where | least .. greatest | view | status |
|---|---|---|---|---|---|---|
| function_tt: each output, code 32, 27 C, 3.3 V | 18 to 22 uA | 20.46 uA | tt | 20.46 | all extracted | met |
| function: each output, code 32, at the corner | 8 to 48 uA | 11.42 uA | slow | 11.42 .. 40.12 | all extracted | met |
| idd: supply current, outputs excluded | at most 200 uA | 66.7 uA | tt | 66.7 | all extracted | met |
| trim: worst output after production trim, 27 C, 3.3 V | at most 2 % | 0.59 % | fast | 0.09 .. 0.59 (codes 54 slow, 30 tt, 7 fast) | all extracted | met |
| trim_mismatch: the same, 20 mismatch samples | at most 2 % | 1.09 % | tt, sample 7 | 0.18 .. 1.09 (codes 29 to 31) | all extracted | met |
| rout: least output resistance, 1.6 to 3.0 V (least chord over 0.1 V steps; at tt and slow the resistance falls further within the last step to 3.0 V) | at least 1 GOhm | 8.15 GOhm | fast | 8.15 .. 29.5 | all extracted | met |
| rout_stretch (stretch, gates nothing) | at least 5 GOhm | 8.15 GOhm | fast | 8.15 .. 29.5 | all extracted | met |
| psrr: output ripple, 100 mV pk-pk 1 MHz on VDD | at most 0.2 uA pk-pk | 0.059 uA | slow | 0.050 .. 0.059 | all extracted | met |
| psrr_macro (the macro's configuration): the same on the whole macro extracted flat | at most 0.2 uA pk-pk | 0.057 uA | slow | 0.049 .. 0.057 | whole macro extracted | met |
| match: sigma of (I1 - I2)/mean, 40 samples | at most 1 % | 0.322 % | tt | 0.322 (95 %: 0.26 .. 0.41) | all extracted | met |
| phase_margin: each cell, 2 pF, 1.6 / 2.0 / 3.0 V | at least 50 deg | 84.95 deg | slow | 84.95 .. 85.6 | all extracted | met |
| settle: 10 us ramp to every output within 10 % | at most 20 us | 9.61 us | slow | 8.77 .. 9.61 | all extracted | met |
| pgood_time: 10 us ramp to PGOOD high | at most 20 us | 9.50 us | slow | 7.57 .. 9.50 | all extracted | met |
| pgood_floor: lowest VDD with PGOOD high (read where VDD is above 0.1 V) | at least 2.2 V | 2.50 V | tt | 2.50 .. 2.57 | all extracted | met |
| model: model against transistors, trimmed current | at most 0.5 % | 0.109 % | fast | 0.020 .. 0.109 | model, fitted without the corner's temperature, against all extracted | met |
| t_en (project): EN edge to outputs within 10 % | at most 20 us | 2.26 us | slow | 1.64 .. 2.26 | all extracted | met |
| idd_off (project): supply current with EN low | at most 1 uA | 0.0067 uA | fast | 0.0046 .. 0.0067 | all extracted | met |
| iout_off (project): output current with EN low | at most 10 nA | 0.082 nA | fast | 0.006 .. 0.082 | all extracted | met |
| pgood_dropout (project): largest output deviation while PGOOD is high, slow fall and rise, trim pins held at the full supply while VDD falls; with the pins on VDD a bit drops out below its VIH (up to 2.88 V), above PGOOD's falling trip, and the outputs fall by 1.1 to 4.3 % while PGOOD and OUTOK are still high (trial runs, datasheet: "Trim pins on VDD while the supply falls") | at most 2 % | 0.81 % | fast | 0.15 .. 0.81 | all extracted | met |
| kick (project): kick current once running | at most 0.1 uA | 0.0001 uA | fast | 4e-10 .. 9e-5 | all extracted | met |
| powercycle_floor (project): lowest VDD with PGOOD high over four supply events: a 1 us fall to 0 V, off 2 us, the 10 us ramp; the same off 200 us; a dip to 0.5 V with 1 us edges; a 3 us fall, off 2 us; EN and the trim pins on VDD | at least 2.2 V | 2.53 V | slow | 2.53 .. 2.72 | all extracted | met |
| powercycle_outok_vdd (project): the same for OUTOK | at least 2.2 V | 2.51 V | slow | 2.51 .. 2.72 | all extracted | met |
| powercycle_pgood_time (project): each 10 us ramp after a collapse to PGOOD high | at most 20 us | 14.3 us | tt | 7.83 .. 14.3 | all extracted | met |
| powercycle_settle (project): each such ramp to every output within 10 % | at most 20 us | 14.7 us | tt | 9.00 .. 14.7 | all extracted | met |
| outok_false (project): lowest OUTOK / VDD, outputs swept over 1.6 to 3.0 V | at least 0.9 | 0.999 | fast | 0.999 .. 1.000 | all extracted | met |
| outok_false_mismatch (project): the same, 20 mismatch samples at tt, every sample | at least 0.9 | 1.000 | tt | 1.000 (OUTOK's compliance edge 0.939 .. 0.950 V) | all extracted | met |
| outok_power (project): largest output deviation while OUTOK is high: ramp, EN toggles, slow fall and rise, trim pins held at the full supply while VDD falls (with the pins on VDD a bit drops out, as for pgood_dropout: 1.1 to 4.3 %) | at most 2 % | 2.04 % | slow | 0.81 .. 2.04 | all extracted | missed, pending: at EN's falling edge a race that the samples decide (design note 67) |
| outok_power_vdd (project): lowest VDD with OUTOK high | at least 2.2 V | 2.50 V | tt | 2.50 .. 2.57 | all extracted | met |
| outok_power_off (project): highest OUTOK with EN low | at most 0.3 V | 3e-10 V | fast | 2e-10 .. 3e-10 | all extracted | met |
| outok_power_dead (project): highest OUTOK with the core held at zero current | at most 0.3 V | 3e-6 V | fast | 2e-6 .. 3e-6 | all extracted | met |
| outok_detect (project): an output stepped to 0.8 V or left open (2 pF) to OUTOK low | at most 5 us | 1.76 us | slow | 0.56 .. 1.76 | all extracted | met |
| outok_detect_release (project): release to OUTOK high | at most 20 us | 0.46 us | slow | 0.21 .. 0.46 | all extracted | met |
| outok_order (project): M3's current below regulated when OUTOK falls, 40 us pull-down | at most 1 % | 0.73 % | fast | 0.54 .. 0.73 | all extracted | met |
| outok_shift (project): the others' settled shift, 10 us after each event and release | at most 0.1 % | 0.009 % | slow | 0.0002 .. 0.009 | all extracted | met |
| outok_idd (project, judged at tt): the mode's supply current | at most 4 uA | 2.04 uA | tt | 2.04 (1.09 slow, 4.17 fast) | all extracted | met |

rout, psrr (both), phase_margin, the startup rows and the power-cycle rows are the worse of code 32
and the part's trimmed code at each corner. With the top's wire loads from the drawing the psrr row
rose from 0.039 .. 0.046 uA (CI run on 0a749cd, estimated wire loads) to 0.046 .. 0.055 uA (CI run
on 9842c04); the drawn top adds coupling to VDD (21.5 fF on VBP, 3.1 fF on PD) that the estimates
did not hold. With the diagnostic mode it read 0.051 .. 0.060 uA (CI run on 0fe49c5), and 0.050 ..
0.059 uA in this run. Each drawn block's own configuration, and the macro's (the same run):

| configuration | checks | its row | tt / slow / fast | area, budget (um^2) |
|---|---|---|---|---|
| signoff/cgm_bias_macro.toml | DRC, LVS of the whole macro, flat extraction, LEF check, the committed LEF equal to the one built, layout fault of the top (VBPC's riser on trim_dac's VBP bus) refused by LVS | psrr_macro, at most 0.2 uA pk-pk | 0.049 / 0.057 / 0.050 uA | 63,107 (72,000) |
| signoff/out_core.toml | DRC, LVS (the diagnostic mode's window, AND and delay with the rest), extraction, layout fault (one M3 finger's gate on IREF) refused by LVS | out_error, at most 0.2 % | 0.090 / 0.062 / 0.168 % | 16,476 (about 14,400 before the mode; step 6 set none) |
| signoff/bm_core.toml | DRC, LVS, extraction, layout fault (one M2 finger's source on VSS, past R) refused by LVS | core_start, at most 5 us | 2.45 / 2.33 / 2.04 us | 18,341 (28,000) |
| signoff/trim_dac.toml | DRC, LVS, extraction | dac_law, at most 0.1 % | 0.0015 / 0.0015 / 0.0015 % | 9,450.5 (11,000) |
| signoff/startup.toml | DRC, LVS, extraction | en_threshold, 0.3 to 0.7 of VDD | 0.457 / 0.451 / 0.472 (rising and falling alike within 0.0002) | 755.4 (1,000) |
| signoff/pgood.toml | DRC, LVS, extraction | pgood_rise, 2.3 to 2.9 V | 2.60 / 2.67 / 2.62 V | 7,839.2 (10,000) |

The verdicts of that run: `signoff/cgm_bias.toml` `SIGNOFF OPEN` (32 of 33 rows met; outok_power
missed at slow, 2.04 % against 2 %, and listed in `signoff/pending`: at EN's falling edge the
outputs turn off within about a nanosecond of OUTOK, the sampled figure moves with the time steps,
and at a 1 ns step OUTOK crosses VDD/2 with the outputs about 4 % off, design note 67; four planted
faults caught: the trim procedure's inverted step; the trim DAC's fixed group built from 59 units,
patched into its drawing and its schematic together, caught by the model row; the start-up's
sense device gated by VBP, likewise, caught by the settle row; one cell's flag tied to OK in the
diagnostic AND, likewise, caught by the outok_detect row); `signoff/cgm_bias_macro.toml`
`SIGNOFF PASS` (DRC, LVS, extraction, LEF, rebuilt, its row, its fault); each block's
configuration above `SIGNOFF PASS`; `signoff/crossing_cases.toml` `SIGNOFF PASS` (the crossing
cases that were mended, below). `make test` took 1909 s on 8 cores.

**Model.** `cgmbias/model.py` is the behavioural model: the core's law I_C = 2 (1 - 1/sqrt K)^2 /
(mu Cox (W/L) R^2) with its temperature and supply terms, the trim law (I_C/44)(60 + code) as
designed, the drawn output core's ratio and output conductance, the mismatch from the kit's
coefficients, and the output noise from .noise (cgmbias/noise.py). Its bench (`benches/model.py`)
fits the core's law from block simulations at the corner's process that leave out the corner's
own temperature, so the row measures a prediction, and compares the model with the whole circuit
at the production code: 0.109 % at most. `make model-records` writes its records over -40 to
125 C at every code (doc/model_records.md), checked against the transistors at a few points
(0.110 % at most).

**Crossings.** `make crossings` runs each block's shortest bench once at the crossings that the
specification's ranges allow beyond the three corners (fast and slow hot at 3.0 V, fast cold at
3.0 and 3.6 V, the passives against the transistors at -40 and 125 C, and the trim's crossings at
27 C and 3.3 V with 20 samples each), and writes `doc/crossings.md`. Its record on commit 17ec5cf
(schematic, before the leaves were drawn; not run again since): SIGNOFF PASS, every row met at
every crossing; least output 11.26 uA, settling 10.2 us at most, phase margin 85.05 deg at least,
trim codes 4 to 59 with at least 4 codes to the end, worst trimmed error 1.085 %. The cases that
were mended there (bm_core's MNB headroom, rc_cell's M7 headroom, the trim's coverage and the
core's own mismatch) stay in CI as rows of `signoff/crossing_cases.toml` (schematic).

**No logic.** The trim code is six static pins and nothing in the macro is clocked, so the
specification's logic parts (a self-checking bench, an Icarus reset test, the OpenROAD flow, a
logic fault) have nothing to act on, and none is built.

The production trim procedure is `cgmbias/trim.py` (`python3 -m cgmbias.trim choose --temp 27
I1 I2` gives the code from two readings of the summed current at code 32; `verify` judges the four
outputs read twice after trim). Design failures met on the way are in `doc/design-notes.md`, the
design review's findings with their tests in `doc/review.md`, the drawn blocks in
`doc/NAME_layout.md`.

## Set up and run

On a fresh machine of this project's kind (SKY130 under `$PDK_ROOT`, ngspice and `signoff` on the
PATH):

    python3 -m pip install -r requirements.txt && make sim     # the macro at typical: four output currents and the supply current
    bash .ci/run                                               # installs what it uses, then passes the tests: make test
    make crossings                                             # outside CI: every block's shortest bench at the crossings, recorded in doc/crossings.md
    make model-records                                         # outside CI: the model's records over temperature and code (doc/model_records.md)
    make plots                                                 # outside CI: the datasheet's main curves, doc/plots/*.png and their index

`make test` is the test command: pytest (the trim procedure, the measurements, the loop cut and
the device finders, the ngspice session, and the bench rule on the transistors), then `signoff
run` whole on each configuration in `signoff/`, then the pending list; it first builds the five
drawn blocks' GDS and the macro's GDS, LEF and device-only top (`make layout`), since CI builds everything from source. In the whole run of
`.ci/run` on a clean clone of commit 8351962, `make test` took 1909 s on 8 cores, over the
specification's aim of 30 minutes (1151 s on 0fe49c5, before the power-cycle bench); a second
whole run on a clean clone of 2cfb692 (documents and the rows' words since) read the same figures
and verdicts, in 1643 s, and a third on d35151d (a test helper, layout of the code) likewise, in
1861 s.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
It builds nothing: it runs the project's benches (`benches/`) at the corners of the locked limits
(`signoff/cgm_bias.limits.toml`, an equal copy of the specification's lock) and judges each
figure. Its last line is its verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`.

| path | what |
|---|---|
| `netlist/` | one block a file: bm_core, startup, trim_dac, out_core (with rc_cell), pgood, and the top cgm_bias |
| `benches/` | function, rout, psrr, match, startup, powercycle (ngspice decks; powercycle.sp: the supply collapsed and returned, with EN and the trim pins on VDD), trim, loop and model (commands), drive.inc and dut.inc (the bench drive: the macro with its source impedances and loads, and the trim pins held by the bench), deck.py (a deck with the bench rule's saves, found by nets), at_codes.py (a deck at code 32 and at the part's trimmed code); each drawn block's own deck: out_core.sp, core_start.sp (bm_core started by the start-up block), trim_dac.sp (dac_law over the 64 codes), en_threshold.sp (startup), pgood_rise.sp; the diagnostic mode's decks: outok_false.sp (outputs swept over 1.6 to 3.0 V: no false flag, and OUTOK's compliance edge), outok_detect.sp (each output stepped to 0.8 V and left open, then released: OUTOK's response, the others' shift), outok_order.sp (each output pulled down slowly: M3's current when OUTOK falls), outok_dead.sp (the core held at zero current); short.sp (one output shorted: the others' crosstalk), gm.sp (the gm a pair keeps over temperature) and levels.sp (VIH and VIL of the trim pins, EN's levels), for the datasheet; model_core.sp and model_out.sp (the model bench's block decks); core_margins, cell_margins, trim_supply and pgood_ok_trip (decks of the crossing cases and the crossings record), crossings_record.py (writes that record), model_records.py (`make model-records`), plots.py (`make plots`: runs the benches through `signoff sim` and draws doc/plots/) |
| `cgmbias/` | trim.py (production procedure), model.py (the behavioural model), measure.py and post.py (figures from waveforms), loopcut.py (Tian's probe cut by nets; the output cells, the core's devices, the start-up kick and the diagnostic mode's pfets found by nets), spice.py and bench.py (command benches; the bench rule's devices found by nets), noise.py (IOUT1's noise current from .noise on the transistors: density, rms over 10 Hz to 1 MHz, spectrum; for the behavioural model), area.py (block device areas), wireload.py (the top's share of each net's capacitance, `make wire-loads`) |
| `layout/` | out_core.tcl, bm_core.tcl, trim_dac.tcl, startup.tcl, pgood.tcl (the drawn blocks: Magic, the kit's generators, `make layout`), cgm_bias.tcl (the macro: the five placed, the top drawn, its GDS and LEF), plot_layout.py (the layout pictures, `make layout-png`) |
| `lef/` | cgm_bias.lef, the macro's LEF: generated by layout/cgm_bias.tcl (`make layout`, then `make lef`), held equal to the one just built by the macro's configuration |
| `signoff/` | cgm_bias.toml (the specification's rows, the top over the extracted blocks), cgm_bias.limits.toml (lock copy), cgm_bias_macro.toml (the whole macro drawn: DRC, LVS, flat extraction, LEF, the committed LEF, psrr on the whole macro, a layout fault of the top), out_core.toml, bm_core.toml, trim_dac.toml, startup.toml, pgood.toml (each drawn block alone: DRC, LVS, extraction, one row; out_core's and bm_core's layout faults), crossing_cases.toml (the crossing cases that were mended, in CI), crossings/crossings.toml (the whole crossings run, outside CI: `make crossings`), pending |
| `tests/` | pytest; cases/ (own inputs), faults/ (deliberate-bug patches) |
| `doc/` | the datasheet (datasheet.md), design notes, review table, the second reading of the plan, the drawn blocks and the macro (NAME_layout.md for each, and their generated pictures NAME_layout.png), the crossings record (crossings.md, generated), the model's records (model_records.md, generated), plots/ (the datasheet's main curves and their index, generated by `make plots` and `make model-records`) |
