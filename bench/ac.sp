ulltia ac: transimpedance, bandwidth, peaking and low corner in both ranges
* architecture.md, Bench environment and Definitions. Two whole TIAs in one deck, xhg with RANGE
* at 0 (high gain) and xwr with RANGE at {vdd} (wide range), each with its own photodiode, LA
* first stage (on its own supply source, F9) and IBIAS reference, so that one operating point and
* one .ac serve both. The photocurrent source (20 uA mean, ac 1) drives the photodiode's junction
* node, so v(out) in ohm is Zt. The sweep runs from 10 kHz (100 points a decade) so that the low
* corner, set by the output coupling and Mf's gate filter, lies inside it (design-review.md, L4).
* The post (meas/ac.tcl) checks the log for the transient-op fallback (F8) and prints hg_zt_dbohm
* hg_bw_ghz hg_peaking_db hg_low_mhz wr_zt_dbohm wr_bw_ghz wr_peaking_db wr_low_mhz from ac_hg.raw
* and ac_wr.raw (vectors frequency and v(out)).
.param vdd=3.3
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
iph_hg kpd a_hg dc 20u ac 1
xpd_hg a_hg in_hg kpd ulltia_pd
xrd_hg range_hg 0 ulltia_range_drive v0=0 v1=0
xib_hg ibias_hg vref ulltia_iref
xhg in_hg out_hg range_hg ibias_hg vdd_hg 0 ulltia
xnwhg in_hg 0 ulltia_nwell
xho_hg out_hg hold_hg 0 ulltia_la_hold
xla_hg out_hg hold_hg lap_hg lan_hg vla 0 ulltia_la

* --- wide range
vdd_wr vdd_wr 0 {vdd}
iph_wr kpd a_wr dc 20u ac 1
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
op
ac dec 100 10k 20g
let out = v(out_hg)
settype voltage out
write ac_hg.raw frequency out
let out = v(out_wr)
settype voltage out
write ac_wr.raw frequency out
.endc
.end
