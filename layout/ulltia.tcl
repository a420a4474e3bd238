set cell ulltia
source layout/lib.tcl
gds readonly true
foreach c {ulltia_core ulltia_buffer ulltia_bias ulltia_range} {
    gds read $out/$c.gds
}
load ulltia -silent
drc off

# pitches
set gap   2.0       ;# leaf to leaf, leaf to ring
set vch   3.8       ;# vertical channel, core to the left column
set hch   4.0       ;# horizontal channel, buffer to the bias row
set ringw 2.5       ;# 0.035 ohm/um at the kit's 88 mohm/sq
set tk    1.0       ;# track pitch in a channel

# leaves: size from the gds, ports from the drawing run; a flipped leaf mirrors about its top edge
proc size {c} {
    load $c -silent
    select top cell
    set b [box values]
    load ulltia -silent
    return $b
}
proc leaf {c x y {flip 0}} {
    global out pins
    lassign [size $c] x0 y0 x1 y1
    set h [expr {$y1 - $y0}]
    source $out/${c}_ports.tcl
    if {$flip} {
        getcell $c v child 0 0 parent [g $x]um [g [expr {$y + $h}]]um
        foreach p $ports {
            lassign $p n l px py
            dict set pins $c $n [list $l [expr {$x + $px}] [expr {$y + $h - $py}]]
        }
    } else {
        getcell $c child 0 0 parent [g $x]um [g $y]um
        foreach p $ports {
            lassign $p n l px py
            dict set pins $c $n [list $l [expr {$x + $px}] [expr {$y + $py}]]
        }
    }
}
proc px {c n} { lindex [dict get $::pins $c $n] 1 }
proc py {c n} { lindex [dict get $::pins $c $n] 2 }

# placement: the buffer flipped, its INN level with OUTN; bias and range flipped above it
set pins {}
lassign [size ulltia_core] cx0 cy0 cx1 cy1
lassign [size ulltia_buffer] - - bw bh
lassign [size ulltia_bias] - - sw sh
lassign [size ulltia_range] - - rw rh
leaf ulltia_core 0 0
source $out/ulltia_buffer_ports.tcl
set inny [lindex [lsearch -index 0 -inline $ports INN] 3]
set xL1 [expr {$cx0 - $vch}]
set xL0 [expr {$xL1 - $bw}]
set yB0 [expr {[py ulltia_core OUTN] - $bh + $inny}]
set yR0 [expr {$yB0 + $bh + $hch}]
leaf ulltia_buffer $xL0 $yB0 1
leaf ulltia_bias [expr {$xL1 - $sw}] $yR0 1
leaf ulltia_range $xL0 $yR0 1

# ring: VSS on metal3, VDD on metal4, one over the other
set rx0 [expr {$xL0 - $gap}]
set rx1 [expr {$cx1 + $gap}]
set ry0 [expr {$yB0 - $gap}]
set ry1 [expr {$cy1 + $gap}]
foreach m {metal3 metal4} {
    rect $m [expr {$rx0 - $ringw}] [expr {$ry0 - $ringw}] [expr {$rx1 + $ringw}] $ry0
    rect $m [expr {$rx0 - $ringw}] $ry1 [expr {$rx1 + $ringw}] [expr {$ry1 + $ringw}]
    rect $m [expr {$rx0 - $ringw}] $ry0 $rx0 $ry1
    rect $m $rx1 $ry0 [expr {$rx1 + $ringw}] $ry1
}

# vertical channel tracks, from the core outward
set xRB [expr {$cx0 - 0.8}]
set xRA [expr {$xRB - $tk}]
set xBF [expr {$xRA - $tk}]

# in: straight down to the south edge, bg joined to it
set xIN [px ulltia_core IN]
vw metal2 $xIN [py ulltia_core IN] [expr {$ry0 - $ringw + 0.15}]
via {via2} $xIN [py ulltia_core BG]

# outn: core to buffer across the vertical channel
hw metal2 [py ulltia_core OUTN] [px ulltia_buffer INN] [px ulltia_core OUTN]

# ibf: bias's east edge, down the vertical channel, under the core to vbf
set yBF [expr {$cy0 - $tk}]
hw metal2 [py ulltia_bias IBF] [px ulltia_bias IBF] $xBF
via {via2} $xBF [py ulltia_bias IBF]
vw metal3 $xBF [py ulltia_bias IBF] $yBF
via {via2} $xBF $yBF
hw metal2 $yBF $xBF [px ulltia_core VBF]
via {via2 via3} [px ulltia_core VBF] $yBF
vw metal4 [px ulltia_core VBF] $yBF [py ulltia_core VBF]

