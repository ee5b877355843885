# out_core -- drawn core of cgm_bias: input diode MIN, the four output mirror devices M3 (one
# common-centroid array), gate-line filter RF + MCF, PD clamp MPDG, and the four regulated-cascode
# cells (M5, M4, M7 x 11, MCC, MPD, MPX), each with its window detector on X (MDL, MDH, MLS, MHS,
# MFS, MSL, MSH, MFD), the AND that makes OUTOK (MA1..MA4, MAP, MAQ, MAR, MOP, MON, and MOD on
# PD), and PGOOD's delay into the AND (MBP, MBN, MD1, MDR, MDC, MEP, MEN, MFP, MFN). Every
# device comes from the kit's generators; this script
# places them and writes the wires. Run from the project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/out_core.tcl
# It writes build/layout/out_core.gds (never committed). Units: um; origin at the centre of the
# left end's dummy finger of the array's lowest active row.
#
# Floor plan (x right, y up):
#   y -18 .. 60   the mirror array (x -8 .. 86), its IREF and GL risers, then RF over MCF over MPDG
#   y -19 .. -32  the four cells' NMOS in one row, 27 um a cell, with a channel above and below
#                 (each cell's MDL and MDH over its M4, MSH and MFD under the tie strip)
#   y -33 .. -56  the four cells' M7 groups (11 PMOS units each) in their n-wells, each with its
#                 detector's pfets beside it; VBP and VDD buses
#   x 112 .. 134, y 10 .. 37   the AND and MOD, where the macro leaves room above trim_dac; PGOOD,
#                 OUTOK at the right edge
#   x 106 .. 134, y 23 .. 60   PGOOD's delay: MD1 standing between RF and the AND, its two
#                 inverters and MDR above the AND, the capacitor MDC (an nfet on VSS) on top
# The cells' y are counted from the array ring's bottom side (ayb).
# Layers: m1 device stubs and VSS ties, m2 horizontal tracks, m3 vertical risers, m4 the four X
# jogs under the array, the flags F1..F4 to the AND, and VDD, VBP and PD past the macro's IREF run.

set out build/layout/out_core.gds
snap internal

# ---- small drawing helpers --------------------------------------------------------------------
proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
             [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}
proc cbox {x y hw hh} { box values [um [expr {$x-$hw}]] [um [expr {$y-$hh}]] [um [expr {$x+$hw}]] [um [expr {$y+$hh}]] }
# vias from the kit's helpers, centred at (x, y)
proc via1 {x y} { cbox $x $y 0.13 0.13; sky130::via1_draw }
proc via2 {x y} { cbox $x $y 0.14 0.14; sky130::via2_draw }
# li-to-m1 contact on an existing li shape
proc mcon {x y} { cbox $x $y 0.085 0.085; sky130::mcon_draw }
# a vertical m1 wire of width 0.3 and a horizontal m2 track of width w
proc m1v {x y1 y2} { rect metal1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc m2h {y x1 x2 {w 0.4}} { rect metal2 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc m3v {x y1 y2} { rect metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2 }
# substrate tie strip (MV p+ tap, li on top) along a horizontal or vertical centre line
proc tapstrip {x1 y1 x2 y2} {
  if {$y1 == $y2} { rect mvpsc $x1 [expr {$y1-0.085}] $x2 [expr {$y1+0.085}]
                    rect mvpsd [expr {$x1-0.12}] [expr {$y1-0.085}] [expr {$x2+0.12}] [expr {$y1+0.085}]
                    rect locali [expr {$x1-0.08}] [expr {$y1-0.165}] [expr {$x2+0.08}] [expr {$y1+0.165}]
  } else {          rect mvpsc [expr {$x1-0.085}] $y1 [expr {$x1+0.085}] $y2
                    rect mvpsd [expr {$x1-0.085}] [expr {$y1-0.12}] [expr {$x1+0.085}] [expr {$y2+0.12}]
                    rect locali [expr {$x1-0.165}] [expr {$y1-0.08}] [expr {$x1+0.165}] [expr {$y2+0.08}] }
}
# a VSS ring: tie strips with li, mcon and m1 on top
proc vssring {x1 y1 x2 y2} {
  tapstrip $x1 $y1 $x2 $y1; tapstrip $x1 $y2 $x2 $y2
  tapstrip $x1 $y1 $x1 $y2; tapstrip $x2 $y1 $x2 $y2
  foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
    rect mcon [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$d+0.085}]
    rect metal1 [expr {$a-0.165}] [expr {$b-0.165}] [expr {$c+0.165}] [expr {$d+0.165}] }
  foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    rect mcon [expr {$a-0.085}] [expr {$b+0.3}] [expr {$c+0.085}] [expr {$d-0.3}]
    rect metal1 [expr {$a-0.165}] [expr {$b-0.165}] [expr {$c+0.165}] [expr {$d+0.165}] }
}
# one generator device in a cell of its own, placed by its origin
proc mkdev {name kind pars} {
  set p [sky130::sky130_fd_pr__${kind}_defaults]
  foreach {k v} $pars { dict set p $k $v }
  load $name -force
  box values 0 0 0 0
  sky130::sky130_fd_pr__${kind}_draw $p
}
proc place {name x y {orient 0}} {
  select top cell
  box values [um $x] [um $y] [um $x] [um $y]
  getcell $name $orient child 0 0
}
# via1 and via2 stacked (m1 to m3), and all three (m1 to m4)
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via123 {x y} { via1 $x $y; via2 $x $y; cbox $x $y 0.16 0.16; sky130::via3_draw; cbox $x $y 0.25 0.25; paint metal3 }
proc m4h {y x1 x2} { rect metal4 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc m4v {x y1 y2} { rect metal4 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
# an m1 landing of 1.0 x 0.41 centred at (x, y) on a contact row or pad too narrow for a via1
proc land {x1 x2 y} { rect metal1 $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}] }
# n-tap strip (MV n+ tap, li, mcon and m1 on top) along a horizontal line, inside an n-well
proc ntapstrip {x1 x2 y} {
  rect mvnsc $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
  rect mvnsd [expr {$x1-0.12}] [expr {$y-0.085}] [expr {$x2+0.12}] [expr {$y+0.085}]
  rect locali [expr {$x1-0.08}] [expr {$y-0.165}] [expr {$x2+0.08}] [expr {$y+0.165}]
  rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
  rect metal1 [expr {$x1-0.165}] [expr {$y-0.165}] [expr {$x2+0.165}] [expr {$y+0.165}]
}
proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name center $layer
  port make
}

# Geometry of a one-finger generator MOS (nf 1, gate contact on top only) of width W and length L
# placed at (x, y): drain column on the left, source on the right, at x -+ (L/2 + 0.145); their
# m1 runs from y - W/2 - 0.155 to y + W/2 - 0.155; the gate's m1 pad from y + W/2 + 0.005 to
# y + W/2 + 0.235, over x -+ (L/2 - 0.02).
proc dcol {x l} { return [expr {$x - $l/2.0 - 0.145}] }
proc scol {x l} { return [expr {$x + $l/2.0 + 0.145}] }
proc padc {y w} { return [expr {$y + $w/2.0 + 0.12}] }
proc dbot {y w} { return [expr {$y - $w/2.0 - 0.155}] }

