# bm_core -- drawn beta-multiplier core of cgm_bias: M1 and the four M2 in one row with dummies,
# R as a res_high_po serpentine with a dummy strip each side, the PMOS units (MP1, MP2, MPC1 and
# the bias units) in one array of columns, and the small devices in one NMOS row. Every device
# comes from the kit's generators; this script places them and writes the wires. Run from the
# project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_core.tcl
# It writes build/layout/bm_core.gds (never committed). Units: um; y = 0 at the diffusion bottom
# of the M row, x = 0 near the left edge.
#
# Floor plan (x right, y up):
#   y -2 .. 41    the M row (D M2 M2 M1 M2 M2 D, W 40, L 20 each, tie strips between), x 1 .. 155;
#                 R (serpentine and two dummy strips) in its tap ring at its right, x 155 .. 176
#   y 41 .. 44    channel B: N2, N1 and VBN tracks; the small row's lower tie strip
#   y 44 .. 66    the small NMOS row: MNC1 MNC2 MNBD MNB MDN MSD MNS1-3 MIN MNDN MNDC MPDC, with a
#                 tie strip above it
#   y 66 .. 72    channel A: PD, PDB, VBNC, NBN, VBPC, VBN, VBP and P1 tracks, the ports at the left
#   y 72 .. 95    the PMOS array (15 columns of 11 units) and MPA MPS MIP MPDP, in one n-well with
#                 an n+ ring on VDD; the VDD track on top
# Layers: m1 device stubs and tie strips, m2 vertical exits and straps, m3 horizontal tracks.

