# The real-number model's fit and its runs in Icarus (architecture.md, Corners, layout, model;
# design-review.md, F15). Sourced by model/bench.tcl (the model bench), model/eye.tcl (make
# model-eye) and tests/model.test.
#
# The fit, per range, from the product H(f) of two block responses at one corner, the core's
# (photocurrent to OUTN, the buffer as its load) and the buffer's (OUTN to OUT, the LA stage as
# its load):
#   ZT0   H at 100 MHz: |H| log-log interpolated (meas/ac.tcl, ac::zt_at), with the sign of Re H
#         at the sweep point nearest 100 MHz; an error when H is so far from real there
#         (|Re H| < |H| / 2) that its sign says nothing.
#   F0, Q the pole pair w0^2 / (s^2 + s w0/Q + w0^2), whose |.|^-2 is 1 + (1/Q^2 - 2) x^2 + x^4
#         with x = f / F0: a straight least-squares fit of (ZT0 / |H|)^2 - 1 = a u + b u^2,
#         u = (f / 1 GHz)^2, over the sweep points from 100 MHz up to the first where |H| has
#         fallen 6 dB below |ZT0|, so that the fit spans the whole -3 dB region; then
#         F0 = 1 GHz b^(-1/4) and 1/Q^2 = a (F0 / 1 GHz)^2 + 2. An error when b <= 0 or
#         1/Q^2 <= 0 (no pole pair fits), or when fewer than four points lie in the span.
#   FHP   the low -3 dB corner of |H| (ac::low_corner), taken as one first-order high-pass.
# VOUT, OUT's DC level, comes from the whole TIA's operating point.
#
# The model's own response: model/tb_sweep.sv in Icarus (iverilog -g2012, vvp), its -3 dB point by
# the ac bench's definition (ac::bandwidth on the model's |Zt|).

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable fref 100e6
    variable fnorm 1e9
    # The fit's span: down to |H| = |ZT0| / 2 (6 dB).
    variable span_db 6.0
    # The parameters of model/ulltia.sv, per range.
    variable names {ZT0 F0 Q FHP VOUT}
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

# The pole pair {F0 Q} that fits |Z| (ohm) on frequencies F, given ZT0.
proc model::pair {f mag zt0} {
    variable fref
    variable fnorm
    variable span_db
    lassign [ac::ascending $f $mag] f mag
    set floor [expr {abs($zt0) * pow(10.0, -$span_db / 20.0)}]
    # Sums of the normal equations of y = a u + b u^2.
    set suu 0.0; set suuu 0.0; set suuuu 0.0; set suy 0.0; set suuy 0.0
    set n 0
    foreach x $f m $mag {
        if {$x < $fref * (1.0 - 1e-9)} {
            continue
        }
        set u [expr {($x / $fnorm) ** 2}]
        set y [expr {($zt0 / $m) ** 2 - 1.0}]
        set suu [expr {$suu + $u * $u}]
        set suuu [expr {$suuu + $u * $u * $u}]
        set suuuu [expr {$suuuu + $u * $u * $u * $u}]
        set suy [expr {$suy + $u * $y}]
        set suuy [expr {$suuy + $u * $u * $y}]
        incr n
        if {$m < $floor} {
            break
        }
    }
    if {$n < 4} {
        error "only $n sweep point(s) from [expr {$fref / 1e6}] MHz to the $span_db dB fall: no pole pair to fit"
    }
    if {$m >= $floor} {
        error "|Zt| never falls $span_db dB below ZT0 within the sweep"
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

# The model's parameters for one range from the complex block responses (frequencies F, core Zc,
# buffer G) and OUT's DC level: a dict of ZT0 F0 Q FHP VOUT.
proc model::fit {f zc g vout} {
    set h [model::product $f $zc $f $g]
    set mag [lmap v $h {expr {hypot([lindex $v 0], [lindex $v 1])}}]
    set zt0 [model::zt0 $f $h]
    lassign [model::pair $f $mag $zt0] f0 q
    set fhp [ac::low_corner $f $mag]
    if {!($vout > 0)} {
        error "OUT's DC level $vout V is not above zero"
    }
    return [dict create ZT0 $zt0 F0 $f0 Q $q FHP $fhp VOUT $vout]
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

# The model's response in Icarus at frequencies FREQS, in folder DIR: a dict hg|wr -> {F MAG}.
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
    set resp [dict create hg {{} {}} wr {{} {}}]
    set done 0
    foreach line [split $out "\n"] {
        if {[regexp {^point (hg|wr) (\S+) (\S+) (\S+)$} $line -> r x m p]} {
            if {![string is double -strict $m] || [regexp -nocase {nan|inf} $m]} {
                error "the model's sweep gave |Zt| = $m at $x Hz ($r)"
            }
            lassign [dict get $resp $r] fs ms
            dict set resp $r [list [lappend fs $x] [lappend ms $m]]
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
