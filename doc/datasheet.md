# cgm_bias datasheet

Trimmed constant-gm bias macro: four 20 uA regulated-cascode current sinks, enable, six static trim
pins and a power-good flag, on SKY130 with the 5 V g5v0d10v5 MOS and res_high_po.

## What it is and who it is for

`cgm_bias` biases the analog front ends of an automotive sensor-interface chip. Each of its four
outputs sinks 20 uA after a one-time production trim at 27 C, with an output resistance of
gigaohms (a regulated cascode: a feedback device senses the mirror drain and drives the cascode
gate), so that a front end keeps its bias while logic switches on the shared rail. The current is
constant-gm by design: it rises with temperature (about +0.46 %/K at 27 C) so that the
transconductance of the devices it biases stays constant; only its 27 C value is trimmed. It is
for the designer who places it on a chip and for the system designer who needs its current, its
spread and its noise: the behavioural model (below) gives them at any temperature, supply and code.

## How it works

A cascoded beta-multiplier core (bm_core: M2 is four copies of M1 with res_high_po R in its
source, K = 4) sets I_C = 2 (1 - 1/sqrt K)^2 / (mu Cox (W/L) R^2), 9.80 uA at typical. A gated
start-up (startup) kicks the core out of its zero-current state once, at power-up or at EN rising.
A 6-bit binary-weighted trim mirror (trim_dac) copies 60 + code units of I_C/44 into IREF, so the
outputs scale by (60 + code)/92 (code 32 is untrimmed; -34.8 % to +33.7 % in all). The output core
(out_core) mirrors IREF into four regulated-cascode cells through an RC-filtered gate line. A
power-good comparator (pgood) flags PGOOD high when VDD is above its trip point and the core
current is in regulation. EN low powers every block down. Each of the five blocks is drawn, by a
Magic script from the kit's device generators (layout/NAME.tcl, doc/NAME_layout.md), and checked
alone (DRC, LVS, extraction, one row); the macro's own drawing, joining them, is not made yet.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground; the only net that taps the substrate |
| EN | input | high = on; a weak pull-down (1.6 uA at 3.3 V) reads an open pin as off; low powers every block down |
| TRIM0..TRIM5 | inputs, static | trim code = TRIM5..TRIM0 as a binary number (pin high = bit on), 0 to 63; 32 untrimmed. Each pin sinks one unit current (about 0.22 uA) when held high |
| IOUT1..IOUT4 | analog outputs (sinks) | 20 uA each at the trimmed code, 27 C, 3.3 V; regulated from 1.6 to 3.0 V |
| PGOOD | output | high when VDD is above its trip point and the core is in regulation; low from VDD = 0 and with EN low; drives 50 fF |

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply VDD | 3.0 | 3.6 | V |
| temperature | -40 | 125 | C |
| output voltage, each IOUT | 1.6 | 3.0 | V |
| load on each output (for the phase margin row) | | 2 | pF |
| trim: chuck temperature | 26.5 | 27.5 | C |
| trim: supply | 3.3 | 3.3 | V |

## Electrical characteristics

Corners: tt is typical MOS, res and cap, 27 C, 3.3 V; slow is ss with res and cap high, -40 C,
3.0 V; fast is ff with res and cap low, 125 C, 3.6 V. Unless named otherwise, every figure is from
the whole CI run (`.ci/run` on a clean clone, `make test`) on commit 0a749cd, in which every bench
simulated all five leaf blocks drawn and extracted (capacitance only) under the top, which is a
schematic with estimated wire loads between the blocks: the view "extracted" below. "typ" is tt;
"min" and "max" are over tt, slow and fast, with the corner named. Outputs held at 2.0 V unless
stated.

