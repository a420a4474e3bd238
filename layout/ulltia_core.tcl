# ulltia_core layout: the kit's generators placed, and every wire drawn, by this script, with no
# router (Magic, IHP SG13G2).
#
# Floorplan (y up, um; x = 0 is IN):
#
#   +------------------- C_SN -------------+------ C_FG ------+------------- C_SP -------------+
#   |  MIM, top plate SN, bottom VSS       | top VBFG         | top VDD, bottom SP             |
#   +--------------------------------------+------------------+--------------------------------+
#    VSS rail (Metal3), VDD rail (Metal4)
#       SWN                                                   SWP
#       R_sN  R_N     (OUTN)     R_FG (VBF, VBFG)     (P)     R_P  R_sP
#                 dummy | Mf/2 | Mf replica | Mf/2 | dummy            (one row, P below, OUTN above)
#               M_N (drains OUTN)       |       M_P (drains P, n-well on IN)        R_BP R_SP
#                  ===================== IN ======================
#                  ===================== BG ======================
#    R_SN R_BN    MBN (drains GN)       |       MBP (drains GP, n-well on SP)
#
# The N branch is left of IN and the P branch right of it: M_N and M_P, MBN and MBP, R_N and R_P,
# R_sN and R_sP stand as mirror images, M_N's and M_P's sources close on the IN strap from either
# side, and both booster gates sit on the BG line just below it, at -x and +x. The P booster's
# loads (R_BP 10 um, R_SP 13.5 um long) stand beside M_P rather than under MBP, which keeps the
# block as low as the N side's short loads (4.5 um) under it.
# Every MOS has its fingers vertical: sources down to a Metal2 strap below the device, drains up to
# one above it, the gate out through its ring's uncontacted side in Metal1.
#
# Run 1 of three (Makefile, target layout): this script draws with the kit's tech and writes
# build/layout/ulltia_core_drawn.gds, plus two lists for the next runs: the resistor bodies
# (ulltia_core_res.tcl, for layout/extblock.tcl) and the port labels (ulltia_core_ports.tcl, for
# layout/assemble.tcl).

set cell ulltia_core
source layout/lib.tcl

# --- Device sizes, as in cells/ulltia_core.spice (total width w, fingers nf; w/nf per finger).
set mn   {w 30 l 0.45 nf 8}     ;# M_N, CG nmos
set mp   {w 80 l 0.4  nf 16}    ;# M_P, CG pmos, n-well on IN
set mbn  {w 39 l 0.45 nf 6}     ;# MBN, N booster
set mbp  {w 30 l 0.4  nf 6}     ;# MBP, P booster, n-well on SP
set mf   {w 20 l 0.45 nf 4}     ;# Mf, gain adder (two halves of nf/2)
set mfr  {w 5  l 0.45 nf 1}     ;# Mf's replica, one finger of Mf's
set swn  {w 10 l 0.4  nf 2}     ;# R_sN's switch, pmos
set swp  {w 4  l 0.45 nf 1}     ;# R_sP's switch, nmos
set rn   {w 2.5 l 10.31}        ;# R_N, 7 head contacts for 0.93 mA
set rsn2 {w 1.4 l 3.78}         ;# R_sN, 4 head contacts for 0.49 mA
set rp   {w 2.5 l 10.44}        ;# R_P, 7 head contacts for 1.01 mA
set rsp2 {w 2 l 11}             ;# R_sP
set rbn  {w 1.7 l 7.82}         ;# R_BN, 5 head contacts for 0.61 mA
set rsn  {w 1.7 l 7.82}         ;# R_SN, as R_BN
set rbp  {w 1 l 10}             ;# R_BP
set rsp  {w 1 l 13.5}           ;# R_SP
set rfg  {w 0.5 l 15}           ;# R_FG, rhigh
set cmim {w 36 l 36}            ;# C_SN, C_SP, C_FG

# --- Pitches (um)
set strap  0.9     ;# diffusion edge to the centre of its source or drain strap
set cgap   0.7     ;# IN (x = 0) to the nearest ring or n-well edge of M_N, M_P, MBN, MBP
set yBG   -1.0     ;# BG line (Metal3), between the IN strap (y = 0) and the booster drain straps
set yBD   -2.8     ;# booster drain straps (GN, GP): n-wells on IN and SP kept 1.8 apart (NW.b1)

set mimgap 1.0     ;# between the MIMs' Metal5 plates
set rgap   0.3     ;# between resistor rings, each contacted on both sides (LU.d1)
set tgap   0.7     ;# from an nmos ring (thick gate oxide) to a resistor's ring (TGO.b)
set railw  2.0     ;# supply rails: 1.95 mA at the east end
set inw    2.9     ;# IN's way down between the boosters, Metal3 and Metal4
set in2    0.6     ;# and Metal2, where the top joins BG to it
set yINb  -0.55    ;# IN strap's lower edge, clear of the BG line's vias
set dtc    0.095   ;# without its top gate row the generator draws the diffusion this much higher
set ytg    0.41    ;# and its ring this far out, as far from the diffusion's top edge as with it
set yINt [expr {0.6 + 2 * $dtc}]   ;# its upper edge, just under the CG gate strips

load $top -silent
drc off

# via1 along the fingers: the generator's drain keys set the even columns (sources here, at the
# bottom: "+" counts from there), its source keys the odd ones (drains, from the top). IN's sources
# 80% of the finger, the other sources 75%, the drains 20%: drains covered whole run beside the
# sources' Metal2 along every finger, which cost 0.09 GHz of the core's WR bandwidth at ss_hot for
# nothing that a node of ~1 kohm needs (doc/core.md)
set vfull {viadrn 100 viasrc 100}
set vmain {viadrn +80 viasrc -20}
set vbst  {viadrn +75 viasrc -20}
set vmf   $vbst

