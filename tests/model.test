# Tests of the real-number model (model/ulltia.sv, run in Icarus through model/tb_sweep.sv and
# model/tb_prbs.sv) and of its fit and bench (model/model.tcl, model/bench.tcl).
#
#     tclsh tests/run.tcl          (prints "N passed, N failed" last; exit 1 when any failed)
#     tclsh tests/model.test       (tcltest's own summary)
#
# Icarus (iverilog, vvp) must be on PATH: without it the Icarus tests fail, never skip. Known
# parameters give closed-form answers: the pole pair's -3 dB point,
#     x^2 = (f3 / F0)^2 = ((2 - 1/Q^2) + sqrt((2 - 1/Q^2)^2 + 4)) / 2,
# its step response, 1 - exp(-zeta w0 t) (cos wd t + zeta / sqrt(1 - zeta^2) sin wd t) with
# zeta = 1 / 2Q, wd = w0 sqrt(1 - zeta^2), the high-pass's exp(-t wl) decay, and the delay's
# e^(-s TD): the same step TD later, a phase of -360 f TD. The two ranges get unequal parameters, so
# that swapped ranges, a factor of 2 in F0, or F0 and Q swapped each fail; a missing parameter must
# stop the run.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root model bench.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase ulltia-model-[pid]]
file delete -force $work
file mkdir $work

set pi [expr {acos(-1)}]

# Known parameters: unequal ranges, no delay (the delay's own tests set it).
set known [dict create \
    HG [dict create ZT0 -2500.0 F0 2.0e9 Q 0.80 FHP 1e3 TD 0.0 VOUT 2.40] \
    WR [dict create ZT0 -800.0 F0 3.5e9 Q 0.45 FHP 1e3 TD 0.0 VOUT 2.70]]

proc f3db {f0 q} {
    set c [expr {2.0 - 1.0 / ($q * $q)}]
    return [expr {$f0 * sqrt(($c + sqrt($c * $c + 4.0)) / 2.0)}]
}

# A pole pair's complex response ZT0 w0^2 / (w0^2 - w^2 + j w w0/Q) on frequencies F.
proc pair_response {f zt0 f0 q} {
    set out {}
    foreach x $f {
        set u [expr {$x / $f0}]
        set re [expr {1.0 - $u * $u}]
        set im [expr {$u / $q}]
        set d [expr {$re * $re + $im * $im}]
        lappend out [list [expr {$zt0 * $re / $d}] [expr {-$zt0 * $im / $d}]]
    }
    return $out
}

# The high-pass s / (s + wl) times the complex response Z on frequencies F.
proc highpass {f z fhp} {
    return [lmap x $f v $z {
        set u [expr {$x / $fhp}]
        set d [expr {1.0 + $u * $u}]
        model::cmul $v [list [expr {$u * $u / $d}] [expr {$u / $d}]]
    }]
}

# |H| of the pole pair at F, over |ZT0|.
proc pair_mag {f f0 q} {
    set u [expr {$f / $f0}]
    return [expr {1.0 / sqrt((1.0 - $u * $u) ** 2 + ($u / $q) ** 2)}]
}

# 100 points a decade from 10 kHz to 20 GHz, as the ac bench sweeps.
set sweep {}
for {set k 0} {$k <= 630} {incr k} {
    lappend sweep [expr {1e4 * pow(10.0, $k / 100.0)}]
}

proc near {a b tol} {
    return [expr {abs($a - $b) <= $tol * abs($b)}]
}

# --- The fit --------------------------------------------------------------------------------

test fit-pair-complex {a complex pair (Q 0.8) is found again} -body {
    set z [pair_response $sweep -2500.0 2.2e9 0.8]
    set mag [lmap v $z {expr {hypot([lindex $v 0], [lindex $v 1])}}]
    lassign [model::pair $sweep $mag -2500.0] f0 q
    list [near $f0 2.2e9 1e-3] [near $q 0.8 1e-3]
} -result {1 1}

test fit-pair-real {a real pair (Q 0.4) is found again} -body {
    set z [pair_response $sweep 900.0 3.1e9 0.4]
    set mag [lmap v $z {expr {hypot([lindex $v 0], [lindex $v 1])}}]
    lassign [model::pair $sweep $mag 900.0] f0 q
    list [near $f0 3.1e9 1e-3] [near $q 0.4 1e-3]
} -result {1 1}

test fit-zt0-sign {ZT0 takes the sign of Re H at 100 MHz, either way} -body {
    list [near [model::zt0 $sweep [pair_response $sweep -2500.0 2e9 0.7]] -2500.0 1e-3] \
        [near [model::zt0 $sweep [pair_response $sweep 800.0 2e9 0.7]] 800.0 1e-3]
} -result {1 1}

