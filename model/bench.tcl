# the model bench: tclsh model/bench.tcl from the project's root, run by signoff (a command bench of
# signoff/ulltia.toml), which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST (doc/model.md).
#
# the rows hg_model_bw and wr_model_bw compare the model, fitted to block decks built from the
# leaves (model/core.sp, model/buffer.sp), with the whole TIA (the top cell as the ac bench builds
# it, from signoff's netlist when the top is listed there, else cells/ulltia.spice): -3 dB points by
# the ac bench's definitions. With every cell schematic the block decks join the leaves as the top
# does, so the row holds the fit and the model alone; with the top extracted it holds the wires
# between the blocks too. The pair stands for more than two poles (IN, P, OUTN, the CS gate, OUT):
# beyond the band the transistors roll off faster than its 40 dB a decade, and the model reads
# high there, by *_err_2bw_db at twice the transistors' -3 dB point.
#
# prints per range (hg_, wr_): bw_err_pct (the row), zt_dbohm and bw_ghz (the model's), tia_bw_ghz
# (the whole TIA's); the fit: zt0_ohm f0_ghz q fhp_mhz td_ps vout_v; as information,
# err_2bw_db = 20 log10 |Zt model / Zt TIA| at twice tia_bw_ghz, and prbs_rms_mv, prbs_rms_pct: the
# rms difference of the model's PRBS7 waveform from the whole TIA's transient (the eye benches'
# source and rate, the second pattern), in mV and over the nominal swing 40 uA x |Zt(100 MHz)|.
# a failed simulation, log check or fit prints "error: ..." and exits 1, with no figure.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root meas opcheck.tcl]
source [file join $root bench lib prbs.tcl]

namespace eval mbench {
    # range, eye deck, bit rate, 10-90% edge: the eye benches' (prbs::decks)
    variable ranges {hg eye_hg.sp 2.5e9 80e-12 wr eye_wr.sp 5.0e9 40e-12}
    # PRBS7: the first pattern settles, the second is compared
    variable patterns 2
    # transient step, a fraction of UI, as the eye benches take it
    variable per_ui 50
    # model steps a bit
    variable steps 64
}

proc mbench::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc mbench::spit {path lines} {
    set f [open $path w]
    puts $f [join $lines "\n"]
    close $f
}

# a deck's netlist lines between its title and its .control block, less its includes of cells/,
# .save and .param vdd lines; includes of bench/lib/ made absolute
proc mbench::deck_body {path libdir} {
    set out {}
    foreach line [lrange [split [mbench::slurp $path] "\n"] 1 end] {
        if {[regexp -nocase {^\s*\.control} $line]} {
            break
        }
        if {[regexp -nocase {^\s*\.include\s+\.\./cells/} $line] || [regexp -nocase {^\s*\.save} $line]
                || [regexp -nocase {^\s*\.param\s+vdd} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+lib/(\S+)} $line -> name]} {
            set line ".include [file join $libdir $name]"
        }
        lappend out $line
    }
    return $out
}

# subcircuit NAME of a SPICE file, .subckt to .ends, as lines; "" when the file has none
proc mbench::subckt {path name} {
    set out {}
    foreach line [split [mbench::slurp $path] "\n"] {
        if {[llength $out] == 0} {
            if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" $line]} {
                lappend out $line
            }
            continue
        }
        lappend out $line
        if {[regexp -nocase {^\s*\.ends} $line]} {
            return $out
        }
    }
    if {[llength $out]} {
        error "subcircuit $name has no .ends in $path"
    }
    return {}
}

# the top cell: signoff's (the whole IP, extracted when listed with its layout), else the
# schematic's, which joins the leaves of signoff's netlist
proc mbench::top {netlist root} {
    set lines [mbench::subckt $netlist ulltia]
    if {[llength $lines]} {
        return [list $lines $netlist]
    }
    set path [file join $root cells ulltia.spice]
    set lines [mbench::subckt $path ulltia]
    if {![llength $lines]} {
        error "no subcircuit ulltia in $netlist or $path"
    }
    return [list $lines $path]
}

