# Tests of the density rule in make layout: a copy of the layout scripts draws the bias cell as
# it is, and again with tests/faults/bias_channel_via_single_cut.patch applied, which must fail.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase ulltia-layout-[pid]]
file delete -force $work
file mkdir $work

# a copy of the Makefile and layout/ in DIR, the patch applied when given: make's exit status,
# and its output with the paths' log
proc drawn {dir {patch ""}} {
    global root
    file mkdir $dir
    file copy [file join $root Makefile] [file join $root layout] $dir
    if {$patch ne ""} {
        exec patch -s -p1 -d $dir -i [file join $root $patch]
    }
    set st [catch {exec make -C $dir build/layout/ulltia_bias.gds 2>@1} out]
    set paths [file join $dir build layout ulltia_bias_paths.txt]
    if {[file exists $paths]} {
        set f [open $paths]
        append out \n [read $f]
        close $f
    }
    list $st $out
}

test layout-1.1 {the bias cell as it is draws, every path within the rule} -body {
    lassign [drawn [file join $work plain]] st out
    list $st [regexp {error:} $out] [regexp {ulltia_bias path ICS: [0-9.]+ ohm} $out]
} -result {0 0 1}

test layout-1.2 {a single cut on the ICS leg fails make layout, naming the path} -body {
    lassign [drawn [file join $work fault] tests/faults/bias_channel_via_single_cut.patch] st out
    list [expr {$st != 0}] [regexp {error: ulltia_bias path ICS: via2 at \([0-9., ]+\) is a single cut} $out]
} -result {1 1}

file delete -force $work
cleanupTests
