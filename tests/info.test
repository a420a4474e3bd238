# Tests of the information posts meas/info_psrr.tcl (supply rejection, the photocurrent equivalent
# of supply ripple) and meas/info_incap.tcl (WR bandwidth against extra capacitance at IN).
#
#     tclsh tests/run.tcl          (runs every tests/*.test; prints "N passed, N failed" last)
#     tclsh tests/info.test        (tcltest's own summary)
#
# The procs are tested on plain lists with closed-form answers: a one-pole |Zt| with a rising or a
# resonant |OUT/VDD| (the ripple equivalent at 100 MHz, its in-band peak and where it lies, the
# band's edge, the largest |OUT/VDD|), and a resonant pair whose f0 and Q fall as the capacitance
# at IN grows (the -3 dB point and the peaking in each case). Every pick of a peak is fed unequal
# values in both arrangements and both orders of frequency. The scripts run end to end as a post
# runs them (cwd = the project root, SIGNOFF_DIR = a run folder) on the raw files of the case decks
# tests/cases/psrr_ideal.sp and in_cap_ideal.sp, made fresh by ngspice in a temporary folder and
# removed at the end; the missing, truncated, garbled and NaN-holding files are taken from those.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root meas info_psrr.tcl]
source [file join $root meas info_incap.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase ulltia-info-[pid]]
file delete -force $work
file mkdir $work

source [file join $root tests testlib.tcl]

set pi [expr {acos(-1.0)}]

# A log sweep of N points a decade from F0 to F1, as ngspice's `ac dec N F0 F1` lays it out.
proc sweep {f0 f1 n} {
    set out {}
    set k 0
    while {1} {
        set f [expr {$f0 * 10.0 ** ($k / double($n))}]
        if {$f > $f1 * 1.0000001} {
            break
        }
        lappend out $f
        incr k
    }
    return $out
}

proc rel {a b tol} {
    return [expr {abs(double($a) / $b - 1) <= $tol}]
}

# --- Closed forms of tests/cases/psrr_ideal.sp ---------------------------------------------------

set fr [expr {10 ** 8.5}]
proc sup_hg {f} { expr {0.019 * hypot(1, $f / 200e6) / hypot(1, $f / 4e9)} }
proc zt_hg {f} { expr {1500 / hypot(1, $f / 1.5e9)} }
proc sup_wr {f} { expr {0.1 / hypot(1, 4 * ($f / $::fr - $::fr / $f))} }
proc zt_wr {f} { expr {600 / hypot(1, $f / 3e9)} }
# The photocurrent equivalent of 10 mV of ripple, uA.
proc ripple_ua {sup zt} { expr {1e6 * 10e-3 * $sup / $zt} }
# One pole FP: the frequency where |Zt| is 3 dB below Zt(100 MHz).
proc pole_bw {fp} { expr {$fp * sqrt(10 ** 0.3 * (1 + (100e6 / $fp) ** 2) - 1)} }

set f_ac [sweep 1e6 1e10 50]
# HG: the last sweep point inside the band, 1 MHz x 10^(158/50) = 1445.4 MHz (the next, 1513.6 MHz,
# lies past the -3 dB point of 1503.1 MHz).
set hg_edge [expr {1e6 * 10 ** (158 / 50.0)}]
set psrr_want [dict create \
    hg_psrr_db_100m [expr {20 * log10([sup_hg 100e6])}] \
    hg_ripple_ua_100m [ripple_ua [sup_hg 100e6] [zt_hg 100e6]] \
    hg_bw_ghz [expr {[pole_bw 1.5e9] / 1e9}] \
    hg_ripple_ua_peak [ripple_ua [sup_hg $hg_edge] [zt_hg $hg_edge]] \
    hg_ripple_peak_mhz [expr {$hg_edge / 1e6}] \
    hg_psrr_db_peak [expr {20 * log10([sup_hg 1e10])}] \
    hg_psrr_peak_mhz 10000.0 \
    wr_psrr_db_100m [expr {20 * log10([sup_wr 100e6])}] \
    wr_ripple_ua_100m [ripple_ua [sup_wr 100e6] [zt_wr 100e6]] \
    wr_bw_ghz [expr {[pole_bw 3e9] / 1e9}] \
    wr_ripple_ua_peak [ripple_ua 0.1 [zt_wr $fr]] \
    wr_ripple_peak_mhz [expr {$fr / 1e6}] \
    wr_psrr_db_peak -20.0 \
    wr_psrr_peak_mhz [expr {$fr / 1e6}]]

