# cgm_bias

`cgm_bias` is a trimmed constant-gm bias macro for an automotive sensor-interface chip, on SKY130
with the 5 V g5v0d10v5 MOS and res_high_po, running from 3.0 to 3.6 V over -40 to 125 C. A
cascoded beta-multiplier core sets a current that is constant-gm by design (it rises with
temperature; only its 27 C value is trimmed), a 6-bit binary-weighted trim mirror set by six static
pins scales it by (60 + code)/92, and four regulated-cascode cells sink 20 uA each: in every cell a
feedback device senses the mirror drain and drives the cascode gate, so the output resistance is
tens of gigaohms. An enable pin powers the macro down, and a power-good flag says that the supply
and the core are in regulation. Every block is a hand-written ngspice subcircuit in `netlist/`.

```
          VDD ─────┬─────────────────┬───────────────────┬──────────────────┐
   EN ─► startup ──┼─PD─► bm_core ───┼─VBP,VBPC─► trim_dac ──IREF──► out_core ──► IOUT1..4 (sinks)
         (EN buffer,   (beta multiplier, K=4,   (60 + code units,   (input mirror, gate-line
          gated kick)   R = res_high_po)         TRIM0..5 pins)      RC, 4 x rc_cell)
                             └──VBN,VBP──► pgood (VDD divider against a core-made reference,
                                                  core-in-regulation, hold-low) ─► PGOOD
   PD (EN low) powers down bm_core, trim_dac, out_core and pgood; the kick acts only with EN high.
```

## Results

From the whole sign-off run of CI (`.ci/run`, which runs `make test`) on commit `153d655`,
2026-12-25; every figure is from the schematic (no block is drawn yet, so none is extracted, and
the behavioural model is not built). The worst over the corners is given, with its corner: tt is
27 C, 3.3 V; slow is ss, res and cap high, -40 C, 3.0 V; fast is ff, res and cap low, 125 C,
3.6 V. Rows that the specification marks extracted are met on the schematic only, and stay open
in `signoff/pending` until the output core is drawn.

| row | limit | worst | where | least .. greatest | view | status |
|---|---|---|---|---|---|---|
| function_tt: each output, code 32, 27 C, 3.3 V | 18 to 22 uA | 20.80 uA | tt | 20.80 | schematic | met |
| function: each output, code 32, at the corner | 8 to 48 uA | 11.66 uA | slow | 11.66 .. 40.60 | schematic | met |
| idd: supply current, outputs excluded | at most 200 uA | 62.8 uA | tt | 62.8 | schematic | met |
| trim: worst output after production trim, 27 C, 3.3 V | at most 2 % | 0.50 % | tt | 0.02 .. 0.50 (codes 51 slow, 28 tt, 6 fast) | schematic | met |
| trim_mismatch: the same, 20 mismatch samples | at most 2 % | 0.96 % | tt, sample 7 | 0.13 .. 0.96 | schematic | met |
| rout: least output resistance, 1.6 to 3.0 V | at least 1 GOhm | 7.06 GOhm | fast | 7.06 .. 47.3 | schematic (extracted pending) | met on the schematic |
| rout_stretch (stretch, gates nothing) | at least 5 GOhm | 7.06 GOhm | fast | 7.06 .. 47.3 | schematic (extracted pending) | met on the schematic |
| psrr: output ripple, 100 mV pk-pk 1 MHz on VDD | at most 0.2 uA pk-pk | 0.020 uA | slow | 0.016 .. 0.020 | schematic (extracted pending) | met on the schematic |
| match: sigma of (I1 - I2)/mean, 40 samples | at most 1 % | 0.33 % | tt | 0.33 | schematic (extracted pending) | met on the schematic |
| phase_margin: each cell, 2 pF, 1.6 / 2.0 / 3.0 V | at least 50 deg | 87.5 deg | slow | 87.5 .. 87.9 | schematic (extracted pending) | met on the schematic |
| settle: 10 us ramp to every output within 10 % | at most 20 us | 12.4 us | fast | 11.8 .. 12.4 | schematic | met |
| pgood_time: 10 us ramp to PGOOD high | at most 20 us | 13.3 us | slow | 11.0 .. 13.3 | schematic | met |
| pgood_floor: lowest VDD with PGOOD high | at least 2.2 V | 2.51 V | tt | 2.51 .. 2.58 | schematic | met |
| model: model against transistors | at most 0.5 % | none | | | model | pending: not built yet |
| t_en (project): EN edge to outputs within 10 % | at most 20 us | 2.73 us | slow | 2.16 .. 2.73 | schematic | met |
| idd_off (project): supply current with EN low | at most 1 uA | 0.006 uA | fast | 0.004 .. 0.006 | schematic | met |
| iout_off (project): output current with EN low | at most 10 nA | 0.11 nA | fast | 0.002 .. 0.11 | schematic | met |
| kick (project): kick current once running | at most 0.1 uA | 0.0001 uA | fast | 4e-10 .. 9e-5 | schematic | met |

rout, psrr, phase_margin and the startup rows are the worse of code 32 and the part's trimmed code
at each corner. The verdict of that run: `SIGNOFF OPEN` (16 of 17 rows met; the model row open,
as listed in `signoff/pending`).

The production trim procedure is `cgmbias/trim.py` (`python3 -m cgmbias.trim choose --temp 27
I1 I2` gives the code from two readings of the summed current at code 32; `verify` judges the four
outputs read twice after trim). What is not met or not built yet is listed in `signoff/pending`,
which CI prints; design failures met on the way are in `doc/design-notes.md`, the design review's
findings with their tests in `doc/review.md`.

## Set up and run

On a fresh machine of this project's kind (SKY130 under `$PDK_ROOT`, ngspice and `signoff` on the
PATH):

    python3 -m pip install -r requirements.txt && make sim     # the macro at typical: four output currents and the supply current
    bash .ci/run                                               # installs what it uses, then passes the tests: make test
    make crossings                                             # outside CI: every block's shortest bench at the crossings, recorded in doc/crossings.md

`make test` is the test command: pytest (the trim procedure, the measurements, the loop cut, the
ngspice session, and the bench rule on the transistors), then `signoff run` whole on each
configuration in `signoff/`, then the pending list. One whole run of `.ci/run` on a clean clone (commit 153d655) took under two minutes on 8
cores, 93 s of it in `make test`; the specification aims at 30 minutes.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
It builds nothing: it runs the project's benches (`benches/`) at the corners of the locked limits
(`signoff/cgm_bias.limits.toml`, an equal copy of the specification's lock) and judges each
figure. Its last line is its verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`.

| path | what |
|---|---|
| `netlist/` | one block a file: bm_core, startup, trim_dac, out_core (with rc_cell), pgood, and the top cgm_bias |
| `benches/` | function, rout, psrr, match, startup (ngspice decks), trim and loop (commands), at_codes.py (a deck at code 32 and at the part's trimmed code); core_margins and trim_supply (decks of the crossings record), crossings_record.py (writes that record) |
| `cgmbias/` | trim.py (production procedure), measure.py and post.py (figures from waveforms), loopcut.py (Tian's probe cut by nets), spice.py and bench.py (command benches) |
| `signoff/` | cgm_bias.toml (the configuration), cgm_bias.limits.toml (lock copy), crossing_cases.toml (the crossing cases that were mended, in CI), crossings/crossings.toml (the whole crossings run, outside CI: `make crossings`), pending |
| `tests/` | pytest; cases/ (own inputs), faults/ (deliberate-bug patches) |
| `doc/` | design notes, review table, the second reading of the plan, the crossings record (crossings.md, generated) |
