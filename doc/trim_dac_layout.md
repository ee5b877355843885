# trim_dac layout

The trim DAC (`netlist/trim_dac.spice`) is drawn by `layout/trim_dac.tcl`, a Magic script that
takes every device from the kit's generators and writes the placement and the wires itself.
`make layout` runs it into `build/layout/trim_dac.gds`; the configuration `signoff/trim_dac.toml`
checks that GDS (DRC in KLayout and Magic, LVS against the netlist, extraction) and simulates the
extracted DAC alone on one row, dac_law.

![trim_dac layout](trim_dac_layout.png)

The picture is generated: `make layout-png` draws it from the GDS with `layout/plot_layout.py`
(KLayout's Python module); it is not edited by hand.

## Floor plan

155.2 x 60.9 um, the GDS's bounding box: 9,450 um^2, the sign-off's area figure
(trim_dac.area_um2 = 9450.5), against the plan's budget of 11,000 um^2. The devices that carry
current take 2,567 um^2 (`python3 -m cgmbias.area`, the schematic before the drawing), the 24
dummies of the active columns 240 um^2 and the two dummy columns 1,080 um^2.

- Top, y -23.3 to 23.3 um: the array, seven columns of 27 unit cells (x pitch 22.0 um, y pitch
  1.64 um) in one n-well with an n+ ring on VDD, and an n+ strip on VDD between each two
  columns.
- Bottom, y -24 to -37.6 um: the ISUM track; the six bit switches (NMOS, L 1 um, W 1, 1, 1, 2,
  4, 8 um), each under its drain's exit from the array; at the left XSB (one VBP unit in its own
  n-well, joined to the array's) and the pull-down stack (XNB over XQ0 to XQ5, W 1, L 10 um,
  gates joined in poly); at the right MPD (W 20 as four fingers of 5, L 0.5) in its own n-well,
  whose ring (the body) is on ISUM; along the bottom the VSS tie strip.

**The unit cell.** A source (gate VBP) and its cascode (gate VBPC), W 1, L 10 um each, are one
cell: the generator's two-finger device, whose middle contact is their common node S. Stacked
this way the pair is 21.2 um by 1.64 um, the common node costs one contact column, and each
group's S joins over its own units; two arrays (123 sources, 123 cascodes) would need two
one-finger devices of 10.6 um each per unit anyway, a second dummy ring, and every group's S net
carried from one array to the other beside its D net. So the stacked cell is the smaller and the
simpler to wire. A column of 27 cells is one generator device (m 27) with the gates joined in
poly down the column: the left fingers make the VBP line, the right ones the VBPC line,
contacted at the column's top (VBP) and bottom (VBPC) ends.

