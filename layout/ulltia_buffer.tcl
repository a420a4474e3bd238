set cell ulltia_buffer
source layout/lib.tcl

# --- Device sizes, as in cells/ulltia_buffer.spice (total width w, fingers nf)
set msf  {w 40 l 0.45 nf 10}    ;# follower
set msk  {w 11.55 l 0.45 nf 6}  ;# sink, two halves
set mnb  {w 2 l 0.45 nf 1}      ;# sink's diode
set mcs  {w 8 l 0.45 nf 2}      ;# CS unit
set mcr  {w 4 l 0.45 nf 1}      ;# CS replica, a finger each side of the middle unit
set mcc  {w 24 l 0.45 nf 6}     ;# cascode
set mcb  {w 4.8 l 0.45 nf 1}    ;# cascode replica
set msw  {w 24 l 0.4 nf 6}      ;# wide-range switch, pmos
set dum  {w 4 l 0.45 nf 1}      ;# dummy finger
set sdum {w 1.925 l 0.45 nf 1}  ;# a sink finger, dummy
set rl   {w 3 l 8.7}            ;# R_L
set rs   {w 2 l 8.9}            ;# R_s
set rg   {w 0.5 l 13.2}         ;# a fifth of the CS gate's rhigh
set cbig   {w 36.5 l 36.5}      ;# C_C, C_ICS
set csmall {w 26 l 26}          ;# C_IBN, C_VCS

# --- Pitches (um)
set ig     0.3     ;# between device islands in one ring
set strap  0.9     ;# diffusion edge to the centre of its strap
set railw  0.8     ;# supply rails
set rgap   0.3     ;# between resistor rings
set mimgap 1.0     ;# between decoupling MIMs
set ccgap  6.5     ;# C_IBN to C_C
set wG     0.3     ;# G's Metal4 line
set yMb    24.5    ;# south edge of the MIM plates

load $top -silent
drc off

