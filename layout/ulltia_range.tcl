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

load $top -silent
drc off

# resistor row, west to east: dummy, R4 (VSS end), R3, R2, R1 (RANGE end), dummy
set xp [expr {2 * [rring $rseg] + $rgap}]
set yR [expr {$yRb + [rpad $rseg]}]
set yRt [expr {$yR + [rpad $rseg]}]
set names {dum_w r4 r3 r2 r1 dum_e}
for {set i 0} {$i < 6} {incr i} {
    set xr($i) [expr {$xR0 + $i * $xp}]
    res [lindex $names $i] rhigh $rseg $xr($i) $yR
}
# series: R1 top to R2 top, R2 bottom to R3 bottom, R3 top to R4 top
hw metal2 $yRt $xr(4) $xr(3)
hw metal2 $yRb $xr(3) $xr(2)
hw metal2 $yRt $xr(2) $xr(1)
# R4's lower end and both dummies' ends to VSS; a dummy's pads joined over its own body
foreach i {0 1 5} {
    vw metal2 $xr($i) $yRb $yV
    via {via2} $xr($i) $yV
}
foreach i {0 5} { vw metal2 $xr($i) $yRb $yRt }

# inverter, east of the row: nmos low, pmos above it
set xI [expr {$xr(5) + [rring $rseg] + $nwgap + [well $mip]}]
set yN [expr {$yRb + 2.0}]
set yP [expr {$yN + [wf $min] / 2.0 + 0.74 + $tgap + [wf $mip] / 2.0 + 1.36}]
mos min sg13_hv_nmos $min $xI $yN {viadrn 100 viasrc 100}
mos mip sg13_hv_pmos $mip $xI $yP {viadrn 100 viasrc 100}
# RANGEB: both drains (column 1), up to the north edge
set xOut [col $mip $xI 1]
# RANGE: R1's lower pad down to the south edge, and in Metal3 to the nmos's lower gate strip; the
# nmos's upper strip up to the pmos's lower one
set xg [gate $min $xI $yN -1 0 $yRb]
hw metal1 $yRb $xg [expr {$xg + 1.0}]
via {via1 via2} [expr {$xg + 1.0}] $yRb
via {via2} $xr(4) $yRb
hw metal3 $yRb $xr(4) [expr {$xg + 1.0}]
rect metal1 [expr {$xg - 0.15}] [strip $min $yN 1] [expr {$xg + 0.15}] [strip $mip $yP -1]
vw metal2 $xr(4) $yRb 0.15
port RANGE metal2 $xr(4) 0.15

# supplies: VSS in Metal3 along the south edge, VDD in Metal4 along the north edge
set xE [expr {$xI + [well $mip] + 0.3}]
set yD [expr {max($yR + [dict get $rseg l] / 2.0 + 1.14, $yP + [wf $mip] / 2.0 + 1.36) + 0.6 + $railw / 2.0}]
hw metal3 $yV [expr {$railw / 2.0}] [expr {$xE - $railw / 2.0}] $railw
hw metal4 $yD [expr {$railw / 2.0}] [expr {$xE - $railw / 2.0}] $railw
set yTop [expr {$yD + $railw / 2.0}]
vw metal2 $xOut [expr {$yN - [wf $min] / 2.0 + 0.03}] [expr {$yTop - 0.15}]
port RANGEB metal2 $xOut [expr {$yTop - 0.15}]
# nmos source down to VSS, pmos source up to VDD
set xS [col $min $xI 0]
vw metal2 $xS [expr {$yN + [wf $min] / 2.0 - 0.03}] $yV
via {via2} $xS $yV
set xS [col $mip $xI 0]
vw metal2 $xS [expr {$yP - [wf $mip] / 2.0 + 0.03}] $yD
via {via2 via3} $xS $yD
port VSS metal3 [expr {$xE / 2.0}] $yV
port VDD metal4 [expr {$xE / 2.0}] $yD

# rings: the resistors' and the nmos's on one Metal1 line, on the nmos's source and at the west
# end down to VSS; the pmos's on its source
hw metal1 $yN [expr {$xr(0) - [rring $rseg] + 0.15}] [ringx $min $xI -1] 0.3
via {via1} [ringx $min $xI -1] [expr {$yN - 0.6}] 0.3
hw metal2 [expr {$yN - 0.6}] [ringx $min $xI -1] [col $min $xI 0]
set xt [expr {$xr(0) - [dict get $rseg w] / 2.0 - 0.56}]
vw metal1 $xt $yN $yV
via {via1 via2} $xt $yV
via {via1} [ringx $mip $xI -1] [expr {$yP + 1.6}] 0.3
hw metal2 [expr {$yP + 1.6}] [ringx $mip $xI -1] [col $mip $xI 0]

for {set i 0} {$i < 6} {incr i} {
    tie [lindex $names $i] metal1 [expr {$xr($i) - [dict get $rseg w] / 2.0 - 0.56}] $yR VSS
}
tie min metal1 [ringx $min $xI -1] $yN VSS
tie mip metal1 [ringx $mip $xI -1] $yP VDD
finish
