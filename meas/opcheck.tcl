# Operating-point check of an ngspice run (design-review.md, F8; architecture.md, Definitions).
#
# When the direct iteration, gmin stepping and source stepping all fail, ngspice 45 reaches the
# operating point by a short transient and goes on; .ac, .noise and loop figures could then rest on
# a half-charged capacitor or a node that fell anywhere. A real run of a deck that forces this
# (tests/cases/fallback.sp: a current source into a node that only a capacitor holds) logs
#     Note: Starting source stepping
#     Warning: source stepping failed
#     Note: Transient op started
#     Note: Transient op finished successfully
# and, when the transient fails too, "Error: Transient op failed, ...". Any line that names the
# transient op fails this check, as does an aborted analysis ("simulation(s) aborted") or a
# "Timestep too small", and a log that shows no analysis at all.
#
# Sourced: opcheck::log PATH returns nothing or raises an error that says what the log shows.
# As a script (a bench's post): checks $SIGNOFF_DIR/run.log, prints one line without '=' and
# exits 0, or prints "error: ..." and exits 1.

namespace eval opcheck {
    # Case-insensitive patterns of a log line, and what such a line means.
    variable faults {
        {transient op}            "the operating point was reached only by ngspice's transient-op fallback"
        {simulation\(s\) aborted} "an analysis was aborted"
        {timestep too small}      "a transient stopped on 'Timestep too small'"
    }
}

proc opcheck::log {path} {
    variable faults
    if {![file isfile $path]} {
        error "no ngspice log $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} {
        error "the ngspice log $path is empty"
    }
    set n 0
    foreach line [split $text "\n"] {
        incr n
        foreach {pattern meaning} $faults {
            if {[regexp -nocase -- $pattern $line]} {
                error "$meaning ([file tail $path] line $n: '[string trim $line]')"
            }
        }
    }
    if {![regexp -line {^Doing analysis at TEMP} $text]} {
        error "the ngspice log $path shows no analysis"
    }
    return
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        opcheck::log [file join $env(SIGNOFF_DIR) run.log]
    } message]} {
        puts "error: [string map {"\n" "; "} $message]"
        exit 1
    }
    puts "opcheck: operating point converged without the transient fallback"
    exit 0
}
