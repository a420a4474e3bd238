# Phase margin of the regulated-cascode loop from its return ratio T(f) (architecture.md,
# Definitions: Loop; design-review.md F4, F5).
#
#   phase     arg T, unwrapped along the sweep from its first point (lowest frequency), in degrees;
#             the loop is a negative-feedback one, so T at the first point must have a positive
#             real part (phase within +-90 degrees), else the script fails: a loop whose feedback
#             is positive at low frequency has no phase margin to speak of
#   crossing  every place where |T| passes through 1 between two sweep points, either way; its
#             frequency and phase interpolated linearly in log f between the two points
#   margin    180 - |phase| at a crossing: the angle between T and -1, negative once the unwrapped
#             phase has passed -180 (or +180)
#   worst     the smallest margin over every crossing; with no crossing there is no figure, and the
#             script fails (F5)
#
# Sourced: stab::crossings and stab::margins take plain lists of frequency (Hz) and T as {re im}
# pairs, in either order of frequency. As a script (the stab bench's post):
#     SIGNOFF_DIR=run/folder tclsh meas/stab.tcl
# checks run.log with meas/opcheck.tcl (F8), reads stab_hg.raw (vector t_hg) and stab_wr.raw
# (vector t_wr), and prints hg_pm_deg wr_pm_deg (the locked figures) and, as information,
# hg_t0_db wr_t0_db (|T| at the sweep's first point, 1 MHz), hg_tmax_db wr_tmax_db (the largest
# |T|), hg_fc_ghz wr_fc_ghz (the highest crossing) and hg_crossings wr_crossings; or "error: ..."
# and exit 1 with no figure.

namespace eval stab {
    variable here [file dirname [file normalize [info script]]]
    variable pi [expr {acos(-1.0)}]
}
source [file join $stab::here raw.tcl]
source [file join $stab::here post.tcl]
source [file join $stab::here opcheck.tcl]

# F and T checked and put in ascending order of frequency: {F T}.
proc stab::ascending {f t} {
    if {[llength $f] != [llength $t]} {
        error "[llength $f] frequencies but [llength $t] values of T"
    }
    if {[llength $f] < 2} {
        error "a sweep of [llength $f] point(s)"
    }
    set ff {}
    set tt {}
    foreach x $f z $t {
        if {[llength $z] != 2} {
            error "T at $x Hz is not a complex number: '$z'"
        }
        lassign $z re im
        foreach v [list $x $re $im] {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                error "a sweep point that is not a finite number ($x, $z)"
            }
        }
        if {$x <= 0} {
            error "a frequency not above zero ($x Hz)"
        }
        lappend ff [expr {double($x)}]
        lappend tt [list [expr {double($re)}] [expr {double($im)}]]
    }
    if {[lindex $ff 0] > [lindex $ff end]} {
        set ff [lreverse $ff]
        set tt [lreverse $tt]
    }
    set prev {}
    foreach x $ff {
        if {$prev ne "" && $x <= $prev} {
            error "the sweep's frequencies are not strictly monotonic (at $x Hz)"
        }
        set prev $x
    }
    return [list $ff $tt]
}

# |T| of each point.
proc stab::magnitudes {t} {
    lmap z $t {expr {hypot([lindex $z 0], [lindex $z 1])}}
}

# The phase of each point in degrees, unwrapped from the first point (whose phase is its principal
# value): no step between neighbours exceeds 180 degrees.
proc stab::phases {t} {
    variable pi
    set out {}
    set prev {}
    foreach z $t {
        set p [expr {atan2([lindex $z 1], [lindex $z 0]) * 180.0 / $pi}]
        if {$prev ne ""} {
            while {$p - $prev > 180.0} {set p [expr {$p - 360.0}]}
            while {$p - $prev < -180.0} {set p [expr {$p + 360.0}]}
        }
        lappend out $p
        set prev $p
    }
    return $out
}

# Every unity crossing of T over F: a list of {frequency phase margin}, in ascending frequency.
proc stab::crossings {f t} {
    lassign [stab::ascending $f $t] f t
    set mag [stab::magnitudes $t]
    set ph [stab::phases $t]
    if {abs([lindex $ph 0]) > 90.0} {
        error [format "T at %g Hz has a phase of %.1f deg: the loop's feedback is positive there" \
            [lindex $f 0] [lindex $ph 0]]
    }
    set out {}
    for {set i 1} {$i < [llength $f]} {incr i} {
        set m0 [lindex $mag [expr {$i - 1}]]
        set m1 [lindex $mag $i]
        if {($m0 - 1.0) * ($m1 - 1.0) > 0.0 || $m0 == $m1} {
            continue
        }
        # A point exactly at |T| = 1 is one crossing, taken at the interval that ends there.
        if {$m0 == 1.0 && $i > 1} {
            continue
        }
        set l0 [expr {log10($m0)}]
        set l1 [expr {log10($m1)}]
        set a [expr {(0.0 - $l0) / ($l1 - $l0)}]
        set x0 [expr {log10([lindex $f [expr {$i - 1}]])}]
        set x1 [expr {log10([lindex $f $i])}]
        set fc [expr {10.0 ** ($x0 + $a * ($x1 - $x0))}]
        set p0 [lindex $ph [expr {$i - 1}]]
        set pc [expr {$p0 + $a * ([lindex $ph $i] - $p0)}]
        lappend out [list $fc $pc [expr {180.0 - abs($pc)}]]
    }
    return $out
}

# The worst (smallest) margin over every crossing; an error when |T| never crosses 1.
proc stab::worst {f t} {
    set c [stab::crossings $f $t]
    if {[llength $c] == 0} {
        error "|T| never crosses 1 within the sweep: no phase margin"
    }
    set worst {}
    foreach x $c {
        if {$worst eq "" || [lindex $x 2] < $worst} {
            set worst [lindex $x 2]
        }
    }
    return $worst
}

# The figures of one range from the raw file PATH (vector NAME): a dict.
proc stab::figures {path name} {
    set plots [raw::read $path]
    set plot [raw::plot $plots "AC Analysis"]
    set f [lmap z [raw::vector $plot frequency] {lindex $z 0}]
    set t [raw::vector $plot $name]
    lassign [stab::ascending $f $t] f t
    set mag [stab::magnitudes $t]
    set c [stab::crossings $f $t]
    set pm [stab::worst $f $t]
    set tmax [tcl::mathfunc::max {*}$mag]
    return [dict create pm_deg $pm \
        t0_db [expr {20.0 * log10([lindex $mag 0])}] \
        tmax_db [expr {20.0 * log10($tmax)}] \
        fc_ghz [expr {[lindex $c end 0] / 1e9}] \
        crossings [llength $c]]
}

# The figures of a run folder DIR: both ranges, after the log's operating-point check.
proc stab::all {dir} {
    opcheck::log [file join $dir run.log]
    set out {}
    foreach {range file vector} {hg stab_hg.raw t_hg wr stab_wr.raw t_wr} {
        set d [stab::figures [file join $dir $file] $vector]
        foreach key {pm_deg t0_db tmax_db fc_ghz crossings} {
            lappend out ${range}_$key [dict get $d $key]
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main {stab::all $dir}
}
