# The information benches run (the datasheet's figures that gate nothing): every bench of
# signoff/info/ulltia_info.toml at the corners it needs, its figures in one table and its curves'
# data files in one folder.
#
#     tclsh signoff/info/run.tcl [-config FILE] [-out DIR] [-j N] [-signoff CMD]     (make info)
#
# For each bench of inforun::plan, in its order, one
#     signoff sim CONFIG BENCH --corner C1,C2,... --out OUT/BENCH -j N
# (its output in OUT/BENCH.log). Then, for each of its corners, from the run folder
# OUT/BENCH/spec/BENCH/CORNER: every "name = number" line of run.log and post.log (the ngspice log
# and the post's output, the lines signoff reads as figures) goes to OUT/figures.csv as
#     bench,corner,name,value,netlist
# with netlist "extracted" when signoff's closing line leaves ulltia out of the cells it
# simulated from their schematic, else "schematic" (also for a deck that uses no cell of the IP,
# rppd_noise); and each data file that the bench writes is copied to OUT/data/ as
# NAME_CORNER.dat (psrr_hg.dat at tt -> psrr_hg_tt.dat).
#
# OUT/tree.txt records the tree the benches ran on: "commit HASH" (git's HEAD) and a line
# "changed PATH" for each file of cells/ bench/ meas/ layout/ signoff/ that differs from it.
# A run fails when signoff sim exits non-zero or names the bench and corner with an ngspice error,
# when run.log is missing, when run.log or post.log holds a line "error: ...", when a post was
# configured and post.log is missing, when a figure is not a finite number, when the run printed
# no figure or lacks one that the bench's header promises (inforun::plan), or when a data file is
# missing or empty. Every failure is printed as "error: ..."; figures.csv is written with what was
# read, and the script exits 1. Exit 0 only when every bench ran at every corner of its plan.
# Nothing here judges a figure: they are information.
#
# Sourced: inforun::config, inforun::figures and inforun::netlist take paths and text.

namespace eval inforun {}

# NAMES with hg_ and with wr_ before each.
proc inforun::both {names} {
    return [concat [lmap n $names {string cat hg_ $n}] [lmap n $names {string cat wr_ $n}]]
}

# PREFIX followed by each of SUFFIXES.
proc inforun::each {prefix suffixes} {
    return [lmap x $suffixes {string cat $prefix $x}]
}

namespace eval inforun {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    # Each bench: its corners, the data files it writes in its run folder, and the figures that
    # its header promises (a run that lacks one fails, whatever else it printed: ngspice's meas
    # lines print figures of their own).
    # Corners: the worst corner differs between the figures of one bench (the ripple equivalent
    # is largest at ff_cold, the fall of Zt with the mean photocurrent at ss_hot and its least
    # value at ff_hot, the burst and the RANGE change slowest at ss_cold, noise highest at ff_hot:
    # `signoff sim` of each bench at the five corners, core extracted), and a resized block can
    # move it; so the benches that need tt and their worst corner run at all five (about 2.5
    # minutes for `make info` with -j 2). in_cap: ss_hot, the corner of the least WR bandwidth
    # (design-review.md, L8). rppd_noise: all five, which hold tt, 0 C and 85 C. range_th: all five.
    # package: all five, the bond wires' cost at each.
    variable all {tt ss_hot ss_cold ff_cold ff_hot}
    variable plan {}
    set psrr {psrr_db_100m ripple_ua_100m bw_ghz ripple_ua_peak ripple_peak_mhz psrr_db_peak psrr_peak_mhz}
    lappend plan psrr $all {psrr_hg.dat psrr_wr.dat psrr_hgv.dat psrr_wrv.dat} \
        [concat [inforun::both $psrr] [lmap n $psrr {string cat hgv_ $n}] [lmap n $psrr {string cat wrv_ $n}]]
    lappend plan zt_mean $all {zt_mean.dat} \
        [inforun::both [inforun::each zt_dbohm_ {0 20 50 100 200 300 400 500}]]
    lappend plan burst $all {burst.dat} [inforun::both {recover_ns swing_mv}]
    lappend plan range_step $all {range_step.dat} \
        {settle_hg_wr_us settle_wr_hg_us step_hg_wr_mv step_wr_hg_mv}
    lappend plan noise $all {noise_hg.dat} {hg_in_rms_ua wr_in_rms_ua wr_in_rms_2g5_ua}
    lappend plan in_cap {ss_hot} {in_cap.dat} [concat [inforun::each cap_ff_c {25 50 75 100}] \
        [inforun::each wr_bw_ghz_c {0 25 50 75 100}] \
        [inforun::each wr_peaking_db_c {0 25 50 75 100}]]
    lappend plan rppd_noise $all {} {rppd_ohm rppd_nv_rthz ideal_nv_rthz rppd_noise_ratio}
    lappend plan range_th $all {} {th_v ipd_ua}
    lappend plan package $all {} [concat [inforun::both {bw_ideal_ghz bw_bonded_ghz bw_loss_pct \
        peaking_ideal_db peaking_bonded_db peaking_rise_db zt_shift_db}] {supply_res_ghz supply_res_ohm}]
}
source [file join $inforun::root meas conf.tcl]

