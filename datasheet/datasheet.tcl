# make datasheet: doc/datasheet.md from its template (datasheet/datasheet.in.md) and the figures of
# the runs that made them.
#
#     tclsh datasheet/datasheet.tcl -signoff build/signoff -info build/info \
#         -in datasheet/datasheet.in.md -out doc/datasheet.md
#
# Reads, and never runs:
#   - SIGNOFF/CONFIG/spec/BENCH/CORNER/{run,post,command}.log of `signoff run signoff/CONFIG.toml`
#     (make test) for every CONFIG of the list below: every
#     "name = number" line that a bench printed, at each corner and each mismatch sample
#     (CORNER = tt_sample_N);
#   - the [[spec]] rows of signoff/ulltia.limits.toml (the locked limits) and of the
#     configurations, for the rows table;
#   - INFO/figures.csv of `make info` (bench, corner, name, value, netlist);
#   - the run folders of `make crossings` under CROSSINGS (build/crossings);
#   - SIGNOFF/CONFIG/report.json for each run's verdict and its inputs' SHA-256 (compared with the
#     files as they are now: a file changed since a run stops the script), INFO/tree.txt for the
#     tree that make info ran on, and the runs' times.
# Placeholders of the template:
#   {{generated}}                          this file's own note
#   {{fig CONFIG BENCH NAME CORNER FMT}}   a figure at a corner
#   {{worst CONFIG BENCH NAME min|max FMT [UNIT]}} its least or greatest over the five corners, with
#                                          where
#   {{sample CONFIG BENCH NAME STAT FMT}}  over the mismatch samples: min, max, mean or sigma
#   {{info BENCH NAME CORNER FMT}}         a figure of make info
#   {{xworst PASS BENCH NAME min|max FMT [UNIT]}}  the least or greatest over the crossings of make
#                                          crossings (CROSSINGS/PASS/CROSSING/spec/BENCH/CROSSING/,
#                                          PASS schematic or extracted), with where
#   {{rows}} {{model}} {{infotable}} {{runs}}  the tables
# A placeholder whose figure is missing, a run folder that is missing, or an unparsed line stops
# the script with "error: ..." and exit 1, and no datasheet is written.

namespace eval ds {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_hot ss_cold ff_cold ff_hot}
    # Each configuration: its file, and where its figures come from.
    variable configs {
        ulltia           {signoff/ulltia.toml           extracted}
        ulltia_dc        {signoff/ulltia_dc.toml        schematic}
        ulltia_crossings {signoff/ulltia_crossings.toml extracted}
        ulltia_core      {signoff/ulltia_core.toml      {core extracted, the rest schematic}}
        ulltia_buffer    {signoff/ulltia_buffer.toml    {buffer extracted, the rest schematic}}
        ulltia_bias      {signoff/ulltia_bias.toml      {bias extracted}}
        ulltia_range     {signoff/ulltia_range.toml     {range extracted, the rest schematic}}
        ulltia_top       {signoff/ulltia_top.toml       extracted}
    }
    variable cache [dict create]
    variable info {}
}
source [file join $ds::root meas conf.tcl]

# Every "name = number" line of the logs of one run folder, as a dict (the last value wins).
proc ds::folder {dir} {
    variable cache
    if {[dict exists $cache $dir]} {
        return [dict get $cache $dir]
    }
    if {![file isdirectory $dir]} {
        error "no run folder $dir"
    }
    set figs [dict create]
    set any 0
    foreach log {run.log command.log post.log} {
        set path [file join $dir $log]
        if {![file isfile $path]} {
            continue
        }
        set any 1
        foreach line [split [conf::slurp $path] "\n"] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> n v]
                    && [string is double -strict $v]} {
                dict set figs $n $v
            }
        }
    }
    if {!$any} {
        error "no log in run folder $dir"
    }
    dict set cache $dir $figs
    return $figs
}

proc ds::value {config bench name corner} {
    variable opts
    set dir [file join [dict get $opts -signoff] $config spec $bench $corner]
    set figs [ds::folder $dir]
    if {![dict exists $figs $name]} {
        error "no figure $name in $dir"
    }
    return [dict get $figs $name]
}

