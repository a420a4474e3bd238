package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root meas package.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase ulltia-package-[pid]]
file delete -force $work
file mkdir $work

source [file join $root tests testlib.tcl]

set pi [expr {acos(-1.0)}]

proc rel {a b tol} {
    return [expr {abs(double($a) / $b - 1) <= $tol}]
}

# closed forms of tests/cases/package_ideal.sp

# point k of the sweep 1 MHz to 20 GHz, 50 a decade, as ngspice 45 lays it out
proc fk {k} { expr {1e6 * 2e4 ** ($k / 215.0)} }
proc pole {r fp f} { expr {$r / hypot(1, $f / $fp)} }
proc pair {r f0 q f} {
    set u [expr {$f / $f0}]
    expr {$r / sqrt((1 - $u * $u) ** 2 + ($u / $q) ** 2)}
}
# the -3 dB point against Zt(100 MHz)
proc pole_bw {fp} { expr {$fp * sqrt(10 ** 0.3 * (1 + (100e6 / $fp) ** 2) - 1)} }
# with x = (f/f0)^2: (1 - x)^2 + x/Q^2 = 10^0.3 D(100 MHz)
proc pair_bw {f0 q} {
    set u0 [expr {100e6 / $f0}]
    set dt [expr {10 ** 0.3 * ((1 - $u0 * $u0) ** 2 + ($u0 / $q) ** 2)}]
    set b [expr {2 - 1 / ($q * $q)}]
    expr {$f0 * sqrt(($b + sqrt($b * $b - 4 * (1 - $dt))) / 2)}
}
proc db {x} { expr {20 * log10($x)} }

set f0_hi [expr {[fk 160] * sqrt(2)}]
set f0_wp [expr {[fk 175] / sqrt(1 - 1 / (2 * 1.5 * 1.5))}]
# the four copies: |Zt| as a command prefix taking f, the -3 dB point, the largest sweep point
set curve(hi) [list pair 1000 $f0_hi 1.0]
set curve(hp) [list pole 950 1.8e9]
set curve(wi) [list pole 400 4e9]
set curve(wp) [list pair 420 $f0_wp 1.5]
set bw(hi) [pair_bw $f0_hi 1.0]
set bw(hp) [pole_bw 1.8e9]
set bw(wi) [pole_bw 4e9]
set bw(wp) [pair_bw $f0_wp 1.5]
set top(hi) [fk 160]
set top(hp) 1e6
set top(wi) 1e6
set top(wp) [fk 175]
proc zt {c f} { {*}$::curve($c) $f }
proc pk {c} { db [expr {[zt $c $::top($c)] / [zt $c 100e6]}] }

set want [dict create]
foreach range {hg wr} t {h w} {
    dict set want ${range}_bw_ideal_ghz [expr {$bw(${t}i) / 1e9}]
    dict set want ${range}_bw_bonded_ghz [expr {$bw(${t}p) / 1e9}]
    dict set want ${range}_bw_loss_pct [expr {100 * (1 - $bw(${t}p) / $bw(${t}i))}]
    dict set want ${range}_peaking_ideal_db [pk ${t}i]
    dict set want ${range}_peaking_bonded_db [pk ${t}p]
    dict set want ${range}_peaking_rise_db [expr {[pk ${t}p] - [pk ${t}i]}]
    dict set want ${range}_zt_shift_db [db [expr {[zt ${t}p 100e6] / [zt ${t}i 100e6]}]]
}
dict set want supply_res_ghz [expr {[fk 170] / 1e9}]
dict set want supply_res_ohm 40.0

# FIGS against WANT, one 1 or 0 a figure in WANT's order. The -3 dB points are interpolated
# between sweep points (here within 3e-4 of the closed form, so to 1e-3 and the loss to 0.05 of a
# percent), Zt(100 MHz) too (within 2e-6 dB); the rest lie on sweep points, printed to 6 digits.
proc against {figs want} {
    set out {}
    dict for {name value} $want {
        if {![dict exists $figs $name]} {
            lappend out "no $name"
            continue
        }
        set got [dict get $figs $name]
        switch -glob -- $name {
            *_bw_*_ghz { lappend out [rel $got $value 1e-3] }
            *_loss_pct { lappend out [near $got $value 0.05] }
            *_db { lappend out [near $got $value 2e-5] }
            default { lappend out [rel $got $value 1e-5] }
        }
    }
    return $out
}