# ---- the devices, from the kit's generators ---------------------------------------------------
set mos nfet_g5v0d10v5
# MIN and M3: one finger of W 7, L 12; four fingers make one 28/12 device
mkdev d_mir   $mos {w 7 l 12 nf 1 guard 0 botc 0}
# M5: W 20 as four fingers of 5, L 0.5
mkdev d_m5    $mos {w 5 l 0.5 nf 4 guard 0 botc 0}
mkdev d_m4    $mos {w 3.5 l 5 nf 1 guard 0 botc 0}
mkdev d_mcc   $mos {w 7 l 7 nf 1 guard 0 botc 0}
# MPD and MPX (W/L 1)
mkdev d_sw    $mos {w 1 l 1 nf 1 guard 0 botc 0}
# MCF and MPDG in their own tap rings
mkdev d_mcf   $mos {w 18 l 18 nf 1 guard 1 botc 0 viagb 100}
mkdev d_mpdg  $mos {w 1 l 1 nf 1 guard 1 topc 0 botc 1 viagt 100}
# M7: eleven W 1, L 10 units stacked, gates joined in poly, in an n-well with its n+ ring
mkdev d_m7    pfet_g5v0d10v5 {w 1 l 10 nf 1 m 11 guard 1 poverlap 1 viagb 100}
# RF: res_high_po 0.35 um serpentine, 8 legs of 25.41 um: 200 um as extracted
mkdev d_rf    res_high_po_0p35 {l 25.41 nx 8 snake 1 guard 1}
# the window detector of each cell: MDL and MDH, narrow copies of M4 (same orientation, drain
# left, gate pad on top); MSH and MFD with their gate pad below (they hang under the tie strip);
# the VBP-gated pfets MLS, MFS (L 20), MHS (L 10) and MSL, turned 90 degrees (drain up, source
# down, gate pad on the right) to stand in the 14 um between two M7 groups
mkdev d_dl    $mos {w 0.7 l 10 nf 1 guard 0 botc 0}
mkdev d_dh    $mos {w 0.42 l 10 nf 1 guard 0 botc 0}
mkdev d_dsh   $mos {w 1 l 1 nf 1 guard 0 topc 0 botc 1}
mkdev d_dfd   $mos {w 0.42 l 4 nf 1 guard 0 topc 0 botc 1}
mkdev d_dp20  pfet_g5v0d10v5 {w 1 l 20 nf 1 guard 0 botc 0}
mkdev d_dp10  pfet_g5v0d10v5 {w 1 l 10 nf 1 guard 0 botc 0}
mkdev d_dp1   pfet_g5v0d10v5 {w 1 l 1 nf 1 guard 0 botc 0}
# the AND: MA1..MA4 (W 2), MAP (W 1, d_sw), MON; MAQ (d_dp1), MAR (d_dp20); MOP weak (W 0.42,
# L 8); MOD (W 30) as six fingers of W 5, L 0.5
mkdev d_aa    $mos {w 2 l 1 nf 1 guard 0 botc 0}
mkdev d_aon   $mos {w 1 l 0.5 nf 1 guard 0 botc 0}
mkdev d_aop   pfet_g5v0d10v5 {w 0.42 l 8 nf 1 guard 0 botc 0}
mkdev d_aod   $mos {w 5 l 0.5 nf 6 guard 0 botc 0}
# PGOOD's delay: MD1 (W 0.42, L 20, turned), MBP, MFP (d_dp1), MEP (d_dp10); the n-row with its
# gate pads below (it hangs under its tie strip): MBN, MFN, MDR (W 1, L 1), MEN (W 0.42, L 10); MDC,
# the delay's capacitor, an nfet W 10 L 14 in its own tap ring (VSS, m1 on the ring's bottom side)
mkdev d_dmd   pfet_g5v0d10v5 {w 0.42 l 20 nf 1 guard 0 botc 0}
mkdev d_dn1   $mos {w 1 l 1 nf 1 guard 0 topc 0 botc 1}
mkdev d_den   $mos {w 0.42 l 10 nf 1 guard 0 topc 0 botc 1}
mkdev d_dmc   $mos {w 10 l 14 nf 1 guard 1 botc 0 viagb 100}

load out_core -force

# ---- the common-centroid array: MIN (M) and the four M3 (1..4) ---------------------------------
# Four active rows (0 .. 3) of five fingers between dummy fingers (D); each holds one finger of
# every device, and the four outputs form a Latin square over the four side columns, so every
# device's centroid is the array's centre (column 3, between rows 1 and 2) and the four outputs
# see the same second-order gradients in x and in y. A full dummy row below (-1) and above (4),
# same finger and pitch, so that every active row has a row of fingers above and below it with
# the same tie strip between. Row r lies at y = r*PY. Every finger has the same orientation (drain
# left); a dummy has gate, drain, source and body on VSS.
set PX 13.0
set PY 13.6
set rows {{D D D D D D D}
          {D 1 2 M 3 4 D} {D 4 3 M 2 1 D} {D 3 4 M 1 2 D} {D 2 1 M 4 3 D}
          {D D D D D D D}}
# the array's VSS ring: its bottom side is the lower dummy row's tie strip, its top side about
# 1.2 um above the upper dummy row's gate pads
set ayb [expr {-$PY - 4.265}]
set ayt [expr {4*$PY + 5.0}]
# m2 tracks in the channel below row r = 0 .. 4: VSS takes the sources of the row above; IREF and
# X1..X4 its drains; IREF and GL the gates of the row below (only the gate tracks under the upper
# dummy row, only VSS and drains under row 0).
set tracks {VSS 0 IREF 1 X1 2 X2 3 X3 4 X4 5 GL 6}
proc ty {r net} { global PY tracks; return [expr {$r*$PY - 5.2 - 0.8*[dict get $tracks $net] - ($net eq "VSS" ? 0 : 0.2)}] }
# risers: IREF and GL outside the right edge; X1..X4 over the array's middle, two each side of
# the centre of the drains' columns (x 32.855), so that every output's X tracks add up to the same
# length (the four use the same four columns); under the array each X jogs in m4 to its cell,
# over the ring's bottom side.
set xIREF 86.6
set xGL 87.6
set CW 27.0
set X0 -7.6
proc xcell {k} { global X0 CW; return [expr {$X0 + $CW*($k-1)}] }
foreach k {1 2 3 4} dx {-7.5 -2.5 2.5 7.5} yj {0.2 -0.8 -0.8 0.2} {
  set xX($k) [expr {32.855 + $dx}]
  set xXc($k) [expr {[xcell $k] + 9.5}]
  set yXj($k) [expr {$ayb + $yj}]
}
vssring -7.6 $ayb 85.6 $ayt
array set span {}
proc extend {key x} { global span; if {![info exists span($key)]} { set span($key) [list $x $x] }
  lassign $span($key) a b; set span($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]] }