# a mos's source (0) or drain (1) columns to a Metal2 strap at ys, w wide (0: none), their via1
# covering the fraction cov of each finger from the strap's end: the last column logged, with its
# via1 stack and the Metal1 that carries the rest of the finger's current to it, the others the
# same wire at the same current; the strap carries the whole
proc tocols {d x y ys parity {w 0.3} {cw 0.3} {cov 1.0}} {
    set e [expr {[wf $d] / 2.0 - 0.03}]
    set yc [expr {$ys > $y ? $y + $e : $y - $e}]
    set nf [dict get $d nf]
    set n [expr {max(1, int(($cov * ([wf $d] - 0.16) + 0.21) / 0.41))}]
    set last [expr {$nf - ($nf - $parity) % 2}]
    set p $::path
    share [expr {$nf > 1 ? 2.0 * $::pathI / $nf : $::pathI}] {
        if {$cov < 1.0} {
            share [expr {$::pathI * (1.0 - $cov)}] { wire metal1 [expr {(1.0 - $cov) * [wf $d]}] 0.26 }
        }
        logel via via1 "$n cuts, a finger" [expr {$::rcut / $n}] [expr {$n * $::icut / $::margin}]
        vw metal2 [col $d $x $last] $yc $ys $cw
        set ::path ""
        for {set k $parity} {$k < $last} {incr k 2} { vw metal2 [col $d $x $k] $yc $ys $cw }
        set ::path $p
    }
    if {$w > 0} { hw metal2 $ys [col $d $x $parity] [col $d $x $last] $w }
}
# the generator's via1 row on a resistor head, logged
proc headvia {r} {
    set n [cuts [expr {[dict get $r w] - 0.14}] 0.37]
    logel via via1 "$n cuts, a head" [expr {$::rcut / $n}] [expr {$n * $::icut / $::margin}]
}
# stacked layers in parallel, drawn from a to b exactly: each checked in a path of its own at an
# equal share of the current, the parallel resistance logged once in the current path
proc stackw {dir layers at a b w} {
    set p $::path
    set i $::pathI
    set g 0.0
    set lim 0.0
    foreach ly $layers {
        set ::path "$p/$ly"
        set ::pathI [expr {$i / [llength $layers]}]
        if {$dir eq "h"} {
            rect $ly $a [expr {$at - $w / 2.0}] $b [expr {$at + $w / 2.0}]
        } else {
            rect $ly [expr {$at - $w / 2.0}] $a [expr {$at + $w / 2.0}] $b
        }
        wire $ly [expr {abs($b - $a)}] $w
        set g [expr {$g + $w / ([dict get $::rsq $ly] * max(abs($b - $a), 0.01))}]
        set lim [expr {$lim + [imax $ly $w]}]
    }
    set ::path $p
    set ::pathI $i
    logel wire [join $layers +] [format "%.2f x %.2f um" [expr {abs($b - $a)}] $w] [expr {1.0 / $g}] $lim
}
# a shared stretch of wire logged again in a branch's path, so that each branch's sum runs from the
# port
proc relog {from to} {
    foreach e [lsearch -all -inline -index 0 $::plog $from] { lappend ::plog [lreplace $e 0 0 $to] }
}
# a via box of n x m cuts, 0.05 um over the least size on each side for the end-cap enclosures
proc vbox {layers x y nx {ny ""}} {
    if {$ny eq ""} { set ny $nx }
    via $layers $x $y [expr {[vlen $nx] + 0.1}] [expr {[vlen $ny] + 0.1}]
}

# ============================================================================================
# Main pair: M_N (left) and M_P (right) of IN. Sources down to the IN strap at y = 0.
# ============================================================================================
set yMN [expr {[wf $mn] / 2.0 + $strap + 2 * $dtc}]
set yMP [expr {[wf $mp] / 2.0 + $strap + 2 * $dtc}]
set xMN [expr {-$cgap - [ring $mn]}]
set xMP [expr {$cgap + [well $mp]}]
# M_N and M_P: gates contacted at the bottom only, so that no gate strip lies under the drains'
# columns (OUTN, P): a strip there couples the drain to the gate, which the booster's gain multiplies
path dev.mn 0.72
mos mn sg13_hv_nmos $mn $xMN [expr {$yMN - $dtc}] [dict merge $vmain [list topc 0 set_y_to_guard $ytg]]
endpath
# M_P: 15 um wide ring; a short contact row in the middle of its top and bottom sides keeps every
# part of the tie within 6 um of a contact (LU.d), clear of the gate's way out.
path dev.mp 0.74
mos mp sg13_hv_pmos $mp $xMP [expr {$yMP - $dtc}] [dict merge $vmain [list topc 0 set_y_to_guard $ytg gtc 1 gbc 1 tbcov 20]]
endpath
# IN: M_P's sources to M_N's on a strap of Metal2, Metal3 and Metal4 joined by via arrays along it,
# with M_P's well tie (its ring's left side, nearest IN). Each side is a path from x = 0, where the
# way down to the port leaves.
set yIN [expr {($yINb + $yINt) / 2.0}]
set hIN [expr {$yINt - $yINb}]
set xINl [col $mn $xMN 0]
set xINr [col $mp $xMP [dict get $mp nf]]
path IN.mp 0.74
tocols $mp $xMP $yMP $yINt 0 0 0.3 0.8
stackw h {metal2 metal3 metal4} $yIN 0 [expr {$xINr + 0.15}] $hIN
endpath
path IN.mn 0.74
tocols $mn $xMN $yMN $yINt 0 0 0.3 0.8
stackw h {metal2 metal3 metal4} $yIN 0 [expr {$xINl - 0.15}] $hIN
endpath
foreach v {via2 via3} {
    rect $v [expr {$xINl - 0.1}] [expr {$yINb + 0.05}] [expr {$xINr + 0.1}] [expr {$yINt - 0.05}]
}
set xMPtie [expr {$xMP - [half $mp] - 0.51}]
vw metal1 $xMPtie 0 [expr {$yMP - [wf $mp] / 2.0}] 0.16
via $up2 $xMPtie 0 0.3
# Drains: OUTN above M_N, P above M_P.
set yOUTN1 [expr {$yMN + [wf $mn] / 2.0 + $strap}]
set yP [expr {$yMP + [wf $mp] / 2.0 + $strap}]
path OUTN.mn 0.72
tocols $mn $xMN $yMN $yOUTN1 1 0.8 0.3 0.2
endpath
path P.mp 0.74
tocols $mp $xMP $yMP $yP 1 1.0 0.3 0.2
endpath

