# startup -- drawn enable buffer and gated start-up kick of cgm_bias (netlist/startup.spice): the EN
# pull-down stack XMEN1..3, the two inverters XMI1 (PD) and XMI2 (ENI), the VBN sense stack
# XMS1..3 with XMSN, and the kick pair XMK1, XMK2. Every device comes from the kit's generators;
# this script places them and writes the wires. Run from the project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/startup.tcl
# It writes build/layout/startup.gds (never committed). Units: um; origin at the left end of the
# VSS tie strip's centre line.
#
# Floor plan (x right, y up): plain placement, no matching.
#   y  0        VSS tie strip (m1 rail), the whole width
#   y  1 .. 5   NMOS row: the EN pull-down stack (three W 0.42, L 20 devices stacked, x 1 .. 22),
#               then XMI1N, XMI2N, XMSN and the kick pair XMK1, XMK2 at the right edge, which faces
#               bm_core's VBP entry (the VBP pin is on that edge)
#   y  6 .. 11  channel: seven m3 tracks (VBP, EN, VDD, PD, ENI, VBN, KG)
#   y 11 .. 18  n-well on VDD: the VBN sense stack (three W 0.42, L 20 pfets, above the EN stack),
#               XMI1P over XMI1N, XMI2P over XMI2N; the VDD n-tap strip (m1 rail) on top
# Layers: li into the tie strips for VSS and VDD terminals, m1 device stubs, gate stubs and the
# stacks' series jumpers, m2 risers from drains and sources to the channel, m3 tracks.

set out build/layout/startup.gds
snap internal

# ---- small drawing helpers --------------------------------------------------------------------
proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
             [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}