| parameter | conditions | min | typ | max | unit | view, run |
|---|---|---|---|---|---|---|
| output current, untrimmed | code 32, 27 C, 3.3 V | | 20.46 | | uA | extracted, CI (row function_tt: 18 to 22) |
| output current, untrimmed | code 32, each corner's T and VDD | 11.42 (slow) | 20.46 | 40.12 (fast) | uA | extracted, CI (row function: 8 to 48) |
| output error after trim | 27 C, 3.3 V, each process corner | 0.09 (tt) | 0.09 | 0.59 (fast) | % | extracted, CI (row trim: at most 2); codes 30 (tt), 54 (slow), 7 (fast) |
| output error after trim | 20 mismatch samples, tt | 0.14 | | 0.95 | % | extracted, CI (row trim_mismatch: at most 2); codes 28 to 32 |
| output current after trim | tt, code 30, -40 / 27 / 125 C | 14.02 | 20.01 | 28.76 | uA | model, `make model-records` (doc/model_records.md, which names its commit), within 0.110 % of the transistors at its check points |
| output resistance | 1.6 to 3.0 V, least over the range | 8.15 (fast) | 20.6 | 29.5 (slow) | GOhm | extracted, CI (row rout: at least 1; stretch 5) |
| output ripple | 100 mV pk-pk, 1 MHz on VDD | 0.039 (fast) | 0.040 | 0.046 (slow) | uA pk-pk | extracted, CI (row psrr: at most 0.2) |
| output-to-output mismatch | sigma of (I1 - I2)/mean, 40 samples | | 0.345 (0.28 to 0.44) | | % | extracted, CI (row match: at most 1); 95 % interval from the sample count (below) |
| phase margin, each cell | 2 pF, 1.6 / 2.0 / 3.0 V out | 85.1 (slow) | 85.3 | 85.7 (fast) | deg | extracted, CI (row phase_margin: at least 50) |
| loop crossover, cell 1 | 2.0 V, 2 pF, tt | | 12.8 | | MHz | extracted, `make plots` (doc/plots/loop.png, the run its index names) |
| supply current, outputs excluded | settled | 37.0 (slow) | 64.4 | 123.3 (fast) | uA | extracted, CI (row idd, judged at tt: at most 200) |
| supply current, EN low | settled | 0.0044 (slow) | 0.0051 | 0.0062 (fast) | uA | extracted, CI (project row idd_off: at most 1) |
| output current, EN low | settled | 0.005 (tt) | 0.005 | 0.083 (fast) | nA | extracted, CI (project row iout_off: at most 10) |
| settling after a 10 us VDD ramp | every output within 10 % | 8.83 (fast) | 8.85 | 9.71 (slow) | us | extracted, CI (row settle: at most 20) |
| PGOOD after a 10 us VDD ramp | | 7.64 (fast) | 8.41 | 9.77 (slow) | us | extracted, CI (row pgood_time: at most 20) |
| lowest VDD with PGOOD high | over the ramp and a 1 ms fall and rise | 2.50 (tt) | 2.50 | 2.57 (slow) | V | extracted, CI (row pgood_floor: at least 2.2) |
| output deviation while PGOOD is high | over the 1 ms fall and rise | 0.14 (slow) | 0.14 | 0.82 (fast) | % | extracted, CI (project row pgood_dropout: at most 2) |
| EN rising to outputs within 10 % | at full VDD | 1.73 (tt) | 1.73 | 2.43 (slow) | us | extracted, CI (project row t_en: at most 20) |
| start-up kick current once running | | | 3e-7 | 9e-5 (fast) | uA | extracted, CI (project row kick: at most 0.1) |
| model against transistors | trimmed current, each corner's T and VDD, the core's law fitted with no point at that temperature | 0.020 (tt) | 0.020 | 0.109 (fast) | % | model against extracted, CI (row model: at most 0.5) |