# horizontal channel: ibn, ics (metal2) and rangeb (metal4) from the buffer up
set yIBN [expr {$yB0 + $bh + 0.9}]
set yICS [expr {$yIBN + $tk}]
set yRBh [expr {$yICS + $tk}]
set xn [px ulltia_bias IBN]
vw metal2 $xn $yR0 [expr {$yR0 - 0.5}]
via {via2} $xn [expr {$yR0 - 0.5}]
vw metal3 $xn [expr {$yR0 - 0.5}] $yIBN
via {via2} $xn $yIBN
hw metal2 $yIBN $xn [px ulltia_buffer IBN]
vw metal2 [px ulltia_buffer IBN] $yIBN [py ulltia_buffer IBN]
set xs [px ulltia_bias ICS]
vw metal2 $xs $yR0 $yICS
hw metal2 $yICS $xs [px ulltia_buffer ICS]
vw metal2 [px ulltia_buffer ICS] $yICS [py ulltia_buffer ICS]

# rangeb: core's west edge, up the vertical channel, along the horizontal one to buffer and range
hw metal1 [py ulltia_core RANGEB] $xRB [px ulltia_core RANGEB]
via $up3 $xRB [py ulltia_core RANGEB]
vw metal3 $xRB [py ulltia_core RANGEB] $yRBh
via {via3} $xRB $yRBh
hw metal4 $yRBh [px ulltia_buffer RANGEB] $xRB
foreach c {ulltia_buffer ulltia_range} {
    set x [px $c RANGEB]
    via {via2 via3} $x $yRBh
    vw metal2 $x $yRBh [py $c RANGEB]
}

# range: core's west edge, up the vertical channel, over the bias row in metal5 to the range cell
set yRAh [expr {$yR0 + $rh + 1.7}]    ;# clear of the range cell's VSS rail
hw metal1 [py ulltia_core RANGE] $xRA [px ulltia_core RANGE]
via $up3 $xRA [py ulltia_core RANGE]
vw metal3 $xRA [py ulltia_core RANGE] $yRAh
via {via3 via4} $xRA $yRAh
set xr [px ulltia_range RANGE]
hw metal5 $yRAh $xr $xRA 0.4
via {via2 via3 via4} $xr $yRAh
vw metal2 $xr [py ulltia_range RANGE] [expr {$ry1 + $ringw - 0.15}]

# ibias: bias's north edge to the north edge
set xib [px ulltia_bias IBIAS]
vw metal2 $xib [py ulltia_bias IBIAS] [expr {$ry1 + $ringw - 0.15}]

# out: buffer's west edge to the west edge
hw metal2 [py ulltia_buffer OUT] [expr {$rx0 - $ringw + 0.15}] [px ulltia_buffer OUT]

# supplies to the ring
set yBt [expr {$yB0 + $bh}]
set yRt [expr {$yR0 + $sh}]
# buffer: its west rails down to the south side
vw metal3 [expr {$xL0 + 0.4}] $yB0 $ry0 0.8
vw metal4 [expr {$xL0 + 1.6}] $yB0 $ry0 0.8
# core: its rails east to the east side
hw metal3 [py ulltia_core VSS] $cx1 $rx1 0.8
hw metal4 [py ulltia_core VDD] $cx1 $rx1 0.8
# bias: vss rail and the west vdd strap up to the north side
vw metal3 [expr {$xL1 - $sw + 8.0}] $yRt $ry1 0.8
vw metal4 [expr {$xL1 - $sw + 0.4}] [expr {$yRt - 10.75}] $ry1 0.8
# range: vss rail up to the north side, vdd rail west to the west side
vw metal3 [expr {$xL0 + 3.0}] [expr {$yR0 + $rh}] $ry1 0.8
hw metal4 [expr {$yR0 + 0.4}] $rx0 $xL0 0.8

# pins, each on its own metal at the edge
set ports {}
port IN metal2 $xIN [expr {$ry0 - $ringw + 0.3}]
port OUT metal2 [expr {$rx0 - $ringw + 0.3}] [py ulltia_buffer OUT]
port RANGE metal2 $xr [expr {$ry1 + $ringw - 0.3}]
port IBIAS metal2 $xib [expr {$ry1 + $ringw - 0.3}]
port VSS metal3 [expr {$rx0 - $ringw / 2.0}] [expr {$ry1 + $ringw / 2.0}]
port VDD metal4 [expr {$rx0 - $ringw / 2.0}] [expr {$ry1 + $ringw / 2.0}]
foreach p $ports {
    lassign $p name layer x y
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    paint $layer
    label $name c $layer
}

select top cell
puts "ulltia: bounding box [box values] um"
gds write $out/ulltia.gds
puts "ulltia layout: assembled"
quit -noprompt
