# The model bench (architecture.md, bench table: model; Corners, layout, model): the real-number
# model's -3 dB points against the transistors', at the corner that signoff gives.
#
#     tclsh model/bench.tcl        (a command bench of signoff/ulltia.toml, from the project root)
#
# signoff sets SIGNOFF_DIR (this run's folder), SIGNOFF_HEADER (models, corner, temperature,
# options, .param vdd) and SIGNOFF_NETLIST (the leaf blocks, the core extracted). In SIGNOFF_DIR:
#  1. tia.sp: the ac bench's own circuit (bench/ac.sp: the whole TIA, top cell and leaves, with
#     the photodiode and the LA stage, both ranges), its cells from signoff's netlist and the top
#     cell's subcircuit from cells/ulltia.spice. Its operating point gives OUT's and OUTN's DC
#     levels; its .ac (10 kHz-20 GHz, 100 points a decade, the ac bench's sweep) gives the core's
#     block response, photocurrent to OUTN with the buffer as its load, and the whole TIA's, to OUT.
#  2. buffer.sp (model/buffer.sp): the buffer's block response, OUTN to OUT with the LA stage as
#     its load, its input driven at OUTN's DC level from run 1.
#  3. The fit (model/model.tcl) of each range's ZT0, F0, Q and FHP to the product of the two block
#     responses, and VOUT from run 1; written to params.txt.
#  4. The model (model/ulltia.sv) in Icarus, swept by model/tb_sweep.sv: its Zt at 100 MHz and its
#     -3 dB point; the transistors' -3 dB point from run 1's OUT, both by the ac bench's
#     definitions (meas/ac.tcl).
# Prints, per range (hg_, wr_): bw_err_pct = |model - transistors| / transistors in %, the model's
# zt_dbohm and bw_ghz, the transistors' tia_bw_ghz, and the fitted zt0_ohm, f0_ghz, q, fhp_mhz,
# vout_v. Exits 1 with "error: ..." and no figure when a simulation, a check of its log
# (meas/opcheck.tcl, design-review.md F8) or the fit fails.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root meas opcheck.tcl]

