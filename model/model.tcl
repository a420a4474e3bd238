# the model's fit, its runs in Icarus and the waveform comparison (doc/model.md), sourced by
# model/bench.tcl, model/eye.tcl and tests/model.test

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable fref 100e6
    variable fnorm 1e9
    # The fit's span: down to |H| = |ZT0| / 2 (6 dB).
    variable span_db 6.0
    # The parameters of model/ulltia.sv, per range.
    variable names {ZT0 F0 Q FHP TD VOUT}
}
source [file join $model::here .. meas raw.tcl]
source [file join $model::here .. meas ac.tcl]

# Complex helpers on {re im} pairs.
proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "a division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# The product of two complex responses on one frequency grid: F1 Z1 F2 Z2 (lists of Hz and
# {re im}); an error when the grids differ.
proc model::product {f1 z1 f2 z2} {
    if {[llength $f1] != [llength $z1] || [llength $f2] != [llength $z2]} {
        error "a response whose frequencies and values differ in number"
    }
    if {[llength $f1] != [llength $f2]} {
        error "the block responses have [llength $f1] and [llength $f2] points"
    }
    foreach a $f1 b $f2 {
        if {abs($a - $b) > 1e-9 * abs($a)} {
            error "the block responses' frequencies differ ($a and $b Hz)"
        }
    }
    return [lmap a $z1 b $z2 {model::cmul $a $b}]
}

# ZT0 (signed, ohm) of the complex response Z on frequencies F.
proc model::zt0 {f z} {
    variable fref
    set mag [lmap v $z {expr {hypot([lindex $v 0], [lindex $v 1])}}]
    set m [ac::zt_at $f $mag $fref]
    set best 0
    set gap {}
    set i 0
    foreach x $f {
        set d [expr {abs(log($x / $fref))}]
        if {$gap eq "" || $d < $gap} {
            set gap $d
            set best $i
        }
        incr i
    }
    lassign [lindex $z $best] re im
    if {abs($re) < hypot($re, $im) / 2.0} {
        error [format "the response at %.4g Hz is too far from real (phase %.1f deg) to give ZT0 a sign" \
            [lindex $f $best] [expr {atan2($im, $re) * 180.0 / acos(-1)}]]
    }
    return [expr {$re > 0 ? $m : -$m}]
}

# The fit's span on ascending frequencies F with |H| = MAG: the indices {i0 i1} of the first point
# at or above 100 MHz and of the first after it where |H| has fallen span_db below |ZT0|.
proc model::span {f mag zt0} {
    variable fref
    variable span_db
    set floor [expr {abs($zt0) * pow(10.0, -$span_db / 20.0)}]
    set i0 {}
    set i 0
    foreach x $f m $mag {
        if {$x >= $fref * (1.0 - 1e-9)} {
            if {$i0 eq ""} {
                set i0 $i
            }
            if {$m < $floor} {
                break
            }
        }
        incr i
    }
    if {$i0 eq "" || $i >= [llength $f]} {
        error "|Zt| never falls $span_db dB below ZT0 within the sweep"
    }
    set n [expr {$i - $i0 + 1}]
    if {$n < 4} {
        error "only $n sweep point(s) from [expr {$fref / 1e6}] MHz to the $span_db dB fall: no pole pair to fit"
    }
    return [list $i0 $i]
}

# The pole pair {F0 Q} that fits |Z| (ohm) on frequencies F, given ZT0.
proc model::pair {f mag zt0} {
    variable fnorm
    lassign [ac::ascending $f $mag] f mag
    lassign [model::span $f $mag $zt0] i0 i1
    # sums of the normal equations of y = a u + b u^2
    set suu 0.0; set suuu 0.0; set suuuu 0.0; set suy 0.0; set suuy 0.0
    foreach x [lrange $f $i0 $i1] m [lrange $mag $i0 $i1] {
        set u [expr {($x / $fnorm) ** 2}]
        set y [expr {($zt0 / $m) ** 2 - 1.0}]
        set suu [expr {$suu + $u * $u}]
        set suuu [expr {$suuu + $u * $u * $u}]
        set suuuu [expr {$suuuu + $u * $u * $u * $u}]
        set suy [expr {$suy + $u * $y}]
        set suuy [expr {$suuy + $u * $u * $y}]
    }
    set det [expr {$suu * $suuuu - $suuu * $suuu}]
    if {$det <= 0} {
        error "the pole pair's normal equations are singular"
    }
    set a [expr {($suy * $suuuu - $suuy * $suuu) / $det}]
    set b [expr {($suu * $suuy - $suuu * $suy) / $det}]
    if {$b <= 0} {
        error "no pole pair fits: the x^4 term comes out as $b"
    }
    set f0 [expr {$fnorm * pow($b, -0.25)}]
    set iq2 [expr {$a * ($f0 / $fnorm) ** 2 + 2.0}]
    if {$iq2 <= 0} {
        error "no pole pair fits: 1/Q^2 comes out as $iq2"
    }
    return [list $f0 [expr {1.0 / sqrt($iq2)}]]
}