# The figures of RANGE in WANT without their prefix, for info_psrr::range.
proc want_range {want range} {
    set out {}
    dict for {name value} $want {
        if {[string match ${range}_* $name]} {
            lappend out [string range $name [string length ${range}_] end] $value
        }
    }
    return $out
}
# the cathode-on-VDD cases carry the other range's curves
foreach {to from} {hgv wr wrv hg} {
    dict for {name value} [want_range $psrr_want $from] {
        dict set psrr_want ${to}_$name $value
    }
}

# FIGS against WANT (dicts): one 1 or 0 a figure, in WANT's order, the bandwidth to 0.1% (it is
# interpolated between sweep points), everything else, taken on a sweep point, to TOL.
proc against {figs want tol} {
    set out {}
    dict for {name value} $want {
        if {![dict exists $figs $name]} {
            lappend out "no $name"
            continue
        }
        set t [expr {[string match *bw_ghz* $name] ? 1e-3 : $tol}]
        lappend out [rel [dict get $figs $name] $value $t]
    }
    return $out
}

# --- Closed forms of tests/cases/in_cap_ideal.sp -------------------------------------------------

set pair_l 15.83143494411528e-9
set pair_rs 331.5727981081153
set caps {0 25 50 75 100}
# f0 and Q of the resonant pair with CX fF added to its 100 fF.
proc pair {cx} {
    set c [expr {(100 + $cx) * 1e-15}]
    list [expr {1 / (2 * $::pi * sqrt($::pair_l * $c))}] [expr {sqrt($::pair_l / $c) / $::pair_rs}]
}
proc pair_zt {f f0 q} {
    set u [expr {$f / $f0}]
    expr {1000 / sqrt((1 - $u * $u) ** 2 + ($u / $q) ** 2)}
}
# The -3 dB point relative to Zt(100 MHz): with x = (f/f0)^2, (1 - x)^2 + x/Q^2 = 10^0.3 D(100 MHz).
proc pair_bw {f0 q} {
    set u0 [expr {100e6 / $f0}]
    set dt [expr {10 ** 0.3 * ((1 - $u0 * $u0) ** 2 + ($u0 / $q) ** 2)}]
    set b [expr {2 - 1 / ($q * $q)}]
    expr {$f0 * sqrt(($b + sqrt($b * $b - 4 * (1 - $dt))) / 2)}
}
# The peaking over Zt(100 MHz) (Q above 1/sqrt(2)): the peak is Q / sqrt(1 - 1/4Q^2) of R0.
proc pair_peaking {f0 q} {
    set u0 [expr {100e6 / $f0}]
    set h0 [expr {1 / sqrt((1 - $u0 * $u0) ** 2 + ($u0 / $q) ** 2)}]
    expr {20 * log10($q / sqrt(1 - 1 / (4.0 * $q * $q)) / $h0)}
}
set incap_want {}
foreach cx $caps {
    lassign [pair $cx] f0 q
    lappend incap_want wr_bw_ghz_c$cx [expr {[pair_bw $f0 $q] / 1e9}] \
        wr_peaking_db_c$cx [pair_peaking $f0 $q]
}

# --- Damaged copies of a run folder's raw files ----------------------------------------------------

# The offset of the binary block of the raw file DATA (one plot).
proc binary_start {data} {
    set i [string first "Binary:\n" $data]
    if {$i < 0} {
        error "no binary block"
    }
    return [expr {$i + 8}]
}

