# cgm_bias layout: the whole macro

`layout/cgm_bias.tcl` places the five drawn blocks, each as `make layout` builds it from its own
script (`doc/NAME_layout.md`), and draws the top by hand: the supply straps, the nets between the
blocks as straight runs on named layers, the VBP decoupling capacitor and the macro's pins. There
is no router. `make layout` runs it into `build/layout/cgm_bias.gds` (not committed) and writes
the macro's LEF, `build/lef/cgm_bias.lef`; `make lef` copies that to `lef/cgm_bias.lef`, the
committed view, which the sign-off holds equal to the one just built. `make layout` also writes
`build/layout/cgm_bias_lvs.spice`, the top without its marked wire-load section, which the macro's
LVS reads. The configuration `signoff/cgm_bias_macro.toml` checks the whole macro: DRC in KLayout
and Magic, LVS against the top and its blocks' files, capacitance-only extraction flat, the LEF
check, the committed LEF, one row on the whole macro extracted (psrr) and a layout fault of the top.

![cgm_bias layout](cgm_bias_layout.png)

The picture is generated: `make layout-png` draws it from the GDS with `layout/plot_layout.py`
(KLayout's Python module); it is not edited by hand.

## Floor plan

286.2 x 220.5 um (63,107 um^2, the sign-off's area figure in the CI run on 9842c04 and in the
run with the diagnostic mode below), against the plan's 72,000 um^2: the mode kept the outline,
and so did PGOOD's delay and MOD in out_core, and pgood's capacitor across its divider (its box
unchanged, the macro's LEF unchanged). The picture is `make layout-png` on commit 8351962.

```
 y 220.5 ┌──────────────────── VDD strap (m3), pin VDD ─────────────────────────────┐
         │L │ bm_core (mirrored: ports on its right)  │s│ pgood                  PGOOD ─┤
         │e │                                         │p│ (ports on its left)           │
   123   │f ├─────────────── mid channel: VSS (m1), PD, VBP (m3) ─┤i├──────────────────┤
         │t │ out_core           ┌AND─┤ VBP capacitor         │n│ startup (turned   EN ─┤
         │  │ (ports on its left,│ PGOOD, OUTOK ─ ─ ─ ─ ─ ─ ─ ─│e│─ ─ ─ ─ ─ ─ ─ ─ OUTOK ─┤
         │c │  IREF in its right      │R├───────────────────────┴─┴──────────────────────┤
         │h │  column)                │E│ trim_dac (mirrored: IREF, PD on its left)      │
     2.5 │  │ IOUT1 IOUT2 IOUT3 IOUT4 │F│ TRIM2 TRIM1 TRIM5 TRIM0 TRIM4 TRIM3   VSS      │
       0 └──────────────────── VSS strap (m1), pin VSS ────────────────────────────────┘
         x 0                   127   131                 197  206                 286.2
```

- out_core's AND (doc/out_core_layout.md) reaches past the IREF gap to x 149, above trim_dac (y 68
  to 95), where the space beside the VBP capacitor was free; nothing else moved. Its PGOOD and
  OUTOK pins face right: PGOOD comes from pgood's output down an m2 drop between pgood and the
  right VDD riser (x 284) and west in m3 at y 94.97, between the capacitor and the start-up;
  OUTOK runs east in m3 at y 92.97 to its pin on the macro's right edge, under PGOOD's run, so
  the two never cross.
- out_core's PGOOD delay and MOD (commit ec72372) lie inside out_core's box as it was: above the
  AND up to out_core's top edge (y 118.4), and beside RF; out_core's box, its pins and its place are
  unchanged, so this script is too. MOD's gate reaches PD inside out_core; PD's run under the AND
  lies at y 66.6, 3.2 um above trim_dac's top edge.
- The spine (x 197 to 206) holds four m4 risers, VBPC, VBP, VBN and PD, each from bm_core's port
  down to the blocks it feeds: pgood's ports and startup's (m3 stubs), the mid channel's PD and VBP
  runs, the capacitor's gate line, and trim_dac's VBP and VBPC buses (vias from m4 straight onto
  its m3 buses, which trim_dac draws no m4 over). The start-up sits at the spine's foot: its VBP
  pin (where its kick's drain comes out) meets the VBP riser over a 7 um m3 stub.
- The mid channel (y 119 to 122) carries VSS (m1) and PD and VBP (m3) from the spine to the left
  channel, which takes VBP and PD (m3) down to out_core's ports (VBP in m2 onto its m1 bus, PD in
  m3 onto its m2 track), VDD (m2) from the top strap down to out_core's VDD track, and VSS (m1)
  from the bottom strap up to the mid channel. trim_dac's PD is reached by an m4 drop from the
  mid channel's PD run.
- IREF runs in m3 from out_core's IREF riser (in its right column, where no other m3 lies at that
  height) across the 4 um gap to trim_dac's IREF pin, the mirrored DAC's leftmost bottom pin: about 90 um
  of wire (7.6 fF to VSS, 1.0 fF to VDD, below).