# The model's continuous-time response at frequencies F for one range's parameters P (a dict of
# ZT0 F0 Q FHP, and TD, taken as 0 when absent): ZT0 e^(-s TD) s / (s + wl) w0^2 / (s^2 + s w0/Q +
# w0^2), as {re im} pairs.
proc model::response {p f} {
    set zt0 [dict get $p ZT0]
    set f0 [dict get $p F0]
    set q [dict get $p Q]
    set fhp [dict get $p FHP]
    set td [expr {[dict exists $p TD] ? [dict get $p TD] : 0.0}]
    set pi [expr {acos(-1)}]
    set out {}
    foreach x $f {
        set u [expr {$x / $f0}]
        set h [model::cdiv [list $zt0 0.0] [list [expr {1.0 - $u * $u}] [expr {$u / $q}]]]
        set v [expr {$x / $fhp}]
        set h [model::cmul $h [list [expr {$v * $v / (1.0 + $v * $v)}] [expr {$v / (1.0 + $v * $v)}]]]
        set a [expr {-2.0 * $pi * $x * $td}]
        lappend out [model::cmul $h [list [expr {cos($a)}] [expr {sin($a)}]]]
    }
    return $out
}

# The delay TD (s) of the transistors' complex response H on ascending frequencies F against the
# model without delay (parameters P): the least-squares slope of the phase of H / model against
# w, through the origin, over the pole pair's span; the phase unwrapped from 100 MHz up.
proc model::delay {f h p} {
    if {[llength $f] != [llength $h]} {
        error "a response whose frequencies and values differ in number"
    }
    set prev {}
    foreach x $f {
        if {$prev ne "" && !($x > $prev)} {
            error "the frequencies are not ascending (at $x Hz)"
        }
        set prev $x
    }
    set mag [lmap v $h {expr {hypot([lindex $v 0], [lindex $v 1])}}]
    lassign [model::span $f $mag [dict get $p ZT0]] i0 i1
    set fs [lrange $f $i0 $i1]
    set m [model::response [dict remove $p TD] $fs]
    set pi [expr {acos(-1)}]
    set sww 0.0
    set swp 0.0
    set last {}
    foreach x $fs v [lrange $h $i0 $i1] w $m {
        lassign [model::cdiv $v $w] re im
        set ph [expr {atan2($im, $re)}]
        if {$last eq ""} {
            if {abs($ph) > $pi / 2.0} {
                error [format "the transistors' phase at %.4g Hz is %.0f deg off the model's: no delay fits" \
                    $x [expr {$ph * 180.0 / $pi}]]
            }
        } else {
            set ph [expr {$ph - 2.0 * $pi * round(($ph - $last) / (2.0 * $pi))}]
        }
        set last $ph
        set w [expr {2.0 * $pi * $x}]
        set sww [expr {$sww + $w * $w}]
        set swp [expr {$swp + $w * $ph}]
    }
    set td [expr {-$swp / $sww}]
    # a lead under 0.1 ps is rounding
    if {$td < -1e-13} {
        error [format "the transistors lead the model's pair (a delay of %.2f ps): no delay fits" [expr {$td * 1e12}]]
    }
    return [expr {max($td, 0.0)}]
}