# damaged copies of a run folder's raw files

proc binary_start {data} {
    set i [string first "Binary:\n" $data]
    if {$i < 0} {
        error "no binary block"
    }
    return [expr {$i + 8}]
}

# the real part of variable VAR (0 = frequency) at point P made NaN; NVARS complex variables a point
proc nan_at {path nvars var p} {
    set data [slurp $path]
    set at [expr {[binary_start $data] + 16 * ($p * $nvars + $var)}]
    spit $path [string replace $data $at [expr {$at + 7}] [binary format H16 000000000000f87f]]
}

proc cut {path n} {
    set data [slurp $path]
    spit $path [string range $data 0 end-$n]
}

proc garble {path key line} {
    set data [slurp $path]
    if {![regsub -line "^[string map {. \\.} $key].*\$" $data $line data]} {
        error "no header line $key"
    }
    spit $path $data
}

# the closed forms and package::peak on lists

test package-1.1 {the closed forms: 3 dB down at each -3 dB point, each pair's top on its sweep point} -body {
    set out {}
    foreach c {hi hp wi wp} {
        set z0 [zt $c 100e6]
        set at [expr {abs([db [expr {[zt $c $bw($c)] / $z0}]] + 3) < 1e-9}]
        set f $top($c)
        set here [zt $c $f]
        set crest [expr {$f == 1e6 || ([zt $c [expr {$f * 0.999}]] < $here
            && [zt $c [expr {$f * 1.001}]] < $here)}]
        lappend out [list $at $crest]
    }
    lappend out [lmap {name value} $want {format %.4f $value}]
} -result {{1 1} {1 1} {1 1} {1 1} {2.8527 1.8013 36.8565 1.2408 0.0134 -1.2274 -0.4675 3.9930 5.1336 -28.5637 0.0027 4.0281 4.0254 0.4317 2.5166 40.0000}}

set f_hand {1e6 1e7 1e8 1e9 2e9 5e9 1e10}

test package-1.2 {peak: the larger of two inside peaks, first or second, either order of frequency} -body {
    set out {}
    foreach z {
        {1 4 1 1 6 1 2}
        {1 6 1 1 4 1 2}
    } {
        lappend out [package::peak $f_hand $z] [package::peak [lreverse $f_hand] [lreverse $z]]
    }
    set out
} -result {{2000000000.0 6.0} {2000000000.0 6.0} {10000000.0 6.0} {10000000.0 6.0}}

test package-1.3 {peak: the largest at either end of the sweep, past a smaller inside peak, is refused} -body {
    set out {}
    foreach z {
        {1 4 1 1 3 1 5}
        {5 1 3 1 1 4 1}
    } {
        lappend out [failure {package::peak $f_hand $z}] \
            [failure {package::peak [lreverse $f_hand] [lreverse $z]}]
    }
    lappend out [failure {package::peak {1e9 2e9} {1 2}}]
    lmap m $out {string match {*no peak inside the sweep} $m}
} -result {1 1 1 1 1}

test package-1.4 {peak: garbled lists are refused} -body {
    set z {1 2 5 2 1 1 1}
    list [failure {package::peak $f_hand {1 2 nan 2 1 1 1}}] \
        [failure {package::peak $f_hand {1 2 5 2 1 1}}] \
        [failure {package::peak {1e6 1e7 1e8 1e8 2e9 5e9 1e10} $z}] \
        [failure {package::peak $f_hand {1 2 5 0 1 1 1}}]
} -match glob -result {{*not a finite number*} {7 frequencies but 6 values*} {*not strictly monotonic*} {*not above zero*}}

# the script end to end, as the bench's post