proc cbox {x y hw hh} { box values [um [expr {$x-$hw}]] [um [expr {$y-$hh}]] [um [expr {$x+$hw}]] [um [expr {$y+$hh}]] }
proc via1 {x y} { cbox $x $y 0.13 0.13; sky130::via1_draw }
proc via2 {x y} { cbox $x $y 0.14 0.14; sky130::via2_draw }
# m1 up to an m3 track: via1 and via2 stacked
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc m1v {x y1 y2} { rect metal1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc m1h {y x1 x2} { rect metal1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc m2v {x y1 y2} { rect metal2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc m3h {y x1 x2} { rect metal3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }
# tie strip along a horizontal centre line: MV p+ (substrate, VSS) or MV n+ (n-well, VDD), with
# li, mcon and an m1 rail on top
proc strip {kind y x1 x2} {
  if {$kind eq "p"} { set c mvpsc; set d mvpsd } else { set c mvnsc; set d mvnsd }
  rect $c $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
  rect $d [expr {$x1-0.12}] [expr {$y-0.085}] [expr {$x2+0.12}] [expr {$y+0.085}]
  rect locali [expr {$x1-0.08}] [expr {$y-0.165}] [expr {$x2+0.08}] [expr {$y+0.165}]
  rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
  rect metal1 [expr {$x1-0.165}] [expr {$y-0.165}] [expr {$x2+0.165}] [expr {$y+0.165}]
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

# Geometry of a one-finger generator MOS of width W and length L placed at (x, y), gate contact
# on one side only: the two diffusion columns (li and m1, 0.23 wide) at x -+ (L/2 + 0.145); the
# gate's m1 pad over x -+ (L/2 - 0.02). NMOS, pad on top: columns from y - W/2 - 0.155 to
# y + W/2 - 0.155, pad from y + W/2 + 0.005 to y + W/2 + 0.235. PMOS, pad below: columns from
# y - W/2 + 0.18 to y + W/2 + 0.18, pad from y - W/2 - 0.255 to y - W/2 - 0.025.
proc lcol {x l} { return [expr {$x - $l/2.0 - 0.145}] }
proc rcol {x l} { return [expr {$x + $l/2.0 + 0.145}] }
proc nbot {y w} { return [expr {$y - $w/2.0 - 0.155}] }
proc ntop {y w} { return [expr {$y + $w/2.0 - 0.155}] }
proc npad {y w} { return [expr {$y + $w/2.0 + 0.12}] }
proc pbot {y w} { return [expr {$y - $w/2.0 + 0.18}] }
proc ptop {y w} { return [expr {$y + $w/2.0 + 0.18}] }
proc ppad {y w} { return [expr {$y - $w/2.0 - 0.14}] }

# ---- the devices, from the kit's generators ---------------------------------------------------
set nch nfet_g5v0d10v5
set pch pfet_g5v0d10v5
mkdev d_nlong $nch {w 0.42 l 20 nf 1 guard 0 botc 0}
mkdev d_plong $pch {w 0.42 l 20 nf 1 guard 0 topc 0 botc 1}
mkdev d_n2s   $nch {w 2 l 0.5 nf 1 guard 0 botc 0}
mkdev d_n1s   $nch {w 1 l 0.5 nf 1 guard 0 botc 0}
mkdev d_n2l   $nch {w 2 l 1 nf 1 guard 0 botc 0}
mkdev d_p4s   $pch {w 4 l 0.5 nf 1 guard 0 topc 0 botc 1}
mkdev d_p2s   $pch {w 2 l 0.5 nf 1 guard 0 topc 0 botc 1}

load startup -force

# ---- rows and tracks --------------------------------------------------------------------------
set xR 40.4                        ;# right edge (the pins VBP, PD, VBN)
set yVSS 0.0
set yb 1.2                         ;# diffusion bottom of the short NMOS
set yj [expr {$yb - 0.4}]          ;# m1 jogs under the NMOS row
# channel tracks (m3)
foreach {n y} {VBP 6.2 EN 7.0 VDD 7.8 PD 8.6 ENI 9.4 VBN 10.2 KG 11.0} { set T($n) $y }
set ypp 11.7                       ;# bottom of the PMOS gate pads
set yVDD 17.4                      ;# n-tap strip
strip p $yVSS 0.0 $xR
strip n $yVDD 0.9 29.4
rect nwell 0.4 11.3 29.9 18.0
pin VSS metal1 0.0 [expr {$yVSS-0.165}] 2.0 [expr {$yVSS+0.165}]
pin VDD metal1 0.9 [expr {$yVDD-0.165}] 2.9 [expr {$yVDD+0.165}]

# ---- the two stacks: EN pull-down (NMOS) and VBN sense (PMOS) ---------------------------------
# x 1.5 .. 21.5; left columns at 1.355, right columns at 21.645. Series jumpers in m1 outside the
# columns (x 0.6 on the left, 22.25 on the right), since a column's m1 passes its own gate pad at
# 0.05 um.
set xs 11.5
set xl [lcol $xs 20]; set xr [rcol $xs 20]
set xjl 0.6; set xjr 22.25
proc stub {xc xj y1 y2} {
  # m1 from a column (y1 .. y2) out to a jumper line at xj
  if {$xj < $xc} { rect metal1 [expr {$xj-0.15}] $y1 [expr {$xc+0.115}] $y2
  } else {          rect metal1 [expr {$xc-0.115}] $y1 [expr {$xj+0.15}] $y2 }
}
# EN stack, bottom up: XMEN3 (E2 | VSS), XMEN2 (E2 | E1), XMEN1 (EN | E1); gates on VDD
set yn {1.7 3.3 4.9}
foreach y $yn { place d_nlong $xs $y }
lassign $yn y3 y2 y1
stub $xl $xjl [nbot $y3 0.42] [ntop $y3 0.42]
stub $xl $xjl [nbot $y2 0.42] [ntop $y2 0.42]
m1v $xjl [nbot $y3 0.42] [ntop $y2 0.42]
stub $xr $xjr [nbot $y2 0.42] [ntop $y2 0.42]
stub $xr $xjr [nbot $y1 0.42] [ntop $y1 0.42]
m1v $xjr [nbot $y2 0.42] [ntop $y1 0.42]
rect locali [expr {$xr-0.085}] [expr {$yVSS}] [expr {$xr+0.085}] [nbot $y3 0.42]
stub $xl $xjl [nbot $y1 0.42] [ntop $y1 0.42]
m1v $xjl [nbot $y1 0.42] $T(EN); via12 $xjl $T(EN)
# the three gate pads joined by one m1 line at x 6, up to the VDD track
m1v 6.0 [npad $y3 0.42] $T(VDD); via12 6.0 $T(VDD)
# VBN sense stack, top down: XMS1 (S1 | VDD), XMS2 (S1 | S2), XMS3 (KG | S2); gates on VBN
set yp {15.4 13.8 12.2}
foreach y $yp { place d_plong $xs $y }
lassign $yp q1 q2 q3
rect locali [expr {$xr-0.085}] [ptop $q1 0.42] [expr {$xr+0.085}] $yVDD
stub $xl $xjl [pbot $q1 0.42] [ptop $q1 0.42]
stub $xl $xjl [pbot $q2 0.42] [ptop $q2 0.42]
m1v $xjl [pbot $q2 0.42] [ptop $q1 0.42]
stub $xr $xjr [pbot $q2 0.42] [ptop $q2 0.42]
stub $xr $xjr [pbot $q3 0.42] [ptop $q3 0.42]
m1v $xjr [pbot $q3 0.42] [ptop $q2 0.42]
stub $xl $xjl [pbot $q3 0.42] [ptop $q3 0.42]
m1v $xjl $T(KG) [ptop $q3 0.42]; via12 $xjl $T(KG)
m1v 17.0 $T(VBN) [ppad $q1 0.42]; via12 17.0 $T(VBN)

# ---- the short devices --------------------------------------------------------------------------
# NMOS bottoms aligned at yb, gate pads up; PMOS gate pads down at ypp. A column that leaves the row
# goes out in m1 past the row's edge (0.4 um), 0.6 um sideways, and up or down in m2 to its track.
proc nrise {xc dir net} {
  # NMOS column at xc: m1 down to the jog line, 0.6 um out (dir -1 left, +1 right), m2 up
  global yb yj T
  set xo [expr {$xc + 0.6*$dir}]
  rect metal1 [expr {$xc-0.115}] [expr {$yj-0.15}] [expr {$xc+0.115}] [expr {$yb+0.1}]
  m1h $yj [expr {min($xc,$xo)-0.115}] [expr {max($xc,$xo)+0.13}]
  via1 $xo $yj
  m2v $xo $yj $T($net); via2 $xo $T($net)
  return $xo
}
proc prise {xc ytop dir net} {
  # PMOS column at xc (top at ytop): m1 up 0.45 um, 0.6 um out, m2 down
  global T
  set xo [expr {$xc + 0.6*$dir}]
  set yo [expr {$ytop + 0.45}]
  rect metal1 [expr {$xc-0.115}] [expr {$ytop-0.1}] [expr {$xc+0.115}] [expr {$yo+0.15}]
  m1h $yo [expr {min($xc,$xo)-0.115}] [expr {max($xc,$xo)+0.13}]
  via1 $xo $yo
  m2v $xo $T($net) $yo; via2 $xo $T($net)
  return $xo
}
proc nvss {xc} { global yb yVSS; rect locali [expr {$xc-0.085}] $yVSS [expr {$xc+0.085}] [expr {$yb+0.1}] }
proc pvdd {xc ytop} { global yVDD; rect locali [expr {$xc-0.085}] [expr {$ytop-0.1}] [expr {$xc+0.085}] $yVDD }
proc ngate {x w y net} { global T; m1v $x [npad $y $w] $T($net); via12 $x $T($net) }
proc pgate {x w y net} { global T; m1v $x $T($net) [ppad $y $w]; via12 $x $T($net) }

# inverter 1 (EN -> PD) at x 25.0, inverter 2 (PD -> ENI) at x 28.2: PMOS over NMOS, drains left
set x1 25.0; set x2 28.2
set yi1n [expr {$yb + 1.0 + 0.155}];  place d_n2s $x1 $yi1n
set yi2n [expr {$yb + 0.5 + 0.155}];  place d_n1s $x2 $yi2n
set yi1p [expr {$ypp + 2.0 + 0.14}];  place d_p4s $x1 $yi1p
set yi2p [expr {$ypp + 1.0 + 0.14}];  place d_p2s $x2 $yi2p
nrise [lcol $x1 0.5] -1 PD;  nvss [rcol $x1 0.5]; ngate $x1 2 $yi1n EN
nrise [lcol $x2 0.5] -1 ENI; nvss [rcol $x2 0.5]; ngate $x2 1 $yi2n PD
prise [lcol $x1 0.5] [ptop $yi1p 4] -1 PD;  pvdd [rcol $x1 0.5] [ptop $yi1p 4]; pgate $x1 4 $yi1p EN
prise [lcol $x2 0.5] [ptop $yi2p 2] -1 ENI; pvdd [rcol $x2 0.5] [ptop $yi2p 2]; pgate $x2 2 $yi2p PD
# XMSN (KG | VSS, gate VBN) at x 31.6; the kick pair at the right edge: XMK1 (VBP | K1, gate KG)
# at x 35.0, XMK2 (K1 | VSS, gate ENI) at x 38.4
set xsn 31.6; set xk1 35.0; set xk2 38.4
set yl [expr {$yb + 1.0 + 0.155}]
place d_n2l $xsn $yl; place d_n2l $xk1 $yl; place d_n2l $xk2 $yl
nrise [lcol $xsn 1] -1 KG; nvss [rcol $xsn 1]; ngate $xsn 2 $yl VBN
nrise [lcol $xk1 1] -1 VBP; ngate $xk1 2 $yl KG
ngate $xk2 2 $yl ENI; nvss [rcol $xk2 1]
# K1: XMK1's right column to XMK2's left column, in m1 under the row
foreach xc [list [rcol $xk1 1] [lcol $xk2 1]] {
  rect metal1 [expr {$xc-0.115}] [expr {$yj-0.15}] [expr {$xc+0.115}] [expr {$yb+0.1}] }
m1h $yj [expr {[rcol $xk1 1]-0.115}] [expr {[lcol $xk2 1]+0.115}]

# VDD down to its track for the EN stack's gates: m2 from the n-tap rail at x 22.9
via1 22.9 $yVDD
m2v 22.9 $T(VDD) $yVDD; via2 22.9 $T(VDD)

# ---- the tracks and the pins --------------------------------------------------------------------
m3h $T(VBP) [expr {[lcol $xk1 1]-0.8}] $xR
m3h $T(EN)  0.0 [expr {$x1+0.2}]
m3h $T(VDD) 5.8 23.1
m3h $T(PD)  [expr {[lcol $x1 0.5]-0.8}] $xR
m3h $T(ENI) [expr {[lcol $x2 0.5]-0.8}] [expr {$xk2+0.2}]
m3h $T(VBN) 16.8 $xR
m3h $T(KG)  0.4 [expr {$xk1+0.2}]
pin EN  metal3 0.0 [expr {$T(EN)-0.2}] 1.0 [expr {$T(EN)+0.2}]
foreach n {VBP PD VBN} { pin $n metal3 [expr {$xR-1.0}] [expr {$T($n)-0.2}] $xR [expr {$T($n)+0.2}] }

# ---- write; the area ----------------------------------------------------------------------------
select top cell
expand
file mkdir [file dirname $out]
gds write $out
# The sign-off's area figure is the GDS's bounding box, and the GDS holds layers that Magic makes
# only when it writes (thick oxide, implants), which reach past the drawn shapes: each is made
# again here into a scratch cell to take its extent.
proc gds_bbox {cell} {
  load $cell; select top cell
  lassign [box values] x1 y1 x2 y2
  foreach l {HVI HVNTM NSDM PSDM NPC RPM URPM} {
    load $cell; select top cell; box grow c 5um
    cif paint $l comment ext_$l
    load ext_$l; select top cell
    lassign [box values] a b c d
    if {$c > $a} { set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
                   set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
  }
  load $cell
  return [list [magic::i2u [expr {$x2-$x1}]] [magic::i2u [expr {$y2-$y1}]]]
}
proc report {cell out budget} {
  lassign [gds_bbox $cell] bw bh
  set a [expr {$bw*$bh}]
  puts [format "%s: wrote %s, %.3f x %.3f um, area %.1f um^2 (GDS bounding box), budget %d um^2%s" \
    $cell $out $bw $bh $a $budget [expr {$a > $budget ? [format ": OVER BUDGET by %.1f um^2" [expr {$a-$budget}]] : ""}]]
}
report startup $out 1000
quit -noprompt
