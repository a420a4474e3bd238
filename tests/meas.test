# Tests of the measurement scripts meas/raw.tcl, ac.tcl, eye.tcl, window.tcl and opcheck.tcl, and
# of the reading and writing of signoff/crossings/run.tcl (the crossings' document).
#
#     tclsh tests/run.tcl          (prints "N passed, N failed" last; exit 1 when any failed)
#     tclsh tests/meas.test        (tcltest's own summary; -verbose bpe etc. are passed to tcltest)
#
# Raw files are never kept: the case decks of tests/cases/ run in ngspice (on PATH) in a temporary
# folder, removed at the end; the truncated and garbled raw files are cut or edited from those fresh
# files. The procs are tested on plain lists with closed-form answers, and the scripts end to end
# as a bench's post runs them (cwd = the project root, SIGNOFF_DIR = a run folder).

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root meas raw.tcl]
source [file join $root meas opcheck.tcl]
source [file join $root meas ac.tcl]
source [file join $root meas eye.tcl]
source [file join $root meas window.tcl]
source [file join $root signoff crossings run.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase ulltia-meas-[pid]]
file delete -force $work
file mkdir $work

source [file join $root tests testlib.tcl]

# --- Fresh ngspice runs of the case decks --------------------------------------------------

set setup_error ""
if {[catch {
    set dir_ac [deck ac ac_ideal.sp]
    set dir_bp [deck bandpass ac_bandpass.sp]
    set dir_fallback [deck fallback fallback.sp]
    set dir_eye [deck eye eye_ideal.sp]
    set dir_eye_closed [deck eye_closed eye_ideal.sp {{^\.param .*$} {.param fp1=0.3g fp2=4g gm=1m}}]
    set dir_eye_noninv [deck eye_noninv eye_ideal.sp {{^\.param .*$} {.param fp1=4g fp2=4g gm=-1m}}]
    set dir_window [deck window window_ideal.sp]
    set dir_window_short [deck window_short window_ideal.sp {{^dc vcm 0 4.8 0.01$} {dc vcm 0 3.0 0.01}}]
} setup_error]} {
    puts "error in the ngspice runs of the case decks: $setup_error"
}

# Closed forms of tests/cases/ac_ideal.sp.
proc two_pole_bw {f1 f2 f0} {
    # D(f) = (1 + (f/f1)^2)(1 + (f/f2)^2) = 1 + a x + b x^2 with x = f^2; solve D = 2 D(f0).
    set a [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
    set b [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
    set x0 [expr {$f0 * $f0}]
    set d0 [expr {1 + $a * $x0 + $b * $x0 * $x0}]
    set c [expr {1 - 2 * $d0}]
    return [expr {sqrt((-$a + sqrt($a * $a - 4 * $b * $c)) / (2 * $b))}]
}
proc resonant_peaking {q fn f0} {
    set peak [expr {$q / sqrt(1 - 1 / (4.0 * $q * $q))}]
    set u [expr {$f0 / $fn}]
    set h0 [expr {1 / sqrt((1 - $u * $u) ** 2 + ($u / $q) ** 2)}]
    return [expr {20 * log10($peak / $h0)}]
}
set hg_bw_exact [two_pole_bw 2e9 3e9 100e6]
set wr_pk_exact [resonant_peaking 1.5 3e9 100e6]

# Closed forms of band-pass responses (tests/cases/ac_bandpass.sp): |Zt(f)| for high-pass sections
# at the corners HIGH and poles at LOW (Hz), and its low -3 dB corner relative to Zt(100 MHz),
# solved by bisection in log f between 10 kHz and 10 MHz, where |Zt| rises with f.
proc bandpass {high low f} {
    set z 1.0
    foreach c $high {
        set x [expr {$f / $c}]
        set z [expr {$z * $x / sqrt(1 + $x * $x)}]
    }
    foreach p $low {
        set z [expr {$z / sqrt(1 + ($f / $p) ** 2)}]
    }
    return $z
}
proc bandpass_low {high low} {
    set limit [expr {[bandpass $high $low 100e6] * 10 ** (-3 / 20.0)}]
    set a [expr {log(1e4)}]
    set b [expr {log(1e7)}]
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {($a + $b) / 2}]
        if {[bandpass $high $low [expr {exp($m)}]] < $limit} {
            set a $m
        } else {
            set b $m
        }
    }
    return [expr {exp(($a + $b) / 2)}]
}
set hg_low_exact [bandpass_low 500e3 {2e9 3e9}]
set wr_low_exact [bandpass_low {300e3 600e3} 4e9]

# --- raw.tcl ---------------------------------------------------------------------------------

test raw-1.1 {binary complex AC plot: header, names, points} -body {
    set plots [raw::read [file join $dir_ac ac_hg.raw]]
    set p [lindex $plots 0]
    list [llength $plots] [dict get $p plotname] [dict get $p complex] [dict get $p names] \
        [dict get $p npoints] [lindex [raw::vector $p frequency] 0]
} -result {1 {AC Analysis} 1 {frequency v(out)} 216 {1000000.0 0.0}}

test raw-1.2 {ascii and binary files of one sweep read the same numbers} -body {
    set a [raw::plot [raw::read [file join $dir_ac ac_wr.raw]] "AC Analysis"]
    set b [raw::plot [raw::read [file join $dir_ac ac_wr_ascii.raw]] "AC Analysis"]
    set worst 0.0
    foreach za [raw::vector $a v(out)] zb [raw::vector $b v(out)] fa [raw::vector $a frequency] fb [raw::vector $b frequency] {
        foreach x [concat $za $fa] y [concat $zb $fb] {
            set worst [expr {max($worst, abs($x - $y) / max(1e-30, abs($x)))}]
        }
    }
    list [dict get $b npoints] [expr {$worst < 1e-14}]
} -result {216 1}