# islands: width, and centres side by side from a left edge
proc iw {d} { expr {[dict get $d nf] * [pitch $d] + 0.3} }
proc side {x0 ds} {
    set xs {}
    foreach d $ds {
        lappend xs [expr {$x0 + [iw $d] / 2.0}]
        set x0 [expr {$x0 + [iw $d] + $::ig}]
    }
    return $xs
}
proc span {ds} {
    set s [expr {-$::ig}]
    foreach d $ds { set s [expr {$s + [iw $d] + $::ig}] }
    return $s
}
# a substrate ring round a block, contact centres hw and hh from (x, y), contacted down both sides
# and at each offset in taps on the top and bottom (LU.d1). 0.4 um wide, so that its own
# ThickGateOx stays 0.86 wide where no device's meets it (TGO.f).
proc pring {name x y hw hh taps} {
    set name ${::cell}_$name
    load $name -silent
    box values 0 0 0 0
    sg13g2::guard_ring [expr {2.0 * $hw}] [expr {2.0 * $hh}] [dict merge $::sg13g2::ruleset {
        plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub diff_width 0.4
        full_metal 0 glc 1 grc 1 gtc 0 gbc 0 rlcov 100}]
    foreach dx $taps {
        foreach yt [list $hh -$hh] {
            box [g $dx]um [g $yt]um [g $dx]um [g $yt]um
            sg13g2::draw_contact 0.5 0 0.07 0.05 0.16 hvpsd hvpsc m1 horz
        }
    }
    load $::top -silent
    getcell $name child 0 0 parent [g $x]um [g $y]um
}
# full via coverage on the columns that go to a strap (up, down: the generator calls the even
# columns drains, the odd ones sources), Via1 at their north or south end only (n, s: a column
# whose current Metal1 carries: p percent of the finger on the even ones, q on the odd), none on the
# others (-)
proc ends {even odd {p 20} {q ""}} {
    if {$q eq ""} { set q $p }
    set v [list up 100 down 100 n -$p s +$p - 0]
    set w [list up 100 down 100 n -$q s +$q - 0]
    list guard 0 viadrn [dict get $v $even] viasrc [dict get $w $odd]
}
# an nmos with its gate contacts at one end only, n or s (the other end's strip would be idle metal
# on the gate); y is the diffusion's centre, which the generator then draws 0.095 um off its origin
proc nmos {name d x y gend opts} {
    set o [dict get {n {botc 0 dy 0.095} s {topc 0 dy -0.095}} $gend]
    mos $name sg13_hv_nmos $d $x [expr {$y + [dict get $o dy]}] [dict merge $opts [dict remove $o dy]]
}
# one-finger devices: both columns and the south gate pad joined (a dummy), or one column and
# the pad (a diode)
proc bar {d x y} {
    set yb [expr {$y - [wf $d] / 2.0}]
    rect metal1 [expr {[col $d $x 0] - 0.15}] [expr {$yb - 0.3}] [expr {[col $d $x 1] + 0.15}] [expr {$yb + 0.25}]
}
proc diode {d x y k} {
    set yb [expr {$y - [wf $d] / 2.0}]
    rect metal1 [expr {[col $d $x $k] - 0.13}] [expr {$yb - 0.3}] [expr {[col $d $x $k] + 0.13}] [expr {$yb + 0.1}]
}
# a dummy resistor: both heads on its own ring (VSS)
proc rdummy {r x y} {
    foreach s {1 -1} {
        set y1 [expr {$y + $s * [rpad $r]}]
        rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y + $s * ([dict get $r l] / 2.0 + 0.95)}]
        rect metal2 [expr {$x - 0.25}] [expr {$y1 - 0.2}] [expr {$x + 0.25}] [expr {$y1 + 0.2}]
    }
}
# wires that end where they are drawn (hw and vw overhang by half their width)
# the columns of one parity in metal2 w wide along the whole finger out to ys (full via coverage:
# the column's current leaves the finger through its via1 row, not along metal1), each with two
# fingers' share; the via1 row is logged once a column
proc cols {d x y ys parity {w 0.3} {we ""}} {
    if {$we eq ""} { set we $w }
    set e [expr {[wf $d] / 2.0 - 0.1}]
    set yf [expr {$ys > $y ? $y - $e : $y + $e}]
    set nf [dict get $d nf]
    set n [expr {int(([wf $d] - 0.25 + 0.22) / 0.41 + 1e-6)}]
    set i $::pathI
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set edge [expr {$k == 0 || $k == $nf}]
        set ww [expr {$edge ? $we : $w}]
        share [expr {$nf > 1 && !$edge ? 2.0 * $i / $nf : $i / $nf}] {
            vbox metal2 [expr {[col $d $x $k] - $ww / 2.0}] [expr {[col $d $x $k] + $ww / 2.0}] $yf $ys
            logel via via1 "$n cuts, a column" [expr {$::rcut / $n}] [expr {$n * $::icut / $::margin}]
        }
    }
}
# edge columns with Via1 at one end: Metal1 carries one finger's current along the finger, a
# Metal2 stub from the via out to ys
proc ecols {d x y ys parity} {
    set e [expr {[wf $d] / 2.0 - 0.03}]
    set yc [expr {$ys > $y ? $y + $e : $y - $e}]
    set nf [dict get $d nf]
    share [expr {$::pathI / $nf}] {
        for {set k $parity} {$k <= $nf} {incr k 2} {
            vw metal2 [col $d $x $k] $yc $ys 0.2
        }
        wire metal1 [wf $d] 0.3
        logel via via1 "2 cuts, a column's end" [expr {$::rcut / 2}] [expr {2 * $::icut / $::margin}]
    }
}
# the columns of one parity on the generator's Metal1, n Via1 cuts at the end towards ys (its
# partial coverage) and a Metal2 stub out to it; a column carries two fingers' share, its Metal1
# beyond the cuts the part of it that enters there
proc m1cols {d x y ys parity n} {
    set e [expr {[wf $d] / 2.0}]
    set yc [expr {$ys > $y ? $y + $e - 0.03 : $y - $e + 0.03}]
    set u [expr {max(0.0, [wf $d] - (0.41 * $n - 0.22)) / [wf $d]}]
    set nf [dict get $d nf]
    set i $::pathI
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set edge [expr {$k == 0 || $k == $nf}]
        share [expr {$nf > 1 && !$edge ? 2.0 * $i / $nf : $i / $nf}] {
            set xc [col $d $x $k]
            share [expr {$u * $::pathI}] { wire metal1 [expr {$u * [wf $d]}] 0.26 }
            logel via via1 "$n cuts, a column's end" [expr {$::rcut / $n}] [expr {$n * $::icut / $::margin}]
            vw metal2 $xc $yc $ys 0.2
        }
    }
}
# a Metal2 strap from y0 northwards whose width follows its current: xs the breakpoints, is the
# current between each pair
proc taper {y0 xs is} {
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] i $is {
        share $i { hbox metal2 $x1 $x2 $y0 [expr {$y0 + max(0.3, ceil($i * 100) / 100.0)}] }
    }
}
# a strap across the columns of one parity, w wide
proc strap {d x ys parity {w 0.3}} {
    set nf [dict get $d nf]
    hw metal2 $ys [col $d $x $parity] [col $d $x [expr {$nf - ($nf - $parity) % 2}]] $w
}
set up4 {via1 via2 via3}
set ropt {full_metal 1}
set v2 0.81    ;# a via box two cuts wide, its cuts enclosed

