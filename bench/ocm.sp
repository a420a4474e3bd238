ulltia ocm: OUT's DC level against the limiting amplifier's input window, both ranges
* architecture.md, Definitions (Window) and design-review.md F1, F7. Two whole TIAs in one deck,
* xhg with RANGE at 0 (high gain) and xwr with RANGE at {vdd} (wide range), each with its own
* photodiode (photocurrent at its 20 uA mean), LA first stage and IBIAS reference.
*   - OUT's DC level: a 2 us transient from the operating point (longer than the CS coupling's
*     ~0.26 us time constant, so a half-charged coupling capacitor would show), written as
*     vout_hg.raw and vout_wr.raw (time, v(out)); the post averages the last 20 ns.
*   - The window: a third LA instance (xlaw, its own supply source) whose input common mode is
*     swept by .dc from 0 to {vdd} + 1.5 V in 480 steps, twice, at +5 mV and at -5 mV of
*     differential input; gain = the change of its differential output over the 20 mV change of
*     input at each point (an input offset of the instance cancels), written as window.raw with
*     the sweep vector (ngspice names it v(v-sweep)).
* The post (meas/window.tcl) prints hg_margin_mv wr_margin_mv hg_vout_mv wr_vout_mv win_lo_mv
* win_hi_mv.
.param vdd=3.3
* the window sweep: 0 to {vdd} + 1.5 V in 480 steps (the stop has half a step added so that
* rounding cannot drop the last point)
.csparam vstop={(vdd+1.5)*961/960}
.csparam vstep={(vdd+1.5)/480}
.include ../cells/ulltia.spice
.include lib/pd.spice
.include lib/nwell.spice
.include lib/la.spice
.include lib/sources.spice

* shared bench supplies (none of them is the IP's): PD bias, reference, LA stages
vpd  kpd  0 {vdd}
vref vref 0 {vdd}
vla  vla  0 {vdd}

* --- high gain
vdd_hg vdd_hg 0 {vdd}
iph_hg kpd a_hg dc 20u
xpd_hg a_hg in_hg kpd ulltia_pd
xrd_hg range_hg 0 ulltia_range_drive v0=0 v1=0
xib_hg ibias_hg vref ulltia_iref
xhg in_hg out_hg range_hg ibias_hg vdd_hg 0 ulltia
xnwhg in_hg 0 ulltia_nwell
xho_hg out_hg hold_hg 0 ulltia_la_hold
xla_hg out_hg hold_hg lap_hg lan_hg vla 0 ulltia_la

* --- wide range
vdd_wr vdd_wr 0 {vdd}
iph_wr kpd a_wr dc 20u
xpd_wr a_wr in_wr kpd ulltia_pd
xrd_wr range_wr 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_wr ibias_wr vref ulltia_iref
xwr in_wr out_wr range_wr ibias_wr vdd_wr 0 ulltia
xnwwr in_wr 0 ulltia_nwell
xho_wr out_wr hold_wr 0 ulltia_la_hold
xla_wr out_wr hold_wr lap_wr lan_wr vla 0 ulltia_la

* --- the window: an LA instance on its own supply, inputs at vcm +- vdiff/2
vlaw vlaw 0 {vdd}
vcm  cm 0 dc 0
vdp  inp_w cm dc 5m
vdn  cm inn_w dc 5m
xlaw inp_w inn_w outp_w outn_w vlaw 0 ulltia_la

.save v(out_hg) v(out_wr) v(outp_w) v(outn_w)

.control
set num_threads=1
tran 1n 2u 0 10n
let out = v(out_hg)
settype voltage out
write vout_hg.raw time out
let out = v(out_wr)
settype voltage out
write vout_wr.raw time out
* window: differential output at +5 mV, then at -5 mV of input
dc vcm 0 $&vstop $&vstep
let vod_p = v(outp_w) - v(outn_w)
set dcplus = $curplot
alter vdp dc=-5m
alter vdn dc=-5m
dc vcm 0 $&vstop $&vstep
let gain = ({$dcplus}.vod_p - (v(outp_w) - v(outn_w))) / 20m
write window.raw gain
.endc
.end