test raw-1.3 {several plots a file, complex then real, binary and ascii} -body {
    set out {}
    foreach f {two_plots.raw two_plots_ascii.raw} {
        set plots [raw::read [file join $dir_ac $f]]
        lappend out [lmap p $plots {list [dict get $p plotname] [dict get $p complex] [dict get $p npoints]}]
    }
    set out
} -result {{{{AC Analysis} 1 216} {{Operating Point} 0 1}} {{{AC Analysis} 1 216} {{Operating Point} 0 1}}}

test raw-1.4 {vector names are found whatever their case, and v(x) as x} -body {
    set p [raw::plot [raw::read [file join $dir_ac ac_hg.raw]] "ac analysis"]
    list [expr {[raw::vector $p V(OUT)] eq [raw::vector $p v(out)]}] \
        [expr {[raw::vector $p out] eq [raw::vector $p v(out)]}] \
        [llength [raw::vector $p FREQUENCY]]
} -result {1 1 216}

test raw-1.5 {an unknown vector is an error} -body {
    raw::vector [raw::plot [raw::read [file join $dir_ac ac_hg.raw]] "AC Analysis"] v(in)
} -returnCodes error -match glob -result {no vector 'v(in)' in plot 'AC Analysis'*}

test raw-1.6 {an unknown plot is an error} -body {
    raw::plot [raw::read [file join $dir_ac ac_hg.raw]] "Transient Analysis"
} -returnCodes error -match glob -result {no plot 'Transient Analysis'*}

test raw-1.7 {a missing file is an error} -body {
    raw::read [file join $work nothing.raw]
} -returnCodes error -match glob -result {raw file * does not exist}

test raw-1.8 {an empty file is an error} -body {
    spit [file join $work empty.raw] ""
    raw::read [file join $work empty.raw]
} -returnCodes error -match glob -result {*is empty}

test raw-1.9 {truncated binary files: a short block, a cut header, a lost point} -body {
    set data [slurp [file join $dir_eye eye_tran.raw]]
    set out {}
    # Cut inside the binary block, at a value boundary and inside a value.
    foreach cut {16 5} {
        spit [file join $work cut.raw] [string range $data 0 end-$cut]
        lappend out [failure {raw::read [file join $work cut.raw]}]
    }
    # Cut inside the header.
    set two [slurp [file join $dir_ac two_plots.raw]]
    set second [string first "Title:" $two 10]
    spit [file join $work cut.raw] [string range $two 0 [expr {$second + 40}]]
    lappend out [failure {raw::read [file join $work cut.raw]}]
    join [lmap m $out {string match {*truncated*} $m}]
} -result {1 1 1}

test raw-1.10 {truncated ascii files: a cut line, lost lines} -body {
    set data [slurp [file join $dir_ac ac_wr_ascii.raw]]
    set out {}
    spit [file join $work cut.raw] [string range $data 0 end-7]
    lappend out [failure {raw::read [file join $work cut.raw]}]
    set lines [split [string trimright $data \n] \n]
    spit [file join $work cut.raw] "[join [lrange $lines 0 end-3] \n]\n"
    lappend out [failure {raw::read [file join $work cut.raw]}]
    join [lmap m $out {string match {*truncated*} $m}]
} -result {1 1}

test raw-1.11 {garbled header lines are errors} -body {
    set data [slurp [file join $dir_ac ac_hg.raw]]
    set out {}
    foreach {from to} {
        "No. Points: 216"    "No. Points: 2l6"
        "No. Points: 216"    "No. Points: 215"
        "Flags: complex"     "Flags: compex"
        "No. Variables: 2"   "No. Varables: 2"
        "\t1\tv(out)\tvoltage" "\t2\tv(out)\tvoltage"
        "Plotname: AC Analysis\n" ""
    } {
        set bad [string map [list $from $to] $data]
        if {$bad eq $data} {
            lappend out "no edit '$from'"
            continue
        }
        spit [file join $work garbled.raw] $bad
        lappend out [failure {raw::read [file join $work garbled.raw]}]
    }
    lmap m $out {expr {$m ne "no error" && ![string match "no edit*" $m]}}
} -result {1 1 1 1 1 1}

test raw-1.12 {a value that is not a finite number is an error} -body {
    set data [slurp [file join $dir_ac ac_wr_ascii.raw]]
    set i [string first "\t" $data [string first "Values:" $data]]
    set j [string first "," $data $i]
    spit [file join $work nan.raw] "[string range $data 0 $i]nan[string range $data $j end]"
    raw::read [file join $work nan.raw]
} -returnCodes error -match glob -result {*not a finite number}

# --- ac.tcl ----------------------------------------------------------------------------------

test ac-1.1 {two-pole response: Zt and the -3 dB point against their closed forms} -body {
    lassign [ac::read_zt [file join $dir_ac ac_hg.raw]] f z
    set zt [ac::db [ac::zt_at $f $z]]
    set zt_exact [expr {60 - 10 * log10((1 + (0.1 / 2) ** 2) * (1 + (0.1 / 3) ** 2))}]
    set bw [ac::bandwidth $f $z]
    # Within 2% (a factor of 2 can't pass), and a twice-too-low answer would fail the same check.
    list [near $zt $zt_exact 0.01] [expr {abs($bw / $hg_bw_exact - 1) < 0.02}] \
        [expr {abs(0.5 * $bw / $hg_bw_exact - 1) < 0.02}]
} -result {1 1 0}