# rails: VSS (Metal3) and VDD (Metal4) along the south edge and up the west edge; the supply
# currents reach the north edge in planes under the decoupling MIMs (VSS Metal3, VDD Metal4)
set xVSS 0.4
set xVDD 1.6
set yVSS 0.4
set yVDD 1.6
set yA   24.6     ;# south edge of the planes, under the MIMs' bottom plates
set xA   94.1     ;# east edge of the planes, C_IBN's plate edge
set xL0  76.0     ;# link from the east block's planes up to them, west edge
set xL1  91.4     ;# and east edge, clear of C_IBN's tab
set xN0  81.5     ;# neck where G crosses the link, 4 um wide
set xN1  85.5
set yB0  2.6      ;# east block's planes, a wide line's space from the south rails
set yB1  15.0     ;# their top under G
set yB2  16.95    ;# and east of G's tab

# resistor row: dummy | R_L | R_s | dummy, OUT at the south ends
set yR 9.8
set xDL [expr {$xVDD + $railw / 2.0 + 0.6 + [rring $rl]}]
set xRL [expr {$xDL + 2 * [rring $rl] + $rgap}]
set xRS [expr {$xRL + [rring $rl] + $rgap + [rring $rs]}]
set xDR [expr {$xRS + 2 * [rring $rs] + $rgap}]
res rdl rppd $rl $xDL $yR $ropt
path VDD.rl 1.13
res rl  rppd $rl $xRL $yR $ropt
endpath
path SH.rs 0.41
res rs  rppd $rs $xRS $yR $ropt
endpath
res rdr rppd $rs $xDR $yR $ropt
rdummy $rl $xDL $yR
rdummy $rs $xDR $yR
# rings joined in Metal1, to the west VSS rail
foreach {xa ra xb rb} [list $xDL $rl $xRL $rl $xRL $rl $xRS $rs $xRS $rs $xDR $rs] {
    hw metal1 $yR [expr {$xa + [rring $ra] - 0.15}] [expr {$xb - [rring $rb] + 0.15}]
}
hw metal1 $yR $xVSS [expr {$xDL - [rring $rl] + 0.15}]
via {via1 via2} $xVSS $yR

