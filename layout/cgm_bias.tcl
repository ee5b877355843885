# cgm_bias -- the whole macro: the five drawn blocks placed from their GDS (`make layout` builds
# them first) and the top drawn by hand: VDD and VSS straps, the nets between the blocks as
# straight runs on named layers, the VBP decoupling capacitor (netlist/cgm_bias.spice XCVBP, two
# generator pfets W 20 L 18) and the macro's pins at its edges. No router. Run from the project's
# root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cgm_bias.tcl
# It writes build/layout/cgm_bias.gds (never committed) and the LEF build/lef/cgm_bias.lef (`make
# lef` copies it to lef/, committed). Units: um; origin at the macro's lower left corner.
#
# Floor plan (x right, y up), 286.2 x 220.5 um:
#   y 119 .. 122        mid channel: VSS (m1), PD and VBP (m3) from the spine to the left channel
#   y 123 .. 219.5      bm_core, mirrored (ports on its right edge), x 7 .. 197; pgood, x 206 .. 283
#                       (y 117.6 .. 219.5), ports on its left edge, PGOOD on its right
#   x 197 .. 206        the spine: VBPC, VBP, VBN, PD in m4, each from bm_core's port down to the
#                       blocks it feeds, every port reached by an m3 stub
#   y 98 .. 117         startup, turned 180 degrees (ports VBP, PD, VBN on its left edge, at the
#                       spine, near bm_core's VBP entry; EN on its right), x 206 .. 247
#   y 66 .. 88          the VBP capacitor, two pfets in their n-tap rings, x 152 .. 195
#   y 2.5 .. 118.4      out_core, x 7 .. 127 (its ports VBP, PD, VDD, VSS on its left edge, IREF
#                       inside its right column, IOUT1..4 at its bottom); its AND reaches on to x 149
#                       above trim_dac (y 68 .. 95), with PGOOD and OUTOK on its right edge
#   y 2.5 .. 63.4       trim_dac, mirrored (IREF and PD near its left edge, facing out_core), x 131
#                       .. 286; TRIM0..5 and VSS at its bottom
#   x 0 .. 6            left channel: VSS (m1), VDD (m2), VBP and PD (m3) down to out_core's ports
#   x 284.9 .. 285.7    right VDD riser (m2): the top strap to trim_dac's n-tap ring and startup
#   y 0 .. 1            VSS strap (m1), pin VSS; y 218.75 .. 220.5 VDD strap (m3), pin VDD
# Pins: VDD (m3, top edge), VSS (m1, bottom edge), IOUT1..4 (m3) and TRIM0..5 (m2) at the bottom
# edge, EN, OUTOK and PGOOD (m3) at the right edge.
# Layers of the top: m1 VSS, m2 VDD risers and the TRIM pin stubs, m3 horizontal runs and port
# stubs, m4 the spine and the drops onto trim_dac's VBP and VBPC buses and its PD pin (no leaf
# block draws m4 under them; pgood's own m4 is kept clear); PGOOD's drop beside pgood in m2.

set out build/layout/cgm_bias.gds
set lef build/lef/cgm_bias.lef
snap internal

# ---- small drawing helpers (as the blocks' scripts) -------------------------------------------
proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
             [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}