test ac-1.2 {resonant response (Q = 1.5): peaking against its closed form} -body {
    lassign [ac::read_zt [file join $dir_ac ac_wr.raw]] f z
    set pk [ac::peaking $f $z]
    list [near $pk $wr_pk_exact 0.01] [expr {$wr_pk_exact > 4}]
} -result {1 1}

test ac-1.3 {one pole on a computed sweep: bandwidth to 0.5%, either order of frequency} -body {
    set fp 1.5e9
    set f {}
    set z {}
    for {set k 0} {$k <= 200} {incr k} {
        set x [expr {1e6 * 10 ** ($k / 50.0)}]
        lappend f $x
        lappend z [expr {1000 / sqrt(1 + ($x / $fp) ** 2)}]
    }
    set exact [expr {$fp * sqrt(1 + 2 * (100e6 / $fp) ** 2)}]
    set up [ac::bandwidth $f $z]
    set down [ac::bandwidth [lreverse $f] [lreverse $z]]
    list [expr {abs($up / $exact - 1) < 0.005}] [expr {$up == $down}]
} -result {1 1}

test ac-1.4 {peaking is the largest |Zt| wherever it sits, in either order} -body {
    set f {1e6 1e7 1e8 1e9 1e10}
    set out {}
    foreach z {
        {2000 1000 1000 900 100}
        {1000 1000 1000 1500 100}
        {1000 1000 1000 900 1259}
    } {
        lappend out [format %.4f [ac::peaking $f $z]] [format %.4f [ac::peaking [lreverse $f] [lreverse $z]]]
    }
    set out
} -result {6.0206 6.0206 3.5218 3.5218 2.0005 2.0005}

test ac-1.5 {the bandwidth is the FIRST fall of 3 dB above 100 MHz, not a later one} -body {
    # A notch at 1 GHz to -6 dB, a recovery, and the final fall at 5 GHz.
    set f {1e6 1e8 5e8 1e9 2e9 3e9 5e9 1e10}
    set z {1000 1000 1000 500 1000 1000 1000 100}
    set bw [ac::bandwidth $f $z]
    # Between 0.5 and 1 GHz, log |Zt| linear in log f: |Zt| = 1000 (f / 0.5 GHz)^-1.
    expr {abs($bw / (5e8 * 10 ** (3 / 20.0)) - 1) < 1e-9}
} -result 1

test ac-1.6 {no fall of 3 dB within the sweep is an error} -body {
    ac::bandwidth {1e6 1e8 1e9 1e10} {1000 1000 900 800}
} -returnCodes error -match glob -result {*never falls 3 dB below*}

test ac-1.7 {100 MHz outside the sweep is an error} -body {
    ac::zt_at {2e8 1e9 1e10} {1000 900 100}
} -returnCodes error -match glob -result {*outside the sweep*}

test ac-1.8 {Zt(100 MHz) is log-log interpolated (exact on a power law) and exact on a point} -body {
    set f {1e7 3e8}
    set z [lmap x $f {expr {1e11 / $x}}]
    list [format %.9g [ac::zt_at $f $z]] [ac::zt_at {1e6 1e8 1e9} {10 20 30}]
} -result {1000 20.0}

test ac-2.1 {band-pass responses: the low corners against their closed forms} -body {
    set out {}
    foreach range {hg wr} exact [list $hg_low_exact $wr_low_exact] {
        lassign [ac::read_zt [file join $dir_bp ac_$range.raw]] f z
        set low [ac::low_corner $f $z]
        # Within 0.5%; a corner off by a factor of 2 either way fails the same check.
        lappend out [expr {abs($low / $exact - 1) < 0.005}] \
            [expr {abs(2 * $low / $exact - 1) < 0.005 || abs(0.5 * $low / $exact - 1) < 0.005}]
    }
    # The two cases differ: one section at 500 kHz, two at 300 and 600 kHz.
    lappend out [format %.3f [expr {$hg_low_exact / 1e6}]] [format %.3f [expr {$wr_low_exact / 1e6}]]
} -result {1 0 1 0 0.499 0.717}

test ac-2.2 {one high-pass section on a computed sweep: the low corner to 0.5%, either order} -body {
    set f {}
    set z {}
    for {set k 0} {$k <= 320} {incr k} {
        set x [expr {1e4 * 10 ** ($k / 50.0)}]
        lappend f $x
        lappend z [expr {1000 * [bandpass 700e3 1.5e9 $x]}]
    }
    set exact [bandpass_low 700e3 1.5e9]
    set up [ac::low_corner $f $z]
    set down [ac::low_corner [lreverse $f] [lreverse $z]]
    list [expr {abs($up / $exact - 1) < 0.005}] [expr {$up == $down}] [format %.3f [expr {$exact / 1e6}]]
} -result {1 1 0.699}

test ac-2.3 {the low corner is the HIGHEST fall of 3 dB below 100 MHz, in either order} -body {
    # A notch at 2 MHz to -6 dB, a recovery, and the final fall below 100 kHz.
    set f {1e4 1e5 1e6 2e6 5e6 1e7 1e8 1e9 1e10}
    set z {100 1000 1000 500 1000 1000 1000 1000 100}
    # Between 2 and 5 MHz, log |Zt| linear in log f: |Zt| = 1000 (f / 5 MHz)^(ln 0.5 / ln 0.4).
    set exact [expr {5e6 * 10 ** (-3 / 20.0 * log(0.4) / log(0.5))}]
    list [near [ac::low_corner $f $z] $exact 1e-3] [near [ac::low_corner [lreverse $f] [lreverse $z]] $exact 1e-3] \
        [format %.4f [expr {$exact / 1e6}]]
} -result {1 1 3.1672}