for {set r -1} {$r <= 4} {incr r} {
  set yr [expr {$r*$PY}]
  # substrate tie strip under the row, joined to the ring
  if {$r >= 0} { tapstrip -7.6 [expr {$yr-4.265}] 85.6 [expr {$yr-4.265}] }
  for {set c 0} {$c < 7} {incr c} {
    set xc [expr {$c*$PX}]
    set d [lindex $rows [expr {$r+1}] $c]
    place d_mir $xc $yr
    # source: li into the tie strip, and m1 down to the VSS track
    rect locali [expr {[scol $xc 12]-0.085}] [expr {$yr-4.2}] [expr {[scol $xc 12]+0.085}] [expr {$yr-3.6}]
    if {$d eq "D"} {
      # dummy: drain into the tie strip too, gate pad strapped to the source column
      rect locali [expr {[dcol $xc 12]-0.085}] [expr {$yr-4.2}] [expr {[dcol $xc 12]+0.085}] [expr {$yr-3.6}]
      rect metal1 [expr {$xc+5.90}] [expr {$yr+3.30}] [expr {$xc+6.26}] [expr {$yr+3.735}]
      continue
    }
    set yt [ty $r VSS]
    rect metal1 [expr {[scol $xc 12]-0.115}] $yt [expr {[scol $xc 12]+0.115}] [expr {$yr-3.6}]
    via1 [scol $xc 12] $yt
    if {$d eq "M"} { set dn IREF; set gn IREF } else { set dn X$d; set gn GL }
    # drain: m1 column down to its track
    set yt [ty $r $dn]
    rect metal1 [expr {[dcol $xc 12]-0.115}] $yt [expr {[dcol $xc 12]+0.115}] [expr {$yr-3.6}]
    via1 [dcol $xc 12] $yt
    extend $r,$dn [dcol $xc 12]
    # gate: stub from the pad up to its track in the channel above
    set yt [ty [expr {$r+1}] $gn]
    m1v [expr {$xc-2.0}] [padc $yr 7] $yt
    via1 [expr {$xc-2.0}] $yt
    extend [expr {$r+1}],$gn [expr {$xc-2.0}]
  }
}
# the tracks, each from its farthest stub to its riser
for {set r 0} {$r <= 4} {incr r} {
  if {$r < 4} { m2h [ty $r VSS] -7.6 85.6 0.8; via1 -7.6 [ty $r VSS]; via1 85.6 [ty $r VSS] }
  foreach n {IREF GL} x [list $xIREF $xGL] {
    if {![info exists span($r,$n)]} continue
    m2h [ty $r $n] [lindex $span($r,$n) 0] [expr {$x+0.2}]
    via2 $x [ty $r $n]
  }
  foreach k {1 2 3 4} {
    if {![info exists span($r,X$k)]} continue
    lassign $span($r,X$k) a b
    m2h [ty $r X$k] [expr {min($a,$xX($k))-0.2}] [expr {max($b,$xX($k))+0.2}]
    via2 $xX($k) [ty $r X$k]
  }
}
m3v $xIREF [expr {[ty 0 IREF]-0.2}] [expr {[ty 4 IREF]+0.2}]
pin IREF metal3 [expr {$xIREF-0.2}] [expr {[ty 4 IREF]-1.0}] [expr {$xIREF+0.2}] [expr {[ty 4 IREF]+0.2}]
pin VSS metal1 -7.765 [expr {$ayt-0.165}] -5.0 [expr {$ayt+0.165}]

# ---- the four cells ------------------------------------------------------------------------------
# Each cell is the same drawing shifted by 27 um. NMOS row with the diffusion bottoms on one line;
# gate stubs go up to the channel above (PD, X, G), drains and sources go down to the channel
# below (OUT, X, G) or into the tie strip (VSS). M7's group sits below, in its own n-well.
set yb [expr {$ayb-10.8}]          ;# diffusion bottom of the NMOS row
set yPD [expr {$ayb-1.0}]; set yXu [expr {$ayb-1.8}]; set yGu [expr {$ayb-2.6}]
set ystrip [expr {$yb - 0.61}]
set yOUT [expr {$ayb-12.2}]; set yXl [expr {$ayb-13.0}]; set yGl [expr {$ayb-13.8}]
set yVBP [expr {$ayb-15.0}]
set gy [expr {$ayb-25.6}]          ;# centre of each M7 group
set yVDD [expr {$ayb-36.6}]
set ybot [expr {$ayb-38.2}]
tapstrip -7.6 $ystrip 111.0 $ystrip
# the array ring's left side and the right column's ties reach the strip in m1
m1v -7.6 $ystrip $ayb
mcon -7.6 $ystrip
m2h $yPD -7.0 100.2
pin PD metal2 0.0 [expr {$yPD-0.2}] 2.0 [expr {$yPD+0.2}]
# the VBP and VDD buses run on past cell 4's detector to the AND's risers (x 108, 109)
set xFr(4) 104.0; set xFr(3) 105.0; set xFr(2) 106.0; set xFr(1) 107.0
set xVBPr 108.0; set xVDDr 109.0
rect metal1 [expr {[xcell 1]+1.0}] [expr {$yVBP-0.2}] [expr {$xVBPr+0.2}] [expr {$yVBP+0.2}]
pin VBP metal1 [expr {[xcell 1]+1.0}] [expr {$yVBP-0.2}] [expr {[xcell 1]+3.0}] [expr {$yVBP+0.2}]
m2h $yVDD [expr {[xcell 1]+1.0}] [expr {$xVDDr+0.3}] 1.0
pin VDD metal2 [expr {[xcell 1]+1.0}] [expr {$yVDD-0.5}] [expr {[xcell 1]+3.0}] [expr {$yVDD+0.5}]

