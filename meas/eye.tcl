# Vertical eye opening of a PRBS7 transient (architecture.md, Definitions; design-review.md, F12).
#
#     SIGNOFF_DIR=run/folder tclsh meas/eye.tcl -rate 2.5e9      (or -rate 5e9)
#
# First checks run.log with meas/opcheck.tcl (design-review.md, F8 and L5): both the AC sweep and
# the transient start from the operating point, so a run that reached it only by ngspice's
# transient-op fallback, or whose transient was aborted, gives no figure. Then reads eye_tran.raw
# (time, v(out)) and eye_ac.raw (frequency, complex v(out): a small AC sweep that includes
# 100 MHz, with `ac 1` on the photocurrent, so v(out) is Zt in ohm).
#   - The bits are bench/lib/prbs.tcl's: PRBS7, three patterns; bit k is sent in
#     [t0 + k UI, t0 + (k+1) UI). The first pattern is discarded: the judged bits are
#     k = 127 .. 377, so that a sample up to 3 UI after the start of bit 377 is still inside the
#     bits that were sent.
#   - Zt = v(out) at 100 MHz; s = the sign of Re(Zt) (OUT is inverting: s = -1 in use). An error
#     when Zt is so far from real (|Re Zt| < |Zt| / 2) that its sign says nothing.
#   - For each sampling phase p = j UI/64, j = 0 .. 191 (3 UI), v(out) is sampled (linear
#     interpolation) at t0 + k UI + p for every judged bit k, every sample inside the simulated
#     time (else an error); opening(p) = min over sent '1' of s v - max over sent '0' of s v.
#     Signed: a closed eye is negative. The best opening is the largest over p.
# Prints ratio = best opening / ((hi - lo) |Zt(100 MHz)|) with the PRBS levels 0 and 40 uA,
# opening_mv, swing_mv = 40 uA |Zt| in mV, phase_ps = the best phase; or "error: ..." and exit 1
# with no figure.
#
# Sourced: eye::opening and eye::zt take plain lists.

namespace eval eye {
    variable here [file dirname [file normalize [info script]]]
    variable fref 100e6
    # Phase steps per UI and the span of the phase search, in UI.
    variable steps 64
    variable span 3
}
source [file join $eye::here raw.tcl]
source [file join $eye::here post.tcl]
source [file join $eye::here opcheck.tcl]
source [file join $eye::here .. bench lib prbs.tcl]

# Zt at F0 from frequencies F and complex values Z ({re im} pairs): returns {|Zt| s}. |Zt| is
# log-log interpolated, the phase from Re and Im interpolated linearly in log f.
proc eye::zt {f z {f0 {}}} {
    variable fref
    if {$f0 eq ""} {
        set f0 $fref
    }
    if {[llength $f] != [llength $z] || [llength $f] == 0} {
        error "[llength $f] frequencies but [llength $z] values of Zt"
    }
    # As doubles: Tcl divides integers as integers.
    set f0 [expr {double($f0)}]
    set f [lmap x $f {expr {double($x)}}]
    set z [lmap c $z {
        if {[llength $c] != 2} {
            error "a value of Zt that is not a {re im} pair: '$c'"
        }
        lmap x $c {expr {double($x)}}
    }]
    if {[lindex $f 0] > [lindex $f end]} {
        set f [lreverse $f]
        set z [lreverse $z]
    }
    set n [llength $f]
    set hit -1
    for {set i 0} {$i < $n} {incr i} {
        if {$i > 0 && [lindex $f $i] <= [lindex $f [expr {$i - 1}]]} {
            error "the AC sweep's frequencies are not strictly monotonic"
        }
        if {$hit < 0 && [lindex $f $i] >= $f0} {
            set hit $i
        }
    }
    if {$hit < 0 || [lindex $f 0] > $f0} {
        error "the AC sweep ([lindex $f 0] to [lindex $f end] Hz) does not include [expr {$f0 / 1e6}] MHz"
    }
    lassign [lindex $z $hit] rb ib
    set fb [lindex $f $hit]
    if {$fb == $f0} {
        set re $rb
        set im $ib
        set mag [expr {hypot($rb, $ib)}]
    } else {
        set fa [lindex $f [expr {$hit - 1}]]
        lassign [lindex $z [expr {$hit - 1}]] ra ia
        set t [expr {log($f0 / $fa) / log($fb / $fa)}]
        set re [expr {$ra + $t * ($rb - $ra)}]
        set im [expr {$ia + $t * ($ib - $ia)}]
        set ma [expr {hypot($ra, $ia)}]
        set mb [expr {hypot($rb, $ib)}]
        if {$ma <= 0 || $mb <= 0} {
            error "Zt is zero next to [expr {$f0 / 1e6}] MHz"
        }
        set mag [expr {exp(log($ma) + $t * log($mb / $ma))}]
    }
    if {!($mag > 0)} {
        error "Zt at [expr {$f0 / 1e6}] MHz is zero"
    }
    if {abs($re) < 0.5 * $mag} {
        error [format "Zt at %g MHz is %g%+gj ohm: too far from real for its sign to class the bits" \
            [expr {$f0 / 1e6}] $re $im]
    }
    return [list $mag [expr {$re > 0 ? 1 : -1}]]
}