set setup_error ""
if {[catch {
    set dir_pkg [deck package package_ideal.sp]
    set dir_high [deck package_high package_ideal.sp {{^lz out_z 0 1n$} {lz out_z 0 10p}}]
    set dir_low [deck package_low package_ideal.sp {{^cz out_z 0 \S+$} {cz out_z 0 100u}}]
} message]} {
    set setup_error "error in the ngspice runs of the case deck: $message"
    puts $setup_error
}

test package-2.1 {meas/package.tcl prints its sixteen figures, each against its closed form} -body {
    if {$setup_error ne ""} {error $setup_error}
    lassign [post $dir_pkg meas/package.tcl] rc lines
    set figs [figures $lines]
    list $rc [llength $lines] [expr {[dict keys $figs] eq [dict keys $want]}] [against $figs $want]
} -result {0 16 1 {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}

test package-2.2 {meas/package.tcl refuses a folder without any one of its five raw files} -body {
    if {$setup_error ne ""} {error $setup_error}
    lmap c {hi hp wi wp z} {
        set r [post [folder $dir_pkg pkg_missing_$c pkg_$c.raw] meas/package.tcl]
        expr {[refused $r] && [string match "*pkg_$c.raw*does not exist*" [lindex $r 1 0]]}
    }
} -result {1 1 1 1 1}

test package-2.3 {meas/package.tcl refuses a truncated file, a garbled header and a file without v(out)} -body {
    if {$setup_error ne ""} {error $setup_error}
    set dir [folder $dir_pkg pkg_cut]
    cut [file join $dir pkg_wp.raw] 100
    set r1 [post $dir meas/package.tcl]
    set dir [folder $dir_pkg pkg_garbled]
    garble [file join $dir pkg_wi.raw] "No. Points:" "No. Points: 21b"
    set r2 [post $dir meas/package.tcl]
    set dir [folder $dir_pkg pkg_no_out]
    garble [file join $dir pkg_z.raw] "\t1\t" "\t1\tzz\tvoltage"
    set r3 [post $dir meas/package.tcl]
    list [refused $r1] [string match {*pkg_wp.raw*truncated*} [lindex $r1 1 0]] \
        [refused $r2] [string match {*pkg_wi.raw*garbled header line*} [lindex $r2 1 0]] \
        [refused $r3] [string match {*no vector 'v(out)'*} [lindex $r3 1 0]]
} -result {1 1 1 1 1 1}

test package-2.4 {meas/package.tcl refuses a NaN, in v(out) or in the frequency} -body {
    if {$setup_error ne ""} {error $setup_error}
    set out {}
    foreach {name file var} {pkg_nan_out pkg_hp.raw 1 pkg_nan_f pkg_z.raw 0} {
        set dir [folder $dir_pkg $name]
        nan_at [file join $dir $file] 2 $var 150
        set r [post $dir meas/package.tcl]
        lappend out [refused $r] [string match "*$file*not a finite number*" [lindex $r 1 0]]
    }
    set out
} -result {1 1 1 1}

test package-2.5 {meas/package.tcl refuses a supply resonance above or below the sweep, with no figure} -body {
    if {$setup_error ne ""} {error $setup_error}
    # 1 nH || 4 pF resonant at 25 GHz (10 pH) or at 0.5 MHz (100 uF)
    lmap dir [list $dir_high $dir_low] {
        set r [post $dir meas/package.tcl]
        expr {[refused $r] && [string match {*supply impedance has no peak inside the sweep*} [lindex $r 1 0]]}
    }
} -result {1 1}

test package-2.6 {meas/package.tcl refuses the transient-op fallback, a missing log, no SIGNOFF_DIR} -body {
    if {$setup_error ne ""} {error $setup_error}
    set dir [folder $dir_pkg pkg_fallback]
    set f [open [file join $dir run.log] a]
    puts $f "Note: Transient op started"
    close $f
    set r [post $dir meas/package.tcl]
    list [refused $r] [string match {*transient-op fallback*} [lindex $r 1 0]] \
        [refused [post [folder $dir_pkg pkg_no_log run.log] meas/package.tcl]] \
        [refused [post "" meas/package.tcl]]
} -result {1 1 1 1}

file delete -force $work
cleanupTests
