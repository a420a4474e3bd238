ulltia psrr: supply rejection in both ranges, and the photocurrent that supply ripple looks like
* Four whole TIAs as in the ac bench, xhg with RANGE at 0 (high gain) and xwr with RANGE at {vdd}
* (wide range), each with its own photodiode, LA first stage (on its own supply source) and IBIAS
* reference: hg and wr with the photodiode's cathode on a quiet bias, as the datasheet asks, and hgv
* and wrv with it on the IP's own VDD, which carries the ripple into IN through the 200 fF. Two .ac
* sweeps, 1 MHz-10 GHz, 50 points a decade, on one operating point (photocurrent at its 20 uA mean):
*   1. the IP's VDD source of each TIA (vdd_hg, vdd_wr) at ac 1, the photocurrent at ac 0:
*      v(out) is OUT's response per volt of supply. Only the IP's own VDD moves; the PD bias, the
*      reference's supply and the LA's supply stay quiet.
*   2. the supply at ac 0, the photocurrent at ac 1 (altered in place): v(out) is Zt in ohm.
* The photocurrent equivalent of 10 mV of supply ripple is 10 mV x |OUT/VDD| / |Zt| at each
* frequency. The deck writes psrr_CASE.raw, CASE hg wr hgv wrv (plot "AC Analysis": frequency, sup =
* OUT/VDD, zt = OUT/photocurrent, complex) and, for plots, psrr_CASE.dat (ngspice
* wrdata, one scale column, names on the first line): frequency (Hz), |OUT/VDD| (V/V), the
* photocurrent equivalent of 10 mV (uA).
* The post (meas/info_psrr.tcl) checks the log for the transient-op fallback and prints, for
* each case (hg_, wr_, hgv_, wrv_): psrr_db_100m (|OUT/VDD| at 100 MHz in dB: above 0 dB OUT moves more than VDD),
* ripple_ua_100m (the photocurrent equivalent of 10 mV at 100 MHz, uA), bw_ghz (the range's -3 dB
* bandwidth from the second sweep), ripple_ua_peak and ripple_peak_mhz (the equivalent's largest
* value inside that band and where it lies; above the band |Zt| falls faster than OUT/VDD and the
* ratio grows without meaning), psrr_db_peak and psrr_peak_mhz (the largest |OUT/VDD| over the
* whole sweep and where it lies).
.param vdd=3.3
.include ../cells/ulltia.spice
.include lib/pd.spice
.include lib/nwell.spice
.include lib/la.spice
.include lib/sources.spice

* shared bench supplies (none of them is the IP's): quiet PD bias, reference, LA stages
vpd  kpd  0 {vdd}
vref vref 0 {vdd}
vla  vla  0 {vdd}

* --- high gain
vdd_hg vdd_hg 0 dc {vdd} ac 1
iph_hg kpd a_hg dc 20u ac 0
xpd_hg a_hg in_hg kpd ulltia_pd
xrd_hg range_hg 0 ulltia_range_drive v0=0 v1=0
xib_hg ibias_hg vref ulltia_iref
xhg in_hg out_hg range_hg ibias_hg vdd_hg 0 ulltia
xnwhg in_hg 0 ulltia_nwell
xho_hg out_hg hold_hg 0 ulltia_la_hold
xla_hg out_hg hold_hg lap_hg lan_hg vla 0 ulltia_la

* --- wide range
vdd_wr vdd_wr 0 dc {vdd} ac 1
iph_wr kpd a_wr dc 20u ac 0
xpd_wr a_wr in_wr kpd ulltia_pd
xrd_wr range_wr 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_wr ibias_wr vref ulltia_iref
xwr in_wr out_wr range_wr ibias_wr vdd_wr 0 ulltia
xnwwr in_wr 0 ulltia_nwell
xho_wr out_wr hold_wr 0 ulltia_la_hold
xla_wr out_wr hold_wr lap_wr lan_wr vla 0 ulltia_la

* --- high gain, cathode on the IP's VDD
vdd_hgv vdd_hgv 0 dc {vdd} ac 1
iph_hgv vdd_hgv a_hgv dc 20u ac 0
xpd_hgv a_hgv in_hgv vdd_hgv ulltia_pd
xrd_hgv range_hgv 0 ulltia_range_drive v0=0 v1=0
xib_hgv ibias_hgv vref ulltia_iref
xhgv in_hgv out_hgv range_hgv ibias_hgv vdd_hgv 0 ulltia
xnwhgv in_hgv 0 ulltia_nwell
xho_hgv out_hgv hold_hgv 0 ulltia_la_hold
xla_hgv out_hgv hold_hgv lap_hgv lan_hgv vla 0 ulltia_la

* --- wide range, cathode on the IP's VDD
vdd_wrv vdd_wrv 0 dc {vdd} ac 1
iph_wrv vdd_wrv a_wrv dc 20u ac 0
xpd_wrv a_wrv in_wrv vdd_wrv ulltia_pd
xrd_wrv range_wrv 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_wrv ibias_wrv vref ulltia_iref
xwrv in_wrv out_wrv range_wrv ibias_wrv vdd_wrv 0 ulltia
xnwwrv in_wrv 0 ulltia_nwell
xho_wrv out_wrv hold_wrv 0 ulltia_la_hold
xla_wrv out_wrv hold_wrv lap_wrv lan_wrv vla 0 ulltia_la

.save v(out_hg) v(out_wr) v(out_hgv) v(out_wrv)

.control
set num_threads=1
op
* 1. supply to OUT (plot ac1)
ac dec 50 1meg 10g
* 2. photocurrent to OUT (plot ac2)
foreach r hg wr hgv wrv
  alter @vdd_{$r}[acmag]=0
  alter @iph_{$r}[acmag]=1
end
ac dec 50 1meg 10g
set wr_singlescale
set wr_vecnames
foreach r hg wr hgv wrv
  let sup = ac1.out_$r
  let zt = out_$r
  settype voltage sup zt
  write psrr_{$r}.raw frequency sup zt
  let out_per_vdd = mag(sup)
  let ripple_ua = 1e6 * 10m * mag(sup) / mag(zt)
  wrdata psrr_{$r}.dat out_per_vdd ripple_ua
end
.endc
.end
