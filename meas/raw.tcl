# Reader of ngspice raw files (the files that `write FILE.raw vectors` makes in a .control section).
#
#     source meas/raw.tcl
#     set plots [raw::read ac_hg.raw]          ;# every plot of the file, in file order
#     set ac    [raw::plot $plots "AC Analysis"]
#     set f     [raw::vector $ac frequency]    ;# complex data come as {re im} pairs
#     set z     [raw::vector $ac v(out)]
#
# Formats: binary (ngspice's default) and ascii (`set filetype=ascii`), real and complex flags,
# several plots a file. Binary data are IEEE doubles, little-endian, as ngspice writes them on the
# machines this project runs on. Every value of a complex plot is a (re, im) pair, the scale
# included.
#
# A file that can't be read whole is an error, never partial data: a missing file, a header line
# that is not one of ngspice's, a count that is not a number, fewer points than the header
# announces, a short binary block, a value that is not a finite number. Multi-dimensional plots
# (a "Dimensions:" line) and unpadded data are not read: no bench here writes them.

namespace eval raw {
    # Header keys that ngspice writes, as they appear before the colon (compared in lower case).
    variable keys {title date command option plotname flags {no. variables} {no. points}}
}

# The plots of the raw file at PATH, as a list of dicts with the keys
#   title plotname flags complex npoints names types columns
# names and types are lists in file order; columns is a list of value lists, one per variable,
# each value a number (real plot) or a {re im} pair (complex plot).
proc raw::read {path} {
    if {![file isfile $path]} {
        error "raw file $path does not exist"
    }
    set f [open $path rb]
    set data [::read $f]
    close $f
    if {[string length $data] == 0} {
        error "raw file $path is empty"
    }
    set plots {}
    set pos 0
    set end [string length $data]
    while {$pos < $end} {
        # Blank lines between plots carry nothing.
        if {[regexp -start $pos -indices {\A[ \t\r]*\n} $data m] && [lindex $m 0] == $pos} {
            set pos [expr {[lindex $m 1] + 1}]
            continue
        }
        if {[string trim [string range $data $pos end]] eq ""} {
            break
        }
        lappend plots [raw::ReadPlot $path $data pos]
    }
    if {[llength $plots] == 0} {
        error "raw file $path holds no plot"
    }
    return $plots
}

# One line of DATA from the offset in the variable POSVAR (advanced past the newline); error when no
# newline ends it, which only a cut file leaves.
proc raw::Line {path data posVar} {
    upvar 1 $posVar pos
    set nl [string first "\n" $data $pos]
    if {$nl < 0} {
        error "raw file $path is truncated inside its header (no end of line after offset $pos)"
    }
    set line [string range $data $pos [expr {$nl - 1}]]
    set pos [expr {$nl + 1}]
    return [string trimright $line "\r"]
}

proc raw::Count {path key value} {
    set value [string trim $value]
    if {![regexp {^[0-9]+$} $value] || $value == 0} {
        error "raw file $path: garbled header line '$key: $value' (expected a positive count)"
    }
    return [scan $value %d]
}