The crossings beyond the three corners (fast and slow hot at 3.0 V, fast cold at 3.0 and 3.6 V,
the passives against the transistors at -40 and 125 C, and the trim's crossings at 27 C) are in
doc/crossings.md (`make crossings` on commit 17ec5cf, schematic, every row met): there the
untrimmed output ranges from 11.26 uA (ff with res high, -40 C) to 40.99 uA (ss with res low,
125 C), settling is 10.2 us at most, the phase margin 85.05 deg at least, PGOOD's lowest VDD
2.28 V, and the trimmed error 1.085 % at most over 20 samples at each trim crossing. That record
is of the schematic before the leaves were drawn; it has not been run again on the drawn leaves.

**Output-to-output mismatch, and what 40 samples say of it.** The row's sigma is an estimate from
40 samples: its 95 % confidence interval is 0.819 to 1.284 times the estimate (chi-square with 39
degrees of freedom), 0.28 to 0.44 % here. The same bench read 0.24 % with only out_core drawn (CI
run on 8423998) and 0.31 % with the trim DAC drawn too (commit 1cfd0f5): each extracted netlist
gives every unit and finger its own mismatch draw, so each view draws other samples; all three lie
within one another's intervals. The model's estimate from the kit's coefficients is 0.29 % at tt.

### Each block alone

Each drawn block has its own configuration (signoff/NAME.toml: DRC in KLayout and Magic, LVS,
capacitance-only extraction) and one row on the block alone, extracted, with any other block as a
schematic fixture (CI run on commit 0a749cd):

| block | row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|---|
| out_core | out_error: each output against IREF, worst over 1.6 to 3.0 V | at most 0.2 % | 0.090 | 0.062 | 0.168 % | benches/out_core.sp |
| bm_core | core_start: PD falling to M1's current within 1 % of final | at most 5 us | 2.45 | 2.33 | 2.04 us | benches/core_start.sp |
| trim_dac | dac_law: IREF(code)/IREF(0) against (60 + code)/60, worst of 64 codes | at most 0.1 % | 0.0015 | 0.0015 | 0.0015 % | benches/trim_dac.sp |
| startup | en_threshold: EN / VDD where PD switches, EN rising and falling | 0.3 to 0.7 | 0.457 / 0.457 | 0.451 / 0.450 | 0.472 / 0.472 | benches/en_threshold.sp |
| pgood | pgood_rise: VDD where PGOOD rises on a 1 ms ramp | 2.3 to 2.9 V | 2.59 | 2.67 | 2.62 V | benches/pgood_rise.sp |

The pgood bench also prints the falling trip on the slow fall (no row): 2.50, 2.57 and 2.54 V.

### One output shorted to ground: what the others see

No row bounds this yet (the diagnostic mode, a later step, bounds the settled shift). IOUT1 is
shorted to ground in 10 ns, held there 30 us and released in 10 ns, with the other three held at
2.0 V (benches/short.sp, `signoff sim -j 3 --out build/short signoff/cgm_bias.toml short --corner
tt,slow,fast` on commit abd8f00, view extracted). The shorted cell's M3 leaves saturation and its
channel charge comes from the gate line that the four share, so the others dip and overshoot for
a few microseconds; in % of each one's settled value, the worst of the three:

| figure | tt | slow | fast |
|---|---|---|---|
| lowest / highest after the short | -20.6 / +16.7 % | -27.6 / +35.1 % | -15.8 / +6.8 % |
| back within 1 %, from the short | 2.79 us | 3.24 us | 2.41 us |
| lowest / highest after the release | -22.7 / +26.1 % | -34.7 / +34.6 % | -11.4 / +17.5 % |
| back within 1 %, from the release | 2.69 us | 3.12 us | 2.33 us |
| settled shift 10 us after the short / the release | 0.0004 / 0.0002 % | 0.0010 / 0.0006 % | 0.0002 / 0.0001 % |

A front end on another output sees a transient of tens of % for about 3 us, then its bias back to
within 0.001 %.

### The gm it holds

The current is constant-gm: it rises with temperature so that the transconductance of the devices
it biases stays constant. The gm bench (benches/gm.sp) makes IOUT1 the tail of an NMOS pair (W 10,
L 2, bulk on VSS, gates at 3.3 V, the common source near 1.8 V inside the compliance range) and
reads one side's gm, beside the same pair on a fixed 20 uA tail; `make plots` runs it at -40, 0,
27, 85 and 125 C at each corner (doc/plots/gm.png, doc/plots/README.md names the run):

| one side's gm, uS | -40 C | 0 C | 27 C | 85 C | 125 C | spread, % of 27 C |
|---|---|---|---|---|---|---|
| tt, tail = IOUT1 | 104.0 | 102.6 | 101.3 | 97.7 | 94.8 | 9.1 |
| slow, tail = IOUT1 | 90.5 | 89.5 | 88.4 | 85.4 | 82.8 | 8.7 |
| fast, tail = IOUT1 | 123.0 | 121.1 | 119.4 | 115.0 | 111.6 | 9.5 |
| tt, fixed 20 uA tail | 125.0 | 108.8 | 100.1 | 85.3 | 77.4 | 48 |

Over -40 to 125 C the pair's gm moves by 9 % with the macro's current as its tail, and by 48 %
(from 125 to 77 uS, a loss of 38 %) with a fixed tail, as mobility falls: the bias rises with
temperature (the tail from 14.3 to 29.4 uA at tt) and makes up most of it. What remains is mostly
res_high_po's own temperature coefficient: the core holds gm = 1/R for its own M1, and R rises by
about 9 % over the range (the model's tc1 5.0e-4/K, tc2 1.2e-6/K^2). The corners differ by their
untrimmed current at code 32 (16.2 uA at slow to 27.6 uA at fast, at 27 C), which the production
trim brings to 20 uA at 27 C; the spread over temperature is the same at each.

### Supply current at power-up and at EN edges

No row bounds these; they are printed by the startup bench (project figures idd_peak_ramp_ua,
idd_2x_ramp_us, idd_peak_en_ua, idd_2x_en_us: the worse of code 32 and the trimmed code) in the
CI run on 0a749cd, view extracted. The supply is the VDD pin's current through the bench's 1 ohm
and 5 nH, outputs held at 2.0 V.

| event | tt | slow | fast |
|---|---|---|---|
| peak during the 10 us ramp (0 to 60 us) | 142 uA | 156 uA | 125 uA |
| time above twice the settled supply current there | 0.14 us | 0.45 us | 0 us |
| peak at the EN edges (EN falls at 60 us, rises at 100 us; 100 ns edges) | 580 uA | 545 uA | 675 uA |
| time above twice the settled supply current there | 0.69 us | 0.85 us | 0.31 us |

A supply that must hold them needs about 0.7 mA for under 1 us at the EN edges; the settled
supply current is 37 to 123 uA (above).

### Output noise

From .noise on the whole macro at the part's trimmed code, each corner's T and VDD, IOUT1 held at
2.0 V (cgmbias/noise.py, run by the model bench in the CI run on 0a749cd; view extracted). The
trim DAC's switches in IREF's path carried under 1e-6 of the noise power in the noise function's
trial runs at codes 0, 32 and 63; it gives no figure when their share passes 1e-3. The band is 10 Hz to
1 MHz: below 10 Hz the 1/f part is drift that the front ends' offset handling absorbs, and 1 MHz
is the supply ripple row's frequency, a decade above the gate-line filter's pole (161 to 188 kHz).

| figure | tt (code 30) | slow (code 54) | fast (code 7) | unit |
|---|---|---|---|---|
| density at 1 kHz | 16.0 | 14.4 | 17.9 | pA/sqrt(Hz) |
| density at 100 kHz | 8.5 | 8.1 | 8.8 | pA/sqrt(Hz) |
| rms, 10 Hz to 1 MHz | 4.76 | 4.49 | 5.00 | nA |

The largest sources are the gate-line filter resistor RF (29 to 32 % of the power), the core's M1
(14 to 15 %) and its R (12 to 14 %); the poly resistors carry 43 to 44 % in all (res_high_po has
thermal noise only in the kit's model). R's two dummy strips, with both ends on VSS, carry none.

## Trim procedure

At 27 +/- 0.5 C and 3.3 V, EN high, code 32, the four outputs tied to 2.0 V: read the summed
current twice, at least 15 us apart (ten gate-line time constants); the readings must agree within
0.05 %. The code is round((60 + 32) x 80 uA / I_sum - 60), half up; a result up to half a step
outside 0..63 is clamped, further out the part is refused. Apply the code and read each output
twice; the part passes when every output is within 2 % of 20 uA. `cgmbias/trim.py` is the
procedure (`python3 -m cgmbias.trim choose --temp 27 I1 I2`, then `verify`). One step is
1/(60 + code): 1.7 % at code 0, 0.81 % at code 63. Codes in use: 28 to 32 over 20 samples at tt
(CI run on 0a749cd), 4 to 7 at ss with res low and 52 to 59 at ff with res high (the crossings
record, schematic), at least 4 codes from either end.

## The behavioural model

`cgmbias/model.py` gives each output's current against temperature, supply, trim code and output
voltage:

    I_C(T, VDD) = 2 (1 - 1/sqrt K)^2 / (mu Cox(T) (W/L) R(T)^2) (1 + s_vdd (VDD - 3.3 V))
    mu Cox(T)   = mu Cox0 (T/T0)^-(m + m2 ln(T/T0)),   R(T) = R0 (1 + tc1 dT + tc2 dT^2)
    IREF        = (I_C / 44) (60 + code)
    IOUT        = a(IREF) IREF (1 + lambda_out (VOUT - 2.0 V))

Its parameters are fitted at each corner's process from block simulations that its bench runs
there: the core with its start-up at seven temperatures (-40 to 125 C) and three supplies, leaving
out every point at the corner's own temperature, so that the model predicts the corner rather than
repeating a point it was fitted on; and the drawn output core alone over IREF and output voltage,
at the corner (its ratio, about 0.999, has no temperature law of its own). The trim law is the
design's and is never fitted from the trim DAC's output. At typical, fitted without 27 C: mu Cox0
171.5 uA/V^2, m 1.669, m2 0.121, R0 12.20 kOhm, tc1 5.0e-4/K, tc2 1.2e-6/K^2, s_vdd 0.089 %/V,
a0 0.99913, lambda_out 1.0 ppm/V (CI run on 0a749cd). The law predicts the core's current at the
corner within -0.023 % (tt), +0.084 % (slow) and -0.104 % (fast); the model predicts the whole
circuit's trimmed current at the production code, at each corner's T and VDD, within 0.020 %
(tt), 0.086 % (slow), 0.109 % (fast), against the row's 0.5 %. Over -40 to 125 C at codes 16, 32,
48 and the trimmed code: 0.110 % at most (doc/model_records.md, which also tabulates every code at
eight temperatures and names its run, and doc/plots/iout_temp.png).

Mismatch, from the kit's Pelgrom coefficients (A_VT 8.2 mV um NMOS, 12 mV um PMOS; res_high_po's)
and the devices' areas and gm/Id at the corner (model bench, CI run on 0a749cd):

| figure | tt | slow | fast | measured |
|---|---|---|---|---|
| core current sigma (M1's) | 1.28 % | 1.87 % | 0.83 % | 1.425 % over 60 samples, tt (crossings record) |
| untrimmed output sigma, code 32 | 1.17 % | 1.67 % | 0.78 % | |
| output against output sigma | 0.29 % | 0.35 % | 0.22 % | 0.345 % over 40 samples, tt (row match; 95 % interval 0.28 to 0.44 %) |

The PMOS mirror of the core dominates the untrimmed spread (the K = 4 loop multiplies its ratio
error by about 3); the trim removes it, and output-against-output mismatch, which the trim does
not correct, is set by M3 alone.

## Area

Each block's area is its drawing's bounding box, the area figure of its own sign-off
(`signoff run signoff/NAME.toml` in the CI run on 0a749cd), against the plan's budget:

| block | area | size | plan's budget |
|---|---|---|---|
| bm_core | 18,341 um^2 | 189.8 x 96.6 um | 28,000 um^2 |
| out_core | 13,868 um^2 | 119.6 x 115.9 um | about 120 x 120 um |
| trim_dac | 9,450.5 um^2 | 155.2 x 60.9 um | 11,000 um^2 |
| pgood | 7,839.2 um^2 | 76.9 x 101.9 um | 10,000 um^2 |
| startup | 755.4 um^2 | 41.0 x 18.4 um | 1,000 um^2 |
| leaves in all | 50,254 um^2 | | 63,868 um^2 |
| VBP decoupling (top) | about 3,500 um^2 as a MOS capacitor | estimate: device area 720 um^2 x 4.9 | over the arrays as a MIM capacitor (plan) |
| macro | not drawn yet | the leaves, the decoupling, and the straps, channels and pins between them | 72,000 um^2 |

Every leaf lies within its budget. The estimate of the earlier datasheet (device area times the
drawn output core's 4.9) read 31,800 um^2 for bm_core, 12,600 for trim_dac, 12,400 for pgood and
300 for startup: the drawings came out denser for the core, the DAC and pgood (their unit arrays
share wells and rings), and looser for the start-up (its few small devices, each in its own
thick-oxide and tap spacing).

## Rows met and not met

Every row of the specification is met at tt, slow and fast in the CI run on 0a749cd, and the
sign-off says `SIGNOFF PASS` for each of its configurations: signoff/cgm_bias.toml (18 of 18
rows, and three planted faults caught: the trim procedure's inverted step; the trim DAC's fixed
group of 59 units, drawn so, caught by the model row; the start-up's sense device on VBP, drawn
so, caught by the settle row), one configuration for each drawn block (out_core, bm_core,
trim_dac, startup, pgood: DRC, LVS, extraction and the block's own row; out_core and bm_core each
with a layout fault that LVS refuses) and signoff/crossing_cases.toml (the crossing cases that were
mended). Nothing stands in signoff/pending. Every row ran with all five leaves extracted, the rows
that the specification marks schematic too: the leaves' wiring is extracted and the top's wiring
is its estimated wire loads. The sign-off's own table marks each locked row with the view that
the specification names for it.

## No logic

The trim code is six static pins and nothing in the macro is clocked, so the specification's logic
parts (a self-checking bench around a logic model, an Icarus reset test, the OpenROAD flow, a
planted logic fault) have nothing to act on, and none is built.

## Plots

Generated, with their generators: doc/plots/ (`make plots`, index doc/plots/README.md: output
resistance against output voltage, the start-up waveform, the loop gain and phase, output current
against trim code, the gm held over temperature), doc/plots/iout_temp.png (`make model-records`:
output current against temperature, model and transistors) and doc/NAME_layout.png, one for each
drawn block (`make layout-png`).

![output current against temperature](plots/iout_temp.png)
![output resistance](plots/rout.png)
![start-up](plots/startup.png)
![loop gain](plots/loop.png)
![trim](plots/trim.png)
![gm over temperature](plots/gm.png)
![out_core layout](out_core_layout.png)
![bm_core layout](bm_core_layout.png)
![trim_dac layout](trim_dac_layout.png)
![pgood layout](pgood_layout.png)
![startup layout](startup_layout.png)
