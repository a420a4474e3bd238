# The datasheet's plots: runs the benches that they need with `signoff sim` (every cell extracted, as
# signoff/ulltia.toml has it), reads the curves from the runs' files with meas/raw.tcl, writes the
# gnuplot data and scripts under build/plots/ and has gnuplot draw each PNG (640 x 400) into doc/.
#
#     tclsh plots/plots.tcl [-out build/plots] [-doc doc] [-model build/model-eye] [-info build/info] [-j 2]
#
# From the project's root (make plots runs it after make layout-png; make model-eye and make info
# are run before it, each as its own make target). Each bench is one signoff sim at all five locked corners (a second --out into the same
# folder would empty it), into OUT/BENCH/spec/BENCH/CORNER/.
#   doc/zt_corners.png     |Zt| in dBohm, 10 MHz to 20 GHz, both ranges at the five corners, from
#                          the ac bench (ac_hg.raw, ac_wr.raw); the specification's 64 and 55 dBohm
#                          minima (at 100 MHz) as dotted lines.
#   doc/noise_density.png  the HG input-referred noise current density in pA/rtHz, 1 MHz to
#                          1.2 GHz, at the five corners, from the file that bench/noise.sp's wrdata
#                          line writes (column inoise_spectrum); each curve's own integral must agree
#                          with the hg_in_rms_ua that the same run printed (within 2%), so that no
#                          other range's or run's spectrum is drawn as HG's.
#   doc/eye_hg.png, doc/eye_wr.png   OUT's PRBS7 eye over 2 UI at the corner of the range's least
#                          eye ratio (eye_hg, eye_wr; ratio, opening and best sampling phase as
#                          meas/eye.tcl printed them in post.log), over the bits that meas/eye.tcl
#                          judges (the first pattern is settling and left out). The fold puts OUT's
#                          crossings of its mean at 0, 1 and 2 UI; dashed: meas/eye.tcl's phase.
#   doc/model_eye.png      the real-number model's PRBS15 eye, HG and WR at ss_hot, two panels, from
#                          make model-eye's files <range>_<corner>.txt (model/tb_prbs.sv): a header
#                          line of key=value pairs, "# rate=... ui_ps=... t0_ps=... from_ps=..."
#                          (from_ps: the first judged bit's start, t0_ps when absent; dt_ps, the
#                          sampling step, 1 ps when absent), then time in ps and OUT in V. Folded
#                          from from_ps like the transistors' eyes; the files carry no bits,
#                          so the dashed lines are the phase of the widest gap around the mean.
#   doc/psrr.png           the photocurrent that 10 mV on VDD looks like, against frequency, both
#                          ranges at the five corners, from make info's files (bench/psrr.sp; make
#                          info is run before, as make model-eye is).
# Writes build/plots/runs.txt: every run's command, corners, netlist, date and commit, and the
# model's files. A run that fails, a file that is missing or can't be read, a curve outside its
# range or a PNG that gnuplot does not write (or writes at 100 kB or more) is an "error: ..." line;
# what can be drawn is drawn, and the script exits 1 after its last plot.
#
# Sourced (with argv0 another script), it only defines the procs.

namespace eval plots {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable config signoff/ulltia.toml
    # The specification's five locked corners.
    variable corners {tt ss_hot ss_cold ff_cold ff_hot}
    # Bit rates of the eye benches (their posts in signoff/ulltia.toml: meas/eye.tcl -rate ...).
    variable rates {eye_hg 2.5e9 eye_wr 5e9}
    # Limits drawn: Zt at 100 MHz (specification), integrated HG noise 1 MHz-1.2 GHz.
    variable zt_min {hg 64 wr 55}
    variable noise_max_ua 2.0
    variable size "640,400"
    variable term {set terminal pngcairo size %s font "DejaVu Sans,9" noenhanced}
    variable max_png 100000
    variable errors {}
    variable runs {}
}
source [file join $plots::root meas raw.tcl]
source [file join $plots::root meas eye.tcl]

proc plots::fail {message} {
    variable errors
    lappend errors $message
    puts "error: $message"
}

proc plots::slurp {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc plots::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# The commit the runs were made on: short hash, and "+changes" when cells/, bench/, meas/, layout/
# or signoff/ differ from it.
proc plots::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        error "git rev-parse failed: $hash"
    }
    set dirty [catch {exec git -C $root diff --quiet HEAD -- cells bench meas layout signoff}]
    return [expr {$dirty ? "$hash+changes" : $hash}]
}

