set cell ulltia_bias
source layout/lib.tcl

# devices, as in cells/ulltia_bias.spice: pmos rows of the diode's 4 um x 2 um unit finger, the
# nmos mirror of 5 um x 4 um fingers
set pf {w 4 l 2 nf 1}
set nu {w 5 l 4 nf 1}
proc dev {d n} { dict merge $d [list w [expr {[dict get $d w] * $n}] nf $n] }
set pr [dev $pf 26]     ;# rows A and C: 7 ICS, 4 IBN, 2 IBF columns
set pl [dev $pf 9]      ;# row B, west of the diode: 3 ICS, 1 IBN columns, IBF's odd finger
set pd [dev $pf 6]      ;# row B: IBN's odd finger, the diode's five
set pq [dev $pf 11]     ;# row B, east of the diode: IBF's odd finger, 4 ICS, 1 IBN columns
set pu [dev $pf 1]      ;# pmos dummy
set nr [dev $nu 6]      ;# mn0 (4 fingers) about mn1 (2)
set nd [dev $nu 1]      ;# nmos dummy

# pitches
set rowp   6.0    ;# pmos row pitch: rings 0.52 apart, n-wells merged
set tgap   0.7    ;# nmos ring (thick gate oxide) to the pmos n-well
set share  0.3    ;# ring side shared by neighbours in a row
set railw  0.8    ;# supply rail width
set chp    0.8    ;# east channel pitch
set xVj    8.0    ;# where the top's VSS joins the rail
set ptrk {VDD -1.5 IBN -0.5 ICS 0.5 IBF 1.5 PB 2.17}   ;# pmos tracks, from the row's centre
set ntrk {VSS -1.2 PB 1.2 IBIAS -2.67}                 ;# nmos tracks, from the row's centre

# worst dc currents over the corners (mA; bench/core_op.sp, schematic)
set ileg  {ICS 0.225 IBN 0.113 IBF 0.054}
set nleg  {ICS 42 IBN 21 IBF 10}   ;# fingers of each leg
set iref  0.053    ;# IBIAS into the reference diode
set ipb   0.027    ;# the pmos diode
set ivdd  0.45     ;# cell total from VDD
set ivss  0.08     ;# cell total to VSS
set ifp   0.0054   ;# one pmos finger, any leg or the diode
set icol  [expr {2 * $ifp}]        ;# a pmos column, two fingers
set icn   [expr {2 * $ivss / 6}]   ;# an nmos column, two fingers
set irow  [expr {30 * $ifp}]       ;# the most a pmos row draws (row B: 25 leg and 5 diode fingers)
set iring 0.001    ;# a ring's tie: its well's or the substrate's leakage, far under a microamp
proc rowshare {net n} { expr {[dict get $::ileg $net] * $n / [dict get $::nleg $net]} }

# x: from the diode's middle, then moved east so that the west edge is at 0
proc wide {d} { expr {[half $d] + 0.66} }
proc next {x d1 d2 dir} { expr {$x + $dir * ([wide $d1] + [wide $d2] - $::share)} }
set xD  [expr {-[pitch $pf] / 2.0}]
set xL  [next $xD $pd $pl -1]
set xQ  [next $xD $pd $pq 1]
set xBw [next $xL $pl $pu -1]
set xBe [next $xQ $pq $pu 1]
set xAw [next 0 $pr $pu -1]
set xAe [next 0 $pr $pu 1]
set xO  [expr {-min($xAw, $xBw) + [half $pu] + 1.28 + 0.3}]
foreach v {xD xL xQ xBw xBe xAw xAe} { set $v [expr {[set $v] + $xO}] }
set xA  $xO
set xNw [next $xA $nr $nd -1]
set xNe [next $xA $nr $nd 1]
# y: from the VSS rail up, the nmos row, then pmos rows C, B, A
set yV [expr {$railw / 2.0}]
set yN [expr {$yV + $railw / 2.0 + 0.6 + [wf $nu] / 2.0 + 1.05}]
set yC [expr {$yN + [wf $nu] / 2.0 + 0.74 + $tgap + [wf $pf] / 2.0 + 1.36}]
set yB [expr {$yC + $rowp}]
set yA [expr {$yB + $rowp}]

