# Wide-range bandwidth against extra capacitance at IN (design-review.md, L8; information): the post
# of bench/in_cap.sp.
#
#     SIGNOFF_DIR=run/folder tclsh meas/info_incap.tcl
#
# Checks run.log with meas/opcheck.tcl (F8), reads in_cap_c0.raw, in_cap_c25.raw ... in_cap_c100.raw
# (plot "AC Analysis", frequency and complex v(out): Zt in ohm, as the ac bench writes them) and
# prints, for each extra capacitance N fF:
#   wr_bw_ghz_cN      the -3 dB bandwidth (ac::bandwidth: the first fall of 3 dB below Zt(100 MHz))
#   wr_peaking_db_cN  the peaking (ac::peaking)
# and writes in_cap.dat in the run folder (names on the first line; columns: extra capacitance in
# fF, bandwidth in GHz, peaking in dB), or "error: ..." and exit 1 with no figure and no file.

namespace eval info_incap {
    variable here [file dirname [file normalize [info script]]]
    variable caps {0 25 50 75 100}
}
source [file join $info_incap::here ac.tcl]

proc info_incap::figures {dir} {
    variable caps
    opcheck::log [file join $dir run.log]
    set out {}
    set rows {}
    foreach c $caps {
        set path [file join $dir in_cap_c$c.raw]
        if {[catch {
            lassign [ac::read_zt $path] f z
            set bw [ac::bandwidth $f $z]
            set pk [ac::peaking $f $z]
        } message]} {
            error "[file tail $path]: $message"
        }
        lappend out wr_bw_ghz_c$c [expr {$bw / 1e9}] wr_peaking_db_c$c $pk
        lappend rows [format "%d %.6g %.6g" $c [expr {$bw / 1e9}] $pk]
    }
    set fh [open [file join $dir in_cap.dat] w]
    puts $fh "cin_ff wr_bw_ghz wr_peaking_db"
    puts $fh [join $rows \n]
    close $fh
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main {info_incap::figures $dir}
}