# The model's parameters for one range from the complex block responses (ascending frequencies F,
# core Zc, buffer G) and OUT's DC level: a dict of ZT0 F0 Q FHP TD VOUT.
proc model::fit {f zc g vout} {
    set h [model::product $f $zc $f $g]
    set mag [lmap v $h {expr {hypot([lindex $v 0], [lindex $v 1])}}]
    set zt0 [model::zt0 $f $h]
    lassign [model::pair $f $mag $zt0] f0 q
    set fhp [ac::low_corner $f $mag]
    set td [model::delay $f $h [dict create ZT0 $zt0 F0 $f0 Q $q FHP $fhp]]
    if {!($vout > 0)} {
        error "OUT's DC level $vout V is not above zero"
    }
    return [dict create ZT0 $zt0 F0 $f0 Q $q FHP $fhp TD $td VOUT $vout]
}

# The -P options of iverilog for the parameters PARAMS (a dict of HG and WR dicts) on module TOP.
# An error names any parameter that is missing or not a finite number.
proc model::defines {top params} {
    variable names
    set opts {}
    foreach range {HG WR} {
        if {![dict exists $params $range]} {
            error "no $range parameters for the model"
        }
        foreach name $names {
            if {![dict exists $params $range $name]} {
                error "the model's parameter ${range}_$name is missing"
            }
            set v [dict get $params $range $name]
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                error "the model's parameter ${range}_$name is '$v', not a number"
            }
            lappend opts -P$top.${range}_$name=[format %.12g $v]
        }
    }
    return $opts
}

# Runs a command; returns its output, or an error with its last lines.
proc model::run {args} {
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set tail [join [lrange [split $out "\n"] end-15 end] "\n"]
        error "[file tail [lindex $args 0]] failed:\n$tail"
    }
    return $out
}

# The model's response in Icarus at frequencies FREQS, in folder DIR: a dict hg|wr -> {F MAG PHASE},
# PHASE in degrees.
proc model::sweep {params freqs dir} {
    variable here
    file mkdir $dir
    set fpath [file join $dir freqs.txt]
    set ch [open $fpath w]
    foreach x $freqs {
        puts $ch [format %.9e $x]
    }
    close $ch
    set vvp [file join $dir sweep.vvp]
    model::run iverilog -g2012 -I $here -o $vvp {*}[model::defines tb_sweep $params] \
        [file join $here ulltia.sv] [file join $here tb_sweep.sv]
    set out [model::run vvp -n $vvp +freqs=$fpath]
    set resp [dict create hg {{} {} {}} wr {{} {} {}}]
    set done 0
    foreach line [split $out "\n"] {
        if {[regexp {^point (hg|wr) (\S+) (\S+) (\S+)$} $line -> r x m p]} {
            foreach v [list $m $p] {
                if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                    error "the model's sweep gave $m ohm at $p deg at $x Hz ($r)"
                }
            }
            lassign [dict get $resp $r] fs ms ps
            dict set resp $r [list [lappend fs $x] [lappend ms $m] [lappend ps $p]]
        } elseif {$line eq "done"} {
            set done 1
        }
    }
    if {!$done} {
        error "the model's sweep did not finish:\n$out"
    }
    foreach r {hg wr} {
        if {[llength [lindex [dict get $resp $r] 0]] != [llength $freqs]} {
            error "the model's sweep gave [llength [lindex [dict get $resp $r] 0]] of [llength $freqs] points ($r)"
        }
    }
    return $resp
}

# Frequencies for the model's sweep: 100 MHz, then 40 a decade from 200 MHz to four times the
# higher F0 of the two ranges.
proc model::grid {params} {
    set top [expr {4.0 * max([dict get $params HG F0], [dict get $params WR F0])}]
    set out [list 100e6]
    for {set k 0} {1} {incr k} {
        set x [expr {200e6 * pow(10.0, $k / 40.0)}]
        if {$x > $top} {
            break
        }
        lappend out $x
    }
    return $out
}

