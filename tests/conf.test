# Tests of meas/conf.tcl, the reader of whole files and of signoff's TOML configurations that the
# run scripts share (signoff/crossings/run.tcl, signoff/info/run.tcl, datasheet/datasheet.tcl).
#
#     tclsh tests/run.tcl          (prints "N passed, N failed" last; exit 1 when any failed)
#     tclsh tests/conf.test        (tcltest's own summary)
#
# The configurations are written by the tests into a temporary folder, removed at the end.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas conf.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase ulltia-conf-[pid]]
file delete -force $work
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

set good [write good.toml {# a configuration
include = "signoff/ulltia.limits.toml"
kind = "models"

[[corner]]
name = "tt"   # typical
vdd = 3.3
temp = 27

[spice]
options = "method=gear"

[[spec]]
name = "hg_zt"
figure = "ac.hg_zt_dbohm"
min = 64
stretch = false
corners = ["tt", "ss_hot"]

[[bench]]
name = "ac"
deck = "bench/ac.sp"

[[spec]]
name = "wr_bw"
max = -1.5e-3
at = [1, 2.5]
}]

test conf-1.1 {the blocks of the kinds asked for, in order, with their values} -body {
    conf::tables $good {corner spec}
} -result {{corner {name tt vdd 3.3 temp 27}} {spec {name hg_zt figure ac.hg_zt_dbohm min 64 stretch false corners {tt ss_hot}}} {spec {name wr_bw max -1.5e-3 at {1 2.5}}}}

test conf-1.2 {other tables are passed over, whatever they hold} -body {
    lmap b [conf::tables $good bench] {lindex $b 1}
} -result {{name ac deck bench/ac.sp}}

test conf-1.3 {a kind that is not there gives no block} -body {
    conf::tables $good fault
} -result {}

test conf-2.1 {a line that is not read inside a kept block is an error} -body {
    conf::tables [write bad.toml "\[\[spec\]\]\nname = \"x\"\nmin = 6 4\n"] spec
} -returnCodes error -result {bad.toml line 3: not read: 'min = 6 4'}

test conf-2.2 {a key given twice is an error} -body {
    conf::tables [write twice.toml "\[\[corner\]\]\nname = \"a\"\nname = \"b\"\n"] corner
} -returnCodes error -result {twice.toml line 3: name given twice}

test conf-2.3 {an array holding a bare word is an error} -body {
    conf::tables [write array.toml "\[\[spec\]\]\ncorners = \[\"tt\", ss\]\n"] spec
} -returnCodes error -result {array.toml line 2: not read: 'corners = ["tt", ss]'}

test conf-2.4 {the same line outside a kept block is passed over} -body {
    conf::tables [write other.toml "\[\[fault\]\]\nmin = 6 4\n\[\[corner\]\]\nname = \"tt\"\n"] corner
} -result {{corner {name tt}}}

test conf-3.1 {a missing file is an error} -body {
    conf::slurp [file join $work none.toml]
} -returnCodes error -match glob -result {no file */none.toml}

test conf-3.2 {an empty file is an error, unless it may be empty} -body {
    set path [write empty.txt "  \n"]
    list [catch {conf::slurp $path} message] $message [conf::slurp $path empty]
} -match glob -result {1 {*empty.txt is empty} {  *}}

test conf-4.1 {a configuration's includes come first} -body {
    set inner [write inner.toml "kind = \"models\"\n"]
    set outer [write outer.toml "include = \"[file join $work inner.toml]\"\n"]
    lmap p [conf::includes $outer] {file tail $p}
} -result {inner.toml outer.toml}

test conf-4.2 {signoff/ulltia.toml includes the locked limits} -body {
    lmap p [conf::includes [file join $root signoff ulltia.toml]] {file tail $p}
} -result {ulltia.limits.toml ulltia.toml}

file delete -force $work
cleanupTests
