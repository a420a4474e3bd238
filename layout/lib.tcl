# procs shared by the leaf layout scripts; each script sets cell before sourcing this file

set out build/layout
set top ${cell}_drawn

# generator geometry (the kit's sg13g2 generators, read from their output)
proc g {v} { expr {round($v * 200) / 200.0} }
proc pitch {d} { expr {[dict get $d l] + 0.38} }
proc wf {d} { expr {double([dict get $d w]) / [dict get $d nf]} }
proc half {d} { expr {[dict get $d nf] * [pitch $d] / 2.0} }
proc col {d x k} { expr {$x + ($k - [dict get $d nf] / 2.0) * [pitch $d]} }
proc ring {d} { expr {[half $d] + 0.66} }
proc well {d} { expr {[half $d] + 1.28} }
proc rring {r} { expr {[dict get $r w] / 2.0 + 0.71} }
proc rpad {r} { expr {[dict get $r l] / 2.0 + 0.24} }

# dc paths: the kit's current limits (SG13G2 Process Specification, section 2.15, 11 years at
# 105 C) held at half, sheet and cut resistance from sections 2.13-2.14. A wire carries its width
# times the layer's mA/um, or the narrow allowance up to w0.
set margin 2.0
set jmax {metal1 {0.36 1.0} metal2 {0.3 2.0} metal3 {0.3 2.0} metal4 {0.3 2.0} metal5 {0.3 2.0}}
set icut 0.4
set rsq  {metal1 0.11 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088}
set rcut 9.0
proc imax {layer w} {
    lassign [dict get $::jmax $layer] w0 j
    expr {$j * max($w, $w0) / $::margin}
}
# cuts that Magic puts in a via box (cifout: 0.19 um squares, 0.22 apart, 0.29 once both sides
# reach 1.42 um)
proc cuts {w h} {
    set sp [expr {min($w, $h) >= 1.42 ? 0.29 : 0.22}]
    set n 1
    foreach d [list $w $h] { set n [expr {$n * max(1, int(($d - 0.01 + $sp) / (0.19 + $sp) + 1e-6))}] }
    return $n
}
# path NAME MA: what hw, vw and via draw from here on carries MA (0: a signal node, its resistance
# logged only); a wire under the limit or a layer change with fewer than two cuts is an error
set path ""
set pathI 0
set plog {}
set bad 0
proc path {name {mA 0}} { set ::path $name; set ::pathI $mA }
proc endpath {} { set ::path ""; set ::pathI 0 }
# a share of the path's current, for the wires of one branch
proc share {mA body} {
    set i $::pathI
    set ::pathI $mA
    uplevel 1 $body
    set ::pathI $i
}
proc logel {kind layer n r lim} {
    if {$::path eq ""} return
    lappend ::plog [list $::path $kind $layer $n $r $::pathI $lim]
    if {$::pathI > $lim + 1e-9} {
        puts "error: $::cell path $::path: $kind on $layer ($n) carries $::pathI mA, limit [format %.3f $lim] mA"
        incr ::bad
    }
}

# wires
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc wire {layer len w} {
    if {$::path eq "" || ![dict exists $::rsq $layer]} return
    set sq [expr {$len / $w}]
    logel wire $layer [format "%.2f x %.2f um" $len $w] [expr {$sq * [dict get $::rsq $layer]}] [imax $layer $w]
}
proc hw {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1,$x2) - $w/2}] [expr {$y - $w/2}] [expr {max($x1,$x2) + $w/2}] [expr {$y + $w/2}]
    wire $layer [expr {abs($x2 - $x1)}] $w
}
proc vw {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w/2}] [expr {min($y1,$y2) - $w/2}] [expr {$x + $w/2}] [expr {max($y1,$y2) + $w/2}]
    wire $layer [expr {abs($y2 - $y1)}] $w
}
# a plate from x1 to x2 and y1 to y2 whose current runs along x (hbox) or y (vbox)
proc hbox {layer x1 x2 y1 y2} {
    rect $layer $x1 $y1 $x2 $y2
    wire $layer [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]
}
proc vbox {layer x1 x2 y1 y2} {
    rect $layer $x1 $y1 $x2 $y2
    wire $layer [expr {abs($y2 - $y1)}] [expr {abs($x2 - $x1)}]
}
# a via box s wide and h high (h defaults to s) for each layer change
proc via {layers x y {s 0.4} {h ""}} {
    if {$h eq ""} { set h $s }
    foreach v $layers {
        rect $v [expr {$x - $s/2}] [expr {$y - $h/2}] [expr {$x + $s/2}] [expr {$y + $h/2}]
        if {$::path ne "" && [string match via\[1-4\] $v]} {
            set n [cuts $s $h]
            set lim [expr {$n * $::icut / $::margin}]
            if {$::pathI > 0 && $n < 2} {
                puts "error: $::cell path $::path: $v at ([g $x], [g $y]) is a single cut"
                incr ::bad
            }
            logel via $v "$n cuts" [expr {$::rcut / $n}] $lim
        }
    }
}
# the least via box side that holds n cuts in a row (Via1 wants 0.1 um more: V1.c1)
proc vlen {n} { expr {$n >= 3 ? 0.48 * $n - 0.28 : 0.41 * $n - 0.21} }
set up2 {via1}
set up3 {via1 via2}