# model/NAME with its line `.include blocks.inc` replaced by the lines INC, written to DIR
proc mbench::block {dir name inc} {
    set text [mbench::slurp [file join $::root model $name]]
    if {![regsub -line {^\.include blocks\.inc$} $text [join $inc "\n"] text]} {
        error "model/$name has no line '.include blocks.inc'"
    }
    mbench::spit [file join $dir $name] [list [string trimright $text]]
}

# ngspice on DECK in DIR, its log checked
proc mbench::ngspice {dir deck} {
    set log [file join $dir [file rootname $deck].log]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck ($message); see $log"
    }
    if {[catch {opcheck::log $log} message]} {
        error "$deck: $message"
    }
}

# vector NAME of the one plot of raw file PATH that holds it
proc mbench::vec {path name} {
    if {[catch {raw::vector [raw::find [raw::read $path] [list $name]] $name} v]} {
        error "[file tail $path]: $v"
    }
    return $v
}

proc mbench::main {} {
    global env root
    variable ranges
    variable patterns
    variable per_ui
    variable steps
    foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($var)] || $env($var) eq ""} {
            error "$var is not set: run this bench through signoff"
        }
    }
    foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $env($var)]} {
            error "$var names no file ($env($var))"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set lib [file join $root bench lib]
    set common [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set parts [lmap n {pd nwell la sources} {string cat ".include " [file join $lib $n.spice]}]

    # core block deck
    mbench::block $dir core.sp [concat $common $parts]
    mbench::ngspice $dir core.sp
    set cac [file join $dir core_ac.raw]
    foreach r {hg wr} {
        set voutn($r) [lindex [mbench::vec [file join $dir core_op.raw] v(outn_$r)] 0]
    }

    # buffer block deck, driven at OUTN's DC level
    mbench::block $dir buffer.sp [concat $common $parts \
        [list [format ".param outn_hg=%.6f outn_wr=%.6f" $voutn(hg) $voutn(wr)]]]
    mbench::ngspice $dir buffer.sp
    set bop [file join $dir buffer_op.raw]
    set bac [file join $dir buffer_ac.raw]

    # the fit
    set f [raw::re [mbench::vec $cac frequency]]
    set fb [raw::re [mbench::vec $bac frequency]]
    set params [dict create]
    foreach r {hg wr} {
        set vin [lindex [mbench::vec $bop v(inn_$r)] 0]
        if {abs($vin - $voutn($r)) > 5e-3} {
            error [format "the buffer's input sits at %.4f V, not at OUTN's %.4f V (%s)" $vin $voutn($r) $r]
        }
        set zc [mbench::vec $cac v(outn_$r)]
        set g [lmap o [mbench::vec $bac v(out_$r)] i [mbench::vec $bac v(inn_$r)] {model::cdiv $o $i}]
        set vout [lindex [mbench::vec $bop v(out_$r)] 0]
        if {[catch {model::product $f $zc $fb $g} message]} {
            error "the $r block responses: $message"
        }
        if {[catch {model::fit $f $zc $g $vout} p]} {
            error "the $r fit: $p"
        }
        dict set params [string toupper $r] $p
    }
    set ch [open [file join $dir params.txt] w]
    puts $ch "# ulltia model parameters (model/bench.tcl) at corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {?}}]"
    dict for {r p} $params {
        dict for {k v} $p {
            puts $ch [format "%s_%s %.12g" $r $k $v]
        }
    }
    close $ch

    # the whole TIA: the ac bench's circuit, then each eye bench's
    lassign [mbench::top $env(SIGNOFF_NETLIST) $root] top from
    mbench::spit [file join $dir top.txt] [list "the top cell's subcircuit from $from"]
    mbench::spit [file join $dir tia.sp] [list "ulltia model bench: the whole TIA, the ac bench's circuit" \
        {*}$common {*}$top {*}[mbench::deck_body [file join $root bench ac.sp] $lib] \
        ".save v(out_hg) v(out_wr)" ".control" "set num_threads=1" "ac dec 100 10k 20g" \
        "write tia_ac.raw" ".endc" ".end"]
    mbench::ngspice $dir tia.sp
    set ac [file join $dir tia_ac.raw]
    set ft [raw::re [mbench::vec $ac frequency]]
    foreach {r deck rate edge} $ranges {
        set tia($r) [raw::mag [mbench::vec $ac v(out_$r)]]
        set ui [expr {1.0 / $rate}]
        set nbits($r) [expr {$patterns * 127}]
        set stop [expr {$prbs::t0 + $nbits($r) * $ui}]
        set step [format %.6g [expr {$ui / $per_ui}]]
        mbench::spit [file join $dir tia_$r.sp] [list "ulltia model bench: the whole TIA, bench/$deck's circuit" \
            {*}$common {*}$top {*}[mbench::deck_body [file join $root bench $deck] $lib] \
            ".save v(out)" ".control" "set num_threads=1" \
            [format "tran %s %.6g 0 %s" $step $stop $step] "write tia_${r}_tran.raw time v(out)" ".endc" ".end"]
        mbench::ngspice $dir tia_$r.sp
    }

    # the model in Icarus: its sweep, with twice each range's -3 dB point
    foreach r {hg wr} {
        set bw_tia($r) [ac::bandwidth $ft $tia($r)]
    }
    set grid [lsort -real -unique [concat [model::grid $params] [expr {2.0 * $bw_tia(hg)}] [expr {2.0 * $bw_tia(wr)}]]]
    set resp [model::sweep $params $grid [file join $dir icarus]]
    set out {}
    foreach {r deck rate edge} $ranges {
        lassign [dict get $resp $r] fm mm
        set bw_model [ac::bandwidth $fm $mm]
        set zt_model [ac::zt_at $fm $mm]
        set f2 [expr {2.0 * $bw_tia($r)}]
        set err2 [expr {20.0 * log10([ac::zt_at $fm $mm $f2] / [ac::zt_at $ft $tia($r) $f2])}]

        # PRBS7 through the model, against the transistors' transient
        set ui [expr {1.0 / $rate}]
        set bits [prbs::bits 7 $nbits($r)]
        lassign [model::prbs $params $bits $rate $edge $r [file join $dir icarus prbs_$r] \
            [list T0 $prbs::t0 LO $prbs::lo HI $prbs::hi STEPS $steps]] tm vm
        set tran [file join $dir tia_${r}_tran.raw]
        set tt [mbench::vec $tran time]
        set vt [mbench::vec $tran v(out)]
        set from [expr {$prbs::t0 + ($nbits($r) - 127) * $ui}]
        set to [expr {$prbs::t0 + $nbits($r) * $ui}]
        if {[catch {model::rms $tm $vm $tt $vt $from $to} rms]} {
            error "the $r waveforms: $rms"
        }
        set swing [expr {($prbs::hi - $prbs::lo) * [ac::zt_at $ft $tia($r)]}]

        set p [dict get $params [string toupper $r]]
        lappend out ${r}_bw_err_pct [expr {abs($bw_model - $bw_tia($r)) / $bw_tia($r) * 100.0}] \
            ${r}_zt_dbohm [ac::db $zt_model] ${r}_bw_ghz [expr {$bw_model / 1e9}] \
            ${r}_tia_bw_ghz [expr {$bw_tia($r) / 1e9}] \
            ${r}_zt0_ohm [dict get $p ZT0] ${r}_f0_ghz [expr {[dict get $p F0] / 1e9}] \
            ${r}_q [dict get $p Q] ${r}_fhp_mhz [expr {[dict get $p FHP] / 1e6}] \
            ${r}_td_ps [expr {[dict get $p TD] * 1e12}] ${r}_vout_v [dict get $p VOUT] \
            ${r}_err_2bw_db $err2 ${r}_prbs_rms_mv [expr {$rms * 1e3}] \
            ${r}_prbs_rms_pct [expr {$rms / $swing * 100.0}]
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mbench::main} result]} {
        puts "error: $result"
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