test fit-zt0-far-from-real {ZT0 has no sign when H is far from real at 100 MHz} -body {
    # a pair at 100 MHz: H is at -90 degrees there
    model::zt0 $sweep [pair_response $sweep 1000.0 1e8 1.0]
} -returnCodes error -match glob -result {*too far from real*}

test fit-product {the fit takes the product of the core's and the buffer's responses} -body {
    # core: -3000 ohm with the pair and a 0.5 MHz high-pass; buffer: a flat gain of 0.85
    set zc [highpass $sweep [pair_response $sweep -3000.0 2.4e9 0.7] 0.5e6]
    set g [lrepeat [llength $sweep] {0.85 0.0}]
    set p [model::fit $sweep $zc $g 2.45]
    list [near [dict get $p ZT0] -2550.0 1e-3] [near [dict get $p F0] 2.4e9 1e-3] \
        [near [dict get $p Q] 0.7 1e-3] [near [dict get $p FHP] 0.5e6 1e-2] [dict get $p VOUT]
} -result {1 1 1 1 2.45}

test fit-grids-differ {block responses on different frequency grids are refused} -body {
    model::product {1e8 2e8} {{1 0} {1 0}} {1e8 3e8} {{1 0} {1 0}}
} -returnCodes error -match glob -result {*frequencies differ*}

test fit-no-fall {a response that never falls 6 dB gives no pair} -body {
    set flat [lrepeat [llength $sweep] 1000.0]
    model::pair $sweep $flat 1000.0
} -returnCodes error -match glob -result {*never falls*}

