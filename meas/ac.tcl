# Transimpedance, bandwidth, peaking and the low corner from an AC sweep (architecture.md,
# Definitions; design-review.md, L4).
#
#   Zt        |Zt| at 100 MHz, log-log interpolated between the sweep points around it.
#   bandwidth the first frequency above 100 MHz where |Zt| is 3 dB below Zt(100 MHz), interpolated
#             between the two sweep points around the crossing (log |Zt| linear in log f); an error
#             when |Zt| never falls that far within the sweep.
#   peaking   max |Zt| over the whole sweep over Zt(100 MHz), in dB; >= 0 by construction, since
#             the interpolated Zt(100 MHz) lies between two points of the sweep.
#   low       the low -3 dB corner: the highest frequency below 100 MHz where |Zt| is 3 dB below
#             Zt(100 MHz) (the output coupling's and Mf's gate filter's high-pass sections;
#             design-review.md, L4), interpolated like the bandwidth; an error when |Zt| never
#             falls that far below 100 MHz within the sweep.
#
# Sourced: the procs take plain lists of frequency (Hz) and |Zt| (ohm), in either order of
# frequency. As a script (the ac bench's post, architecture.md, Bench environment):
#     SIGNOFF_DIR=run/folder tclsh meas/ac.tcl
# checks run.log with meas/opcheck.tcl (F8), reads ac_hg.raw and ac_wr.raw (plot "AC Analysis",
# vectors frequency and complex v(out); the photocurrent source has `ac 1`, so v(out) is Zt in ohm)
# and prints hg_zt_dbohm hg_bw_ghz hg_peaking_db hg_low_mhz wr_zt_dbohm wr_bw_ghz wr_peaking_db
# wr_low_mhz, or "error: ..." and exit 1 with no figure.

namespace eval ac {
    variable here [file dirname [file normalize [info script]]]
    variable fref 100e6
}
source [file join $ac::here raw.tcl]
source [file join $ac::here post.tcl]
source [file join $ac::here opcheck.tcl]

# F and MAG checked (same length, at least two points, positive, finite, frequency strictly
# monotonic) and returned in ascending order of frequency, as a list {F MAG}.
proc ac::ascending {f mag} {
    if {[llength $f] != [llength $mag]} {
        error "[llength $f] frequencies but [llength $mag] values of |Zt|"
    }
    if {[llength $f] < 2} {
        error "a sweep of [llength $f] point(s)"
    }
    foreach x $f y $mag {
        if {![string is double -strict $x] || ![string is double -strict $y]
                || [regexp -nocase {nan|inf} "$x $y"]} {
            error "a sweep point that is not a finite number ($x, $y)"
        }
        if {$x <= 0 || $y <= 0} {
            error "a sweep point with f or |Zt| not above zero ($x Hz, $y ohm)"
        }
    }
    # As doubles: Tcl divides integers as integers.
    set f [lmap x $f {expr {double($x)}}]
    set mag [lmap x $mag {expr {double($x)}}]
    if {[lindex $f 0] > [lindex $f end]} {
        set f [lreverse $f]
        set mag [lreverse $mag]
    }
    set prev {}
    foreach x $f {
        if {$prev ne "" && $x <= $prev} {
            error "the sweep's frequencies are not strictly monotonic (at $x Hz)"
        }
        set prev $x
    }
    return [list $f $mag]
}

proc ac::db {x} {
    return [expr {20.0 * log10($x)}]
}

# |Zt| at F0 (default 100 MHz), log-log interpolated; error when F0 lies outside the sweep.
proc ac::zt_at {f mag {f0 {}}} {
    variable fref
    if {$f0 eq ""} {
        set f0 $fref
    }
    set f0 [expr {double($f0)}]
    lassign [ac::ascending $f $mag] f mag
    if {$f0 < [lindex $f 0] || $f0 > [lindex $f end]} {
        error "[expr {$f0 / 1e6}] MHz lies outside the sweep ([lindex $f 0] to [lindex $f end] Hz)"
    }
    set n [llength $f]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $f $i] >= $f0} {
            break
        }
    }
    set fa [lindex $f [expr {$i - 1}]]
    set fb [lindex $f $i]
    set za [lindex $mag [expr {$i - 1}]]
    set zb [lindex $mag $i]
    if {$f0 == $fb} {
        return $zb
    }
    set t [expr {log($f0 / $fa) / log($fb / $fa)}]
    return [expr {exp(log($za) + $t * log($zb / $za))}]
}