foreach k {1 2 3 4} {
  set x0 [xcell $k]
  # device origins: x, and y from the common diffusion bottom
  set x5 [expr {$x0+3.0}];  set y5 [expr {$yb+2.5+0.155}]
  set xpx [expr {$x0+6.5}]; set ypx [expr {$yb+0.5+0.155}]
  set x4 [expr {$x0+11.0}]; set y4 [expr {$yb+1.75+0.155}]
  set xpd [expr {$x0+15.5}]; set ypd $ypx
  set xcc [expr {$x0+21.4}]; set ycc [expr {$yb+3.5+0.155}]
  place d_m5 $x5 $y5
  place d_sw $xpx $ypx
  place d_m4 $x4 $y4
  place d_sw $xpd $ypd
  place d_mcc $xcc $ycc
  set xXr $xXc($k)
  set xGr [expr {$x0+12.5}]
  set xOr [expr {$x0+0.6}]
  # M5: drains (three columns) to OUT, sources (two) to X, the four gate pads joined to G
  foreach dx {-1.58 0 1.58} {
    rect metal1 [expr {$x5+$dx-0.115}] $yOUT [expr {$x5+$dx+0.115}] [expr {$yb+0.1}]
    via1 [expr {$x5+$dx}] $yOUT }
  foreach dx {-0.79 0.79} {
    rect metal1 [expr {$x5+$dx-0.115}] $yXl [expr {$x5+$dx+0.115}] [expr {$yb+0.1}]
    via1 [expr {$x5+$dx}] $yXl }
  rect metal1 [expr {$x5-1.45}] [expr {$y5+2.505}] [expr {$x5+1.45}] [expr {$y5+2.735}]
  m1v $x5 [expr {$y5+2.6}] $yGu; via1 $x5 $yGu
  # MPX: drain to VDD (m1 past the channel, then m2 down to the VDD bus), source to X, gate to PD
  rect metal1 [expr {[dcol $xpx 1]-0.115}] [expr {$yGl-0.6}] [expr {[dcol $xpx 1]+0.115}] [expr {$yb+0.1}]
  via1 [dcol $xpx 1] [expr {$yGl-0.6}]
  rect metal2 [expr {[dcol $xpx 1]-0.2}] $yVDD [expr {[dcol $xpx 1]+0.2}] [expr {$yGl-0.6}]
  rect metal1 [expr {[scol $xpx 1]-0.115}] $yXl [expr {[scol $xpx 1]+0.115}] [expr {$yb+0.1}]
  via1 [scol $xpx 1] $yXl
  # (its gate reaches PD in m3: MDL and MDH lie over the m1 path)
  cbox $xpx [padc $ypx 1] 0.2 0.22; paint metal1
  via12 $xpx [padc $ypx 1]; m3v $xpx [padc $ypx 1] $yPD; via2 $xpx $yPD
  # M4: drain to G, source into the strip, gate to X (upper channel)
  rect metal1 [expr {[dcol $x4 5]-0.115}] $yGl [expr {[dcol $x4 5]+0.115}] [expr {$yb+0.1}]
  via1 [dcol $x4 5] $yGl
  rect locali [expr {[scol $x4 5]-0.085}] [expr {$ystrip}] [expr {[scol $x4 5]+0.085}] [expr {$yb+0.1}]
  m1v $x4 [padc $y4 3.5] $yXu; via1 $x4 $yXu
  # MPD: drain to G, source into the strip, gate to PD
  rect metal1 [expr {[dcol $xpd 1]-0.115}] $yGl [expr {[dcol $xpd 1]+0.115}] [expr {$yb+0.1}]
  via1 [dcol $xpd 1] $yGl
  rect locali [expr {[scol $xpd 1]-0.085}] $ystrip [expr {[scol $xpd 1]+0.085}] [expr {$yb+0.1}]
  # (its m3 steps 0.5 um left below the channel, clear of the X risers that end at PD's track)
  cbox $xpd [padc $ypd 1] 0.2 0.22; paint metal1
  via12 $xpd [padc $ypd 1]; m3v $xpd [padc $ypd 1] [expr {$ayb-3.1}]
  rect metal3 [expr {$xpd-0.7}] [expr {$ayb-3.5}] [expr {$xpd+0.2}] [expr {$ayb-3.1}]
  m3v [expr {$xpd-0.5}] [expr {$ayb-3.5}] $yPD; via2 [expr {$xpd-0.5}] $yPD
  # MCC: source and drain into the strip, gate to G
  foreach xc [list [dcol $xcc 7] [scol $xcc 7]] {
    rect locali [expr {$xc-0.085}] $ystrip [expr {$xc+0.085}] [expr {$yb+0.1}] }
  m1v $xcc [padc $ycc 7] $yGu; via1 $xcc $yGu
  # local tracks
  m2h $yXu [expr {$xXr-0.2}] [expr {$x4+0.2}]
  m2h $yGu [expr {$x5-0.2}] [expr {$xcc+0.2}]
  m2h $yOUT [expr {$xOr-0.2}] [expr {$x5+1.78}]
  m2h $yXl [expr {$x5-0.99}] [expr {$xXr+0.2}]
  # M7 group: eleven units, drains joined in m2 to G, sources in m2 to VDD, gates (poly) to VBP
  set gx [expr {$x0+8.0}]
  place d_m7 $gx $gy
  set xd [expr {$gx-5.145}]; set xs [expr {$gx+5.145}]
  for {set i 0} {$i < 11} {incr i} {
    set yi [expr {$gy-8.2+1.64*$i}]
    via1 $xd $yi; via1 $xs $yi }
  rect metal2 [expr {$xd-0.2}] [expr {$gy-8.4}] [expr {$xd+0.2}] [expr {$yGl+0.2}]
  m2h $yGl [expr {$xd-0.2}] [expr {[dcol $xpd 1]+0.2}]
  rect metal2 [expr {$xs-0.2}] $yVDD [expr {$xs+0.2}] [expr {$gy+8.4}]
  via1 $xs [expr {$gy-9.71}]
  m1v $gx [expr {$gy+9.0}] $yVBP
  # risers: X from the array to both channels, G between the channels, OUT down to its pin
  m3v $xX($k) [expr {$yXj($k)-0.2}] [expr {[ty 3 X$k]+0.2}]
  rect metal4 [expr {min($xX($k),$xXr)-0.2}] [expr {$yXj($k)-0.2}] [expr {max($xX($k),$xXr)+0.2}] [expr {$yXj($k)+0.2}]
  foreach xv [list $xX($k) $xXr] { cbox $xv $yXj($k) 0.16 0.16; sky130::via3_draw }
  m3v $xXr [expr {$yXl-0.2}] [expr {$yXj($k)+0.2}]
  via2 $xXr $yXu; via2 $xXr $yXl
  m3v $xGr [expr {$yGl-0.2}] [expr {$yGu+0.2}]
  via2 $xGr $yGu; via2 $xGr $yGl
  m3v $xOr $ybot [expr {$yOUT+0.2}]
  via2 $xOr $yOUT
  pin IOUT$k metal3 [expr {$xOr-0.2}] $ybot [expr {$xOr+0.2}] [expr {$ybot+1.0}]

  # -- the window detector --
  # MDL over M4, MDH over MDL: the same orientation as M4 and centred on it, so that the two
  # replicas see M4's gradients; M4's X stub runs up through their gate pads (all three gate X).
  set ydl [expr {$ayb-5.9}]; set ydh [expr {$ayb-4.4}]
  place d_dl $x4 $ydl
  place d_dh $x4 $ydh
  # sources (right) to VSS: m1 down beside MPD's gate onto MPD's source column (li to the strip)
  set xsv [expr {$x0+16.6}]
  rect metal1 [expr {[scol $x4 10]-0.115}] [dbot $ydl 0.7] [expr {$xsv+0.15}] [expr {[dbot $ydl 0.7]+0.7}]
  rect metal1 [expr {[scol $x4 10]-0.115}] [dbot $ydh 0.42] [expr {$xsv+0.15}] [expr {[dbot $ydh 0.42]+0.42}]
  rect metal1 [expr {$xsv-0.15}] [expr {$ypd-0.055}] [expr {$xsv+0.15}] [dbot $ydh 0.42]
  rect metal1 [expr {[scol $xpd 1]-0.115}] [expr {$ypd-0.055}] [expr {$xsv+0.15}] [expr {$ypd-0.455}]
  # drains (left): NL and NH out in m2 to their m3 risers
  # (NL's riser clear of M7's source strap, VDD in m2 at x0 + 13.1, where it meets NL's m2)
  set xNL [expr {$x0+13.7}]; set xNH [expr {$x0+14.45}]
  set yNLu [expr {$ydl-0.155}]; set yNHu [expr {$ydh-0.155}]
  foreach yv [list $yNLu $yNHu] { cbox [dcol $x4 10] $yv 0.2 0.22; paint metal1; via1 [dcol $x4 10] $yv }
  m2h $yNLu [expr {[dcol $x4 10]-0.2}] [expr {$xNL+0.2}] 0.3; via2 $xNL $yNLu
  m2h $yNHu [expr {[dcol $x4 10]-0.2}] [expr {$xNH+0.2}] 0.3; via2 $xNH $yNHu
  # MSH (mirrored: source S2 left, drain F right) and MFD (drain F left, gate F, source VSS) under
  # the tie strip, right of the cell's lower channel; the strip is their substrate tie
  set xsh [expr {$x0+16.6}]; set ysh [expr {$ayb-12.7}]
  set xfd [expr {$x0+20.8}]; set yfd [expr {$ayb-12.4}]
  place d_dsh $xsh $ysh h
  place d_dfd $xfd $yfd
  # F: MSH's drain to MFD's drain and gate
  rect metal1 [expr {$xsh+0.53}] [expr {$yfd-0.055}] [expr {[dcol $xfd 4]+0.115}] [expr {$yfd+0.345}]
  rect metal1 [expr {[dcol $xfd 4]-0.115}] [expr {$yfd-0.445}] [expr {[dcol $xfd 4]+0.245}] [expr {$yfd-0.055}]
  set xF [expr {$x0+17.75}]; set yF [expr {$yfd+0.145}]
  via123 $xF $yF
  # MFD's source: li up into the strip
  rect locali [expr {[scol $xfd 4]-0.085}] [expr {$yfd+0.3}] [expr {[scol $xfd 4]+0.085}] $ystrip
  # S2: MSH's source down in m3 to MSL
  set xS2 [expr {$xsh-0.645}]; set yS2a [expr {$ysh+0.1}]
  cbox $xS2 $yS2a 0.2 0.22; paint metal1; via12 $xS2 $yS2a
  # NH: MSH's gate pad (below it) from the NH riser in m2, under the lower channel's G track
  set yNHb [expr {$ayb-14.4}]
  rect metal1 [expr {$xsh-0.22}] [expr {$ysh-0.9}] [expr {$xsh+0.22}] [expr {$ysh-0.505}]
  via1 $xsh [expr {$ysh-0.7}]
  rect metal2 [expr {$xsh-0.15}] [expr {$yNHb-0.15}] [expr {$xsh+0.15}] [expr {$ysh-0.7}]
  m2h $yNHb [expr {$xNH-0.2}] [expr {$xsh+0.15}] 0.3; via2 $xNH $yNHb
  # the pfets, turned 90 degrees, in one n-well merged with M7's: MLS, MFS (L 20) and MHS (L 10)
  # with their sources on the VDD bus and their gate pads run up to the VBP bus; MSL (turned 270:
  # source up, gate pad left) at the top beside them
  set c1 [expr {$x0+15.4}]; set c2 [expr {$x0+17.4}]; set c3 [expr {$x0+19.4}]; set c4 [expr {$x0+21.4}]
  set y20 [expr {$ayb-26.0}]; set y10 [expr {$ayb-31.0}]; set ysl [expr {$ayb-16.5}]
  place d_dp20 $c1 $y20 90
  place d_dp20 $c2 $y20 90
  place d_dp10 $c3 $y10 90
  place d_dp1 $c4 $ysl 270
  rect nwell [expr {$x0+14.0}] [expr {$ayb-36.65}] [expr {$x0+22.6}] [expr {$ayb-15.35}]
  set yrt [expr {$ayb-15.855}]   ;# the drain rows of MLS and MFS, the source row of MSL
  set yrs [expr {$ayb-36.145}]   ;# the source rows on VDD
  foreach c [list $c1 $c2 $c3] ypt [list [expr {$y20+9.9}] [expr {$y20+9.9}] [expr {$y10+4.9}]] {
    land [expr {$c-0.68}] [expr {$c+0.32}] [expr {$yrs-0.2}]
    via1 [expr {$c-0.18}] [expr {$yrs-0.2}]
    rect metal1 [expr {$c+0.525}] $ypt [expr {$c+0.755}] [expr {$yVBP+0.2}]
  }
  # S1: MFS's drain to MSL's source, in m2 along the top rows
  foreach c [list $c2 $c1] { land [expr {$c-0.68}] [expr {$c+0.32}] $yrt; via1 [expr {$c-0.18}] $yrt }
  land [expr {$c4-0.32}] [expr {$c4+0.68}] $yrt; via1 [expr {$c4+0.18}] $yrt
  m2h $yrt [expr {$c2-0.33}] [expr {$c4+0.33}] 0.3
  # NL: its riser, MLS's drain and MSL's gate pad, in m2
  set yNL [expr {$ayb-18.0}]
  m3v $xNL [expr {$yNL-0.2}] [expr {$yNLu+0.2}]
  via2 $xNL $yNL
  rect metal2 [expr {$c1-0.33}] $yNL [expr {$c1-0.03}] $yrt
  rect metal1 [expr {$c4-0.955}] [expr {$ysl-0.23}] [expr {$c4-0.525}] [expr {$ysl+0.23}]
  via1 [expr {$c4-0.74}] $ysl
  rect metal2 [expr {$c4-0.89}] $yNL [expr {$c4-0.59}] $ysl
  m2h $yNL [expr {$xNL-0.14}] [expr {$c4-0.59}] 0.3
  # S2: down from MSH in m3, across to MSL's drain row
  set yS2 [expr {$ysl-0.645}]
  m3v $xS2 [expr {$yS2-0.2}] [expr {$yS2a+0.2}]
  rect metal3 $xS2 [expr {$yS2-0.2}] [expr {$c4+0.38}] [expr {$yS2+0.2}]
  land [expr {$c4-0.32}] [expr {$c4+0.68}] [expr {$yS2-0.09}]
  via12 [expr {$c4+0.18}] $yS2
  # NH: its riser down past MSH to MHS's drain row
  set yNHr [expr {$y10+5.145}]
  m3v $xNH [expr {$yNHr-0.2}] [expr {$yNHu+0.2}]
  rect metal3 $xNH [expr {$yNHr-0.2}] [expr {$c3-0.18}] [expr {$yNHr+0.2}]
  land [expr {$c3-0.68}] [expr {$c3+0.32}] $yNHr
  via12 [expr {$c3-0.18}] $yNHr
  # F: an m4 track of its own (F1 lowest) east to the AND's risers
  set yFt($k) [expr {$ayb-15.4+0.8*($k-1)}]
  m4v $xF [expr {$yFt($k)-0.15}] [expr {$yF+0.15}]
  m4h $yFt($k) [expr {$xF-0.15}] [expr {$xFr($k)+0.15}]
}

