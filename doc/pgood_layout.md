# pgood layout

The power-good detector (`netlist/pgood.spice`: the VDD divider against a core-made reference, the
core-in-regulation check, the core-free hold-low, the NAND stack and the output inverter) is drawn
by `layout/pgood.tcl`, a Magic script that takes every device from the kit's generators and writes
the placement and the wires itself. `make layout` runs it into `build/layout/pgood.gds`; the
configuration `signoff/pgood.toml` checks that GDS (DRC in KLayout and Magic, LVS against the
schematic, extraction) and simulates the extracted block on one row, with the core and the
start-up as schematic fixtures.

![pgood layout](pgood_layout.png)

The picture is generated: `make layout-png` draws it from the GDS with `layout/plot_layout.py`
(KLayout's Python module); it is not edited by hand.

## Floor plan

76.9 x 101.9 um, the GDS's bounding box (7,839 um^2, the sign-off's area figure, thick-oxide layer
included), against the plan's budget of 10,000 um^2. The script prints the same figure. Devices
sit in four rows that face two routing channels, and the resistors fill the lower part:

- y 101: the VDD n-tap strip (m1 rail).
- P row 1, y 91 to 100, n-well on VDD, gates down: XPM and XPO (W 8, L 20) side by side, the
  pull-up stack XU2 over XU1 (W 0.84, L 20, their far ends 2.0 um apart), XPDS.
- Channel 1, y 86 to 91: m3 tracks VBN, OK, NM, PD, DTOP, NG, VSS.
- N row 1, y 80 to 85, gates up: XON, XOM1 and XOM2 (W 5, L 20) under XPM, XPO and the pull-up
  stack; XCB.
- y 79: the VSS tie strip between the two NMOS rows.
- N row 2, y 68 to 78, gates down: XRFN, the load mirror XNA and XNB side by side, XCA, the NAND
  stack XSA, XSB, XSH, XSR, XSV in series order (its inner nets S1 to S4 joined in m1 beside the
  VSS strip), XHY, XON2.