# CS block, one ring: the CS row (dummy u1 u2 r u3 r u4 u5 dummy) over the cascode row (Mcc Mcb).
# The replica's two fingers stand either side of the middle unit, so that the CS and its replica
# share the row's centre.
set yICS 2.45
set yOUT 3.9
set yCC  [expr {$yOUT + $strap + [wf $mcb] / 2.0}]
set yX   [expr {$yCC + [wf $mcb] / 2.0 + 1.2}]
set yVCS [expr {$yX + 1.1}]
set yCS  [expr {$yX + 1.3 + [wf $mcs] / 2.0}]
set ySS  [expr {$yCS + [wf $mcs] / 2.0 + $strap}]
set yG   [expr {$ySS + 0.7}]
set csrow [list $dum $mcs $mcs $mcr $mcs $mcr $mcs $mcs $dum]
set wB  [span $csrow]
set hwB [expr {$wB / 2.0 + 0.41}]
set xCH  [expr {$xDR + [rring $rs] + 0.9}]
set xCHI [expr {$xCH + 1.05}]
set xB   [expr {$xCH + 1.88 + $hwB}]
set xB0  [expr {$xB - $wB / 2.0}]
lassign [side $xB0 $csrow] xD1 xU1 xU2 xRa xU3 xRb xU4 xU5 xD2
lassign [side $xB0 [list $mcc $mcb]] xCC xCB
set xCC [expr {$xCC + 1.0}]    ;# X's first column off the ring
set xCB [expr {$xCB + 2.2}]    ;# and its last off the replica's VCS column
set yBt [expr {$yCS + [wf $mcs] / 2.0 + 0.64}]
set yBb [expr {$yCC - [wf $mcb] / 2.0 - 0.64}]
set yBm [expr {($yBt + $yBb) / 2.0}]
pring cs_ring $xB $yBm $hwB [expr {($yBt - $yBb) / 2.0}] {2.0}
path VSS.cs.cols 0.225
foreach n {u1 u2 u3 u4 u5} x [list $xU1 $xU2 $xU3 $xU4 $xU5] {
    nmos mcs_$n $mcs $x $yCS n [ends n s 20 30]
    ecols $mcs $x $yCS $ySS 0
}
nmos mcr_a $mcr $xRa $yCS s [ends up down]
nmos mcr_b $mcr $xRb $yCS s [ends down up]
cols $mcr $xRa $yCS $ySS 0 0.2
cols $mcr $xRb $yCS $ySS 1 0.2
endpath
nmos dummy_c1 $dum $xD1 $yCS s [ends down -]
nmos dummy_c2 $dum $xD2 $yCS s [ends - down]
path X.cols 1.13
nmos mcc $mcc $xCC $yCC s [ends up down]
cols $mcc $xCC $yCC $yX 0 0.38 0.2
endpath
nmos mcb $mcb $xCB $yCC s [ends up down]
# VSS: sources up to one strap, two cuts a column's width along it into a Metal3 plate that runs
# north over G's line into the VSS plane
path VSS.cs 1.36
share 0.225 {
    hbox metal2 $xCH [expr {[col $mcs $xU5 2] + 0.15}] [expr {$ySS - 0.45}] [expr {$ySS + 0.45}]
}
via {via2} [expr {([col $mcs $xU1 0] + [col $mcs $xU5 2]) / 2.0}] $ySS [expr {[col $mcs $xU5 2] - [col $mcs $xU1 0]}] 0.81
vbox metal3 [expr {$xCH - 0.3}] 38.6 [expr {$ySS - 0.5}] $yA
endpath
# X: CS drains down, cascode sources up, one strap as wide as its current
path X.cols 0.225
foreach x [list $xU1 $xU2 $xU3 $xU4 $xU5] { m1cols $mcs $x $yCS $yX 1 3 }
endpath
# the strap as wide as its current between the columns: the CS drains give, the cascode's sources take
set xi {}
foreach x [list $xU1 $xU2 $xU3 $xU4 $xU5] { lappend xi [list $x [expr {1.13 / 5}]] }
foreach k {0 2 4 6} { lappend xi [list [col $mcc $xCC $k] [expr {-1.13 / 6 * ($k == 0 || $k == 6 ? 1 : 2)}]] }
set xi [lsort -real -decreasing -index 0 $xi]
set i 0.0
set x1 [expr {[lindex $xi 0 0] + 0.15}]
path X 0.75
foreach p $xi {
    lassign $p x d
    if {$x < $x1 - 0.01} {
        set w [expr {max(0.3, ceil($i * 100) / 100.0)}]
        share $i { hbox metal2 $x $x1 [expr {$yX - $w / 2.0}] [expr {$yX + $w / 2.0}] }
        set x1 $x
    }
    set i [expr {$i + $d}]
}
share 0.19 { hbox metal2 [expr {$x1 - 0.19}] $x1 [expr {$yX - 0.15}] [expr {$yX + 0.15}] }
endpath
# VCS: the replica (a diode) and the dummies (off, gate, source and drain on VCS, which
# C_VCS holds) to a Metal3 line under the CS row; the cascode replica's source up to it
bar $dum $xD1 $yCS
bar $dum $xD2 $yCS
diode $mcr $xRa $yCS 1
diode $mcr $xRb $yCS 0
foreach {d x k} [list $dum $xD1 0 $dum $xD2 1] {
    vw metal2 [col $d $x $k] [expr {$yCS - [wf $d] / 2.0 + 0.03}] $yVCS 0.2
    via {via2} [col $d $x $k] $yVCS
}
set xVV [expr {$xB + $hwB + 1.3}]
path VCS 0.225
share 0.1125 {
    foreach {d x k} [list $mcr $xRa 1 $mcr $xRb 0] {
        vw metal2 [col $d $x $k] [expr {$yCS - [wf $d] / 2.0 + 0.03}] $yVCS 0.2
        via {via2} [col $d $x $k] $yVCS $v2 0.4
    }
}
hw metal3 $yVCS [col $dum $xD1 0] $xVV
set xS0 [col $mcb $xCB 0]
cols $mcb $xCB $yCC [expr {$yCC + [wf $mcb] / 2.0 - 0.1}] 0 0.2
via {via2} $xS0 [expr {$yCC + 1.8}] 0.4 $v2
vw metal3 $xS0 [expr {$yCC + 1.8}] $yVCS
endpath
# ICS: the cascode's gates and its replica (a diode) on a Metal1 line under OUT, which takes the
# replica's current up its drain column
diode $mcb $xCB $yCC 1
gate $mcc $xCC $yCC -1 0 $yICS
path ICS 0.225
vw metal2 $xCHI 0.15 $yICS
via {via1} $xCHI $yICS 0.4 $v2
hw metal1 $yICS $xCHI [col $mcb $xCB 1] 0.5
vw metal1 [col $mcb $xCB 1] $yICS [expr {$yCC - [wf $mcb] / 2.0 + 0.2}] 0.46
cols $mcb $xCB $yCC [expr {$yCC - [wf $mcb] / 2.0 + 0.1}] 1 0.2
endpath
# OUT: cascode drains down to a strap as wide as R_L's current from R_L's south end, narrow west of
# it to the edge
path OUT.cols 1.13
cols $mcc $xCC $yCC $yOUT 1 0.38
endpath
path OUT 1.13
set yt [expr {$yR - [rpad $rl]}]
vbox metal2 [expr {$xRL - 1.3}] [expr {$xRL + 1.3}] $yOUT $yt
hbox metal2 [expr {$xRL - 1.3}] [col $mcc $xCC 1] [expr {$yOUT - 0.575}] [expr {$yOUT + 0.575}]
endpath
# east of the first drain column, two thirds of it, and east of the second one third
path OUT 0.76
hbox metal2 [col $mcc $xCC 1] [col $mcc $xCC 3] [expr {$yOUT - 0.4}] [expr {$yOUT + 0.4}]
endpath
path OUT 0.38
hbox metal2 [col $mcc $xCC 3] [expr {[col $mcc $xCC 5] + 0.19}] [expr {$yOUT + 0.4 - 0.38}] [expr {$yOUT + 0.4}]
endpath
path OUT.rs 0.41
vbox metal2 [expr {$xRS - 0.25}] [expr {$xRS + 0.25}] $yOUT [expr {$yR - [rpad $rs]}]
endpath
hw metal2 $yOUT 0.15 [expr {$xRL - 1.3}]
port OUT metal2 0.15 $yOUT
# G: a stub from each unit's top strip (u3's clear of the ring's tap), up to Metal4 at the east end
set xG1 [gate $mcs $xU1 $yCS 1 0 $yG]
gate $mcs $xU2 $yCS 1 0 $yG
stub [expr {$xU3 - 0.7}] [strip $mcs $yCS 1] $yG
gate $mcs $xU4 $yCS 1 1 $yG
gate $mcs $xU5 $yCS 1 1 $yG
set xGv [expr {$xB + $hwB + 0.3}]
set yGv [expr {$yG + 0.25}]
path G 0
hw metal1 $yG $xG1 $xGv
via $up4 $xGv $yGv $v2
endpath
# channel: the ring on the VSS strap
vw metal3 $xCH $yBm $ySS 0.6
hw metal1 $yBm $xCH [expr {$xB - $hwB}]
via {via1 via2} $xCH $yBm