# ---- the right column: RF over MCF over MPDG ----------------------------------------------------
set xr 100.0
set yrf 35.6; set ymcf 10.0; set ympdg -2.2
place d_rf $xr $yrf
place d_mcf $xr $ymcf
place d_mpdg $xr $ympdg
# RF ends (bottom of its first and last leg): m1 on the poly contacts, then m2 to IREF and GL
foreach sx {-1 1} {
  set xe [expr {$xr + $sx*2.905}]
  rect viali [expr {$xe-0.095}] [expr {$yrf-12.62}] [expr {$xe+0.095}] [expr {$yrf-10.63}]
  rect metal1 [expr {$xe-0.145}] [expr {$yrf-12.68}] [expr {$xe+0.145}] [expr {$yrf-10.57}] }
via1 [expr {$xr-2.905}] [expr {$yrf-11.1}]
m2h [expr {$yrf-11.1}] [expr {$xIREF-0.2}] [expr {$xr-2.905}]
via2 $xIREF [expr {$yrf-11.1}]
via1 [expr {$xr+2.905}] [expr {$yrf-12.1}]
m2h [expr {$yrf-12.1}] [expr {$xGL-0.2}] [expr {$xr+2.905}]
via2 $xGL [expr {$yrf-12.1}]
# RF's ring: m1 on its bottom side, to VSS
rect mcon [expr {$xr-3.2}] [expr {$yrf-13.355}] [expr {$xr+3.2}] [expr {$yrf-13.185}]
rect metal1 [expr {$xr-3.26}] [expr {$yrf-13.415}] 111.165 [expr {$yrf-13.125}]
# MCF: gate to GL, source and drain down to its ring (VSS)
m1v $xr [padc $ymcf 18] [expr {$ymcf+10.6}]
via1 $xr [expr {$ymcf+10.6}]
m2h [expr {$ymcf+10.6}] [expr {$xGL-0.2}] [expr {$xr+0.2}]
via2 $xGL [expr {$ymcf+10.6}]
foreach xc [list [dcol $xr 18] [scol $xr 18]] {
  rect metal1 [expr {$xc-0.115}] [expr {$ymcf-9.8}] [expr {$xc+0.115}] [expr {$ymcf-9.1}] }