# The raw file PATH with the real part of variable VAR (0 = frequency) at point P made NaN; NVARS
# complex variables a point.
proc nan_at {path nvars var p} {
    set data [slurp $path]
    set at [expr {[binary_start $data] + 16 * ($p * $nvars + $var)}]
    spit $path [string replace $data $at [expr {$at + 7}] [binary format H16 000000000000f87f]]
}

# The raw file PATH cut N bytes short.
proc cut {path n} {
    set data [slurp $path]
    spit $path [string range $data 0 end-$n]
}

# The raw file PATH with the header line that starts with KEY replaced by LINE.
proc garble {path key line} {
    set data [slurp $path]
    if {![regsub -line "^[string map {. \\.} $key].*\$" $data $line data]} {
        error "no header line $key"
    }
    spit $path $data
}

# --- meas/info_psrr.tcl on lists ------------------------------------------------------------------

test info-1.1 {psrr, HG: one-pole Zt, rising OUT/VDD: every figure against its closed form, either order} -body {
    set sup [lmap x $f_ac {sup_hg $x}]
    set zt [lmap x $f_ac {zt_hg $x}]
    set up [info_psrr::range $f_ac $sup $zt]
    set down [info_psrr::range [lreverse $f_ac] [lreverse $sup] [lreverse $zt]]
    # The ripple equivalent at the sweep's end is 13 times the in-band peak: the band must bound it.
    set end [ripple_ua [sup_hg 1e10] [zt_hg 1e10]]
    list [against $up [want_range $psrr_want hg] 1e-9] [expr {$up eq $down}] \
        [expr {$end > 10 * [dict get $up ripple_ua_peak]}]
} -result {{1 1 1 1 1 1 1} 1 1}

test info-1.2 {psrr, WR: a resonant OUT/VDD inside the band: its peak and where it lies, either order} -body {
    set sup [lmap x $f_ac {sup_wr $x}]
    set zt [lmap x $f_ac {zt_wr $x}]
    set up [info_psrr::range $f_ac $sup $zt]
    set down [info_psrr::range [lreverse $f_ac] [lreverse $sup] [lreverse $zt]]
    list [against $up [want_range $psrr_want wr] 1e-9] [expr {$up eq $down}] \
        [format %.4f [dict get $up ripple_ua_peak]] [format %.3f [dict get $up ripple_peak_mhz]]
} -result {{1 1 1 1 1 1 1} 1 1.6759 316.228}

# Hand lists: |Zt| flat at 1 kohm to 1 GHz, 100 ohm at 2 GHz: the band ends at 1 GHz x 2^0.15
# (log |Zt| linear in log f), 1.1096 GHz. Two in-band peaks of the ripple equivalent (0.5 and 0.3 uA),
# and past the band larger ones (at 2 GHz, 200 uA or 100 uA), which must not count. |OUT/VDD| peaks
# at 2 GHz or at 10 GHz, with a smaller value at the other.
set f_hand {1e6 1e7 1e8 2e8 3e8 5e8 1e9 2e9 5e9 1e10}
set zt_hand {1000 1000 1000 1000 1000 1000 1000 100 50 10}

test info-1.3 {psrr: the larger of two in-band peaks, first or second, in both orders of frequency} -body {
    set out {}
    foreach sup {
        {0.01 0.01 0.01 0.05 0.01 0.03 0.01 2.0 0.5 1.0}
        {0.01 0.01 0.01 0.03 0.01 0.05 0.01 1.0 0.5 2.0}
    } {
        set up [info_psrr::range $f_hand $sup $zt_hand]
        set down [info_psrr::range [lreverse $f_hand] [lreverse $sup] [lreverse $zt_hand]]
        lappend out [expr {$up eq $down}] [format %.4f [dict get $up ripple_ua_peak]] \
            [format %.1f [dict get $up ripple_peak_mhz]] [format %.4f [dict get $up psrr_db_peak]] \
            [format %.1f [dict get $up psrr_peak_mhz]] [format %.4f [dict get $up bw_ghz]]
    }
    set out
} -result {1 0.5000 200.0 6.0206 2000.0 1.1096 1 0.5000 500.0 6.0206 10000.0 1.1096}