# wide-range switch over R_s: drains (SH) down to R_s, sources (VDD) up into the VDD plane
set ySW [expr {$yR + [dict get $rs l] / 2.0 + 1.14 + 0.31 + 1.36 + [wf $msw] / 2.0}]
set ySH  [expr {$ySW - [wf $msw] / 2.0 - $strap}]
set ySWs [expr {$ySW + [wf $msw] / 2.0 + $strap}]
path SH.cols 0.41
mos msw sg13_hv_pmos $msw $xRS $ySW [dict merge [ends up down] {guard 1}]
cols $msw $xRS $ySW $ySH 1
endpath
path SH 0.41
strap $msw $xRS $ySH 1 0.45
vw metal2 $xRS [expr {$yR + [rpad $rs]}] $ySH 0.45
endpath
path VDD.sw.cols 0.41
cols $msw $xRS $ySW $ySWs 0
endpath
path VDD.sw 0.41
strap $msw $xRS $ySWs 0 0.45
via {via2 via3} $xRS $ySWs [expr {[col $msw $xRS 6] - [col $msw $xRS 0]}] $v2
endpath
set xSWt [ringx $msw $xRS -1]
vw metal1 $xSWt $ySW $ySWs 0.16
via $up2 $xSWt $ySWs 0.3
hw metal2 $ySWs $xSWt [col $msw $xRS 0]
# R_L's north end up into the VDD plane
path VDD.rl 1.13
set yt [expr {$yR + [rpad $rl]}]
via {via2 via3} $xRL $yt 2.7 1.22
endpath
# RANGEB: from the top strip, over the west dummy to the south edge
set yRB [expr {$ySWs + 0.9}]
set xg [gate $msw $xRS $ySW 1 0 $yRB]
via {via1 via2} $xg $yRB
hw metal3 $yRB $xDL $xg
vw metal3 $xDL $yRB 2.7
via {via2} $xDL 2.7
vw metal2 $xDL 2.7 0.15
port RANGEB metal2 $xDL 0.15

# rhigh row: dummy | five in series, VCS at the first one's south end, G at the last one's north
# end | dummy
set yRG [expr {$yG - 1.0 - [rpad $rg]}]
set yRGt [expr {$yRG + [rpad $rg]}]
set yRGb [expr {$yRG - [rpad $rg]}]
set xRG {}
for {set k 0} {$k < 7} {incr k} {
    lappend xRG [expr {$xVV + 0.9 + [rring $rg] + $k * (2 * [rring $rg] + $rgap)}]
}
foreach k {0 1 2 3 4 5 6} {
    res rg$k rhigh $rg [lindex $xRG $k] $yRG $ropt
}
rdummy $rg [lindex $xRG 0] $yRG
rdummy $rg [lindex $xRG 6] $yRG
foreach {a b y} [list 1 2 $yRGt 2 3 $yRGb 3 4 $yRGt 4 5 $yRGb] {
    hw metal2 $y [lindex $xRG $a] [lindex $xRG $b]
}
# rings joined in Metal1, to the south VSS rail from the east dummy
foreach k {1 2 3 4 5 6} {
    hw metal1 $yRG [expr {[lindex $xRG [expr {$k - 1}]] + [rring $rg] - 0.15}] [expr {[lindex $xRG $k] - [rring $rg] + 0.15}]
}
set xt [lindex $xRG 6]
set yt [expr {$yRG - [dict get $rg l] / 2.0 - 1.0}]
via {via1 via2} $xt $yt
vw metal3 $xt $yt $yVSS 0.6
# VCS at the first, G at the last
vw metal3 $xVV $yVCS $yRGb
hw metal3 $yRGb $xVV [lindex $xRG 1]
via {via2} [lindex $xRG 1] $yRGb
vw metal2 [lindex $xRG 5] $yRGt $yG
via {via2 via3} [lindex $xRG 5] $yG