test ac-2.4 {the low corner is log-log interpolated: exact on a power law} -body {
    # |Zt| = 1000 f / 1 MHz below 1 MHz: the corner is 1 MHz x 10^(-3/20).
    format %.9g [ac::low_corner {1e4 1e6 1e8 1e9} {10 1000 1000 100}]
} -result 707945.784

test ac-2.5 {no fall of 3 dB below 100 MHz is an error, even with a fall above it, in either order} -body {
    set f {1e4 1e6 1e8 1e9 1e10}
    set z {800 900 1000 900 100}
    lassign [ac::read_zt [file join $dir_ac ac_hg.raw]] fl zl
    list [failure {ac::low_corner $f $z}] [failure {ac::low_corner [lreverse $f] [lreverse $z]}] \
        [failure {ac::low_corner $fl $zl}]
} -match glob -result {{*never falls 3 dB below*lower frequency*} {*never falls 3 dB below*lower frequency*} {*never falls 3 dB below*lower frequency*}}

test ac-2.6 {a garbled sweep gives no low corner} -body {
    list [failure {ac::low_corner {1e4 1e6 1e8} {10 nan 1000}}] [failure {ac::low_corner {1e4 1e6 1e8} {10 1000}}]
} -match glob -result {{*not a finite number*} {*3 frequencies but 2 values*}}

# --- eye.tcl ---------------------------------------------------------------------------------

set bits [prbs::bits 7 381]
set first 127
set last 377

# The photocurrent of bench/lib/prbs.tcl at RATE, delayed by DELAY, as v = S ZT (i - mean).
proc scaled_copy {rate s zt delay} {
    set pts [prbs::pwl $::bits $rate 80e-12 $prbs::t0 $prbs::lo $prbs::hi]
    set mean [expr {($prbs::lo + $prbs::hi) / 2}]
    set t {}
    set v {}
    foreach {x y} $pts {
        lappend t [expr {$x + $delay}]
        lappend v [expr {$s * $zt * ($y - $mean)}]
    }
    return [list [linsert $t 0 0.0] [linsert $v 0 [lindex $v 0]]]
}

# The same current through a first-order low pass of time constant TAU (exact for a current held
# over each step of DT).
proc low_pass {rate s zt tau} {
    lassign [scaled_copy $rate 1 1 0] tp ip
    set dt [expr {1.0 / $rate / 100}]
    set stop [expr {$prbs::t0 + 381.0 / $rate}]
    set a [expr {exp(-$dt / $tau)}]
    set t {}
    set v {}
    set y 0.0
    set j 0
    set n [expr {int(round($stop / $dt))}]
    for {set m 0} {$m <= $n} {incr m} {
        set x [expr {$m * $dt}]
        while {$j < [llength $tp] - 2 && [lindex $tp [expr {$j + 1}]] <= $x} {
            incr j
        }
        set ta [lindex $tp $j]
        set tb [lindex $tp [expr {$j + 1}]]
        set ia [lindex $ip $j]
        set ib [lindex $ip [expr {$j + 1}]]
        set i [expr {$tb > $ta ? $ia + ($x - $ta) / ($tb - $ta) * ($ib - $ia) : $ib}]
        lappend t $x
        lappend v [expr {$s * $zt * $y}]
        set y [expr {$a * $y + (1 - $a) * $i}]
    }
    return [list $t $v]
}

# Bit-wise flat levels: bit k holds LEVEL(k) (1 or 0 unless DEVIATIONS {k level ...} says
# otherwise) after a ramp of UI/1000 from the bit's start; v = S x level. The phase j = 0 samples
# the bit before; j = 1 .. 63 sample the bit itself at its level.
proc flat_levels {rate s deviations} {
    set ui [expr {1.0 / $rate}]
    set t [list 0.0 $prbs::t0]
    set v [list 0.5 0.5]
    set k 0
    foreach b $::bits {
        set level [expr {[dict exists $deviations $k] ? [dict get $deviations $k] : $b}]
        lappend t [expr {$prbs::t0 + ($k + 0.001) * $ui}] [expr {$prbs::t0 + ($k + 1) * $ui}]
        lappend v $level $level
        incr k
    }
    return [list $t [lmap y $v {expr {$s * $y}}]]
}

test eye-1.1 {an open eye gives a positive opening, for either sign of Zt} -body {
    set out {}
    foreach s {-1 1} {
        lassign [scaled_copy 2.5e9 $s 1000 123e-12] t v
        lassign [eye::opening $t $v $bits $prbs::t0 400e-12 $s $first $last] open phase
        lappend out [format %.6f [expr {$open / (40e-6 * 1000)}]]
    }
    set out
} -result {1.000000 1.000000}

test eye-1.2 {a closed eye gives a negative opening, for either sign of Zt} -body {
    set out {}
    foreach s {-1 1} {
        lassign [low_pass 2.5e9 $s 1000 1.2e-9] t v
        lassign [eye::opening $t $v $bits $prbs::t0 400e-12 $s $first $last] open phase
        lappend out [expr {$open < -0.1 * 40e-6 * 1000}]
    }
    set out
} -result {1 1}

test eye-1.3 {classing with the wrong sign of Zt closes an open eye (no absolute value)} -body {
    lassign [scaled_copy 2.5e9 -1 1000 123e-12] t v
    lassign [eye::opening $t $v $bits $prbs::t0 400e-12 1 $first $last] open phase
    expr {$open < 0}
} -result 1