proc raw::ReadPlot {path data posVar} {
    upvar 1 $posVar pos
    variable keys
    set head [dict create]
    set names {}
    set types {}
    set format ""
    while {$format eq ""} {
        set line [raw::Line $path $data pos]
        if {![regexp {^([A-Za-z][A-Za-z. ]*):(.*)$} $line -> key value]} {
            error "raw file $path: garbled header line '[string range $line 0 60]'"
        }
        set key [string tolower [string trim $key]]
        set value [string trim $value]
        if {$key in {binary values}} {
            if {$value ne ""} {
                error "raw file $path: garbled header line '$line'"
            }
            set format $key
        } elseif {$key eq "variables"} {
            if {$value ne ""} {
                error "raw file $path: garbled header line '$line'"
            }
            if {![dict exists $head {no. variables}]} {
                error "raw file $path: 'Variables:' comes before 'No. Variables:'"
            }
            set nvars [raw::Count $path {No. Variables} [dict get $head {no. variables}]]
            for {set i 0} {$i < $nvars} {incr i} {
                set vline [raw::Line $path $data pos]
                set fields [regexp -all -inline {\S+} $vline]
                if {[llength $fields] < 3 || [lindex $fields 0] ne $i
                        || ![regexp {^[ \t]} $vline]} {
                    error "raw file $path: garbled variable line '$vline' (expected variable $i of $nvars)"
                }
                lappend names [lindex $fields 1]
                lappend types [lindex $fields 2]
            }
        } elseif {$key eq "dimensions"} {
            error "raw file $path: multi-dimensional plots are not read"
        } elseif {$key in $keys} {
            if {[dict exists $head $key] && $key ni {command option}} {
                error "raw file $path: header line '$key' appears twice in one plot"
            }
            dict set head $key $value
        } else {
            error "raw file $path: garbled header line '[string range $line 0 60]' (unknown key)"
        }
    }
    foreach key {plotname flags {no. variables} {no. points}} {
        if {![dict exists $head $key]} {
            error "raw file $path: a plot has no '$key' header line"
        }
    }
    if {[llength $names] == 0} {
        error "raw file $path: a plot has no 'Variables:' section"
    }
    set npoints [raw::Count $path {No. Points} [dict get $head {no. points}]]
    set flags [string tolower [dict get $head flags]]
    set complex -1
    foreach word $flags {
        switch -- $word {
            real    { if {$complex >= 0} { set complex 2 } else { set complex 0 } }
            complex { if {$complex >= 0} { set complex 2 } else { set complex 1 } }
            padded  {}
            unpadded {
                error "raw file $path: unpadded data are not read"
            }
            default {
                error "raw file $path: garbled header line 'Flags: [dict get $head flags]'"
            }
        }
    }
    if {$complex < 0 || $complex > 1} {
        error "raw file $path: garbled header line 'Flags: [dict get $head flags]'"
    }
    set nvars [llength $names]
    set per [expr {$complex ? 2 : 1}]
    if {$format eq "binary"} {
        set flat [raw::Binary $path $data pos [expr {$npoints * $nvars * $per}]]
    } else {
        set flat [raw::Ascii $path $data pos $npoints $nvars $complex]
    }
    if {[regexp -nocase {nan|inf} $flat]} {
        error "raw file $path: plot '[dict get $head plotname]' holds a value that is not a finite number"
    }
    # Columns from the point-major flat list.
    set stride [expr {$nvars * $per}]
    set columns {}
    for {set j 0} {$j < $nvars} {incr j} {
        set col {}
        if {$complex} {
            for {set i [expr {2 * $j}]} {$i < [llength $flat]} {incr i $stride} {
                lappend col [lrange $flat $i [expr {$i + 1}]]
            }
        } else {
            for {set i $j} {$i < [llength $flat]} {incr i $stride} {
                lappend col [lindex $flat $i]
            }
        }
        lappend columns $col
    }
    return [dict create \
        title [expr {[dict exists $head title] ? [dict get $head title] : ""}] \
        plotname [dict get $head plotname] flags $flags complex $complex npoints $npoints \
        names $names types $types columns $columns]
}

# COUNT doubles from the binary block at the offset in POSVAR.
proc raw::Binary {path data posVar count} {
    upvar 1 $posVar pos
    set bytes [expr {8 * $count}]
    set have [expr {[string length $data] - $pos}]
    if {$have < $bytes} {
        error "raw file $path is truncated: its binary block holds $have of the $bytes bytes that its header announces"
    }
    binary scan $data "@${pos}q${count}" flat
    set pos [expr {$pos + $bytes}]
    # What follows must be the next plot's header (or nothing).
    if {$pos < [string length $data]} {
        set rest [string range $data $pos [expr {$pos + 5}]]
        if {![string match -nocase "title:" $rest] && [string trim $rest] ne ""} {
            set extra [expr {[string length $data] - $pos}]
            error "raw file $path: $extra bytes after a binary block are not a plot\
                (more points than the header announces?)"
        }
    }
    return $flat
}

