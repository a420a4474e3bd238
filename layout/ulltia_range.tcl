set cell ulltia_range
source layout/lib.tcl

# sizes, as in cells/ulltia_range.spice
set rseg {w 0.5 l 27.5}      ;# one of four segments of the 110 um pull-down
set mip  {w 4 l 0.4 nf 1}    ;# inverter pmos
set min  {w 2 l 0.45 nf 1}   ;# inverter nmos

# pitches
set rgap  0.3    ;# between resistor rings, each contacted on both sides
set railw 0.8    ;# supply rail width
set xR0   1.27   ;# first resistor's centre: its generator cell at the west edge
set yRb   1.9    ;# resistors' lower pads, 1.5 above the VSS rail's centre
set yV    0.4    ;# VSS rail
set nwgap 0.4    ;# pmos n-well to a resistor's ring
set tgap  0.65   ;# nmos ring (thick gate oxide) to the pmos n-well
set xVj   3.0    ;# where the top's VSS joins the rail
set v2    [vlen 2]   ;# a two-cut Via2 or Via3 box's long side
# a two-cut Via1 box's long side: Magic sets its cuts 5 nm inside vlen's box, under the 10 nm that
# the kit asks of Metal1 (V1.c)
set vt    0.7

# worst dc currents (mA): the pull-down with RANGE driven to VDD (ff_hot); the inverter's crowbar
# with RANGE held at its threshold (ff_cold), which its supply ties and drains carry; a ring's tie,
# its well's or the substrate's leakage
set ipd   0.015
set iinv  0.33
set iring 0.001

load $top -silent
drc off

# resistor row, west to east: dummy, R4 (VSS end), R3, R2, R1 (RANGE end), dummy; the pull-down's
# heads without the generator's single Via1, each with a two-cut one of its own
set xp [expr {2 * [rring $rseg] + $rgap}]
set yR [expr {$yRb + [rpad $rseg]}]
set yRt [expr {$yR + [rpad $rseg]}]
set names {dum_w r4 r3 r2 r1 dum_e}
for {set i 0} {$i < 6} {incr i} { set xr($i) [expr {$xR0 + $i * $xp}] }
foreach i {0 5} { res [lindex $names $i] rhigh $rseg $xr($i) $yR }
# RANGE: the pin up to R1's lower pad; R1 top to R2 top, R2 bottom to R3 bottom, R3 top to R4 top;
# R4's lower end down to the VSS rail
path RANGE $ipd
vw metal2 $xr(4) $yRb 0.15
foreach i {4 3 2 1} {
    res [lindex $names $i] rhigh $rseg $xr($i) $yR {vias 0}
    foreach y [list $yRb $yRt] { via {via1} $xr($i) $y $vt 0.3 }
}
hw metal2 $yRt $xr(4) $xr(3)
hw metal2 $yRb $xr(3) $xr(2)
hw metal2 $yRt $xr(2) $xr(1)
vw metal2 $xr(1) $yRb $yV
via {via2} $xr(1) $yV $v2 0.4
endpath
# both dummies' ends to VSS; a dummy's pads joined over its own body
foreach i {0 5} {
    vw metal2 $xr($i) $yRb $yV
    via {via2} $xr($i) $yV $v2 0.4
    vw metal2 $xr($i) $yRb $yRt
}

# inverter, east of the row: nmos low, pmos above it
set xI [expr {$xr(5) + [rring $rseg] + $nwgap + [well $mip]}]
set yN [expr {$yRb + 2.0}]
set yP [expr {$yN + [wf $min] / 2.0 + 0.74 + $tgap + [wf $mip] / 2.0 + 1.36}]
path VSS $iinv
mos min sg13_hv_nmos $min $xI $yN {viadrn 100 viasrc 100}
endpath
path VDD $iinv
mos mip sg13_hv_pmos $mip $xI $yP {viadrn 100 viasrc 100}
endpath
# RANGEB: both drains (column 1), up to the north edge; between the drains it carries the crowbar
set xOut [col $mip $xI 1]
# RANGE: R1's lower pad down to the south edge, and in Metal3 to the nmos's lower gate strip; the
# nmos's upper strip up to the pmos's lower one
set xg [gate $min $xI $yN -1 0 $yRb]
hw metal1 $yRb $xg [expr {$xg + 1.0}]
via {via1 via2} [expr {$xg + 1.0}] $yRb
via {via2} $xr(4) $yRb
hw metal3 $yRb $xr(4) [expr {$xg + 1.0}]
rect metal1 [expr {$xg - 0.15}] [strip $min $yN 1] [expr {$xg + 0.15}] [strip $mip $yP -1]
port RANGE metal2 $xr(4) 0.15

