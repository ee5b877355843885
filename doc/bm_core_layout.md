# bm_core layout

The cascoded beta-multiplier core (`netlist/bm_core.spice`) is drawn by `layout/bm_core.tcl`, a
Magic script that takes every device from the kit's generators and writes the placement and the
wires itself. `make layout` runs it into `build/layout/bm_core.gds`; the configuration
`signoff/bm_core.toml` checks that GDS (DRC in KLayout and Magic, LVS against the schematic,
capacitance-only extraction) and simulates the extracted core on one row, core_start.

![bm_core layout](bm_core_layout.png)

The picture is generated: `$PYTHON_EXE layout/plot_layout.py build/layout/bm_core.gds
doc/bm_core_layout.png` (`make layout-png` draws every drawn block) from the GDS; it is not edited
by hand.

## Floor plan

189.8 x 96.6 um, the GDS's bounding box: 18,341 um^2 (the sign-off's area figure), against the
plan's budget of 28,000 um^2. The devices take 6,480 um^2 (M1, the four M2, the PMOS units, R
and the small devices), 8,242 um^2 with the two dummy MOS and the two dummy resistor strips.

- Bottom, y -2 to 41 um, x 1 to 155: M1 and the four M2 in one row between two dummies, with a
  substrate tie strip between neighbours and at both ends; right of it, x 155 to 176, R (a
  serpentine of four legs) between two dummy strips, in its own tap ring.
- Above it, channel B: the N2, N1 and VBN tracks (m3), then the small NMOS row (y 44 to 66):
  MNC1 and MNC2 side by side, MNBD and MNB side by side, MDN, MSD, the MNS1..3 stack, MIN and the
  three PD pull-downs, between two tie strips.
- Channel A (y 66 to 72): the PD, PDB, VBNC, NBN, VBPC, VBN, VBP and P1 tracks; the five ports PD,
  VBNC, VBPC, VBN and VBP are labelled on their tracks at the left edge.
- Top (y 72 to 95): the PMOS array, fifteen columns of eleven W 1, L 10 units, with MPA, MPS, MIP
  and MPDP at its right end, all in one n-well with an n+ ring on VDD; the VDD track (m3, port
  VDD) along the top.

Wiring: m1 for device stubs and tie strips, m2 for vertical exits and the PMOS columns' straps, m3
for the horizontal tracks. Ports are labelled in the top cell: VDD (m3), VSS (m1, the strap on the
left edge that joins the tie strips), PD, VBP, VBPC, VBN, VBNC (m3). Only VSS taps the substrate;
every PMOS body is the n-well on VDD, as in the schematic.

## Matching

**M1 and M2.** One row of seven W 40, L 20 fingers at a 22 um pitch, all with the drain on the left,
a tie strip between every two neighbours and at both ends (Magic's LU.2 asks for every N diffusion
within 15 um of a tap; the 40 um fingers with taps only above and below failed it):

| position | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| device | D | M2 | M2 | M1 | M2 | M2 | D |
| source | VSS | S2 | S2 | VSS | S2 | S2 | VSS |

M1 is the centre, so the four M2's centroid is M1's, and every active finger has a finger of the
same size on each side. Each dummy has gate, drain, source and body on VSS (drain and source in li
into the tie strip, the gate pad strapped to the source column). The gates meet on the VBN track
of channel B, joined to channel A's VBN track by one riser; the drains go up to N1 and N2, the M2
sources down to the S2 track, which runs under the row to R.

**PMOS array.** Each column is one generator cell of eleven units stacked, gates joined in poly
and, along the bottom contact strips, in m1 (one bar on VBP, one on VBPC); drains (left) and
non-VDD sources go down to channel A in m2 straps, VDD sources up to the VDD track:

| column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| device | MPB | MP1 | MP2 | MP1 | MP2 | MP2 | MP1 | MP2 | MP1 | MPN | MPC1 | MPC1 | MPC1 | MPC1 | MDP |

MP1 and MP2 (44 units each) are interdigitated by columns, 1 2 1 2 2 1 2 1: both centroids lie at
the middle of the eight columns in x, and every column is full in y.
The bias units on VBP (MPB, MPN, 11 each) stand at the two edges of that group, so every MP1 and
MP2 column has a column of the same units on each side; MPC1 (44 units, on VBPC) is beside them,
between MPN and MDP (11 units, the right edge).

**R.** The kit's res_high_po of 2.85 um width, drawn as a serpentine of four legs of 27.94 um at
a 3.33 um pitch, between two straight dummy strips of the same width at the same spacing and as
long as an outer leg with its bend (both ends on VSS); the snake's two ends are at the bottom: S2
(left leg) and VSS (right leg).