# The values of an ascii block: lines up to the next header line (a line that starts with a letter).
proc raw::Ascii {path data posVar npoints nvars complex} {
    upvar 1 $posVar pos
    if {[regexp -start $pos -indices {\n[A-Za-z]} $data m]} {
        set stop [lindex $m 0]
        set block [string range $data $pos $stop]
        set pos [expr {$stop + 1}]
    } else {
        set block [string range $data $pos end]
        set pos [string length $data]
        if {[string index $block end] ne "\n"} {
            error "raw file $path is truncated: its last value line has no end of line"
        }
    }
    set tokens [regexp -all -inline {\S+} $block]
    set want [expr {$npoints * ($nvars + 1)}]
    if {[llength $tokens] < $want} {
        error "raw file $path is truncated: [llength $tokens] of the $want fields that its header announces"
    }
    if {[llength $tokens] > $want} {
        error "raw file $path: more values than its header announces"
    }
    set flat {}
    set n 0
    for {set p 0} {$p < $npoints} {incr p} {
        set index [lindex $tokens $n]
        incr n
        if {$index ne $p} {
            error "raw file $path: garbled value block (point $p is numbered '$index')"
        }
        for {set j 0} {$j < $nvars} {incr j} {
            set tok [lindex $tokens $n]
            incr n
            if {$complex} {
                set parts [split $tok ,]
                if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]]
                        || ![string is double -strict [lindex $parts 1]]} {
                    error "raw file $path: garbled complex value '$tok' at point $p"
                }
                lappend flat {*}$parts
            } else {
                if {![string is double -strict $tok]} {
                    error "raw file $path: garbled value '$tok' at point $p"
                }
                lappend flat $tok
            }
        }
    }
    return $flat
}

# The one plot of PLOTS whose plotname is NAME (case-insensitive).
proc raw::plot {plots name} {
    set found [lsearch -all -inline -exact -nocase -index 0 [lmap p $plots {list [dict get $p plotname] $p}] $name]
    if {[llength $found] == 0} {
        set have [lmap p $plots {dict get $p plotname}]
        error "no plot '$name' in the raw file (plots: [join $have {, }])"
    }
    if {[llength $found] > 1} {
        error "[llength $found] plots named '$name' in the raw file"
    }
    return [lindex $found 0 1]
}

# The index of vector NAME in PLOT (case-insensitive), or -1. "v(x)" also finds a vector named
# "x", and "x" one named "v(x)", when the exact name is absent.
proc raw::index {plot name} {
    set names [dict get $plot names]
    set hits [lsearch -all -exact -nocase $names $name]
    if {[llength $hits] == 0} {
        if {[regexp -nocase {^v\((.*)\)$} $name -> inner]} {
            set hits [lsearch -all -exact -nocase $names $inner]
        } else {
            set hits [lsearch -all -exact -nocase $names "v($name)"]
        }
    }
    if {[llength $hits] > 1} {
        error "vector '$name' appears [llength $hits] times in plot '[dict get $plot plotname]'"
    }
    return [expr {[llength $hits] ? [lindex $hits 0] : -1}]
}

proc raw::has {plot name} {
    return [expr {[raw::index $plot $name] >= 0}]
}

# The values of vector NAME in PLOT; error when there is no such vector.
proc raw::vector {plot name} {
    set i [raw::index $plot $name]
    if {$i < 0} {
        error "no vector '$name' in plot '[dict get $plot plotname]' (vectors: [join [dict get $plot names] {, }])"
    }
    return [lindex [dict get $plot columns] $i]
}

# The scale (first vector) of PLOT: its name and its values.
proc raw::scale {plot} {
    return [list [lindex [dict get $plot names] 0] [lindex [dict get $plot columns] 0]]
}

# The one plot of PLOTS that holds every vector in NAMES.
proc raw::find {plots names} {
    set found {}
    foreach p $plots {
        set all 1
        foreach n $names {
            if {![raw::has $p $n]} {
                set all 0
                break
            }
        }
        if {$all} {
            lappend found $p
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] plots in the raw file hold the vectors [join $names {, }] (one expected)"
    }
    return [lindex $found 0]
}

# Parts of complex data: lists of {re im} to lists of numbers.
proc raw::re {values} {
    return [lmap z $values {lindex $z 0}]
}

proc raw::im {values} {
    return [lmap z $values {lindex $z 1}]
}

proc raw::mag {values} {
    return [lmap z $values {expr {hypot([lindex $z 0], [lindex $z 1])}}]
}
