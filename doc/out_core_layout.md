# out_core layout

The output core (`netlist/out_core.spice` with its four `rc_cell` instances, each with its window
detector, the AND that makes OUTOK, PGOOD's delay into it and MOD, which pulls OUTOK low on PD) is
drawn by
`layout/out_core.tcl`, a Magic script that takes every device from the kit's generators and writes
the placement and the wires itself. `make layout` runs it into `build/layout/out_core.gds`; the
configuration `signoff/out_core.toml` checks that GDS (DRC in KLayout and Magic, LVS against the
netlists, extraction) and simulates the extracted core alone on one row.

![out_core layout](out_core_layout.png)

The picture is generated: `make layout-png` draws it from the GDS with `layout/plot_layout.py`
(KLayout's Python module); it is not edited by hand.

## Floor plan

142.1 x 115.9 um, the GDS's bounding box (16,476 um^2, the sign-off's area figure; run below),
against the plan's "about 120 x 120 um". The diagnostic mode added 22.5 um of width: the AND sits
right of the right column, x 112 to 134 um, y 10 to 37 um, where the macro leaves room above
trim_dac, so the box grew by 2,608 um^2 for a region of about 22 x 27 um; the window detectors fit in the
cells' own area. PGOOD's delay and MOD added nothing to the box: they fill what it already held
free, x 105 to 134 um above the AND and beside RF, up to the array's top edge. Before the mode (commit f23019c) the core was 119.6 x
115.9 um, 13,868 um^2. The two dummy rows of the mirror array cost 17.7 um of height (2,113
um^2): the drawing without them (commit 294ca2a) was 11,755 um^2.

- Top left, x -8 to 86 um, y -18 to 60 um: MIN and the four M3 in one array of six rows (four
  active between two dummy rows), in a VSS tap ring.
- Top right, beside the array's middle: RF, a res_high_po serpentine of the kit's 0.35 um width
  (8 legs), over MCF (W 18, L 18) over MPDG, each in the tap ring that its generator draws.
- Middle: the four cells' NMOS (M5, MPX, M4, MPD, MCC, in that order) in one row over one tie
  strip, 27 um a cell, each cell the same drawing shifted; the cells hang at fixed distances from
  the array ring's bottom side.
- Bottom: each cell's M7, eleven W 1, L 10 units stacked with their gates joined in poly, in its
  own n-well with an n+ ring on VDD, and beside it the cell's detector pfets; the VBP bus (m1)
  above them and the VDD bus (m2) below, both run on past cell 4 to the AND's risers.
- Right of the right column, x 112 to 134 um: the AND and MOD (below), with PGOOD and OUTOK on
  the right edge; above them PGOOD's delay, its capacitor MDC on top, y 46 to 58 um, and its
  L 20 pfet MD1 standing between RF and the AND in an n-well of x 106 to 110 um.

Wiring: m1 for device stubs and VSS ties, m2 horizontal tracks, m3 vertical risers, m4 for the
four X jogs under the array, the four flags F1..F4 to the AND, and VDD, VBP and PD where they rise
past the macro's IREF run. Ports are labelled in the top
cell: VSS (m1, the array ring), IREF (m3), PD (m2), VBP (m1), VDD (m2), IOUT1..4 (m3, bottom
edge), PGOOD (m3, right edge, y 36.4 um) and OUTOK (m3, right edge, y 34.4 um). Only VSS taps the
substrate.

## The window detectors and the AND

Each cell's detector is drawn in the cell's own 27 um, the same drawing in every cell:

- MDL (W 0.7, L 10) and MDH (W 0.42, L 10), the replicas of M4, lie directly over M4, centred on
  it, with M4's orientation (drain left, gate pad on top): M4's X stub runs up through both gate
  pads, so the three gates are one stub. Their sources reach VSS through MPD's source column (li
  into the tie strip); their drains, NL and NH, leave in m2 to two m3 risers beside the G riser.
  MPX's and MPD's gates, which reached PD over that place in m1, now rise to PD's track in m3.