test eye-1.4 {the lowest '1' and the highest '0' are found wherever they sit among the judged bits} -body {
    set ones [lmap k [lsearch -all -exact [lrange $bits $first $last] 1] {expr {$k + $first}}]
    set zeros [lmap k [lsearch -all -exact [lrange $bits $first $last] 0] {expr {$k + $first}}]
    set out {}
    foreach s {1 -1} {
        # Lowest '1' first and highest '0' last, then the other way round; a deeper '1' in the
        # discarded first pattern (bit 6) counts for nothing.
        foreach dev [list \
            [dict create [lindex $ones 0] 0.7 [lindex $zeros end] 0.2 6 0.0] \
            [dict create [lindex $ones end] 0.6 [lindex $zeros 0] 0.3 6 0.0]] {
            lassign [flat_levels 2.5e9 $s $dev] t v
            lassign [eye::opening $t $v $bits $prbs::t0 400e-12 $s $first $last] open phase
            lappend out [format %.6f $open] [format %.1f [expr {$phase * 1e12}]]
        }
    }
    set out
} -result {0.500000 6.2 0.300000 6.2 0.500000 6.2 0.300000 6.2}

test eye-1.5 {samples past the simulated time are an error} -body {
    lassign [scaled_copy 2.5e9 -1 1000 0] t v
    # The waveform stops at bit 370, before the last judged bit.
    set n [lsearch -real -bisect $t [expr {$prbs::t0 + 370 * 400e-12}]]
    eye::opening [lrange $t 0 $n] [lrange $v 0 $n] $bits $prbs::t0 400e-12 -1 $first $last
} -returnCodes error -match glob -result {*do not fit the simulated time*}

test eye-1.6 {Zt's magnitude and sign at 100 MHz, and its refusals} -body {
    set f {99e6 100e6 101e6}
    set out {}
    foreach z {{{-1000 10} {-999 12} {-998 14}} {{500 -1} {400 -1} {300 -1}}} {
        lassign [eye::zt $f $z] mag s
        lappend out [list [format %.6f $mag] $s]
    }
    # Between points: magnitude log-log interpolated.
    lappend out [format %.6g [lindex [eye::zt {50e6 200e6} {{-1000 0} {-250 0}}] 0]]
    lappend out [failure {eye::zt $f {{10 1000} {10 1000} {10 1000}}}]
    lappend out [failure {eye::zt {1e9 2e9} {{1 0} {1 0}}}]
    lmap x $out {expr {[string match {*too far from real*} $x] ? "not real"
        : [string match {*does not include*} $x] ? "outside" : $x}}
} -result {{999.072069 -1} {400.001250 1} 500 {not real} outside}

test eye-1.7 {the judged bits: patterns 2 and 3 of PRBS7, up to 3 UI before the end} -body {
    lassign [eye::judged 7] b first last
    list [llength $b] $first $last [expr {$b eq $bits}]
} -result {381 127 377 1}

# --- window.tcl ------------------------------------------------------------------------------

# A piecewise-linear gain over a sweep of 0 to 4.8 V in 10 mV steps: {x g}.
proc pwl_gain {knots {from 0} {to 480}} {
    set x {}
    set g {}
    for {set k $from} {$k <= $to} {incr k} {
        set vcm [expr {$k / 100.0}]
        lappend x $vcm
        set y 0.0
        for {set i 0} {$i < [llength $knots] - 2} {incr i 2} {
            lassign [lrange $knots $i [expr {$i + 3}]] xa ya xb yb
            if {$vcm >= $xa && $vcm <= $xb} {
                set y [expr {$ya + ($vcm - $xa) / ($xb - $xa) * ($yb - $ya)}]
                break
            }
        }
        lappend g $y
    }
    return [list $x $g]
}
set knots {0 0 1 0 2 4 3 4 3.5 0 4.8 0}
set limit [expr {4 * 10 ** (-1 / 20.0)}]
set win_lo [expr {1 + $limit / 4}]
set win_hi [expr {3 + 0.5 * (1 - $limit / 4)}]

test window-1.1 {an asymmetric gain curve: both edges, in either order of the sweep} -body {
    lassign [pwl_gain $knots] x g
    lassign [window::edges $x $g] lo hi peak
    lassign [window::edges [lreverse $x] [lreverse $g]] rlo rhi
    list [near $lo $win_lo 1e-9] [near $hi $win_hi 1e-9] [near $rlo $win_lo 1e-9] [near $rhi $win_hi 1e-9] $peak
} -result {1 1 1 1 4.0}

test window-1.2 {the same curve mirrored: the edges mirror} -body {
    set mirrored {}
    foreach {a b} [lreverse $knots] {
        lappend mirrored [expr {4.8 - $b}] $a
    }
    lassign [pwl_gain $mirrored] x g
    lassign [window::edges $x $g] lo hi
    list [near $lo [expr {4.8 - $win_hi}] 1e-9] [near $hi [expr {4.8 - $win_lo}] 1e-9]
} -result {1 1}

test window-1.3 {the window is the contiguous range around the peak} -body {
    # A dip to 2 V/V at 3.2 V, then a second plateau within 1 dB: not part of the window.
    lassign [pwl_gain {0 0 1 0 2 4 3 4 3.2 2 3.4 3.9 3.6 3.9 4 0 4.8 0}] x g
    lassign [window::edges $x $g] lo hi
    list [near $lo $win_lo 1e-9] [near $hi [expr {3 + (4 - $limit) / 2 * 0.2}] 1e-9]
} -result {1 1}

