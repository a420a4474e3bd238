# Supply rejection and the photocurrent equivalent of supply ripple (design-review.md, L7;
# information): the post of bench/psrr.sp.
#
#     SIGNOFF_DIR=run/folder tclsh meas/info_psrr.tcl
#
# Checks run.log with meas/opcheck.tcl, reads psrr_CASE.raw of the four cases (hg, wr: quiet
# photodiode bias; hgv, wrv: the cathode on the IP's VDD) (plot "AC Analysis",
# frequency and the complex vectors sup = OUT per volt of the IP's VDD, zt = OUT per ampere of
# photocurrent, from one operating point) and prints for each case (hg_, wr_, hgv_, wrv_):
#   psrr_db_100m     20 log10 |OUT/VDD| at 100 MHz, log-log interpolated (ac::zt_at)
#   ripple_ua_100m   10 mV x |OUT/VDD| / |Zt| at 100 MHz, uA: the photocurrent that 10 mV of supply
#                    ripple looks like
#   bw_ghz           the range's -3 dB bandwidth from zt (ac::bandwidth), the band's edge below
#   ripple_ua_peak   the largest photocurrent equivalent of 10 mV over the sweep's points inside the
#                    band, 1 MHz up to bw_ghz, uA. Above the band |Zt| falls faster than OUT/VDD, so
#                    the ratio grows without meaning to the sweep's end (at tt: ~550 uA at 10 GHz
#                    in HG, where the receiver takes no signal).
#   ripple_peak_mhz  the sweep point where it lies, MHz
#   psrr_db_peak     the largest |OUT/VDD| over the whole sweep, dB, and psrr_peak_mhz where it lies
# or "error: ..." and exit 1 with no figure.
#
# Sourced: info_psrr::range takes plain lists of one range's frequency, |OUT/VDD| and |Zt|.

namespace eval info_psrr {
    variable here [file dirname [file normalize [info script]]]
    variable ripple 10e-3
    # The band's low end for the in-band peak (Hz): the bench's sweep starts here.
    variable fmin 1e6
}
source [file join $info_psrr::here ac.tcl]

# Frequency (Hz), |sup| and |zt| of one range's raw file.
proc info_psrr::read {path} {
    set plot [raw::plot [raw::read $path] "AC Analysis"]
    if {![dict get $plot complex]} {
        error "[file tail $path]: the AC plot holds real data, not complex sup and zt"
    }
    set f [raw::re [raw::vector $plot frequency]]
    set sup [raw::mag [raw::vector $plot sup]]
    set zt [raw::mag [raw::vector $plot zt]]
    return [list $f $sup $zt]
}

# The figures of one range from its sweep: frequency (Hz), |OUT/VDD| (V/V) and |Zt| (ohm), in
# either order of frequency. A list of name value pairs, without the range's prefix.
proc info_psrr::range {f sup zt} {
    variable ripple
    variable fmin
    # Both checked as ac::ascending checks a sweep (finite, positive, monotonic).
    ac::ascending $f $sup
    ac::ascending $f $zt
    set s100 [ac::zt_at $f $sup]
    set z100 [ac::zt_at $f $zt]
    set bw [ac::bandwidth $f $zt]
    set best -1.0
    set fbest {}
    set top -1.0
    set ftop {}
    foreach x $f s $sup z $zt {
        set i [expr {$ripple * $s / $z}]
        if {$x >= $fmin && $x <= $bw && $i > $best} {
            set best $i
            set fbest $x
        }
        if {$s > $top} {
            set top $s
            set ftop $x
        }
    }
    if {$fbest eq ""} {
        error "no sweep point inside the band ([expr {$fmin / 1e6}] MHz to [expr {$bw / 1e9}] GHz)"
    }
    return [list psrr_db_100m [ac::db $s100] \
        ripple_ua_100m [expr {1e6 * $ripple * $s100 / $z100}] \
        bw_ghz [expr {$bw / 1e9}] \
        ripple_ua_peak [expr {1e6 * $best}] \
        ripple_peak_mhz [expr {$fbest / 1e6}] \
        psrr_db_peak [ac::db $top] psrr_peak_mhz [expr {$ftop / 1e6}]]
}

proc info_psrr::figures {dir} {
    opcheck::log [file join $dir run.log]
    set out {}
    foreach range {hg wr hgv wrv} {
        set path [file join $dir psrr_$range.raw]
        if {[catch {
            lassign [info_psrr::read $path] f sup zt
            set figs [info_psrr::range $f $sup $zt]
        } message]} {
            error "[file tail $path]: $message"
        }
        foreach {name value} $figs {
            lappend out ${range}_$name $value
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main {info_psrr::figures $dir}
}