proc cbox {x y hw hh} { box values [um [expr {$x-$hw}]] [um [expr {$y-$hh}]] [um [expr {$x+$hw}]] [um [expr {$y+$hh}]] }
proc via1 {x y} { cbox $x $y 0.13 0.13; sky130::via1_draw }
proc via2 {x y} { cbox $x $y 0.14 0.14; sky130::via2_draw }
proc via3 {x y} { cbox $x $y 0.16 0.16; sky130::via3_draw }
# m3 to m4, with the m3 pad grown to m3's least area
proc via3p {x y} { via3 $x $y; cbox $x $y 0.25 0.25; paint metal3 }
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
# a net's name on a wire of the top (no pin)
proc name {net layer x y} { cbox $x $y 0.1 0.1; label $net center $layer }
proc pin {net layer x1 y1 x2 y2 use} {
  rect $layer $x1 $y1 $x2 $y2
  label $net center $layer
  port make
  port use $use
  if {$use eq "signal"} { port class [expr {$net in {PGOOD OUTOK} || [string match IOUT* $net] ? "output" : "input"}] }
}
# one generator device in a cell of its own, placed by its origin
proc mkdev {name kind pars} {
  set p [sky130::sky130_fd_pr__${kind}_defaults]
  foreach {k v} $pars { dict set p $k $v }
  load $name -force
  box values 0 0 0 0
  sky130::sky130_fd_pr__${kind}_draw $p
}
# a block placed with its own origin at (x, y), in one of Magic's orientations, named as in the
# schematic's top (netlist/cgm_bias.spice)
proc place {cell inst orient x y} {
  load cgm_bias
  select top cell
  box values [um $x] [um $y] [um $x] [um $y]
  getcell $cell $orient child 0 0
  identify $inst
}

# ---- the blocks, read from their GDS (kept as written: readonly); a cell name in two blocks
# ---- makes Magic warn 'already existed', which stops `make layout` -----------------------------
gds readonly true
foreach b {out_core bm_core trim_dac startup pgood} { gds read build/layout/$b.gds }
# the VBP capacitor: W 20, L 18, one finger in its n-tap ring (m1 on the ring's bottom side)
mkdev d_cvbp pfet_g5v0d10v5 {w 20 l 18 nf 1 guard 1 botc 0 viagb 100}

load cgm_bias -force
set W 286.2
set H 220.5
# block origins (each block's own origin; bounding boxes from the blocks' GDS)
set oc(x) 15.31;  set oc(y) 58.565     ;# out_core, as drawn: bbox x 7.0 .. 149.1, y 2.5 .. 118.4
set td(x) 208.6;  set td(y) 40.1       ;# trim_dac mirrored (x = 208.6 - x'): x 131.0 .. 286.2, y 2.5 .. 63.4
set bm(x) 197.1;  set bm(y) 125.0      ;# bm_core mirrored: x 7.0 .. 197.1, y 123.0 .. 219.5
set pg(x) 206.31; set pg(y) 118.0      ;# pgood, as drawn: x 206.0 .. 282.9, y 117.6 .. 219.5
set su(x) 246.705; set su(y) 116.3     ;# startup turned 180: x 206.0 .. 247.0, y 98.3 .. 116.7
place out_core XOUT 0   $oc(x) $oc(y)
place trim_dac XDAC h   $td(x) $td(y)
place bm_core  XBM  h   $bm(x) $bm(y)
place pgood    XPG  0   $pg(x) $pg(y)
place startup  XSU  180 $su(x) $su(y)
# a point of a block in the macro's coordinates
proc at_oc {x y} { global oc; return [list [expr {$oc(x)+$x}] [expr {$oc(y)+$y}]] }
proc at_td {x y} { global td; return [list [expr {$td(x)-$x}] [expr {$td(y)+$y}]] }
proc at_bm {x y} { global bm; return [list [expr {$bm(x)-$x}] [expr {$bm(y)+$y}]] }
proc at_pg {x y} { global pg; return [list [expr {$pg(x)+$x}] [expr {$pg(y)+$y}]] }
proc at_su {x y} { global su; return [list [expr {$su(x)-$x}] [expr {$su(y)-$y}]] }
load cgm_bias