rect metal1 109.6 [expr {$ymcf-9.925}] 111.165 [expr {$ymcf-9.695}]
# MPDG: drain to GL, gate (bottom contact) to PD, source to its ring (VSS)
rect metal1 [expr {$xr+0.53}] [expr {$ympdg+0.6}] [expr {$xr+0.76}] [expr {$ympdg+1.3}]
via1 [expr {$xr-0.645}] [expr {$ympdg+0.155}]
m2h [expr {$ympdg+0.155}] [expr {$xGL-0.2}] [expr {$xr-0.645}]
via2 $xGL [expr {$ympdg+0.155}]
via1 $xr [expr {$ympdg-0.62}]
rect metal2 [expr {$xr-0.2}] [expr {$yPD-0.2}] [expr {$xr+0.2}] [expr {$ympdg-0.62}]
rect metal1 [expr {$xr+1.2}] [expr {$ympdg+1.195}] 111.165 [expr {$ympdg+1.425}]
# GL riser from MPDG to the top channel; the right column's VSS down to the strip
m3v $xGL [expr {$ympdg+0.155-0.2}] [expr {[ty 4 GL]+0.2}]
m1v 111.0 $ystrip [expr {$yrf-13.125}]
mcon 111.0 $ystrip

# ---- the AND: OUTOK = PGOOD and F1..F4 --------------------------------------------------------------
# Right of the right column, where the macro leaves room above trim_dac: an NMOS row over its tie
# strip (the stack MA4, MA3, MA2, MA1, MAP from VSS up to NO, mirrored so that each device's drain
# meets the next one's source; MON), and above it an n-well with MAR (L 20, lying), MAQ and MOP
# over their n-tap strip. F1..F4 come up in m4 beside the right column, VBP and VDD in m3; PGOOD
# and OUTOK leave in m3 at the right edge, where the macro reaches them.
set ybn 10.61                       ;# diffusion bottom of the NMOS row
set yta [expr {$ybn-0.61}]
tapstrip 112.6 $yta 132.6 $yta
rect mcon 112.9 [expr {$yta-0.085}] 132.3 [expr {$yta+0.085}]
rect metal1 110.85 [expr {$yta-0.165}] 132.765 [expr {$yta+0.165}]
set ya [expr {$ybn+1.155}]; set y1 [expr {$ybn+0.655}]
foreach k {4 3 2 1} xa {114.0 116.0 118.0 120.0} yt {16.4 15.6 14.8 14.0} {
  place d_aa $xa $ya h
  set xMA($k) $xa
  # gate: F(k) from its riser, the highest track for the leftmost device
  m1v $xa [padc $ya 2] $yt
  via123 $xa $yt
  m4v $xFr($k) [expr {$yFt($k)-0.15}] [expr {$yt+0.15}]
  m4h $yt [expr {$xFr($k)-0.15}] [expr {$xa+0.15}]
}
set xMAP 122.0; set xMON 124.5
place d_sw $xMAP $y1 h
place d_aon $xMON $y1
# the stack's inner nodes A3 .. A0: each drain (right) to the next source (left), under the pads
foreach xa {114.0 116.0 118.0 120.0} {
  rect metal1 [expr {$xa+0.53}] [expr {$ybn+0.15}] [expr {$xa+1.47}] [expr {$ybn+0.55}]
}
# MA4's and MON's sources into the strip
foreach xs [list [expr {$xMA(4)-0.645}] [expr {$xMON+0.395}]] {
  rect locali [expr {$xs-0.085}] $yta [expr {$xs+0.085}] [expr {$ybn+0.1}]
}
# MOD (OUTOK to VSS, gate PD) beside MON, on the same strip: its fingers' outer columns and every
# second one into the strip (VSS), the three between them to OUTOK's riser in m2 (5 um away); PD
# comes in m4 from its track past the macro's IREF run (as VDD and VBP), then in m3 under the row
set xMOD 129.7; set yMOD [expr {$ybn+2.5+0.155}]
place d_aod $xMOD $yMOD
foreach dx {-2.37 -0.79 0.79 2.37} {
  rect locali [expr {$xMOD+$dx-0.085}] $yta [expr {$xMOD+$dx+0.085}] [expr {$ybn+0.1}] }