# ports, and the nets that guard rings must reach
set ports {}
set nets {}
set ties {}
proc port {name layer x y} {
    lappend ::ports [list $name $layer [g $x] [g $y]]
    lappend ::nets [list $name $layer [g $x] [g $y]]
}
proc netpoint {name layer x y} { lappend ::nets [list $name $layer [g $x] [g $y]] }
proc tie {name layer x y net} { lappend ::ties [list $name $layer [g $x] [g $y] $net] }

# devices: the generator draws each into a cell of its own, centred at (x, y)
# mos rings are contacted on the left and right only, so that gates leave through top and bottom
set mosopt {guard 1 full_metal 0 gtc 0 gbc 0 viagate 0 conn_gates 1 doports 0}
set viaends {viadrn +20 viasrc -20}
set resopt {bar 0 guard 1 full_metal 0 glc 1 grc 1 gtc 0 gbc 0 doports 0}
set resistors {}
proc device {name gen x y params} {
    set name ${::cell}_$name
    load $name -silent
    box 0 0 0 0
    sg13g2::${gen}_draw [dict merge [sg13g2::${gen}_defaults] $params]
    load $::top -silent
    getcell $name child 0 0 parent [g $x]um [g $y]um
}
# in a path: a contact row across w um holds (w + 0.04) / 0.34 contacts (the generators' 0.16 um
# cuts 0.18 apart); a column carries two fingers' share, a resistor's head and body the whole
set icont 0.3
set jbody {rppd 1.2 rhigh 0.6}
proc contacts {what w mA} {
    if {$::path eq "" || $mA <= 0} return
    set n [expr {int(($w + 0.04) / 0.34 + 1e-6)}]
    logel contact cont "$n, $what" [expr {17.0 / $n}] [expr {$n * $::icont / $::margin}]
}
proc mos {name gen d x y {more {}}} {
    device $name $gen $x $y [dict merge $::mosopt [list w [wf $d] l [dict get $d l] nf [dict get $d nf]] $more]
    set nf [dict get $d nf]
    share [expr {$nf > 1 ? 2.0 * $::pathI / $nf : $::pathI}] { contacts "a column of $name" [wf $d] $::pathI }
}
proc res {name gen r x y {more {}}} {
    device $name $gen $x $y [dict merge $::resopt [list w [dict get $r w] l [dict get $r l]] $more]
    lappend ::resistors [list $gen [g $x] [g $y] [dict get $r w] [dict get $r l]]
    if {$::path ne "" && $::pathI > 0} {
        contacts "a head of $name" [dict get $r w] $::pathI
        logel body $gen "$name, [dict get $r w] um" 0.0 [expr {[dict get $::jbody $gen] * [dict get $r w] / $::margin}]
    }
}
# a dummy resistor: heads without vias, both on its own ring's left side in metal1
proc rdummy {name gen r x y} {
    res $name $gen $r $x $y {vias 0}
    foreach s {-1 1} {
        hw metal1 [expr {$y + $s * [rpad $r]}] [rringx $r $x -1] $x
    }
}
proc mim {name x y c} { device $name cap_cmim $x $y [dict merge {doports 0} $c] }