# supplies: VSS in Metal3 along the south edge, VDD in Metal4 along the north edge; the top joins
# VSS at xVj and VDD at the west edge
set xE [expr {$xI + [well $mip] + 0.3}]
set yD [expr {max($yR + [dict get $rseg l] / 2.0 + 1.14, $yP + [wf $mip] / 2.0 + 1.36) + 0.6 + $railw / 2.0}]
set yTop [expr {$yD + $railw / 2.0}]
set xSn [col $min $xI 0]
set xSp [col $mip $xI 0]
path RANGEB $iinv
vw metal2 $xOut [expr {$yN - [wf $min] / 2.0 + 0.03}] [expr {$yP - [wf $mip] / 2.0 + 0.03}] 0.4
endpath
vw metal2 $xOut [expr {$yP - [wf $mip] / 2.0 + 0.03}] [expr {$yTop - 0.15}]
port RANGEB metal2 $xOut [expr {$yTop - 0.15}]
# nmos source down to VSS and west along the rail to the top's joint; pmos source up to VDD and
# west to the edge
path VSS $iinv
vw metal2 $xSn [expr {$yN + [wf $min] / 2.0 - 0.03}] $yV 0.4
via {via2} $xSn $yV $v2 0.4
hw metal3 $yV $xr(1) $xSn $railw
share [expr {$iinv + $ipd}] { hw metal3 $yV $xVj $xr(1) $railw }
endpath
hw metal3 $yV $xSn [expr {$xE - $railw / 2.0}] $railw
path VDD $iinv
vw metal2 $xSp [expr {$yP - [wf $mip] / 2.0 + 0.03}] $yD 0.4
via {via2 via3} $xSp $yD $v2 0.4
hw metal4 $yD [expr {$railw / 2.0}] $xSp $railw
endpath
hw metal4 $yD $xSp [expr {$xE - $railw / 2.0}] $railw
port VSS metal3 [expr {$xE / 2.0}] $yV
port VDD metal4 [expr {$xE / 2.0}] $yD

# rings: the resistors' and the nmos's on one Metal1 line, at the west end down to VSS and onto the
# nmos source; the pmos's onto its source. A tie's strap is as high as its via and stops at the
# ring's far edge.
path ring.row $iring
hw metal1 $yN [expr {$xr(0) - [rring $rseg] + 0.15}] [ringx $min $xI -1] 0.3
set xt [expr {$xr(0) - [dict get $rseg w] / 2.0 - 0.56}]
vw metal1 $xt $yN $yV
via {via1 via2} $xt $yV 0.3 $vt
hw metal3 $yV [expr {$railw / 2.0}] $xVj $railw
endpath
path ring.min $iring
set x [ringx $min $xI -1]
via {via1} $x [expr {$yN - 0.75}] 0.3 $vt
hw metal2 [expr {$yN - 0.75}] [expr {$x + 0.2}] [expr {$xSn - 0.15}] $vt
endpath
path ring.mip $iring
set x [ringx $mip $xI -1]
via {via1} $x [expr {$yP + 1.6}] 0.3 $vt
hw metal2 [expr {$yP + 1.6}] [expr {$x + 0.2}] [expr {$xSp - 0.15}] $vt
endpath

for {set i 0} {$i < 6} {incr i} {
    tie [lindex $names $i] metal1 [expr {$xr($i) - [dict get $rseg w] / 2.0 - 0.56}] $yR VSS
}
tie min metal1 [ringx $min $xI -1] $yN VSS
tie mip metal1 [ringx $mip $xI -1] $yP VDD
finish
