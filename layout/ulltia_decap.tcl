set cell ulltia_decap
source layout/lib.tcl

# sizes, as in cells/ulltia_decap.spice
set mc {w 26.6 l 3.6 nf 2} ;# one of four gate-oxide capacitors
set rd {w 5 l 0.5}          ;# damping

# pitches
set railw 0.8    ;# supply rails
set strap 0.9    ;# diffusion edge to the centre of the channel strap
set tgap  0.7    ;# nmos ring (thick gate oxide) to the resistor's ring

load $top -silent
drc off

# rows, from the south: VSS rail, channel strap D, the capacitors, gate line, VDD rail
set yV  0.4
set yD  [expr {$yV + $railw / 2.0 + 0.9}]
set yC  [expr {$yD + $strap + [wf $mc] / 2.0}]
set yG  [expr {$yC + [wf $mc] / 2.0 + 0.95}]
set yDD [expr {$yG + 1.0}]

# capacitors: rings abutting, each contacted on its west side, sources and drains down to D, gates up to VDD
set xs {}
for {set i 0} {$i < 4} {incr i} {
    set x [expr {0.35 + [ring $mc] + $i * 2 * [ring $mc]}]
    lappend xs $x
    mos c$i sg13_hv_nmos $mc $x $yC [list viadrn 100 viasrc 100 glc 1 grc [expr {$i == 3}]]
    tostrap $mc $x $yC $yD 0
    tostrap $mc $x $yC $yD 1
    gate $mc $x $yC 1 0 $yG
    gate $mc $x $yC 1 1 $yG
    set xr [ringx $mc $x -1]
    via {via1 via2} $xr $yC 0.3 0.81
    vw metal3 $xr $yC $yV 0.4
}
set xE [expr {[lindex $xs end] + [ring $mc]}]
hw metal2 $yD [col $mc [lindex $xs 0] 0] $xE
hw metal1 $yG [expr {[lindex $xs 0] - [half $mc] + 0.3}] [expr {$xE - 0.6}]

# damping resistor, east: its south head on D, its north head and ring on VSS
set xR [expr {$xE + $tgap + [rring $rd]}]
set yR [expr {$yC}]
res rd rppd $rd $xR $yR
set yRs [expr {$yR - [rpad $rd]}]
set yRn [expr {$yR + [rpad $rd]}]
vw metal2 $xR $yRs $yD
hw metal2 $yD $xE $xR
via {via2} $xR $yRn 0.81 0.4
set xRe [expr {$xR + [rring $rd] + 0.6}]
hw metal3 $yRn $xR $xRe 0.4
vw metal3 $xRe $yRn $yV 0.4
set xRr [rringx $rd $xR -1]
via {via1 via2} $xRr [expr {$yR - 1.2}] 0.3 0.81
vw metal3 $xRr [expr {$yR - 1.2}] $yV 0.4

# rails and ports
set W [expr {$xRe + 0.6}]
hw metal3 $yV [expr {$railw / 2.0}] [expr {$W - $railw / 2.0}] $railw
via {via1 via2 via3} [expr {$xE - 0.6}] $yG 0.4 0.81
vw metal4 [expr {$xE - 0.6}] $yG $yDD 0.4
hw metal4 $yDD [expr {$railw / 2.0}] [expr {$W - $railw / 2.0}] $railw
port VSS metal3 0.4 $yV
port VDD metal4 0.4 $yDD

foreach i {0 1 2 3} x $xs { tie c$i metal1 [ringx $mc $x -1] $yC VSS }
tie rd metal1 $xRr $yR VSS
finish