Wiring: m1 for the device stubs (each cell's S contact to its group's S track, its drain contact
to its group's D track), the VDD straps (each column's left contacts and the n+ strip beside
them, ring to ring) and the VSS ties; m2 for the vertical tracks over each column (the six S
tracks over the VBP fingers, the seven D tracks over the VBPC fingers, one slot each group in
every column; the fixed part and the largest bits take the slots nearest their contacts, so their
stubs cross the least gate poly) and for the switches' stubs and pins; m3 for the horizontal buses (VBP over the
columns' top contacts and the S buses over the top rows, VBPC over the bottom contacts and the
D buses over the bottom rows, the fixed part's and the largest bits' farthest from VBP's and
VBPC's) and the TRIM and ISUM tracks below the array. Each bit's D track in
one column runs on past its bus to its switch's drain (bit 0's from its unit), and the fixed
part's (ISUM) to the ISUM track. Ports are labelled in the top cell: VDD (m1, the ring), VSS
(m1, the tie strip), VBP and VBPC (m3, their buses' left ends), PD (m2, above MPD), TRIM0..5 and
IREF (m2, bottom edge). Only VSS taps the substrate; the n+ rings and strips tie the n-wells.

## The common-centroid array

Active grid: five columns (1 to 5) by 25 rows (1 to 25), 125 cells for the 123 units and two
spare cells drawn as dummies (D). A ring of dummy units (d) of the same cell and pitch surrounds
it: the columns 0 and 6 (every contact and both gates on VDD) and the rows 0 and 26 of the active
columns. 0 is bit 0's unit, 1 to 5 the units of bits 1 to 5 (2, 4, 8, 16, 32), F the fixed
part's (60):

```
row   0 1 2 3 4 5 6
26    d d d d d d d
25    d 4 5 3 5 F d
24    d F F 5 F 5 d
23    d 5 4 2 F 4 d
22    d F F F F F d
21    d 5 F F 5 4 d
20    d F F F F F d
19    d D F F 1 F d
18    d 3 5 F 5 3 d
17    d F F 3 F 5 d
16    d F 4 5 4 F d
15    d F 5 4 5 F d
14    d 5 4 F F 5 d
13    d 2 5 0 5 2 d
12    d 5 F F 4 5 d
11    d F 5 4 5 F d
10    d F 4 5 4 F d
9     d 5 F 3 F F d
8     d 3 5 F 5 3 d
7     d F 1 F F D d
6     d F F F F F d
5     d 4 5 F F 5 d
4     d F F F F F d
3     d 4 F 2 4 5 d
2     d 5 F 5 F F d
1     d F 5 3 5 4 d
0     d d d d d d d
```

Every group's units come in pairs symmetric about the centre (column 3, row 13), where bit 0's
unit sits, so every group's centroid is the array's centre. The pairs were chosen so that a
second-order gradient moves the groups alike: with the drawn pitch, bits 2 to 5 have the fixed
part's mean square distance from the centre in x (968 um^2) exactly, and in y 134.5, 141.2,
144.9 and 141.7 um^2 against its 142.9 um^2 (bit 2 6 % under it, bits 3 to 5 within 1.4 %);
bit 1's single pair has half of it in x. Units per column: F 12 in each, bit 5 6, 8, 4, 8, 6,
bit 4 3, 4, 2, 4, 3. Every unit has the same orientation (VDD contact left), the same n+ strip on
either side and, across the ring, a unit cell on every side. The dummies of the active columns
keep the columns' VBP and VBPC poly as gates (their contacts are on VDD), so LVS keeps them and
the schematic lists them (XDS, XDC, 12 each); the dummy columns, whose gates are on VDD too, drop
out of LVS as shorted devices.

## Figures

From `signoff run -j 2 signoff/trim_dac.toml` on commit 1cfd0f5 (the whole configuration:
SIGNOFF PASS); the wire capacitances are read from the extracted netlist that run wrote
(build/signoff/trim_dac/netlists/trim_dac.spice).

- DRC: no violation in KLayout's deck or in Magic's full rules. LVS: 31 devices and 12 ports
  match (the parallel units of each group merged; the dummy columns dropped as shorted). Area
  9,450.5 um^2 against the budget of 11,000 um^2.
- Wire capacitance from the extraction (Magic, capacitance only; each figure is the sum of the
  net's coupling capacitors to every other net): ISUM 98 fF (29 fF of it to VBPC, 21 fF to D5,
  15 fF to VDD), IREF 4.8 fF, VBP 291 fF (182 fF to VDD, 24 fF to SF), VBPC 282 fF (159 fF to
  VDD, 29 fF to ISUM); all wiring 1,657 fF. The schematic held 5 fF on ISUM and on each internal
  net, and the top holds 20 fF on VBP and VBPC; VBP's 291 fF stand beside the top's 2.1 pF
  decoupling. The drawing before the slot and bus order above (commit 15633d4, the same command)
  read ISUM 158 fF with 67 fF to VBPC, and VBP 324 fF with 61 fF to SF.
- The row dac_law (bench `benches/trim_dac.sp`: the extracted DAC with the core, its start-up
  and the top's VBP capacitor powered up by a 10 us ramp, IREF into out_core's input diode, the
  64 codes stepped by the pins, 8 us each), worst over the codes of IREF(code)/IREF(0) against
  (60 + code)/60, limit 0.1 %: 0.00152 % at tt, 0.00154 % at slow, 0.00154 % at fast, each at
  code 63. IREF at code 0 and 63: 13.36 and 27.39 uA at tt, 7.45 and 15.27 uA at slow, 26.23
  and 53.78 uA at fast. The bench has no mismatch.
- Why out_core's diode: the DAC then drives the voltage it drives in the macro at every code
  (IREF's node moves with the code), so the row includes its output conductance there; a source
  at a fixed 1.2 V would leave that out. The figure is a ratio because IREF against the code's
  ideal current reads about 1.7 % high at every code through the core mirror's channel-length
  modulation (its diode sits at Vsd = Vsg), which the ratio cancels.
- The bench's timing: after the largest step (code 31 to 32) IREF settles with a time constant
  of about 0.75 us (trial run, schematic, tt); the same bench with 16 us a code read every code
  within 8.4e-7 of the 8 us one (`signoff sim signoff/trim_dac.toml trim_dac --corner slow
  --schematic`, with the deck of commit 15633d4 and a copy of it at 16 us, run before that
  commit).
- A dead core fails the row: with the start-up fault (tests/faults/startup_sense_on_vbp.patch)
  applied, IREF at code 0 reads 0.18 nA and dac_law prints 100 (`signoff sim
  signoff/trim_dac.toml trim_dac --corner tt --schematic` on a copy of 15633d4).

## The planted circuit fault on the drawing

`tests/faults/trim_dac_fixed_59.patch` draws one unit of the fixed part (the top active row's,
column 5) as a dummy and writes the counts out in the schematic (59 on XSF and XCF, 13 dummies),
so LVS matches and the extracted DAC carries the fault. On a copy of 1cfd0f5 with the patch:
`make layout` and `signoff extract signoff/trim_dac.toml trim_dac` match; dac_law reads 0.867 %
at code 63 at tt (`signoff sim signoff/trim_dac.toml trim_dac --corner tt`; IREF 13.137 uA at
code 0, 27.164 uA at code 63). In the macro, signoff/cgm_bias.toml's [[fault]] rebuilds the
layout (build = "make layout") and expects the model row to fail: it does, 1.11 % at tt and
0.92 to 1.48 % over the corners (limit 0.5 %), in `signoff run -j 2 signoff/cgm_bias.toml` on
1cfd0f5.

## In the macro

`signoff/cgm_bias.toml` simulates trim_dac extracted (its layout key) beside the extracted
out_core. The whole `signoff run -j 2 signoff/cgm_bias.toml` on commit 1cfd0f5: SIGNOFF PASS,
18 of 18 rows, the three faults caught. Against the CI run on 8423998 (the DAC schematic):

- function_tt: 20.465 uA each output (20.47 uA); trim 0.11 % at tt, 0.60 % at fast (the same);
  model 0.0018 to 0.038 % (the same); settle 9.80 us at slow (9.94 us).
- trim_mismatch: 0.93 % at most, tt sample 16 (0.93 %, sample 14): in the extracted DAC every
  unit draws its own mismatch, where the schematic drew one for each group.
- match: 0.31 % (0.24 %): output against output, which the DAC does not enter directly; the
  change was not traced (with the DAC extracted, mismatch is drawn for about 300 more devices,
  which may move the 40 samples).
- psrr: 0.031 to 0.038 uA, worst at slow (0.019 to 0.024 uA), limit 0.2 uA. The DAC's wiring
  couples VBPC and the supply-following nodes into ISUM and the bits' drains; with the slot and
  bus order of commit 15633d4 (ISUM 67 fF to VBPC) it read 0.038 to 0.044 uA (the same command
  on that commit). Trial runs of the psrr bench at tt with the DAC schematic and plain
  capacitors added: none 0.0193 uA, 157 fF VBPC to VDD 0.0193 uA, 67 fF VBPC to ISUM with
  31 fF VBPC to D5 0.0268 uA, those and VBP to SF 61 fF, to S5 28 fF 0.0279 uA, 15 fF VDD to
  ISUM with 7 fF VDD to D5 0.0205 uA.
