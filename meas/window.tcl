# The limiting amplifier's input window and OUT's margin to it (architecture.md, Definitions;
# design-review.md, F7).
#
#     SIGNOFF_DIR=run/folder tclsh meas/window.tcl
#
# window.raw: a DC sweep of a second LA instance's input common mode (the plot's scale, named by
# ngspice, e.g. v-sweep; 0 to VDD + 1.5 V) with a vector "gain", its differential gain in V/V.
# The window is the contiguous range around the gain's peak where the gain is within 1 dB of the
# peak. Each edge is a crossing of (peak - 1 dB) strictly inside the sweep, interpolated linearly
# in gain between the two sweep points around it; when the gain is still within 1 dB at an end of
# the sweep, that edge does not exist and no figure is printed (F7).
# vout_hg.raw, vout_wr.raw: transients (time, v(out)) with the photocurrent at its mean; OUT's DC
# level is the time-weighted mean of v(out) over the last 20 ns.
# margin = min(V_OUT - win_lo, win_hi - V_OUT): signed, negative when OUT lies below the lower
# edge or above the upper one.
# Prints hg_margin_mv wr_margin_mv hg_vout_mv wr_vout_mv win_lo_mv win_hi_mv, or "error: ..." and
# exit 1 with no figure.
#
# Sourced: window::edges, window::mean_last and window::margin take plain lists and numbers.

namespace eval window {
    variable here [file dirname [file normalize [info script]]]
    # The window's depth below the peak, in dB, and the span of OUT's averaging, in s.
    variable depth_db 1.0
    variable span 20e-9
}
source [file join $window::here raw.tcl]
source [file join $window::here post.tcl]

proc window::finite {values what} {
    foreach x $values {
        if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
            error "$what holds a value that is not a finite number ('$x')"
        }
    }
}

# The window of gain G (V/V) over sweep X (V), X in either order: returns {lo hi peak}.
proc window::edges {x g} {
    variable depth_db
    if {[llength $x] != [llength $g]} {
        error "[llength $x] sweep points but [llength $g] values of gain"
    }
    if {[llength $x] < 3} {
        error "a sweep of [llength $x] point(s)"
    }
    window::finite $x "the sweep"
    window::finite $g "the gain"
    # As doubles: Tcl divides integers as integers.
    set x [lmap a $x {expr {double($a)}}]
    set g [lmap a $g {expr {double($a)}}]
    if {[lindex $x 0] > [lindex $x end]} {
        set x [lreverse $x]
        set g [lreverse $g]
    }
    set prev {}
    foreach v $x {
        if {$prev ne "" && $v <= $prev} {
            error "the sweep is not strictly monotonic (at $v V)"
        }
        set prev $v
    }
    set peak [tcl::mathfunc::max {*}$g]
    if {!($peak > 0)} {
        error "the gain's peak is $peak V/V, not above zero"
    }
    set top [lsearch -exact -real $g $peak]
    set limit [expr {$peak * pow(10.0, -$depth_db / 20.0)}]
    set n [llength $g]
    # Lower edge: walk down from the peak while the gain stays within the limit.
    set i $top
    while {$i > 0 && [lindex $g [expr {$i - 1}]] >= $limit} {
        incr i -1
    }
    if {$i == 0} {
        error [format "the gain is still within %g dB of its peak at the low end of the sweep (%g V): no lower edge" \
            $depth_db [lindex $x 0]]
    }
    set lo [window::Cross $x $g [expr {$i - 1}] $i $limit]
    set i $top
    while {$i < $n - 1 && [lindex $g [expr {$i + 1}]] >= $limit} {
        incr i
    }
    if {$i == $n - 1} {
        error [format "the gain is still within %g dB of its peak at the high end of the sweep (%g V): no upper edge" \
            $depth_db [lindex $x end]]
    }
    set hi [window::Cross $x $g $i [expr {$i + 1}] $limit]
    return [list $lo $hi $peak]
}

# Where the gain crosses LIMIT between sweep points A and B (linear in gain).
proc window::Cross {x g a b limit} {
    set xa [lindex $x $a]
    set xb [lindex $x $b]
    set ga [lindex $g $a]
    set gb [lindex $g $b]
    return [expr {$xa + ($limit - $ga) / ($gb - $ga) * ($xb - $xa)}]
}

# The time-weighted mean of V over the last WIDTH seconds of T (default 20 ns): trapezoids, V
# interpolated at the start of the span.
proc window::mean_last {t v {width {}}} {
    if {$width eq ""} {
        set width $window::span
    }
    if {[llength $t] != [llength $v] || [llength $t] < 2} {
        error "a waveform of [llength $t] times and [llength $v] values"
    }
    window::finite $t "the time"
    window::finite $v "the waveform"
    set t [lmap a $t {expr {double($a)}}]
    set v [lmap a $v {expr {double($a)}}]
    set width [expr {double($width)}]
    set tend [lindex $t end]
    set tstart [expr {$tend - $width}]
    if {$tstart < [lindex $t 0]} {
        error [format "the transient lasts %.4g ns, less than the %.4g ns to average" \
            [expr {($tend - [lindex $t 0]) * 1e9}] [expr {$width * 1e9}]]
    }
    set area 0.0
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set xa [lindex $t [expr {$i - 1}]]
        set xb [lindex $t $i]
        if {$xb < $xa} {
            error "the transient's time is not monotonic (at $xb s)"
        }
        if {$xb <= $tstart || $xb == $xa} {
            continue
        }
        set ya [lindex $v [expr {$i - 1}]]
        set yb [lindex $v $i]
        if {$xa < $tstart} {
            set ya [expr {$ya + ($tstart - $xa) / ($xb - $xa) * ($yb - $ya)}]
            set xa $tstart
        }
        set area [expr {$area + 0.5 * ($ya + $yb) * ($xb - $xa)}]
    }
    return [expr {$area / $width}]
}

# Signed margin of VOUT to the window LO .. HI: negative outside it.
proc window::margin {vout lo hi} {
    window::finite [list $vout $lo $hi] "the margin's input"
    if {$hi <= $lo} {
        error "a window from $lo V to $hi V"
    }
    return [expr {min($vout - $lo, $hi - $vout)}]
}

# The figures of one run folder, as a list of name value pairs.
proc window::figures {dir} {
    set path [file join $dir window.raw]
    if {[catch {
        set plot [raw::find [raw::read $path] gain]
        if {[dict get $plot complex]} {
            error "the sweep plot holds complex data"
        }
        lassign [raw::scale $plot] sweep x
        if {[string equal -nocase $sweep gain]} {
            error "the plot's scale is the gain itself, not a sweep"
        }
        lassign [window::edges $x [raw::vector $plot gain]] lo hi
    } message]} {
        error "[file tail $path]: $message"
    }
    set out {}
    foreach range {hg wr} {
        set path [file join $dir vout_$range.raw]
        if {[catch {
            set plot [raw::find [raw::read $path] {time v(out)}]
            if {[dict get $plot complex]} {
                error "the transient plot holds complex data"
            }
            set vout($range) [window::mean_last [raw::vector $plot time] [raw::vector $plot v(out)]]
        } message]} {
            error "[file tail $path]: $message"
        }
    }
    foreach range {hg wr} {
        lappend out ${range}_margin_mv [expr {1e3 * [window::margin $vout($range) $lo $hi]}]
    }
    foreach range {hg wr} {
        lappend out ${range}_vout_mv [expr {1e3 * $vout($range)}]
    }
    lappend out win_lo_mv [expr {1e3 * $lo}] win_hi_mv [expr {1e3 * $hi}]
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main {window::figures $dir}
}