- MSH and MFD hang under the NMOS row's tie strip (their gate pads below, the strip their
  substrate tie), right of the cell's lower channel.
- MLS and MFS (W 1, L 20), MHS (W 1, L 10) and MSL (W 1, L 1) stand turned 90 degrees in the 14
  um between the cell's M7 group and the next, in an n-well merged with M7's (tapped by M7's
  ring): sources on the VDD bus, gate pads run up to the VBP bus, drains at the top.
- F leaves each cell in m4 on a track of its own (F1 lowest), east under the cells to four m4
  risers beside the right column.

The AND: an NMOS row over its own tie strip (the stack MA4, MA3, MA2, MA1 (W 2, L 1), MAP from
VSS up to NO, each mirrored so that its drain meets the next one's source in m1; MON beside it),
and above it an n-well on an n-tap strip with MAR (W 1, L 20, lying), MAQ and MOP. F1..F4 come up
in m4 and turn onto the stack's gates, the leftmost device on the highest track; VDD and VBP come
up in m4 past the macro's IREF run (m3, y -5 um) and then in m3 under the F tracks. NO, PGOOD and
OUTOK are wired in m2 and m3 inside the AND; PGOOD and OUTOK leave in m3 at the right edge. MOP
(W 0.42, L 8) lies right of MAQ, its drain 0.8 um from OUTOK's riser.

MOD (W 30, L 0.5) is six fingers of W 5 beside MON on the NMOS row's strip: the outer columns and
every second one go into the strip (VSS), the three between them join OUTOK's riser in m2, 5 um
away, so its drain adds little to OUTOK. Its gate pads are joined in m1 at the top, where PD
arrives: PD leaves the end of its m2 track (beside MPDG) in m4 up past the macro's IREF run, as
VDD and VBP do, and crosses under the NMOS row in m3 at y 8 um.

PGOOD's delay lies above the AND:

- MD1, the delay's source, is one narrow unit (W 0.42, L 20: little channel charge to give back
  into VBP as DL reaches VDD, see the schematic and the design notes). It stands turned 90
  degrees in its own n-well in the 7 um between RF and the AND's well, its gate pad on the VBP
  riser, which goes on up from MAR's gate. VDD reaches its upper end (source) on an n-tap strip
  above it; DL leaves its lower end (drain) in m2 up beside it. Its contact columns are 0.42 um
  wide, so each via lands on an m1 pad that reaches away from the gate pad. A second n-tap strip
  under its lower end keeps every p-diffusion within 15 um of a tap. (Until commit 6ef1c2a two W 1,
  L 20 units in series stood there, their gate pads facing each other, joined by D1.)
- The AND's n-well grows 3.6 um up over a second n-tap strip (VDD, y 27 um) for MEP (W 1, L 10),
  MFP (mirrored) and MBP, their gate pads up; over them, under a tie strip of their own at y 35.5
  um (VSS from the right column), hang MEN (W 0.42, L 10), MFN, MDR and MBN with their gate pads
  down, each n-device under its pfet, so that one m1 stub makes each inverter's input and one m2
  riser joins its drains: DLB to MFP's and MFN's gates, DLD down the old PGOOD riser to MAP's
  gate, PGB to MDR's gate.
- MDC (W 10, L 14, 140 um^2 of gate), an nfet on VSS in its own substrate tap ring (m1 on its
  bottom side, and from there an m2 drop at x 131.6 um to the n row's tie strip, VSS): drain and
  source down to the ring, its gate pad (DL) on top. DL runs in m2 from MD1's drain up to y 44.7
  um and there to MEP's and MEN's gates, MDR's drain and MDC's gate. Under MDC, at y 45.6 um, one
  m1 run takes VDD from MD1's upper n-tap strip (MD1's source) to the VDD riser at the right
  edge, which also joins the AND's two n-tap strips. (Until commit fec22cd MDC was a pfet on VDD,
  W 12 L 16, in an n-tap ring whose bottom side carried that run: referred to VDD it dragged DL
  below VSS as VDD fell; see the schematic and design note 63.)
