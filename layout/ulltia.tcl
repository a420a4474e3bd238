set cell ulltia
source layout/lib.tcl
gds readonly true
foreach c {ulltia_core ulltia_buffer ulltia_bias ulltia_range ulltia_decap} {
    gds read $out/$c.gds
}
load ulltia -silent
drc off

# pitches
set gap   2.0       ;# leaf to leaf, leaf to ring
set vch   3.8       ;# vertical channel, core to the left column
set hch   4.0       ;# horizontal channel, buffer to the bias row
set ringn 3.0       ;# ring, north and east sides
set rings 6.0       ;# ring, south and west sides: every supply current meets the pins there
set tk    1.0       ;# track pitch in a channel
set inw   2.9       ;# IN, as wide as the core's way down
set bsx0  22.0      ;# buffer's supply strips in its own x: the west one's east edge,
set bsx2  72.0      ;# the east one's west edge,
set bsx1  94.1      ;# and its east edge
set dcp   0.6       ;# decoupling cell to cell

# worst dc currents (mA), five corners, both ranges
set i_buf_vss 2.85
set i_buf_vdd 2.52
set i_core    1.95
set i_bias    0.45
set i_range   0.35
set i_all     [expr {$i_buf_vss + $i_core + $i_bias + $i_range}]
set i_ics     0.225
set i_ibn     0.113
set i_ibf     0.054
set i_ibias   0.053
set i_rng     0.015
set i_in      0.03