test window-1.4 {an upper edge beyond the sweep is an error} -body {
    lassign [pwl_gain $knots 0 302] x g
    window::edges $x $g
} -returnCodes error -match glob -result {*high end of the sweep*no upper edge}

test window-1.5 {a lower edge beyond the sweep is an error, either order} -body {
    lassign [pwl_gain $knots 195 480] x g
    list [failure {window::edges $x $g}] [failure {window::edges [lreverse $x] [lreverse $g]}]
} -match glob -result {{*low end of the sweep*no lower edge} {*low end of the sweep*no lower edge}}

test window-1.6 {signed margin: inside, below the lower edge, above the upper one} -body {
    lmap vout {2.8 1.5 3.7 1.7} {format %.1f [expr {1e3 * [window::margin $vout 1.7 3.6]}]}
} -result {800.0 -200.0 -100.0 0.0}

test window-1.7 {OUT's level is time-weighted over the last 20 ns} -body {
    # Dense points before 41 ns, sparse after: a mean over the points would give 2.5 V.
    set t {0 30e-9 40e-9 41e-9 60e-9}
    set v {1 1 1 3 3}
    list [format %.6f [window::mean_last $t $v]] [format %.6f [window::mean_last $t $v 10e-9]]
} -result {2.950000 3.000000}

test window-1.8 {a transient shorter than 20 ns is an error} -body {
    window::mean_last {0 10e-9 19e-9} {1 1 1}
} -returnCodes error -match glob -result {*less than the 20 ns to average}

# --- opcheck.tcl -----------------------------------------------------------------------------

test opcheck-1.1 {a real run that reached its operating point by the transient fallback fails} -body {
    list [regexp {Transient op} [slurp [file join $dir_fallback run.log]]] \
        [failure {opcheck::log [file join $dir_fallback run.log]}]
} -match glob -result {1 {*transient-op fallback*Transient op started*}}

test opcheck-1.2 {a clean run passes} -body {
    opcheck::log [file join $dir_ac run.log]
} -result {}

# No small deck made ngspice 45 stop on its time step here, so tests/cases/aborted_log.txt is written
# by hand in the form of ngspice's output for such a run.
test opcheck-1.3 {an aborted transient (Timestep too small) fails} -body {
    opcheck::log [file join $cases aborted_log.txt]
} -returnCodes error -match glob -result {*Timestep too small*}

test opcheck-1.4 {a missing or empty log fails} -body {
    spit [file join $work empty.log] "\n"
    list [failure {opcheck::log [file join $work none.log]}] [failure {opcheck::log [file join $work empty.log]}]
} -match glob -result {{no ngspice log *} {*is empty}}

# --- The scripts end to end, as a bench's post -----------------------------------------------

test post-ac-1.1 {meas/ac.tcl prints its eight figures} -body {
    lassign [post $dir_bp meas/ac.tcl] rc lines
    set fig [figures $lines]
    list $rc [llength $lines] [dict keys $fig] \
        [expr {abs([dict get $fig hg_bw_ghz] * 1e9 / $hg_bw_exact - 1) < 0.02}] \
        [near [dict get $fig hg_zt_dbohm] 60 0.05] \
        [expr {abs([dict get $fig hg_low_mhz] * 1e6 / $hg_low_exact - 1) < 0.005}] \
        [expr {abs([dict get $fig wr_low_mhz] * 1e6 / $wr_low_exact - 1) < 0.005}]
} -result {0 8 {hg_zt_dbohm hg_bw_ghz hg_peaking_db hg_low_mhz wr_zt_dbohm wr_bw_ghz wr_peaking_db wr_low_mhz} 1 1 1 1}

test post-ac-1.2 {meas/ac.tcl refuses a folder without ac_wr.raw} -body {
    refused [post [folder $dir_bp ac_no_wr ac_wr.raw] meas/ac.tcl]
} -result 1

test post-ac-1.5 {meas/ac.tcl refuses a sweep in which |Zt| never falls 3 dB below 100 MHz} -body {
    # The low-pass responses of tests/cases/ac_ideal.sp, swept from 1 MHz: no low corner.
    set result [post $dir_ac meas/ac.tcl]
    list [refused $result] [string match {*ac_hg.raw*never falls 3 dB below*} [lindex $result 1 0]]
} -result {1 1}

test post-ac-1.3 {meas/ac.tcl refuses a run that used the transient-op fallback} -body {
    set dir [folder $dir_bp ac_fallback]
    file copy -force [file join $dir_fallback run.log] [file join $dir run.log]
    set result [post $dir meas/ac.tcl]
    list [refused $result] [string match {*transient-op fallback*} [lindex $result 1 0]]
} -result {1 1}

test post-ac-1.4 {meas/ac.tcl refuses a truncated raw file, and a missing SIGNOFF_DIR} -body {
    set dir [folder $dir_bp ac_cut]
    set data [slurp [file join $dir ac_hg.raw]]
    spit [file join $dir ac_hg.raw] [string range $data 0 end-100]
    list [refused [post $dir meas/ac.tcl]] [refused [post "" meas/ac.tcl]]
} -result {1 1}

test post-eye-1.1 {meas/eye.tcl on an open eye: ratio, opening, swing and phase} -body {
    lassign [post $dir_eye meas/eye.tcl -rate 5e9] rc lines
    set fig [figures $lines]
    # |Zt(100 MHz)| = 1 kohm / (1 + (0.1/4)^2): the swing is 40 uA times that.
    set swing [expr {40.0 / (1 + (0.1 / 4) ** 2)}]
    list $rc [dict keys $fig] [expr {[dict get $fig ratio] > 0.6 && [dict get $fig ratio] <= 1}] \
        [near [dict get $fig swing_mv] $swing 1e-3] \
        [near [dict get $fig opening_mv] [expr {[dict get $fig ratio] * [dict get $fig swing_mv]}] 1e-3]
} -result {0 {ratio opening_mv swing_mv phase_ps} 1 1 1}

