ulltia model: the buffer's block response, OUTN to OUT with the LA stage as its load
* run by model/bench.tcl at signoff's corner, which puts in place of the line `.include blocks.inc`
* signoff's header and netlist of the leaves, the bench parts of bench/lib/, and `.param outn_hg=...
* outn_wr=...`: OUTN's DC level in each range from the core's block deck (model/core.sp), run first.
* Two chains, HG (RANGE at 0) and WR (RANGE at {vdd}), the leaves joined as the top cell joins them
* but with the buffer's input cut from OUTN: the core keeps its own OUTN (and so sets IBF, the bias
* and the supply current as in use), and the buffer's INN is driven from a source at OUTN's DC level
* through 1 kohm, about the core's own output resistance (R_N in parallel with the cascodes). The
* figure is OUT over INN at the buffer's pin, which the source's impedance does not enter. The LA
* stage loads OUT.
* Writes buffer_op.raw (v(out_*): OUT's DC level, the model's VOUT; v(inn_*)) and buffer_ac.raw
* (complex v(out_*), v(inn_*), 10 kHz to 20 GHz, 100 points a decade, the ac bench's sweep).
.include blocks.inc

* bench supplies, none of them the IP's; the photocurrent's mean, 20 uA into IN
vpd  kpd  0 {vdd}
vref vref 0 {vdd}
vla  vla  0 {vdd}

* high gain
vdd_hg vdd_hg 0 {vdd}
xrd_hg rng_hg 0 ulltia_range_drive v0=0 v1=0
xib_hg ib_hg vref ulltia_iref
xcore_hg in_hg in_hg outn_hg rng_hg rngb_hg ibf_hg vdd_hg 0 ulltia_core
xnwcore_hg in_hg 0 ulltia_nwell
iin_hg kpd in_hg dc 20u
xbuf_hg inn_hg out_hg rngb_hg ibn_hg ics_hg vdd_hg 0 ulltia_buffer
xbias_hg ib_hg ibn_hg ics_hg ibf_hg vdd_hg 0 ulltia_bias
xrange_hg rng_hg rngb_hg vdd_hg 0 ulltia_range
vs_hg src_hg 0 dc {outn_hg} ac 1
rs_hg src_hg inn_hg 1k
xho_hg out_hg hold_hg 0 ulltia_la_hold
xla_hg out_hg hold_hg lap_hg lan_hg vla 0 ulltia_la

* wide range
vdd_wr vdd_wr 0 {vdd}
xrd_wr rng_wr 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_wr ib_wr vref ulltia_iref
xcore_wr in_wr in_wr outn_wr rng_wr rngb_wr ibf_wr vdd_wr 0 ulltia_core
xnwcore_wr in_wr 0 ulltia_nwell
iin_wr kpd in_wr dc 20u
xbuf_wr inn_wr out_wr rngb_wr ibn_wr ics_wr vdd_wr 0 ulltia_buffer
xbias_wr ib_wr ibn_wr ics_wr ibf_wr vdd_wr 0 ulltia_bias
xrange_wr rng_wr rngb_wr vdd_wr 0 ulltia_range
vs_wr src_wr 0 dc {outn_wr} ac 1
rs_wr src_wr inn_wr 1k
xho_wr out_wr hold_wr 0 ulltia_la_hold
xla_wr out_wr hold_wr lap_wr lan_wr vla 0 ulltia_la

.save v(out_hg) v(inn_hg) v(out_wr) v(inn_wr)

.control
set num_threads=1
op
write buffer_op.raw
ac dec 100 10k 20g
write buffer_ac.raw
.endc
.end