# ============================================================================================
# Boosters: MBN (left) and MBP (right), mirror images about IN, drains up to GN / GP at yBD.
# ============================================================================================
set yMBN [expr {$yBD - $strap - [wf $mbn] / 2.0}]
set yMBP [expr {$yBD - $strap - [wf $mbp] / 2.0}]
set xMBP [expr {$cgap + [well $mbp]}]
set xMBN [expr {-$xMBP}]
path dev.mbn 0.61
mos mbn sg13_hv_nmos $mbn $xMBN $yMBN $vbst
endpath
path dev.mbp 0.28
mos mbp sg13_hv_pmos $mbp $xMBP $yMBP $vbst
endpath
set ySN [expr {$yMBN - [wf $mbn] / 2.0 - $strap}]
set ySP [expr {$yMBP - [wf $mbp] / 2.0 - $strap}]
path GN 0.61
tocols $mbn $xMBN $yMBN $yBD 1 0.7 0.2 0.2
endpath
path GP 0.28
tocols $mbp $xMBP $yMBP $yBD 1 0.5 0.2 0.2
endpath
# SN: the strap narrows at MBN's inner end, where it meets IN's way down; MBN's source columns
# stay 0.2 um wide for the same reason
path SN 0.61
tocols $mbn $xMBN $yMBN $ySN 0 0 0.2 0.75
share [expr {0.61 / 6}] { hw metal2 $ySN [col $mbn $xMBN 4] [col $mbn $xMBN 6] 0.3 }
hw metal2 $ySN [col $mbn $xMBN 0] [col $mbn $xMBN 4] 0.8
endpath
path SP 0.28
tocols $mbp $xMBP $yMBP $ySP 0 0.3 0.2 0.75
endpath
# BG: each booster's gate from its inner end up to the BG line, clear of the drain strap's end;
# the two stubs sit at -x and +x, so that the line is equally long to either gate from its centre.
set xBG 2.0
stub $xBG [strip $mbp $yMBP 1] $yBG
stub [expr {-$xBG}] [strip $mbn $yMBN 1] $yBG
via $up3 $xBG $yBG
via $up3 [expr {-$xBG}] $yBG
hw metal3 $yBG [expr {-$xBG}] $xBG
port BG metal3 0 $yBG
# GN, GP: from the booster's drain strap straight up to the CG device's bottom gate strip.
set xGN [expr {$xMN}]
set xGP [expr {-$xMN}]
path GN.gate 0
vbox $up2 $xGN $yBD 2
endpath
path GP.gate 0
vbox $up2 $xGP $yBD 2
endpath
foreach dx {-0.15 0.15} {
    stub [expr {$xGN + $dx}] [strip $mn $yMN -1] $yBD
    stub [expr {$xGP + $dx}] [strip $mp $yMP -1] $yBD
}
set xMBPtie [expr {$xMBP - [half $mbp] - 0.51}]
# MBP's well (its ring, left side) on its source strap SP, the via clear of IN's way down
vw metal1 $xMBPtie $ySP [expr {$yMBP - [wf $mbp] / 2.0}] 0.16
hw metal1 $ySP $xMBPtie [col $mbp $xMBP 0]
via $up2 [col $mbp $xMBP 0] $ySP 0.3

# IN's way down to its port at the south edge, between the boosters: Metal2 and Metal4 from the
# strap, Metal3 below the BG line, joined by via arrays along their length.
set yS   -14.04    ;# the south edge, where IN and VBF leave, below R_SN's ring
set yM3t [expr {$yBG - 0.15 - 0.3}]
set g 0.0
foreach {ly w y2} [list metal2 $in2 $yINb metal3 $inw $yM3t metal4 $inw $yINb] {
    path IN.pin/$ly 0
    rect $ly [expr {-$w / 2.0}] $yS [expr {$w / 2.0}] $y2
    wire $ly [expr {$y2 - $yS}] $w
    set g [expr {$g + $w / ([dict get $rsq $ly] * ($y2 - $yS))}]
}
path IN.pin 0
logel wire metal2+metal3+metal4 [format "%.2f um, %.1f/%.1f/%.1f wide" [expr {$yINb - $yS}] $in2 $inw $inw] [expr {1.0 / $g}] 0
endpath
relog IN.pin IN.mp
relog IN.pin IN.mn
rect via2 [expr {-$in2 / 2.0}] [expr {$yS + 0.05}] [expr {$in2 / 2.0}] [expr {$yM3t - 0.05}]
rect via3 [expr {-$inw / 2.0 + 0.05}] [expr {$yS + 0.05}] [expr {$inw / 2.0 - 0.05}] [expr {$yM3t - 0.05}]