test fit-missing-parameter {a parameter left out of the set is named} -body {
    set p $known
    dict unset p WR Q
    model::defines tb_sweep $p
} -returnCodes error -result {the model's parameter WR_Q is missing}

test fit-delay {a known delay is found again from the phase, through the whole fit} -body {
    # core: the model's own form with TD = 83 ps; buffer: a flat gain of 0.85
    set p [dict create ZT0 -3000.0 F0 2.4e9 Q 0.7 FHP 0.5e6 TD 83e-12]
    set g [lrepeat [llength $sweep] {0.85 0.0}]
    set fit [model::fit $sweep [model::response $p $sweep] $g 2.45]
    list [near [dict get $fit TD] 83e-12 1e-3] [near [dict get $fit F0] 2.4e9 1e-3]
} -result {1 1}

test fit-delay-wraps {a delay whose phase passes 180 degrees within the span is unwrapped} -body {
    # 300 ps: -324 degrees at 3 GHz, inside the span of a 2.4 GHz pair
    set p [dict create ZT0 900.0 F0 2.4e9 Q 0.7 FHP 0.5e6 TD 300e-12]
    near [model::delay $sweep [model::response $p $sweep] [dict remove $p TD]] 300e-12 1e-3
} -result 1

test fit-delay-lead {a response that leads the pair gives no delay} -body {
    set p [dict create ZT0 -2500.0 F0 2e9 Q 0.7 FHP 1e3 TD -50e-12]
    model::delay $sweep [model::response $p $sweep] [dict remove $p TD]
} -returnCodes error -match glob -result {*lead the model's pair*}

test fit-delay-garbled {a response whose phase at 100 MHz is far off the model's gives no delay} -body {
    # the sign of ZT0 given wrong: 180 degrees off
    set p [dict create ZT0 -2500.0 F0 2e9 Q 0.7 FHP 1e3]
    model::delay $sweep [model::response [dict replace $p ZT0 2500.0] $sweep] $p
} -returnCodes error -match glob -result {*deg off the model's*}

test fit-delay-descending {frequencies out of order are refused by the delay fit} -body {
    set p [dict create ZT0 -2500.0 F0 2e9 Q 0.7 FHP 1e3]
    model::delay [lreverse $sweep] [lreverse [model::response $p $sweep]] $p
} -returnCodes error -match glob -result {*not ascending*}

# --- The model in Icarus --------------------------------------------------------------------

test icarus-bandwidth {the model's -3 dB point and Zt(100 MHz) in each range match the closed form} -body {
    set resp [model::sweep $known [model::grid $known] [file join $work sweep]]
    set out {}
    foreach r {hg wr} R {HG WR} {
        lassign [dict get $resp $r] fm mm
        set want [f3db [dict get $known $R F0] [dict get $known $R Q]]
        set zt [expr {abs([dict get $known $R ZT0]) * [pair_mag 100e6 [dict get $known $R F0] [dict get $known $R Q]]}]
        lappend out [near [ac::bandwidth $fm $mm] $want 5e-3] [near [ac::zt_at $fm $mm] $zt 1e-3]
    }
    set out
} -result {1 1 1 1}

test icarus-step {the model's step response matches the closed form (HG, Q 0.8)} -body {
    # 1 ps steps (15.625 Gb/s, 64 steps a bit), 40 bits of 0 then 60 of 1 with a 1 ps edge
    set p $known
    set bits [concat [lrepeat 40 0] [lrepeat 60 1]]
    lassign [model::prbs $p $bits 15.625e9 1e-12 hg [file join $work step] \
        {T0 0 LO 0 HI 1e-6 IMEAN 0.5e-6}] t v
    set ts [expr {40 * 64e-12 + 0.625e-12}]
    set w0 [expr {2.0 * $::pi * 2e9}]
    set z [expr {1.0 / (2.0 * 0.8)}]
    set wd [expr {$w0 * sqrt(1.0 - $z * $z)}]
    set worst 0.0
    foreach dt {0.05e-9 0.1e-9 0.2e-9 0.3e-9 0.5e-9 1e-9} {
        set i [expr {int(round(($ts + $dt) / 1e-12))}]
        set y [expr {1.0 - exp(-$z * $w0 * $dt) * (cos($wd * $dt) + $z / sqrt(1.0 - $z * $z) * sin($wd * $dt))}]
        set want [expr {2.4 + 2500.0 * 0.5e-6 - 2500.0 * 1e-6 * $y}]
        set worst [expr {max($worst, abs([lindex $v $i] - $want) / (2500.0 * 1e-6))}]
    }
    expr {$worst < 0.01}
} -result 1

test icarus-highpass {after a step, OUT decays with the coupling's time constant 1 / (2 pi FHP)} -body {
    # FHP = 20 MHz (tau = 7.96 ns), WR; 4 ps steps; the pair has settled long before
    set p $known
    dict set p WR FHP 20e6
    set bits [concat [lrepeat 10 0] [lrepeat 150 1]]
    lassign [model::prbs $p $bits 3.90625e9 1e-12 wr [file join $work highpass] \
        {T0 0 LO 0 HI 1e-6 IMEAN 0.5e-6}] t v
    set ts [expr {10 * 256e-12}]
    set tau [expr {1.0 / (2.0 * $::pi * 20e6)}]
    # OUT - VOUT = ZT0 (-0.5 uA e^(-t/tau) + 1 uA e^(-(t - ts)/tau)): the mean's own step at t = 0
    # and the step at ts, each decaying through the high-pass
    set worst 0.0
    foreach dt [list 1.5e-9 $tau [expr {2.0 * $tau}] [expr {3.0 * $tau}]] {
        set tt [expr {$ts + $dt}]
        set i [expr {int(round($tt / 4e-12))}]
        set want [expr {-800.0 * (-0.5e-6 * exp(-$tt / $tau) + 1e-6 * exp(-$dt / $tau))}]
        set worst [expr {max($worst, abs([lindex $v $i] - 2.7 - $want) / 8e-4)}]
    }
    expr {$worst < 0.01}
} -result 1

test icarus-missing-parameter {a parameter not given stops the model at time zero} -body {
    set vvp [file join $work missing.vvp]
    set opts [lsearch -all -inline -not -glob [model::defines tb_sweep $known] *WR_F0=*]
    model::run iverilog -g2012 -I [file join $root model] -o $vvp {*}$opts [file join $root model ulltia.sv] \
        [file join $root model tb_sweep.sv]
    set fp [file join $work missing.txt]
    set ch [open $fp w]
    puts $ch 1e8
    close $ch
    model::run vvp -n $vvp +freqs=$fp
} -returnCodes error -match glob -result {*wide-range parameter is missing*}

test icarus-phase {the sweep's phase matches the closed form: OUT read after the model's update} -body {
    # reading OUT before the update would lag by 360 f DT: 0.36 deg at 1 GHz, 0.72 at 2 GHz
    set fs {1e9 2e9}
    set resp [model::sweep $known $fs [file join $work phase]]
    set out {}
    foreach r {hg wr} R {HG WR} {
        lassign [dict get $resp $r] fm mm pm
        foreach x $fs p $pm z [model::response [dict get $known $R] $fs] {
            set want [expr {atan2([lindex $z 1], [lindex $z 0]) * 180.0 / $::pi}]
            lappend out [expr {abs($p - $want) < 0.05}]
        }
    }
    set out
} -result {1 1 1 1}

test icarus-delay-sine {a delay of whole and part steps shifts the phase by -360 f TD, not the magnitude} -body {
    # WR 100.4 ps at DT = 1 ps: 100 whole steps and 0.4 of one; HG 37 ps, whole steps only
    set p $known
    dict set p WR TD 100.4e-12
    dict set p HG TD 37e-12
    set fs {5e8 1e9 2e9}
    set resp [model::sweep $p $fs [file join $work delay-sine]]
    set out {}
    foreach r {hg wr} R {HG WR} {
        lassign [dict get $resp $r] fm mm pm
        foreach x $fs m $mm ph $pm z [model::response [dict get $p $R] $fs] {
            set want [expr {atan2([lindex $z 1], [lindex $z 0]) * 180.0 / $::pi}]
            set d [expr {$ph - $want - 360.0 * round(($ph - $want) / 360.0)}]
            lappend out [expr {abs($d) < 0.05 && [near $m [expr {hypot([lindex $z 0], [lindex $z 1])}] 1e-3]}]
        }
    }
    set out
} -result {1 1 1 1 1 1}

test icarus-delay-step {a step comes out TD later, with the same shape (WR, TD 37.5 ps)} -body {
    # the icarus-step case in WR (Q 0.45) with the delay: OUT holds until ts + TD, then follows
    # the closed form from there
    set p $known
    dict set p WR TD 37.5e-12
    set bits [concat [lrepeat 40 0] [lrepeat 60 1]]
    lassign [model::prbs $p $bits 15.625e9 1e-12 wr [file join $work delay-step] \
        {T0 0 LO 0 HI 1e-6 IMEAN 0.5e-6}] t v
    set td 37.5e-12
    set ts [expr {40 * 64e-12 + 0.625e-12}]
    set w0 [expr {2.0 * $::pi * 3.5e9}]
    set z [expr {1.0 / (2.0 * 0.45)}]
    set s1 [expr {$w0 * (-$z + sqrt($z * $z - 1.0))}]
    set s2 [expr {$w0 * (-$z - sqrt($z * $z - 1.0))}]
    set v0 [expr {2.7 + 800.0 * 0.5e-6}]
    set worst 0.0
    foreach dt {-20e-12 -2e-12 0.05e-9 0.1e-9 0.2e-9 0.3e-9 0.5e-9} {
        set i [expr {int(round(($ts + $td + $dt) / 1e-12))}]
        # an overdamped pair's step: 1 - (s2 e^(s1 t) - s1 e^(s2 t)) / (s2 - s1)
        set y [expr {$dt <= 0 ? 0.0 : 1.0 - ($s2 * exp($s1 * $dt) - $s1 * exp($s2 * $dt)) / ($s2 - $s1)}]
        set want [expr {$v0 - 800.0 * 1e-6 * $y}]
        set worst [expr {max($worst, abs([lindex $v $i] - $want) / (800.0 * 1e-6))}]
    }
    expr {$worst < 0.01}
} -result 1

test icarus-missing-delay {a delay not given stops the model at time zero} -body {
    set vvp [file join $work missing-td.vvp]
    set opts [lsearch -all -inline -not -glob [model::defines tb_sweep $known] *HG_TD=*]
    model::run iverilog -g2012 -I [file join $root model] -o $vvp {*}$opts [file join $root model ulltia.sv] \
        [file join $root model tb_sweep.sv]
    set fp [file join $work missing-td.txt]
    set ch [open $fp w]
    puts $ch 1e8
    close $ch
    model::run vvp -n $vvp +freqs=$fp
} -returnCodes error -match glob -result {*high-gain parameter is missing*}

# --- The waveform comparison ----------------------------------------------------------------

test rms-shifted-sine {two sines, tau apart on different grids, differ by sqrt(2) sin(pi f tau) rms} -body {
    # 1 GHz, 1 V, tau = 80 ps: sqrt(2) sin(0.08 pi) = 0.3510 V; 10 whole periods
    set f 1e9
    set t1 {}; set v1 {}
    for {set k 0} {$k <= 10000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend t1 $t
        lappend v1 [expr {sin(2.0 * $::pi * $f * $t)}]
    }
    set t2 {}; set v2 {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 2.5e-12}]
        lappend t2 $t
        lappend v2 [expr {sin(2.0 * $::pi * $f * ($t - 80e-12))}]
    }
    set want [expr {sqrt(2.0) * sin($::pi * $f * 80e-12)}]
    # a constant offset of 5 mV alone: 5 mV rms
    set v3 [lmap x $v1 {expr {$x + 5e-3}}]
    list [near [model::rms $t1 $v1 $t2 $v2 0 10e-9] $want 2e-3] [near [model::rms $t1 $v1 $t1 $v3 0 10e-9] 5e-3 1e-9]
} -result {1 1}

test rms-garbled {a waveform point that is not a number is refused} -body {
    model::rms {0 1e-9 2e-9} {0 0.1 0.2} {0 1e-9 2e-9} {0 nan 0.2} 0 2e-9
} -returnCodes error -match glob -result {*not a finite number*}

test rms-outside {a span outside the second waveform is refused} -body {
    model::rms {0 1e-9 2e-9 3e-9} {0 0.1 0.2 0.3} {0 1e-9 2e-9} {0 0.1 0.2} 0 3e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test rms-lengths {a waveform whose times and values differ in number is refused} -body {
    model::rms {0 1e-9 2e-9} {0 0.1 0.2} {0 1e-9 2e-9} {0 0.1} 0 2e-9
} -returnCodes error -match glob -result {*3 times and 2 values*}

# --- The bench script -----------------------------------------------------------------------

test bench-outside-signoff {the bench refuses to run without signoff's environment} -body {
    set env_saved [array get ::env]
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        unset -nocomplain ::env($v)
    }
    set code [catch {exec tclsh [file join $root model bench.tcl] 2>@1} out]
    array set ::env $env_saved
    list $code [string match "error: SIGNOFF_DIR is not set*" $out]
} -result {1 1}

test bench-top-from-netlist {the top cell comes from signoff's netlist when it is there, else from cells/} -body {
    set a [file join $work netlist-top.spice]
    set ch [open $a w]
    puts $ch ".subckt ulltia_core A B\nr1 A B 1\n.ends\n.subckt ulltia IN OUT RANGE IBIAS VDD VSS\nr1 IN x1_outn 1\n.ends ulltia"
    close $ch
    set b [file join $work netlist-leaves.spice]
    set ch [open $b w]
    puts $ch ".subckt ulltia_core A B\nr1 A B 1\n.ends"
    close $ch
    lassign [mbench::top $a $root] la fa
    lassign [mbench::top $b $root] lb fb
    list [llength $la] [lindex $la 1] [expr {$fa eq $a}] [expr {$fb eq [file join $root cells ulltia.spice]}] \
        [string match -nocase ".subckt ulltia *" [lindex $lb 0]]
} -result {3 {r1 IN x1_outn 1} 1 1 1}

test bench-subckt-unended {a subcircuit without .ends is refused} -body {
    set a [file join $work unended.spice]
    set ch [open $a w]
    puts $ch ".subckt ulltia IN OUT RANGE IBIAS VDD VSS\nr1 IN OUT 1"
    close $ch
    mbench::top $a $root
} -returnCodes error -match glob -result {*has no .ends*}

test bench-garbled-raw {a raw file cut short is refused with its name} -body {
    set a [file join $work cut.raw]
    set ch [open $a w]
    puts $ch "Title: cut\nDate: today\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nBinary:"
    close $ch
    mbench::vec $a v(out)
} -returnCodes error -match glob -result {cut.raw: *}

test bench-missing-netlist {a netlist that names no file stops the bench, with no figure} -body {
    set env_saved [array get ::env]
    set ::env(SIGNOFF_DIR) [file join $work nonetlist]
    file mkdir $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_HEADER) [file join $work header.spice]
    set ch [open $::env(SIGNOFF_HEADER) w]
    puts $ch ".param vdd=3.3"
    close $ch
    set ::env(SIGNOFF_NETLIST) [file join $work nosuch.spice]
    set code [catch {exec tclsh [file join $root model bench.tcl] 2>@1} out]
    array set ::env $env_saved
    list $code [string match "error: SIGNOFF_NETLIST names no file*" $out] [regexp {=} $out]
} -result {1 1 0}

test bench-netlist-without-leaves {a netlist without the leaves fails in ngspice, with no figure} -body {
    set env_saved [array get ::env]
    set ::env(SIGNOFF_DIR) [file join $work noleaves]
    file mkdir $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_HEADER) [file join $work header.spice]
    set ch [open $::env(SIGNOFF_HEADER) w]
    puts $ch ".param vdd=3.3"
    close $ch
    set ::env(SIGNOFF_NETLIST) [file join $work empty.spice]
    set ch [open $::env(SIGNOFF_NETLIST) w]
    puts $ch "* no cells"
    close $ch
    set code [catch {exec tclsh [file join $root model bench.tcl] 2>@1} out]
    array set ::env $env_saved
    list $code [string match "error: ngspice failed on core.sp*" $out] [regexp {=} $out]
} -result {1 1 0}

file delete -force $work
cleanupTests
