set cell ulltia_buffer
source layout/lib.tcl

# --- Device sizes, as in cells/ulltia_buffer.spice (total width w, fingers nf)
set msf  {w 40 l 0.45 nf 10}    ;# follower
set msk  {w 12 l 0.45 nf 3}     ;# sink, two halves
set mnb  {w 2 l 0.45 nf 1}      ;# sink's diode
set mcs  {w 8 l 0.45 nf 2}      ;# CS unit
set mcr  {w 4 l 0.45 nf 1}      ;# CS replica, a finger each side of the middle unit
set mcc  {w 24 l 0.45 nf 6}     ;# cascode
set mcb  {w 4.8 l 0.45 nf 1}    ;# cascode replica
set msw  {w 24 l 0.4 nf 6}      ;# wide-range switch, pmos
set dum  {w 4 l 0.45 nf 1}      ;# dummy finger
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
# Via1 at the end of the even or odd columns that go to a strap: up, down or none (the generator
# calls the even columns drains, the odd ones sources, and + their south end)
proc ends {even odd} {
    set v {up -20 down +20 - 0}
    list guard 0 viadrn [dict get $v $even] viasrc [dict get $v $odd]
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
set up4 {via1 via2 via3}
set ropt {full_metal 1}

# rails: VSS (Metal3) and VDD (Metal4) along the south edge and up the west edge
set xVSS 0.4
set xVDD 1.6
set yVSS 0.4
set yVDD 1.6

# ============================================================================================
# Resistor row: dummy | R_L | R_s | dummy, OUT at the south ends
# ============================================================================================
set yR 9.8
set xDL [expr {$xVDD + $railw / 2.0 + 0.6 + [rring $rl]}]
set xRL [expr {$xDL + 2 * [rring $rl] + $rgap}]
set xRS [expr {$xRL + [rring $rl] + $rgap + [rring $rs]}]
set xDR [expr {$xRS + 2 * [rring $rs] + $rgap}]
res rdl rppd $rl $xDL $yR $ropt
res rl  rppd $rl $xRL $yR $ropt
res rs  rppd $rs $xRS $yR $ropt
res rdr rppd $rs $xDR $yR $ropt
rdummy $rl $xDL $yR
rdummy $rs $xDR $yR
# rings joined in Metal1, to the west VSS rail
foreach {xa ra xb rb} [list $xDL $rl $xRL $rl $xRL $rl $xRS $rs $xRS $rs $xDR $rs] {
    hw metal1 $yR [expr {$xa + [rring $ra] - 0.15}] [expr {$xb - [rring $rb] + 0.15}]
}
hw metal1 $yR $xVSS [expr {$xDL - [rring $rl] + 0.15}]
via {via1 via2} $xVSS $yR

# ============================================================================================
# CS block, one ring: the CS row (dummy u1 u2 r u3 r u4 u5 dummy) over the cascode row (Mcc Mcb).
# The replica's two fingers stand either side of the middle unit, so that the CS and its replica
# share the row's centre.
# ============================================================================================
set yICS 2.7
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
set yBt [expr {$yCS + [wf $mcs] / 2.0 + 0.64}]
set yBb [expr {$yCC - [wf $mcb] / 2.0 - 0.64}]
set yBm [expr {($yBt + $yBb) / 2.0}]
pring cs_ring $xB $yBm $hwB [expr {($yBt - $yBb) / 2.0}] {0}
foreach n {u1 u2 u3 u4 u5} x [list $xU1 $xU2 $xU3 $xU4 $xU5] {
    nmos mcs_$n $mcs $x $yCS n [ends up down]
}
nmos mcr_a $mcr $xRa $yCS s [ends up down]
nmos mcr_b $mcr $xRb $yCS s [ends down up]
nmos dummy_c1 $dum $xD1 $yCS s [ends down -]
nmos dummy_c2 $dum $xD2 $yCS s [ends - down]
nmos mcc $mcc $xCC $yCC s [ends up down]
nmos mcb $mcb $xCB $yCC s [ends up -]
# VSS: sources up to one strap, west to the channel
foreach x [list $xU1 $xU2 $xU3 $xU4 $xU5] { tostrap $mcs $x $yCS $ySS 0 }
tostrap $mcr $xRa $yCS $ySS 0
tostrap $mcr $xRb $yCS $ySS 1
hw metal2 $ySS $xCH [col $mcs $xU5 2]
# X: CS drains down, cascode sources up
foreach x [list $xU1 $xU2 $xU3 $xU4 $xU5] { tostrap $mcs $x $yCS $yX 1 }
tostrap $mcc $xCC $yCC $yX 0
hw metal2 $yX [col $mcc $xCC 0] [col $mcs $xU5 1]
# VCS: the replica (a diode) and the dummies (off, gate, source and drain on VCS, which
# C_VCS holds) to a Metal3 line under the CS row; the cascode replica's source up to it
bar $dum $xD1 $yCS
bar $dum $xD2 $yCS
diode $mcr $xRa $yCS 1
diode $mcr $xRb $yCS 0
foreach {d x k} [list $dum $xD1 0 $mcr $xRa 1 $mcr $xRb 0 $dum $xD2 1] {
    vw metal2 [col $d $x $k] [expr {$yCS - [wf $d] / 2.0 + 0.03}] $yVCS 0.2
    via {via2} [col $d $x $k] $yVCS
}
set xVV [expr {$xB + $hwB + 1.3}]
hw metal3 $yVCS [col $dum $xD1 0] $xVV
set xS0 [col $mcb $xCB 0]
vw metal2 $xS0 [expr {$yCC + [wf $mcb] / 2.0 - 0.03}] [expr {$yX - 0.65}] 0.2
via {via2} $xS0 [expr {$yX - 0.65}]
vw metal3 $xS0 [expr {$yX - 0.65}] $yVCS
# ICS: the cascode's gates and its replica (a diode) down to a line under OUT
diode $mcb $xCB $yCC 1
gate $mcc $xCC $yCC -1 0 $yICS
stub $xCB [strip $mcb $yCC -1] $yICS
hw metal1 $yICS $xCHI $xCB
# OUT: cascode drains down, west past R_L and R_s to the edge
tostrap $mcc $xCC $yCC $yOUT 1
hw metal2 $yOUT 0.15 [col $mcc $xCC 5]
vw metal2 $xRL [expr {$yR - [rpad $rl]}] $yOUT
vw metal2 $xRS [expr {$yR - [rpad $rs]}] $yOUT
port OUT metal2 0.15 $yOUT
# G: a stub from each unit's top strip (u3's clear of the ring's tap), up to Metal4 at the east end
set xG1 [gate $mcs $xU1 $yCS 1 0 $yG]
gate $mcs $xU2 $yCS 1 0 $yG
stub [expr {$xU3 - 0.7}] [strip $mcs $yCS 1] $yG
gate $mcs $xU4 $yCS 1 1 $yG
gate $mcs $xU5 $yCS 1 1 $yG
set xGv [expr {$xB + $hwB - 0.45}]
hw metal1 $yG $xG1 $xGv
via $up4 $xGv $yG
# channel: VSS from the south rail to the source strap, the ring on it
vw metal3 $xCH $yVSS $ySS 0.6
via {via2} $xCH $ySS
hw metal1 $yBm $xCH [expr {$xB - $hwB}]
via {via1 via2} $xCH $yBm

# ============================================================================================
# Wide-range switch over R_s: drains (SH) down to R_s, sources (VDD) up
# ============================================================================================
set ySW [expr {$yR + [dict get $rs l] / 2.0 + 1.14 + 0.31 + 1.36 + [wf $msw] / 2.0}]
mos msw sg13_hv_pmos $msw $xRS $ySW [dict merge [ends up down] {guard 1}]
set ySH  [expr {$ySW - [wf $msw] / 2.0 - $strap}]
set ySWs [expr {$ySW + [wf $msw] / 2.0 + $strap}]
tostrap $msw $xRS $ySW $ySH 1
vw metal2 $xRS [expr {$yR + [rpad $rs]}] $ySH
tostrap $msw $xRS $ySW $ySWs 0
set xSWt [ringx $msw $xRS -1]
vw metal1 $xSWt $ySW $ySWs 0.16
via $up2 $xSWt $ySWs 0.3
hw metal2 $ySWs $xVDD [col $msw $xRS 0]
via {via2 via3} $xVDD $ySWs
# R_L's north end to VDD
set yt [expr {$yR + [rpad $rl]}]
via {via2 via3} $xRL $yt
hw metal4 $yt $xVDD $xRL
# RANGEB: from the top strip, over the west dummy to the south edge
set yRB [expr {$ySWs + 0.9}]
set xg [gate $msw $xRS $ySW 1 0 $yRB]
via {via1 via2} $xg $yRB
hw metal3 $yRB $xDL $xg
vw metal3 $xDL $yRB 2.7
via {via2} $xDL 2.7
vw metal2 $xDL 2.7 0.15
port RANGEB metal2 $xDL 0.15

# ============================================================================================
# rhigh row: dummy | five in series, VCS at the first one's south end, G at the last one's north
# end | dummy
# ============================================================================================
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

# ============================================================================================
# East block under C_C, one ring: dummy | Msk/2 | Mnb | Msk/2 | dummy | Msf. The dummies are off,
# gate, source and drain on IBN, which C_IBN holds.
# ============================================================================================
set W [expr {2 * ([dict get $cbig w] + 1.2) + 2 * ([dict get $csmall w] + 1.2) + 2 * $mimgap + $ccgap}]
set erow [list $dum $msk $mnb $msk $dum $msf]
set wE  [span $erow]
set hwE [expr {$wE / 2.0 + 0.41}]
set xE  [expr {$W - 0.8 - $hwE}]
set yE  19.5
set yS   [expr {$yE + [wf $msf] / 2.0 + $strap}]
set yINN [expr {$yS + 0.7}]
set yEs  [expr {$yE - [wf $msf] / 2.0 - $strap}]
set yIBN [expr {$yEs - 0.7}]
lassign [side [expr {$xE - $wE / 2.0}] $erow] xE1 xKa xNB xKb xE2 xF
pring e_ring $xE $yE $hwE [expr {[wf $msf] / 2.0 + 0.64}] [list [expr {$xE2 - $xE}] [expr {$xF - $xE}]]
nmos dummy_e1 $dum $xE1 $yE s [ends - -]
nmos msk_a $msk $xKa $yE s [ends down up]
nmos mnb $mnb $xNB $yE s [ends down -]
nmos msk_b $msk $xKb $yE s [ends up down]
nmos dummy_e2 $dum $xE2 $yE s [ends - -]
nmos msf $msf $xF $yE n [ends down up]
# S: sink drains and follower sources (its inner columns) up, into C_C's bottom plate
tostrap $msk $xKa $yE $yS 1
tostrap $msk $xKb $yE $yS 0
tostrap $msf $xF $yE $yS 1
hw metal2 $yS [col $msk $xKa 1] [col $msf $xF 9]
set xt [col $msk $xKa 1]
via {via2 via3 via4} $xt $yS
vw metal5 $xt $yS [expr {$yMb + 0.5}] 0.6
# VSS: sink and diode sources down, the ring on the strap, down to the rail
tostrap $msk $xKa $yE $yEs 0
tostrap $mnb $xNB $yE $yEs 0
tostrap $msk $xKb $yE $yEs 1
set xEt [expr {$xE - $hwE}]
hw metal2 $yEs $xEt [col $msk $xKb 3]
via $up2 $xEt $yEs 0.3
vw metal1 $xEt $yEs $yE 0.16
set xt [col $msk $xKa 2]
via {via2} $xt $yEs
vw metal3 $xt $yEs $yVSS 0.6
# VDD: follower drains down to the rail
tostrap $msf $xF $yE $yEs 0
set xt [col $msf $xF 4]
via {via2} $xt $yEs
vw metal3 $xt $yEs $yVDD 0.6
via {via3} $xt $yVDD
# IBN: the sink's gate strips (the dummies bridged onto them) and the diode down to a line
bar $dum $xE1 $yE
bar $dum $xE2 $yE
diode $mnb $xNB $yE 1
set yt [expr {$yE - [wf $msk] / 2.0 - 0.22}]
hw metal1 $yt [col $dum $xE1 1] [col $msk $xKa 0] 0.16
hw metal1 $yt [col $msk $xKb 3] [col $dum $xE2 0] 0.16
gate $msk $xKa $yE -1 1 $yIBN
set xg [gate $msk $xKb $yE -1 1 $yIBN]
stub $xNB [strip $mnb $yE -1] $yIBN
hw metal1 $yIBN [expr {$xEt - 0.6}] $xg
via $up2 $xNB $yIBN
vw metal2 $xNB $yIBN 0.15
port IBN metal2 $xNB 0.15
# INN: the follower's last gate up across S, east to the edge
set xg [gate $msf $xF $yE 1 9 $yINN]
via $up2 $xg $yINN
hw metal2 $yINN $xg [expr {$W - 0.15}]
port INN metal2 [expr {$W - 0.15}] $yINN

# ============================================================================================
# MIMs along the north edge. A top plate leaves by a TopMetal1 tab and TopVia1 to Metal5 south of
# its plate, then down.
# ============================================================================================
set yTV [expr {$yMb - 1.6}]
proc topplate {xt} {
    rect metal6 [expr {$xt - 1.0}] [expr {$::yMb - 2.5}] [expr {$xt + 1.0}] [expr {$::yMb + 1.6}]
    via {via5} $xt $::yTV 0.9
    via {via4} $xt $::yTV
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
vw metal2 $xCHI $yICS 0.15
port ICS metal2 $xCHI 0.15
# VCS: down beside the CS block, under G in Metal3
set yj [expr {$yG + 1.2}]
topplate $xVV
vw metal4 $xVV $yTV $yj
via {via3} $xVV $yj
vw metal3 $xVV $yj $yVCS
# IBN: down under G, east to the IBN line
set xt [expr {$xC3 + $cw2 / 2.0 - 2.0}]
topplate $xt
vw metal4 $xt $yTV $yj
via {via3} $xt $yj
vw metal3 $xt $yj $yIBN
hw metal3 $yIBN $xt [expr {$xEt - 0.6}]
via {via1 via2} [expr {$xEt - 0.6}] $yIBN
# G: C_C's tab down to the Metal4 line from the CS block
set xt [expr {$W - $cw1 + 1.6}]
topplate $xt
vw metal4 $xt $yTV $yG
hw metal4 $yG $xGv $xt

# ============================================================================================
# Rails and ports
# ============================================================================================
hw metal3 $yVSS $xVSS [expr {$W - $railw / 2.0}] $railw
vw metal3 $xVSS $yVSS [expr {$H - $railw / 2.0}] $railw
hw metal4 $yVDD $xVDD [expr {$W - $railw / 2.0}] $railw
vw metal4 $xVDD $yVDD [expr {$H - $railw / 2.0}] $railw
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