# ============================================================================================
# Mf row over IN: dummy | Mf/2 | replica | Mf/2 | dummy, rings abutting, P below, OUTN above.
# The replica's finger sits in the middle of Mf's four, so that a gradient along the row moves
# both alike; a dummy at each end gives the outer fingers the same neighbours as the inner ones.
# ============================================================================================
set mfh [dict replace $mf w [expr {[dict get $mf w] / 2.0}] nf [expr {[dict get $mf nf] / 2}]]
set dum [dict replace $mfr w [wf $mf] nf 1]
# gates contacted at the bottom, as M_N's and M_P's, so that no gate strip lies under the OUTN columns
set rowopt [list glc 1 grc 0 topc 0 set_y_to_guard $ytg]
# above M_P's n-well by the thick-oxide tie spacing (NW.f1), and above the P strap
set yF [expr {max($yP + $strap, $yMP + [wf $mp] / 2.0 + 1.36 + 0.65 + 0.74) + [wf $mf] / 2.0 + 2 * $dtc}]
set yFo [expr {$yF - $dtc}]
set xFa [expr {-[ring $mfr] - [ring $mfh]}]
set xFb [expr {-$xFa}]
set xDL [expr {$xFa - [ring $mfh] - [ring $dum]}]
set xDR [expr {-$xDL}]
mos dummy_l sg13_hv_nmos $dum $xDL $yFo $rowopt
path dev.mf 0.14
mos mf_a    sg13_hv_nmos $mfh $xFa $yFo [dict merge $rowopt $vmf]
endpath
path dev.mfr 0.054
mos mf_rep  sg13_hv_nmos $mfr 0 $yFo [dict merge $rowopt $vmf]
endpath
path dev.mf 0.14
mos mf_b    sg13_hv_nmos $mfh $xFb $yFo [dict merge $rowopt $vmf]
endpath
mos dummy_r sg13_hv_nmos $dum $xDR $yFo $rowopt
# P: the sources of both halves and of the replica down to M_P's drain strap.
# (the replica and the right half, nearer P's column, in paths of their own)
path P.mfr 0.054
tocols $mfr 0 $yF $yP 0 0.5 0.34 0.75
endpath
path P.mf_b 0.14
tocols $mfh $xFb $yF $yP 0 0.5 0.34 0.75
endpath
path P.mf 0.33
share 0.14 { tocols $mfh $xFa $yF $yP 0 0.5 0.34 0.75 }
hw metal2 $yP [col $mfh $xFa 0] [col $mp $xMP 1] 1.0
endpath
# OUTN: Mf's drains up to a strap, which runs left to the OUTN column.
set yOUTN2 [expr {$yF + [wf $mf] / 2.0 + $strap}]
set xOUTN [expr {$xDL - [ring $dum] - 0.8}]
# (the left half, nearer the OUTN column, in a path of its own)
path OUTN.mf_a 0.14
tocols $mfh $xFa $yF $yOUTN2 1 0.3 0.3 0.2
endpath
path OUTN.mf 0.28
share 0.14 { tocols $mfh $xFb $yF $yOUTN2 1 0.3 0.3 0.2 }
hw metal2 $yOUTN2 $xOUTN [col $mfh $xFb 1]
endpath
# The replica, diode-connected in Metal1 at its foot: drain column down into its gate strip.
set xRd [col $mfr 0 1]
set yFt [expr {$yF + [wf $mfr] / 2.0}]
set yFb [expr {$yF - [wf $mfr] / 2.0}]
rect metal1 [expr {$xRd - 0.15}] [expr {$yFb - 0.3}] [expr {$xRd + 0.15}] [expr {$yFb + 0.3}]
rect metal1 0 [expr {$yFb - 0.3}] [expr {$xRd + 0.15}] [expr {$yFb - 0.14}]
# Mf's gates (VBFG): a stub down from each half's strip under its drain, joined in Metal3 below
# the row, and up over the replica's ring to R_FG and C_FG.
set yVBFG [expr {$yOUTN2 + 0.6}]
set yVG [expr {$yFb - 0.9}]
set xFGt [expr {-[ring $mfr] - 0.125}]
foreach x [list $xFa $xFb] {
    stub $x [strip $mfh $yF -1] $yVG
    via $up3 $x $yVG
}
hw metal3 $yVG $xFa $xFb
# Dummies: gate, source and drain joined (the gate's strip to the source column in Metal1, both
# columns to a Metal2 strap under the finger), and taken up in Metal5 to a quiet node, the left one
# to SN and the right one to SP (each a booster's source, bypassed by its 1.9 pF MIM); body on
# the ring (VSS). Off (V_GS = 0), and dropped by LVS as shorted. Not on VSS: a device with all four
# terminals on one net stays in the extracted netlist, and with it the start-up bench's first step
# stalled in ngspice (doc/failures.md). Not on P: Magic gives a device whose source and drain share
# a net the whole net's diffusion as its source area, which would add ~25 um^2 of junction there.
proc dummy_to {xD yM5} {
    global dum yF
    set xS [col $dum $xD 0]
    rect metal1 [expr {$xS - 0.15}] [expr {[strip $dum $yF -1] - 0.08}] [expr {$xS + 0.15}] [expr {$yF - [wf $dum] / 2.0 + 0.1}]
    set yd [expr {$yF - [wf $dum] / 2.0 - 0.35}]
    tostrap $dum $xD $yF $yd 0
    tostrap $dum $xD $yF $yd 1
    hw metal2 $yd [col $dum $xD 0] [col $dum $xD 1] 0.5
    via {via2 via3 via4} $xD $yd
    return $yd
}
set yDL [dummy_to $xDL 0]
set yDR [dummy_to $xDR 0]

