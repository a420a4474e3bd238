# bond wires on the supply: -3 dB point and peaking against the ideal supply, and the supply's
# resonance at the pins (bench/package.sp)
#     SIGNOFF_DIR=run/folder tclsh meas/package.tcl
# pkg_{hi,hp,wi,wp}.raw: Zt of high gain and wide range, ideal and bonded; pkg_z.raw: the pins'
# impedance in ohm. Prints per range the -3 dB points and peaking of both, the loss in percent and
# the peaking's rise; the resonance's frequency and impedance.

source [file join [file dirname [file normalize [info script]]] ac.tcl]

namespace eval package {}

# the largest |Z| of a sweep and where: {f z}
proc package::peak {f z} {
    lassign [ac::ascending $f $z] f z
    set best 0
    for {set i 1} {$i < [llength $z]} {incr i} {
        if {[lindex $z $i] > [lindex $z $best]} { set best $i }
    }
    if {$best == 0 || $best == [llength $z] - 1} {
        error "the supply impedance has no peak inside the sweep"
    }
    list [lindex $f $best] [lindex $z $best]
}

proc package::figures {dir} {
    opcheck::log [file join $dir run.log]
    set out {}
    foreach range {hg wr} tag {h w} {
        foreach c {i p} {
            if {[catch {
                lassign [ac::read_zt [file join $dir pkg_$tag$c.raw]] f z
                set bw($c) [ac::bandwidth $f $z]
                set pk($c) [ac::peaking $f $z]
                set zt($c) [ac::db [ac::zt_at $f $z]]
            } message]} {
                error "pkg_$tag$c.raw: $message"
            }
        }
        lappend out ${range}_bw_ideal_ghz [expr {$bw(i) / 1e9}] ${range}_bw_bonded_ghz [expr {$bw(p) / 1e9}] \
            ${range}_bw_loss_pct [expr {100.0 * (1.0 - $bw(p) / $bw(i))}] \
            ${range}_peaking_ideal_db $pk(i) ${range}_peaking_bonded_db $pk(p) \
            ${range}_peaking_rise_db [expr {$pk(p) - $pk(i)}] ${range}_zt_shift_db [expr {$zt(p) - $zt(i)}]
    }
    if {[catch {
        lassign [ac::read_zt [file join $dir pkg_z.raw]] f z
        lassign [package::peak $f $z] fr zr
    } message]} {
        error "pkg_z.raw: $message"
    }
    lappend out supply_res_ghz [expr {$fr / 1e9}] supply_res_ohm $zr
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main {package::figures $dir}
}
