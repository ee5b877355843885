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
(out_core, drawn) mirrors IREF into four regulated-cascode cells through an RC-filtered gate line.
A power-good comparator (pgood) flags PGOOD high when VDD is above its trip point and the core
current is in regulation. EN low powers every block down.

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
the whole CI run (`.ci/run` on a clean clone, `make test`) on commit 8423998, in which every bench
simulated the drawn output core extracted (capacitance only) with the other four blocks schematic:
the view "extracted" below. "typ" is tt; "min" and "max" are over tt, slow and fast, with the
corner named. Outputs held at 2.0 V unless stated.

| parameter | conditions | min | typ | max | unit | view, run |
|---|---|---|---|---|---|---|
| output current, untrimmed | code 32, 27 C, 3.3 V | | 20.47 | | uA | extracted, CI (row function_tt: 18 to 22) |
| output current, untrimmed | code 32, each corner's T and VDD | 11.42 (slow) | 20.47 | 40.13 (fast) | uA | extracted, CI (row function: 8 to 48) |
| output error after trim | 27 C, 3.3 V, each process corner | 0.11 (tt) | 0.11 | 0.60 (fast) | % | extracted, CI (row trim: at most 2); codes 30 (tt), 54 (slow), 7 (fast) |
| output error after trim | 20 mismatch samples, tt | 0.20 | | 0.93 | % | extracted, CI (row trim_mismatch: at most 2); codes 27 to 32 |
| output current after trim | tt, code 30, -40 / 27 / 125 C | 14.02 | 20.02 | 28.76 | uA | model, `make model-records` on ce1039b (doc/model_records.md), within 0.03 % of the transistors there |
| output resistance | 1.6 to 3.0 V, least over the range | 8.15 (fast) | 20.6 | 29.5 (slow) | GOhm | extracted, CI (row rout: at least 1; stretch 5) |
| output ripple | 100 mV pk-pk, 1 MHz on VDD | 0.019 (tt) | 0.019 | 0.024 (slow) | uA pk-pk | extracted, CI (row psrr: at most 0.2) |
| output-to-output mismatch | sigma of (I1 - I2)/mean, 40 samples | | 0.24 | | % | extracted, CI (row match: at most 1) |
| phase margin, each cell | 2 pF, 1.6 / 2.0 / 3.0 V out | 85.1 (slow) | 85.3 | 85.7 (fast) | deg | extracted, CI (row phase_margin: at least 50) |
| loop crossover, cell 1 | 2.0 V, 2 pF, tt | | 12.8 | | MHz | extracted, `make plots` on daed4aa (doc/plots/loop.png) |
| supply current, outputs excluded | settled | 37.0 (slow) | 64.5 | 123.3 (fast) | uA | extracted, CI (row idd, judged at tt: at most 200) |
| supply current, EN low | settled | 0.0044 (slow) | 0.0049 | 0.0061 (fast) | uA | extracted, CI (project row idd_off: at most 1) |
| output current, EN low | settled | 0.005 (tt) | 0.005 | 0.083 (fast) | nA | extracted, CI (project row iout_off: at most 10) |
| settling after a 10 us VDD ramp | every output within 10 % | 8.85 (fast) | 9.00 | 9.94 (slow) | us | extracted, CI (row settle: at most 20) |
| PGOOD after a 10 us VDD ramp | | 7.50 (fast) | 8.32 | 9.62 (slow) | us | extracted, CI (row pgood_time: at most 20) |
| lowest VDD with PGOOD high | over the ramp and a 1 ms fall and rise | 2.51 (tt) | 2.51 | 2.57 (slow) | V | extracted, CI (row pgood_floor: at least 2.2) |
| output deviation while PGOOD is high | over the 1 ms fall and rise | 0.12 (slow) | 0.13 | 0.80 (fast) | % | extracted, CI (project row pgood_dropout: at most 2) |
| EN rising to outputs within 10 % | at full VDD | 1.90 (tt) | 1.90 | 2.66 (slow) | us | extracted, CI (project row t_en: at most 20) |
| start-up kick current once running | | | 3e-7 | 9e-5 (fast) | uA | extracted, CI (project row kick: at most 0.1) |
| model against transistors | trimmed current, each corner's T and VDD | 0.0018 (tt) | 0.0018 | 0.039 (slow) | % | model against extracted, CI (row model: at most 0.5) |