# ============================================================================================
# Resistors, rppd, all vertical; rings abutting, each contacted on its left side.
# R_sN R_N over the N side, R_P R_sP over the P side, mirror images; their lower ends are OUTN
# and P, straight above the OUTN and P columns.
# ============================================================================================
set yR0 [expr {$yF + [wf $mf] / 2.0 + 0.74 + 0.56}]
proc ryc {r y0} { expr {$y0 + [dict get $r l] / 2.0 + 1.14} }
set xRN $xOUTN
set xRsN [expr {$xRN - [rring $rn] - $rgap - [rring $rsn2]}]
set xRP [expr {-$xOUTN}]
set xRsP [expr {$xRP + [rring $rp] + $rgap + [rring $rsp2]}]
path dev.rn 0.93
res rn   rppd $rn   $xRN  [ryc $rn $yR0]
endpath
path dev.rsn2 0.49
res rsn2 rppd $rsn2 $xRsN [ryc $rsn2 $yR0]
endpath
path dev.rp 1.01
res rp   rppd $rp   $xRP  [ryc $rp $yR0]
endpath
path dev.rsp2 0.41
res rsp2 rppd $rsp2 $xRsP [ryc $rsp2 $yR0]
endpath
set xDAl [expr {$xRsN - [rring $rsn2] - $rgap - [rring $rsn2]}]
set xDAr [expr {$xRsP + [rring $rsp2] + $rgap + [rring $rsp2]}]
rdummy rdum_al rppd $rsn2 $xDAl [ryc $rsn2 $yR0]
rdummy rdum_ar rppd $rsp2 $xDAr [ryc $rsp2 $yR0]
# lower heads (OUTN, P) at yRb, upper heads at yR0 + 0.9 + l + 0.48
set yRb [expr {$yR0 + 1.14 - 0.24}]
proc yRt {r} { expr {$::yRb + [dict get $r l] + 0.48} }
path OUTN 1.01
share 0.72 { vw metal2 $xOUTN $yOUTN1 $yOUTN2 1.13 }
vw metal2 $xOUTN $yOUTN2 $yRb 1.1
headvia $rn
endpath
path OUTN.rsn2 0.49
hw metal2 $yRb $xRsN $xOUTN 0.5
headvia $rsn2
endpath
path P 1.01
vw metal2 $xRP $yP $yRb 1.13
headvia $rp
endpath
path P.rsp2 0.41
hw metal2 $yRb $xRP $xRsP 0.5
headvia $rsp2
endpath
# R_FG (rhigh) between them over the replica: VBF below, VBFG above.
set yFG [ryc $rfg [expr {$yVBFG + 0.4}]]
res rfg rhigh $rfg 0 $yFG
set yFGb [expr {$yFG - [rpad $rfg]}]
set yFGt [expr {$yFG + [rpad $rfg]}]
set yVF 15.0                                ;# on VBF's Metal3, below R_FG
path VBF 0.054
via {via2} $xRd [expr {$yFt - 0.6}] 0.4 [expr {[vlen 2] + 0.1}]
vw metal3 $xRd [expr {$yFt - 0.6}] $yVF
endpath
vw metal3 $xRd $yVF $yFGb
hw metal3 $yFGb 0 $xRd 0.4
via {via2} 0 $yFGb
vw metal3 $xFGt $yVG $yFGt
hw metal3 $yFGt $xFGt 0 0.4
via {via2} 0 $yFGt

# 2 um wide: R_SN R_BN left of MBN, each booster's load ending on its drain strap (GN) at yBD;
# 1 um wide: R_BP R_SP right of M_P, likewise on GP.
set xDBi [expr {$xMBN - [ring $mbn] - $tgap - [rring $rbn]}]
set xRBN [expr {$xDBi - [rring $rbn] - $rgap - [rring $rbn]}]
set xRSN [expr {$xRBN - [rring $rbn] - $rgap - [rring $rsn]}]
set xDBo [expr {$xRSN - [rring $rsn] - $rgap - [rring $rsn]}]
set yRBN [expr {$yBD - [rpad $rbn]}]
set yRSN [expr {$yBD - [rpad $rsn]}]
rdummy rdum_bi rppd $rbn $xDBi $yRBN
path dev.rbn 0.61
res rbn rppd $rbn $xRBN $yRBN
endpath
path dev.rsn 0.61
res rsn rppd $rsn $xRSN $yRSN
endpath
rdummy rdum_bo rppd $rsn $xDBo $yRSN
# R_BN's head holds one row of four Via1 cuts; a second row just outside it, on Metal1 over the
# ring's tap, halves GN's cut resistance there
set yH2 [expr {$yBD + 0.48}]
path GN 0.61
hw metal2 $yBD [col $mbn $xMBN 1] $xRBN 0.7
logel via via1 "8 cuts, a head and a row outside it" [expr {$rcut / 8.0}] [expr {8 * $icut / $margin}]
endpath
foreach ly {metal1 metal2} {
    rect $ly [expr {$xRBN - 0.78}] [expr {$yBD + 0.1}] [expr {$xRBN + 0.78}] [expr {$yH2 + 0.1}]
}
via via1 $xRBN $yH2 1.56 0.3
# SN over R_BN's lower head (VDD, level with it) in Metal4, between the rings east of it down to Metal2
set xSNh [expr {$xRBN + [rring $rbn] + $rgap / 2.0}]
path SN 0.61
headvia $rsn
vbox {via2 via3} $xRSN $ySN 3
hw metal4 $ySN $xSNh $xRSN 0.8
vbox {via2 via3} $xSNh $ySN 3
hw metal2 $ySN $xSNh [col $mbn $xMBN 0] 0.8
endpath
set xDCi [expr {$xMP + [well $mp] + 0.3 + [rring $rbp]}]
set xRBP [expr {$xDCi + [rring $rbp] + $rgap + [rring $rbp]}]
set xRSP [expr {$xRBP + [rring $rbp] + $rgap + [rring $rsp]}]
set xDCo [expr {$xRSP + [rring $rsp] + $rgap + [rring $rsp]}]
set yRBP [expr {$yBD + [rpad $rbp]}]
set yRSP [expr {$yBD + [rpad $rsp]}]
rdummy rdum_ci rppd $rbp $xDCi $yRBP
path dev.rbp 0.28
res rbp rppd $rbp $xRBP $yRBP
endpath
path dev.rsp 0.28
res rsp rppd $rsp $xRSP $yRSP
endpath
rdummy rdum_co rppd $rsp $xDCo $yRSP
path GP 0.28
hw metal2 $yBD [col $mbp $xMBP 1] $xRBP 0.5
headvia $rbp
endpath
path SP 0.28
headvia $rsp
vw metal2 $xRSP $yBD $ySP 0.5
hw metal2 $ySP $xRSP [col $mbp $xMBP 0] 0.5
endpath