test info-1.4 {psrr: the in-band peak lies between 1 MHz (included) and the band's edge} -body {
    # Below 1 MHz |Zt| falls (a high-pass), so the ratio there is 10 and 1 uA; inside the band
    # 0.1 uA, with 0.2 uA at 10 MHz or 0.3 uA at 1 MHz itself.
    set f {1e4 1e5 1e6 1e7 1e8 1e9 2e9 1e10}
    set zt {10 100 1000 1000 1000 1000 100 10}
    set out {}
    foreach sup {
        {0.01 0.01 0.01 0.02 0.01 0.01 0.01 0.01}
        {0.01 0.01 0.03 0.02 0.01 0.01 0.01 0.01}
    } {
        foreach order {up down} {
            set figs [expr {$order eq "up" ? [info_psrr::range $f $sup $zt]
                : [info_psrr::range [lreverse $f] [lreverse $sup] [lreverse $zt]]}]
            lappend out [format %.4f [dict get $figs ripple_ua_peak]] \
                [format %.1f [dict get $figs ripple_peak_mhz]]
        }
    }
    set out
} -result {0.2000 10.0 0.2000 10.0 0.3000 1.0 0.3000 1.0}

test info-1.5 {psrr: garbled lists give no figure} -body {
    set f {1e6 1e8 1e9 1e10}
    set zt {1000 1000 500 100}
    set sup {0.1 0.1 0.1 0.1}
    list [failure {info_psrr::range $f {0.1 nan 0.1 0.1} $zt}] \
        [failure {info_psrr::range $f $sup {1000 1000 inf 100}}] \
        [failure {info_psrr::range $f {0.1 0.1 0.1} $zt}] \
        [failure {info_psrr::range $f {0.1 0 0.1 0.1} $zt}] \
        [failure {info_psrr::range {2e8 1e9 2e9 1e10} $sup $zt}] \
        [failure {info_psrr::range $f $sup {1000 1000 900 800}}] \
        [failure {info_psrr::range {1e6 1e8 1e8 1e10} $sup $zt}]
} -match glob -result {{*not a finite number*} {*not a finite number*} {4 frequencies but 3 values*} {*not above zero*} {*outside the sweep*} {*never falls 3 dB below*} {*not strictly monotonic*}}

# --- The -3 dB point and the peaking of each capacitance case, on lists ----------------------------
# meas/info_incap.tcl takes them with ac::bandwidth and ac::peaking, as here.

test info-2.1 {incap: each capacitance case's -3 dB point and peaking against the closed form, either order} -body {
    set f [sweep 1e6 2e10 100]
    set out {}
    set prev {}
    foreach cx $caps {
        lassign [pair $cx] f0 q
        set z [lmap x $f {pair_zt $x $f0 $q}]
        set bw [ac::bandwidth $f $z]
        set pk [ac::peaking $f $z]
        set same [expr {$bw == [ac::bandwidth [lreverse $f] [lreverse $z]]
            && $pk == [ac::peaking [lreverse $f] [lreverse $z]]}]
        # Within 0.2% and 0.01 dB; the cases lie 10% or more apart, so a case read for another fails.
        lappend out [list [rel $bw [pair_bw $f0 $q] 2e-3] [near $pk [pair_peaking $f0 $q] 0.01] $same \
            [expr {$prev eq "" || $bw < 0.92 * $prev}]]
        set prev $bw
    }
    set out
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1}}

test info-2.2 {incap: the closed forms themselves, from 5.43 GHz and 2.41 dB to 3.28 GHz and 0.42 dB} -body {
    lmap {name value} $incap_want {format %.3f $value}
} -result {5.432 2.408 4.681 1.673 4.112 1.129 3.658 0.722 3.284 0.422}

# --- The scripts end to end, as the benches' posts -------------------------------------------------

set setup_error ""
if {[catch {
    set dir_psrr [deck psrr psrr_ideal.sp]
    set dir_incap [deck in_cap in_cap_ideal.sp]
} message]} {
    set setup_error "error in the ngspice runs of the case decks: $message"
    puts $setup_error
}