test post-eye-1.2 {meas/eye.tcl: a closed eye is negative; a non-inverting Zt reads as the inverting one} -body {
    set closed [figures [lindex [post $dir_eye_closed meas/eye.tcl -rate 5e9] 1]]
    set inverting [figures [lindex [post $dir_eye meas/eye.tcl -rate 5e9] 1]]
    set noninv [figures [lindex [post $dir_eye_noninv meas/eye.tcl -rate 5e9] 1]]
    list [expr {[dict get $closed ratio] < 0}] [expr {[dict get $noninv ratio] == [dict get $inverting ratio]}]
} -result {1 1}

test post-eye-1.3 {meas/eye.tcl refuses a missing file, a wrong rate, no rate} -body {
    list [refused [post [folder $dir_eye eye_no_ac eye_ac.raw] meas/eye.tcl -rate 5e9]] \
        [refused [post $dir_eye meas/eye.tcl -rate 2.5e9]] \
        [refused [post $dir_eye meas/eye.tcl]]
} -result {1 1 1}

test post-eye-1.4 {meas/eye.tcl refuses a run that used the transient-op fallback, at either rate} -body {
    set dir [folder $dir_eye eye_fallback]
    file copy -force [file join $dir_fallback run.log] [file join $dir run.log]
    set out {}
    foreach rate {5e9 2.5e9} {
        set result [post $dir meas/eye.tcl -rate $rate]
        lappend out [refused $result] [string match {*transient-op fallback*} [lindex $result 1 0]]
    }
    set out
} -result {1 1 1 1}

test post-eye-1.5 {meas/eye.tcl refuses an aborted transient and a missing log} -body {
    set dir [folder $dir_eye eye_aborted]
    file copy -force [file join $cases aborted_log.txt] [file join $dir run.log]
    set aborted [post $dir meas/eye.tcl -rate 5e9]
    set missing [post [folder $dir_eye eye_no_log run.log] meas/eye.tcl -rate 5e9]
    list [refused $aborted] [string match {*Timestep too small*} [lindex $aborted 1 0]] \
        [refused $missing] [string match {*no ngspice log*} [lindex $missing 1 0]]
} -result {1 1 1 1}

test post-window-1.1 {meas/window.tcl prints its six figures, margins signed} -body {
    lassign [post $dir_window meas/window.tcl] rc lines
    set fig [figures $lines]
    set want [dict create \
        hg_margin_mv [expr {1e3 * ($win_hi - 3.25)}] wr_margin_mv [expr {1e3 * (2.15 - $win_lo)}] \
        hg_vout_mv 3250 wr_vout_mv 2150 win_lo_mv [expr {1e3 * $win_lo}] win_hi_mv [expr {1e3 * $win_hi}]]
    list $rc [dict keys $fig] [lmap {k v} $want {near [dict get $fig $k] $v 0.01}]
} -result {0 {hg_margin_mv wr_margin_mv hg_vout_mv wr_vout_mv win_lo_mv win_hi_mv} {1 1 1 1 1 1}}

test post-window-1.2 {meas/window.tcl refuses a sweep that ends inside the window} -body {
    set result [post $dir_window_short meas/window.tcl]
    list [refused $result] [string match {*no upper edge*} [lindex $result 1 0]]
} -result {1 1}

test post-window-1.3 {meas/window.tcl refuses a folder without vout_wr.raw} -body {
    refused [post [folder $dir_window window_no_wr vout_wr.raw] meas/window.tcl]
} -result 1

test post-opcheck-1.1 {meas/opcheck.tcl: the fallback and a missing log fail, a clean run passes without a figure} -body {
    lassign [post $dir_fallback meas/opcheck.tcl] rc1 lines1
    lassign [post $dir_ac meas/opcheck.tcl] rc2 lines2
    set missing [post [folder $dir_ac ac_no_log run.log] meas/opcheck.tcl]
    list [refused [list $rc1 $lines1]] $rc2 [llength $lines2] [string match *=* [lindex $lines2 0]] \
        [refused $missing]
} -result {1 0 1 0 1}

# --- signoff/crossings/run.tcl ----------------------------------------------------------------
# tests/cases/crossings_table.md and crossings_values.csv are written by hand in the form of
# signoff's spec/table.md and spec/values.csv of one crossing: hg_zt missed, hg_bw met, M_P's
# margin met in the table but without its figure in values.csv.

set cross_config [file join $root signoff crossings ulltia_all_crossings.toml]

test crossings-1.1 {the configuration: every crossing and every row, in order} -body {
    lassign [crossings::config $cross_config] corners rows
    set first [lindex $corners 0]
    list [lmap c $corners {dict get $c name}] [lmap r $rows {dict get $r name}] \
        [lmap k {process vdd temp res cap} {dict get $first $k}] \
        [dict get [lindex $rows end] figure] [dict get [lindex $rows end] min]
} -result {{ss_bcs_hot_lv ff_wcs_hot_hv ff_wcs_cold_hv ff_bcs_hot_lv ff_wcs_hot_lv ss_wcs_cold_hv sf_bcs_hot_lv sf_wcs_hot_lv fs_bcs_hot_lv fs_wcs_hot_lv} {hg_zt hg_bw wr_zt wr_bw hg_peaking wr_peaking hg_low wr_low hg_mp_sat wr_mp_sat} {ss 3.135 85 bcs bcs} core_op.sat_w_core_xmp_mv 100}