# The frequency (Hz) where |Zt| first falls 3 dB below Zt(F0), walking from F0 up the sweep (UP 1)
# or down it (UP 0), interpolated between the first point at or below the limit and the point
# before it (log |Zt| linear in log f); an error when it never falls that far within the sweep.
proc ac::fall_3db {f mag f0 up} {
    variable fref
    if {$f0 eq ""} {
        set f0 $fref
    }
    set f0 [expr {double($f0)}]
    set z0 [ac::zt_at $f $mag $f0]
    lassign [ac::ascending $f $mag] f mag
    if {!$up} {
        set f [lreverse $f]
        set mag [lreverse $mag]
    }
    set limit [expr {$z0 * pow(10.0, -3.0 / 20.0)}]
    set fa $f0
    set za $z0
    foreach fb $f zb $mag {
        if {$up ? $fb <= $f0 : $fb >= $f0} {
            continue
        }
        if {$zb <= $limit} {
            set t [expr {log($limit / $za) / log($zb / $za)}]
            return [expr {exp(log($fa) + $t * log($fb / $fa))}]
        }
        set fa $fb
        set za $zb
    }
    if {$up} {
        error "|Zt| never falls 3 dB below Zt([expr {$f0 / 1e6}] MHz) within the sweep (to [lindex $f end] Hz)"
    }
    error "|Zt| never falls 3 dB below Zt([expr {$f0 / 1e6}] MHz) at a lower frequency within the sweep (down to [lindex $f end] Hz)"
}

# The -3 dB bandwidth (Hz) relative to Zt(F0).
proc ac::bandwidth {f mag {f0 {}}} {
    return [ac::fall_3db $f $mag $f0 1]
}

# The low -3 dB corner (Hz) relative to Zt(F0): walking down from F0, the first sweep point at or
# below the limit, interpolated between it and the point above it.
proc ac::low_corner {f mag {f0 {}}} {
    return [ac::fall_3db $f $mag $f0 0]
}

# Peaking (dB): the largest |Zt| anywhere in the sweep over Zt(F0).
proc ac::peaking {f mag {f0 {}}} {
    variable fref
    if {$f0 eq ""} {
        set f0 $fref
    }
    set z0 [ac::zt_at $f $mag $f0]
    set top [tcl::mathfunc::max {*}$mag]
    # Zt(F0) lies between two sweep values; only rounding can put it above the largest one.
    return [expr {max(0.0, [ac::db $top] - [ac::db $z0])}]
}

# Frequency (Hz) and |Zt| (ohm) of v(out) in the "AC Analysis" plot of the raw file PATH.
proc ac::read_zt {path} {
    set plot [raw::plot [raw::read $path] "AC Analysis"]
    if {![dict get $plot complex]} {
        error "[file tail $path]: the AC plot holds real data, not complex v(out)"
    }
    set f [raw::re [raw::vector $plot frequency]]
    set z [raw::mag [raw::vector $plot v(out)]]
    return [list $f $z]
}

# The figures of one run folder, as a list of name value pairs.
proc ac::figures {dir} {
    opcheck::log [file join $dir run.log]
    set out {}
    foreach range {hg wr} {
        set path [file join $dir ac_$range.raw]
        if {[catch {
            lassign [ac::read_zt $path] f z
            set zt [ac::zt_at $f $z]
            set bw [ac::bandwidth $f $z]
            set pk [ac::peaking $f $z]
            set low [ac::low_corner $f $z]
        } message]} {
            error "[file tail $path]: $message"
        }
        lappend out ${range}_zt_dbohm [ac::db $zt] ${range}_bw_ghz [expr {$bw / 1e9}] \
            ${range}_peaking_db $pk ${range}_low_mhz [expr {$low / 1e6}]
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main {ac::figures $dir}
}