# The netlist lines of a deck between its title and its .control block, less its .include of the
# top cell and its .save lines; includes of bench/lib/ made absolute.
proc deck_body {path libdir} {
    set f [open $path r]
    set lines [lrange [split [read $f] "\n"] 1 end]
    close $f
    set out {}
    foreach line $lines {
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

# The subcircuit NAME of a SPICE file, .subckt to .ends, as lines.
proc subckt {path name} {
    set f [open $path r]
    set lines [split [read $f] "\n"]
    close $f
    set out {}
    foreach line $lines {
        if {[llength $out] == 0} {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
                lappend out $line
            }
            continue
        }
        lappend out $line
        if {[regexp -nocase {^\.ends} $line]} {
            return $out
        }
    }
    error "no subcircuit $name (.subckt to .ends) in $path"
}

proc spit {path lines} {
    set f [open $path w]
    puts $f [join $lines "\n"]
    close $f
}

# Runs ngspice on DECK in DIR and checks its log.
proc ngspice {dir deck} {
    set log [file join $dir [file rootname $deck].log]
    # In DIR, where the deck writes its raw files.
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

# Vector NAME of the one plot of raw file PATH that holds it.
proc vec {path name} {
    return [raw::vector [raw::find [raw::read $path] [list $name]] $name]
}

proc main {} {
    global env root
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

    # 1. The whole TIA: the ac bench's circuit.
    set deck [list "ulltia model bench: the whole TIA (bench/ac.sp's circuit)" {*}$common \
        {*}[subckt [file join $root cells ulltia.spice] ulltia] \
        {*}[deck_body [file join $root bench ac.sp] $lib] \
        ".save v(out_hg) v(out_wr) v(xhg.outn) v(xwr.outn)" \
        ".control" "set num_threads=1" "op" \
        "write tia_op.raw" \
        "ac dec 100 10k 20g" \
        "write tia_ac.raw" \
        ".endc" ".end"]
    spit [file join $dir tia.sp] $deck
    ngspice $dir tia.sp
    set op [file join $dir tia_op.raw]
    set ac [file join $dir tia_ac.raw]
    foreach r {hg wr} {
        set vout($r) [lindex [vec $op v(out_$r)] 0]
        set voutn($r) [lindex [vec $op v(x$r.outn)] 0]
    }

    # 2. The buffer's block response, driven at OUTN's DC level.
    set inc [list {*}$common ".include [file join $lib pd.spice]" ".include [file join $lib la.spice]" \
        ".include [file join $lib sources.spice]" \
        [format ".param outn_hg=%.6f outn_wr=%.6f" $voutn(hg) $voutn(wr)]]
    spit [file join $dir blocks.inc] $inc
    set f [open [file join $root model buffer.sp] r]
    set text [read $f]
    close $f
    if {![regsub -line {^\.include blocks\.inc$} $text [join $inc "\n"] text]} {
        error "model/buffer.sp has no line '.include blocks.inc'"
    }
    spit [file join $dir buffer.sp] [list $text]
    ngspice $dir buffer.sp
    set bop [file join $dir buffer_op.raw]
    set bac [file join $dir buffer_ac.raw]

    # 3. The fit.
    set f [raw::re [vec $ac frequency]]
    set fb [raw::re [vec $bac frequency]]
    set params [dict create]
    foreach r {hg wr} {
        set vin [lindex [vec $bop v(inn_$r)] 0]
        if {abs($vin - $voutn($r)) > 5e-3} {
            error [format "the buffer's input sits at %.4f V, not at OUTN's %.4f V (%s)" $vin $voutn($r) $r]
        }
        set zc [vec $ac v(x$r.outn)]
        set g [lmap o [vec $bac v(out_$r)] i [vec $bac v(inn_$r)] {model::cdiv $o $i}]
        if {[llength $fb] != [llength $f]} {
            error "the block runs' sweeps differ"
        }
        if {[catch {model::fit $f $zc $g $vout($r)} p]} {
            error "the $r fit: $p"
        }
        dict set params [string toupper $r] $p
        set tia($r) [raw::mag [vec $ac v(out_$r)]]
    }
    set ch [open [file join $dir params.txt] w]
    puts $ch "# ulltia model parameters (model/bench.tcl) at corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {?}}]"
    dict for {r p} $params {
        dict for {k v} $p {
            puts $ch [format "%s_%s %.12g" $r $k $v]
        }
    }
    close $ch

    # 4. The model in Icarus, and the transistors.
    set resp [model::sweep $params [model::grid $params] [file join $dir icarus]]
    set out {}
    foreach r {hg wr} {
        lassign [dict get $resp $r] fm mm
        set bw_model [ac::bandwidth $fm $mm]
        set zt_model [ac::zt_at $fm $mm]
        set bw_tia [ac::bandwidth $f $tia($r)]
        set p [dict get $params [string toupper $r]]
        lappend out ${r}_bw_err_pct [expr {abs($bw_model - $bw_tia) / $bw_tia * 100.0}] \
            ${r}_zt_dbohm [ac::db $zt_model] ${r}_bw_ghz [expr {$bw_model / 1e9}] \
            ${r}_tia_bw_ghz [expr {$bw_tia / 1e9}] \
            ${r}_zt0_ohm [dict get $p ZT0] ${r}_f0_ghz [expr {[dict get $p F0] / 1e9}] \
            ${r}_q [dict get $p Q] ${r}_fhp_mhz [expr {[dict get $p FHP] / 1e6}] \
            ${r}_vout_v [dict get $p VOUT]
    }
    return $out
}

if {[catch {main} result]} {
    puts "error: $result"
    exit 1
}
foreach {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
