# trim_dac -- drawn 6-bit trim mirror of cgm_bias: the 123 cascoded VBP units (fixed part and bits
# 0..5) in one common-centroid array with dummies on every side, the six bit switches, the
# power-down switch MPD and the pin pull-downs (XSB, XNB, XQ0..XQ5) below it. Every device comes
# from the kit's generators; this script places them and writes the wires. Run from the project's
# root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trim_dac.tcl
# It writes build/layout/trim_dac.gds (never committed). Units: um; origin at the array's centre
# (the bit-0 unit).
#
# Floor plan (x right, y up):
#   y -23.3 .. 23.3   the array: 7 columns of 27 stacked units in one n-well with an n+ ring (VDD)
#   y -24 .. -37.6    ISUM track, the six switches under their drain exits, the pull-down stack
#                     and XSB at the left, MPD in its own n-well at the right, the VSS tie strip
# Layers: m1 device stubs, VDD straps and VSS ties; m2 vertical tracks; m3 horizontal buses.

set out build/layout/trim_dac.gds
snap internal

# ---- small drawing helpers (as layout/out_core.tcl) -------------------------------------------
proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
             [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}
proc cbox {x y hw hh} { box values [um [expr {$x-$hw}]] [um [expr {$y-$hh}]] [um [expr {$x+$hw}]] [um [expr {$y+$hh}]] }
proc via1 {x y} { cbox $x $y 0.13 0.13; sky130::via1_draw }
proc via2 {x y} { cbox $x $y 0.14 0.14; sky130::via2_draw }
proc mcon {x y} { cbox $x $y 0.085 0.085; sky130::mcon_draw }
proc m1h {y x1 x2} { rect metal1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc m1v {x y1 y2} { rect metal1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc m2v {x y1 y2} { rect metal2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc m2h {y x1 x2} { rect metal2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc m3h {y x1 x2} { rect metal3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }
# tie strip along a horizontal or vertical centre line: p+ (VSS, substrate) or n+ (n-well)
proc tapstrip {x1 y1 x2 y2 {sc mvpsc} {sd mvpsd}} {
  if {$y1 == $y2} { rect $sc $x1 [expr {$y1-0.085}] $x2 [expr {$y1+0.085}]
                    rect $sd [expr {$x1-0.12}] [expr {$y1-0.085}] [expr {$x2+0.12}] [expr {$y1+0.085}]
                    rect locali [expr {$x1-0.08}] [expr {$y1-0.165}] [expr {$x2+0.08}] [expr {$y1+0.165}]
  } else {          rect $sc [expr {$x1-0.085}] $y1 [expr {$x1+0.085}] $y2
                    rect $sd [expr {$x1-0.085}] [expr {$y1-0.12}] [expr {$x1+0.085}] [expr {$y2+0.12}]
                    rect locali [expr {$x1-0.165}] [expr {$y1-0.08}] [expr {$x1+0.165}] [expr {$y2+0.08}] }
}
# an n+ ring in an n-well, with li, mcon and m1 on top
proc nring {x1 y1 x2 y2} {
  foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    tapstrip $a $b $c $d mvnsc mvnsd }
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

# ---- the devices, from the kit's generators ---------------------------------------------------
# A unit cell is a source (gate VBP) and its cascode (gate VBPC) stacked in one diffusion, W 1,
# L 10 each: one two-finger generator device, its three diffusion contacts at x -10.29 (VDD), 0
# (the source's drain, S) and +10.29 (the cascode's drain, D). A column is 27 such cells stacked
# at 1.64 um with the gates joined in poly (VBP on the left finger, VBPC on the right).
mkdev d_col   pfet_g5v0d10v5 {w 1 l 10 nf 2 m 27 guard 0 poverlap 1 viagate 0}
# the bit switches (L 1, gate contact below) and the pull-down stack (XNB over XQ0..XQ5, gates
# joined in poly)
foreach w {1 2 4 8} { mkdev d_sw$w nfet_g5v0d10v5 [list w $w l 1 nf 1 guard 0 topc 0 botc 1 viagate 0] }
mkdev d_pd    nfet_g5v0d10v5 {w 1 l 10 nf 1 m 7 guard 0 poverlap 1 viagate 0}
# XSB (one VBP unit) and MPD (W 20 as four fingers of 5, L 0.5), each in its own n-well and ring
mkdev d_xsb   pfet_g5v0d10v5 {w 1 l 10 nf 1 guard 1 viagate 0 viagt 100}
mkdev d_mpd   pfet_g5v0d10v5 {w 5 l 0.5 nf 4 guard 1 topc 1 botc 0 viagt 100}

load trim_dac -force

# ---- the common-centroid array ----------------------------------------------------------------
# Active grid: 5 columns (1..5) by 25 rows, printed top row first. 0 is bit 0's unit (the
# centre), 1..5 the bits' units (2, 4, 8, 16, 32), F the fixed part's (60), D a spare cell drawn
# as a dummy. Every group's units come in pairs symmetric about the centre, so every group's
# centroid is the array's centre. Within that, the pairs were chosen so that a second-order
# gradient moves the groups alike: bits 2 to 5 have the fixed part's mean square distance from
# the centre in x exactly, and in y within 6 % (bit 2) and 1.4 % (bits 3 to 5); bit 1's one pair
# has half of it in x. Columns 0 and 6 and rows 0 and 26 are dummies too (a ring of full units).
set map {
  4535F
  FF5F5
  542F4
  FFFFF
  5FF54
  FFFFF
  DFF1F
  35F53
  FF3F5
  F454F
  F545F
  54FF5
  25052
  5FF45
  F545F
  F454F
  5F3FF
  35F53
  F1FFD
  FFFFF
  45FF5
  FFFFF
  4F245
  5F5FF
  F5354
}
set PX 22.0
set PY 1.64
proc xcol {k} { global PX; return [expr {($k-3)*$PX}] }
proc yrow {i} { global PY; return [expr {($i-13)*$PY}] }
proc cellof {k i} {
  global map
  if {$k == 0 || $k == 6 || $i == 0 || $i == 26} { return D }
  return [string index [lindex $map [expr {25-$i}]] [expr {$k-1}]]
}
# per group: its m2 slot over the VBP finger (its S track) and over the VBPC finger (its D
# track, the net D0..D5, or ISUM for F), and its bus index (m3 buses: S over the top rows, D over
# the bottom rows). The largest groups take the slots nearest their contacts, so their m1 stubs
# cross the least gate poly, and the buses farthest from VBP's and VBPC's: ISUM read 67 fF to
# VBPC with the order reversed, 29 fF so (the extraction).
set groups {F 5 4 3 2 1 0}
array set sslot {F 6 5 5 4 4 3 3 2 2 1 1}
array set dslot {F 6 5 5 4 4 3 3 2 2 1 1 0 0}
array set bus {F 5 5 4 4 3 3 2 2 1 1 0}
proc xS {k g} { global sslot; return [expr {[xcol $k] - 9.3 + 1.2*$sslot($g)}] }
proc xD {k g} { global dslot; return [expr {[xcol $k] + 0.9 + 1.2*$dslot($g)}] }
proc yS {g} { global bus; return [expr {21.32 - 0.8*$bus($g)}] }
proc yD {g} { global bus; return [expr {-21.32 + 0.8*$bus($g)}] }
set yVBP 22.14
set yVBPC -22.14

# the n-well over the array and its n+ ring (VDD); an n+ strip between each two columns, so that
# every unit has the same tie on either side and no p-diffusion lies 15 um or more from an n-tap
# (rule LU.3): the ring's top and bottom sides alone leave the middle rows 15.05 um away
set xr [expr {[xcol 6] + 11.0}]
set yr 22.85
rect nwell [expr {-$xr-0.59}] [expr {-$yr-0.45}] [expr {$xr+0.59}] [expr {$yr+0.45}]
nring [expr {-$xr}] [expr {-$yr}] $xr $yr

array set lo {}; array set hi {}
proc span {key y} { global lo hi
  if {![info exists lo($key)]} { set lo($key) $y; set hi($key) $y }
  set lo($key) [expr {min($lo($key),$y)}]; set hi($key) [expr {max($hi($key),$y)}] }
set count [dict create]
for {set k 0} {$k <= 6} {incr k} {
  set xc [xcol $k]
  place d_col $xc 0
  # VDD strap on the left contacts and the n+ strip beside them, ring to ring
  if {$k > 0} {
    tapstrip [expr {$xc-11.0}] [expr {-$yr}] [expr {$xc-11.0}] $yr mvnsc mvnsd
    rect mcon [expr {$xc-11.085}] [expr {-$yr+0.3}] [expr {$xc-10.915}] [expr {$yr-0.3}]
  }
  rect metal1 [expr {$xc-11.165}] [expr {-$yr}] [expr {$xc-10.14}] $yr
  if {$k == 0 || $k == 6} {
    # dummy column: every contact and both gates on VDD
    m1v $xc [expr {-$yr}] $yr
    m1v [expr {$xc+10.29}] [expr {-$yr}] $yr
    foreach y [list $yVBP $yVBPC] {
      foreach dx {-5.145 5.145} { mcon [expr {$xc+$dx}] $y }
      m1h $y [expr {$xc-10.44}] [expr {$xc+10.44}] }
  } else {
    # gates: VBP at the top end of the left finger, VBPC at the bottom end of the right one
    set x [expr {$xc-9.3}];  mcon $x $yVBP;  via1 $x $yVBP;  via2 $x $yVBP
    set x [expr {$xc+9.3}];  mcon $x $yVBPC; via1 $x $yVBPC; via2 $x $yVBPC
  }
  for {set i 0} {$i <= 26} {incr i} {
    set y [yrow $i]
    set g [cellof $k $i]
    dict incr count $g
    if {$g eq "D"} {
      # dummy unit: its three contacts on VDD (both devices shorted)
      if {$k != 0 && $k != 6} { m1h $y [expr {$xc-10.44}] [expr {$xc+10.44}] }
      continue
    }
    # S: the middle contact to the group's S track (bit 0's single unit needs none)
    if {$g ne "0"} {
      m1h $y [xS $k $g] [expr {$xc+0.115}]; via1 [xS $k $g] $y
      span S,$k,$g $y
    }
    # D: the right contact to the group's D track
    m1h $y [xD $k $g] [expr {$xc+10.405}]; via1 [xD $k $g] $y
    span D,$k,$g $y
  }
}
puts "trim_dac: array units [dict get $count F] F, [dict get $count 5] 5, [dict get $count 4] 4,\
 [dict get $count 3] 3, [dict get $count 2] 2, [dict get $count 1] 1, [dict get $count 0] 0,\
 [dict get $count D] dummies"

# tracks (m2) from each group's units in a column to its bus (m3), and the buses
array set bx {}
proc bspan {key x} { global bx
  if {![info exists bx($key)]} { set bx($key) [list $x $x] }
  lassign $bx($key) a b; set bx($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]] }
for {set k 1} {$k <= 5} {incr k} {
  foreach g $groups {
    if {[info exists lo(S,$k,$g)]} {
      set x [xS $k $g]
      m2v $x [expr {min($lo(S,$k,$g),[yS $g])-0.18}] [expr {max($hi(S,$k,$g),[yS $g])+0.18}]
      via2 $x [yS $g]; bspan S,$g $x
    }
    if {[info exists lo(D,$k,$g)] && $g ne "0"} {
      set x [xD $k $g]
      m2v $x [expr {min($lo(D,$k,$g),[yD $g])-0.18}] [expr {max($hi(D,$k,$g),[yD $g])+0.18}]
      via2 $x [yD $g]; bspan D,$g $x
    }
  }
  bspan VBP [expr {[xcol $k]-9.3}]
  bspan VBPC [expr {[xcol $k]+9.3}]
}

# ---- below the array: switches, pull-downs, XSB, MPD ------------------------------------------
set yIS -24.0                      ;# ISUM track (m3)
set ytop -25.0                     ;# top of the switches' diffusion
set ybot -37.6                     ;# bottom edge: pins TRIM0..5 and IREF
set ytap -37.0                     ;# VSS tie strip
# each bit's switch hangs under its drain exit: the group's D track in one column, taken down
# past its bus (bit 0's track from its unit); ISUM leaves the same way to its track
array set exitcol {0 3 1 4 2 5 3 1 4 2 5 3 F 4}
array set wsw {0 1 1 1 2 1 3 2 4 4 5 8}
foreach g $groups {
  set x [xD $exitcol($g) $g]
  if {$g eq "0"} { set yfrom $hi(D,3,0) } else { set yfrom [yD $g]; bspan D,$g $x }
  if {$g eq "F"} {
    m2v $x $yIS [expr {$yfrom+0.18}]; via2 $x $yIS; set xISl $x; continue }
  m2v $x [expr {$ytop-0.43}] [expr {$yfrom+0.18}]
  # the switch: drain under the exit, source on the right to ISUM, gate (below) to TRIMg
  set w $wsw($g)
  set xs [expr {$x+0.645}]; set ys [expr {$ytop-$w/2.0-0.155}]
  place d_sw$w $xs $ys
  via1 $x [expr {$ytop-0.3}]
  set xsrc [expr {$x+1.29}]
  via1 $xsrc [expr {$ytop-0.3}]; m2v $xsrc [expr {$yIS-0.18}] [expr {$ytop-0.17}]; via2 $xsrc $yIS
  set yg [expr {$ytop-$w-0.275}]
  mcon $xs $yg; via1 $xs $yg
  m2v $xs $ybot [expr {$yg+0.18}]
  pin TRIM$g metal2 [expr {$xs-0.15}] $ybot [expr {$xs+0.15}] [expr {$ybot+1.0}]
  set xgate($g) $xs
  lappend xsrcs $xsrc
}

# the pull-down stack: XNB (diode, top row) over XQ0..XQ5; drains left, sources (VSS) right
set xst -48.0
set yst [expr {-26.0 - 3*1.55}]
place d_pd $xst $yst
set xdr [expr {$xst-5.145}]
# XNB: drain to the gates (the stack's top poly contact)
set ynb -26.0
mcon [expr {$xst-4.3}] [expr {$ynb+0.775}]
rect metal1 [expr {$xdr-0.115}] [expr {$ynb-0.5}] [expr {$xst-4.155}] [expr {$ynb+0.89}]
# XQ0..XQ5: each drain up to its TRIM track (m3, at the row), along to its switch's gate lane
foreach g {0 1 2 3 4 5} {
  set y [expr {$ynb - 1.55*($g+1)}]
  via1 $xdr $y; via2 $xdr $y
  m3h $y [expr {$xdr-0.2}] [expr {$xgate($g)+0.2}]
  via2 $xgate($g) $y
}
# sources: one m1 strap down to the tie strip
m1v [expr {$xst+5.145}] $ytap [expr {$ynb+0.5}]
mcon [expr {$xst+5.145}] $ytap
tapstrip [expr {$xst-6.0}] $ytap 58.0 $ytap
pin VSS metal1 [expr {$xst+5.0}] [expr {$ytap-0.165}] [expr {$xst+7.0}] [expr {$ytap+0.165}]

# XSB: one VBP unit under the left dummy column, its n-well joined to the array's; source (left)
# to VDD with its ring, drain (right) to NB, gate (top contact) to VBP down a lane of the dummy
# column
set xsb [xcol 0]
set ysb -25.2
place d_xsb $xsb $ysb
m1v [expr {$xsb-5.145}] $ysb [expr {-$yr}]
set xl [expr {$xsb-2.0}]
mcon $xl [expr {$ysb+0.82}]; via1 $xl [expr {$ysb+0.82}]
m2v $xl [expr {$ysb+0.82-0.18}] [expr {$yVBP+0.18}]; via2 $xl $yVBP; bspan VBP $xl
via1 [expr {$xsb+5.145}] $ysb
m2h $ysb [expr {$xsb+5.0}] [expr {$xdr+0.15}]
m2v $xdr $ynb $ysb; via1 $xdr $ynb

# MPD: in its own n-well, body (ring) on its source ISUM; drains to IREF, gates to PD
set xm 66.0
set ym -29.3
place d_mpd $xm $ym
rect metal1 [expr {$xm-1.415}] [expr {$ym+2.525}] [expr {$xm+1.415}] [expr {$ym+2.755}]
via1 [expr {$xm+1.0}] [expr {$ym+2.64}]
m2v [expr {$xm+1.0}] [expr {$ym+2.46}] [expr {$yIS+1.0}]
pin PD metal2 [expr {$xm+0.85}] [expr {$yIS}] [expr {$xm+1.15}] [expr {$yIS+1.0}]
foreach dx {-0.79 0.79} { via1 [expr {$xm+$dx}] [expr {$ym+1.6}] }
m2h [expr {$ym+1.6}] [expr {$xm-0.92}] [expr {$xm+0.92}]
m2v $xm [expr {$ym+1.45}] [expr {$yIS+0.18}]; via2 $xm $yIS
via1 $xm [expr {$ym+3.335}]
foreach dx {-1.58 0 1.58} { via1 [expr {$xm+$dx}] [expr {$ym-2.2}] }
m2h [expr {$ym-2.2}] [expr {$xm-1.71}] [expr {$xm+1.71}]
m2v $xm $ybot [expr {$ym-2.05}]
pin IREF metal2 [expr {$xm-0.15}] $ybot [expr {$xm+0.15}] [expr {$ybot+1.0}]
# the ISUM track: the fixed part's exit, every switch's source and MPD's source
m3h $yIS [expr {min($xISl,[lindex [lsort -real $xsrcs] 0])-0.2}] [expr {$xm+0.2}]

# ---- the buses (m3) and the other pins --------------------------------------------------------
foreach g {F 5 4 3 2 1} {
  lassign $bx(S,$g) a b; m3h [yS $g] [expr {$a-0.2}] [expr {$b+0.2}]
  lassign $bx(D,$g) a b; m3h [yD $g] [expr {$a-0.2}] [expr {$b+0.2}]
}
lassign $bx(VBP) a b;  m3h $yVBP [expr {$a-0.2}] [expr {$b+0.2}]
pin VBP metal3 [expr {$a-0.2}] [expr {$yVBP-0.2}] [expr {$a+1.8}] [expr {$yVBP+0.2}]
lassign $bx(VBPC) a b; m3h $yVBPC [expr {$a-0.2}] [expr {$b+0.2}]
pin VBPC metal3 [expr {$a-0.2}] [expr {$yVBPC-0.2}] [expr {$a+1.8}] [expr {$yVBPC+0.2}]
pin VDD metal1 [expr {-$xr-0.165}] [expr {$yr-0.165}] [expr {-$xr+2.0}] [expr {$yr+0.165}]

# ---- write ------------------------------------------------------------------------------------
select top cell
expand
set bb [box values]
set w [expr {([lindex $bb 2]-[lindex $bb 0])*0.005}]
set h [expr {([lindex $bb 3]-[lindex $bb 1])*0.005}]
file mkdir [file dirname $out]
gds write $out
puts [format "trim_dac: wrote %s, %.2f x %.2f um = %.0f um^2 (budget 11,000 um^2)" $out $w $h [expr {$w*$h}]]
quit -noprompt
