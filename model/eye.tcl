# make model-eye: PRBS15 eyes of the real-number model at each of the five corners, each with its
# own corner's parameters, recorded in doc/model_eyes.md, failures too (outside CI)
#
#     tclsh model/eye.tcl -out build/model-eye -doc doc/model_eyes.md [-j 3] [-note TEXT]
#
#  1. `signoff sim signoff/ulltia.toml model` at the five corners: the model bench (model/bench.tcl)
#     fits each corner's parameters to the core's and the buffer's block decks and writes them to
#     its run folder's params.txt.
#  2. each range at its eye bench's rate and edge (bench/lib/prbs.tcl), PRBS15, 0 and 40 uA from
#     t0 = 1 ns through model/tb_prbs.sv: 2000 bits, in which the coupling's high-pass (0.3-0.5 us)
#     leaves the mean it started from, then one whole pattern (the judged bits) and 3 more; OUT
#     every UI/64 to OUT/RANGE_CORNER.txt, whose header's from_ps is the first judged bit's start.
#  3. the eye ratio by the eye benches' definition (meas/eye.tcl, eye::opening) over
#     40 uA x |Zt(100 MHz)|, Zt from the model's own sweep (model/tb_sweep.sv).
# exits 1 when any corner failed to run or any eye ratio is under 0.6, the eye row's limit.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root meas eye.tcl]

set corners {tt ss_hot ss_cold ff_cold ff_hot}
# range, rate, 10-90% edge: the eye benches' (prbs::decks)
set ranges {hg 2.5e9 80e-12 wr 5.0e9 40e-12}
set lead 2000
set order 15

proc usage {} {
    error "usage: tclsh model/eye.tcl -out DIR -doc FILE \[-j N\] \[-note TEXT\]"
}

# The parameters in a model bench run's params.txt, as a dict of HG and WR dicts.
proc read_params {path} {
    if {![file isfile $path]} {
        error "no $path: the model bench did not finish"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set p [dict create]
    foreach line [split $text "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(HG|WR)_(\w+) (\S+)$} $line -> r k v]} {
            error "an unreadable line in $path: '$line'"
        }
        dict set p $r $k $v
    }
    return $p
}

proc main {argv} {
    global root corners ranges lead order
    set out ""
    set doc ""
    set jobs 3
    set note ""
    foreach {k v} $argv {
        switch -- $k {
            -out {set out $v}
            -doc {set doc $v}
            -j {set jobs $v}
            -note {set note $v}
            default {usage}
        }
    }
    if {$out eq "" || $doc eq "" || [llength $argv] % 2} {
        usage
    }
    file mkdir $out
    set sim [file join $out sim]
    set log [file join $out sim.txt]
    set started [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""}]
    puts "== signoff sim signoff/ulltia.toml model at [join $corners ,] (log $log)"
    set simfail [catch {exec signoff sim signoff/ulltia.toml model --corner [join $corners ,] \
        --out $sim -j $jobs > $log 2>@1} message]

    set nbits [expr {$lead + (1 << $order) - 1 + 3}]
    set bits [prbs::bits $order $nbits]
    set first $lead
    set last [expr {$lead + (1 << $order) - 2}]
    set rows {}
    set failures {}
    foreach corner $corners {
        if {[catch {read_params [file join $sim spec model $corner params.txt]} params]} {
            lappend failures "$corner: $params"
            continue
        }
        foreach {range rate edge} $ranges {
            set R [string toupper $range]
            set name ${range}_$corner
            puts "== $name"
            if {[catch {
                set resp [model::sweep $params {100e6} [file join $out $name sweep]]
                lassign [dict get $resp $range] fz mz
                set zt [lindex $mz 0]
                set s [expr {[dict get $params $R ZT0] > 0 ? 1 : -1}]
                lassign [model::prbs $params $bits $rate $edge $range [file join $out $name] \
                    [list T0 $prbs::t0 LO $prbs::lo HI $prbs::hi STEPS 64 FIRST $first]] t v
                file rename -force [file join $out $name out.txt] [file join $out $name.txt]
                lassign [eye::opening $t $v $bits $prbs::t0 [expr {1.0 / $rate}] $s $first $last] open phase
                set swing [expr {($prbs::hi - $prbs::lo) * $zt}]
                lappend rows [list $corner $range $rate [dict get $params $R F0] [dict get $params $R Q] \
                    [dict get $params $R FHP] [dict get $params $R TD] $zt [expr {$open * 1e3}] [expr {$swing * 1e3}] \
                    [expr {$open / $swing}] [expr {$phase * 1e12}]]
            } message]} {
                lappend failures "$name: $message"
            }
        }
    }
    if {$simfail} {
        lappend failures "signoff sim exited non-zero ([lindex [split $message \n] 0]); see $log"
    }

    # The record.
    set md {}
    lappend md "# PRBS15 eyes of the real-number model" ""
    lappend md "Generated by \`make model-eye\` (model/eye.tcl); do not edit. Run $started UTC on commit\
        $commit[expr {$dirty ? " with uncommitted changes" : ""}][expr {$note ne "" ? "; $note" : ""}]."
    lappend md "" "What was run: \`signoff sim signoff/ulltia.toml model\` at the five locked corners (the\
        model bench fits each corner's parameters, the delay included, to the core's and the buffer's\
        block decks); then model/ulltia.sv in Icarus (model/tb_prbs.sv) with PRBS15 (x^15 + x^14 + 1),\
        0 and 40 uA, 2000 bits and then one whole pattern (32767 judged bits), HG at 2.5 Gb/s with\
        80 ps edges and WR at 5 Gb/s with 40 ps edges (the eye benches' sources, bench/lib/prbs.tcl),\
        OUT sampled every UI/64. Eye ratio by the eye benches' definition (meas/eye.tcl): the best\
        phase over 3 UI, inner height over 40 uA x |Zt(100 MHz)|, Zt from the model's own sweep.\
        These are model figures; the transistors' PRBS7 eyes are the eye benches' (signoff/ulltia.toml)."
    lappend md "" "| Corner | Range | Rate (Gb/s) | F0 (GHz) | Q | FHP (MHz) | TD (ps) | Zt(100 MHz) (dBohm) | Opening (mV) | Swing (mV) | Eye ratio | Phase (ps) |"
    lappend md "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row corner range rate f0 q fhp td zt open swing ratio phase
        lappend md [format "| %s | %s | %.1f | %.3f | %.3f | %.3f | %.1f | %.2f | %.2f | %.2f | %.3f | %.1f |" \
            $corner [string toupper $range] [expr {$rate / 1e9}] [expr {$f0 / 1e9}] $q [expr {$fhp / 1e6}] \
            [expr {$td * 1e12}] \
            [expr {20.0 * log10($zt)}] $open $swing $ratio $phase]
        if {$ratio < 0.6} {
            lappend failures [format "%s %s: eye ratio %.3f is under 0.6" $corner $range $ratio]
        }
    }
    lappend md "" "Failures:" ""
    if {[llength $failures] == 0} {
        lappend md "none."
    } else {
        foreach x $failures {
            lappend md "- $x"
        }
    }
    set f [open [file join $root $doc] w]
    puts $f [join $md "\n"]
    close $f
    puts "wrote $doc"
    foreach x $failures {
        puts "error: $x"
    }
    return [expr {[llength $failures] > 0}]
}

if {[catch {main $argv} code]} {
    puts "error: $code"
    exit 1
}
exit $code