load $top -silent
drc off

set ringopt {guard 1 gtc 1 gbc 1 viadrn 100 viasrc 100}
set v2 [vlen 2]    ;# a two-cut via box's long side
# body drawn on path name with mA, then back to the path that was open
proc onpath {name mA body} {
    set p $::path
    set i $::pathI
    path $name $mA
    uplevel 1 $body
    set ::path $p
    set ::pathI $i
}
# each column k of a device to its net's track: a two-cut Via2 along the track (and a Via3 to the
# Metal4 strap on VDD); a track past the column's metal takes it on in Metal2. The columns in lead
# (k to path) stand on their leg's path, every other one on the row's taps; row "": no dc (dummies)
proc columns {d x y nets trk row ic {lead {}}} {
    set e [expr {[wf $d] / 2.0 - 0.03}]
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set net [lindex $nets $k]
        set xc [col $d $x $k]
        set yt [expr {$y + [dict get $trk $net]}]
        if {$row eq ""} {
            set p ""
        } elseif {[dict exists $lead $k]} {
            set p [dict get $lead $k]
        } else {
            set p taps.$row
        }
        onpath $p $ic {
            if {abs($yt - $y) > $e} { vw metal2 $xc [expr {$y + ($yt > $y ? $e : -$e)}] $yt 0.2 }
            via [expr {$net eq "VDD" ? {via2 via3} : {via2}}] $xc $yt $::v2 0.4
        }
    }
}
# the gate strip (side +1 top, -1 bottom) to the track over it, at fingers f: a pad grown inwards
proc gates {d x y side fingers} {
    foreach f $fingers {
        set xf [expr {[col $d $x $f] + [pitch $d] / 2.0}]
        set y1 [expr {$y + $side * ([wf $d] / 2.0 + 0.04)}]
        set y2 [expr {$y + $side * ([wf $d] / 2.0 + 0.30)}]
        foreach v {via1 via2} { rect $v [expr {$xf - 0.15}] $y1 [expr {$xf + 0.15}] $y2 }
        rect metal2 [expr {$xf - 0.15}] [expr {$y + $side * ([wf $d] / 2.0 - 0.3)}] [expr {$xf + 0.15}] $y2
    }
}
# a ring's contacted side to its rail, on path ring.NAME: in Metal2 to the rail's column beside it
# at x2, or else up to the rail's track. A two-cut Via1 needs a box of vt: Magic sets its cuts 5 nm
# inside vlen's box, under the 10 nm that the kit asks of Metal1 (V1.c). The strap is as high as
# the via, so that the column's via leaves no notch, and stops at the ring's far edge.
set vt 0.7
proc ringtie {name d x y side net trk {x2 ""}} {
    set xr [ringx $d $x $side]
    set yt [expr {$y + [dict get $trk $net]}]
    onpath ring.$name $::iring {
        if {$x2 ne ""} {
            via {via1} $xr $yt 0.3 $::vt
            hw metal2 $yt [expr {$xr + ($x2 > $xr ? 0.2 : -0.2)}] $x2 $::vt
        } else {
            via {via1 via2} $xr $yt 0.3 $::vt
        }
    }
}

# pmos rows A (top) and C (bottom): dummy | 26 fingers, legs mirror about the diode | dummy
# Each dummy is a device of its own beyond a shared ring side, with gate, source and drain on PB:
# LVS drops it, and it brings no device with all four terminals on one net into the extracted
# netlist (doc/failures.md). Neighbours in a row share one ring side, contacted by the east one.
set outer {VDD ICS VDD IBN VDD ICS VDD IBF VDD ICS VDD IBN VDD ICS VDD IBN VDD ICS VDD IBF VDD ICS
           VDD IBN VDD ICS VDD}