# east block under C_C, one ring: dummy | Msk/2 | Mnb | Msk/2 | dummy | Msf. The dummies are off,
# gate, source and drain on IBN, which C_IBN holds. The sink is twelve fingers of about its diode's
# width. Each column leaves by Via1 over the part of its finger nearest its strap, no Metal2 along
# the rest, so that S's columns do not run beside Metal2 of VDD or VSS.
set W [expr {2 * ([dict get $cbig w] + 1.2) + 2 * ([dict get $csmall w] + 1.2) + 2 * $mimgap + $ccgap}]
set erow [list $sdum $msk $mnb $msk $sdum $msf]
set wE  [span $erow]
set hwE [expr {$wE / 2.0 + 0.41}]
set hhE [expr {[wf $msf] / 2.0 + 0.64}]
set xE  [expr {$W - 0.8 - $hwE}]
set yE  19.5
set ySs  22.25
set yINN 23.1
set yEs  [expr {$yE - [wf $msf] / 2.0 - $strap}]
set yIBN [expr {$yEs - 0.7}]
set xIB  123.52    ;# IBN's port, where the top's line arrives
lassign [side [expr {$xE - $wE / 2.0}] $erow] xE1 xKa xNB xKb xE2 xF
pring e_ring $xE $yE $hwE $hhE [lmap x [list [expr {$xNB - [iw $mnb] / 2.0 - $ig / 2.0}] $xE2 $xF] {expr {$x - $xE}}]
nmos dummy_e1 $sdum $xE1 $yE s [ends - -]
nmos mnb $mnb $xNB $yE s [ends s - 40]
nmos dummy_e2 $sdum $xE2 $yE s [ends - -]
# S: sink drains and follower sources up to one strap as wide as its current, a via array into
# C_C's bottom plate where it is widest
path S.cols 0.695
nmos msk_a $msk $xKa $yE s [ends s n 40]
nmos msk_b $msk $xKb $yE s [ends s n 40]
m1cols $msk $xKa $yE $ySs 1 2
m1cols $msk $xKb $yE $ySs 1 2
endpath
path S.cols 1.39
nmos msf $msf $xF $yE n [ends s n 45]
m1cols $msf $xF $yE $ySs 1 4
endpath
set cs [concat [lmap k {1 3 5} {col $msk $xKa $k}] [lmap k {1 3 5} {col $msk $xKb $k}]]
set cf [lmap k {1 3 5 7 9} {col $msf $xF $k}]
set xs {}
set is {}
set i 0.0
foreach x [concat $cs $cf] d [concat [lrepeat 6 [expr {1.39 / 6}]] [lrepeat 5 [expr {-1.39 / 5}]]] {
    lappend xs $x
    set i [expr {$i + $d}]
    lappend is $i
}
lset xs 0 [expr {[lindex $xs 0] - 0.1}]
lset xs end [expr {[lindex $xs end] + 0.1}]
path S 1.39
taper $ySs $xs [lrange $is 0 end-1]
endpath
set xsc [expr {([lindex $cs end] + [lindex $cf 0]) / 2.0}]
path S.cc 0
via {via2 via3 via4} $xsc [expr {$ySs + 0.7}] 4.0 1.2
vbox metal5 [expr {$xsc - 2.0}] [expr {$xsc + 2.0}] [expr {$ySs + 0.1}] [expr {$yMb + 0.1}]
endpath
# VSS: sink and diode sources down, each column through Via2 into the Metal3 plane
path VSS.sk.cols 0.695
m1cols $msk $xKa $yE $yEs 0 2
m1cols $msk $xKb $yE $yEs 0 2
share [expr {1.39 / 6}] {
    foreach k {0 2 4 6} {
        foreach x [list $xKa $xKb] { via {via2} [col $msk $x $k] $yEs [expr {$k % 6 ? $v2 : 0.4}] $v2 }
    }
}
endpath
path VSS.sk.cols 0.113
m1cols $mnb $xNB $yE $yEs 0 2
endpath
path VSS.sk 0.113
hw metal2 $yEs [col $msk $xKa 0] [col $msk $xKb 6]
endpath
set xEt [expr {$xE - $hwE}]
hw metal2 $yEs $xEt [col $msk $xKa 0]
via $up2 $xEt $yEs 0.3
vw metal1 $xEt $yEs $yE 0.16
# VDD: follower drains down, each column through Via2 into a Metal3 strip, Metal4 under it
path VDD.sf.cols 1.39
m1cols $msf $xF $yE $yEs 0 4
share [expr {1.39 / 5}] { foreach k {0 2 4 6 8 10} { via {via2} [col $msf $xF $k] $yEs $v2 $v2 } }
endpath
path VDD.sf 1.39
set xv0 [expr {[col $msf $xF 0] - 0.35}]
set xv1 [expr {[col $msf $xF 10] + 0.31}]
share [expr {1.39 / 5}] {
    strap $msf $xF $yEs 0
    hbox metal3 $xv0 $xv1 [expr {$yEs - 0.35}] [expr {$yEs + 0.35}]
}
via {via3} [expr {($xv0 + $xv1) / 2.0}] $yEs [expr {$xv1 - $xv0 - 0.1}] $v2
endpath
# IBN: the sink's gate strips (the dummies bridged onto them) and the diode on a Metal1 line; the
# diode's current from the south edge along it and up its drain column
bar $sdum $xE1 $yE
bar $sdum $xE2 $yE
diode $mnb $xNB $yE 1
set yt [expr {$yE - [wf $msk] / 2.0 - 0.22}]
hw metal1 $yt [col $sdum $xE1 1] [col $msk $xKa 0] 0.16
hw metal1 $yt [col $msk $xKb 6] [col $sdum $xE2 0] 0.16
gate $msk $xKa $yE -1 1 $yIBN
gate $msk $xKb $yE -1 1 $yIBN
hw metal1 $yIBN [expr {$xEt - 0.6}] [col $mnb $xNB 1]
set xD [col $mnb $xNB 1]
path IBN 0.113
vw metal2 $xIB 0.15 [expr {$yIBN - 0.45}]
via {via1} $xIB [expr {$yIBN - 0.45}] 0.4 $v2
vw metal1 $xIB [expr {$yIBN - 0.45}] $yIBN 0.46
hw metal1 $yIBN $xD $xIB
vw metal1 $xD $yIBN [expr {$yE - [wf $mnb] / 2.0 + 0.1}] 0.46
endpath
port IBN metal2 $xIB 0.15
# INN: the follower's last gate up across S, east to the edge
set xg [gate $msf $xF $yE 1 9 $yINN]
via $up2 $xg $yINN
hw metal2 $yINN $xg [expr {$W - 0.15}]
port INN metal2 [expr {$W - 0.15}] $yINN