# The [[corner]] names and [[bench]] blocks of the TOML configuration PATH: {corners benches}, with
# benches a dict name -> dict of its keys, as conf::tables reads them (meas/conf.tcl).
proc inforun::config {path} {
    set corners {}
    set benches [dict create]
    foreach block [conf::tables $path {corner bench}] {
        lassign $block table current
        if {![dict exists $current name]} {
            error "a \[\[$table\]\] without a name"
        }
        if {$table eq "corner"} {
            lappend corners [dict get $current name]
        } else {
            dict set benches [dict get $current name] $current
        }
    }
    if {[llength $corners] == 0} {
        error "[file tail $path] has no \[\[corner\]\]"
    }
    if {[dict size $benches] == 0} {
        error "[file tail $path] has no \[\[bench\]\]"
    }
    return [list $corners $benches]
}

# The figures of one run's log text: a list of name value pairs, from the lines "name = number"
# (ngspice's print and meas lines, a post's lines); a line "error: ..." is an error, as is a figure
# that is not a finite number.
proc inforun::figures {text what} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp -nocase {^\s*error\s*:} $line]} {
            error "$what line $n: [string trim $line]"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![regexp {^[-+]?[0-9.]} $value] && ![regexp -nocase {^[-+]?(nan|inf)} $value]} {
                continue
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$what line $n: $name is not a finite number: '[string trim $line]'"
            }
            lappend out $name $value
        }
    }
    return $out
}

# "extracted" or "schematic", from signoff sim's output: its closing line names the cells that it
# simulated from their schematic ("Schematic of A, B; runs in ..."), or says "Configured netlists"
# when every cell was as configured (every cell extracted) or none was used.
proc inforun::netlist {logtext uses_ip} {
    if {!$uses_ip} {
        return schematic
    }
    if {[regexp {Schematic of ([^;\n]+);} $logtext -> cells]} {
        set cells [lmap c [split $cells ,] {string trim $c}]
        return [expr {"ulltia" in $cells ? "schematic" : "extracted"}]
    }
    if {[regexp {Configured netlists} $logtext]} {
        return "extracted"
    }
    error "signoff's closing line does not say which cells were schematic"
}