foreach {name yr lead} [list a $yA {1 ICS.a 3 IBN.a 7 IBF.a} c $yC {1 ICS 3 IBN 7 IBF}] {
    onpath taps.$name [expr {26 * $ifp}] {
        mos row_$name sg13_hv_pmos $pr $xA $yr [dict merge $ringopt {grc 0}]
    }
    columns $pr $xA $yr $outer $ptrk $name $icol $lead
    gates $pr $xA $yr 1 {0 4 8 12 13 17 21 25}
    mos dum_${name}w sg13_hv_pmos $pu $xAw $yr [dict merge $ringopt {grc 0}]
    mos dum_${name}e sg13_hv_pmos $pu $xAe $yr $ringopt
    foreach x [list $xAw $xAe] {
        columns $pu $x $yr {PB PB} $ptrk "" 0
        gates $pu $x $yr 1 {0}
    }
}

# pmos row B: dummy | west part | diode | east part | dummy
# the diode's five fingers (1-5 of its device) under the middle of rows A and C
mos dum_bw sg13_hv_pmos $pu $xBw $yB [dict merge $ringopt {grc 0}]
foreach {name d x} [list row_bl $pl $xL row_bd $pd $xD row_br $pq $xQ] {
    onpath taps.b [expr {[dict get $d nf] * $ifp}] {
        mos $name sg13_hv_pmos $d $x $yB [dict merge $ringopt {grc 0}]
    }
}
mos dum_be sg13_hv_pmos $pu $xBe $yB $ringopt
columns $pl $xL $yB {VDD ICS VDD ICS VDD ICS VDD IBN VDD IBF} $ptrk b $icol {1 ICS.b 7 IBN.b 9 IBF.b}
columns $pd $xD $yB {IBN VDD PB VDD PB VDD PB} $ptrk b $icol {2 PB}
columns $pq $xQ $yB {IBF VDD ICS VDD IBN VDD ICS VDD ICS VDD ICS VDD} $ptrk b $icol
gates $pl $xL $yB 1 {0 4 8}
gates $pd $xD $yB 1 {1 4}
gates $pq $xQ $yB 1 {1 5 9}
foreach x [list $xBw $xBe] {
    columns $pu $x $yB {PB PB} $ptrk "" 0
    gates $pu $x $yB 1 {0}
}

# every pmos ring's contacted sides to VDD, through the VDD column beside it where there is one
foreach {row yr} [list a $yA c $yC] {
    ringtie dum_${row}w.w $pu $xAw $yr -1 VDD $ptrk
    ringtie row_$row.w $pr $xA $yr -1 VDD $ptrk [col $pr $xA 0]
    ringtie dum_${row}e.w $pu $xAe $yr -1 VDD $ptrk [col $pr $xA 26]
    ringtie dum_${row}e.e $pu $xAe $yr 1 VDD $ptrk
}
ringtie dum_bw.w $pu $xBw $yB -1 VDD $ptrk
ringtie row_bl.w $pl $xL $yB -1 VDD $ptrk [col $pl $xL 0]
ringtie row_bd.w $pd $xD $yB -1 VDD $ptrk
ringtie row_br.w $pq $xQ $yB -1 VDD $ptrk
ringtie dum_be.w $pu $xBe $yB -1 VDD $ptrk [col $pq $xQ 11]
ringtie dum_be.e $pu $xBe $yB 1 VDD $ptrk

