# Reading the project's files: whole files, and the [[TABLE]] blocks of signoff's TOML
# configurations, for the run scripts (signoff/crossings/run.tcl, signoff/info/run.tcl,
# datasheet/datasheet.tcl). Tested in tests/meas.test (through crossings::config) and
# tests/conf.test.
#
#   conf::slurp PATH ?EMPTY?   the text of PATH; an error when it is missing, or empty unless
#                              EMPTY is "empty" (a file that may hold nothing)
#   conf::tables PATH KINDS    the [[TABLE]] blocks of PATH whose TABLE is in KINDS, in order, as a
#                              list of {TABLE dict}: strings unquoted, numbers as written, true and
#                              false, arrays of strings or numbers as Tcl lists. Other tables are
#                              passed over; inside a kept block a line that is not a comment, a
#                              blank or one of those values is an error, as is a key given twice.
#   conf::includes PATH        PATH and the files it includes (include = "..."), included first

namespace eval conf {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc conf::slurp {path {empty {}}} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {$empty ne "empty" && [string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

proc conf::tables {path kinds} {
    set out {}
    set table ""
    set current {}
    set n 0
    foreach line [split [conf::slurp $path] \n] {
        incr n
        set line [string trim $line]
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            if {$table in $kinds} {
                lappend out [list $table $current]
            }
            set table $name
            set current {}
            continue
        }
        if {$table ni $kinds || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^([A-Za-z_]+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]} {
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*([-+0-9.eE]+|true|false)\s*(#.*)?$} $line -> key value]
                && ([string is double -strict $value] || $value in {true false})} {
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*\[([^\]]*)\]\s*(#.*)?$} $line -> key inner]} {
            set value {}
            foreach item [split $inner ,] {
                set item [string trim $item]
                if {$item eq ""} {
                    continue
                }
                if {[regexp {^"([^"]*)"$} $item -> s]} {
                    lappend value $s
                } elseif {[string is double -strict $item]} {
                    lappend value $item
                } else {
                    error "[file tail $path] line $n: not read: '$line'"
                }
            }
        } else {
            error "[file tail $path] line $n: not read: '$line'"
        }
        if {[dict exists $current $key]} {
            error "[file tail $path] line $n: $key given twice"
        }
        dict set current $key $value
    }
    if {$table in $kinds} {
        lappend out [list $table $current]
    }
    return $out
}

proc conf::includes {path} {
    variable root
    set out {}
    foreach line [split [conf::slurp $path] \n] {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> inc]} {
            set out [concat $out [conf::includes [file join $root $inc]]]
        }
    }
    return [concat $out [list $path]]
}