# ---- VSS: bottom strap, left riser, mid channel; each block's VSS reached in m1 ----------------
hwire metal1 0.5 0.0 $W 1.0
vwire metal1 0.5 0.0 120.0 1.0
set yVSSm 119.5
hwire metal1 $yVSSm 0.0 206.5 1.0
# out_core: its ring's left side (x' -7.6), at y' 0
lassign [at_oc -7.6 0.0] x y; hwire metal1 $y 0.0 [expr {$x+0.1}] 0.5
# trim_dac: its VSS pin at the bottom (x' -42)
lassign [at_td -42.0 -37.0] x y; vwire metal1 $x 0.0 [expr {$y+0.165}] 0.6
# bm_core: the bottom end of its VSS strap on the (mirrored) right edge (x' 0.5, y' -0.775)
lassign [at_bm 0.5 -0.775] x y; vwire metal1 $x $yVSSm [expr {$y+0.2}] 0.3
# pgood's bottom rail (y' 0) and startup's rail (y' 0, now on its top side), joined in the spine
lassign [at_su 0.0 0.0] xsu ysu
vwire metal1 205.9 [expr {$ysu-0.165}] $yVSSm 1.2
hwire metal1 $ysu 205.3 [expr {$xsu-2.0}] 0.33
lassign [at_pg 0.0 0.0] x y; hwire metal1 $y 205.3 [expr {$x+2.0}] 0.33

# ---- VDD: top strap over bm_core's VDD track and pgood's VDD pads; left and right risers ------
set yVDDt [expr {$H-0.875}]
hwire metal3 $yVDDt 0.0 $W 1.75
vwire metal2 2.1 3.6 $H 1.0
via2 2.1 $yVDDt
set xVDDr 285.3
vwire metal2 $xVDDr 62.8 $H 0.8
via2 $xVDDr $yVDDt
# out_core: its VDD track (m2, y' -54.465) from its left end
lassign [at_oc -6.6 -54.465] x y; hwire metal2 $y 1.6 [expr {$x+0.5}] 1.0
# trim_dac: the top corner of its n-tap ring (x' -77.0, y' 22.85), mirrored to the right
lassign [at_td -77.0 22.85] x y; via1 $x $y
hwire metal2 $y [expr {$x-0.2}] [expr {$xVDDr+0.4}] 0.3
# startup: its n-tap rail (y' 17.4, now at the bottom), on to the right riser
lassign [at_su 0.735 17.4] x y; hwire metal1 $y [expr {$x-0.5}] [expr {$xVDDr+0.3}] 0.33
via1 $xVDDr $y

# ---- the VBP capacitor: two W 20 L 18 pfets, gates on VBP, channel, source, drain and ring on VDD
set yC 77.0
foreach xC {162.0 185.0} {
  load cgm_bias; select top cell
  box values [um $xC] [um $yC] [um $xC] [um $yC]
  getcell d_cvbp child 0 0
  load cgm_bias
  # source and drain columns down to the ring's bottom side (m1)
  foreach dx {-9.145 9.145} { rect metal1 [expr {$xC+$dx-0.115}] [expr {$yC-10.95}] [expr {$xC+$dx+0.115}] [expr {$yC-10.18}] }
  # the ring to trim_dac's n-tap ring below (VDD)
  vwire metal1 $xC [expr {$td(y)+22.685}] [expr {$yC-10.72}] 0.5
  # the gate pad (top) up to the VBP line (m2)
  via1 $xC [expr {$yC+10.14}]
}
hwire metal1 [expr {$yC-10.835}] 152.21 194.79 0.23
set yCg [expr {$yC+10.14}]
hwire metal2 $yCg 161.8 199.9 0.4