# ============================================================================================
# Range switches at the rail ends of R_sN and R_sP.
# ============================================================================================
# SWN's n-well (VDD) clear of R_N's ring (NW.f), its drain column over R_sN's upper end.
set xSWN [expr {min($xRsN, $xRN - [rring $rn] - 0.4 - [well $swn])}]
set ySWN [expr {[ryc $rsn2 $yR0] + [dict get $rsn2 l] / 2.0 + 1.14 + 0.31 + [wf $swn] / 2.0 + 1.36}]
set ySWNs [expr {$ySWN + [wf $swn] / 2.0 + $strap}]
path dev.swn 0.49
mos swn sg13_hv_pmos $swn $xSWN $ySWN $vfull
endpath
path SWN 0.49
vw metal2 [col $swn $xSWN 1] [expr {$ySWN - [wf $swn] / 2.0 + 0.03}] [yRt $rsn2] 0.5
headvia $rsn2
endpath
set xt [expr {$xSWN - [half $swn] - 0.51}]
vw metal1 $xt $ySWN $ySWNs 0.16
via $up2 $xt $ySWNs 0.3
hw metal2 $ySWNs $xt [col $swn $xSWN 0]
set yRB [expr {$ySWNs + 1.3}]
set xRB [gate $swn $xSWN $ySWN 1 0 $yRB]

# SWP's thick gate oxide clear of R_sP's ring (TGO.b)
set ySWP [expr {[ryc $rsp2 $yR0] + [dict get $rsp2 l] / 2.0 + 1.14 + 0.6 + [wf $swp] / 2.0 + 0.74}]
set ySWPs [expr {$ySWP + [wf $swp] / 2.0 + $strap}]
path dev.swp 0.41
mos swp sg13_hv_nmos $swp $xRsP $ySWP $vfull
endpath
path SWP 0.41
vw metal2 [col $swp $xRsP 1] [expr {$ySWP - [wf $swp] / 2.0 + 0.03}] [yRt $rsp2] 0.5
headvia $rsp2
endpath
set xt [expr {$xRsP - [half $swp] - 0.51}]
vw metal1 $xt $ySWP $ySWPs 0.16
via $up2 $xt $ySWPs 0.3
set yRA [expr {$ySWPs + 0.53}]
set xRA [gate $swp $xRsP $ySWP 1 0 $yRA]