test info-3.1 {meas/info_psrr.tcl prints its twenty-eight figures, four cases, each against its closed form} -body {
    if {$setup_error ne ""} {error $setup_error}
    lassign [post $dir_psrr meas/info_psrr.tcl] rc lines
    set figs [figures $lines]
    # Printed to 6 digits.
    list $rc [llength $lines] [expr {[dict keys $figs] eq [dict keys $psrr_want]}] \
        [against $figs $psrr_want 1e-5]
} -result {0 28 1 {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}

test info-3.2 {meas/info_psrr.tcl refuses a folder without psrr_wr.raw} -body {
    if {$setup_error ne ""} {error $setup_error}
    set r [post [folder $dir_psrr psrr_missing psrr_wr.raw] meas/info_psrr.tcl]
    list [refused $r] [string match {*psrr_wr.raw*does not exist*} [lindex $r 1 0]]
} -result {1 1}

test info-3.3 {meas/info_psrr.tcl refuses a truncated raw file} -body {
    if {$setup_error ne ""} {error $setup_error}
    set dir [folder $dir_psrr psrr_cut]
    cut [file join $dir psrr_hg.raw] 100
    set r [post $dir meas/info_psrr.tcl]
    list [refused $r] [string match {*psrr_hg.raw*truncated*} [lindex $r 1 0]]
} -result {1 1}

test info-3.4 {meas/info_psrr.tcl refuses a garbled header and a file without zt} -body {
    if {$setup_error ne ""} {error $setup_error}
    set dir [folder $dir_psrr psrr_garbled]
    garble [file join $dir psrr_wr.raw] "No. Points:" "No. Points: 2O1"
    set r1 [post $dir meas/info_psrr.tcl]
    set dir [folder $dir_psrr psrr_no_zt]
    garble [file join $dir psrr_hg.raw] "\t2\t" "\t2\tv(zz)\tvoltage"
    set r2 [post $dir meas/info_psrr.tcl]
    list [refused $r1] [string match {*psrr_wr.raw*garbled header line*} [lindex $r1 1 0]] \
        [refused $r2] [string match {*psrr_hg.raw*no vector 'zt'*} [lindex $r2 1 0]]
} -result {1 1 1 1}

test info-3.5 {meas/info_psrr.tcl refuses a NaN, in zt or in sup} -body {
    if {$setup_error ne ""} {error $setup_error}
    set out {}
    foreach {name file var} {psrr_nan_zt psrr_wr.raw 2 psrr_nan_sup psrr_hg.raw 1} {
        set dir [folder $dir_psrr $name]
        nan_at [file join $dir $file] 3 $var 150
        set r [post $dir meas/info_psrr.tcl]
        lappend out [refused $r] [string match "*$file*not a finite number*" [lindex $r 1 0]]
    }
    set out
} -result {1 1 1 1}

test info-3.6 {meas/info_psrr.tcl refuses the transient-op fallback, a missing log, no SIGNOFF_DIR} -body {
    if {$setup_error ne ""} {error $setup_error}
    set dir [folder $dir_psrr psrr_fallback]
    set f [open [file join $dir run.log] a]
    puts $f "Note: Transient op started"
    close $f
    set r [post $dir meas/info_psrr.tcl]
    list [refused $r] [string match {*transient-op fallback*} [lindex $r 1 0]] \
        [refused [post [folder $dir_psrr psrr_no_log run.log] meas/info_psrr.tcl]] \
        [refused [post "" meas/info_psrr.tcl]]
} -result {1 1 1 1}

# A failed run must leave no in_cap.dat: every damaged copy is made without the good run's file.
proc incap_refused {dir} {
    set r [post $dir meas/info_incap.tcl]
    list [refused $r] [file exists [file join $dir in_cap.dat]] [lindex $r 1 0]
}

test info-4.1 {meas/info_incap.tcl prints its ten figures against the closed forms, and in_cap.dat} -body {
    if {$setup_error ne ""} {error $setup_error}
    set dat [file join $dir_incap in_cap.dat]
    file delete $dat
    lassign [post $dir_incap meas/info_incap.tcl] rc lines
    set figs [figures $lines]
    set want [dict create {*}$incap_want]
    # Bandwidth to 0.1% (interpolated between sweep points), peaking to 0.01 dB (the sweep's
    # largest point lies a little under the true peak).
    set each [lmap cx $caps {
        list [rel [dict get $figs wr_bw_ghz_c$cx] [dict get $want wr_bw_ghz_c$cx] 1e-3] \
            [near [dict get $figs wr_peaking_db_c$cx] [dict get $want wr_peaking_db_c$cx] 0.01]
    }]
    # in_cap.dat: the names, then one row a case with the printed figures.
    set rows [split [string trim [slurp $dat]] \n]
    set match [lmap cx $caps row [lrange $rows 1 end] {
        lassign $row c bw pk
        expr {$c == $cx && [rel $bw [dict get $figs wr_bw_ghz_c$cx] 1e-5]
            && [near $pk [dict get $figs wr_peaking_db_c$cx] 1e-5]}
    }]
    list $rc [expr {[dict keys $figs] eq [dict keys $want]}] $each [lindex $rows 0] [llength $rows] \
        $match
} -result {0 1 {{1 1} {1 1} {1 1} {1 1} {1 1}} {cin_ff wr_bw_ghz wr_peaking_db} 6 {1 1 1 1 1}}

test info-4.2 {meas/info_incap.tcl refuses a missing case, with no figure and no file} -body {
    if {$setup_error ne ""} {error $setup_error}
    lassign [incap_refused [folder $dir_incap incap_missing {in_cap.dat in_cap_c75.raw}]] ok dat msg
    list $ok $dat [string match {*in_cap_c75.raw*does not exist*} $msg]
} -result {1 0 1}

test info-4.3 {meas/info_incap.tcl refuses a truncated and a garbled raw file} -body {
    if {$setup_error ne ""} {error $setup_error}
    set dir [folder $dir_incap incap_cut in_cap.dat]
    cut [file join $dir in_cap_c100.raw] 40
    lassign [incap_refused $dir] ok1 dat1 msg1
    set dir [folder $dir_incap incap_garbled in_cap.dat]
    garble [file join $dir in_cap_c25.raw] "Flags:" "Flags: compex"
    lassign [incap_refused $dir] ok2 dat2 msg2
    list $ok1 $dat1 [string match {*in_cap_c100.raw*truncated*} $msg1] \
        $ok2 $dat2 [string match {*in_cap_c25.raw*garbled header line*} $msg2]
} -result {1 0 1 1 0 1}

test info-4.4 {meas/info_incap.tcl refuses a NaN, in v(out) or in the frequency} -body {
    if {$setup_error ne ""} {error $setup_error}
    set out {}
    foreach {name file var} {incap_nan_out in_cap_c50.raw 1 incap_nan_f in_cap_c0.raw 0} {
        set dir [folder $dir_incap $name in_cap.dat]
        nan_at [file join $dir $file] 2 $var 200
        lassign [incap_refused $dir] ok dat msg
        lappend out $ok $dat [string match "*$file*not a finite number*" $msg]
    }
    set out
} -result {1 0 1 1 0 1}

test info-4.5 {meas/info_incap.tcl refuses the transient-op fallback, a missing log, no SIGNOFF_DIR} -body {
    if {$setup_error ne ""} {error $setup_error}
    set dir [folder $dir_incap incap_fallback in_cap.dat]
    set f [open [file join $dir run.log] a]
    puts $f "Note: Transient op finished successfully"
    close $f
    lassign [incap_refused $dir] ok1 dat1 msg1
    lassign [incap_refused [folder $dir_incap incap_no_log {in_cap.dat run.log}]] ok2 dat2
    list $ok1 $dat1 [string match {*transient-op fallback*} $msg1] $ok2 $dat2 \
        [refused [post "" meas/info_incap.tcl]]
} -result {1 0 1 1 0 1}

file delete -force $work
cleanupTests