# ---- the spine (m4): VBPC, VBP, VBN, PD ------------------------------------------------------
set xs(VBPC) 198.2; set xs(VBP) 199.6; set xs(VBN) 201.0; set xs(PD) 202.4
# bm_core's ports (m3 tracks ending at x' 0.3, now on its right edge), each stubbed to its riser
foreach {n y} {PD 65.8 VBPC 69.0 VBN 69.8 VBP 70.6} {
  lassign [at_bm 0.3 $y] x yy
  hwire metal3 $yy [expr {$x-0.2}] [expr {$xs($n)+0.3}] 0.4
  via3p $xs($n) $yy
  set top($n) $yy
}
# pgood's ports (m3 tracks from x' -0.2 on its left edge)
foreach {n y} {VBP 58.0 VBN 86.0 PD 88.4} {
  lassign [at_pg -0.2 $y] x yy
  hwire metal3 $yy [expr {$xs($n)-0.3}] [expr {$x+0.4}] 0.4
  via3p $xs($n) $yy
  set top($n) [expr {max($top($n),$yy)}]
}
# startup's ports (m3 tracks ending at x' 40.4, now on its left edge)
foreach {n y} {VBP 6.2 PD 8.6 VBN 10.2} {
  lassign [at_su 40.4 $y] x yy
  hwire metal3 $yy [expr {$xs($n)-0.3}] [expr {$x+0.4}] 0.4
  via3p $xs($n) $yy
  set bot($n) $yy
}
# trim_dac's buses: VBPC (y' -22.14) and VBP (y' 22.14), reached from above in m4
lassign [at_td 0.0 -22.14] x y; via3 $xs(VBPC) $y; set bot(VBPC) $y
lassign [at_td 0.0 22.14] x y; via3 $xs(VBP) $y; set bot(VBP) $y
# the capacitor's gate line
via2 $xs(VBP) $yCg; via3p $xs(VBP) $yCg
foreach n {VBPC VBP VBN PD} {
  vwire metal4 $xs($n) [expr {$bot($n)-0.3}] [expr {$top($n)+0.3}] 0.6
  name $n metal4 $xs($n) [expr {$bot($n)+2.0}]
}

# ---- mid channel (m3): PD and VBP from the spine to the left channel ----------------------------
set yPDm 120.8; set yVBPm 121.8
hwire metal3 $yPDm 4.7 [expr {$xs(PD)+0.3}] 0.4
via3p $xs(PD) $yPDm
hwire metal3 $yVBPm 3.3 [expr {$xs(VBP)+0.3}] 0.4
via3p $xs(VBP) $yVBPm
name VBP metal3 100.0 $yVBPm
name PD metal3 100.0 $yPDm

# ---- left channel: VBP and PD (m3) down to out_core's ports ----------------------------------
# VBP: m3 riser, then m2 into out_core's VBP track (m1, y' -32.865, from x' -6.6)
lassign [at_oc -6.3 -32.865] x y
vwire metal3 3.6 [expr {$y-0.2}] [expr {$yVBPm+0.2}] 0.6
via2 3.6 $y
hwire metal2 $y 3.3 [expr {$x+0.2}] 0.4
via1 $x $y
# PD: m3 riser and stub onto out_core's PD track (m2, y' -18.865, from x' -7.0)
lassign [at_oc -6.5 -18.865] x y
vwire metal3 5.0 [expr {$y-0.2}] [expr {$yPDm+0.2}] 0.6
hwire metal3 $y 4.7 [expr {$x+0.2}] 0.4
via2 $x $y

# ---- trim_dac's PD (m2 pin at x' 67.0, y' -23.5): an m4 drop from the mid channel --------------
lassign [at_td 67.0 -23.2] x y
via2 $x $y; via3p $x $y
via3p $x $yPDm
vwire metal4 $x [expr {$y-0.3}] [expr {$yPDm+0.3}] 0.6

# ---- IREF: out_core's IREF riser (m3, x' 86.6) to trim_dac's IREF pin (m2, x' 66.0) in m3 ------
set xG 128.9
lassign [at_oc 86.6 -5.0] x1 y1
hwire metal3 $y1 [expr {$x1-0.2}] [expr {$xG+0.3}] 0.4
lassign [at_td 66.0 -36.0] x2 y2
vwire metal3 $xG [expr {$y2-0.2}] [expr {$y1+0.2}] 0.6
hwire metal3 $y2 [expr {$xG-0.3}] [expr {$x2+0.2}] 0.4
via2 $x2 $y2
name IREF metal3 $xG 30.0

