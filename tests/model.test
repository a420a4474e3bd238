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
# zeta = 1 / 2Q, wd = w0 sqrt(1 - zeta^2), and the high-pass's exp(-t wl) decay. The two ranges
# get unequal parameters, so that swapped ranges, a factor of 2 in F0, or F0 and Q swapped each
# fail; a missing parameter must stop the run.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase ulltia-model-[pid]]
file delete -force $work
file mkdir $work

set pi [expr {acos(-1)}]

# Known parameters: unequal ranges.
set known [dict create \
    HG [dict create ZT0 -2500.0 F0 2.0e9 Q 0.80 FHP 1e3 VOUT 2.40] \
    WR [dict create ZT0 -800.0 F0 3.5e9 Q 0.45 FHP 1e3 VOUT 2.70]]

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

file delete -force $work
cleanupTests
