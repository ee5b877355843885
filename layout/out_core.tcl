# out_core -- drawn core of cgm_bias: input diode MIN, the four output mirror devices M3 (one
# common-centroid array), gate-line filter RF + MCF, PD clamp MPDG, and the four regulated-cascode
# cells (M5, M4, M7 x 11, MCC, MPD, MPX). Every device comes from the kit's generators; this script
# places them and writes the wires. Run from the project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/out_core.tcl
# It writes build/layout/out_core.gds (never committed). Units: um; origin at the centre of the
# left end's dummy finger of the array's lowest active row.
#
# Floor plan (x right, y up):
#   y -18 .. 60   the mirror array (x -8 .. 86), its IREF and GL risers, then RF over MCF over MPDG
#   y -19 .. -32  the four cells' NMOS in one row, 27 um a cell, with a channel above and below
#   y -33 .. -56  the four cells' M7 groups (11 PMOS units each) in their n-wells; VBP and VDD buses
# The cells' y are counted from the array ring's bottom side (ayb).
# Layers: m1 device stubs and VSS ties, m2 horizontal tracks, m3 vertical risers, m4 the four X
# jogs under the array.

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
proc place {name x y} {
  select top cell
  box values [um $x] [um $y] [um $x] [um $y]
  getcell $name child 0 0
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
rect metal1 [expr {[xcell 1]+1.0}] [expr {$yVBP-0.2}] [expr {[xcell 4]+15.0}] [expr {$yVBP+0.2}]
pin VBP metal1 [expr {[xcell 1]+1.0}] [expr {$yVBP-0.2}] [expr {[xcell 1]+3.0}] [expr {$yVBP+0.2}]
m2h $yVDD [expr {[xcell 1]+1.0}] [expr {[xcell 4]+15.0}] 1.0
pin VDD metal2 [expr {[xcell 1]+1.0}] [expr {$yVDD-0.5}] [expr {[xcell 1]+3.0}] [expr {$yVDD+0.5}]

foreach k {1 2 3 4} {
  set x0 [xcell $k]
  # device origins: x, and y from the common diffusion bottom
  set x5 [expr {$x0+3.0}];  set y5 [expr {$yb+2.5+0.155}]
  set xpx [expr {$x0+6.5}]; set ypx [expr {$yb+0.5+0.155}]
  set x4 [expr {$x0+11.0}]; set y4 [expr {$yb+1.75+0.155}]
  set xpd [expr {$x0+15.5}]; set ypd $ypx
  set xcc [expr {$x0+21.0}]; set ycc [expr {$yb+3.5+0.155}]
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
  m1v $xpx [padc $ypx 1] $yPD; via1 $xpx $yPD
  # M4: drain to G, source into the strip, gate to X (upper channel)
  rect metal1 [expr {[dcol $x4 5]-0.115}] $yGl [expr {[dcol $x4 5]+0.115}] [expr {$yb+0.1}]
  via1 [dcol $x4 5] $yGl
  rect locali [expr {[scol $x4 5]-0.085}] [expr {$ystrip}] [expr {[scol $x4 5]+0.085}] [expr {$yb+0.1}]
  m1v $x4 [padc $y4 3.5] $yXu; via1 $x4 $yXu
  # MPD: drain to G, source into the strip, gate to PD
  rect metal1 [expr {[dcol $xpd 1]-0.115}] $yGl [expr {[dcol $xpd 1]+0.115}] [expr {$yb+0.1}]
  via1 [dcol $xpd 1] $yGl
  rect locali [expr {[scol $xpd 1]-0.085}] $ystrip [expr {[scol $xpd 1]+0.085}] [expr {$yb+0.1}]
  m1v $xpd [padc $ypd 1] $yPD; via1 $xpd $yPD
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

# ---- write ------------------------------------------------------------------------------------
select top cell
expand
file mkdir [file dirname $out]
gds write $out
puts "out_core: wrote $out, [box width] x [box height] internal units"
quit -noprompt