# The sample folders of a bench: {values} of NAME over them.
proc ds::samples {config bench name} {
    variable opts
    set dirs [lsort -dictionary [glob -nocomplain -type d \
        [file join [dict get $opts -signoff] $config spec $bench tt_sample_*]]]
    if {[llength $dirs] == 0} {
        error "no mismatch samples of $config $bench"
    }
    return [lmap d $dirs {
        set figs [ds::folder $d]
        if {![dict exists $figs $name]} {
            error "no figure $name in $d"
        }
        dict get $figs $name
    }]
}

proc ds::stat {values what} {
    set n [llength $values]
    switch -- $what {
        min {return [tcl::mathfunc::min {*}$values]}
        max {return [tcl::mathfunc::max {*}$values]}
        mean {return [expr {[tcl::mathop::+ {*}$values] / double($n)}]}
        sigma {
            set m [expr {[tcl::mathop::+ {*}$values] / double($n)}]
            set s 0.0
            foreach v $values {
                set s [expr {$s + ($v - $m) ** 2}]
            }
            return [expr {sqrt($s / ($n - 1))}]
        }
    }
    error "no statistic '$what'"
}

# {value corner} of the least or greatest over the five corners.
proc ds::worst {config bench name how} {
    variable corners
    set best {}
    foreach c $corners {
        set v [ds::value $config $bench $name $c]
        if {$best eq "" || ($how eq "min" ? $v < [lindex $best 0] : $v > [lindex $best 0])} {
            set best [list $v $c]
        }
    }
    return $best
}

proc ds::info_value {bench name corner} {
    variable info
    foreach row $info {
        lassign $row b c n v
        if {$b eq $bench && $c eq $corner && $n eq $name} {
            return $v
        }
    }
    error "no figure $bench.$name at $corner in figures.csv of make info"
}

# The [[spec]] rows of a TOML file, as dicts of their keys (conf::tables, meas/conf.tcl).
proc ds::rows_of {path} {
    return [lmap block [conf::tables $path spec] {lindex $block 1}]
}

# The [[corner]] names of FILES.
proc ds::corners_of {files} {
    set out {}
    foreach path $files {
        foreach block [conf::tables $path corner] {
            lappend out [dict get [lindex $block 1] name]
        }
    }
    if {[llength $out] == 0} {
        error "no \[\[corner\]\] in [join $files {, }]"
    }
    return $out
}

proc ds::fmt {v} {
    set a [expr {abs($v)}]
    if {$a >= 100} {
        return [format %.1f $v]
    } elseif {$a >= 10} {
        return [format %.2f $v]
    }
    return [format %.3f $v]
}

