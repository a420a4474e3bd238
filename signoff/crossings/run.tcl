# The crossings run (specification.md, The check; architecture.md, Corners, layout, model): the ac
# and core_op benches at every corner of signoff/crossings/ulltia_all_crossings.toml, then
# doc/crossings.md.
#
#     tclsh signoff/crossings/run.tcl [-config FILE] [-out DIR] [-doc FILE] [-j N] [-note TEXT]
#                                     [-signoff CMD] [-passes "schematic extracted"]  (make crossings)
#
# Two passes. schematic: every cell from its SPICE netlist (signoff sim --schematic), benches ac and
# core_op (the operating point, whose device probes need the schematic's instance names).
# extracted: every cell as signoff extracts it from its layout key, bench ac; the rows of
# core_op are not run there (a capacitance-only extraction leaves the operating point as it is).
# For each pass and each [[corner]] of the configuration, in its order, one
#     signoff sim CONFIG BENCHES [--schematic] --corner NAME --out OUT/PASS/NAME -j N
# (its output in OUT/PASS/NAME.log), so that each row's status at each crossing is signoff's own, read
# from that run's spec/table.md (Limit, Status; this script judges nothing), and each figure and its
# netlist come from the run's spec/values.csv. Then doc/crossings.md: the crossings, a table of every
# row at every crossing (a row not met there is marked FAIL, with signoff's status), the failures
# again one a line, the commit and the files of the work tree that differ from it, and the netlist.
#
# A crossing whose run left no table.md or values.csv, an unreadable line in either, or a row that
# either file lacks, is a failure of its own in the document, never a pass. Exit 0 when every row
# is met at every crossing, 1 when the document records any failure, 2 (with "error: ...") when no
# document could be written.
#
# Sourced: crossings::config, crossings::read_table, crossings::read_values and crossings::document
# take paths and plain data.

namespace eval crossings {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    # Each pass: its name, the benches it runs, signoff sim's extra flags, and its heading.
    variable passes {
        schematic {ac core_op} {--schematic} "On the schematic"
        extracted {ac}         {}            "With every cell extracted from its layout"
    }
    # The header of signoff's spec/table.md and spec/values.csv, as this script reads them.
    variable table_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    variable values_header "row,where,value,unit,netlist"
}
source [file join $crossings::root meas conf.tcl]

# The [[corner]] and [[spec]] blocks of the TOML configuration PATH: {corners rows}, each a list
# of dicts of their keys, as conf::tables reads them (meas/conf.tcl: a line inside a corner or a
# spec that it cannot read is an error); a corner needs name, process, vdd and temp, a spec name,
# figure and about.
proc crossings::config {path} {
    set corners {}
    set rows {}
    foreach block [conf::tables $path {corner spec}] {
        crossings::Close {*}$block corners rows
    }
    if {[llength $corners] == 0} {
        error "[file tail $path] has no \[\[corner\]\]"
    }
    if {[llength $rows] == 0} {
        error "[file tail $path] has no \[\[spec\]\]"
    }
    return [list $corners $rows]
}

proc crossings::Close {section current cvar rvar} {
    upvar 1 $cvar corners $rvar rows
    switch -- $section {
        corner {
            foreach key {name process vdd temp} {
                if {![dict exists $current $key]} {
                    error "a \[\[corner\]\] without $key"
                }
            }
            lappend corners $current
        }
        spec {
            foreach key {name figure about} {
                if {![dict exists $current $key]} {
                    error "a \[\[spec\]\] without $key"
                }
            }
            lappend rows $current
        }
    }
}

