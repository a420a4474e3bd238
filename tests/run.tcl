# Runs every test file of tests/ (*.test: the measurement scripts' tests) each in a child tclsh,
# and prints, as its last line, "N passed, N failed" over all of them; exits 1 when any failed.
#
#     tclsh tests/run.tcl [tcltest options, e.g. -verbose bpe]
#
# A skipped test counts as failed (no check is skipped silently), and so does a test file that
# stops before tcltest's summary, runs no test, or exits non-zero with no failure counted.

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
set passed 0
set failed 0
if {[llength $files] == 0} {
    puts "error: no test file in $here"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    set chan [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    set summary ""
    while {[gets $chan line] >= 0} {
        puts $line
        if {[regexp {^(\S+):\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> who total p s f]
                && $who eq $name} {
            set summary [list $total $p $s $f]
        }
    }
    set crashed [catch {close $chan} message]
    if {$summary eq ""} {
        puts "error: $name ended without tcltest's summary[expr {$crashed ? ": $message" : ""}]"
        incr failed
        continue
    }
    lassign $summary total p s f
    incr passed $p
    incr failed [expr {$f + $s}]
    if {$s > 0} {
        puts "error: $name: $s test(s) skipped, counted as failed"
    }
    if {$total == 0} {
        puts "error: $name ran no test"
        incr failed
    }
    if {$crashed && $f == 0} {
        puts "error: $name exited non-zero: $message"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
