ulltia noise: input-referred noise in both ranges, integrated over 1 MHz to 1.2 GHz
* architecture.md, Definitions (Noise). Two whole TIAs in one deck, xhg with RANGE at 0 (high
* gain) and xwr with RANGE at {vdd} (wide range), each with its own photodiode, LA first stage (on
* its own supply source, F9) and IBIAS reference. One .noise for each range, from OUT referred to
* that range's photocurrent source (20 uA mean): inoise_total is the integrated input-referred
* noise in A rms. ngspice's devices are silent in transient, so the noise figures come from .noise
* alone; no KLU (notes/tools.md). That the rppd model makes its thermal noise is shown by
* bench/rppd_noise.sp (a 2 x 4.4 um rppd against an ideal resistor of its own DC resistance at the
* corner's temperature: rppd_noise_ratio; `make info`). The post (meas/opcheck.tcl) fails the run
* when the operating point needed the transient fallback (F8).
* Information, beside the figures above: a third .noise, WR from 1 MHz to 2.5 GHz, prints
* wr_in_rms_2g5_ua (the WR band reaches 2.5 GHz; design-review.md, the smaller findings after L9);
* and the HG input-referred noise density of the first .noise is written to noise_hg.dat (ngspice
* wrdata, one frequency column, names on the first line: inoise_spectrum in A/rtHz,
* onoise_spectrum in V/rtHz at OUT).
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

.control
set num_threads=1
noise v(out_hg) iph_hg dec 50 1meg 1.2g
let hg_in_rms_ua = inoise_total * 1e6
print hg_in_rms_ua
* the HG spectrum: .noise leaves the integrated plot current, and its spectrum plot before it
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_hg.dat inoise_spectrum onoise_spectrum
noise v(out_wr) iph_wr dec 50 1meg 1.2g
let wr_in_rms_ua = inoise_total * 1e6
print wr_in_rms_ua
noise v(out_wr) iph_wr dec 50 1meg 2.5g
let wr_in_rms_2g5_ua = inoise_total * 1e6
print wr_in_rms_2g5_ua
.endc
.end