proc plots::today {} {
    return [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
}

proc plots::now {} {
    return [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
}

# Runs BENCH at CORNERS into OUT/BENCH (one signoff sim, which empties its folder first) and returns
# the run folders, a dict corner -> folder. Error when signoff fails or a folder is missing.
proc plots::sim {out bench corners jobs} {
    variable config
    variable runs
    set dir [file join $out $bench]
    set cmd [list signoff sim $config $bench --corner [join $corners ,] --out $dir -j $jobs]
    set log [file join $out $bench.txt]
    puts "== $cmd"
    if {[catch {exec {*}$cmd > $log 2>@1} message]} {
        error "signoff sim of bench $bench failed (see $log): [lindex [split $message \n] 0]"
    }
    set folders [dict create]
    set kinds {}
    foreach c $corners {
        set d [file join $dir spec $bench $c]
        if {![file isdirectory $d]} {
            error "signoff sim of bench $bench left no run folder $d"
        }
        # A post that failed at a corner (meas/ac.tcl, meas/eye.tcl, meas/opcheck.tcl) voids the run.
        set post [file join $d post.log]
        if {[file isfile $post] && [regexp -line {^error:.*$} [plots::slurp $post] line]} {
            error "bench $bench at $c: $post: $line"
        }
        dict set folders $c $d
        lappend kinds [plots::netlist $d]
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} {
        error "bench $bench ran extracted at some corners and not at others"
    }
    lappend runs [list $bench [join $cmd] $corners [lindex $kinds 0] [plots::now] [plots::commit]]
    return $folders
}

# "extracted" when the run's cells.spice holds the top, ulltia, as signoff extracted it from the
# layout, else "schematic".
proc plots::netlist {dir} {
    set text [plots::slurp [file join $dir cells.spice]]
    if {[regexp -line {^\* ulltia, extracted} $text]} {
        return "extracted"
    }
    return "schematic"
}

# The figure NAME that a run printed ("name = number") in FILE of folder DIR.
proc plots::figure {dir file name} {
    set text [plots::slurp [file join $dir $file]]
    if {[regexp -line {^error:.*$} $text line]} {
        error "[file join $dir $file]: $line"
    }
    if {![regexp -line "^$name *= *(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "[file join $dir $file] prints no figure $name"
    }
    return $value
}

# The footer of a plot: the runs behind it.
proc plots::footer {what} {
    return "$what; [plots::today], commit [plots::commit] (build/plots/runs.txt)"
}

# Runs gnuplot on SCRIPT (which writes PNG), then copies PNG to DEST. Error on gnuplot's failure,
# any warning it prints, or a PNG that is missing or too large.
proc plots::draw {script png dest} {
    variable max_png
    file delete -force $png
    set failed [catch {exec gnuplot $script 2>@1} output]
    if {$failed || [regexp -nocase {warning|error} $output]} {
        error "gnuplot $script: [string map {\n {; }} [string trim $output]]"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot $script wrote no $png"
    }
    if {[file size $png] >= $max_png} {
        error "$png is [file size $png] bytes (a datasheet plot stays under $max_png)"
    }
    file copy -force $png $dest
    puts "[file tail $dest]: [file size $dest] bytes"
}

# --- Zt ---------------------------------------------------------------------------------------

# |Zt| in dBohm of RAW (the ac bench's ac_hg.raw or ac_wr.raw) between F0 and F1 Hz, as lines
# "f z". Error when the sweep does not cover F0 .. F1.
proc plots::zt_curve {raw f0 f1} {
    set plot [raw::plot [raw::read $raw] "AC Analysis"]
    if {![dict get $plot complex]} {
        error "$raw: the AC plot holds real data, not complex v(out)"
    }
    set f [raw::re [raw::vector $plot frequency]]
    set mag [raw::mag [raw::vector $plot v(out)]]
    if {[lindex $f 0] > $f0 * 1.0001 || [lindex $f end] < $f1 / 1.0001} {
        error "$raw: the sweep ([lindex $f 0] to [lindex $f end] Hz) does not cover $f0 to $f1 Hz"
    }
    set lines {}
    foreach x $f m $mag {
        if {$x >= $f0 / 1.0001 && $x <= $f1 * 1.0001} {
            if {!($m > 0)} {
                error "$raw: |Zt| is zero at $x Hz"
            }
            lappend lines [format "%.6e %.4f" $x [expr {20.0 * log10($m)}]]
        }
    }
    return [join $lines \n]\n
}

proc plots::zt {out doc folders} {
    variable corners
    variable zt_min
    variable term
    variable size
    set data [file join $out data]
    set kind [plots::netlist [dict get $folders tt]]
    set curves {}
    set colours {tt #000000 ss_hot #d62728 ss_cold #1f77b4 ff_cold #2ca02c ff_hot #ff7f0e}
    foreach range {hg wr} {
        foreach c $corners {
            set raw [file join [dict get $folders $c] ac_$range.raw]
            set dat [file join $data zt_${range}_$c.dat]
            plots::spit $dat [plots::zt_curve $raw 10e6 20e9]
            set dash [expr {$range eq "hg" ? 1 : 2}]
            lappend curves [format {'%s' using 1:2 with lines lw %s dt %d lc rgb '%s' title '%s %s'} \
                $dat [expr {$c eq "tt" ? 2 : 1.2}] $dash [dict get $colours $c] [string toupper $range] $c]
        }
    }
    set png [file join $out zt_corners.png]
    set gp [file join $out zt_corners.gp]
    plots::spit $gp [join [list \
        [format $term $size] \
        "set output '$png'" \
        "set title 'ulltia |Zt| (photocurrent to OUT), both ranges at the five corners, $kind'" \
        "set logscale x" \
        "set xrange \[10e6:20e9\]" \
        "set format x '%.0s%c'" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel '|Zt| (dBohm)'" \
        "set grid xtics mxtics ytics lc rgb '#dddddd'" \
        "set key bottom left box opaque maxrows 5 width -2" \
        "set yrange \[-20:75\]" \
        "set ytics 10" \
        "set mytics 2" \
        "set bmargin 5.5" \
        [format "set arrow from graph 0, first %g to graph 1, first %g nohead lw 1.5 lc rgb '#7f7f7f' dt 3" [dict get $zt_min hg] [dict get $zt_min hg]] \
        [format "set arrow from graph 0, first %g to graph 1, first %g nohead lw 1.5 lc rgb '#7f7f7f' dt 3" [dict get $zt_min wr] [dict get $zt_min wr]] \
        [format "set label 'dotted: the minimum Zt at 100 MHz, HG %g and WR %g dBohm' at 12e6, first 46 textcolor rgb '#555555'" [dict get $zt_min hg] [dict get $zt_min wr]] \
        "set arrow from 100e6, graph 0 to 100e6, graph 1 nohead lc rgb '#bbbbbb' dt 2" \
        "set label \"[plots::footer {signoff sim signoff/ulltia.toml ac, HG solid, WR dashed}]\" at screen 0.01, screen 0.03 font ',7'" \
        "plot [join $curves {, }]" \
        ] \n]\n
    plots::draw $gp $png [file join $doc zt_corners.png]
}

# --- Supply rejection -------------------------------------------------------------------------

# The photocurrent that 10 mV on VDD looks like, against frequency, both ranges at the five corners,
# from make info's data files INFO/data/psrr_RANGE_CORNER.dat (bench/psrr.sp's wrdata: frequency,
# |OUT/VDD|, that photocurrent in uA; a header line of names).
proc plots::psrr {out doc info} {
    variable corners
    variable term
    variable size
    variable runs
    set curves {}
    set files {}
    set colours {tt #000000 ss_hot #d62728 ss_cold #1f77b4 ff_cold #2ca02c ff_hot #ff7f0e}
    foreach range {hg wr} {
        foreach c $corners {
            set dat [file join $info data psrr_${range}_$c.dat]
            set lines [split [string trim [plots::slurp $dat]] \n]
            if {![regexp {frequency\s+out_per_vdd\s+ripple_ua} [lindex $lines 0]] || [llength $lines] < 10} {
                error "$dat: not bench/psrr.sp's data (frequency out_per_vdd ripple_ua)"
            }
            foreach line [lrange $lines 1 end] {
                if {[scan $line "%g %g %g" a b r] != 3 || !($r >= 0) || [regexp -nocase {nan|inf} $line]} {
                    error "$dat: an unreadable line '$line'"
                }
            }
            lappend files $dat
            lappend curves [format {'%s' using 1:3 with lines lw %s dt %d lc rgb '%s' title '%s %s'} \
                $dat [expr {$c eq "tt" ? 2 : 1.2}] [expr {$range eq "hg" ? 1 : 2}] [dict get $colours $c] \
                [string toupper $range] $c]
        }
    }
    set png [file join $out psrr.png]
    set gp [file join $out psrr.gp]
    set when [clock format [file mtime [lindex $files 0]] -format {%Y-%m-%d %H:%M} -gmt 1]
    plots::spit $gp [join [list \
        [format $term $size] \
        "set output '$png'" \
        "set title 'ulltia supply rejection: photocurrent that 10 mV on VDD looks like, extracted'" \
        "set logscale x" \
        "set xrange \[1e6:10e9\]" \
        "set format x '%.0s%c'" \
        "set xlabel 'ripple frequency (Hz)'" \
        "set ylabel 'equivalent photocurrent (uA)'" \
        "set logscale y" \
        "set grid xtics mxtics ytics lc rgb '#dddddd'" \
        "set key top left box opaque maxrows 5 width -2" \
        "set bmargin 5.5" \
        "set arrow from graph 0, first 40 to graph 1, first 40 nohead lw 1.5 lc rgb '#7f7f7f' dt 3" \
        "set label 'dotted: the 40 uA peak-to-peak signal' at 1.3e6, first 48 textcolor rgb '#555555'" \
        "set label \"make info (bench/psrr.sp), files of $when UTC, HG solid, WR dashed; [plots::today], commit [plots::commit]\" at screen 0.01, screen 0.03 font ',7'" \
        "plot [join $curves {, }]" \
        ] \n]\n
    plots::draw $gp $png [file join $doc psrr.png]
    lappend runs [list psrr "make info (its files, read here)" $corners extracted $when [plots::commit] $files]
}

# --- Noise ------------------------------------------------------------------------------------

# The file that bench/noise.sp writes the HG input-referred density to: the one wrdata line of the
# deck that writes inoise_spectrum (the one whose file name says hg, if several do).
proc plots::noise_file {deck} {
    set hits {}
    foreach line [split [plots::slurp $deck] \n] {
        if {[regexp -nocase {^\s*wrdata\s+(\S+)\s+(.*)$} $line -> file vectors]
                && [regexp -nocase {inoise_spectrum} $vectors]} {
            lappend hits $file
        }
    }
    if {[llength $hits] > 1} {
        set hits [lsearch -all -inline -nocase -glob $hits *hg*]
    }
    if {[llength $hits] != 1} {
        error "$deck writes [llength $hits] HG input-referred noise density files with wrdata (one expected)"
    }
    return [lindex $hits 0]
}

# The density in PATH (ngspice wrdata: a first line of vector names when wr_vecnames is set; the
# scale in the first column): a list {f density}, f ascending. The density is the column named
# inoise_spectrum, or the second of two unnamed columns.
proc plots::wrdata {path} {
    set lines [lsearch -all -inline -not -regexp [split [plots::slurp $path] \n] {^\s*$}]
    if {[llength $lines] < 2} {
        error "$path holds [llength $lines] line(s)"
    }
    set first [regexp -all -inline {\S+} [lindex $lines 0]]
    set col -1
    if {![string is double -strict [lindex $first 0]]} {
        set hits [lsearch -all -nocase -glob $first *inoise_spectrum*]
        if {[llength $hits] != 1} {
            error "$path: [llength $hits] columns named inoise_spectrum in '[lindex $lines 0]'"
        }
        set col [lindex $hits 0]
        set ncol [llength $first]
        set lines [lrange $lines 1 end]
    } else {
        set ncol [llength $first]
        if {$ncol != 2} {
            error "$path: $ncol unnamed columns; which is inoise_spectrum can't be told"
        }
        set col 1
    }
    set f {}
    set d {}
    set n 0
    foreach line $lines {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncol} {
            error "$path: data line $n has [llength $fields] columns, not $ncol"
        }
        set x [lindex $fields 0]
        set y [lindex $fields $col]
        if {![string is double -strict $x] || ![string is double -strict $y]
                || [regexp -nocase {nan|inf} "$x $y"] || !($x > 0) || !($y > 0)} {
            error "$path: data line $n is not a positive finite frequency and density ('$line')"
        }
        if {[llength $f] && $x <= [lindex $f end]} {
            error "$path: the frequencies are not strictly ascending (at $x Hz)"
        }
        lappend f [expr {double($x)}]
        lappend d [expr {double($y)}]
    }
    return [list $f $d]
}

# The rms of density D (A/rtHz) over F, trapezoids of D^2 in linear f.
proc plots::rms {f d} {
    set sum 0.0
    for {set i 1} {$i < [llength $f]} {incr i} {
        set a [lindex $d [expr {$i - 1}]]
        set b [lindex $d $i]
        set sum [expr {$sum + 0.5 * ($a * $a + $b * $b) * ([lindex $f $i] - [lindex $f [expr {$i - 1}]])}]
    }
    return [expr {sqrt($sum)}]
}

proc plots::noise {out doc folders} {
    variable root
    variable corners
    variable noise_max_ua
    variable term
    variable size
    set deck [file join $root bench noise.sp]
    set name [plots::noise_file $deck]
    set data [file join $out data]
    set kind [plots::netlist [dict get $folders tt]]
    set colours {tt #000000 ss_hot #d62728 ss_cold #1f77b4 ff_cold #2ca02c ff_hot #ff7f0e}
    set curves {}
    foreach c $corners {
        set dir [dict get $folders $c]
        lassign [plots::wrdata [file join $dir $name]] f d
        # The sweep's last point lies within one of its steps below 1.2 GHz (dec 50 stops at 1.148).
        set ratio [expr {[lindex $f end] / [lindex $f end-1]}]
        if {[lindex $f 0] > 1.0001e6 || [lindex $f end] * $ratio < 1.2e9} {
            error "[file join $dir $name]: [lindex $f 0] to [lindex $f end] Hz, not 1 MHz to 1.2 GHz"
        }
        set printed [plots::figure $dir run.log hg_in_rms_ua]
        set mine [expr {[plots::rms $f $d] * 1e6}]
        if {abs($mine / $printed - 1) > 0.02} {
            error [format "%s: the density integrates to %.4g uA rms, but the run printed hg_in_rms_ua = %s" \
                [file join $dir $name] $mine $printed]
        }
        set dat [file join $data noise_hg_$c.dat]
        plots::spit $dat [join [lmap x $f y $d {format "%.6e %.5f" $x [expr {$y * 1e12}]}] \n]\n
        lappend curves [format {'%s' using 1:2 with lines lw %s lc rgb '%s' title '%s: %.3f uA rms'} \
            $dat [expr {$c eq "tt" ? 2 : 1.2}] [dict get $colours $c] $c $printed]
    }
    # The flat density that would integrate to the limit over the same band.
    set flat [expr {$noise_max_ua * 1e-6 / sqrt(1.2e9 - 1e6) * 1e12}]
    set png [file join $out noise_density.png]
    set gp [file join $out noise_density.gp]
    plots::spit $gp [join [list \
        [format $term $size] \
        "set output '$png'" \
        "set title 'ulltia HG input-referred noise current density, five corners, $kind'" \
        "set logscale xy" \
        "set xrange \[1e6:1.2e9\]" \
        "set format x '%.0s%c'" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'input-referred noise (pA/rtHz)'" \
        "set grid xtics mxtics ytics mytics lc rgb '#dddddd'" \
        "set key bottom left box opaque" \
        "set bmargin 5.5" \
        [format "set arrow from graph 0, first %.4f to graph 1, first %.4f nohead lw 1.5 lc rgb '#7f7f7f' dt 3" $flat $flat] \
        [format "set label 'dotted: the flat density of the %.1f uA rms limit, %.1f pA/rtHz' at 4e7, first %.4f center textcolor rgb '#555555'" $noise_max_ua $flat [expr {$flat * 1.15}]] \
        "set label \"[plots::footer {signoff sim signoff/ulltia.toml noise; legend: hg_in_rms_ua}]\" at screen 0.01, screen 0.03 font ',7'" \
        "plot [join $curves {, }]" \
        ] \n]\n
    plots::draw $gp $png [file join $doc noise_density.png]
}

# --- Eyes -------------------------------------------------------------------------------------

# Lines "x v" of waveform (T, V) folded over 2 UI from time START (x in ps, 0 .. 2 UI) for times
# START .. STOP; a blank line where a trace ends, and the trace's value at the fold carried to both
# ends (linear interpolation), so that no line crosses the plot.
proc plots::fold {t v start stop ui} {
    set span [expr {2.0 * $ui}]
    set out {}
    set prev {}
    foreach x $t y $v {
        if {$x < $start} {
            continue
        }
        if {$x > $stop} {
            break
        }
        set w [expr {int(floor(($x - $start) / $span))}]
        if {$prev ne ""} {
            lassign $prev px py pw
            if {$w != $pw} {
                # The fold at start + w span lies between the previous point and this one.
                set tb [expr {$start + $w * $span}]
                set yb [expr {$py + ($tb - $px) / ($x - $px) * ($y - $py)}]
                lappend out [format "%.3f %.6f" [expr {$span * 1e12}] $yb] "" [format "%.3f %.6f" 0.0 $yb]
            }
        }
        lappend out [format "%.3f %.6f" [expr {($x - $start - $w * $span) * 1e12}] $y]
        set prev [list $x $y $w]
    }
    if {[llength $out] < 2} {
        error "no waveform between [expr {$start * 1e9}] and [expr {$stop * 1e9}] ns"
    }
    return [join $out \n]\n
}

# The phase (s, 0 .. UI) after FROM of the crossings of (T, V) through its mean from FROM on: the
# circular mean of the crossing instants modulo UI (each interpolated between its two samples).
proc plots::crossing {t v from ui} {
    set sum 0.0
    set n 0
    foreach x $t y $v {
        if {$x >= $from} {
            set sum [expr {$sum + $y}]
            incr n
        }
    }
    if {$n < 2} {
        error "no waveform after [expr {$from * 1e9}] ns"
    }
    set mid [expr {$sum / $n}]
    set pi [expr {acos(-1)}]
    set c 0.0
    set s 0.0
    set count 0
    set px ""
    foreach x $t y $v {
        if {$x < $from} {
            continue
        }
        if {$px ne "" && ($py - $mid) * ($y - $mid) < 0} {
            set tc [expr {$px + ($mid - $py) / ($y - $py) * ($x - $px)}]
            set a [expr {2 * $pi * fmod($tc - $from, $ui) / $ui}]
            set c [expr {$c + cos($a)}]
            set s [expr {$s + sin($a)}]
            incr count
        }
        set px $x
        set py $y
    }
    if {$count == 0} {
        error "the waveform never crosses its mean: no eye"
    }
    set phase [expr {atan2($s, $c) / (2 * $pi) * $ui}]
    return [expr {$phase < 0 ? $phase + $ui : $phase}]
}

# The gnuplot lines that mark a sampling instant at time TS (s) in a fold that starts at START.
proc plots::sampling {ts start ui} {
    set x [expr {fmod($ts - $start, $ui)}]
    if {$x < 0} {
        set x [expr {$x + $ui}]
    }
    set lines {}
    foreach k {0 1} {
        set xp [expr {($x + $k * $ui) * 1e12}]
        lappend lines [format "set arrow from %.2f, graph 0 to %.2f, graph 1 nohead lc rgb '#d62728' dt 2" $xp $xp]
    }
    return $lines
}

# The eye of BENCH (eye_hg or eye_wr) at its corner of least eye ratio. The fold puts the mean
# crossings at 0, 1 and 2 UI; the dashed lines are meas/eye.tcl's best sampling phase.
proc plots::eye {out doc bench folders} {
    variable rates
    variable corners
    variable term
    variable size
    set rate [dict get $rates $bench]
    set ui [expr {1.0 / $rate}]
    set worst ""
    foreach c $corners {
        set ratio [plots::figure [dict get $folders $c] post.log ratio]
        if {$worst eq "" || $ratio < $least} {
            set worst $c
            set least $ratio
        }
    }
    set dir [dict get $folders $worst]
    set phase [expr {[plots::figure $dir post.log phase_ps] * 1e-12}]
    set opening [plots::figure $dir post.log opening_mv]
    set swing [plots::figure $dir post.log swing_mv]
    set kind [plots::netlist $dir]
    set raw [file join $dir eye_tran.raw]
    set plot [raw::find [raw::read $raw] {time v(out)}]
    set t [raw::vector $plot time]
    set v [raw::vector $plot v(out)]
    # The judged bits of meas/eye.tcl, k = first .. last, sent from t0 + k UI.
    lassign [eye::judged 7] bits first last
    set from [expr {$prbs::t0 + $first * $ui}]
    set start [expr {$from + [plots::crossing $t $v $from $ui]}]
    set stop [expr {$start + 2.0 * $ui * floor(($last - $first) / 2)}]
    if {$stop > [lindex $t end]} {
        error "$raw ends at [lindex $t end] s, before the judged bits' end ($stop s)"
    }
    set range [string range $bench 4 end]
    set dat [file join $out data ${bench}_$worst.dat]
    plots::spit $dat [plots::fold $t $v $start $stop $ui]
    set uips [expr {$ui * 1e12}]
    set png [file join $out $bench.png]
    set gp [file join $out $bench.gp]
    plots::spit $gp [join [list \
        [format $term $size] \
        "set output '$png'" \
        [format "set title \"ulltia %s: PRBS7 eye of OUT over 2 UI, %g Gb/s, %s, %s\\neye ratio %.3f (opening %.1f mV of %.1f mV), the least of the five corners\"" \
            [string toupper $range] [expr {$rate / 1e9}] $worst $kind $least $opening $swing] \
        "set offsets 0, 0, graph 0.05, graph 0.05" \
        [format "set xrange \[0:%g\]" [expr {2 * $uips}]] \
        [format "set xtics 0, %g" [expr {$uips / 4}]] \
        "set xlabel 'time in the fold (ps); dashed: the best sampling phase of meas/eye.tcl'" \
        "set ylabel 'OUT (V)'" \
        "set grid lc rgb '#dddddd'" \
        "set key off" \
        "set bmargin 5.5" \
        {*}[plots::sampling [expr {$prbs::t0 + $phase}] $start $ui] \
        "set label \"[plots::footer "signoff sim signoff/ulltia.toml $bench at five corners, meas/eye.tcl"]\" at screen 0.01, screen 0.03 font ',7'" \
        "plot '$dat' using 1:2 with lines lw 0.6 lc rgb '#1f3f9f'" \
        ] \n]\n
    plots::draw $gp $png [file join $doc $bench.png]
    return $worst
}

# --- The model's eye --------------------------------------------------------------------------

# The model's eye file PATH: {rate ui_ps t0_ps t v count}, t in s and v in V, every STEP-th sample.
# The header's key=value pairs must hold rate, ui_ps and t0_ps, which agree with each other, and
# may hold dt_ps, the sampling step (1 ps when absent). Every other line is a comment (#) or two
# numbers, commas or blanks between them, each time dt_ps after the one before it.
proc plots::model_csv {path step} {
    set head [plots::first_line $path]
    set keys [dict create dt_ps 1]
    foreach {-> k v} [regexp -all -inline {(\w+)=(\S+)} $head] {
        dict set keys $k $v
    }
    foreach k {rate ui_ps t0_ps dt_ps} {
        if {![dict exists $keys $k] || ![string is double -strict [dict get $keys $k]]
                || ([dict get $keys $k] <= 0 && $k ne "t0_ps")} {
            error "$path: the header '$head' gives no $k (wanted: # rate=... ui_ps=... t0_ps=...)"
        }
    }
    if {![string match "#*" $head]} {
        error "$path: the first line '$head' is not a header (# rate=... ui_ps=... t0_ps=...)"
    }
    lassign [lmap k {rate ui_ps t0_ps dt_ps} {dict get $keys $k}] rate ui_ps t0_ps dt_ps
    # from_ps, when given, is the first judged bit's start: the eye is folded from there.
    if {[dict exists $keys from_ps]} {
        set t0_ps [dict get $keys from_ps]
        if {![string is double -strict $t0_ps]} {
            error "$path: the header's from_ps '$t0_ps' is not a number"
        }
    }
    if {abs($ui_ps * $rate * 1e-12 - 1) > 1e-6} {
        error "$path: ui_ps=$ui_ps does not match rate=$rate"
    }
    set f [open $path r]
    fconfigure $f -buffersize 1048576
    gets $f
    set t {}
    set v {}
    set n 1
    set count 0
    set prev ""
    while {[gets $f line] >= 0} {
        incr n
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[scan $line {%lf%*[ ,]%lf %c} x y extra] != 2 || [regexp -nocase {nan|inf} $line]} {
            close $f
            error "$path: line $n is not two numbers ('$line')"
        }
        if {$prev ne "" && abs($x - $prev - $dt_ps) > 1e-3} {
            close $f
            error "$path: line $n is not $dt_ps ps after the one before it ($x ps)"
        }
        set prev $x
        if {$count % $step == 0} {
            lappend t [expr {$x * 1e-12}]
            lappend v $y
        }
        incr count
    }
    close $f
    if {$count * $dt_ps < 4 * $ui_ps} {
        error "$path holds $count samples, fewer than 4 UI"
    }
    if {$t0_ps < [lindex $t 0] * 1e12 || $t0_ps > [lindex $t end] * 1e12 - 2 * $ui_ps} {
        error "$path: t0_ps=$t0_ps lies outside its samples"
    }
    return [list $rate $ui_ps $t0_ps $t $v $count]
}

# The phase (s, 0 .. UI) after FROM at which the samples of (T, V) from FROM on, folded over one UI
# in 64 bins, leave the widest gap around their mean (the lowest sample above it less the highest
# one below it), and that gap: {phase gap}. Needs no bits: an open eye's ones and zeros lie on
# either side of the mean.
proc plots::widest {t v from ui} {
    set nb 64
    set sum 0.0
    set n 0
    foreach x $t y $v {
        if {$x >= $from} {
            set sum [expr {$sum + $y}]
            incr n
        }
    }
    set mid [expr {$sum / $n}]
    set lo [lrepeat $nb {}]
    set hi [lrepeat $nb {}]
    foreach x $t y $v {
        if {$x < $from} {
            continue
        }
        set b [expr {int(fmod($x - $from, $ui) / $ui * $nb) % $nb}]
        if {$y >= $mid} {
            set h [lindex $hi $b]
            if {$h eq "" || $y < $h} {
                lset hi $b $y
            }
        } else {
            set l [lindex $lo $b]
            if {$l eq "" || $y > $l} {
                lset lo $b $y
            }
        }
    }
    set best ""
    for {set b 0} {$b < $nb} {incr b} {
        if {[lindex $hi $b] eq "" || [lindex $lo $b] eq ""} {
            continue
        }
        set gap [expr {[lindex $hi $b] - [lindex $lo $b]}]
        if {$best eq "" || $gap > $best} {
            set best $gap
            set phase [expr {($b + 0.5) * $ui / $nb}]
        }
    }
    if {$best eq ""} {
        error "the waveform never crosses its mean: no eye"
    }
    return [list $phase $best]
}

# The model's eyes, HG and WR at ss_hot, in two panels: the fold puts the mean crossings at 0, 1
# and 2 UI; the dashed lines are the phase of the widest gap.
proc plots::model_eye {out doc dir} {
    variable term
    variable size
    variable runs
    set corner ss_hot
    set panels {}
    set files {}
    set dates {}
    foreach range {hg wr} {
        set name ${range}_$corner.txt
        set hits [lsearch -all -inline -nocase -exact [glob -nocomplain -tails -directory $dir *.txt] $name]
        set path [file join $dir [expr {[llength $hits] == 1 ? [lindex $hits 0] : $name}]]
        # About 100 points a UI are kept (every 4th at 1 ps and 2.5 Gb/s); the traces are lines
        # between them.
        set head [plots::first_line $path]
        set dt [expr {[regexp {dt_ps=([0-9.eE+-]+)} $head -> d] ? $d : 1.0}]
        set step [expr {[regexp {ui_ps=([0-9.eE+-]+)} $head -> u] ? max(1, int($u / $dt / 100)) : 1}]
        lassign [plots::model_csv $path $step] rate uips t0 t v count
        set ui [expr {$uips * 1e-12}]
        set from [expr {$t0 * 1e-12}]
        set start [expr {$from + [plots::crossing $t $v $from $ui]}]
        lassign [plots::widest $t $v $from $ui] phase gap
        set stop [expr {$start + 2.0 * $ui * floor(([lindex $t end] - $start) / (2.0 * $ui))}]
        set dat [file join $out data model_eye_$range.dat]
        plots::spit $dat [plots::fold $t $v $start $stop $ui]
        lappend panels [list $range $rate $uips $gap $dat [plots::sampling [expr {$from + $phase}] $start $ui]]
        set date [clock format [file mtime $path] -format {%Y-%m-%d %H:%M} -gmt 1]
        lappend files [format "%s: '%s', %d samples, written %s UTC" $path $head $count $date]
        lappend dates $date
    }
    set png [file join $out model_eye.png]
    set gp [file join $out model_eye.gp]
    set lines [list [format $term $size] "set output '$png'" \
        "set multiplot layout 1,2 title 'ulltia real-number model (not transistors): PRBS15 eye of OUT over 2 UI at $corner'" \
        "set grid lc rgb '#dddddd'" "set key off" "set bmargin 5.5" "set ylabel 'OUT (V)'" \
        "set label 1 \"make model-eye, files of [lindex [lsort $dates] end] UTC; dashed: phase of the widest gap; [plots::today], commit [plots::commit]\" at screen 0.01, screen 0.03 font ',7'" \
        "set offsets 0, 0, graph 0.05, graph 0.05"]
    foreach p $panels {
        lassign $p range rate uips gap dat marks
        lappend lines "unset arrow" \
            [format "set title '%s, %g Gb/s: widest gap %.1f mV'" [string toupper $range] [expr {$rate / 1e9}] [expr {$gap * 1e3}]] \
            [format "set xrange \[0:%g\]" [expr {2 * $uips}]] \
            [format "set xtics 0, %g" [expr {$uips / 2}]] \
            "set xlabel 'time in the fold (ps)'" \
            {*}$marks \
            "plot '$dat' using 1:2 with lines lw 0.5 lc rgb '#1f3f9f'" \
            "unset label 1"
    }
    lappend lines "unset multiplot"
    plots::spit $gp [join $lines \n]\n
    plots::draw $gp $png [file join $doc model_eye.png]
    lappend runs [list model "make model-eye (its files, read here)" $corner model [plots::now] [plots::commit] $files]
}

proc plots::first_line {path} {
    if {![file isfile $path]} {
        error "$path does not exist (make model-eye writes it)"
    }
    set f [open $path r]
    gets $f line
    close $f
    return $line
}

# --- Main -------------------------------------------------------------------------------------

proc plots::main {argv} {
    variable root
    variable corners
    variable errors
    variable runs
    set opts [dict create -out build/plots -doc doc -model build/model-eye -info build/info -j 2]
    if {[llength $argv] % 2} {
        error "usage: tclsh plots/plots.tcl [join [lmap {k v} $opts {list $k $v}] { }]"
    }
    foreach {k v} $argv {
        if {![dict exists $opts $k]} {
            error "unknown option $k (options: [join [dict keys $opts] {, }])"
        }
        dict set opts $k $v
    }
    cd $root
    set out [dict get $opts -out]
    set doc [dict get $opts -doc]
    set jobs [dict get $opts -j]
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian: gnuplot-nox)"
    }
    if {![file isdirectory $doc]} {
        error "no folder $doc"
    }
    file delete -force [file join $out data]
    file mkdir [file join $out data]

    foreach {bench step} {
        ac     {plots::zt $out $doc $f}
        noise  {plots::noise $out $doc $f}
        eye_hg {plots::eye $out $doc eye_hg $f}
        eye_wr {plots::eye $out $doc eye_wr $f}
    } {
        if {[catch {
            set f [plots::sim $out $bench $corners $jobs]
            eval $step
        } message]} {
            plots::fail $message
        }
    }
    if {[catch {plots::model_eye $out $doc [dict get $opts -model]} message]} {
        plots::fail $message
    }
    if {[catch {plots::psrr $out $doc [dict get $opts -info]} message]} {
        plots::fail $message
    }

    set text "# The runs behind the plots in $doc/ (plots/plots.tcl). One line a run: what, command,\n"
    append text "# corners, netlist, date, commit (+changes: cells/ bench/ meas/ layout/ signoff/ differ from it).\n"
    foreach r $runs {
        lassign $r what cmd cs kind date commit files
        append text "$what: $cmd | corners [join $cs ,] | $kind | $date | commit $commit\n"
        foreach file $files {
            append text "  $file\n"
        }
    }
    foreach e $errors {
        append text "error: $e\n"
    }
    plots::spit [file join $out runs.txt] $text
    if {[llength $errors]} {
        puts "error: [llength $errors] plot(s) not drawn; see above and [file join $out runs.txt]"
        exit 1
    }
    puts "plots: doc/zt_corners.png doc/noise_density.png doc/eye_hg.png doc/eye_wr.png doc/model_eye.png doc/psrr.png"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts "error: [string map {"\n" "; "} $message]"
        exit 1
    }
    exit 0
}
