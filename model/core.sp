ulltia model: the core's block response, photocurrent to OUTN with the buffer as its load
* run by model/bench.tcl at signoff's corner, which puts in place of the line `.include blocks.inc`
* signoff's header and netlist of the leaves and the bench parts of bench/lib/. Two chains, HG (RANGE
* at 0) and WR (RANGE at {vdd}), the leaves joined as the top cell joins them, the photodiode at IN
* (its photocurrent 20 uA, ac 1, so v(outn) is the core's Zt in ohm), the LA stage on OUT.
* Writes core_op.raw (v(outn_*): OUTN's DC level, at which model/buffer.sp drives the buffer) and
* core_ac.raw (complex v(outn_*), 10 kHz to 20 GHz, 100 points a decade, the ac bench's sweep).
.include blocks.inc

* bench supplies, none of them the IP's
vpd  kpd  0 {vdd}
vref vref 0 {vdd}
vla  vla  0 {vdd}

* high gain
vdd_hg vdd_hg 0 {vdd}
iph_hg kpd a_hg dc 20u ac 1
xpd_hg a_hg in_hg kpd ulltia_pd
xrd_hg rng_hg 0 ulltia_range_drive v0=0 v1=0
xib_hg ib_hg vref ulltia_iref
xcore_hg in_hg in_hg outn_hg rng_hg rngb_hg ibf_hg vdd_hg 0 ulltia_core
xnwcore_hg in_hg 0 ulltia_nwell
xbuf_hg outn_hg out_hg rngb_hg ibn_hg ics_hg vdd_hg 0 ulltia_buffer
xbias_hg ib_hg ibn_hg ics_hg ibf_hg vdd_hg 0 ulltia_bias
xrange_hg rng_hg rngb_hg vdd_hg 0 ulltia_range
xho_hg out_hg hold_hg 0 ulltia_la_hold
xla_hg out_hg hold_hg lap_hg lan_hg vla 0 ulltia_la

* wide range
vdd_wr vdd_wr 0 {vdd}
iph_wr kpd a_wr dc 20u ac 1
xpd_wr a_wr in_wr kpd ulltia_pd
xrd_wr rng_wr 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_wr ib_wr vref ulltia_iref
xcore_wr in_wr in_wr outn_wr rng_wr rngb_wr ibf_wr vdd_wr 0 ulltia_core
xnwcore_wr in_wr 0 ulltia_nwell
xbuf_wr outn_wr out_wr rngb_wr ibn_wr ics_wr vdd_wr 0 ulltia_buffer
xbias_wr ib_wr ibn_wr ics_wr ibf_wr vdd_wr 0 ulltia_bias
xrange_wr rng_wr rngb_wr vdd_wr 0 ulltia_range
xho_wr out_wr hold_wr 0 ulltia_la_hold
xla_wr out_wr hold_wr lap_wr lan_wr vla 0 ulltia_la

.save v(outn_hg) v(outn_wr)

.control
set num_threads=1
op
write core_op.raw
ac dec 100 10k 20g
write core_ac.raw
.endc
.end
