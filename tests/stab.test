# Tests of meas/stab.tcl, the phase margin of the regulated-cascode loop.
#
#     tclsh tests/run.tcl          (runs every tests/*.test; prints "N passed, N failed" last)
#
# The procs are tested on lists with closed-form answers; the script end to end on the raw files
# of a case deck (tests/cases/stab_ideal.sp) made fresh by ngspice in a temporary folder.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root meas stab.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase ulltia-stab-[pid]]
file delete -force $work
file mkdir $work

source [file join $root tests testlib.tcl]

# T of A / ((1 + s/p1)(1 + s/p2)(1 + s/p3)) at F (Hz), as {re im}; a pole of 0 is left out.
proc poles {a f p1 {p2 0} {p3 0}} {
    set re $a
    set im 0.0
    foreach p [list $p1 $p2 $p3] {
        if {$p == 0} {
            continue
        }
        # divide by (1 + j f/p)
        set x [expr {double($f) / $p}]
        set d [expr {1.0 + $x * $x}]
        set nre [expr {($re + $im * $x) / $d}]
        set nim [expr {($im - $re * $x) / $d}]
        set re $nre
        set im $nim
    }
    return [list $re $im]
}

# A log sweep of N points a decade from F0 to F1.
proc sweep {f0 f1 n} {
    set out {}
    set k 0
    while {1} {
        set f [expr {$f0 * 10.0 ** ($k / double($n))}]
        if {$f > $f1 * 1.0000001} {
            break
        }
        lappend out $f
        incr k
    }
    return $out
}

set f [sweep 1e6 1e11 40]

test stab-1.1 {one pole: crossing and margin against the closed form} -body {
    # T = 10 / (1 + j f/100 MHz): |T| = 1 at 100 MHz * sqrt(99), margin 180 - atan(sqrt(99)).
    set t [lmap x $f {poles 10 $x 100e6}]
    set c [stab::crossings $f $t]
    set fc [expr {100e6 * sqrt(99.0)}]
    set pm [expr {180.0 - atan(sqrt(99.0)) * 180.0 / acos(-1.0)}]
    list [llength $c] [near [lindex $c 0 0] $fc [expr {0.01 * $fc}]] [near [stab::worst $f $t] $pm 0.5]
} -result {1 1 1}

test stab-1.2 {three poles past -180 degrees: a negative margin, not a wrapped positive one} -body {
    # T = 100 / (1 + j f/10 MHz)^3: phase -180 at 10 MHz * sqrt(3), |T| = 1 near 10 MHz * 4.57,
    # where the phase is -3 atan(4.57) = -232.6 deg: margin -52.6.
    set t [lmap x $f {poles 100 $x 10e6 10e6 10e6}]
    set fc [expr {10e6 * sqrt(100.0 ** (2.0 / 3.0) - 1.0)}]
    set pm [expr {180.0 - 3.0 * atan($fc / 10e6) * 180.0 / acos(-1.0)}]
    list [near [stab::worst $f $t] $pm 0.5] [expr {$pm < 0}]
} -result {1 1}

test stab-1.3 {two crossings: the worse margin, whichever comes first, and in both orders} -body {
    # |T| rises through 1 (low margin side made worse by a lag) and falls through 1 later.
    # T = 0.5 (1 + j f/10 MHz) / ((1 + j f/1 GHz)(1 + j f/2 GHz)): crossings near 17 MHz and 3 GHz;
    # the late one has the larger lag, so it is the worst.
    set t {}
    foreach x $f {
        lassign [poles 0.5 $x 1e9 2e9] re im
        set y [expr {$x / 10e6}]
        lappend t [list [expr {$re - $im * $y}] [expr {$im + $re * $y}]]
    }
    set c [stab::crossings $f $t]
    set late [lindex $c end 2]
    set early [lindex $c 0 2]
    list [llength $c] [expr {$late < $early}] \
        [near [stab::worst $f $t] $late 1e-9] \
        [near [stab::worst [lreverse $f] [lreverse $t]] $late 1e-9]
} -result {2 1 1 1}