foreach dx {-1.58 0 1.58} { via1 [expr {$xMOD+$dx}] 13.5 }
rect metal1 [expr {$xMOD-2.24}] [expr {$yMOD+2.505}] 133.4 [expr {$yMOD+2.735}]
set xPD 110.3; set yPDa 8.0
m2h $yPD 100.0 [expr {$xPD+0.2}]
via2 $xPD $yPD; cbox $xPD $yPD 0.16 0.16; sky130::via3_draw; cbox $xPD $yPD 0.25 0.25; paint metal3
m4v $xPD [expr {$yPD-0.25}] [expr {$yPDa+0.25}]
cbox $xPD $yPDa 0.16 0.16; sky130::via3_draw; cbox $xPD $yPDa 0.25 0.25; paint metal3
rect metal3 [expr {$xPD-0.25}] [expr {$yPDa-0.2}] 133.4 [expr {$yPDa+0.2}]
m3v 133.2 [expr {$yPDa-0.2}] [expr {$yMOD+2.85}]
cbox 133.2 [expr {$yMOD+2.62}] 0.2 0.22; paint metal1
via12 133.2 [expr {$yMOD+2.62}]
# the p-channel half: MAR (lying), MAQ and MOP over the n-tap strip; above them a second n-tap
# strip and the delay's pfets MEP, MFP, MBP, their gate pads up (the well 31 um high)
rect nwell 112.2 18.6 133.8 31.0
set yntap 19.3
ntapstrip 112.9 133.1 $yntap
set xMAR 123.0; set yMAR 20.98
set xMAQ 115.0; set yMAQ 23.28
set xMOP 127.5; set yMOP 23.78
place d_dp20 $xMAR $yMAR
place d_dp1 $xMAQ $yMAQ
place d_aop $xMOP $yMOP
# VDD: MAR's source (li) and MAQ's and MOP's (m2) onto the n-tap strip; the strip from the VDD bus
rect locali [expr {[scol $xMAR 20]-0.085}] $yntap [expr {[scol $xMAR 20]+0.085}] [expr {$yMAR-0.58}]
set xs [scol $xMAQ 1]
via1 $xs 23.0; via1 $xs $yntap
rect metal2 [expr {$xs-0.15}] $yntap [expr {$xs+0.15}] 23.0
set ymo [expr {$yMOP-0.155}]
land [scol $xMOP 8] [expr {[scol $xMOP 8]+0.57}] $ymo; via1 [expr {[scol $xMOP 8]+0.2}] $ymo
set xs [expr {[scol $xMOP 8]+0.2}]
via1 $xs $yntap
rect metal2 [expr {$xs-0.15}] $yntap [expr {$xs+0.15}] $ymo
# (VDD and VBP rise in m4 where the macro's IREF run crosses in m3 at y -5, then in m3 under the
# F tracks)
set yup 9.0
via123 $xVDDr $yVDD
m4v $xVDDr $yVDD $yup
cbox $xVDDr $yup 0.16 0.16; sky130::via3_draw
m3v $xVDDr [expr {$yup-0.25}] [expr {$yntap+0.2}]
rect metal3 [expr {$xVDDr-0.2}] [expr {$yntap-0.2}] 113.9 [expr {$yntap+0.2}]
via12 113.7 $yntap
# VBP: MAR's gate pad from the VBP bus; the riser goes on up to MD1's gate
via123 $xVBPr $yVBP
m4v $xVBPr $yVBP $yup
cbox $xVBPr $yup 0.16 0.16; sky130::via3_draw
m3v $xVBPr [expr {$yup-0.25}] 25.4
rect metal3 [expr {$xVBPr-0.2}] 21.42 116.7 21.82
via12 116.5 21.62
# NO: MAR's and MAQ's drains, MOP's gate, MAP's drain, MON's gate (m2)
set xNO [dcol $xMAR 20]
via1 $xNO 20.8
rect metal2 [expr {$xNO-0.15}] 11.1 [expr {$xNO+0.15}] 25.6
m2h 25.6 [expr {$xNO-0.15}] [expr {$xMOP+0.15}] 0.3
via1 [dcol $xMAQ 1] 23.1
rect metal2 [expr {[dcol $xMAQ 1]-0.15}] 23.1 [expr {[dcol $xMAQ 1]+0.15}] 25.6
cbox $xMOP 24.3 0.2 0.22; paint metal1; via1 $xMOP 24.3
rect metal2 [expr {$xMOP-0.15}] 24.3 [expr {$xMOP+0.15}] 25.6
m2h 11.1 [expr {$xNO-0.15}] [expr {$xMAP+0.645+0.15}] 0.3
via1 [expr {$xMAP+0.645}] 11.1
rect metal2 [expr {$xMAP+0.495}] 11.1 [expr {$xMAP+0.795}] 12.6
m2h 12.6 [expr {$xMAP+0.495}] [expr {$xMON+0.15}] 0.3
rect metal2 [expr {$xMON-0.15}] 11.95 [expr {$xMON+0.15}] 12.6
via1 $xMON 11.95
# OUTOK: MON's, MOP's and MOD's drains, up to its pin at the right edge
set xOK [expr {$xMON-0.395}]
via12 $xOK 11.0
m2h 13.5 [expr {$xOK-0.2}] [expr {$xMOD+1.73}] 0.3
via2 $xOK 13.5
set xs [expr {[dcol $xMOP 8]-0.15}]
land [expr {$xs-0.3}] [expr {[dcol $xMOP 8]+0.115}] $ymo; via1 $xs $ymo
m2h $ymo [expr {$xs-0.15}] [expr {$xOK+0.2}] 0.3
via2 $xOK $ymo
m3v $xOK 10.8 34.6
rect metal3 $xOK 34.2 133.8 34.6
pin OUTOK metal3 133.4 34.2 133.8 34.6

# ---- PGOOD's delay: DL = a narrow unit (MD1, gate VBP) into MDC, emptied by MDR while PGOOD is
# ---- low; MEP/MEN read it, MFP/MFN give DLD to MAP's gate -----------------------------------------
# MD1 (W 0.42, L 20: narrow, so that little channel charge goes into VBP as DL reaches VDD) stands
# turned in its own n-well left of the AND, in the 7 um between RF and the AND's well, its gate pad
# on the left, on the VBP riser; VDD comes to its upper end (source) on the n-tap strip above it,
# DL leaves its lower end (drain) up in m2 beside it. Its contact columns are only 0.42 wide, so
# each via lands on an m1 pad that reaches right, away from the gate pad.
set cD1 109.0; set yD 34.6
place d_dmd $cD1 $yD 270
set yDb [expr {$yD-10.145}]; set yDt [expr {$yD+10.145}]
set yVt 45.625                      ;# MD1's upper n-tap strip, and VDD's m1 run east from it
set yCAP 52.2                       ;# MDC's centre, above that run; its ring's bottom side at yCAP - 5.81
# (an n-tap strip at each end: no p-diffusion more than 15 um from a tap)
rect nwell 105.95 23.15 110.05 46.1
ntapstrip 106.4 109.6 $yVt
ntapstrip 106.4 109.6 23.6
land [expr {$cD1-0.03}] [expr {$cD1+0.97}] $yDb; via1 [expr {$cD1+0.5}] $yDb
rect metal2 [expr {$cD1+0.35}] $yDb [expr {$cD1+0.65}] $yDt
rect metal1 107.8 24.9 [expr {$cD1-0.25}] 25.5
via12 108.0 25.2
rect metal1 [expr {$cD1-0.03}] [expr {$yDt-0.205}] [expr {$cD1+0.97}] $yVt
# MDC, an nfet on VSS (a pfet on VDD dragged DL below VSS as VDD fell: see the schematic): gate DL
# (pad on top), source and drain down to its substrate tap ring (VSS), which reaches the n row's
# tie strip below in m2. Under it VDD runs in m1 from MD1's n-tap strip to the VDD riser at the
# right edge, which joins it to the AND's n-tap strips.
set xCAP 124.45
place d_dmc $xCAP $yCAP
foreach xc [list [dcol $xCAP 14] [scol $xCAP 14]] {
  rect metal1 [expr {$xc-0.115}] [expr {$yCAP-5.8}] [expr {$xc+0.115}] [expr {$yCAP-5.1}] }
