ulltia power: total power into the IP's pins in both ranges, 3.3 V, 27 C
* architecture.md, Definitions (Power). Two whole TIAs in one deck, xhg with RANGE at 0 (high
* gain) and xwr with RANGE at {vdd} (wide range), each with its own VDD source, photodiode
* (photocurrent at its 20 uA mean), LA first stage and IBIAS reference. Power is V I at the IP's
* VDD pin plus V(IBIAS) I_REF, the reference current measured into the pin, averaged over the last
* 20 ns of a short transient. The LA stages run on their own source and are not counted (F9);
* the RANGE drive's current (through 1 kohm into the range pin's pull-down) is not counted either.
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
iph_hg kpd a_hg dc 20u
xpd_hg a_hg in_hg kpd ulltia_pd
xrd_hg range_hg 0 ulltia_range_drive v0=0 v1=0
xib_hg iref_hg vref ulltia_iref
* ammeter: I_REF into the IBIAS pin
vir_hg iref_hg ibias_hg dc 0
xhg in_hg out_hg range_hg ibias_hg vdd_hg 0 ulltia
xnwhg in_hg 0 ulltia_nwell
xho_hg out_hg hold_hg 0 ulltia_la_hold
xla_hg out_hg hold_hg lap_hg lan_hg vla 0 ulltia_la

* --- wide range
vdd_wr vdd_wr 0 {vdd}
iph_wr kpd a_wr dc 20u
xpd_wr a_wr in_wr kpd ulltia_pd
xrd_wr range_wr 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_wr iref_wr vref ulltia_iref
vir_wr iref_wr ibias_wr dc 0
xwr in_wr out_wr range_wr ibias_wr vdd_wr 0 ulltia
xnwwr in_wr 0 ulltia_nwell
xho_wr out_wr hold_wr 0 ulltia_la_hold
xla_wr out_wr hold_wr lap_wr lan_wr vla 0 ulltia_la

* --- design-review F9's check: a third TIA, in HG, whose LA stage has twice the tail current (its
* own reference at 200 uA); its power must stay within 0.1 mW of xhg's (printed as f9_delta_mw)
vdd_h2 vdd_h2 0 {vdd}
iph_h2 kpd a_h2 dc 20u
xpd_h2 a_h2 in_h2 kpd ulltia_pd
xrd_h2 range_h2 0 ulltia_range_drive v0=0 v1=0
xib_h2 iref_h2 vref ulltia_iref
vir_h2 iref_h2 ibias_h2 dc 0
xh2 in_h2 out_h2 range_h2 ibias_h2 vdd_h2 0 ulltia
xnwh2 in_h2 0 ulltia_nwell
xho_h2 out_h2 hold_h2 0 ulltia_la_hold
xla_h2 out_h2 hold_h2 lap_h2 lan_h2 vla 0 ulltia_la iref=200u

.save v(vdd_hg) i(vdd_hg) v(ibias_hg) i(vir_hg) v(vdd_wr) i(vdd_wr) v(ibias_wr) i(vir_wr)
.save v(vdd_h2) i(vdd_h2) v(ibias_h2) i(vir_h2) i(vla)

.control
set num_threads=1
tran 100p 60n 0 1n
* power into the IP: the VDD source delivers -i(vdd_*) into the pin
let p_hg = -v(vdd_hg) * i(vdd_hg) + v(ibias_hg) * i(vir_hg)
let p_wr = -v(vdd_wr) * i(vdd_wr) + v(ibias_wr) * i(vir_wr)
meas tran pavg_hg avg p_hg from=40n to=60n
meas tran pavg_wr avg p_wr from=40n to=60n
let hg_mw = pavg_hg * 1e3
let wr_mw = pavg_wr * 1e3
print hg_mw
print wr_mw
let p_h2 = -v(vdd_h2) * i(vdd_h2) + v(ibias_h2) * i(vir_h2)
meas tran pavg_h2 avg p_h2 from=40n to=60n
let f9_delta_mw = abs(pavg_h2 - pavg_hg) * 1e3
* the three LA stages together, 1.1 + 1.1 + 2.2 mA with their references (amps, negative: out of vla)
meas tran ila_a avg i(vla) from=40n to=60n
print f9_delta_mw
.endc
.end