set out build/layout/bm_core.gds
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
proc mcon {x y} { cbox $x $y 0.085 0.085; sky130::mcon_draw }
proc m1v {x y1 y2} { rect metal1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc m2v {x y1 y2} { rect metal2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc m3h {y x1 x2 {w 0.4}} { rect metal3 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
# tie strip (MV tap, li on top) along a horizontal or vertical centre line; p (substrate, VSS)
# or n (n-well, VDD)
proc tapstrip {x1 y1 x2 y2 {t p}} {
  set c [expr {$t eq "p" ? "mvpsc" : "mvnsc"}]; set d [expr {$t eq "p" ? "mvpsd" : "mvnsd"}]
  if {$y1 == $y2} { rect $c $x1 [expr {$y1-0.085}] $x2 [expr {$y1+0.085}]
                    rect $d [expr {$x1-0.12}] [expr {$y1-0.085}] [expr {$x2+0.12}] [expr {$y1+0.085}]
                    rect locali [expr {$x1-0.08}] [expr {$y1-0.165}] [expr {$x2+0.08}] [expr {$y1+0.165}]
  } else {          rect $c [expr {$x1-0.085}] $y1 [expr {$x1+0.085}] $y2
                    rect $d [expr {$x1-0.085}] [expr {$y1-0.12}] [expr {$x1+0.085}] [expr {$y2+0.12}]
                    rect locali [expr {$x1-0.165}] [expr {$y1-0.08}] [expr {$x1+0.165}] [expr {$y2+0.08}] }
}
# m1 over a horizontal tie strip, through a row of contacts
proc strapm1 {y x1 x2} {
  rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
  rect metal1 [expr {$x1-0.165}] [expr {$y-0.165}] [expr {$x2+0.165}] [expr {$y+0.165}]
}
proc vstrapm1 {x y1 y2} {
  rect mcon [expr {$x-0.085}] [expr {$y1+0.3}] [expr {$x+0.085}] [expr {$y2-0.3}]
  rect metal1 [expr {$x-0.165}] [expr {$y1-0.165}] [expr {$x+0.165}] [expr {$y2+0.165}]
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

# Tracks: each net's m3 track in a channel, drawn at the end from its farthest exit to the other.
array set ty {}
array set span {}
proc extend {net x} { global span; if {![info exists span($net)]} { set span($net) [list $x $x] }
  lassign $span($net) a b; set span($net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]] }
# an exit: via1 on m1 at (x, y), m2 straight up or down to the net's track, via2 there
proc exit {net x y} {
  global ty
  set yt $ty($net)
  via1 $x $y
  m2v $x [expr {min($y,$yt)-0.13}] [expr {max($y,$yt)+0.13}]
  via2 $x $yt
  extend $net $x
}

# One-finger generator MOS (nf 1) of width W, length L, with its diffusion bottom at yb:
# drain column on the left, source on the right, at x -+ (L/2 + 0.145), their m1 from yb to
# yb + W. NMOS gate contact on top: centre y = yb + W/2 + 0.155, pad from yb + W + 0.16 to
# yb + W + 0.39 over x -+ (L/2 - 0.02). PMOS gate contact below: centre y = yb + W/2 - 0.18,
# pad from yb - 0.435 to yb - 0.205.
proc dcol {x l} { return [expr {$x - $l/2.0 - 0.145}] }
proc scol {x l} { return [expr {$x + $l/2.0 + 0.145}] }
proc nyc {yb w} { return [expr {$yb + $w/2.0 + 0.155}] }
proc npad {yb w} { return [expr {$yb + $w + 0.275}] }
proc pyc {yb w} { return [expr {$yb + $w/2.0 - 0.18}] }
proc ppad {yb} { return [expr {$yb - 0.32}] }
# NMOS diode: the drain column joined in m1 to the gate pad's left end
proc ndiode {x l yb w} {
  rect metal1 [expr {$x-$l/2.0-0.26}] [expr {$yb+$w-0.045}] [expr {$x-$l/2.0+0.10}] [expr {$yb+$w+0.39}]
}
# li from a column's bottom into the tie strip below it at ys
proc toStrip {x yb ys} { rect locali [expr {$x-0.085}] $ys [expr {$x+0.085}] [expr {$yb+0.1}] }

# ---- the devices, from the kit's generators ---------------------------------------------------
set nmos nfet_g5v0d10v5
set pmos pfet_g5v0d10v5
mkdev d_m     $nmos {w 40 l 20 nf 1 guard 0 botc 0}
mkdev d_mnc   $nmos {w 20 l 2 nf 1 guard 0 botc 0}
# MNBD and MNB: W 40 as two fingers of 20 (drain in the middle), L 5
mkdev d_mnb   $nmos {w 20 l 5 nf 2 guard 0 botc 0}
mkdev d_mdn   $nmos {w 1 l 9.5 nf 1 guard 0 botc 0}
mkdev bm_sw1   $nmos {w 1 l 1 nf 1 guard 0 botc 0}
mkdev d_mns   $nmos {w 0.42 l 20 nf 1 guard 0 botc 0}
mkdev d_sw05  $nmos {w 1 l 0.5 nf 1 guard 0 botc 0}
# the PMOS unit column: eleven W 1, L 10 units stacked, gates joined in poly, contact strips
# between the units (the bottom one is used)
mkdev bm_col   $pmos {w 1 l 10 nf 1 m 11 guard 0 poverlap 1}
mkdev d_mpa   $pmos {w 1 l 4.9 nf 1 guard 0 topc 0 botc 1}
mkdev d_mps   $pmos {w 4 l 0.5 nf 1 guard 0 topc 0 botc 1}
mkdev d_mip   $pmos {w 2 l 1 nf 1 guard 0 topc 0 botc 1}
mkdev d_mpdp  $pmos {w 2 l 0.5 nf 1 guard 0 topc 0 botc 1}
# R: res_high_po 2.85 um serpentine, 4 legs of 27.94 um: 105.85 um as extracted (schematic
# 105.84; the leg's 0.005 um grid moves the extracted length by 0.02 um); the dummy strips are
# straight devices as long as an outer leg with its bend
set RLEG 27.94
mkdev d_r     res_high_po_2p85 [list l $RLEG nx 4 snake 1 guard 0]
mkdev d_rdum  res_high_po_2p85 {l 28.62 nx 1 guard 0}

load bm_core -force

# ---- coordinates --------------------------------------------------------------------------------
set ybM 0.0                  ;# M row diffusion bottom
set ysC -0.61                ;# its tie strip
set yb2 44.5                 ;# small row diffusion bottom
set ys2 [expr {$yb2-0.61}]   ;# its tie strip
set yP 83.0                  ;# centre of the PMOS columns
set ybs [expr {$yP-8.7}]     ;# diffusion bottom of the PMOS units and of the small PMOS
# channel tracks (m3)
foreach {n y} {S2 -1.8  N2 41.2 N1 42.0 VBN_B 42.8
               PD 65.8 PDB 66.6 VBNC 67.4 NBN 68.2 VBPC 69.0 VBN 69.8 VBP 70.6 P1 71.4} { set ty($n) $y }
set ty(VDD) [expr {$yP+11.0}]
set ty(PA) [expr {$yP+9.6}]
set xL 0.5                   ;# left edge: the VSS strap and the port ends

# ---- the M row: M1 and the four M2, a dummy at each end ---------------------------------------
# M1 in the middle, two M2 each side, so the four M2's centroid is M1's; each device one W 40,
# L 20 finger, all with the drain on the left. The dummies have gate, drain, source and body on
# VSS: drain and source in li into the tie strip, the gate pad strapped to the source column.
# A vertical tie strip between neighbours and at both ends (every N diffusion within 15 um of a
# tap, LU.2), so each device also sees the same surroundings on both sides.
set PX 22.0
set XM 12.0
set mrow {D M2 M2 M1 M2 M2 D}
# the source net of each position (M2's sources are S2, the top of R)
set msrc {VSS S2 S2 VSS S2 S2 VSS}
set yMc [nyc $ybM 40]
for {set c 0} {$c < 7} {incr c} {
  set xc [expr {$XM + $c*$PX}]
  set d [lindex $mrow $c]
  place d_m $xc $yMc
  tapstrip [expr {$xc-$PX/2}] $ysC [expr {$xc-$PX/2}] [expr {$ybM+40.39}]
  if {$c == 6} { tapstrip [expr {$xc+$PX/2}] $ysC [expr {$xc+$PX/2}] [expr {$ybM+40.39}] }
  if {[lindex $msrc $c] eq "VSS"} { toStrip [scol $xc 20] $ybM $ysC } else {
    exit S2 [scol $xc 20] [expr {$ybM+0.13}] }
  if {$d eq "D"} {
    toStrip [dcol $xc 20] $ybM $ysC
    rect metal1 [expr {$xc+9.90}] [expr {$ybM+40-0.045}] [expr {$xc+10.26}] [expr {$ybM+40.39}]
    continue
  }
  # drain up to N1 (M1) or N2 (M2); gate pad up to channel B's VBN
  exit [expr {$d eq "M1" ? "N1" : "N2"}] [dcol $xc 20] [expr {$ybM+40-0.13}]
  exit VBN_B $xc [npad $ybM 40]
}

# ---- R: serpentine with a dummy strip each side, in its own tap ring --------------------------
# Legs at x -+ 1.665 and -+ 4.995 from the centre (pitch 3.33), the dummies at -+ 8.325: every
# leg has a strip of the same width at the same spacing on each side. Ends: the bottoms of the
# outer legs (S2 on the left, VSS on the right), contacts 15.31 .. 13.15 um below the centre.
set xR 165.6
set yR 16.6
place d_r $xR $yR
place d_rdum [expr {$xR-8.325}] [expr {$yR+1.08}]
place d_rdum [expr {$xR+8.325}] [expr {$yR+1.08}]
foreach sx {-1 1} {
  set xe [expr {$xR + $sx*4.995}]
  rect viali [expr {$xe-1.345}] [expr {$yR-15.225}] [expr {$xe+1.345}] [expr {$yR-13.24}]
  rect metal1 [expr {$xe-1.405}] [expr {$yR-15.255}] [expr {$xe+1.405}] [expr {$yR-13.21}]
}
exit S2 [expr {$xR-4.995}] [expr {$yR-14.2}]
# the VSS end and the dummies' ends: m1 into the ring
set rx1 [expr {$xR-10.6}]; set rx2 [expr {$xR+10.6}]; set ry2 [expr {$ybM+40.39}]
m1v [expr {$xR+4.995}] $ysC [expr {$yR-15.0}]
foreach sx {-1 1} {
  set xd [expr {$xR + $sx*8.325}]
  m1v $xd $ysC [expr {$yR+1.08-15.0}]
  m1v $xd [expr {$yR+1.08+15.0}] $ry2
}
tapstrip $rx1 $ry2 $rx2 $ry2; strapm1 $ry2 $rx1 $rx2
tapstrip $rx1 $ysC $rx1 $ry2; vstrapm1 $rx1 $ysC $ry2
tapstrip $rx2 $ysC $rx2 $ry2; vstrapm1 $rx2 $ysC $ry2

# the M row's tie strip, joined to R's ring
tapstrip $xL $ysC $rx2 $ysC
strapm1 $ysC $xL $rx2

# ---- the small NMOS row -------------------------------------------------------------------------
# tie strips below and above the row (LU.2: the W 20 devices' tops are over 15 um from the one below)
set ys2t [expr {$yb2+21.0}]
tapstrip $xL $ys2 150.5 $ys2
strapm1 $ys2 $xL 150.5
tapstrip $xL $ys2t 150.5 $ys2t
# the VSS strap on the left edge joins the tie strips; VSS port
m1v $xL $ysC $ys2t
mcon $xL $ys2t
pin VSS metal1 [expr {$xL-0.15}] 10.0 [expr {$xL+0.15}] 12.0

# MNC1 and MNC2 side by side: gates VBNC, drains VBN and VBP, sources N1 and N2 (down)
foreach {x dn sn} {18.0 VBN N1  21.0 VBP N2} {
  place d_mnc $x [nyc $yb2 20]
  exit $dn [dcol $x 2] [expr {$yb2+20-0.13}]
  exit VBNC $x [npad $yb2 20]
  exit $sn [scol $x 2] [expr {$yb2+0.13}]
}
# MNBD and MNB side by side, each two fingers with the drain in the middle, sources into the
# strip; their four gate pads joined (NBN); MNBD's drain joined to its pads (diode)
foreach x {33.0 45.0} {
  place d_mnb $x [nyc $yb2 20]
  foreach dx {-5.29 5.29} { toStrip [expr {$x+$dx}] $yb2 $ys2 }
}
set yg [npad $yb2 20]
rect metal1 27.875 [expr {$yg-0.115}] 50.125 [expr {$yg+0.115}]
rect metal1 [expr {33.0-0.2}] [expr {$yb2+20-0.045}] [expr {33.0+0.2}] [expr {$yg+0.115}]
exit NBN 30.5 $yg
exit VBPC 45.0 [expr {$yb2+20-0.13}]
# MDN: diode on VBNC
set x 57.0
place d_mdn $x [nyc $yb2 1]
ndiode $x 9.5 $yb2 1
toStrip [scol $x 9.5] $yb2 $ys2
exit VBNC 55.0 [npad $yb2 1]
# MSD: diode on VBPC, source on VBP
set x 65.0
place bm_sw1 $x [nyc $yb2 1]
ndiode $x 1 $yb2 1
exit VBPC $x [npad $yb2 1]
exit VBP [scol $x 1] [expr {$yb2+1-0.13}]
# MNS1..3 in series (VBPC to VSS), their gate pads joined (VBNC); BS1 and BS2 as m1 bridges
# (1.1 um apart: at 0.42 the thick-oxide layer that Magic derives left a 0.05 um notch, hvi.2a)
set xn {79.0 100.68 122.36}
foreach x $xn { place d_mns $x [nyc $yb2 0.42] }
lassign $xn xn1 xn2 xn3
set yg [npad $yb2 0.42]
rect metal1 [expr {$xn1-9.98}] [expr {$yg-0.115}] [expr {$xn3+9.98}] [expr {$yg+0.115}]
exit VBNC $xn2 $yg
exit VBPC [dcol $xn1 20] [expr {$yb2+0.42-0.13}]
rect metal1 [expr {[scol $xn1 20]-0.115}] $yb2 [expr {[dcol $xn2 20]+0.115}] [expr {$yb2+0.2}]
rect metal1 [expr {[scol $xn2 20]-0.115}] $yb2 [expr {[dcol $xn3 20]+0.115}] [expr {$yb2+0.2}]
toStrip [scol $xn3 20] $yb2 $ys2
# MIN (PD -> PDB) and the three PD pull-downs (VBN, VBNC, VBPC); gate pads joined (PD)
set yg [npad $yb2 1]
place bm_sw1 135.2 [nyc $yb2 1]
foreach x {143.2 146.2 149.2} { place d_sw05 $x [nyc $yb2 1] }
rect metal1 [expr {135.2-0.48}] [expr {$yg-0.115}] [expr {149.2+0.23}] [expr {$yg+0.115}]
exit PD 138.8 $yg
exit PDB [dcol 135.2 1] [expr {$yb2+1-0.13}]
toStrip [scol 135.2 1] $yb2 $ys2
foreach x {143.2 146.2 149.2} n {VBN VBNC VBPC} {
  exit $n [dcol $x 0.5] [expr {$yb2+1-0.13}]
  toStrip [scol $x 0.5] $yb2 $ys2
}
# channel B's VBN up to channel A's
set xr 8.0
via2 $xr $ty(VBN_B); extend VBN_B $xr
m2v $xr [expr {$ty(VBN_B)-0.13}] [expr {$ty(VBN)+0.13}]
via2 $xr $ty(VBN); extend VBN $xr

# ---- the PMOS array ------------------------------------------------------------------------------
# Fifteen columns of eleven units, all gates joined in poly along a column and in m1 along the
# bottom contact strips. MP1 (1) and MP2 (2) interdigitated over eight columns, 1 2 1 2 2 1 2 1
# (both centroids at the array's centre), between MPB (B) and MPN (N), the bias units on VBP;
# then MPC1 (C, four columns) and MDP (P), on VBPC. Per column: gate, drain and source nets. Drains
# (left) and non-VDD sources go down to channel A in m2 straps; VDD sources go up to the VDD track.
set P 11.4
set XP 8.0
set cols {B 1 2 1 2 2 1 2 1 N C C C C P}
set cnets {B {VBP VBNC VDD} 1 {VBP P1 VDD} 2 {VBP VBP VDD} N {VBP NBN VDD}
           C {VBPC VBN P1} P {VBPC VBPC PA}}
for {set c 0} {$c < 15} {incr c} {
  set xc [expr {$XP + $c*$P}]
  lassign [dict get $cnets [lindex $cols $c]] gn dn sn
  place bm_col $xc $yP
  set xd [expr {$xc-5.145}]; set xs [expr {$xc+5.145}]
  for {set i 0} {$i < 11} {incr i} {
    set yi [expr {$yP-8.2+1.64*$i}]
    via1 $xd $yi; via1 $xs $yi
  }
  # drain strap down to its track
  m2v $xd [expr {$ty($dn)-0.13}] [expr {$yP+8.33}]
  via2 $xd $ty($dn); extend $dn $xd
  # source strap: up to the VDD track (tied to the ring on the way), or down to its track
  if {$sn eq "VDD"} {
    m2v $xs [expr {$yP-8.33}] [expr {$ty(VDD)+0.13}]
    via1 $xs [expr {$yP+9.9}]
    via2 $xs $ty(VDD)
  } elseif {$sn eq "PA"} {
    m2v $xs [expr {$yP-8.33}] [expr {$ty(PA)+0.13}]
    via2 $xs $ty(PA); extend PA $xs
  } else {
    m2v $xs [expr {$ty($sn)-0.13}] [expr {$yP+8.33}]
    via2 $xs $ty($sn); extend $sn $xs
  }
}
# gate bars along the bottom contact strips: VBP (columns 0..9), VBPC (10..14 and MPA's pad)
set yg [expr {$yP-9.02}]
rect metal1 [expr {$XP-4.98}] [expr {$yg-0.115}] [expr {$XP+9*$P+4.98}] [expr {$yg+0.115}]
rect metal1 [expr {$XP+10*$P-4.98}] [expr {$yg-0.115}] [expr {177.0+2.43}] [expr {$yg+0.115}]
foreach x [list [expr {$XP+4*$P}] [expr {$XP+7*$P}]] { exit VBP $x $yg }
exit VBPC [expr {$XP+10*$P}] $yg

# the small PMOS, diffusion bottoms level with the units', gate pads on the bottom strip line
# MPA: triode under MDP (drain PA, source PS, gate VBPC on the bar)
place d_mpa 177.0 [pyc $ybs 1]
via1 [dcol 177.0 4.9] [expr {$ybs+1-0.13}]
m2v [dcol 177.0 4.9] [expr {$ybs+1-0.26}] [expr {$ty(PA)+0.13}]
via2 [dcol 177.0 4.9] $ty(PA); extend PA [dcol 177.0 4.9]
# MPS: drain PS (bridged in m1 to MPA's source), source VDD, gate PD
place d_mps 181.5 [pyc $ybs 4]
m1v [scol 177.0 4.9] [expr {$ybs+0.5}] [expr {$ybs+4.4}]
rect metal1 [scol 177.0 4.9] [expr {$ybs+4.1}] [expr {[dcol 181.5 0.5]+0.115}] [expr {$ybs+4.4}]
rect metal1 [expr {[dcol 181.5 0.5]-0.115}] [expr {$ybs+3.5}] [expr {[dcol 181.5 0.5]+0.115}] [expr {$ybs+4.4}]
# MIP (source on the left, VDD; drain PDB on the right) and MPS share the PD bar
place d_mip 184.5 [pyc $ybs 2]
rect metal1 [expr {181.5-0.23}] [expr {[ppad $ybs]-0.115}] [expr {184.5+0.48}] [expr {[ppad $ybs]+0.115}]
exit PD 182.9 [ppad $ybs]
exit PDB [scol 184.5 1] [expr {$ybs+0.13}]
# MPDP: source VDD (left), drain VBP (right), gate PDB through an m1 jog below its pad
place d_mpdp 187.5 [pyc $ybs 2]
rect metal1 186.15 [expr {$ybs-0.7}] [expr {187.5+0.23}] [expr {[ppad $ybs]}]
exit PDB 186.3 [expr {$ybs-0.575}]
exit VBP [scol 187.5 0.5] [expr {$ybs+0.13}]
# VDD sources up to the VDD track
foreach xs [list [scol 181.5 0.5] [dcol 184.5 1] [dcol 187.5 0.5]] w {4 2 2} {
  via1 $xs [expr {$ybs+$w-0.13}]
  m2v $xs [expr {$ybs+$w-0.26}] [expr {$ty(VDD)+0.13}]
  via1 $xs [expr {$yP+9.9}]
  via2 $xs $ty(VDD)
}

# the n-well and its n+ ring (VDD): m1 on the ring's top side, under the VDD track
set nx1 [expr {$XP-6.3}]; set nx2 189.6
set ny1 [expr {$yP-9.9}]; set ny2 [expr {$yP+9.9}]
rect nwell [expr {$nx1-0.5}] [expr {$ny1-0.5}] [expr {$nx2+0.5}] [expr {$ny2+0.5}]
tapstrip $nx1 $ny1 $nx2 $ny1 n; tapstrip $nx1 $ny2 $nx2 $ny2 n
tapstrip $nx1 $ny1 $nx1 $ny2 n; tapstrip $nx2 $ny1 $nx2 $ny2 n
strapm1 $ny2 $nx1 $nx2

# ---- the tracks -------------------------------------------------------------------------------------
# ports on the left end of their tracks
foreach n {PD VBNC VBPC VBN VBP} { extend $n $xL }
foreach n [array names span] {
  lassign $span($n) a b
  m3h $ty($n) [expr {$a-0.2}] [expr {$b+0.2}]
}
m3h $ty(VDD) $xL $nx2 1.0
foreach n {PD VBNC VBPC VBN VBP} { pin $n metal3 $xL [expr {$ty($n)-0.2}] [expr {$xL+1.5}] [expr {$ty($n)+0.2}] }
pin VDD metal3 $xL [expr {$ty(VDD)-0.5}] [expr {$xL+1.5}] [expr {$ty(VDD)+0.5}]

# ---- write ------------------------------------------------------------------------------------
select top cell
expand
file mkdir [file dirname $out]
gds write $out
puts "bm_core: wrote $out, [box width] x [box height] internal units"
quit -noprompt