test crossings-1.2 {a garbled configuration is refused} -body {
    set text [slurp $cross_config]
    set out {}
    foreach {from to} {
        "vdd = 3.135"   "vdd = 3.1.35"
        "temp = 85"     "temp 85"
        "name = \"hg_bw\"" "name = hg_bw"
        "max = 1.5"     "max = 1.5\nmax = 2"
    } {
        set bad [string map [list $from $to] $text]
        if {$bad eq $text} {
            lappend out "no edit '$from'"
            continue
        }
        spit [file join $work bad.toml] $bad
        lappend out [failure {crossings::config [file join $work bad.toml]}]
    }
    lappend out [failure {crossings::config [file join $work none.toml]}]
    lmap m $out {expr {[string match {*line*not read*} $m] ? "not read" : [string match {*twice*} $m] ? "twice"
        : [string match {no file*} $m] ? "missing" : $m}}
} -result {{not read} {not read} {not read} twice missing}

test crossings-1.3 {signoff's table and values: met, missed, a row without a figure, a row not in the table} -body {
    lassign [crossings::config $cross_config] corners rows
    set table [crossings::read_table [file join $cases crossings_table.md]]
    set values [crossings::read_values [file join $cases crossings_values.csv]]
    set out {}
    foreach name {hg_zt hg_bw hg_mp_sat wr_zt} {
        set row [lindex $rows [lsearch -exact [lmap r $rows {dict get $r name}] $name]]
        lappend out [crossings::result $row ss_bcs_hot_lv $table $values]
    }
    # A figure of another crossing is not this one's.
    lappend out [lindex [crossings::result [lindex $rows 1] ff_wcs_hot_hv $table $values] 4]
    join $out \n
} -result {0 63.9865 dBohm schematic {at least 64; missed on the schematic}
1 2.24963 GHz schematic {at least 1.2; met on the schematic}
0 {} {} {} {no figure in values.csv (met on the schematic)}
0 {} {} {} {no row in table.md}
0 figures at ff_wcs_hot_hv in values.csv (met on the schematic)}

test crossings-1.5 {an extracted run's status, "met" or "missed" alone, is read as such} -body {
    lassign [crossings::config $cross_config] corners rows
    set text [string map {"met on the schematic" "met" "missed on the schematic" "missed"} \
        [slurp [file join $cases crossings_table.md]]]
    spit [file join $work extracted_table.md] $text
    set table [crossings::read_table [file join $work extracted_table.md]]
    set values [crossings::read_values [file join $cases crossings_values.csv]]
    set out {}
    foreach name {hg_zt hg_bw} {
        set row [lindex $rows [lsearch -exact [lmap r $rows {dict get $r name}] $name]]
        lappend out [lindex [crossings::result $row ss_bcs_hot_lv $table $values] 0]
    }
    set out
} -result {0 1}

test crossings-1.4 {garbled, truncated, empty or missing table and values are refused} -body {
    set table [slurp [file join $cases crossings_table.md]]
    set values [slurp [file join $cases crossings_values.csv]]
    set out {}
    foreach {file text} [list \
        t [string map {"| Status |" "| State |"} $table] \
        t [string map {"| 2.2496 | GHz |" "| 2.2496 GHz |"} $table] \
        t [string range $table 0 end-40] \
        v [string map {"63.9865" "63.98.65"} $values] \
        v [string map {",GHz,schematic" ",GHz"} $values] \
        v [string map {"row,where" "name,where"} $values] \
        t "\n" \
    ] {
        spit [file join $work bad.txt] $text
        lappend out [failure {
            if {$file eq "t"} {
                crossings::read_table [file join $work bad.txt]
            } else {
                crossings::read_values [file join $work bad.txt]
            }
        }]
    }
    lappend out [failure {crossings::read_values [file join $work none.csv]}]
    lmap m $out {expr {$m ne "no error"}}
} -result {1 1 1 1 1 1 1 1}

test crossings-1.5 {the document: figures, FAIL marks, a crossing that could not be read, the failures listed} -body {
    lassign [crossings::config $cross_config] corners rows
    set rows [lrange $rows 0 1]
    set corners [lrange $corners 0 1]
    set table [crossings::read_table [file join $cases crossings_table.md]]
    set values [crossings::read_values [file join $cases crossings_values.csv]]
    set results [dict create]
    foreach row $rows {
        dict set results ss_bcs_hot_lv [dict get $row name] [crossings::result $row ss_bcs_hot_lv $table $values]
    }
    dict set results ff_wcs_hot_hv ""
    set info [dict create command "signoff sim X" commit abc differs {cells/x.spice} date today \
        seconds 1 note ""]
    lassign [crossings::document $corners $rows $results [dict create ff_wcs_hot_hv "no file"] $info] text failures
    set lines [split $text \n]
    list [lsearch -inline -glob $lines "| hg_zt *"] [lsearch -inline -glob $lines "| hg_bw *"] \
        [llength $failures] [llength [lsearch -all -glob $lines "- FAIL *"]] \
        [llength [lsearch -all -glob $lines "*cells/x.spice*"]] [llength [lsearch -all -glob $lines "*Netlist: schematic*"]]
} -result {{| hg_zt (>= 64) | ac.hg_zt_dbohm | dBohm | **FAIL 63.986** | FAIL (not run) |} {| hg_bw (>= 1.2) | ac.hg_bw_ghz | GHz | 2.2496 | FAIL (not run) |} 2 2 1 1}

file delete -force $work
cleanupTests