# ---- pins ---------------------------------------------------------------------------------------
pin VDD metal3 0.0 [expr {$H-1.75}] $W $H power
pin VSS metal1 0.0 0.0 $W 1.0 ground
foreach k {1 2 3 4} {
  lassign [at_oc [expr {-7.0 + 27.0*($k-1)}] -56.065] x y
  vwire metal3 $x 0.0 [expr {$y+0.5}] 0.4
  pin IOUT$k metal3 [expr {$x-0.2}] 0.0 [expr {$x+0.2}] 1.0 signal
}
foreach {k xp} {0 1.545 1 24.745 2 47.945 3 -38.855 4 -15.655 5 7.545} {
  lassign [at_td $xp -37.6] x y
  vwire metal2 $x 0.0 [expr {$y+0.5}] 0.3
  pin TRIM$k metal2 [expr {$x-0.15}] 0.0 [expr {$x+0.15}] 1.0 signal
}
lassign [at_su 0.0 7.0] x y
hwire metal3 $y [expr {$x-0.2}] $W 0.4
pin EN metal3 [expr {$W-1.0}] [expr {$y-0.2}] $W [expr {$y+0.2}] signal
lassign [at_pg 76.3 62.0] x y
hwire metal3 $y [expr {$x-0.2}] $W 0.4
pin PGOOD metal3 [expr {$W-1.0}] [expr {$y-0.2}] $W [expr {$y+0.2}] signal
# PGOOD also to out_core's AND: down in m2 between pgood and the right VDD riser, then west in m3
# between the VBP capacitor and the start-up to out_core's PGOOD pin (its right edge, y' 36.4)
set xPGd 284.0
via2 $xPGd $y
lassign [at_oc 133.8 36.4] x2 y2
vwire metal2 $xPGd [expr {$y2-0.2}] [expr {$y+0.2}] 0.4
via2 $xPGd $y2
hwire metal3 $y2 [expr {$x2-0.4}] [expr {$xPGd+0.2}] 0.4
# OUTOK: from out_core's OUTOK pin (y' 34.4) east in m3 to the right edge, under PGOOD's run
lassign [at_oc 133.8 34.4] x y
hwire metal3 $y [expr {$x-0.4}] $W 0.4
pin OUTOK metal3 [expr {$W-1.0}] [expr {$y-0.2}] $W [expr {$y+0.2}] signal

# ---- write: GDS, LEF, the area ------------------------------------------------------------------
load cgm_bias
select top cell
expand
# everything drawn must lie in the outline 0 .. W, 0 .. H, which is the LEF's size (a block's
# implant margins, which Magic makes only in the GDS, were taken from the blocks' GDS above);
# otherwise no GDS is written and `make layout` stops
lassign [box values] bx1 by1 bx2 by2
if {$bx1 < 0 || $by1 < 0 || $bx2 > round($W/0.005) || $by2 > round($H/0.005)} {
  puts "cgm_bias: drawn extent [magic::i2u $bx1] [magic::i2u $by1] [magic::i2u $bx2] [magic::i2u $by2] um leaves the outline $W x $H um; no GDS written"
  quit -noprompt
}
property FIXED_BBOX "0 0 [expr {round($W/0.005)}] [expr {round($H/0.005)}]"
file mkdir [file dirname $out]
gds write $out
file mkdir [file dirname $lef]
lef write $lef -hide
# the LEF says what made it
set f [open $lef r]; set text [read $f]; close $f
set f [open $lef w]
puts $f "# cgm_bias LEF, generated by layout/cgm_bias.tcl (Magic's lef write, via make layout); do not edit"
puts -nonewline $f $text; close $f
puts [format "cgm_bias: wrote %s and %s; outline %.2f x %.2f um = %.0f um^2 (plan: 72,000 um^2), drawn extent (Magic's) %.3f x %.3f um" \
  $out $lef $W $H [expr {$W*$H}] [magic::i2u [expr {$bx2-$bx1}]] [magic::i2u [expr {$by2-$by1}]]]
quit -noprompt