# ============================================================================================
# Supplies: VSS in Metal3 and VDD in Metal4, one vertical each side and a rail of each along the
# top; every ring of the substrate (nmos, rppd) is tied to VSS in metal.
# ============================================================================================
set xVDDL [expr {min($xSWN - [well $swn], $xDBo - [rring $rsn], $xDAl - [rring $rsn2]) - 1.1}]
set xVSSL [expr {$xVDDL - 1.4}]
set xVDDR [expr {max($xDCo + [rring $rsp], $xDAr + [rring $rsp2]) + 1.0}]
set xVSSR [expr {$xVDDR + 1.4}]
set yVDDT [expr {max($ySWNs, $ySWPs, $yFGt + 1.5) + 1.6}]
set yVSST [expr {$yVDDT + 2.3}]
# left: R_BN's lower end (VDD), R_SN's upper end (VSS), both up to the rails
set yRBNb [expr {$yRBN - [rpad $rbn]}]
path VDD.rbn 0.61
headvia $rbn
vbox {via2} $xRBN $yRBNb 4 2
set yVb [expr {$yRBNb - 1.4}]               ;# under SN's strap and its way up to C_SN
vw metal3 $xRBN $yRBNb $yVb 0.8
hw metal3 $yVb $xRBN $xVDDL 0.8
vbox via3 $xVDDL $yVb 2
vw metal4 $xVDDL $yVb $yVDDT 0.8
endpath
path VSS.rsn 0.61
headvia $rsn
hw metal2 $yBD $xRSN $xVSSL 0.8
vbox via2 $xVSSL $yBD 2
vw metal3 $xVSSL $yBD $yVSST 1.2
endpath
# ring ties along the same line: R_SN's and the outer dummy's rings, and R_BN's
hw metal2 $yBD [rringx $rsn $xRSN 1] [rringx $rbn $xRBN -1]
foreach x [list [rringx $rsn $xRSN -1] [rringx $rsn $xDBo -1] [rringx $rbn $xRBN -1]] {
    via {via1} $x $yBD 0.3
}
hw metal1 $yMBN [rringx $rbn $xRBN 1] [ringx $mbn $xMBN -1] 0.16
# right: R_BP's upper end and ring (VSS), R_SP's upper end (VDD)
set yRBPt [expr {$yRBP + [rpad $rbp]}]
set yRSPt [expr {$yRSP + [rpad $rsp]}]
path VSS.rbp 0.28
headvia $rbp
hw metal2 $yRBPt $xRBP $xVSSR 0.5
vbox via2 $xVSSR $yRBPt 2
vw metal3 $xVSSR $yRBPt $yVSST 0.8
endpath
hw metal2 $yRBPt [rringx $rbp $xDCi -1] $xRBP
foreach x [list [rringx $rbp $xDCi -1] [rringx $rsp $xDCo -1] [rringx $rbp $xRBP -1] [rringx $rsp $xRSP -1]] {
    via {via1} $x $yRBPt 0.3
}
path VDD.rsp 0.28
headvia $rsp
hw metal2 $yRSPt $xRSP $xVDDR 0.5
vbox {via2 via3} $xVDDR $yRSPt 2
vw metal4 $xVDDR $yRSPt $yVDDT 0.8
endpath
# top: R_N and SWN to VDD, R_P and SWP to VSS
path VDD.rn 0.93
headvia $rn
vw metal2 $xRN [yRt $rn] $yVDDT 1.0
vbox {via2 via3} $xRN $yVDDT 3
endpath
path VDD.swn 0.49
tocols $swn $xSWN $ySWN $ySWNs 0 0.5 0.5
vw metal2 $xSWN $ySWNs $yVDDT 0.5
vbox {via2 via3} $xSWN $yVDDT 2
endpath
path VSS.rp 1.01
headvia $rp
vw metal2 $xRP [yRt $rp] $yVSST 1.1
vbox via2 $xRP $yVSST 3
endpath
path VSS.swp 0.41
tocols $swp $xRsP $ySWP $ySWPs 0 0.5 0.5
vw metal2 [col $swp $xRsP 0] $ySWPs $yVSST 0.5
vbox via2 [col $swp $xRsP 0] $yVSST 2
endpath
hw metal2 $ySWPs [expr {$xRsP - [half $swp] - 0.51}] [col $swp $xRsP 0]
# ring ties to the VSS verticals, in Metal1
hw metal1 $yMN [expr {$xMN - [half $mn] - 0.51}] $xVSSL
via $up3 $xVSSL $yMN
hw metal1 $yF [expr {$xDL - [half $dum] - 0.51}] $xVSSL
via $up3 $xVSSL $yF
set yt [ryc $rsn2 $yR0]
hw metal1 $yt [rringx $rn $xRN -1] $xVSSL
via $up3 $xVSSL $yt
set yt [expr {[ryc $rsp2 $yR0] - 2.0}]
hw metal1 $yt [rringx $rp $xRP -1] $xVSSR
via $up3 $xVSSR $yt
# R_FG's ring to R_N's
hw metal1 [expr {$yFG - 1.5}] [expr {-[dict get $rfg w] / 2.0 - 0.56}] [rringx $rn $xRN 1]

# ============================================================================================
# MIMs along the top edge: C_SN over the N side, C_FG over IN, C_SP over the P side.
# A top plate leaves by a TopMetal1 tab and TopVia1 to Metal5 below the plate.
# ============================================================================================
set cw [dict get $cmim w]
set yMb [expr {$yVSST + 3.0}]
set yMc [expr {$yMb + $cw / 2.0 + 0.6}]
set xCP [expr {$cw + 1.2 + $mimgap}]
set xM  4.2        ;# the row's centre east of IN: the west edge, where OUTN leaves, as near as the top allows
set yTV [expr {$yMb - 1.6}]
proc mim {name x} {
    device $name cap_cmim $x $::yMc [dict merge {doports 0} $::cmim]
}
proc topplate {xt} {
    rect metal6 [expr {$xt - 1.0}] [expr {$::yMb - 2.5}] [expr {$xt + 1.0}] [expr {$::yMb + 1.6}]
    via {via5} $xt $::yTV 0.9
}
proc tovss {x} {
    vw metal5 $x $::yVSST [expr {$::yMb + 0.5}] 0.6
    via {via3 via4} $x $::yVSST
}
mim c_sn [expr {$xM - $xCP}]
mim c_fg $xM
mim c_sp [expr {$xM + $xCP}]
# C_FG: top plate VBFG, bottom VSS
topplate $xFGt
set yV [expr {$yVDDT - $railw / 2.0 - 0.7}]
vw metal3 $xFGt $yFGt $yV
via {via3 via4} $xFGt $yV
vw metal5 $xFGt $yV $yTV 0.6
tovss [expr {$xM + $cw / 4.0}]
# C_SN: top plate SN, from R_SN's lower end up the left side in Metal5; bottom VSS
set xSN [expr {$xM - $xCP + $cw / 2.0 - 2.6}]   ;# clear of R_SN's ring tie below
topplate $xSN
via {via2 via3 via4} $xRSN $ySN
hw metal5 $ySN $xRSN $xSN 0.6
# (under OUTN's way west, in Metal5 at yON, in Metal4)
set yON 13.0                                ;# between the VSS ties at yF and R_N's row
foreach {a b} [list $ySN [expr {$yON - 0.9}] [expr {$yON + 0.9}] $yTV] { vw metal5 $xSN $a $b 0.6 }
foreach y [list [expr {$yON - 0.9}] [expr {$yON + 0.9}]] { via via4 $xSN $y 0.6 }
vw metal4 $xSN [expr {$yON - 0.9}] [expr {$yON + 0.9}] 0.6
hw metal5 $yDL $xSN $xDL 0.6
tovss [expr {$xM - $xCP}]
# C_SP: top plate SP, from R_SP's lower end up the right side in Metal5; bottom VSS
set xSP [expr {$xM + $xCP - $cw / 2.0 + 2.0}]
topplate $xSP
via {via2 via3 via4} $xRSP $ySP
hw metal5 $ySP $xRSP $xSP 0.6
vw metal5 $xSP $ySP $yTV 0.6
hw metal5 $yDR $xSP $xDR 0.6
tovss [expr {$xM + $xCP}]
# the rails, joining the verticals and reaching the MIMs' taps; each carries what its loads
# draw, the whole at the east end
set xW [expr {$xM - $xCP - $cw / 2.0 - 0.6}]   ;# the MIMs' outer edges
set xE [expr {$xM + $xCP + $cw / 2.0 + 0.6}]
set xRe [expr {$xE - $railw / 2.0}]
path VDD.rail 1.90
hw metal4 $yVDDT $xVDDR $xRe $railw
share 1.62 { hw metal4 $yVDDT $xRN $xVDDR $railw }
share 1.10 { hw metal4 $yVDDT $xSWN $xRN $railw }
share 0.61 { hw metal4 $yVDDT $xVDDL $xSWN $railw }
endpath
path VSS.rail 1.95
hw metal3 $yVSST $xVSSR $xRe $railw
share 1.67 { hw metal3 $yVSST [col $swp $xRsP 0] $xVSSR $railw }
share 1.26 { hw metal3 $yVSST $xRP [col $swp $xRsP 0] $railw }
share 0.61 { hw metal3 $yVSST $xVSSL $xRP $railw }
endpath
hw metal3 $yVSST [expr {$xM - $xCP}] $xVSSL $railw
port VDD metal4 [expr {($xVDDL + $xRN) / 2.0}] $yVDDT
port VSS metal3 [expr {($xVSSL + $xM - $xCP) / 2.0}] $yVSST