# source (even) or drain (odd) columns of a mos at x, y run to a metal2 strap at ys
# (in a path, a column carries two fingers' share, the strap the whole)
proc tostrap {d x y ys parity} {
    set e [expr {[wf $d] / 2.0 - 0.03}]
    set yc [expr {$ys > $y ? $y + $e : $y - $e}]
    set nf [dict get $d nf]
    share [expr {$nf > 1 ? 2.0 * $::pathI / $nf : $::pathI}] {
        for {set k $parity} {$k <= $nf} {incr k 2} {
            vw metal2 [col $d $x $k] $yc $ys 0.2
        }
    }
    hw metal2 $ys [col $d $x $parity] [col $d $x [expr {$nf - ($nf - $parity) % 2}]]
}
# a metal1 stub from a gate strip at ys out to y2
proc stub {x ys y2} {
    set d [expr {$y2 > $ys ? 0.15 : -0.15}]
    rect metal1 [expr {$x - 0.15}] $ys [expr {$x + 0.15}] [expr {$y2 + $d}]
}
proc strip {d y side} { expr {$y + $side * ([wf $d] / 2.0 + 0.22)} }
proc gate {d x y side k y2} {
    set xg [expr {[col $d $x $k] + [pitch $d] / 2.0}]
    stub $xg [strip $d $y $side] $y2
    return $xg
}
# the left (-1) or right (+1) side of a mos ring, where its contacts are
proc ringx {d x side} { expr {$x + $side * ([half $d] + 0.51)} }
proc rringx {r x side} { expr {$x + $side * ([dict get $r w] / 2.0 + 0.56)} }

# the selection box of the net under a point, followed in metal and vias only: the substrate and
# the wells are not followed, so a ring that reaches its rail only through them shows apart
proc netbox {flat layer x y} {
    load $flat -silent
    box [g [expr {$x - 0.02}]]um [g [expr {$y - 0.02}]]um [g [expr {$x + 0.02}]]um [g [expr {$y + 0.02}]]um
    select clear
    # a point may fall on one of the layer's contacts
    set with {metal1 allcont,via1 metal2 via1,via2 metal3 via2,via3 metal4 via3,via4 metal5 via4,via5}
    select area $layer,[dict get $with $layer]
    # nothing of the layer at the point (a contact there): no net, so the check fails, rather than
    # following whatever lies over it
    if {[llength [lindex [what -list] 0]] == 0} { return "" }
    select net
    set b [select bbox]
    select clear
    return $b
}

# the paths' log: build/layout/CELL_paths.txt, every element, and one line a path
proc paths {} {
    global out cell
    set f [open $out/${cell}_paths.txt w]
    foreach p [lsort -unique [lmap e $::plog {lindex $e 0}]] {
        set r 0.0
        set m ""
        foreach e [lsearch -all -inline -index 0 $::plog $p] {
            lassign $e - kind layer n re i lim
            set r [expr {$r + $re}]
            puts $f [format "%-12s %-5s %-7s %-18s %8.3f ohm %7.3f mA  limit %7.3f mA" $p $kind $layer $n $re $i $lim]
            if {$i > 0} { set q [expr {$lim * $::margin / $i}]; if {$m eq "" || $q < $m} { set m $q } }
        }
        set line [format "%s path %s: %.2f ohm in series" $cell $p $r]
        if {$m ne ""} { append line [format ", at least %.2f times under the kit's limit" $m] }
        puts $line
        puts $f $line
    }
    close $f
}

# out: the drawn gds, the resistor bodies for extblock.tcl, the ports for assemble.tcl, and the
# ring check; the done line is printed only when every ring reaches its net
proc finish {} {
    global out top cell ports resistors ties nets
    file mkdir $out
    load $top -silent
    select top cell
    puts "$cell: bounding box [box values] um"
    gds write $out/$top.gds
    set f [open $out/${cell}_res.tcl w]
    puts $f "set resistors [list $resistors]"
    close $f
    set f [open $out/${cell}_ports.tcl w]
    puts $f "set ports [list $ports]"
    close $f
    flatten ${cell}_flat
    set bad 0
    foreach t $ties {
        lassign $t name layer x y net
        set i [lsearch -index 0 $nets $net]
        if {$i < 0} { puts "error: $cell ring $name: no point of net $net"; incr bad; continue }
        lassign [lindex $nets $i] - nl nx ny
        set a [netbox ${cell}_flat $layer $x $y]
        set b [netbox ${cell}_flat $nl $nx $ny]
        if {$a eq "" || $a ne $b} {
            puts "error: $cell ring $name does not reach $net in metal"
            incr bad
        } else {
            puts "$cell ring $name: $net"
        }
    }
    paths
    if {$::bad > 0} { puts "error: $cell: $::bad wire(s) or via(s) under the density rule" }
    if {$bad == 0 && $::bad == 0 && [llength $ties] > 0} { puts "$cell layout: drawn" }
    quit -noprompt
}
