# pgood -- drawn power-good detector of cgm_bias (netlist/pgood.spice). Every device comes from the
# kit's generators; this script places them and writes the wires. Run from the project's root by
# `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pgood.tcl
# It writes build/layout/pgood.gds (never committed). Units: um; origin at the left end of the
# bottom VSS tie strip's centre line.
#
# Floor plan (x right, y up), rows of devices facing two routing channels:
#   y 101        VDD n-tap strip (m1 rail)
#   y  91 .. 100 P row 1 (n-well on VDD), gates down: the NM/OK mirror XPM, XPO side by side, the
#                pull-up stack XU2 over XU1, XPDS
#   y  86 .. 91  channel 1: m3 tracks VBN, OK, NM, PD, DTOP, NG, VSS
#   y  80 .. 85  N row 1, gates up: XON, XOM1, XOM2 under XPM, XPO and the stack; XCB
#   y  79        VSS tie strip
#   y  68 .. 78  N row 2, gates down: XRFN, the load mirror XNA, XNB, XCA, the NAND stack XSA, XSB,
#                XSH, XSR, XSV, then XHY and XON2
#   y  58 .. 66  channel 2: m3 tracks VBP, NDIV, VREF, NA, CO, PGOOD, PD, NG, OK, VBN, NHY
#   y  48 .. 57  P row 2, gates up: the comparator pair XPA/XPB in its own n-well on TS (ten
#                fingers over three m2 tracks TS, NA, CO and a TS n-tap strip); beside it, 2 um on,
#                the n-well on VDD with the tail XT and the reference XRFP (four W 1, L 10 units
#                each, gates joined in poly) and XOP2
#   y   2 .. 46  the resistors: XROK (res_high_po 1.41, 21 legs), and beside it the VDD divider,
#                XRA, XRB, XRC as one serpentine of 40 legs of the kit's 0.35 um width at one pitch,
#                tapped at its two joints (NDIV, NHY)
#   y   0        VSS tie strip
# Matching: XPA and XPB are four fingers of W 5, L 2 each, in one row D A B B A A B B A D (one
# centroid, a dummy at each end with every terminal on TS); XPM and XPO side by side with the same
# orientation; the divider's three parts are legs of one length at one pitch, so their ratio is
# set by leg counts (24 : 15 : 1).
# Layers: li into the tie strips, m1 device stubs and gate stubs, m2 risers from drains and sources
# to the channels (and P row 2's local tracks), m3 channel tracks, m4 the runs between channels and
# down to the resistors. Only VSS taps the substrate; TS and VDD tap their own n-wells.

set out build/layout/pgood.gds
snap internal