test stab-1.4 {three crossings, the worst the first one: found in both orders} -body {
    # |T| and phase given point by point, the phase held constant across each crossing:
    # falling through 1 at -150 deg (margin 30), rising at -100 (80), falling at -120 (60).
    set mags   {3   2    1.5  0.5  0.5  2    2    0.5}
    set phases {-10 -100 -150 -150 -100 -100 -120 -120}
    set ff     {1e6 1e7  1e8  2e8  3e8  4e8  1e9  2e9}
    set t {}
    foreach m $mags p $phases {
        set r [expr {$p * acos(-1.0) / 180.0}]
        lappend t [list [expr {$m * cos($r)}] [expr {$m * sin($r)}]]
    }
    set c [stab::crossings $ff $t]
    list [llength $c] [lmap x $c {format %.3f [lindex $x 2]}] \
        [format %.3f [stab::worst $ff $t]] [format %.3f [stab::worst [lreverse $ff] [lreverse $t]]]
} -result {3 {30.000 80.000 60.000} 30.000 30.000}

test stab-1.6a {positive feedback at the sweep's start: an error, not a margin} -body {
    set t [lmap x $f {poles -10 $x 100e6}]
    string match "*feedback is positive*" [failure {stab::worst $f $t}]
} -result 1

test stab-1.5 {no crossing: no margin, an error} -body {
    set t [lmap x $f {poles 0.5 $x 1e9}]
    failure {stab::worst $f $t}
} -result {|T| never crosses 1 within the sweep: no phase margin}

test stab-1.6 {a value that is not complex or not finite is refused} -body {
    list [string match "*not a complex*" [failure {stab::crossings {1 2} {{1 0} 3}}]] \
        [string match "*finite*" [failure {stab::crossings {1 2} {{1 0} {nan 0}}}]]
} -result {1 1}

# --- The script end to end, as the stab bench's post -------------------------------------

set setup_error ""
set dir_stab ""
if {[catch {deck stab stab_ideal.sp} message]} {
    set setup_error $message
} else {
    set dir_stab $message
}

test stab-2.1 {script: both ranges from a real ngspice run, against the closed form} -body {
    if {$setup_error ne ""} {error $setup_error}
    set r [post $dir_stab meas/stab.tcl]
    set d [figures [lindex $r 1]]
    list [lindex $r 0] [near [dict get $d hg_pm_deg] 107.5 0.5] [near [dict get $d hg_fc_ghz] 1.518 0.02] \
        [near [dict get $d hg_t0_db] [expr {20 * log10(10.0 / 3.0)}] 0.05] \
        [near [dict get $d wr_pm_deg] 98.6 0.5] [near [dict get $d wr_fc_ghz] 3.147 0.04]
} -result {0 1 1 1 1 1}

test stab-2.5 {script: a loop with positive feedback at low frequency fails with no figure} -body {
    if {$setup_error ne ""} {error $setup_error}
    refused [post [deck stab_positive stab_ideal.sp {{^g2 in2 0 bg2 0 20m$} {g2 in2 0 bg2 0 -20m}}] meas/stab.tcl]
} -result 1

test stab-2.2 {script: a missing raw file fails with no figure} -body {
    if {$setup_error ne ""} {error $setup_error}
    refused [post [folder $dir_stab stab_missing stab_wr.raw] meas/stab.tcl]
} -result 1

test stab-2.3 {script: a truncated raw file fails with no figure} -body {
    if {$setup_error ne ""} {error $setup_error}
    set dir [folder $dir_stab stab_cut]
    set data [slurp [file join $dir stab_hg.raw]]
    spit [file join $dir stab_hg.raw] [string range $data 0 [expr {[string length $data] - 100}]]
    refused [post $dir meas/stab.tcl]
} -result 1

test stab-2.4 {script: a log with the transient-op fallback fails with no figure} -body {
    if {$setup_error ne ""} {error $setup_error}
    set dir [folder $dir_stab stab_fallback]
    set f [open [file join $dir run.log] a]
    puts $f "Note: Transient op started"
    puts $f "Note: Transient op finished successfully"
    close $f
    refused [post $dir meas/stab.tcl]
} -result 1

file delete -force $work
cleanupTests