**MNBD and MNB** side by side, each two fingers of W 20, L 5 with the drain in the middle; their
four gate pads are joined (NBN). The rest is plain.

## Figures

From the whole run `signoff run -j 2 signoff/bm_core.toml` on commit e0f6e3f (after `make
layout`), verdict SIGNOFF PASS; the wire capacitances are read from the extracted netlist that run
wrote (build/signoff/bm_core/netlists/bm_core.spice).

- DRC: no violation in KLayout's deck or in Magic's full rules. LVS: 26 devices (after parallel
  devices merge; 194 drawn) and 7 ports match; the two dummy MOS and the two dummy resistors are
  dropped as shorted. Area 18,341 um^2 (budget 28,000 um^2).
- R is extracted as sky130_fd_pr__res_high_po_2p85 with l = 105.85 um (schematic: res_high_po,
  W 2.85, L 105.84). One leg's length moves on a 0.005 um grid, the extracted length in 0.02 um
  steps, so 105.85 is the nearest the drawing gives; in the sign-off's model set the 2.85 um device
  is the same res_high_po at W 2.85, and M1's final current reads 0.018 % lower extracted than
  schematic at tt (below). Magic's extraction of the snake is not monotonic in the leg length:
  legs of 27.93 and 27.945 um extracted as 43.32 and 102.08 um (trial extractions of the
  generator's cell alone), so the length is read from the whole block's extraction.
- Wire capacitance from the extraction (Magic, capacitance only; each figure is the sum of the
  net's coupling capacitors to every other net), against the 5 fF that the schematic held on N1,
  N2 and S2 before the drawing (the top's 20 fF on VBP and VBN stay in netlist/cgm_bias.spice, for
  the wires between blocks):

  | net | wiring | largest parts |
  |---|---|---|
  | VBP | 236.5 fF | 182.4 to VDD: about 16 fF a column is the gate's poly between the units, over the n-well (a trial extraction of one column cell) |
  | VBN | 153.3 fF | 53.1 to VSS, 21.7 to VBPC, 21.4 to N2, 17.5 to S2 |
  | N1 | 22.7 fF | |
  | N2 | 49.3 fF | 21.4 to VBN, 19.2 to VSS |
  | S2 | 46.2 fF | 25.6 to VSS, 17.5 to VBN |

  All wiring 1,163 fF (the sign-off's wiring figure), VBPC 139.7 fF, P1 61.8 fF.
- The row core_start (bench `benches/core_start.sp`: VDD steady, EN rising at 2 us through the
  start-up block, VBP decoupled by the top's 2 pF MOS capacitor; M1's current read from a bench
  replica whose gate and drain copy VBN and N1), limit 5 us, from PD falling through VDD/2 to M1's
  current within 1 % of its final value:

  | corner | extracted | M1's final current | schematic | M1's final current |
  |---|---|---|---|---|
  | tt | 2.46 us | 9.7953 uA | 2.38 us | 9.7971 uA |
  | slow | 2.35 us | 5.4632 uA | 2.28 us | 5.4641 uA |
  | fast | 2.08 us | 19.2327 uA | 1.95 us | 19.236 uA |

  Extracted: the whole run above. Schematic: `signoff sim -j 2 signoff/bm_core.toml core_start
  --corner tt,slow,fast --schematic` on the same commit. The drawn wiring adds 0.07 to 0.13 us.
- In the macro (`signoff/cgm_bias.toml` with bm_core's layout key, out_core and bm_core
  extracted, the other blocks schematic), `signoff sim -j 2 signoff/cgm_bias.toml function
  --corner tt` on commit e0f6e3f: each output 20.4618 uA and the supply 64.444 uA at code 32,
  against 20.4654 uA and 64.455 uA with the core schematic (`signoff sim signoff/cgm_bias.toml
  function --corner tt` on commit f26ab8d).
  `signoff sim -j 2 signoff/cgm_bias.toml trim --corner tt` on e0f6e3f: code 30, worst output
  after trim 0.088 %; over 20 mismatch samples 0.32 to 0.99 % (sample 5), codes 28 to 32. The
  drawn PMOS groups are separate units, each with its own mismatch draw, where the schematic's
  `m=44` device had one draw scaled by 1/sqrt(44): the same statistics, other samples.

## The planted layout fault

`tests/faults/bm_core_m2_source_on_vss.patch` changes the M row's table of source nets so that
the outer M2 on the right (position 5) has its source in li into the tie strip, on VSS, instead of
on S2: that finger bypasses R. The configuration's [[fault]] rebuilds the layout (`make layout`)
and LVS refuses it (16 nfet groups in the layout against 15 in the schematic, VSS with one nfet
source too many; the whole run on commit e0f6e3f).