# leaves: size from the gds, ports from the drawing run; a flipped leaf mirrors about its top edge
proc size {c} {
    load $c -silent
    select top cell
    set b [box values]
    load ulltia -silent
    return $b
}
proc leaf {c x y {flip 0} {id ""}} {
    global out pins
    lassign [size $c] x0 y0 x1 y1
    set h [expr {$y1 - $y0}]
    source $out/${c}_ports.tcl
    set n [expr {$id eq "" ? $c : $id}]
    if {$flip} {
        getcell $c v child 0 0 parent [g $x]um [g [expr {$y + $h}]]um
    } else {
        getcell $c child 0 0 parent [g $x]um [g $y]um
    }
    foreach p $ports {
        lassign $p pn l px py
        dict set pins $n $pn [list $l [expr {$x + $px}] [expr {$flip ? $y + $h - $py : $y + $py}]]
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
lassign [size ulltia_decap] - - dw dh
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

# decoupling along the south side: one cell between the buffer's two supply strips, two east of
# them, one east of IN
set xIN [px ulltia_core IN]
set xnw [expr {$xIN - $inw / 2.0 - 1.0 - $ringn}]
set xne [expr {$xIN + $inw / 2.0 + 1.0 + $ringn}]
set xdc [list [expr {$xL0 + $bsx0 + 0.5}] [expr {$xL0 + $bsx1 + 0.6}]]
lappend xdc [expr {[lindex $xdc 1] + $dw + $dcp}] [expr {$xne + $gap}]
set yDc [expr {$yB0 - $gap - $dh}]
set k 0
foreach x $xdc {
    incr k
    leaf ulltia_decap $x $yDc 0 dc$k
}
if {[lindex $xdc 2] + $dw > $xnw - $gap || [lindex $xdc 3] + $dw > $cx1} {
    puts "error: ulltia: the decoupling cells do not fit beside IN"
    incr ::bad
}

# ring: VSS on metal3, VDD on metal4, one over the other; round the decoupling row, and up round
# a slot where IN leaves (its south side climbs to just under the core there)
set rx0 [expr {$xL0 - $gap}]
set rx1 [expr {$cx1 + $gap}]
set ry0 $yDc
set ryc [expr {$cy0 - $gap}]
set ry1 [expr {max($cy1, $yR0 + $rh, $yR0 + $sh) + $gap}]
path ring $i_all
foreach m {metal3 metal4} {
    hbox $m [expr {$rx0 - $rings}] $xnw [expr {$ry0 - $rings}] $ry0
    vbox $m [expr {$rx0 - $rings}] $rx0 [expr {$ry0 - $rings}] [expr {$ry1 + $ringn}]
}
share $i_core {
    foreach m {metal3 metal4} {
        vbox $m $xnw [expr {$xnw + $ringn}] [expr {$ry0 - $rings}] $ryc
        hbox $m $xnw $xne [expr {$ryc - $ringn}] $ryc
        vbox $m [expr {$xne - $ringn}] $xne [expr {$ry0 - $rings}] $ryc
        hbox $m [expr {$xne - $ringn}] [expr {$rx1 + $ringn}] [expr {$ry0 - $rings}] $ry0
        hbox $m [expr {$rx0 - $rings}] [expr {$rx1 + $ringn}] $ry1 [expr {$ry1 + $ringn}]
        vbox $m $rx1 [expr {$rx1 + $ringn}] [expr {$ry0 - $rings}] [expr {$ry1 + $ringn}]
    }
}
endpath

# each cell's vdd rail down to the ring at both ends (the first two's west ends joined to the
# buffer's strips beside them); its vss rail lies on the ring
foreach x $xdc xw [list [expr {$xL0 + $bsx0 - 0.1}] [expr {$xL0 + $bsx1 - 0.1}] "" ""] {
    if {$xw eq ""} { set xw $x }
    vbox metal4 $xw [expr {$x + 0.8}] [expr {$ry0 - 1.0}] [expr {$yDc + $dh}]
    vbox metal4 [expr {$x + $dw - 0.8}] [expr {$x + $dw}] [expr {$ry0 - 1.0}] [expr {$yDc + $dh}]
}

# in: core across the ring to the slot's head in Metal2; bg joined to it
path IN $i_in
vbox metal2 [expr {$xIN - $inw / 2.0}] [expr {$xIN + $inw / 2.0}] [expr {$ryc - $ringn + 0.15}] [py ulltia_core IN]
endpath
via {via2} $xIN [py ulltia_core BG] 0.81 0.4

# vertical channel tracks, from the core outward
set xRB [expr {$cx0 - 0.8}]
set xRA [expr {$xRB - $tk}]
set xBF [expr {$xRA - $tk}]

# outn: core to buffer across the vertical channel
path OUTN 0
hw metal2 [py ulltia_core OUTN] [px ulltia_buffer INN] [px ulltia_core OUTN]
endpath

# ibf: bias's east edge, down the vertical channel, under the core to vbf
set yBF [expr {$cy0 - $tk}]
path IBF $i_ibf
hw metal2 [py ulltia_bias IBF] [px ulltia_bias IBF] $xBF
via {via2} $xBF [py ulltia_bias IBF] 0.4 [vlen 2]
vw metal3 $xBF [py ulltia_bias IBF] $yBF
via {via2} $xBF $yBF 0.4 [vlen 2]
hw metal2 $yBF $xBF [px ulltia_core VBF]
via {via2 via3} [px ulltia_core VBF] $yBF [vlen 2] 0.4
vw metal4 [px ulltia_core VBF] $yBF [py ulltia_core VBF]
endpath

# horizontal channel: ibn, ics (metal2) and rangeb (metal4) from the buffer up
set yIBN [expr {$yB0 + $bh + 0.9}]
set yICS [expr {$yIBN + $tk}]
set yRBh [expr {$yICS + $tk}]
set xn [px ulltia_bias IBN]
path IBN $i_ibn
vw metal2 $xn $yR0 [expr {$yR0 - 0.5}] 0.4
via {via2} $xn [expr {$yR0 - 0.5}] 0.4 [vlen 2]
vw metal3 $xn [expr {$yR0 - 0.5}] $yIBN
via {via2} $xn $yIBN 0.4 [vlen 2]
hw metal2 $yIBN $xn [px ulltia_buffer IBN]
vw metal2 [px ulltia_buffer IBN] $yIBN [py ulltia_buffer IBN]
endpath
set xs [px ulltia_bias ICS]
path ICS $i_ics
vw metal2 $xs $yR0 $yICS 0.4
hw metal2 $yICS $xs [px ulltia_buffer ICS]
vw metal2 [px ulltia_buffer ICS] $yICS [py ulltia_buffer ICS]
endpath

# rangeb: core's west edge, up the vertical channel, along the horizontal one to buffer and range
path RANGEB 0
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
endpath

# range: core's west edge, up the vertical channel, over the bias row in metal5 to the range cell
set yRAh [expr {$yR0 + $rh + 1.7}]
set xr [px ulltia_range RANGE]
path RANGE $i_rng
vw metal2 $xr [py ulltia_range RANGE] [expr {$ry1 + $ringn - 0.15}]
endpath
hw metal1 [py ulltia_core RANGE] $xRA [px ulltia_core RANGE]
via $up3 $xRA [py ulltia_core RANGE]
vw metal3 $xRA [py ulltia_core RANGE] $yRAh
via {via3 via4} $xRA $yRAh
hw metal5 $yRAh $xr $xRA 0.4
via {via2 via3 via4} $xr $yRAh

# ibias: bias's north edge to the north edge
set xib [px ulltia_bias IBIAS]
path IBIAS $i_ibias
vw metal2 $xib [py ulltia_bias IBIAS] [expr {$ry1 + $ringn - 0.15}]
endpath

# out: buffer's west edge to the west edge
path OUT 0
hw metal2 [py ulltia_buffer OUT] [expr {$rx0 - $rings + 0.15}] [px ulltia_buffer OUT]
endpath

# supplies to the ring
set yBt [expr {$yB0 + $bh}]
set yRt [expr {$yR0 + $sh}]
# buffer: its planes (VSS Metal3, VDD Metal4) leave its south edge as it stands here in two strips,
# each straight down to the ring either side of a decoupling cell, and its west edge onto the ring
foreach {net m x0} [list VSS metal3 0 VDD metal4 1.2] {
    path $net.buf [expr {$net eq "VSS" ? $i_buf_vss : $i_buf_vdd}]
    foreach {a b} [list $x0 $bsx0 $bsx2 $bsx1] {
        vbox $m [expr {$xL0 + $a}] [expr {$xL0 + $b}] [expr {$ry0 - 1.0}] [expr {$yB0 + 1.0}]
    }
    endpath
}
# and the VSS plane's west edge onto the ring (VDD not: the buffer's VSS vias stand at its west edge)
path VSS.buf.w 0
hbox metal3 [expr {$rx0 - 1.0}] [expr {$xL0 + 0.5}] [expr {$yB0 + 10.0}] [expr {$yB0 + 22.0}]
endpath
# core: its rails east to the east side
path VSS.core $i_core
hw metal3 [py ulltia_core VSS] $cx1 $rx1 2.0
endpath
path VDD.core $i_core
hw metal4 [py ulltia_core VDD] $cx1 $rx1 2.0
endpath
# bias: vss rail and the west vdd strap up to the north side
path VSS.bias $i_bias
vw metal3 [expr {$xL1 - $sw + 8.0}] $yRt $ry1 0.8
endpath
path VDD.bias $i_bias
vw metal4 [expr {$xL1 - $sw + 0.4}] [expr {$yRt - 10.75}] $ry1 0.8
endpath
# range: vss rail up to the north side, vdd rail west to the west side
path VSS.range $i_range
vw metal3 [expr {$xL0 + 3.0}] [expr {$yR0 + $rh}] $ry1 0.8
endpath
path VDD.range $i_range
hw metal4 [expr {$yR0 + 0.4}] $rx0 $xL0 0.8
endpath

# pins, each on its own metal at the edge; the supplies at the south-west corner
set ports {}
port IN metal2 $xIN [expr {$ryc - $ringn + 0.3}]
port OUT metal2 [expr {$rx0 - $rings + 0.3}] [py ulltia_buffer OUT]
port RANGE metal2 $xr [expr {$ry1 + $ringn - 0.3}]
port IBIAS metal2 $xib [expr {$ry1 + $ringn - 0.3}]
port VSS metal3 [expr {$rx0 - $rings / 2.0}] [expr {$ry0 - $rings / 2.0}]
port VDD metal4 [expr {$rx0 - $rings / 2.0}] [expr {$ry0 - $rings / 2.0}]
foreach p $ports {
    lassign $p name layer x y
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    paint $layer
    label $name c $layer
}

paths
select top cell
puts "ulltia: bounding box [box values] um"
gds write $out/ulltia.gds
if {$::bad == 0} { puts "ulltia layout: assembled" } else { puts "error: ulltia: $::bad wire(s) or via(s) under the density rule" }
quit -noprompt