# A bit pattern through the model (model/tb_prbs.sv) in folder DIR: BITS (0/1) at RATE with 10-90%
# EDGE, range RANGE (hg or wr), EXTRA more -P options of tb_prbs (e.g. STEPS, LO, HI, T0).
# Returns {T V}: times (s) and OUT (V) at every model step.
proc model::prbs {params bits rate edge range dir {extra {}}} {
    variable here
    file mkdir $dir
    set bpath [file join $dir bits.txt]
    set ch [open $bpath w]
    puts $ch [join $bits "\n"]
    close $ch
    set opath [file join $dir out.txt]
    file delete $opath
    set vvp [file join $dir prbs.vvp]
    set opts [list -Ptb_prbs.RATE=$rate -Ptb_prbs.EDGE=$edge \
        -Ptb_prbs.RANGE_SEL=[expr {$range eq "wr" ? 1 : 0}]]
    foreach {k v} $extra {
        lappend opts -Ptb_prbs.$k=$v
    }
    model::run iverilog -g2012 -I $here -o $vvp {*}[model::defines tb_prbs $params] {*}$opts \
        [file join $here ulltia.sv] [file join $here tb_prbs.sv]
    model::run vvp -n $vvp +bits=$bpath +out=$opath
    set ch [open $opath r]
    set text [read $ch]
    close $ch
    if {![regexp {\n# done\s*$} $text]} {
        error "the model's pattern run ended early ([file tail $opath] has no '# done')"
    }
    set t {}
    set v {}
    foreach line [split $text "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[scan $line "%g %g" a b] != 2} {
            error "an unreadable line in [file tail $opath]: '$line'"
        }
        lappend t [expr {$a * 1e-12}]
        lappend v $b
    }
    return [list $t $v]
}

# Waveform (T, V) at the ascending times X, linear between its points; an error when a time of X
# lies outside T or T is not ascending.
proc model::interp {t v x} {
    if {[llength $t] != [llength $v] || [llength $t] < 2} {
        error "a waveform of [llength $t] times and [llength $v] values"
    }
    foreach a $t b $v {
        if {![string is double -strict $a] || ![string is double -strict $b] || [regexp -nocase {nan|inf} "$a $b"]} {
            error "a waveform point that is not a finite number ($a, $b)"
        }
    }
    set n [llength $t]
    if {[lindex $x 0] < [lindex $t 0] || [lindex $x end] > [lindex $t end]} {
        error [format "the times %.4g to %.4g ns lie outside the waveform's %.4g to %.4g ns" \
            [expr {[lindex $x 0] * 1e9}] [expr {[lindex $x end] * 1e9}] \
            [expr {[lindex $t 0] * 1e9}] [expr {[lindex $t end] * 1e9}]]
    }
    set out {}
    set i 0
    set prev {}
    foreach xi $x {
        if {$prev ne "" && $xi < $prev} {
            error "the times to read are not ascending (at $xi s)"
        }
        set prev $xi
        while {$i < $n - 2 && [lindex $t [expr {$i + 1}]] < $xi} {
            incr i
        }
        set ta [lindex $t $i]
        set tb [lindex $t [expr {$i + 1}]]
        if {$tb < $ta} {
            error "the waveform's time is not ascending (at $tb s)"
        }
        set va [lindex $v $i]
        set vb [lindex $v [expr {$i + 1}]]
        lappend out [expr {$tb == $ta ? $vb : $va + ($xi - $ta) / ($tb - $ta) * ($vb - $va)}]
    }
    return $out
}

# The rms difference (V) of waveform 2 (T2, V2) from waveform 1 (T1, V1) at waveform 1's points
# within [FROM, TO], waveform 2 read between its own points.
proc model::rms {t1 v1 t2 v2 from to} {
    if {[llength $t1] != [llength $v1]} {
        error "a waveform of [llength $t1] times and [llength $v1] values"
    }
    set x {}
    set y {}
    foreach a $t1 b $v1 {
        if {![string is double -strict $a] || ![string is double -strict $b] || [regexp -nocase {nan|inf} "$a $b"]} {
            error "a waveform point that is not a finite number ($a, $b)"
        }
        if {$a >= $from && $a <= $to} {
            lappend x $a
            lappend y $b
        }
    }
    if {[llength $x] < 2} {
        error [format "fewer than two points of the first waveform within %.4g to %.4g ns" \
            [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    set sum 0.0
    foreach a $y b [model::interp $t2 $v2 $x] {
        set sum [expr {$sum + ($a - $b) ** 2}]
    }
    return [expr {sqrt($sum / [llength $x])}]
}