- VDD: the top strap (m3) lies on bm_core's VDD track and pgood's VDD pads; the left riser (m2)
  feeds out_core, the right riser (m2) trim_dac's n-tap ring and the start-up's rail; the
  capacitor's rings join trim_dac's ring in m1. VSS: the bottom strap (m1), the left riser, the mid
  channel, and m1 jogs to bm_core's strap, pgood's and the start-up's rails and trim_dac's pin. Only
  VSS taps the substrate.
- The VBP capacitor is `netlist/cgm_bias.spice`'s XCVBP as drawn: two W 20, L 18 pfets from the
  kit's generator, each in its n-tap ring on VDD, gates on VBP, in the space that trim_dac's low
  height leaves beside out_core. A MIM capacitor over the arrays would save no area in this floor
  plan (that space is there anyway), so the MOS capacitor and its figures stand: 1.5 to 1.8 pF for
  the two over the corners (Cgg in trial runs of the psrr deck on the whole macro extracted; the
  figures are in its comment in netlist/cgm_bias.spice), a little under the plan's "about 2 pF".

## Area

Each block's bounding box from its GDS (the sign-off's area figure of its own configuration, in
the CI run on 9842c04), against the plan's budgets ("Beyond the specification", steps 4 and 5):

| part | drawn (um) | area (um^2) | budget (um^2) |
|---|---|---|---|
| bm_core | 190.1 x 96.5 | 18,341 | 28,000 |
| trim_dac | 155.2 x 60.9 | 9,450.5 | 11,000 |
| out_core (with the diagnostic mode) | 142.1 x 115.9 | 16,476 | 13,868 |
| pgood | 76.9 x 101.9 | 7,839.2 | 10,000 |
| startup | 41.0 x 18.4 | 755.4 | 1,000 |
| the five blocks | | 52,862 | 63,868 |
| the top: straps, channels, spine, the VBP capacitor, unused space (the outline less the blocks' boxes, whose overlap is counted once) | | 11,348 | about 8,000 |
| the macro | 286.2 x 220.5 | 63,107 | 72,000 |

With the diagnostic mode out_core's box (from its own run, doc/out_core_layout.md) reaches over
trim_dac's top left corner, x 131 to 149.1, y 2.5 to 63.4 (1,103 um^2 of the two boxes overlap;
only out_core's AND, above y 68, uses that width). Before the mode out_core was 119.6 x 115.9 um
(13,868 um^2), the five blocks 50,254 um^2 and the top 12,853 um^2.

The top takes 4,853 um^2 more than its 8,000 um^2 budget: trim_dac is half as tall as out_core
beside it, and the space left above it (about 155 x 55 um) holds only the start-up, the VBP
capacitor (about 930 um^2) and the spine's runs. The macro stays within its 72,000 um^2 because the
blocks came in 13,614 um^2 under theirs.

## Pins

From `lef/cgm_bias.lef` (Magic's `lef write`); positions in um from the macro's lower left corner,
at the pin's centre line:

| pin | edge | layer | position | width |
|---|---|---|---|---|
| VDD | top | met3 | the whole edge, x 0 to 286.2 | 1.75 |
| VSS | bottom | met1 | the whole edge, x 0 to 286.2 | 1.0 |
| IOUT1 | bottom | met3 | x 8.31 | 0.4 |
| IOUT2 | bottom | met3 | x 35.31 | 0.4 |
| IOUT3 | bottom | met3 | x 62.31 | 0.4 |
| IOUT4 | bottom | met3 | x 89.31 | 0.4 |
| TRIM2 | bottom | met2 | x 160.655 | 0.3 |
| TRIM1 | bottom | met2 | x 183.855 | 0.3 |
| TRIM5 | bottom | met2 | x 201.055 | 0.3 |
| TRIM0 | bottom | met2 | x 207.055 | 0.3 |
| TRIM4 | bottom | met2 | x 224.255 | 0.3 |
| TRIM3 | bottom | met2 | x 247.455 | 0.3 |
| EN | right | met3 | y 109.3 | 0.4 |
| OUTOK | right | met3 | y 92.965 | 0.4 |
| PGOOD | right | met3 | y 180.0 | 0.4 |

The trim pins come out in the DAC's order of switches, which its common-centroid array sets. Every
other shape of the macro is under an obstruction in the LEF (Magic's `lef write -hide`).

## The top's wire loads

The models configuration (`signoff/cgm_bias.toml`) still simulates `netlist/cgm_bias.spice` as a
schematic over the blocks' extractions, so the top keeps a marked wire-load section, with each net's
share of the wiring that no block's extraction holds: the net's capacitance in the whole macro
extracted flat less its capacitance in each block that has it as a port (`make wire-loads`,
`cgmbias/wireload.py`, on commit a92ddf4):

| net | to VDD (fF) | to VSS and all else (fF) |
|---|---|---|
| VBP | 21.5 | 64.9 |
| VBPC | 0.83 | 19.3 |
| VBN | 0.03 (left out) | 17.4 |
| VBNC | 0 | 0.03 (left out: the top does not wire it) |
| PD | 3.09 | 58.1 |
| IREF | 1.04 | 7.58 |

Each was 20 fF to VSS before the drawing (IREF had none). With them, the models configuration's
psrr at tt reads 0.0460 uA (`signoff sim signoff/cgm_bias.toml psrr --corner tt`, commit 2640029),
against 0.0397 uA with the estimates; the whole macro extracted flat reads 0.0442 uA (`signoff sim
signoff/cgm_bias_macro.toml psrr --corner tt`, commit 0ca4138).

With the diagnostic mode drawn (`make wire-loads` on commit 0d488f9) the top's shares read, to VDD
and to VSS and all else: VBP 21.53 and 65.55 fF, VBPC 0.83 and 19.47, VBN 0.03 and 17.48, PD 3.43
and 58.09, IREF 1.18 and 7.92 (its run now crosses the AND's VDD and VBP risers), and PGOOD, new,
4.90 and 17.34 fF (pgood to out_core's AND; OUTOK, which joins no two blocks, is not listed). The
schematic's wire-load section held the figures of a92ddf4 above until the next run's figures
replaced them.

With PGOOD's delay and MOD drawn in out_core (`make wire-loads` on commit 73722e4), to VDD and to
VSS and all else: VBP 21.60 and 65.67 fF, VBPC 0.83 and 19.47, VBN 0.04 and 17.47, VBNC 0.00 and
0.03, PD 4.35 and 57.98 (PD's new m3 run inside out_core passes 3.6 um above trim_dac's n-tap
ring, VDD, at y 63), IREF 1.16 and 8.02, PGOOD 4.91 and 17.33 fF. These are the figures of the
schematic's wire-load section (netlist/cgm_bias.spice), rounded to three digits.

## Checks

With pgood's capacitor across its divider, no capacitor on NG and its wider pull-up (commit
8351962, pgood's box unchanged), in the whole CI run (`.ci/run` on a clean clone): `signoff run
signoff/cgm_bias_macro.toml` says SIGNOFF PASS (DRC, LVS, extraction, the LEF check, the committed
LEF, the row, the layout fault; area 63,107 um^2); the LEF built equals the committed one,
unchanged. psrr_macro read 0.049 / 0.057 / 0.050 uA (tt / slow / fast, the worse of code 32 and the
trimmed code), limit 0.2 uA pk-pk.

With out_core's delay capacitor MDC an nfet on VSS, W 10 L 14 (commit fec22cd): `signoff run -j 2
signoff/cgm_bias_macro.toml` says SIGNOFF PASS (DRC, LVS, extraction, the LEF check, the
committed LEF, the row, the layout fault; area 63,107 um^2); the LEF built equals the committed
one, unchanged. psrr_macro read 0.049 (tt, at the trimmed code 30; 0.046 at code 32), 0.057
(slow, at the trimmed code 54; 0.044 at code 32) and 0.051 uA (fast, at code 32; 0.040 at the
trimmed code 7), limit 0.2 uA pk-pk.

With PGOOD's delay drawn as one narrow source (MD1, W 0.42 L 20; design note 62; commit
6ef1c2a): `signoff run -j 2 signoff/cgm_bias_macro.toml` says SIGNOFF PASS (DRC, LVS, extraction,
the LEF check, the committed LEF, the row, the layout fault); the LEF built equals the committed
one. psrr_macro read 0.048 (tt, at the trimmed code 30; 0.045 at code 32), 0.057 (slow, at the
trimmed code 54; 0.044 at code 32) and 0.049 uA (fast, at code 32; 0.039 at the trimmed code 7),
limit 0.2 uA pk-pk: the part trims at slow again.

With PGOOD's delay and MOD drawn in out_core (commit 73722e4): `signoff run -j 2
signoff/cgm_bias_macro.toml --out build/signoff-layout/cgm_bias_macro` says SIGNOFF PASS (DRC,
LVS of the whole macro, extraction, the LEF check, the committed LEF, the row, the layout fault;
area 63,107 um^2). psrr_macro read 0.048 (tt, at the trimmed code 30), 0.043 (slow, code 32 only)
and 0.050 uA (fast, code 32; 0.039 at the trimmed code 7), limit 0.2 uA pk-pk; at code 32 0.045
at tt. At slow the production procedure refused the part on the whole macro extracted (the summed
current read 64.757 and 64.799 uA at 40 and 55 us, 0.065 % apart, against 0.05 %: not settled),
so the row ran at code 32 alone; in the run on 0d488f9 it trimmed to code 54 there.

With the diagnostic mode, before the delay (out_core's AND and the macro's PGOOD and OUTOK runs, commit 0d488f9):
`signoff run -j 2 signoff/cgm_bias_macro.toml --out build/signoff-layout/macro` says SIGNOFF PASS
(DRC, LVS of the whole macro, extraction, the LEF check, the committed LEF, the row, the layout
fault). psrr_macro read 0.047 (tt, at the trimmed code 30), 0.055 (slow, code 54) and 0.049 uA
(fast, code 32), limit 0.2 uA pk-pk; at code 32 0.044, 0.042 and 0.049 uA.

Before the mode, from the whole CI run (`.ci/run` on a clean clone, `make test`) on commit
9842c04: `signoff run signoff/cgm_bias_macro.toml` says SIGNOFF PASS.

- DRC: no violation in KLayout's deck or in Magic's full rules, on the whole macro (the blocks'
  GDS are placed as written: Magic reads them read-only).
- LVS: the flat extraction of the whole macro matches the top (build/layout/cgm_bias_lvs.spice)
  with its five blocks' files. The layout fault `macro_vbpc_on_vbp` (tests/faults/, a patch of
  this script: VBPC's riser lands on trim_dac's VBP bus at the array's top edge) is refused by
  LVS.
- LEF: the check passes (size, each pin on its own net's metal, all other metal under an
  obstruction); the committed `lef/cgm_bias.lef` equals the one just built.
- Area: 63,107 um^2.
- The row psrr_macro, output ripple with 100 mV pk-pk at 1 MHz on VDD, on the whole macro
  extracted flat (the benches find each output cell by its nets: IOUTk, and VBP as M7's gate net):
  0.044 (tt), 0.052 (slow), 0.045 uA (fast), limit 0.2 uA pk-pk. The models configuration's psrr
  row, the top as a schematic with the wire loads above over the extracted blocks, read 0.046,
  0.055 and 0.047 uA in the same run.