# MIMs along the north edge. A top plate leaves by a TopMetal1 tab and TopVia1 to Metal5 south of
# its plate, then down.
set yTV [expr {$yMb - 1.6}]
proc topplate {xt {s 0.4}} {
    rect metal6 [expr {$xt - 1.0}] [expr {$::yMb - 2.5}] [expr {$xt + 1.0}] [expr {$::yMb + 1.6}]
    via {via5} $xt $::yTV 0.9
    via {via4} $xt $::yTV $s
}
set cw1 [expr {[dict get $cbig w] + 1.2}]
set cw2 [expr {[dict get $csmall w] + 1.2}]
set H [expr {$yMb + $cw1}]
set xC2 [expr {$cw1 + $mimgap + $cw2 / 2.0}]
set xC3 [expr {$xC2 + $cw2 + $mimgap}]
mim c_ics [expr {$cw1 / 2.0}] [expr {$yMb + $cw1 / 2.0}] $cbig
mim c_vcs $xC2 [expr {$yMb + $cw2 / 2.0}] $csmall
mim c_ibn $xC3 [expr {$yMb + $cw2 / 2.0}] $csmall
mim c_c [expr {$W - $cw1 / 2.0}] [expr {$yMb + $cw1 / 2.0}] $cbig
# decoupling bottom plates joined, down to the west VSS rail
foreach xm [list [expr {$cw1 + $mimgap / 2.0}] [expr {$cw1 + $cw2 + 1.5 * $mimgap}]] {
    foreach ym [list [expr {$yMb + 5}] [expr {$yMb + 12}]] {
        rect metal5 [expr {$xm - 0.8}] $ym [expr {$xm + 0.8}] [expr {$ym + 2.0}]
    }
}
foreach ym [list [expr {$yMb + 4}] [expr {$yMb + 18}] [expr {$H - 4}]] { via {via3 via4} $xVSS $ym }
# ICS: down the channel to the line under the cascode, and to the south edge
topplate $xCHI
vw metal4 $xCHI $yTV $yICS
via $up4 $xCHI $yICS
port ICS metal2 $xCHI 0.15
# VCS: down beside the CS block, under G in Metal3
set yj [expr {$yG + 1.2}]
topplate $xVV
vw metal4 $xVV $yTV $yj
via {via3} $xVV $yj
vw metal3 $xVV $yj $yVCS
# IBN: down beside C_IBN, east under the link in Metal2 to the IBN line
set xt [expr {$xC3 + $cw2 / 2.0 - 2.0}]
topplate $xt
vw metal4 $xt $yTV $yj
via {via3 via2} $xt $yj
vw metal2 $xt $yj $yIBN
hw metal2 $yIBN $xt [expr {$xEt - 0.6}]
via {via1} [expr {$xEt - 0.6}] $yIBN
# G: C_C's tab by TopVia1 and Via4 arrays down to a Metal4 line from the CS block
set xt [expr {$W - $cw1 + 1.6}]
set yTG [expr {$yMb - 1.9}]
path G 0
rect metal6 [expr {$xt - 1.2}] [expr {$yMb - 3.0}] [expr {$xt + 1.2}] [expr {$yMb + 1.6}]
via {via5} $xt $yTG 1.5
via {via4} $xt $yTG 1.2
vw metal4 $xt $yG $yTG $wG
hw metal4 $yG $xGv $xt $wG
endpath

