ulltia eye_wr: PRBS7 eye at 5 Gb/s in the wide range
* architecture.md, Bench environment and Definitions (Eye ratio); design-review.md F12. One TIA
* with RANGE at {vdd}, its photodiode, LA first stage (on its own supply source, F9) and IBIAS
* reference. The photocurrent is PRBS7, 0/40 uA, 40 ps 10-90% edges, three patterns
* (bench/lib/prbs7_5g.inc, made by bench/lib/prbs.tcl), at its 20 uA mean until t0 = 1 ns, so the
* operating point already holds the coupling capacitor at its steady state. A separate `ac 1`
* source across the photodiode (0 A in the transient) gives Zt at 100 MHz from the same deck.
* Transient to the last bit's end (77.2 ns) with steps of UI/50 = 4 ps, maxstep 4 ps. Writes
* eye_tran.raw (time, v(out)) and eye_ac.raw (frequency, v(out)); the post
* (meas/eye.tcl -rate 5e9) prints ratio, opening_mv and swing_mv.
.param vdd=3.3
.include ../cells/ulltia.spice
.include lib/pd.spice
.include lib/nwell.spice
.include lib/la.spice
.include lib/sources.spice
.include lib/prbs7_5g.inc

* bench supplies (none of them is the IP's): PD bias, reference, LA stage
vpd  kpd  0 {vdd}
vref vref 0 {vdd}
vla  vla  0 {vdd}

vdd_t vdd_t 0 {vdd}
xiph kpd a prbs7_5g
iac  kpd a dc 0 ac 1
xpd  a in kpd ulltia_pd
xrd  range 0 ulltia_range_drive v0={vdd} v1={vdd}
xib  ibias vref ulltia_iref
xdut in out range ibias vdd_t 0 ulltia
xnwdut in 0 ulltia_nwell
xho  out hold 0 ulltia_la_hold
xla  out hold lap lan vla 0 ulltia_la

.save v(out)

.control
set num_threads=1
ac lin 3 99meg 101meg
write eye_ac.raw frequency v(out)
tran 4p 77.2n 0 4p
write eye_tran.raw time v(out)
.endc
.end