# The best signed opening of the eye of waveform (T, V) for BITS sent from T0 at UI each, with
# sign S; judged bits FIRST .. LAST. Returns {opening phase}: the largest opening over the phases
# j UI/steps, j = 0 .. span*steps - 1, and the first phase (s) that gives it.
proc eye::opening {t v bits t0 ui s first last} {
    variable steps
    variable span
    if {[llength $t] != [llength $v] || [llength $t] < 2} {
        error "a waveform of [llength $t] times and [llength $v] values"
    }
    if {$s != 1 && $s != -1} {
        error "the sign of Zt must be 1 or -1, not $s"
    }
    if {$first < 0 || $last < $first || $last >= [llength $bits]} {
        error "judged bits $first .. $last do not fit [llength $bits] bits"
    }
    # As doubles: Tcl divides integers as integers.
    set t [lmap x $t {expr {double($x)}}]
    set v [lmap x $v {expr {double($x)}}]
    set nphase [expr {$span * $steps}]
    set ones 0
    foreach b [lrange $bits $first $last] {
        incr ones $b
    }
    if {$ones == 0 || $ones == $last - $first + 1} {
        error "the judged bits are all of one value"
    }
    # Every sample time t0 + k UI + j UI/steps is a point of one grid of step UI/steps, from
    # index steps*first to steps*last + nphase - 1: interpolate v once on that grid.
    set m0 [expr {$steps * $first}]
    set m1 [expr {$steps * $last + $nphase - 1}]
    set dt [expr {double($ui) / $steps}]
    set ta [expr {$t0 + $m0 * $dt}]
    set tb [expr {$t0 + $m1 * $dt}]
    if {$ta < [lindex $t 0] || $tb > [lindex $t end]} {
        error [format "the samples (%.4g to %.4g ns) do not fit the simulated time (%.4g to %.4g ns)" \
            [expr {$ta * 1e9}] [expr {$tb * 1e9}] [expr {[lindex $t 0] * 1e9}] [expr {[lindex $t end] * 1e9}]]
    }
    set prev [lindex $t 0]
    foreach x $t {
        if {$x < $prev} {
            error "the transient's time is not monotonic (at $x s)"
        }
        set prev $x
    }
    set grid {}
    set i 0
    set n [llength $t]
    for {set m $m0} {$m <= $m1} {incr m} {
        set x [expr {$t0 + $m * $dt}]
        # Advance to the segment [t(i), t(i+1)] that holds x.
        while {$i < $n - 2 && [lindex $t [expr {$i + 1}]] < $x} {
            incr i
        }
        set xa [lindex $t $i]
        set xb [lindex $t [expr {$i + 1}]]
        set ya [lindex $v $i]
        set yb [lindex $v [expr {$i + 1}]]
        if {$xb == $xa} {
            lappend grid [expr {$s * $yb}]
        } else {
            lappend grid [expr {$s * ($ya + ($x - $xa) / ($xb - $xa) * ($yb - $ya))}]
        }
    }
    set best {}
    set phase {}
    for {set j 0} {$j < $nphase} {incr j} {
        set low1 {}
        set high0 {}
        for {set k $first} {$k <= $last} {incr k} {
            set y [lindex $grid [expr {$steps * ($k - $first) + $j}]]
            if {[lindex $bits $k]} {
                if {$low1 eq "" || $y < $low1} {
                    set low1 $y
                }
            } elseif {$high0 eq "" || $y > $high0} {
                set high0 $y
            }
        }
        set open [expr {$low1 - $high0}]
        if {$best eq "" || $open > $best} {
            set best $open
            set phase [expr {$j * $dt}]
        }
    }
    return [list $best $phase]
}

# The bits that the eye benches send (PRBS ORDER, prbs::patterns whole patterns) and the judged
# ones: {bits first last}. The first pattern is discarded; the last judged bit leaves room for
# the phase search's span after it.
proc eye::judged {order} {
    variable span
    set length [expr {(1 << $order) - 1}]
    set nbits [expr {$prbs::patterns * $length}]
    return [list [prbs::bits $order $nbits] $length [expr {$nbits - 1 - $span}]]
}

# The figures of one run folder at bit rate RATE, as a list of name value pairs.
proc eye::figures {dir rate} {
    opcheck::log [file join $dir run.log]
    lassign [eye::judged 7] bits first last
    set ui [expr {1.0 / $rate}]

    set path [file join $dir eye_ac.raw]
    if {[catch {
        set plot [raw::plot [raw::read $path] "AC Analysis"]
        if {![dict get $plot complex]} {
            error "the AC plot holds real data, not complex v(out)"
        }
        lassign [eye::zt [raw::re [raw::vector $plot frequency]] [raw::vector $plot v(out)]] zt s
    } message]} {
        error "[file tail $path]: $message"
    }
    set path [file join $dir eye_tran.raw]
    if {[catch {
        set plot [raw::find [raw::read $path] {time v(out)}]
        if {[dict get $plot complex]} {
            error "the transient plot holds complex data"
        }
        lassign [eye::opening [raw::vector $plot time] [raw::vector $plot v(out)] \
            $bits $prbs::t0 $ui $s $first $last] open phase
    } message]} {
        error "[file tail $path]: $message"
    }
    set swing [expr {($prbs::hi - $prbs::lo) * $zt}]
    return [list ratio [expr {$open / $swing}] opening_mv [expr {$open * 1e3}] \
        swing_mv [expr {$swing * 1e3}] phase_ps [expr {$phase * 1e12}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main {
        global argv
        if {[llength $argv] != 2 || [lindex $argv 0] ne "-rate"} {
            error "usage: tclsh meas/eye.tcl -rate BITS_PER_SECOND"
        }
        set rate [lindex $argv 1]
        if {![string is double -strict $rate] || !($rate > 0) || [regexp -nocase {nan|inf} $rate]} {
            error "-rate wants a bit rate in bit/s, not '$rate'"
        }
        eye::figures $dir $rate
    }
}