# supply planes. VSS: Metal3 under the decoupling MIMs, the CS plate into it, and the east block's
# plate up a link. VDD: Metal4 under the same MIMs, R_L's and the switch's plate into it, and the
# east block's Metal4 and Metal5 up a Metal5 link. The link narrows to 4 um where G crosses it.
# each plane in strips under 30 um wide (the slit rule) running north to the edge, joined along it
set strips {0 23.0 24.0 47.0 48.0 71.0 72.0}
path VSS.A 1.36
vbox metal3 0 23.0 $yA $H
vbox metal3 24.0 47.0 $yA $H
endpath
path VSS.A 1.5
vbox metal3 72.0 $xA $yA $H
endpath
path VSS.A 0
vbox metal3 48.0 71.0 $yA $H
hbox metal3 0 $xA [expr {$H - 1.0}] $H
endpath
path VDD.A 1.54
vbox metal4 [expr {$xVDD - $railw / 2.0}] 23.0 $yA $H
endpath
path VDD.A 1.39
vbox metal4 72.0 $xA $yA $H
endpath
path VDD.A 0
vbox metal4 24.0 47.0 $yA $H
vbox metal4 48.0 71.0 $yA $H
hbox metal4 [expr {$xVDD - $railw / 2.0}] $xA [expr {$H - 1.0}] $H
endpath
path VDD.C 1.54
vbox metal4 [expr {$xVDD - $railw / 2.0}] 20.7 13.6 $yA
endpath
path VSS.sk 1.5
hbox metal3 $xL0 127.8 1.4 $yB1
vbox metal3 104.0 [expr {$xv0 - 0.6}] $yB1 $yB2
vbox metal3 $xL0 $xL1 [expr {$yG + 2.0}] $yA
vbox metal3 $xN0 $xN1 $yB1 [expr {$yG + 2.0}]
endpath
path VDD.sf 1.39
hbox metal4 $xL0 [expr {$xv1 + 0.1}] $yB0 $yB1
vbox metal4 104.0 [expr {$xv1 + 0.1}] $yB1 $yB2
hbox metal5 $xL0 [expr {$xv1 + 0.1}] $yB0 $yB1
via {via4} [expr {($xv0 + $xv1) / 2.0}] [expr {($yB0 + $yB1) / 2.0}] [expr {$xv1 - $xv0}] [expr {$yB1 - $yB0 - 0.4}]
via {via4} [expr {($xL0 + $xL1) / 2.0}] [expr {($yB0 + $yB1) / 2.0}] [expr {$xL1 - $xL0 - 0.4}] [expr {$yB1 - $yB0 - 0.4}]
vbox metal5 $xN0 $xN1 $yB1 [expr {$yG + 2.0}]
vbox metal5 $xL0 $xL1 [expr {$yG + 2.0}] [expr {$yMb - 0.6}]
vbox metal4 $xL0 $xL1 [expr {$yA - 2.0}] $yA
via {via4} [expr {($xL0 + $xL1) / 2.0}] [expr {$yMb - 1.3}] [expr {$xL1 - $xL0 - 0.4}] 1.2
endpath

# rails and ports
hw metal3 $yVSS $xVSS [expr {$W - $railw / 2.0}] $railw
vw metal3 $xVSS $yVSS [expr {$H - $railw / 2.0}] $railw
hw metal4 $yVDD $xVDD [expr {$W - $railw / 2.0}] $railw
vw metal4 $xVDD $yVDD [expr {$H - $railw / 2.0}] $railw
# the ring check's points for the rails, clear of the MIMs (a point under a MIM selects its plates)
netpoint VSS metal3 $xVSS 10.0
netpoint VDD metal4 $xVDD 10.0
port VSS metal3 $xVSS [expr {$H - 0.15}]
port VDD metal4 $xVDD [expr {$H - 0.15}]

# ring ties
foreach n {rdl rl rs rdr} x [list $xDL $xRL $xRS $xDR] r [list $rl $rl $rs $rs] {
    tie $n metal1 [expr {$x - [rring $r] + 0.15}] $yR VSS
}
foreach k {0 1 2 3 4 5 6} {
    tie rg$k metal1 [expr {[lindex $xRG $k] - [rring $rg] + 0.15}] $yRG VSS
}
tie cs metal1 [expr {$xB - $hwB}] $yBm VSS
tie east metal1 $xEt $yE VSS
tie msw metal1 $xSWt $ySW VDD
finish
