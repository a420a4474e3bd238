ulltia burst: recovery after a 1 mA, 10 ns photocurrent burst, both ranges
* Information (gates nothing; design-review.md, the smaller findings after L9, which put the
* recovery down to the output coupling). The ac bench's two whole TIAs, xhg with RANGE at 0 (high
* gain) and xwr with RANGE at {vdd} (wide range), each with its own photodiode, LA first stage (on
* its own supply source, F9) and IBIAS reference. Each photocurrent sits at its 20 uA mean and
* carries one burst of 1 mA more: from 100 ns, 100 ps edges (0-100%), 10 ns between the edges'
* midpoints, so the burst ends (the photocurrent back at its mean) at 110.1 ns. The transient
* starts from the operating point at the mean (no uic) and runs 6 us.
*   OUT's level before the burst: its mean over 50-100 ns. The deck checks that OUT was steady
*   then (its value at t = 0 within 0.5 mV of that mean) and that it has come back by the end
*   (its mean over 5.9-6 us within 1 mV of it); otherwise it prints "error: ..." and no figure.
*   After the burst OUT falls back through its level and undershoots by a few mV, which returns
*   with a time constant of ~0.8 us at ss_cold (signoff sim of this deck, core extracted): hence
*   6 us.
*   recover_ns: from the burst's end (110.1 ns) to the last time OUT leaves the band of 5 mV
*   around its level before the burst.
*   swing_mv: the largest distance of OUT from that level after the burst began.
* Prints hg_recover_ns hg_swing_mv wr_recover_ns wr_swing_mv, and writes burst.dat (ngspice wrdata,
* one time column, names on the first line): OUT minus its level before the burst (V), HG and WR.
.param vdd=3.3
.param t0=100n tr=100p pw=9.9n
.csparam tbeg={t0}
.csparam tend={t0 + tr + pw + tr}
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
iph_hg kpd a_hg dc 20u pulse(20u 1.02m {t0} {tr} {tr} {pw} 1)
xpd_hg a_hg in_hg kpd ulltia_pd
xrd_hg range_hg 0 ulltia_range_drive v0=0 v1=0
xib_hg ibias_hg vref ulltia_iref
xhg in_hg out_hg range_hg ibias_hg vdd_hg 0 ulltia
xnwhg in_hg 0 ulltia_nwell
xho_hg out_hg hold_hg 0 ulltia_la_hold
xla_hg out_hg hold_hg lap_hg lan_hg vla 0 ulltia_la

* --- wide range
vdd_wr vdd_wr 0 {vdd}
iph_wr kpd a_wr dc 20u pulse(20u 1.02m {t0} {tr} {tr} {pw} 1)
xpd_wr a_wr in_wr kpd ulltia_pd
xrd_wr range_wr 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_wr ibias_wr vref ulltia_iref
xwr in_wr out_wr range_wr ibias_wr vdd_wr 0 ulltia
xnwwr in_wr 0 ulltia_nwell
xho_wr out_wr hold_wr 0 ulltia_la_hold
xla_wr out_wr hold_wr lap_wr lan_wr vla 0 ulltia_la

.save v(out_hg) v(out_wr)

.control
set num_threads=1
tran 0.1n 6u 0 1n
let ok = 1
foreach r hg wr
  meas tran pre_$r avg v(out_$r) from=50n to=100n
  meas tran fin_$r avg v(out_$r) from=5.9u to=6u
  let d_$r = v(out_$r) - pre_$r
  if abs(v(out_$r)[0] - pre_$r) > 0.5m
    echo error: {$r}: OUT was not steady before the burst
    let ok = 0
  end
  if abs(fin_$r - pre_$r) > 1m
    echo error: {$r}: OUT has not come back to its level before the burst by 6 us
    let ok = 0
  end
  let e_$r = abs(d_$r)
  meas tran tl_$r when e_$r=5m cross=last
  meas tran sw_$r max e_$r from=$&tbeg to=6u
  let {$r}_recover_ns = (tl_$r - tend) * 1e9
  let {$r}_swing_mv = sw_$r * 1e3
  if tl_$r < tend
    echo error: {$r}: OUT left the 5 mV band last before the burst ended
    let ok = 0
  end
end
if ok > 0.5
  print hg_recover_ns
  print hg_swing_mv
  print wr_recover_ns
  print wr_swing_mv
end
set wr_singlescale
set wr_vecnames
wrdata burst.dat d_hg d_wr
.endc
.end