- PGOOD comes from its pin in m3 to MBP's and MBN's gates and down at x 115 um to MAQ's.

## The mirror array

Each of MIN and the four M3 (W 28, L 12) is four fingers of W 7, L 12, all with the drain on the
left. Four active rows (0 to 3) of five fingers lie between a dummy finger at each end of every
row; every active row holds one finger of each device, and the four outputs form a Latin square
over the four side columns (MIN takes the middle column). A full dummy row of seven fingers of the
same size and pitch (13.0 um by 13.6 um) lies below row 0 and above row 3:

| row \ column | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| 4 | D | D | D | D | D | D | D |
| 3 | D | 2 | 1 | M | 4 | 3 | D |
| 2 | D | 3 | 4 | M | 1 | 2 | D |
| 1 | D | 4 | 3 | M | 2 | 1 | D |
| 0 | D | 1 | 2 | M | 3 | 4 | D |
| -1 | D | D | D | D | D | D | D |

So every device's centroid is the array's centre, and the four outputs see the same second-order
gradients in x and in y (each has one finger in each row and one in each side column). Every
dummy (the 8 row ends and the 14 fingers of the dummy rows) has gate, drain, source and body on
VSS: drain and source in li into the tie strip under its row, the gate pad strapped in m1 to the
source. Under every row lies a substrate-tie strip at the same distance (the lower dummy row's is
the ring's bottom side), so every active row has a row of fingers above and below it, with the
same tie strip and the same channel between: in diffusion, poly and taps each active finger sees
the same surroundings, and each side column's finger has a dummy finger on its outer side. What
still differs between rows is metal only: the channel under row 0 holds no gate tracks (the dummy
row below has none), and the channel under the upper dummy row holds only row 3's IREF and GL
gate tracks.

Gates: MIN's gate is IREF (with its drain, the diode) and the M3 gates are GL, on the far side of
RF, so two gate buses run through the array: in the channel above each row an IREF track and a GL
track, joined only through RF beside the array (IREF and GL risers at its right edge). The
channel below each row holds a wide VSS track for that row's sources (fed from the ring at both
ends) and the drain tracks IREF and X1..X4. Each output's X risers run over the array's middle,
two on each side of the centre of the drains' columns, so that every output's X tracks add up to
the same length (78 um of m2, since the four use the same four columns); the X risers cross the
lower dummy row (equally for the four), and under the array each X jogs in m4, over the ring's
bottom side, to its cell.

## Figures

The drawing with MDC an nfet on VSS, W 10 L 14 (commit fec22cd): `signoff run -j 2
signoff/out_core.toml`, verdict SIGNOFF PASS (DRC, LVS, extraction, the row out_error, the layout
fault); the picture above is `make layout-png` on commit fec22cd.

- DRC: no violation in KLayout's deck or in Magic's full rules. LVS: 83 devices and 11 ports
  match (netgen counts 94 devices, as before, and matches uniquely). Area 16,476 um^2, unchanged
  (MDC's tap ring lies inside the old n-well's place).