proc inforun::main {argv} {
    variable root
    variable plan
    set opts [dict create -config signoff/info/ulltia_info.toml -out build/info -j 2 \
        -signoff signoff]
    if {[llength $argv] % 2} {
        error "usage: tclsh signoff/info/run.tcl \[-config FILE\] \[-out DIR\] \[-j N\]\
            \[-signoff CMD\]"
    }
    foreach {key value} $argv {
        if {![dict exists $opts $key]} {
            error "unknown option $key"
        }
        dict set opts $key $value
    }
    cd $root
    set config [dict get $opts -config]
    set out [dict get $opts -out]
    lassign [inforun::config $config] corners benches
    # The plan and the configuration agree: every bench of one is in the other, every corner known.
    foreach {bench bcorners files wanted} $plan {
        if {![dict exists $benches $bench]} {
            error "bench $bench is not in $config"
        }
        foreach c $bcorners {
            if {$c ni $corners} {
                error "corner $c (bench $bench) is not in $config"
            }
        }
    }
    set planned {}
    foreach {bench bcorners files wanted} $plan {
        lappend planned $bench
    }
    foreach bench [dict keys $benches] {
        if {$bench ni $planned} {
            error "bench $bench of $config has no corners in signoff/info/run.tcl"
        }
    }
    file mkdir $out
    file delete -force [file join $out data] [file join $out figures.csv] [file join $out tree.txt]
    # The tree that the benches ran on: git's HEAD and the files of cells/ bench/ meas/ layout/
    # signoff/ that differ from it, recorded at the start (the datasheet names them).
    variable root
    set head [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [string trimright [exec git -C $root status --porcelain --untracked-files=all -- cells bench meas layout signoff]]
    file mkdir [file join $out data]
    set rows {}
    set failures {}
    foreach {bench bcorners files wanted} $plan {
        set dir [file join $out $bench]
        set log [file join $out $bench.log]
        set cmd [list [dict get $opts -signoff] sim $config $bench --corner [join $bcorners ,] \
            --out $dir -j [dict get $opts -j]]
        puts "== $bench: [join $cmd]"
        set rc [catch {exec {*}$cmd > $log 2>@1}]
        set logtext [expr {[file isfile $log] ? [conf::slurp $log empty] : ""}]
        if {$rc} {
            lappend failures "$bench: signoff sim exited non-zero (see $log)"
            puts "error: [lindex $failures end]"
        }
        set uses_ip [regexp {\.include\s+\.\./cells/ulltia\.spice} \
            [conf::slurp [dict get [dict get $benches $bench] deck]]]
        foreach corner $bcorners {
            set run [file join $dir spec $bench $corner]
            if {[catch {
                if {[regexp -line "^$bench $corner: (ngspice|error|the )\[^\n\]*" $logtext said]} {
                    error "signoff: $said"
                }
                set net [inforun::netlist $logtext $uses_ip]
                set figs [inforun::figures [conf::slurp [file join $run run.log] empty] "run.log"]
                if {[dict exists [dict get $benches $bench] post]} {
                    set post [conf::slurp [file join $run post.log] empty]
                    lappend figs {*}[inforun::figures $post "post.log"]
                }
                if {[llength $figs] == 0} {
                    error "no figure printed"
                }
                set missing {}
                foreach w $wanted {
                    if {![dict exists $figs $w]} {
                        lappend missing $w
                    }
                }
                if {[llength $missing]} {
                    error "no figure [join $missing {, }]"
                }
                foreach file $files {
                    set src [file join $run $file]
                    if {![file isfile $src] || [file size $src] == 0} {
                        error "no data file $file"
                    }
                    file copy -force $src [file join $out data [file rootname $file]_$corner.dat]
                }
            } message]} {
                lappend failures "$bench at $corner: $message (see $run)"
                puts "error: $bench at $corner: $message"
                continue
            }
            foreach {name value} $figs {
                lappend rows [join [list $bench $corner $name $value $net] ,]
            }
            puts "$bench $corner ($net): [expr {[llength $figs] / 2}] figures"
        }
    }
    set f [open [file join $out tree.txt] w]
    puts $f "commit $head"
    foreach line [split $dirty \n] {
        if {$line ne ""} {
            puts $f "changed [string range $line 3 end]"
        }
    }
    close $f
    set f [open [file join $out figures.csv] w]
    puts $f "bench,corner,name,value,netlist"
    foreach row $rows {
        puts $f $row
    }
    close $f
    puts "info: [llength $rows] figures in [file join $out figures.csv], data files in\
        [file join $out data]; [llength $failures] failure(s)"
    return [expr {[llength $failures] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {inforun::main $argv} rc]} {
        puts "error: [string map {"\n" "; "} $rc]"
        exit 1
    }
    exit $rc
}