# The rows table.
proc ds::rows {} {
    variable root
    variable configs
    variable corners
    set lines [list "| Row | Figure | Limit | tt | Worst (where) | From | Status |" "|---|---|---|---|---|---|---|"]
    foreach {config spec} $configs {
        lassign $spec file from
        set files [conf::includes [file join $root $file]]
        set ccorners [ds::corners_of $files]
        foreach path $files {
            foreach row [ds::rows_of $path] {
                if {![dict exists $row figure]} {
                    continue
                }
                set figure [dict get $row figure]
                if {![regexp {^([a-z_0-9]+)\.([a-z_0-9]+)$} $figure -> bench name]} {
                    error "a row's figure '$figure' is not BENCH.NAME"
                }
                if {$bench eq "ulltia_core"} {
                    continue
                }
                set has_min [dict exists $row min]
                set has_max [dict exists $row max]
                set limit [join [concat [expr {$has_min ? [list ">= [dict get $row min]"] : {}}] \
                    [expr {$has_max ? [list "<= [dict get $row max]"] : {}}]] ", "]
                set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
                set how [expr {$has_min ? "min" : "max"}]
                set src [expr {$bench eq "model" ? "model against the whole ip, extracted" : $from}]
                set kind [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true" ? "stretch, printed" : "row"}]
                if {[dict exists $row samples]} {
                    set vals [ds::samples $config $bench $name]
                    set stat [expr {[dict exists $row statistic] ? [dict get $row statistic] : "each"}]
                    switch -- $stat {
                        each {set v [ds::stat $vals $how]; set what "worst of [llength $vals] samples"}
                        sigma {set v [ds::stat $vals sigma]; set what "sigma of [llength $vals] samples"}
                        3sigma {
                            set m [ds::stat $vals mean]
                            set s [ds::stat $vals sigma]
                            set v [expr {$how eq "min" ? $m - 3 * $s : $m + 3 * $s}]
                            set what "mean [expr {$how eq "min" ? "-" : "+"}] 3 sigma, [llength $vals] samples"
                        }
                        mean {set v [ds::stat $vals mean]; set what "mean of [llength $vals] samples"}
                        default {error "row [dict get $row name]: statistic $stat not read here"}
                    }
                    set tt "[ds::fmt $v] ($what)"
                    set worst "tt only"
                    set met [expr {($has_min ? $v >= [dict get $row min] : 1) && ($has_max ? $v <= [dict get $row max] : 1)}]
                } else {
                    set cs [expr {[dict exists $row corners] ? [dict get $row corners] : $ccorners}]
                    set tt [expr {"tt" in $cs ? [ds::fmt [ds::value $config $bench $name tt]] : "-"}]
                    set best {}
                    foreach c $cs {
                        set x [ds::value $config $bench $name $c]
                        if {$best eq "" || ($how eq "min" ? $x < [lindex $best 0] : $x > [lindex $best 0])} {
                            set best [list $x $c]
                        }
                    }
                    lassign $best v c
                    set worst "[ds::fmt $v] ($c[expr {[llength $cs] > 1 ? ", of [llength $cs]" : " only"}])"
                    set met [expr {($has_min ? $v >= [dict get $row min] : 1) && ($has_max ? $v <= [dict get $row max] : 1)}]
                }
                if {!$has_min && !$has_max} {
                    set status "reported"
                    set limit "reported"
                } elseif {$kind ne "row"} {
                    set status [expr {$met ? "stretch met" : "stretch missed"}]
                } else {
                    set status [expr {$met ? "met" : "**missed**"}]
                }
                set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
                lappend lines "| $about | $figure | $limit $unit | $tt | $worst | $src | $status |"
            }
        }
    }
    return [join $lines "\n"]
}

# The model's parameters and figures at the five corners (the model bench, signoff/ulltia.toml).
proc ds::model {} {
    variable corners
    set lines [list "| Corner | Range | ZT0 (ohm) | F0 (GHz) | Q | FHP (MHz) | VOUT (V) | Model Zt (dBohm) | Model -3 dB (GHz) | Transistors' -3 dB (GHz) | Error (%) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach c $corners {
        foreach r {hg wr} {
            set row "| $c | [string toupper $r] |"
            foreach {n f} {zt0_ohm %.0f f0_ghz %.3f q %.3f fhp_mhz %.3f vout_v %.3f zt_dbohm %.2f bw_ghz %.3f tia_bw_ghz %.3f bw_err_pct %.2f} {
                append row " [format $f [ds::value ulltia model ${r}_$n $c]] |"
            }
            lappend lines $row
        }
    }
    return [join $lines "\n"]
}

# The information figures (make info): label, bench, name, unit, which other corner (a corner, or
# min/max over the five for the worst), format.
proc ds::infotable {} {
    variable corners
    set spec {
        {Supply ripple: photocurrent that 10 mV on VDD looks like, in-band peak, HG} psrr hg_ripple_ua_peak uA max %.1f
        {Supply ripple: the same, WR} psrr wr_ripple_ua_peak uA max %.1f
        {Supply ripple: OUT over VDD at 100 MHz, HG} psrr hg_psrr_db_100m dB max %.1f
        {Supply ripple: OUT over VDD at 100 MHz, WR} psrr wr_psrr_db_100m dB max %.1f
        {Supply ripple with the photodiode's cathode on VDD, in-band peak, HG} psrr hgv_ripple_ua_peak uA max %.1f
        {Supply ripple with the photodiode's cathode on VDD, in-band peak, WR} psrr wrv_ripple_ua_peak uA max %.1f
        {Zt at 100 MHz with 0 mean photocurrent, HG} zt_mean hg_zt_dbohm_0 dBohm min %.2f
        {Zt at 100 MHz with 0.5 mA mean photocurrent, HG} zt_mean hg_zt_dbohm_500 dBohm min %.2f
        {Zt at 100 MHz with 0 mean photocurrent, WR} zt_mean wr_zt_dbohm_0 dBohm min %.2f
        {Zt at 100 MHz with 0.5 mA mean photocurrent, WR} zt_mean wr_zt_dbohm_500 dBohm min %.2f
        {Recovery after a 1 mA, 10 ns burst, OUT within 5 mV, HG} burst hg_recover_ns ns max %.0f
        {Recovery after a 1 mA, 10 ns burst, WR} burst wr_recover_ns ns max %.0f
        {Settling after RANGE 0 to 1, OUT within 5 mV} range_step settle_hg_wr_us us max %.2f
        {Settling after RANGE 1 to 0, OUT within 5 mV} range_step settle_wr_hg_us us max %.2f
        {WR input-referred noise, 1 MHz-2.5 GHz (.noise)} noise wr_in_rms_2g5_ua {uA rms} max %.3f
        {RANGE threshold} range_th th_v V min %.2f
        {RANGE pull-down current with RANGE at VDD} range_th ipd_ua uA max %.1f
        {rppd noise over an ideal resistor's of its resistance} rppd_noise rppd_noise_ratio {} max %.5f
        {Bond wires (1 nH, 0.3 ohm on each supply pin): WR -3 dB point lost against an ideal supply} package wr_bw_loss_pct % max %.1f
        {Bond wires: HG -3 dB point lost} package hg_bw_loss_pct % max %.1f
        {Bond wires: rise of WR peaking} package wr_peaking_rise_db dB max %.2f
        {Bond wires: supply resonance at the pins, its impedance} package supply_res_ohm ohm max %.0f
    }
    set lines {}
    foreach {label bench name unit how f} $spec {
        set tt [format $f [ds::info_value $bench $name tt]]
        set best {}
        foreach c $corners {
            set v [ds::info_value $bench $name $c]
            if {$best eq "" || ($how eq "min" ? $v < [lindex $best 0] : $v > [lindex $best 0])} {
                set best [list $v $c]
            }
        }
        lappend lines "| $label | $tt $unit | [format $f [lindex $best 0]] $unit ([lindex $best 1], the [expr {$how eq "min" ? "least" : "greatest"}]) | $bench |"
    }
    # WR bandwidth against extra capacitance at IN, ss_hot only
    set caps {}
    foreach c {0 25 50 75 100} {
        lappend caps "$c fF: [format %.3f [ds::info_value in_cap wr_bw_ghz_c$c ss_hot]]"
    }
    lappend lines "| WR -3 dB point at ss_hot with extra capacitance at IN (kit MIM) | - | [join $caps {; }] GHz | in_cap |"
    return [join $lines "\n"]
}

proc ds::dirty {commit dirty} {
    if {$dirty eq ""} {
        return $commit
    }
    return "$commit, except for changes not committed yet: [join [lmap l [split $dirty \n] {string range $l 3 end}] {, }]"
}

# The runs behind the sheet, and whether the files they read are this commit's: each signoff run's
# report.json lists its inputs with their SHA-256, which are compared with the files as they are
# now and with git's HEAD.
proc ds::runs {} {
    variable opts
    variable configs
    variable root
    set lines {}
    set read {}
    set changed {}
    foreach {config spec} $configs {
        set rep [file join [dict get $opts -signoff] $config report.json]
        set text [conf::slurp $rep]
        if {![regexp {"verdict"\s*:\s*"([A-Z]+)"} $text -> verdict]} {
            error "no verdict in $rep"
        }
        if {![regexp {"inputs"\s*:\s*\{([^\}]*)\}} $text -> inputs]} {
            error "no inputs in $rep"
        }
        set n 0
        foreach {-> path hash} [regexp -all -inline {"([^"]+)"\s*:\s*"([0-9a-f]{64})"} $inputs] {
            set full [file normalize [file join $root $path]]
            incr n
            if {![file isfile $full]} {
                lappend changed "$path (gone)"
                continue
            }
            set now [lindex [exec sha256sum $full] 0]
            if {$now ne $hash} {
                lappend changed $path
            }
            lappend read $full
        }
        if {$n == 0} {
            error "$rep lists no input"
        }
        set when [clock format [file mtime $rep] -format {%Y-%m-%d %H:%M} -gmt 1]
        lappend lines "- \`signoff run [lindex $spec 0]\` (as make test runs it), finished $when UTC: SIGNOFF $verdict; $n input files."
    }
    set csv [file join [dict get $opts -info] figures.csv]
    set tree [split [string trim [conf::slurp [file join [dict get $opts -info] tree.txt]]] \n]
    if {![regexp {^commit (\S+)$} [lindex $tree 0] -> icommit]} {
        error "[file join [dict get $opts -info] tree.txt] names no commit"
    }
    set ichanged [lmap l [lrange $tree 1 end] {regsub {^changed } $l ""}]
    lappend lines "- \`make info\` (signoff/info/run.tcl: \`signoff sim\` of signoff/info/ulltia_info.toml), finished\
        [clock format [file mtime $csv] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, on commit $icommit[expr {[llength $ichanged] ? " with these files changed: [join $ichanged {, }]" : ""}]."
    if {[llength $changed]} {
        error "files that the signoff runs read have changed since: [join [lsort -unique $changed] {, }]"
    }
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set rel [lsort -unique [lmap f $read {string range $f [string length [file normalize $root]/] end}]]
    set dirty [string trimright [exec git -C $root status --porcelain --untracked-files=all -- {*}$rel]]
    lappend lines "" "Every input that signoff lists in these runs' report.json (the cells, decks, layout and fault\
        patches, by SHA-256; not the scripts that the benches call, in meas/ and model/) is as it is at\
        commit [ds::dirty $commit $dirty].\
        This sheet was generated [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC.\
        The PNGs are \`make plots\`'s (plots/plots.tcl), which names its own runs in build/plots/runs.txt; the\
        crossings' and the model eyes' documents record their own runs."
    return [join $lines "\n"]
}

proc ds::expand {text} {
    variable opts
    set out ""
    while {[regexp -indices {\{\{([^\}]*)\}\}} $text all inner]} {
        append out [string range $text 0 [expr {[lindex $all 0] - 1}]]
        set words [string range $text {*}$inner]
        set text [string range $text [expr {[lindex $all 1] + 1}] end]
        set args [lassign $words what]
        switch -- $what {
            generated {
                append out "Generated by \`make datasheet\` (datasheet/datasheet.tcl) from datasheet/datasheet.in.md and\
                    the runs listed under Runs at the end; do not edit."
            }
            fig {
                lassign $args config bench name corner f
                append out [format $f [ds::value $config $bench $name $corner]]
            }
            worst {
                lassign $args config bench name how f unit
                lassign [ds::worst $config $bench $name $how] v c
                append out "[format $f $v][expr {$unit eq "" ? "" : " $unit"}] ($c)"
            }
            sample {
                lassign $args config bench name stat f
                append out [format $f [ds::stat [ds::samples $config $bench $name] $stat]]
            }
            info {
                lassign $args bench name corner f
                append out [format $f [ds::info_value $bench $name $corner]]
            }
            xworst {
                lassign $args pass bench name how f unit
                set best {}
                foreach dir [lsort [glob -nocomplain -type d [file join [dict get $opts -crossings] $pass *]]] {
                    set c [file tail $dir]
                    set figs [ds::folder [file join $dir spec $bench $c]]
                    if {![dict exists $figs $name]} {
                        error "no figure $name in [file join $dir spec $bench $c]"
                    }
                    set v [dict get $figs $name]
                    if {$best eq "" || ($how eq "min" ? $v < [lindex $best 0] : $v > [lindex $best 0])} {
                        set best [list $v $c]
                    }
                }
                if {$best eq ""} {
                    error "no crossing run in [file join [dict get $opts -crossings] $pass]"
                }
                append out "[format $f [lindex $best 0]][expr {$unit eq "" ? "" : " $unit"}] ([lindex $best 1])"
            }
            rows {append out [ds::rows]}
            model {append out [ds::model]}
            infotable {append out [ds::infotable]}
            runs {append out [ds::runs]}
            default {error "an unknown placeholder {{$words}}"}
        }
    }
    return $out$text
}

proc ds::main {argv} {
    variable opts
    variable info
    variable root
    set opts [dict create -signoff build/signoff -info build/info -crossings build/crossings \
        -in datasheet/datasheet.in.md -out doc/datasheet.md]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} {
            error "usage: tclsh datasheet/datasheet.tcl \[-signoff DIR\] \[-info DIR\] \[-crossings DIR\] \[-in FILE\] \[-out FILE\]"
        }
        dict set opts $k $v
    }
    set csv [file join [dict get $opts -info] figures.csv]
    set lines [split [string trim [conf::slurp $csv]] "\n"]
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        if {[llength $f] != 5 || ![string is double -strict [lindex $f 3]]} {
            error "an unparsed line in $csv: '$line'"
        }
        lappend info $f
    }
    set text [ds::expand [conf::slurp [file join $root [dict get $opts -in]]]]
    set f [open [file join $root [dict get $opts -out]] w]
    puts -nonewline $f $text
    close $f
    puts "wrote [dict get $opts -out]"
}

if {[catch {ds::main $argv} message]} {
    puts "error: $message"
    exit 1
}