# nmos row below C: dummy | mn0 mn0 | mn1 mn1 | mn0 mn0 | dummy, every gate on IBIAS (its track on
# the lower gate strip), sources on VSS; the dummies' gate, source and drain on IBIAS
onpath taps.n $ivss { mos mirror sg13_hv_nmos $nr $xA $yN [dict merge $ringopt {grc 0}] }
mos dum_nw sg13_hv_nmos $nd $xNw $yN [dict merge $ringopt {grc 0}]
mos dum_ne sg13_hv_nmos $nd $xNe $yN $ringopt
columns $nr $xA $yN {VSS IBIAS VSS PB VSS IBIAS VSS} $ntrk n $icn {1 IBIAS.w 2 VSS 3 PB 5 IBIAS}
gates $nr $xA $yN -1 {0 2 3 5}
foreach x [list $xNw $xNe] {
    columns $nd $x $yN {IBIAS IBIAS} $ntrk "" 0
    gates $nd $x $yN -1 {0}
}
ringtie dum_nw.w $nd $xNw $yN -1 VSS $ntrk
ringtie mirror.w $nr $xA $yN -1 VSS $ntrk [col $nr $xA 0]
ringtie dum_ne.w $nd $xNe $yN -1 VSS $ntrk [col $nr $xA 6]
ringtie dum_ne.e $nd $xNe $yN 1 VSS $ntrk

# tracks, east channel, rails, ports
set xRowE [expr {max($xAe, $xBe) + [half $pu] + 1.28}]
set xPB  [expr {$xRowE + 0.8}]
set xIBN [expr {$xPB + $chp}]
set xICS [expr {$xIBN + $chp}]
set xIBF [expr {$xICS + $chp}]
set xE   [expr {$xIBF + 0.2}]
set xCh [dict create PB $xPB IBN $xIBN ICS $xICS IBF $xIBF]
set yTop [expr {$yA + [wf $pf] / 2.0 + 1.36 + 0.3}]

# pmos tracks: west end of the rows to the channel, each on its leg's path; VDD's under a Metal4
# strap. PB's in rows A and C reach gates only.
set xTw [expr {min($xAw, $xBw) - [half $pu] - 0.51}]
set nrow {a {ICS 14 IBN 8 IBF 4} b {ICS 14 IBN 5 IBF 2} c {ICS 14 IBN 8 IBF 4}}
foreach {row yr strap} [list a $yA VDD b $yB VDD.b c $yC VDD.c] {
    foreach {net dy} $ptrk {
        set y [expr {$yr + $dy}]
        if {$net eq "VDD"} {
            onpath VDD.m3 $irow { hw metal3 $y $xTw [ringx $pu [expr {max($xAe, $xBe)}] 1] 0.4 }
            onpath $strap $ivdd { hw metal4 $y [expr {$railw / 2.0}] [expr {$xE - $railw / 2.0}] $railw }
            continue
        }
        if {$net eq "PB"} {
            set p [expr {$row eq "b" ? "PB" : ""}]
            set i $ipb
        } else {
            set p [expr {$row eq "c" ? $net : "$net.$row"}]
            set i [rowshare $net [dict get $nrow $row $net]]
        }
        onpath $p $i {
            hw metal3 $y $xTw [dict get $xCh $net] 0.4
            if {$net eq "IBF"} {
                # the east edge: upright, and low, clear of PB's track
                via {via2} $xIBF [expr {$y - 0.105}] 0.4 $v2
            } else {
                via {via2} [dict get $xCh $net] $y $v2 0.4
            }
        }
    }
}
# Metal4 verticals join the three VDD straps at both ends; the top's VDD comes in at the west end
# of strap C
onpath VDD $ivdd {
    vw metal4 [expr {$railw / 2.0}] [expr {$yC - 1.5}] [expr {$yB - 1.5}] $railw
    vw metal4 [expr {$railw / 2.0}] [expr {$yB - 1.5}] [expr {$yA - 1.5}] $railw
}
onpath VDD.e $ivdd { vw metal4 [expr {$xE - $railw / 2.0}] [expr {$yC - 1.5}] [expr {$yA - 1.5}] $railw }

