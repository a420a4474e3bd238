# Procs shared by the test files of tests/ (sourced after tcltest is loaded and after the
# variables root, cases and work are set by the test file).
# --- Procs of the tests ---------------------------------------------------------------------

proc slurp {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    return $data
}

proc spit {path data} {
    set f [open $path wb]
    puts -nonewline $f $data
    close $f
}

# Run the case deck DECK in a new folder NAME under the work folder, after the regsub EDITS
# ({pattern replacement} ...; each must match). ngspice's whole output goes to run.log there.
proc deck {name deck {edits {}}} {
    global cases root work
    set dir [file join $work $name]
    file mkdir $dir
    set text [slurp [file join $cases $deck]]
    foreach {pattern replacement} $edits {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "the edit '$pattern' matches nothing in $deck"
        }
    }
    spit [file join $dir $deck] $text
    foreach inc [regexp -all -line -inline {^\.include\s+(\S+)} $text] {
        if {![string match .include* $inc]} {
            file copy -force [file join $root bench lib $inc] $dir
        }
    }
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck >& run.log}]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck (see [file join $dir run.log])"
    }
    return $dir
}

# A copy of run folder FROM as NAME, without the files in DROP.
proc folder {from name {drop {}}} {
    global work
    set dir [file join $work $name]
    file delete -force $dir
    file copy $from $dir
    foreach f $drop {
        file delete [file join $dir $f]
    }
    return $dir
}

# Run a meas script as a bench's post: cwd = the project root, SIGNOFF_DIR = DIR (unset when
# DIR is empty). Returns {exit-code lines}.
proc post {dir args} {
    global root env
    set had [info exists env(SIGNOFF_DIR)]
    if {$had} {
        set saved $env(SIGNOFF_DIR)
    }
    if {$dir eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $dir
    }
    set here [pwd]
    cd $root
    set rc 0
    if {[catch {exec [info nameofexecutable] {*}$args 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "failed: $out"}]
        # exec adds this line of its own to the output of a child that exits non-zero.
        regsub {\n?child process exited abnormally$} $out "" out
    }
    cd $here
    if {$had} {
        set env(SIGNOFF_DIR) $saved
    } else {
        unset -nocomplain env(SIGNOFF_DIR)
    }
    return [list $rc [split [string trimright $out \n] \n]]
}

# The figures ("name = number" lines) of LINES as a dict, in order.
proc figures {lines} {
    set out [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set out $name $value
        }
    }
    return $out
}

# A failed post: exit 1, one line "error: ...", and no figure.
proc refused {result} {
    lassign $result rc lines
    return [expr {$rc == 1 && [llength $lines] == 1 && [string match "error: *" [lindex $lines 0]]
        && [dict size [figures $lines]] == 0}]
}

proc near {a b tol} {
    return [expr {abs($a - $b) <= $tol}]
}

# The error message of SCRIPT, or "no error".
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}