- Wire capacitance (the same run's extracted netlist, summed as below): DL 21.4 fF (22.7 before),
  against about 400 fF of MDC; PGOOD 6.7 fF (6.6: MDC's m2 drop to VSS passes 0.6 um from its
  m2), DLB 3.7, DLD 4.4, PGB 2.0, OUTOK 9.7, NO 9.2, PD 39.8 fF, as before; all wiring 1,006 fF
  (1,039: VDD and VSS lose the old ring's coupling).
- out_error: 0.090 % at tt, 0.062 % at slow, 0.168 % at fast, as before.

The drawing with PGOOD's delay from one unit, MD1 at W 0.42 L 20 (commit 6ef1c2a): `signoff run
-j 2 signoff/out_core.toml`, verdict SIGNOFF PASS (DRC, LVS, extraction, the row out_error, the
layout fault); its picture was `make layout-png` on commit 6ef1c2a.

- DRC: no violation in KLayout's deck or in Magic's full rules. LVS matches uniquely (netgen
  counts 94 devices, one fewer than on commit 3a7f87d), 11 ports. Area 16,476 um^2, unchanged.
- Wire capacitance (the same run's extracted netlist, summed as below): DL 22.7 fF (21.1 before:
  its new m2 riser beside MD1, against about 500 fF of MDC), D1 gone; DLB 3.7, DLD 4.4, PGB 2.0,
  PGOOD 6.6 (6.7), OUTOK 9.7, NO 9.2, PD 39.8 fF; all wiring 1,039 fF (1,040).
- out_error: 0.090 % at tt, 0.062 % at slow, 0.168 % at fast, as before.

The drawing with PGOOD's delay and MOD (commit ec72372): `signoff run -j 2
signoff/out_core.toml --out build/signoff-layout/out_core`, verdict SIGNOFF PASS (DRC, LVS,
extraction, the row out_error, the layout fault); the picture was then `make layout-png` on commit
73722e4.

- DRC: no violation in KLayout's deck or in Magic's full rules. LVS: 84 devices and 11 ports
  match. Area 16,476 um^2, unchanged.
- Wire capacitance (the same run's extracted netlist, summed as below): X 43.7, 40.5, 43.5 and
  49.3 fF and G 18.7 to 19.0 fF, F1..F4 25.1, 24.9, 19.2 and 12.1 fF, as before; DL 21.1 fF (its
  m2 run from MD2 to MDC's gate, against about 500 fF of MDC), DLB 3.7, DLD 4.4, PGB 2.0, D1 1.0
  fF; PGOOD 6.7 fF, OUTOK 9.7 fF (MOD's drains and their m2), NO 9.2 fF, PD 39.8 fF; all wiring
  1,040 fF.
- out_error: 0.090 % at tt, 0.062 % at slow, 0.168 % at fast, as before.

The drawing with the diagnostic mode, before the delay (commit 66c677f): `signoff run -j 2 signoff/out_core.toml
--out build/signoff-layout/out_core`, verdict SIGNOFF PASS (DRC, LVS, extraction, the row
out_error, the layout fault); the picture was then `make layout-png` on commit 0d488f9, whose
out_core is the same drawing.

- DRC: no violation in KLayout's deck or in Magic's full rules. LVS: 73 devices and 11 ports
  match. Area 16,476 um^2.
- Wire capacitance (the same run's extracted netlist, summed as below): X 43.7, 40.5, 43.5 and
  49.3 fF for cells 1 to 4, 5.2 to 5.5 fF more than before the mode (M4's X stub now runs on
  through the two replicas' gate pads); G 18.7 to 19.0 fF; the flags F1..F4 25.1, 24.9, 19.2 and
  12.0 fF (their m4 runs to the AND); NL 6.3 to 6.5 fF, NH 7.5 to 7.7 fF; PGOOD 5.9 fF, OUTOK 5.1
  fF; all wiring 929 fF.
- out_error: 0.090 % at tt, 0.062 % at slow, 0.168 % at fast, as before the mode (the bench now
  holds PGOOD high through 1 kOhm and loads OUTOK with 50 fF).

Before the mode, from the whole CI run (`.ci/run`, a clean clone) on commit a168c20, the drawing
with the two dummy rows and M4 at W 3.5 (commit 17ec5cf): `signoff run signoff/out_core.toml`,
verdict SIGNOFF PASS; the wire capacitances are read from the extracted netlist that run wrote
(build/signoff/out_core/netlists/out_core.spice).

- DRC: no violation in KLayout's deck or in Magic's full rules. LVS: 41 devices and 18 nets match
  uniquely (the 22 dummies are dropped as shorted). Area 13,868 um^2.
- RF is extracted as sky130_fd_pr__res_high_po_0p35 with l = 200.03 um (schematic: res_high_po,
  W 0.35, L 200; the match accepts it, and in the sign-off's model set the 0.35 um device is the
  same res_high_po at W 0.35).
- Wire capacitance from the extraction (Magic, capacitance only; device capacitances are in the
  device models; each figure is the sum of the net's coupling capacitors to every other net),
  against the estimate of 5 fF that the schematic held on each cell's X and G:

  | net | cell 1 | cell 2 | cell 3 | cell 4 |
  |---|---|---|---|---|
  | X (M3 drain, M5 source, M4 gate) | 38.5 fF | 35.2 fF | 38.1 fF | 43.9 fF |
  | G (M5 gate, M4 and M7 drains) | 17.4 fF | 17.4 fF | 17.4 fF | 17.3 fF |

  Gate line GL 137 fF, IREF 78 fF (the schematic held 100 fF on each); all wiring 620 fF. The
  drawing before M4's widening (commit fd6626d, `signoff extract`) read X 38.3, 35.0, 38.0 and
  43.7 fF, G 17.0 to 17.1 fF; the dummy rows add 1.0 to 1.5 fF to each X (its m3 riser crosses
  the lower dummy row), and without them (commit 294ca2a) X was 37.1, 34.0, 36.9 and 42.2 fF.
  The devices put about 46 fF on X at tt (the kit models' capacitances at the operating point of
  the schematic bench on commit fd6626d, before M4's widening, which adds to M4's gate: M3 drain
  9.0, M5 source 15.0, M4 gate 21.5, MPX source 0.3 fF), so the drawn X wiring adds 76 to 95 %
  where the plan allowed 10 to 25 %: gm5/C(X) falls from about 1.1 GHz to 0.63 to 0.70 GHz (gm5
  0.355 mS), still 48 times or more the loop's 8 to 13 MHz crossover (the plan asks for the
  crossover at most 0.45 gm5/C(X)). On G the devices put about 160 fF (MCC 138 fF), so its wiring
  adds 11 %. The loop's phase margin on the extracted core is 85.1 to 85.7 deg (the CI run above).
- The row out_error, each output's error against IREF over 1.6 to 3.0 V (bench
  `benches/out_core.sp`: IREF 20 uA from a bench source, VBP from one M7 unit at 0.227 uA, PD
  low), limit 0.2 % (the plan's error budget for systematic Vds and leakage): extracted 0.090 % at
  tt, 0.062 % at slow, 0.168 % at fast (the CI run above). The drawing before M4's widening
  (commit fd6626d) read 0.028, 0.018 and 0.057 %: M4 at W 3.5 lowers X, so M3's drain sits
  further below MIN's (design note on M7's headroom). The bench is a DC sweep without mismatch.

## The planted faults

`tests/faults/outok_flag_tied.patch`, a circuit fault of the diagnostic mode: MA2's gate (output
2's flag in the AND's stack) tied to VDD instead of F2, drawn so in this script (its gate stub
runs up to the n-tap strip, F2's track ends unjoined) and written so in the schematic; LVS still
matches (`signoff extract signoff/out_core.toml out_core` with the patch applied to a copy of
commit 982e6b5, and again, its hunks at their new lines, on copies of commit 73722e4, with the
delay drawn, of commit 6ef1c2a, with its one unit, and of commit fec22cd, with MDC an nfet on
VSS, where its hunks did not move), so only a bench that takes output 2 out of
its window can see it. The
diagnostic mode's detection bench does: `signoff sim signoff/cgm_bias.toml outok_detect --corner
tt` on that patched copy (all five blocks drawn and extracted) reported for both of output 2's
events "OUTOK did not fall within its 15 us" and printed no detection time, so its row is not
met.


`tests/faults/layout_gate_on_iref.patch` takes the gate of output 3's finger in active row 1 to
the IREF track instead of GL. RF carries no DC current, so at DC GL equals IREF and a DC bench
cannot see the slip; the configuration's [[fault]] rebuilds the layout (`make layout`) and LVS
refuses it (28 nfet groups in the layout against 27 in the schematic, IREF with one gate too
many; the whole run on commit fd6626d; the CI run on commit a168c20 passes the same [[fault]]).
