ulltia range_step: settling of OUT after a RANGE change, either way
* Information (gates nothing; design-review.md, the smaller findings after L9). Two whole TIAs,
* each with its own photodiode (photocurrent at its 20 uA mean throughout), LA first stage (on its
* own supply source, F9) and IBIAS reference, and the bench's RANGE drive (bench/lib/sources.spice,
* ulltia_range_drive: a step with 100 ps edges through 1 kohm into the RANGE pin):
*   xhw: RANGE 0 -> {vdd} at 500 ns (high gain to wide range)
*   xwh: RANGE {vdd} -> 0 at 500 ns (wide range to high gain)
* The transient starts from the operating point in the first range (no uic) and runs 8 us. OUT's
* final value is its mean over 7.9-8 us; the deck checks that OUT was steady before the step (its
* value at t = 0 within 0.5 mV of its mean over 400-500 ns) and has stopped moving by the end (the
* means over 6.9-7 us and 7.9-8 us within 1 mV), and otherwise prints "error: ..." and no figure.
*   settle_hg_wr_us, settle_wr_hg_us: from the step (500 ns) to the last time OUT leaves the band
*   of 5 mV around its final value.
*   step_hg_wr_mv, step_wr_hg_mv: OUT's final value less its value before the step (information:
*   the two ranges' DC levels differ, since R_L is shunted in WR).
* Also writes range_step.dat (ngspice wrdata, one time column, names on the first line): OUT of
* xhw and xwh less their final values (V).
.param vdd=3.3
.param tstep=500n
.csparam tst={tstep}
.include ../cells/ulltia.spice
.include lib/pd.spice
.include lib/nwell.spice
.include lib/la.spice
.include lib/sources.spice

* shared bench supplies (none of them is the IP's): PD bias, reference, LA stages
vpd  kpd  0 {vdd}
vref vref 0 {vdd}
vla  vla  0 {vdd}

* --- high gain to wide range
vdd_hw vdd_hw 0 {vdd}
iph_hw kpd a_hw dc 20u
xpd_hw a_hw in_hw kpd ulltia_pd
xrd_hw range_hw 0 ulltia_range_drive v0=0 v1={vdd} td={tstep}
xib_hw ibias_hw vref ulltia_iref
xhw in_hw out_hw range_hw ibias_hw vdd_hw 0 ulltia
xnwhw in_hw 0 ulltia_nwell
xho_hw out_hw hold_hw 0 ulltia_la_hold
xla_hw out_hw hold_hw lap_hw lan_hw vla 0 ulltia_la

* --- wide range to high gain
vdd_wh vdd_wh 0 {vdd}
iph_wh kpd a_wh dc 20u
xpd_wh a_wh in_wh kpd ulltia_pd
xrd_wh range_wh 0 ulltia_range_drive v0={vdd} v1=0 td={tstep}
xib_wh ibias_wh vref ulltia_iref
xwh in_wh out_wh range_wh ibias_wh vdd_wh 0 ulltia
xnwwh in_wh 0 ulltia_nwell
xho_wh out_wh hold_wh 0 ulltia_la_hold
xla_wh out_wh hold_wh lap_wh lan_wh vla 0 ulltia_la

.save v(out_hw) v(out_wh)

.control
set num_threads=1
tran 0.1n 8u 0 2n
let ok = 1
foreach c hw wh
  meas tran pre_$c avg v(out_$c) from=400n to=500n
  meas tran fin_$c avg v(out_$c) from=7.9u to=8u
  meas tran fin1_$c avg v(out_$c) from=6.9u to=7u
  if abs(v(out_$c)[0] - pre_$c) > 0.5m
    echo error: {$c}: OUT was not steady before the step
    let ok = 0
  end
  if abs(fin_$c - fin1_$c) > 1m
    echo error: {$c}: OUT still moves at the end of the run
    let ok = 0
  end
  let d_$c = v(out_$c) - fin_$c
  let e_$c = abs(d_$c)
  meas tran tl_$c when e_$c=5m cross=last
  if tl_$c < tst
    echo error: {$c}: OUT left the 5 mV band last before the step
    let ok = 0
  end
end
let settle_hg_wr_us = (tl_hw - tst) * 1e6
let settle_wr_hg_us = (tl_wh - tst) * 1e6
let step_hg_wr_mv = (fin_hw - pre_hw) * 1e3
let step_wr_hg_mv = (fin_wh - pre_wh) * 1e3
if ok > 0.5
  print settle_hg_wr_us
  print settle_wr_hg_us
  print step_hg_wr_mv
  print step_wr_hg_mv
end
set wr_singlescale
set wr_vecnames
wrdata range_step.dat d_hw d_wh
.endc
.end