# edge ports: OUTN, RANGEB and RANGE west; VBF and IN south; the rails east
# OUTN west in Metal5, the least fringe to the substrate, down to Metal2 at its port
set xOp [expr {$xW + 0.3}]
via {via2 via3 via4} $xOUTN $yON
hw metal5 $yON $xOp $xOUTN 0.2
via {via2 via3 via4} $xOp $yON
port OUTN metal2 $xOp $yON
hw metal1 $yRB [expr {$xW + 0.15}] $xRB
port RANGEB metal1 [expr {$xW + 0.3}] $yRB
hw metal1 $yRA [expr {$xW + 0.15}] $xRA
port RANGE metal1 [expr {$xW + 0.3}] $yRA
# VBF: down in Metal5 west of IN's way down, to Metal4 at its port
set xVF [expr {-$inw / 2.0 - 1.6}]
path VBF 0.054
via {via3 via4} $xRd $yVF 0.4 [expr {[vlen 2] + 0.1}]
hw metal5 $yVF $xVF $xRd
vw metal5 $xVF $yVF [expr {$yS + 0.8}]
via {via4} $xVF [expr {$yS + 0.8}] 0.4 [expr {[vlen 2] + 0.1}]
endpath
rect metal4 [expr {$xVF - 0.15}] $yS [expr {$xVF + 0.15}] [expr {$yS + 1.0}]
port VBF metal4 $xVF [expr {$yS + 0.3}]
port IN metal2 0 [expr {$yS + 0.3}]

# ring ties
tie mn metal1 [ringx $mn $xMN -1] $yMN VSS
tie mbn metal1 [ringx $mbn $xMBN -1] $yMBN VSS
tie swp metal1 [ringx $swp $xRsP -1] $ySWP VSS
tie dummy_l metal1 [ringx $dum $xDL -1] $yF VSS
tie mf_a metal1 [ringx $mfh $xFa -1] $yF VSS
tie mf_rep metal1 [ringx $mfr 0 -1] $yF VSS
tie mf_b metal1 [ringx $mfh $xFb -1] $yF VSS
tie dummy_r metal1 [ringx $dum $xDR -1] $yF VSS
tie rn metal1 [rringx $rn $xRN -1] [ryc $rn $yR0] VSS
tie rsn2 metal1 [rringx $rsn2 $xRsN -1] [ryc $rsn2 $yR0] VSS
tie rp metal1 [rringx $rp $xRP -1] [ryc $rp $yR0] VSS
tie rsp2 metal1 [rringx $rsp2 $xRsP -1] [ryc $rsp2 $yR0] VSS
tie rfg metal1 [rringx $rfg 0 -1] $yFG VSS
tie rbn metal1 [rringx $rbn $xRBN -1] $yRBN VSS
tie rsn metal1 [rringx $rsn $xRSN -1] [expr {$yBD - [rpad $rsn]}] VSS
tie rbp metal1 [rringx $rbp $xRBP -1] $yRBP VSS
tie rsp metal1 [rringx $rsp $xRSP -1] $yRSP VSS
tie rdum_al metal1 [rringx $rsn2 $xDAl -1] [ryc $rsn2 $yR0] VSS
tie rdum_ar metal1 [rringx $rsp2 $xDAr -1] [ryc $rsp2 $yR0] VSS
tie rdum_bi metal1 [rringx $rbn $xDBi -1] $yRBN VSS
tie rdum_bo metal1 [rringx $rsn $xDBo -1] [expr {$yBD - [rpad $rsn]}] VSS
tie rdum_ci metal1 [rringx $rbp $xDCi -1] $yRBP VSS
tie rdum_co metal1 [rringx $rsp $xDCo -1] $yRSP VSS
tie mp metal1 [ringx $mp $xMP -1] $yMP IN
tie mbp metal1 [ringx $mbp $xMBP -1] $yMBP SP
netpoint SP metal2 [col $mbp $xMBP 0] $ySP
tie swn metal1 [ringx $swn $xSWN -1] $ySWN VDD
finish