# ---- small drawing helpers (as layout/startup.tcl) ----------------------------------------------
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
proc via12 {x y} { via1 $x $y; via2 $x $y }
# a via stack m1 to m4; its m3 pad alone is grown to m3's least area (0.24 um^2)
proc via123 {x y} { via1 $x $y; via2 $x $y; via3 $x $y; cbox $x $y 0.25 0.25; paint metal3 }
proc m1v {x y1 y2} { rect metal1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc m1h {y x1 x2} { rect metal1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc m2v {x y1 y2} { rect metal2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc m2h {y x1 x2} { rect metal2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc m3h {y x1 x2} { rect metal3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }
proc m4v {x y1 y2} { rect metal4 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2 }
proc m4h {y x1 x2} { rect metal4 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }
proc strip {kind y x1 x2} {
  if {$kind eq "p"} { set c mvpsc; set d mvpsd } else { set c mvnsc; set d mvnsd }
  rect $c $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
  rect $d [expr {$x1-0.12}] [expr {$y-0.085}] [expr {$x2+0.12}] [expr {$y+0.085}]
  rect locali [expr {$x1-0.08}] [expr {$y-0.165}] [expr {$x2+0.08}] [expr {$y+0.165}]
  rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
  rect metal1 [expr {$x1-0.165}] [expr {$y-0.165}] [expr {$x2+0.165}] [expr {$y+0.165}]
}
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
# m1 over a poly contact of a resistor (li from the generator), with mcon cuts
proc rcont {x1 y1 x2 y2} {
  rect mcon [expr {$x1+0.06}] [expr {$y1+0.06}] [expr {$x2-0.06}] [expr {$y2-0.06}]
  rect metal1 $x1 $y1 $x2 $y2
}

# ---- one-finger MOS in a row --------------------------------------------------------------------
# A device's columns (li and m1, 0.23 wide) lie at x -+ (L/2 + 0.145), its gate pad over
# x -+ (L/2 - 0.02). Side +1: the pad is above and the columns' far end (towards the row's tie
# strip) is their bottom; side -1: the reverse. For a generator MOS at (x, y) the columns run from
# y - W/2 - s a to y + W/2 - s a and the pad is centred at y + s (W/2 + c), with a = 0.155,
# c = 0.12 (NMOS) or a = 0.18, c = 0.14 (PMOS). Rows align their devices' far ends.
array set D {}
proc dev {name cell kind x yfar side w l row} {
  global D
  if {$kind eq "n"} { set a 0.155; set c 0.12 } else { set a 0.18; set c 0.14 }
  set y [expr {$yfar + $side*($w/2.0 + $a)}]
  place $cell $x $y
  foreach {k v} [list x $x y $y w $w l $l s $side far $yfar row $row \
      pad [expr {$y + $side*($w/2.0 + $c)}] near [expr {$y + $side*($w/2.0 - $a)}] \
      L [expr {$x - $l/2.0 - 0.145}] R [expr {$x + $l/2.0 + 0.145}]] { set D($name,$k) $v }
}
# track of a net in the channel that a device's row faces
proc trk {name net} { global D T; return $T($D($name,row),$net) }
# gate: m1 stub from the pad to the net's track (at x gx, default the device's centre)
proc g {name net {gx ""}} {
  global D
  if {$gx eq ""} { set gx $D($name,x) }
  set yt [trk $name $net]
  m1v $gx $D($name,pad) $yt; via12 $gx $yt
}
# a column (L or R) to the net's track: m1 past the far end by 0.4 um, dx sideways, m2 to the track
proc r {name col dx net} {
  global D
  set xc $D($name,$col); set s $D($name,s)
  set yj [expr {$D($name,far) - $s*0.4}]
  set xo [expr {$xc + $dx}]
  rect metal1 [expr {$xc-0.115}] [expr {$D($name,far) + $s*0.1}] [expr {$xc+0.115}] [expr {$yj - $s*0.15}]
  m1h $yj [expr {min($xc,$xo) - ($xo < $xc ? 0.13 : 0.115)}] [expr {max($xc,$xo) + ($xo > $xc ? 0.13 : 0.115)}]
  via1 $xo $yj
  set yt [trk $name $net]
  m2v $xo $yj $yt; via2 $xo $yt
  return [list $xo $yj]
}
# a column (L or R) into the row's tie strip, in li
proc rail {name col} {
  global D ROW
  set xc $D($name,$col)
  rect locali [expr {$xc-0.085}] [expr {$D($name,far) + $D($name,s)*0.1}] [expr {$xc+0.085}] $ROW($D($name,row),strip)
}
# two columns joined in m1 past the far end (a local net of the row)
proc jog {n1 c1 n2 c2} {
  global D
  set s $D($n1,s)
  set yj [expr {$D($n1,far) - $s*0.4}]
  foreach {n c} [list $n1 $c1 $n2 $c2] {
    set xc $D($n,$c)
    rect metal1 [expr {$xc-0.115}] [expr {$D($n,far) + $s*0.1}] [expr {$xc+0.115}] [expr {$yj - $s*0.15}] }
  m1h $yj [expr {$D($n1,$c1)-0.115}] [expr {$D($n2,$c2)+0.115}]
}

# ---- the devices, from the kit's generators ---------------------------------------------------
set nch nfet_g5v0d10v5
set pch pfet_g5v0d10v5
# P row 1, gates down
mkdev d_pm   $pch {w 8 l 20 nf 1 guard 0 topc 0 botc 1}
mkdev d_pu   $pch {w 0.84 l 20 nf 1 guard 0 topc 0 botc 1}
mkdev d_pds  $pch {w 4 l 0.5 nf 1 guard 0 topc 0 botc 1}
# N row 1, gates up
mkdev d_om   $nch {w 5 l 20 nf 1 guard 0 botc 0}
mkdev d_cb   $nch {w 1 l 0.5 nf 1 guard 0 botc 0}
# N row 2, gates down
mkdev d_rfn  $nch {w 4 l 10 nf 1 guard 0 topc 0 botc 1}
mkdev d_nab  $nch {w 4 l 4 nf 1 guard 0 topc 0 botc 1}
mkdev d_ca   $nch {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1}
mkdev d_sab  $nch {w 1 l 4 nf 1 guard 0 topc 0 botc 1}
mkdev d_sh   $nch {w 2 l 2 nf 1 guard 0 topc 0 botc 1}
mkdev d_sr   $nch {w 10 l 1 nf 1 guard 0 topc 0 botc 1}
mkdev d_sv   $nch {w 4 l 1 nf 1 guard 0 topc 0 botc 1}
mkdev d_hy   $nch {w 1 l 1 nf 1 guard 0 topc 0 botc 1}
mkdev d_on2  $nch {w 2 l 0.5 nf 1 guard 0 topc 0 botc 1}
# P row 2, gates up: the pair's finger, the four-unit stacks (gates joined in poly), XOP2
mkdev d_pab  $pch {w 5 l 2 nf 1 guard 0 topc 1 botc 0}
mkdev d_unit $pch {w 1 l 10 nf 1 m 4 guard 0 poverlap 1 topc 1 botc 0}
mkdev d_op2  $pch {w 0.42 l 8 nf 1 guard 0 topc 1 botc 0}
# resistors: the divider's legs of 32.89 um (24, 15 and 1 legs), XROK 21 legs of 38.92 um
set LD 32.89
mkdev d_ra   res_high_po_0p35 [list l $LD nx 24 snake 1 guard 0]
mkdev d_rb   res_high_po_0p35 [list l $LD nx 15 snake 1 guard 0]
mkdev d_rc   res_high_po_0p35 [list l $LD nx 1 snake 1 guard 0]
set LK 38.92
mkdev d_rok  res_high_po_1p41 [list l $LK nx 21 snake 1 guard 0]
# XCFF: MIM, 18 x 22.2 um (0.81 pF), over the divider's top part XRA
mkdev d_cff  cap_mim_m3_1 {w 18 l 22.2}

load pgood -force

# ---- rows, strips, channels ---------------------------------------------------------------------
set xW 76.3                                  ;# right end of the bottom strip
set yVSSb 0.0;   set yS2 47.8;  set yVSSm 79.0;  set yVDDt 101.0
# channel tracks (m3)
set y 86.0
foreach n {VBN OK NM PD DTOP NG VSS} { set T(c1,$n) $y; set y [expr {$y + 0.8}] }
set y 58.0
# PGOOD runs from its drivers to the right edge, with no track of its own length beside it (its
# neighbours CO and PD end far to its left), so it couples to NG and VDD as little as the drivers let
foreach n {VBP NDIV VREF NA CO PGOOD PD NG OK VBN NHY} { set T(c2,$n) $y; set y [expr {$y + 0.8}] }
# rows: far ends, tie strips and channels
set ROW(p1,strip) $yVDDt; set ROW(n1,strip) $yVSSm; set ROW(n2,strip) $yVSSm; set ROW(p2,strip) $yS2
foreach {rw ch} {p1 c1 n1 c1 n2 c2 p2 c2} { foreach n [array names T $ch,*] {
  set T($rw,[lindex [split $n ,] 1]) $T($n) } }
set fP1 99.9; set fN1 79.9; set fN2 77.9; set fP2 50.9
strip p $yVSSb 0.0 $xW
strip p $yVSSm 0.0 73.0
strip n $yVDDt 1.0 71.9
rect metal1 71.9 [expr {$yVDDt-0.165}] 74.2 [expr {$yVDDt+0.165}]
rect nwell 0.5 91.2 72.4 101.5
pin VSS metal1 0.0 [expr {$yVSSb-0.165}] 2.0 [expr {$yVSSb+0.165}]
pin VDD metal1 1.0 [expr {$yVDDt-0.165}] 3.0 [expr {$yVDDt+0.165}]

# ---- P row 1: XPM, XPO, XU2/XU1, XPDS (gates down to channel 1) ---------------------------------
dev XPM d_pm p 11.5 $fP1 -1 8 20 p1
dev XPO d_pm p 34.5 $fP1 -1 8 20 p1
r XPM L -0.6 NM;   rail XPM R;  g XPM NM 16.0
r XPO L -0.6 OK;   rail XPO R;  g XPO NM 30.0
# pull-up stack: XU2 (NU | VDD) at the far end, XU1 (NU | NG) 2.0 um below, gates on VSS
dev XU2 d_pu p 57.5 $fP1 -1 0.84 20 p1
dev XU1 d_pu p 57.5 [expr {$fP1-2.0}] -1 0.84 20 p1
rail XU2 R
foreach n {XU1 XU2} { rect metal1 46.45 [expr {$D($n,near)}] [expr {$D($n,L)+0.115}] [expr {$D($n,far)}] }
m1v 46.6 $D(XU1,near) $D(XU2,far)
rect metal1 [expr {$D(XU1,R)-0.115}] $D(XU1,near) 68.65 $D(XU1,far)
m1v 68.5 $T(c1,NG) $D(XU1,far); via12 68.5 $T(c1,NG)
m1v 57.5 $T(c1,VSS) $D(XU2,pad); via12 57.5 $T(c1,VSS)
dev XPDS d_pds p 71.0 $fP1 -1 4 0.5 p1
r XPDS L -0.6 DTOP; rail XPDS R; g XPDS PD

# ---- N row 1: XON, XOM1, XOM2, XCB (gates up to channel 1) --------------------------------------
dev XON  d_om n 11.5 $fN1 1 5 20 n1
dev XOM1 d_om n 34.5 $fN1 1 5 20 n1
dev XOM2 d_om n 57.5 $fN1 1 5 20 n1
dev XCB  d_cb n 71.7 $fN1 1 1 0.5 n1
r XON L 0.6 OK;    g XON VBN 6.0
r XOM1 L 0.6 NM;   g XOM1 VBN 40.0
jog XOM1 R XOM2 L; g XOM2 VBN 60.0; rail XOM2 R
r XCB L -0.6 OK;   g XCB PD;  rail XCB R
# NRS: XON's source, down in m4 to XROK's upper end (below)
set yj [expr {$fN1-0.4}]
rect metal1 [expr {$D(XON,R)-0.115}] [expr {$yj-0.15}] [expr {$D(XON,R)+0.115}] [expr {$fN1+0.1}]
m1h $yj [expr {$D(XON,R)-0.115}] [expr {$D(XON,R)+0.73}]
set xNRS [expr {$D(XON,R)+0.6}]
via123 $xNRS $yj
# VSS up to channel 1 (the pull-up gates), in m2 from the strip between XOM1 and XOM2
via1 46.0 $yVSSm; m2v 46.0 $yVSSm $T(c1,VSS); via2 46.0 $T(c1,VSS)

# ---- N row 2: XRFN, XNA, XNB, XCA, XSA, XSB, XSH, XSR, XSV, XHY, XON2 (gates down) ---------------
dev XRFN d_rfn n 6.0  $fN2 -1 4 10 n2
dev XNA  d_nab n 15.0 $fN2 -1 4 4 n2
dev XNB  d_nab n 21.5 $fN2 -1 4 4 n2
dev XCA  d_ca  n 26.0 $fN2 -1 1 0.5 n2
dev XSA  d_sab n 30.5 $fN2 -1 1 4 n2
dev XSB  d_sab n 36.0 $fN2 -1 1 4 n2
dev XSH  d_sh  n 40.9 $fN2 -1 2 2 n2
dev XSR  d_sr  n 44.6 $fN2 -1 10 1 n2
dev XSV  d_sv  n 48.0 $fN2 -1 4 1 n2
dev XHY  d_hy  n 51.6 $fN2 -1 1 1 n2
dev XON2 d_on2 n 55.0 $fN2 -1 2 0.5 n2
r XRFN L 0.6 VREF;  g XRFN VREF;  rail XRFN R
r XNA L 0.6 NA;     g XNA NA;     rail XNA R
r XNB L 0.6 CO;     g XNB NA;     rail XNB R
r XCA L -0.6 CO;    g XCA PD;     rail XCA R
r XSA L -0.6 NG;    g XSA CO
jog XSA R XSB L;    g XSB OK
jog XSB R XSH L;    g XSH NDIV
jog XSH R XSR L;    g XSR VREF
jog XSR R XSV L;    g XSV VBN;    rail XSV R
r XHY L -0.6 NHY;   g XHY NG;     rail XHY R
r XON2 L -0.6 PGOOD; g XON2 NG;   rail XON2 R

# ---- P row 2: the pair on TS, then XT, XRFP, XOP2 on VDD (gates up to channel 2) ----------------
# the pair: fingers at x 2.5 + 3.2 k, k = 0 .. 9; drains (left columns) to NA (A) or CO (B),
# sources (right columns) to TS, on m2 tracks under the row
set yTS 48.6; set yNA 49.4; set yCO 50.2
set fingers {D A B B A A B B A D}
set span(NA) {}; set span(CO) {}
for {set k 0} {$k < 10} {incr k} {
  set f [lindex $fingers $k]
  set n P$k
  dev $n d_pab p [expr {2.5 + 3.2*$k}] $fP2 1 5 2 p2
  foreach {c net} [list R TS L [expr {$f eq "A" ? "NA" : ($f eq "B" ? "CO" : "TS")}]] {
    set yt [set y$net]
    set xc $D($n,$c)
    rect metal1 [expr {$xc-0.115}] [expr {$yt-0.13}] [expr {$xc+0.115}] [expr {$fP2+0.1}]
    via1 $xc $yt
    if {$net ne "TS"} { lappend span($net) $xc }
  }
  switch $f {
    A { g $n NDIV [expr {$D($n,x) + ($k == 1 ? -0.5 : ($k == 4 ? 0.5 : 0.0))}] }
    B { g $n VREF [expr {$D($n,x) + ($k == 6 ? 0.5 : 0.0)}] }
    D { rect metal1 [expr {$D($n,x)+0.75}] [expr {$D($n,near)-0.1}] [expr {$D($n,R)+0.115}] [expr {$D($n,pad)+0.115}] }
  }
}
m2h $yTS [expr {$D(P0,L)-0.13}] 36.5
m2h $yNA [expr {[tcl::mathfunc::min {*}$span(NA)]-0.13}] [expr {[tcl::mathfunc::max {*}$span(NA)]+0.13}]
m2h $yCO [expr {[tcl::mathfunc::min {*}$span(CO)]-0.13}] [expr {[tcl::mathfunc::max {*}$span(CO)]+0.13}]
# NA up from the left end of its track, CO from between fingers 4 and 5
set xa [tcl::mathfunc::min {*}$span(NA)]
m2v $xa $yNA $T(c2,NA); via2 $xa $T(c2,NA)
m2v 16.9 $yCO $T(c2,CO); via2 16.9 $T(c2,CO)
# the TS n-well, its tap strip, joined to the TS track
rect nwell 0.8 47.3 33.0 56.8
strip n $yS2 1.3 32.4
foreach x {1.5 32.2} { via1 $x $yS2; m2v $x $yS2 $yTS }
# the VDD n-well: XT (x 41.5) and XRFP (x 54.0), four units each at y0 -+ 0.82, -+ 2.46, gate strip
# on top at y0 + 3.28; drains (left) and sources (right) joined in m2
rect nwell 35.0 47.3 70.9 57.6
strip n $yS2 35.5 70.3
rect metal1 70.3 [expr {$yS2-0.165}] 74.1 [expr {$yS2+0.165}]
set y0 [expr {$fP2 + 2.96}]
foreach {n x dnet} {XT 41.5 TS XRFP 54.0 VREF} {
  place d_unit $x $y0
  set xd [expr {$x - 5.145}]; set xs [expr {$x + 5.145}]
  foreach dy {-2.46 -0.82 0.82 2.46} { via1 $xd [expr {$y0+$dy}]; via1 $xs [expr {$y0+$dy}] }
  m2v $xs $yS2 [expr {$y0+2.59}]; via1 $xs $yS2
  m1v $x [expr {$y0+3.28}] $T(c2,VBP); via12 $x $T(c2,VBP)
  if {$dnet eq "TS"} { m2v $xd $yTS [expr {$y0+2.59}]
  } else {             m2v $xd [expr {$y0-2.59}] $T(c2,VREF); via2 $xd $T(c2,VREF) }
}
dev XOP2 d_op2 p 66.0 $fP2 1 0.42 8 p2
r XOP2 L -0.6 PGOOD; g XOP2 NG; rail XOP2 R

# ---- the resistors ---------------------------------------------------------------------------------
set yr 24.0
# XROK: 21 legs at a pitch of 1.89 um, centred at x 20.6; its ends are contact heads outside the
# legs: VSS at the bottom of the left leg, NRS at the top of the right leg
set xk 20.6
place d_rok $xk $yr
set xl [expr {$xk - 18.9}]; set xr [expr {$xk + 18.9}]
set hb [expr {$yr - $LK/2.0}]; set ht [expr {$yr + $LK/2.0}]
rcont [expr {$xl-0.66}] [expr {$hb-2.6}] [expr {$xl+0.66}] [expr {$hb-0.6}]
rect metal1 [expr {$xl-0.3}] $yVSSb [expr {$xl+0.3}] [expr {$hb-2.0}]
rcont [expr {$xr-0.66}] [expr {$ht+0.6}] [expr {$xr+0.66}] [expr {$ht+2.6}]
via123 $xr [expr {$ht+1.6}]
m4v $xNRS 46.8 [expr {$fN1-0.4}]
m4h 46.8 [expr {$xNRS-0.2}] [expr {$xr+0.2}]
m4v $xr [expr {$ht+1.6}] 46.8
# the divider: leg i (0 .. 39) at x 43.0 + 0.83 i; XRA legs 0 .. 23, XRB 24 .. 38, XRC 39
set xd0 43.0; set p 0.83
place d_ra [expr {$xd0 + $p*11.5}] $yr
place d_rb [expr {$xd0 + $p*31}] $yr
place d_rc [expr {$xd0 + $p*39}] $yr
set lb [expr {$yr - $LD/2.0}]; set lt [expr {$yr + $LD/2.0}]
# DTOP: leg 0, bottom contact; NDIV: legs 23 and 24, bottom; NHY: leg 38 top and XRC's top head;
# VSS: XRC's bottom head, down to the strip
set x0 $xd0; set x23 [expr {$xd0+23*$p}]; set x24 [expr {$xd0+24*$p}]
set x38 [expr {$xd0+38*$p}]; set x39 [expr {$xd0+39*$p}]
rcont [expr {$x0-0.145}] [expr {$lb+0.08}] [expr {$x0+0.145}] [expr {$lb+2.08}]
via123 $x0 [expr {$lb+1.0}]
rect mcon [expr {$x23-0.085}] [expr {$lb+0.14}] [expr {$x23+0.085}] [expr {$lb+2.02}]
rect mcon [expr {$x24-0.085}] [expr {$lb+0.14}] [expr {$x24+0.085}] [expr {$lb+2.02}]
rect metal1 [expr {$x23-0.145}] [expr {$lb+0.08}] [expr {$x24+0.145}] [expr {$lb+2.08}]
via123 [expr {($x23+$x24)/2.0}] [expr {$lb+1.0}]
rect mcon [expr {$x38-0.085}] [expr {$lt-2.02}] [expr {$x38+0.085}] [expr {$lt-0.14}]
rect metal1 [expr {$x38-0.145}] [expr {$lt-2.08}] [expr {$x39+0.145}] [expr {$lt+1.6}]
via123 [expr {($x38+$x39)/2.0}] [expr {$lt-0.6}]
rect metal1 [expr {$x39-0.145}] $yVSSb [expr {$x39+0.145}] [expr {$lb-1.0}]

# ---- the runs between the channels and to the resistors (m4) ------------------------------------
# VSS: bottom strip, middle strip
m4v 0.3 $yVSSb $yVSSm; via123 0.3 $yVSSb; via123 0.3 $yVSSm
# VDD: top strip, P row 2's strip
m4v 73.8 $yS2 $yVDDt; via123 73.8 $yS2; via123 73.8 $yVDDt
# nets in both channels
foreach {n x} {PD 26.6 OK 36.6 VBN 48.6 NG 52.0} {
  m4v $x $T(c2,$n) $T(c1,$n); via3 $x $T(c1,$n); via3 $x $T(c2,$n) }
# DTOP from channel 1 to the divider's top end; NDIV and NHY from channel 2 to its joints
m4v $x0 [expr {$lb+1.0}] $T(c1,DTOP); via3 $x0 $T(c1,DTOP)
set xn [expr {($x23+$x24)/2.0}]
m4v $xn [expr {$lb+1.0}] $T(c2,NDIV); via3 $xn $T(c2,NDIV)
# XCFF between those two runs, over XRA's legs (poly only there): its bottom plate's m4 strip
# (the generator's, 9.67 um right of the centre) lies on the NDIV run, its top plate (m4, from
# 9.535 um left of the centre) is joined to the DTOP run beside it by a strip that reaches past the
# plate's ends, so that no notch is left between the run and the plate's corners (design note 68)
set xf [expr {$xn - 9.67}]
place d_cff $xf $yr
rect metal4 [expr {$x0-0.2}] [expr {$yr-11.3}] [expr {$xf-9.4}] [expr {$yr+11.3}]
set xh [expr {($x38+$x39)/2.0}]
m4v $xh [expr {$lt-0.6}] $T(c2,NHY); via3 $xh $T(c2,NHY)

# ---- the channel tracks and the pins --------------------------------------------------------------
proc track {ch n x1 x2} { global T; m3h $T($ch,$n) [expr {$x1-0.2}] [expr {$x2+0.2}] }
track c1 VBN  0.0 60.0
track c1 OK   [expr {$D(XON,L)+0.6}] [expr {$D(XCB,L)-0.6}]
track c1 NM   [expr {$D(XPM,L)-0.6}] 30.0
track c1 PD   0.0 71.7
track c1 DTOP $x0 [expr {$D(XPDS,L)-0.6}]
track c1 NG   52.0 68.5
track c1 VSS  46.0 57.5
track c2 VBP  0.0 54.0
track c2 NDIV [expr {$D(P1,x)-0.5}] $xn
track c2 VREF [expr {$D(XRFN,L)+0.6}] 48.855
track c2 NA   $xa 21.5
track c2 CO   16.9 30.5
track c2 PGOOD [expr {$D(XON2,L)-0.6}] $xW
track c2 NG   [expr {$D(XSA,L)-0.6}] 66.0
track c2 PD   26.0 26.6
track c2 OK   36.0 36.6
track c2 VBN  48.0 48.6
track c2 NHY  [expr {$D(XHY,L)-0.6}] $xh
foreach {n ch} {VBN c1 PD c1 VBP c2} {
  pin $n metal3 0.0 [expr {$T($ch,$n)-0.2}] 1.0 [expr {$T($ch,$n)+0.2}] }
pin PGOOD metal3 [expr {$xW-1.0}] [expr {$T(c2,PGOOD)-0.2}] $xW [expr {$T(c2,PGOOD)+0.2}]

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
report pgood $out 10000
quit -noprompt