rect metal1 109.6 [expr {$yVt-0.165}] 133.5 [expr {$yVt+0.165}]
set xVDDe 133.3
via1 $xVDDe $yntap; via1 $xVDDe 27.0; via1 $xVDDe $yVt
rect metal2 [expr {$xVDDe-0.2}] [expr {$yntap-0.2}] [expr {$xVDDe+0.2}] [expr {$yVt+0.2}]
# the pfet row (y 29.5): MEP (L 10), MFP (mirrored, drain right), MBP; sources down into the n-tap
# strip at y 27; the n row (y 34.21, MEN at 34.5) under its tie strip at y 35.5, each device under
# its pfet, gate pads facing the pfets' so that one m1 stub makes each inverter's input
set yP 29.5; set ypt 27.0; set yNs 35.5; set yN [expr {$yNs-1.29}]; set yNE [expr {$yNs-1.0}]
set xE 118.3; set xF 125.6; set xB 131.2; set xR 128.4
ntapstrip 112.9 133.1 $ypt
rect metal1 133.1 [expr {$ypt-0.165}] 133.45 [expr {$ypt+0.165}]
place d_dp10 $xE $yP
place d_dp1 $xF $yP h
place d_dp1 $xB $yP
foreach xs [list [scol $xE 10] [dcol $xF 1] [scol $xB 1]] {
  rect locali [expr {$xs-0.085}] $ypt [expr {$xs+0.085}] [expr {$yP-0.58}] }
tapstrip 112.6 $yNs 132.4 $yNs
rect mcon 112.9 [expr {$yNs-0.085}] 132.1 [expr {$yNs+0.085}]
rect metal1 110.85 [expr {$yNs-0.165}] 132.565 [expr {$yNs+0.165}]
m1v 111.0 [expr {$yrf-13.3}] $yNs
# MDC's ring (VSS) down to this strip in m2, right of DL's track
via1 131.6 $yNs; via1 131.6 [expr {$yCAP-5.81}]
rect metal2 131.45 $yNs 131.75 [expr {$yCAP-5.81}]
place d_den $xE $yNE
place d_dn1 $xF $yN h
place d_dn1 $xR $yN
place d_dn1 $xB $yN
foreach xs [list [scol $xE 10] [dcol $xF 1] [scol $xR 1] [scol $xB 1]] yd [list $yNE $yN $yN $yN] {
  rect locali [expr {$xs-0.085}] [expr {$yd+0.3}] [expr {$xs+0.085}] $yNs }
foreach xg [list $xE $xF $xB] yg [list [expr {$yNE-0.3}] [expr {$yN-0.505}] [expr {$yN-0.505}]] {
  m1v $xg [expr {$yP+0.5}] $yg }
# each inverter's output: its two drains joined in m2 (DLB, DLD, PGB)
# (MEN's via higher on its narrow column, clear of its gate pad)
foreach xd [list [dcol $xE 10] [scol $xF 1] [dcol $xB 1]] yd [list [expr {$yNE+0.2}] [expr {$yN+0.1}] [expr {$yN+0.1}]] {
  via1 $xd [expr {$yP-0.2}]
  cbox $xd $yd 0.2 0.22; paint metal1; via1 $xd $yd
  rect metal2 [expr {$xd-0.15}] [expr {$yP-0.2}] [expr {$xd+0.15}] $yd
}
# DLB to MFP's and MFN's gates
m2h 32.0 [expr {[dcol $xE 10]-0.15}] [expr {$xF+0.15}] 0.3
via1 $xF 32.0
# DLD down the m3 riser to MAP's gate
m2h [expr {$yP-0.2}] [expr {$xMAP-0.2}] [scol $xF 1] 0.3
via2 $xMAP [expr {$yP-0.2}]
m1v $xMAP [padc $y1 1] 12.35
via12 $xMAP 12.35
m3v $xMAP 12.15 [expr {$yP}]
# PGB to MDR's gate
rect metal1 [expr {$xR-0.22}] 32.9 [expr {$xR+0.22}] [expr {$yN-0.505}]
via1 $xR 33.1
m2h 33.1 [expr {$xR-0.15}] [expr {[dcol $xB 1]+0.15}] 0.3
# DL: MD1's m2 from its lower end, MEP's and MEN's gates, MDR's drain, MDC's gate pad (m2 at y yDt)
m2h $yDt [expr {$cD1+0.35}] [expr {[dcol $xR 1]+0.15}] 0.3
via1 $xE 33.0
rect metal2 [expr {$xE-0.15}] 33.0 [expr {$xE+0.15}] $yDt
set xd [dcol $xR 1]
cbox $xd [expr {$yN+0.1}] 0.2 0.22; paint metal1; via1 $xd [expr {$yN+0.1}]
rect metal2 [expr {$xd-0.15}] [expr {$yN+0.1}] [expr {$xd+0.15}] $yDt
set yg [padc $yCAP 10]
cbox 120.0 [expr {$yg+0.1}] 0.2 0.22; paint metal1; via1 120.0 [expr {$yg+0.1}]
rect metal2 119.85 $yDt 120.15 [expr {$yg+0.1}]
# PGOOD: from its pin at the right edge (m3) to MBP's and MBN's gates, and down at x 115 to MAQ's
via1 $xB 31.2
m2h 31.2 [expr {$xB-0.15}] 132.65 0.3
rect metal2 132.35 31.05 132.65 36.55
via2 132.5 36.4
via1 $xMAQ 23.95
rect metal2 [expr {$xMAQ-0.15}] 23.95 [expr {$xMAQ+0.15}] 24.45
via2 $xMAQ 24.3
m3v $xMAQ 24.1 36.6
rect metal3 [expr {$xMAQ-0.2}] 36.2 133.8 36.6
pin PGOOD metal3 133.4 36.2 133.8 36.6

# ---- write ------------------------------------------------------------------------------------
select top cell
expand
file mkdir [file dirname $out]
gds write $out
puts "out_core: wrote $out, [box width] x [box height] internal units"
quit -noprompt