# signoff's spec/table.md of a run folder: a dict, about -> {limit worst where status}.
proc crossings::read_table {path} {
    variable table_header
    set lines [split [string trim [conf::slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne $table_header} {
        error "[file tail $path]: an unknown header '[lindex $lines 0]'"
    }
    if {![regexp {^\|(\s*-+\s*\|){8}$} [string trim [lindex $lines 1]]]} {
        error "[file tail $path]: no separator line under the header"
    }
    set out [dict create]
    set n 2
    foreach line [lrange $lines 2 end] {
        incr n
        set line [string trim $line]
        set cells [lmap c [split [string range $line 1 end-1] |] {string trim $c}]
        if {[string index $line 0] ne "|" || [string index $line end] ne "|" || [llength $cells] != 8} {
            error "[file tail $path] line $n: not a row of 8 cells: '$line'"
        }
        lassign $cells about limit worst unit where least greatest status
        if {$about eq "" || $status eq ""} {
            error "[file tail $path] line $n: a row without its name or status"
        }
        if {[dict exists $out $about]} {
            error "[file tail $path] line $n: row '$about' twice"
        }
        dict set out $about [list $limit $worst $where $status]
    }
    return $out
}

# signoff's spec/values.csv of a run folder: a dict, name -> list of {where value unit netlist}.
proc crossings::read_values {path} {
    variable values_header
    set lines [split [string trim [conf::slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne $values_header} {
        error "[file tail $path]: an unknown header '[lindex $lines 0]'"
    }
    set out [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [split [string trim $line] ,]
        lassign $fields name where value unit netlist
        if {[llength $fields] != 5 || $name eq "" || $where eq "" || $netlist eq ""
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "[file tail $path] line $n: not read: '$line'"
        }
        dict lappend out $name [list $where $value $unit $netlist]
    }
    return $out
}

# The result of one row at one crossing from the run folder's parsed table and values:
# {ok value unit netlist text}; ok is 1 only when signoff's status says "met". Anything missing
# gives ok 0 and says what.
proc crossings::result {row corner table values} {
    set name [dict get $row name]
    set about [dict get $row about]
    if {![dict exists $table $about]} {
        return [list 0 {} {} {} "no row in table.md"]
    }
    lassign [dict get $table $about] limit worst where status
    if {![dict exists $values $name]} {
        return [list 0 {} {} {} "no figure in values.csv ($status)"]
    }
    set hits [lsearch -all -inline -index 0 -exact [dict get $values $name] $corner]
    if {[llength $hits] != 1} {
        return [list 0 {} {} {} "[llength $hits] figures at $corner in values.csv ($status)"]
    }
    lassign [lindex $hits 0] - value unit netlist
    # "met" alone when every cell was as configured, "met on the schematic" when any was schematic
    set ok [expr {$status eq "met" || [string match "met *" $status]}]
    return [list $ok $value $unit $netlist "$limit; $status"]
}

# The text of doc/crossings.md. CORNERS and ROWS as crossings::config gives them; RESULTS a dict
# corner -> row name -> crossings::result, or corner -> "" when the run left nothing to read;
# ERRORS a dict corner -> the reason; INFO a dict with keys command commit differs date seconds note.
proc crossings::document {corners rows results errors info} {
    set out {}
    lappend out "# ulltia: crossings" ""
    lappend out "Generated by `make crossings` (signoff/crossings/run.tcl); do not edit by hand." \
        "Each crossing is one run of" "" "    [dict get $info command]" "" \
        "with NAME the crossing; every status below is signoff's own, from that run's spec/table.md," \
        "and every figure comes from its spec/values.csv." ""
    set nets {}
    dict for {corner byrow} $results {
        if {$byrow eq ""} {
            continue
        }
        dict for {name r} $byrow {
            set net [lindex $r 3]
            if {$net ne "" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set differs [dict get $info differs]
    lappend out "- Run: [dict get $info date], [dict get $info seconds] s, commit [dict get $info commit]\
        [expr {$differs eq "" ? "(the work tree equals it)" : "with the work tree differing in [join $differs {, }]"}]."
    lappend out "- Netlist: [expr {[llength $nets] == 0 ? "none read" : [join $nets {, }]}] (signoff's values.csv, which says\
        schematic whenever any cell is)."
    if {[dict exists $info schematic] && [llength [dict get $info schematic]]} {
        lappend out "- Cells simulated from their schematic, as signoff's closing line names them:\
            [join [dict get $info schematic] {; }]; every other cell is extracted from its layout."
    }
    if {[dict get $info note] ne ""} {
        lappend out "- Note: [dict get $info note]"
    }
    lappend out "" "## The crossings" ""
    lappend out "| Crossing | Transistors | Passives (res, cap, hbt) | Temperature | VDD |" "|---|---|---|---|---|"
    foreach c $corners {
        set pas [lmap k {res cap hbt} {expr {[dict exists $c $k] ? [dict get $c $k] : "typical"}}]
        lappend out "| [dict get $c name] | [dict get $c process] | [join $pas {, }] | [dict get $c temp] C | [dict get $c vdd] V |"
    }
    lappend out "" "## Every row at every crossing" ""
    lappend out "A figure marked FAIL is a row not met there (or not measured); the failures are listed below."
    lappend out ""
    set head "| Row | Figure | Unit |"
    set rule "|---|---|---|"
    foreach c $corners {
        append head " [dict get $c name] |"
        append rule "---|"
    }
    lappend out $head $rule
    set failures {}
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set limit [expr {[dict exists $row min] ? ">= [dict get $row min]" : ""}]
        if {[dict exists $row max]} {
            append limit [expr {$limit eq "" ? "" : ", "}] "<= [dict get $row max]"
        }
        set line "| $name ($limit) | [dict get $row figure] | $unit |"
        foreach c $corners {
            set corner [dict get $c name]
            if {[dict exists $errors $corner]} {
                append line " FAIL (not run) |"
                continue
            }
            lassign [dict get $results $corner $name] ok value unit2 net text
            if {$ok} {
                append line " [format %.5g $value] |"
            } else {
                append line " **FAIL [expr {$value eq "" ? "(no figure)" : [format %.5g $value]}]** |"
                lappend failures "$name at $corner: [expr {$value eq "" ? "no figure" : "$value $unit2"}] ($text)"
            }
        }
        lappend out $line
    }
    lappend out "" "Rows (signoff/crossings/ulltia_all_crossings.toml):" ""
    foreach row $rows {
        lappend out "- [dict get $row name]: [dict get $row about]"
    }
    lappend out "" "## Failures" ""
    dict for {corner reason} $errors {
        lappend failures "$corner: the run could not be read: $reason"
    }
    if {[llength $failures] == 0} {
        lappend out "None: every row is met at every crossing."
    } else {
        foreach f $failures {
            lappend out "- FAIL $f"
        }
    }
    lappend out ""
    return [list [join $out \n] $failures]
}

# The commit, and the files that the runs read (cells/, bench/, meas/, signoff/crossings/) that
# differ from it in the work tree.
proc crossings::commit {} {
    variable root
    set commit [exec git -C $root rev-parse --short=12 HEAD]
    set differs {}
    foreach line [split [exec git -C $root status --porcelain -- cells bench meas signoff/crossings] \n] {
        if {[string trim $line] ne ""} {
            lappend differs [string range $line 3 end]
        }
    }
    return [list $commit $differs]
}

proc crossings::main {argv} {
    variable root
    variable passes
    set opts [dict create -config signoff/crossings/ulltia_all_crossings.toml -out build/crossings \
        -doc doc/crossings.md -j 2 -note "" -signoff signoff -passes "schematic extracted"]
    if {[llength $argv] % 2} {
        error "usage: tclsh signoff/crossings/run.tcl \[-config FILE\] \[-out DIR\] \[-doc FILE\] \[-j N\] \[-note TEXT\] \[-signoff CMD\] \[-passes LIST\]"
    }
    foreach {key value} $argv {
        if {![dict exists $opts $key]} {
            error "unknown option $key"
        }
        dict set opts $key $value
    }
    cd $root
    set config [dict get $opts -config]
    set outdir [dict get $opts -out]
    lassign [crossings::config $config] corners rows
    lassign [crossings::commit] commit differs
    set texts {}
    set all_failures {}
    foreach pass [dict get $opts -passes] {
        if {![dict exists $passes $pass]} {
            error "unknown pass $pass (known: [dict keys $passes])"
        }
    }
    foreach {pass benches flags heading} $passes {
        if {$pass ni [dict get $opts -passes]} {
            continue
        }
        # The rows whose figure comes from a bench of this pass.
        set prows {}
        foreach row $rows {
            if {[lindex [split [dict get $row figure] .] 0] in $benches} {
                lappend prows $row
            }
        }
        file mkdir [file join $outdir $pass]
        set start [clock seconds]
        set results [dict create]
        set errors [dict create]
        set schematic {}
        foreach c $corners {
            set corner [dict get $c name]
            set dir [file join $outdir $pass $corner]
            set log [file join $outdir $pass $corner.log]
            puts "== $pass $corner: [dict get $opts -signoff] sim $config $benches $flags --corner $corner --out $dir -j [dict get $opts -j]"
            # signoff sim exits 1 when a row is missed: its files, not its exit code, say what happened.
            catch {exec {*}[dict get $opts -signoff] sim $config {*}$benches {*}$flags --corner $corner \
                --out $dir -j [dict get $opts -j] > $log 2>@1}
            # signoff's closing line names the cells it simulated from their schematic.
            if {![catch {conf::slurp $log} logtext]
                    && [regexp {Schematic of ([^;\n]+);} $logtext -> cells] && $cells ni $schematic} {
                lappend schematic $cells
            }
            if {[catch {
                set table [crossings::read_table [file join $dir spec table.md]]
                set values [crossings::read_values [file join $dir spec values.csv]]
            } message]} {
                dict set errors $corner "$message (see $log)"
                dict set results $corner ""
                puts "FAIL $pass $corner: $message"
                continue
            }
            foreach row $prows {
                set r [crossings::result $row $corner $table $values]
                dict set results $corner [dict get $row name] $r
                if {![lindex $r 0]} {
                    puts "FAIL $pass [dict get $row name] at $corner: [lindex $r 1] [lindex $r 2] ([lindex $r 4])"
                }
            }
        }
        set info [dict create \
            command "signoff sim $config [string trim "[join $benches] [join $flags]"] --corner NAME --out [file join $outdir $pass NAME] -j [dict get $opts -j]" \
            commit $commit differs $differs date [clock format $start -format "%Y-%m-%d %H:%M"] \
            seconds [expr {[clock seconds] - $start}] note [dict get $opts -note] schematic $schematic]
        lassign [crossings::document $corners $prows $results $errors $info] text failures
        # One section a pass: its title, and the document's headings one level down.
        set lines [split $text \n]
        set lines [lreplace $lines 0 0 "## $heading"]
        set lines [lmap l $lines {expr {[string match "## *" $l] && $l ne "## $heading" ? "#$l" : $l}}]
        lappend texts [join $lines \n]
        lappend all_failures {*}[lmap f $failures {string cat "$pass: " $f}]
    }
    set f [open [dict get $opts -doc] w]
    puts $f "# ulltia: crossings\n"
    puts -nonewline $f [join $texts \n]
    close $f
    puts "crossings: [llength $all_failures] failure(s) over [llength $rows] rows at [llength $corners] crossings;\
        [dict get $opts -doc] written"
    return [expr {[llength $all_failures] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} rc]} {
        puts "error: [string map {"\n" "; "} $rc]"
        exit 2
    }
    exit $rc
}