- Channel 2, y 58 to 66: m3 tracks VBP, NDIV, VREF, NA, CO, PGOOD, PD, NG, OK, VBN, NHY.
- P row 2, y 48 to 57, gates up: the comparator pair in its own n-well on TS (below); 2 um on, an
  n-well on VDD with the tail XT and the reference source XRFP, four W 1, L 10 units each with
  their gates joined in poly (as the kit's generator stacks them) and their drains and sources
  joined in m2, and XOP2. Each well has its n-tap strip under it (TS, VDD).
- y 2 to 46: XROK (res_high_po at W 1.41, 21 legs of 38.92 um) and beside it the VDD divider;
  over the divider's top part XRA, between the DTOP and NDIV runs, the MIM capacitor XCFF (18 x
  22.2 um, as the kit's generator draws it): its bottom plate's m4 strip lies on the NDIV run, its
  top plate (m4) is joined to the DTOP run beside it. Under it lie only XRA's poly legs.
- y 0: the VSS tie strip.

Wiring: li into the tie strips, m1 device stubs and gate stubs, m2 from drains and sources to the
channels (out past the row's edge, then sideways), m3 channel tracks, m4 for the runs between the
channels (PD, OK, VBN, NG), down to the resistors (DTOP, NDIV, NHY, NRS) and for VDD and VSS
between their strips. Ports are labelled in the top cell: VSS (m1, bottom rail), VDD (m1, top
rail), VBN and PD (m3, left edge, channel 1), VBP (m3, left edge, channel 2), PGOOD (m3, right
edge, channel 2). Only VSS taps the substrate; TS and VDD tap their own n-wells.

## Matching

- **The comparator pair XPA/XPB**: each is four fingers of W 5, L 2, all with the drain on the
  left, in one row `D A B B A A B B A D` at a pitch of 3.2 um, so both centroids are the row's
  centre and each device sees the same first-order gradient along the row. A dummy finger at each
  end has gate, drain, source and body on TS (LVS drops them as shorted), so every active finger
  has a finger on each side. Drains and sources go straight down to three m2 tracks under the row
  (CO, NA, TS, in that order from the row), gates straight up into channel 2; the pair's n-well is
  its own, tapped on TS, since its body is its common source.
- **The NM/OK mirror XPM, XPO**: side by side in P row 1 with the same orientation (drain left,
  source right), their gates joined on the NM track; the (b) strips XON and XOM1 lie under them.
- **The divider XRA, XRB, XRC**: one serpentine of 40 legs of the kit's 0.35 um width, all 32.89
  um long at one pitch (0.83 um), drawn as three generator instances that continue each other's leg
  pitch: XRA legs 0 to 23, XRB 24 to 38, XRC leg 39. Its taps are the instances' end contacts:
  DTOP at leg 0 (bottom), NDIV across legs 23 and 24 (bottom), NHY across leg 38 (top) and XRC's
  top, VSS at XRC's bottom. The ratio is set by leg counts, 24 : 15 : 1.
- **XROK** beside the divider, its top end (NRS) joined by m4 to XON's source, its bottom on VSS.

The generator's serpentines extract shorter than legs times leg length (the bends): XRA 788.19 um
(24 legs), XRB 491.01 um (15), XRC 32.89 um (1 leg), XROK 799.92 um (21 legs of 38.92); the
schematic carries these lengths. The divider's ratios as drawn: (RB + RC)/(RA + RB + RC) = 0.3993
(designed VREF/2.5 V: 0.4) and RB/(RA + RB) = 0.3838 (VREF/2.6 V: 0.3846).

## XROK's width (design review R2)

The core's R (bm_core XR1) is now res_high_po at W 2.85; XROK stays at W 1.41, for area. The same
184 kOhm at W 2.85 is L 1618.62, a serpentine of about 5,700 um^2 (the kit's generator, 21 to 40
legs) against XROK's 1,740 um^2 now: by area alone the block would grow from 7,839 to about 11,800
um^2, over its 10,000. The trip fraction of check (b) (the copy current at which OK falls, against
its running value; `signoff sim signoff/crossings/crossings.toml pgood_ok_trip --corner
tt,slow,fast,ff_hot_3v0,ss_rlow_hot`, schematic, commit 02ca47c):

| corner | XROK W 1.41 (drawn) | XROK W 2.85, L 1618.62 (working tree only) |
|---|---|---|
| tt | 0.605 | 0.605 |
| slow | 0.737 | 0.732 |
| fast | 0.504 | 0.507 |
| ff, res and cap low, 125 C, 3.0 V | 0.513 | 0.517 |
| ss, res and cap low, 125 C, 3.0 V | 0.542 | 0.538 |

In the sign-off's model set res_high_po is one scalable model (the same sheet value and corner
spread at every width), so only the end resistance and a 0.011 um etch term at ss and ff tell the
widths apart. The kit's per-width models (res_high_po_1p41, _2p85) move R_OK/R by +0.67 / -0.90 %
at res high / low with XROK at W 1.41, against +0.12 / -0.16 % at W 2.85 (from their corner terms,
not simulated): about 1 % of the trip fraction, whose mismatch sigma is about 5 %.

## Figures

From `signoff run signoff/pgood.toml` in the whole CI run on commit 8351962, verdict SIGNOFF
PASS; the wire capacitances are read from the extracted netlist that run wrote
(build/signoff/pgood/netlists/pgood.spice).

- DRC: no violation in KLayout's deck or in Magic's full rules. LVS: 30 devices and 23 nets match
  uniquely (the pair's and the stacks' fingers merged, the two dummies dropped as shorted). Area
  7,839.2 um^2 (budget 10,000).
- The row pgood_rise, the VDD at which PGOOD first exceeds VDD/2 on a 1 ms ramp from 0 V, limit
  2.3 to 2.9 V (bench `benches/pgood_rise.sp`: pgood extracted, with bm_core, startup and the top's
  VBP capacitor as schematic fixtures, all powered by the ramp, EN tied to VDD); the same bench
  prints the falling trip on the 1 ms fall that follows (no row):

  | corner | rising | falling |
  |---|---|---|
  | tt (27 C, 3.3 V) | 2.596 V | 2.506 V |
  | slow (ss, res and cap high, -40 C, 3.0 V) | 2.672 V | 2.573 V |
  | fast (ff, res and cap low, 125 C, 3.6 V) | 2.621 V | 2.537 V |

  Over -40, 27 and 125 C at each of the three corners (`signoff sim signoff/pgood.toml pgood_rise
  --corner tt,slow,fast --at temp=-40,27,125` on the same drawing): rising 2.49 to 2.67 V,
  falling 2.41 to 2.57 V, hysteresis 0.08 to 0.10 V.
- Wire capacitance from the extraction (Magic, capacitance only; each figure is the sum of the
  net's coupling capacitors to every other net), against the 5 fF that the schematic held on each
  internal net before the drawing:

  | net | wiring | where |
  |---|---|---|
  | NG | 19.1 fF | 3.7 fF of it to VDD (NG has no capacitor to VDD: design note 65) |
  | NDIV | 68.3 fF | the divider's tap: m4 from the resistors to channel 2, the pair's four gates, and XCFF's plates beyond its 0.81 pF, 36.5 fF of it to DTOP |
  | VREF | 27.0 fF | the pair's four B gates, XRFN, XSR and XRFP's drains |
  | CO | 17.5 fF | the pair's B drains, XNB, XCA, XSA's gate |
  | OK | 22.8 fF | from channel 1 to channel 2 in m4 |
  | PD | 17.7 fF | both channels and the left-edge pin; startup's side adds 7.5 fF |
  | PGOOD | 5.9 fF | from the drivers to the right edge; to NG 1.1 fF |

  and TS 57.8 fF (the pair's sources, its n-well tap and XT's drains), NM 27.9 fF; all wiring
  457.6 fF. NDIV sees about 0.3 MOhm from the divider: with XCFF its time constant is about 0.3
  us, which lets the tap lead a fast fall (netlist/pgood.spice) and is negligible against the row's
  1 ms ramps.

## In the macro

`signoff/cgm_bias.toml` simulates pgood extracted (its layout key), with out_core and startup
extracted too. The whole `signoff run -j 2 signoff/cgm_bias.toml` on commit 9179cee: SIGNOFF
PASS, 18 of 18 rows. Against the README's CI run on 8423998 (pgood schematic): pgood_time 7.60
to 9.94 us, worst at slow (7.50 to 9.62), pgood_floor 2.502 to 2.567 V, least at tt (2.51 to
2.57), pgood_dropout 0.82 % at most (0.80), function_tt 20.465 uA (20.47).

## A failure met on the way

With PGOOD's m3 track running 33 um beside NG's, the first extraction read PGOOD to NG 3.65 fF, and
the startup bench's pgood_floor read 0.000055 V at tt (`signoff sim signoff/cgm_bias.toml startup
--corner tt`, pgood extracted, on commit 19b4128 with pgood's layout key added in the working tree):
in the first nanoseconds the supply rings by about 2 mV at 2.3 GHz (1 Ohm and 5 nH against the
macro's capacitance), PGOOD followed it by about 9 % with a small phase lead, and at one sample
just past a zero crossing PGOOD read 35 uV against VDD 60 uV, above VDD/2. Moving PGOOD's track
beside tracks that end far to its left and its pin to the right edge cut PGOOD to NG to 1.1 fF: the
largest PGOOD/VDD over the first 50 ns then read 0.12, and pgood_floor 2.502 V at tt (commit
9179cee). The margin rests on a ratio of two signals of a few millivolts; the bench reads PGOOD
as high wherever it exceeds VDD/2 from VDD = 0, as the plan defines it.