# nmos tracks: VSS across the row and down to the rail at both ends, PB east to the channel,
# IBIAS under the row and down to the south edge
set xVw [expr {$xNw - [wide $nd] - 0.5}]
set xVe [expr {$xNe + [wide $nd] + 0.5}]
set xM  [col $nr $xA 3]
onpath VSS $ivss {
    hw metal3 $yV $xVj $xVw $railw
    vw metal3 $xVw [expr {$yN - 1.2}] $yV 0.4
    hw metal3 [expr {$yN - 1.2}] $xVw $xM 0.4
}
onpath VSS.e $ivss {
    hw metal3 $yV $xVw $xVe $railw
    vw metal3 $xVe [expr {$yN - 1.2}] $yV 0.4
    hw metal3 [expr {$yN - 1.2}] $xM $xVe 0.4
}
hw metal3 $yV [expr {$railw / 2.0}] $xVj $railw
hw metal3 $yV $xVe [expr {$xE - $railw / 2.0}] $railw
onpath PB $ipb {
    hw metal3 [expr {$yN + 1.2}] $xM $xPB 0.4
    via {via2} $xPB [expr {$yN + 1.2}] $v2 0.4
}
# IBIAS: up from the south edge to a two-cut Via2 under the ring, in Metal3 up to the track
set xIB [expr {[col $nr $xA 2] + [pitch $nr] / 2.0}]
set yIB [expr {$yN - 2.67}]
set yIv [expr {$yN - 3.3}]
hw metal3 $yIB [col $nd $xNw 0] [col $nr $xA 1] 0.4
hw metal3 $yIB [col $nr $xA 5] [col $nd $xNe 1] 0.4
onpath IBIAS $iref {
    vw metal2 $xIB $yIv 0.15 0.3
    via {via2} $xIB $yIv $v2 0.4
    vw metal3 $xIB $yIv $yIB 0.4
    share [expr {$iref / 2.0}] { hw metal3 $yIB $xIB [col $nr $xA 5] 0.4 }
}
onpath IBIAS.w [expr {$iref / 2.0}] { hw metal3 $yIB [col $nr $xA 1] $xIB 0.4 }
# channel verticals; PB above row B reaches gates only
onpath PB $ipb { vw metal2 $xPB [expr {$yN + 1.2}] [expr {$yB + 2.17}] 0.4 }
vw metal2 $xPB [expr {$yB + 2.17}] [expr {$yA + 2.17}] 0.4
onpath IBN [dict get $ileg IBN] { vw metal2 $xIBN [expr {$yC - 0.5}] [expr {$yTop - 0.2}] 0.4 }
onpath ICS [dict get $ileg ICS] { vw metal2 $xICS [expr {$yC + 0.5}] [expr {$yTop - 0.2}] 0.4 }
onpath IBF [dict get $ileg IBF] { vw metal2 $xIBF [expr {$yC + 1.5}] [expr {$yB + 1.5}] 0.4 }
onpath IBF.a [rowshare IBF 4] { vw metal2 $xIBF [expr {$yB + 1.5}] [expr {$yA + 1.5}] 0.4 }

port IBN metal2 $xIBN [expr {$yTop - 0.15}]
port ICS metal2 $xICS [expr {$yTop - 0.15}]
port IBF metal2 [expr {$xE - 0.15}] [expr {$yB + 1.5}]
port IBIAS metal2 $xIB 0.15
port VDD metal4 0.4 [expr {$yA - 1.5}]
port VSS metal3 0.4 $yV

foreach {name d x y} [list row_a $pr $xA $yA row_c $pr $xA $yC dum_aw $pu $xAw $yA dum_ae $pu $xAe $yA \
        dum_cw $pu $xAw $yC dum_ce $pu $xAe $yC dum_bw $pu $xBw $yB row_bl $pl $xL $yB \
        row_bd $pd $xD $yB row_br $pq $xQ $yB dum_be $pu $xBe $yB] {
    tie $name metal1 [ringx $d $x -1] $y VDD
}
foreach {name d x} [list mirror $nr $xA dum_nw $nd $xNw dum_ne $nd $xNe] {
    tie $name metal1 [ringx $d $x -1] $yN VSS
}
finish
