# startup layout

The start-up block (`netlist/startup.spice`: the EN pull-down, the two inverters that make PD and
ENI, the VBN sense and the gated kick) is drawn by `layout/startup.tcl`, a Magic script that takes
every device from the kit's generators and writes the placement and the wires itself. `make layout`
runs it into `build/layout/startup.gds`; the configuration `signoff/startup.toml` checks that GDS
(DRC in KLayout and Magic, LVS against the schematic, extraction) and simulates the extracted block
alone on one row.

![startup layout](startup_layout.png)

The picture is generated: `make layout-png` draws it from the GDS with `layout/plot_layout.py`
(KLayout's Python module); it is not edited by hand.

## Floor plan

41.0 x 18.4 um, the GDS's bounding box (755 um^2, the sign-off's area figure; it includes the
thick-oxide layer that Magic adds around the tie strips when it writes), against the plan's budget
of 1,000 um^2. The script prints the same figure.

- Bottom, y 0: the VSS tie strip (MV p+ tap, li, m1 rail) across the whole width.
- NMOS row, y 1 to 5: the EN pull-down XMEN1..3 (three W 0.42, L 20 devices stacked, x 1 to 22),
  then XMI1N, XMI2N, XMSN and the kick pair XMK1, XMK2 at the right edge. The right edge is the
  one that faces bm_core's VBP entry in the macro: the VBP pin is there, and XMK1's drain reaches
  it over 7 um of m3.
- Channel, y 6 to 11: seven m3 tracks, VBP, EN, VDD, PD, ENI, VBN and KG.
- PMOS row, y 11 to 18, in one n-well on VDD: the VBN sense stack XMS1..3 (three W 0.42, L 20
  pfets) over the EN stack, XMI1P over XMI1N and XMI2P over XMI2N; the VDD n-tap strip on top.

Placement is plain: no figure of the block rests on the match of two devices (the inverters'
threshold is set by the ratio of a pfet to an nfet, which no placement matches). The NMOS gates
face the channel from below and the PMOS gates from above; a drain or source that leaves its row
goes out past the row's edge in m1, 0.6 um sideways, and into the channel in m2, since a column's
m1 passes its own gate pad at 0.05 um. The series stacks are joined by m1 jumpers outside their
columns (x 0.6 and 22.25), and the EN stack's gates take VDD from the top rail through the channel's
VDD track. Ports are labelled in the top cell: VSS (m1, bottom rail), VDD (m1, top rail), EN (m3,
left edge), VBN, PD and VBP (m3, right edge). Only VSS taps the substrate; the n-well is tapped on
VDD.

## Figures

From `signoff run signoff/startup.toml` on commit 28337bc, verdict SIGNOFF PASS; the wire
capacitances are read from the extracted netlist that run wrote
(build/signoff/startup/netlists/startup.spice).

- DRC: no violation in KLayout's deck or in Magic's full rules. LVS: 13 devices and 13 nets match
  uniquely. Area 755.4 um^2 (budget 1,000).
- The row en_threshold, the EN level at which PD crosses VDD/2, as a fraction of VDD, limit 0.3 to
  0.7 (bench `benches/en_threshold.sp`: the extracted block alone at the corner's supply, EN through
  1 kOhm rising from 0 to VDD in 100 us and falling back in 100 us, 0.1 pF on PD for the PD inputs
  it drives and their wiring, VBN held at 1.1 V and VBP at VDD - 1.3 V):

  | corner | EN rising | EN falling |
  |---|---|---|
  | tt (27 C, 3.3 V) | 0.4569 | 0.4568 |
  | slow (ss, res and cap high, -40 C, 3.0 V) | 0.4506 | 0.4505 |
  | fast (ff, res and cap low, 125 C, 3.6 V) | 0.4724 | 0.4723 |

  The inverter has no hysteresis, so the two edges agree within 0.0002 of VDD.
- Wire capacitance from the extraction (Magic, capacitance only; each figure is the sum of the
  net's coupling capacitors to every other net), against the 5 fF that the schematic held on each
  internal net before the drawing: KG (the kick's gate) 8.1 fF, PD 7.5 fF on this block's side
  (pgood's drawing adds 17.7 fF, doc/pgood_layout.md), ENI 6.0 fF, EN 5.8 fF, VBN 20.4 fF (its
  track runs the length of the channel to the right-edge pin), the stacks' inner nets E1, E2, S1,
  S2 0.4 to 0.5 fF, K1 1.0 fF; all wiring 81.9 fF.

## In the macro

`signoff/cgm_bias.toml` simulates startup extracted (its layout key), with out_core and pgood
extracted too. The whole `signoff run -j 2 signoff/cgm_bias.toml` on commit 9179cee: SIGNOFF
PASS, 18 of 18 rows, the three faults caught. Against the README's CI run on 8423998 (startup
schematic): function_tt 20.465 uA (20.47), settle 8.78 to 9.88 us, worst at slow (9.94), t_en 1.88
to 2.62 us (1.90 to 2.66), kick 0.00009 uA at most (0.0001), pgood_floor 2.502 V at tt (2.51).

## The planted circuit fault

`tests/faults/startup_sense_on_vbp.patch` gates the VBN sense device XMSN by VBP instead of VBN, in
the drawing (its gate stub goes to the VBP track, which the patch lengthens to reach it) and in the
schematic alike, so LVS still matches; `signoff/cgm_bias.toml`'s [[fault]] rebuilds the layout
(`make layout`). From power-up VBP follows VDD, the sense device holds KG low, the kick never fires
and the core stays at zero current. On a copy of commit 0a0ee31 with the patch applied: `make
layout`, `signoff extract signoff/startup.toml startup` matches uniquely, and `signoff sim
signoff/cgm_bias.toml startup --corner tt` prints no settle time (the outputs stay near 0.0001 uA,
so the bench rule prints no figure). The whole run on commit 9179cee catches it by spec:settle at
every corner.