The crossings beyond the three corners (fast and slow hot at 3.0 V, fast cold at 3.0 and 3.6 V,
the passives against the transistors at -40 and 125 C, and the trim's crossings at 27 C) are in
doc/crossings.md (`make crossings` on commit 17ec5cf, schematic, every row met): there the
untrimmed output ranges from 11.26 uA (ff with res high, -40 C) to 40.99 uA (ss with res low,
125 C), settling is 10.2 us at most, the phase margin 85.05 deg at least, PGOOD's lowest VDD
2.28 V, and the trimmed error 1.085 % at most over 20 samples at each trim crossing.

### Supply current at power-up and at EN edges

No row bounds these; they are printed by the startup bench (project figures idd_peak_ramp_ua,
idd_2x_ramp_us, idd_peak_en_ua, idd_2x_en_us: the worse of code 32 and the trimmed code) in the
CI run on 8423998, view extracted. The supply is the VDD pin's current through the bench's 1 ohm
and 5 nH, outputs held at 2.0 V.

| event | tt | slow | fast |
|---|---|---|---|
| peak during the 10 us ramp (0 to 60 us) | 137 uA | 149 uA | 124 uA |
| time above twice the settled supply current there | 0.11 us | 0.39 us | 0 us |
| peak at the EN edges (EN falls at 60 us, rises at 100 us; 100 ns edges) | 579 uA | 546 uA | 646 uA |
| time above twice the settled supply current there | 0.63 us | 0.76 us | 0.29 us |

A supply that must hold them needs about 0.65 mA for under 1 us at the EN edges; the settled
supply current is 37 to 123 uA (above).

### Output noise

From .noise on the whole macro at the part's trimmed code, each corner's T and VDD, IOUT1 held at
2.0 V (cgmbias/noise.py, run by the model bench in the CI run on 8423998; view extracted). The
trim DAC's switches in IREF's path carried under 1e-6 of the noise power in the noise function's
trial runs at codes 0, 32 and 63; it gives no figure when their share passes 1e-3. The band is 10 Hz to
1 MHz: below 10 Hz the 1/f part is drift that the front ends' offset handling absorbs, and 1 MHz
is the supply ripple row's frequency, a decade above the gate-line filter's pole (161 to 188 kHz).

| figure | tt (code 30) | slow (code 54) | fast (code 7) | unit |
|---|---|---|---|---|
| density at 1 kHz | 16.0 | 14.4 | 17.9 | pA/sqrt(Hz) |
| density at 100 kHz | 8.6 | 8.2 | 8.8 | pA/sqrt(Hz) |
| rms, 10 Hz to 1 MHz | 4.79 | 4.54 | 5.03 | nA |

The largest sources are the gate-line filter resistor RF (28 to 31 % of the power), the core's M1
(14 to 15 %) and its R or its PMOS diode MP2 (12 to 14 %); the poly resistors carry 43 to 44 % in all (res_high_po has
thermal noise only in the kit's model).

## Trim procedure

At 27 +/- 0.5 C and 3.3 V, EN high, code 32, the four outputs tied to 2.0 V: read the summed
current twice, at least 15 us apart (ten gate-line time constants); the readings must agree within
0.05 %. The code is round((60 + 32) x 80 uA / I_sum - 60), half up; a result up to half a step
outside 0..63 is clamped, further out the part is refused. Apply the code and read each output
twice; the part passes when every output is within 2 % of 20 uA. `cgmbias/trim.py` is the
procedure (`python3 -m cgmbias.trim choose --temp 27 I1 I2`, then `verify`). One step is
1/(60 + code): 1.7 % at code 0, 0.81 % at code 63. Codes in use: 27 to 32 over 20 samples at tt,
4 to 7 at ss with res low and 52 to 59 at ff with res high (the crossings record), at least 4
codes from either end.

## The behavioural model

`cgmbias/model.py` gives each output's current against temperature, supply, trim code and output
voltage:

    I_C(T, VDD) = 2 (1 - 1/sqrt K)^2 / (mu Cox(T) (W/L) R(T)^2) (1 + s_vdd (VDD - 3.3 V))
    mu Cox(T)   = mu Cox0 (T/T0)^-(m + m2 ln(T/T0)),   R(T) = R0 (1 + tc1 dT + tc2 dT^2)
    IREF        = (I_C / 44) (60 + code)
    IOUT        = a(IREF) IREF (1 + lambda_out (VOUT - 2.0 V))

Its parameters are fitted at each corner from block simulations that its bench runs there (the
core with its start-up at five temperatures and three supplies; the drawn output core alone over
IREF and output voltage); the trim law is the design's and is never fitted from the trim DAC's
output. At typical: mu Cox0 171.5 uA/V^2, m 1.669, m2 0.118, R0 12.20 kOhm, tc1 5.0e-4/K,
tc2 1.2e-6/K^2, s_vdd 0.10 %/V, a0 0.99914, lambda_out 1.0 ppm/V (CI run on 8423998). Agreement
with the whole circuit at the production code, at each corner's T and VDD: 0.0018 % (tt), 0.039 %
(slow), 0.029 % (fast); over -40 to 125 C at codes 16, 32, 48 and the trimmed code, 0.074 % at
most (doc/model_records.md, which also tabulates every code at eight temperatures, and
doc/plots/iout_temp.png).

Mismatch, from the kit's Pelgrom coefficients (A_VT 8.2 mV um NMOS, 12 mV um PMOS; res_high_po's)
and the devices' areas and gm/Id at the corner (model bench, CI run on 8423998):

| figure | tt | slow | fast | measured |
|---|---|---|---|---|
| core current sigma (M1's) | 1.28 % | 1.87 % | 0.83 % | 1.425 % over 60 samples, tt (crossings record) |
| untrimmed output sigma, code 32 | 1.17 % | 1.67 % | 0.78 % | |
| output against output sigma | 0.29 % | 0.35 % | 0.22 % | 0.24 % over 40 samples, tt (row match) |

The PMOS mirror of the core dominates the untrimmed spread (the K = 4 loop multiplies its ratio
error by about 3); the trim removes it, and output-against-output mismatch, which the trim does
not correct, is set by M3 alone.

## Area

| block | area | how |
|---|---|---|
| out_core (drawn) | 13,868 um^2 (119.6 x 115.9 um) | the layout's bounding box (`signoff run signoff/out_core.toml`, CI run on 8423998) |
| bm_core | about 31,800 um^2 | device area 6,480 um^2 x 4.9 |
| trim_dac | about 12,600 um^2 | device area 2,567 um^2 x 4.9 |
| pgood | about 12,400 um^2 | device area 2,526 um^2 x 4.9 |
| startup | about 300 um^2 | device area 61 um^2 x 4.9 |
| VBP decoupling (top) | about 3,500 um^2 | device area 720 um^2 x 4.9 |
| macro | about 74,000 um^2 (0.074 mm^2) | sum, before the top-level wiring |

Device area is W x L x m over each block's kit devices (`python3 -m cgmbias.area netlist/*.spice`).
The factor 4.9 is the drawn output core's own: its layout's area over its devices' area
(13,868 / 2,829 um^2, with its guard rings, dummy rows and wells). The undrawn blocks are
estimates, not layouts.

## Rows met and not met

Every row of the specification is met at tt, slow and fast in the CI run on 8423998, and the
sign-off says `SIGNOFF PASS` for each of its configurations: signoff/cgm_bias.toml (18 of 18
rows, and three planted faults caught: the trim procedure's inverted step, the trim DAC's fixed
group of 59 units caught by the model row, the start-up's sense device on VBP caught by the settle
row), signoff/out_core.toml (DRC, LVS, extraction, the drawn core's own row, the layout fault) and
signoff/crossing_cases.toml (the crossing cases that were mended). Nothing stands in
signoff/pending. The rows that the specification marks schematic ran here with the output core
extracted (its wiring capacitance added to the schematic's devices); the four undrawn blocks are
schematic in every row.

## No logic

The trim code is six static pins and nothing in the macro is clocked, so the specification's logic
parts (a self-checking bench around a logic model, an Icarus reset test, the OpenROAD flow, a
planted logic fault) have nothing to act on, and none is built.

## Plots

Generated, with their generators: doc/plots/ (`make plots`, index doc/plots/README.md: output
resistance against output voltage, the start-up waveform, the loop gain and phase, output current
against trim code), doc/plots/iout_temp.png (`make model-records`: output current against
temperature, model and transistors) and doc/out_core_layout.png (`make layout-png`: the layout).

![output current against temperature](plots/iout_temp.png)
![output resistance](plots/rout.png)
![start-up](plots/startup.png)
![loop gain](plots/loop.png)
![trim](plots/trim.png)
![layout](out_core_layout.png)
