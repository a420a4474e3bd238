ulltia in_cap: wide-range bandwidth against extra capacitance at IN, 0-100 fF
* design-review.md, L8 (information; gates nothing): IN is a core pin, and the chip's pad and ESD
* count in the specification's 200 fF source; this gives what more capacitance at IN would cost.
* The ac bench's WR half five times over: whole TIAs with RANGE at {vdd} (wide range), each with its
* own photodiode (20 uA mean, ac 1), LA first stage (on its own supply source, F9) and IBIAS
* reference, and at IN a kit MIM, cap_cmim, to VSS of 0 (none), 25, 50, 75 or 100 fF. The kit's MIM
* is small enough (its least drawn size, 1.14 um wide and 1.30 um^2, is ~2 fF; MIM.a and MIM.f of
* its layout rules), so no ideal capacitor is needed; it is square, and sized from the corner's
* own area density cap_carea (1.5 fF/um^2 typical, 10% more at wcs, set by the kit's corner
* library) and the model's sidewall of 40 aF/um (cmim_core, capacitors_mod.lib), so that its
* capacitance is the named value at every corner:
*   C = cap_carea s^2 + 4 cjsw s  ->  s = (sqrt(4 cjsw^2 + cap_carea C) - 2 cjsw) / cap_carea (um)
* A copy of each MIM on its own AC voltage source (ac 1) gives its capacitance as |I| / (2 pi f) at
* 100 MHz: printed as cap_ff_c25 ... cap_ff_c100.
* One .op and one .ac, 1 MHz-20 GHz, 100 points a decade; the deck writes in_cap_c0.raw ...
* in_cap_c100.raw (frequency and complex v(out), Zt in ohm). The post (meas/info_incap.tcl) checks
* the log for the transient-op fallback (F8) and prints wr_bw_ghz_c0, _c25, _c50, _c75, _c100
* (meas/ac.tcl's bandwidth) and wr_peaking_db_c0 ... (its peaking), and writes in_cap.dat.
.param vdd=3.3
* the MIM's sidewall (cmim_core's CJSW, F/um) and its side for C fF at this corner (um)
.param cjsw=40e-18
.param side(c)={(sqrt(4*cjsw*cjsw + cap_carea*c*1e-15) - 2*cjsw) / cap_carea}
.include ../cells/ulltia.spice
.include lib/pd.spice
.include lib/nwell.spice
.include lib/la.spice
.include lib/sources.spice

* shared bench supplies (none of them is the IP's): PD bias, reference, LA stages
vpd  kpd  0 {vdd}
vref vref 0 {vdd}
vla  vla  0 {vdd}

* --- 0 fF: the ac bench's WR half as it is
vdd_c0 vdd_c0 0 {vdd}
iph_c0 kpd a_c0 dc 20u ac 1
xpd_c0 a_c0 in_c0 kpd ulltia_pd
xrd_c0 range_c0 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_c0 ibias_c0 vref ulltia_iref
xwr_c0 in_c0 out_c0 range_c0 ibias_c0 vdd_c0 0 ulltia
xnwwr_c0 in_c0 0 ulltia_nwell
xho_c0 out_c0 hold_c0 0 ulltia_la_hold
xla_c0 out_c0 hold_c0 lap_c0 lan_c0 vla 0 ulltia_la

* --- 25 fF
vdd_c25 vdd_c25 0 {vdd}
iph_c25 kpd a_c25 dc 20u ac 1
xpd_c25 a_c25 in_c25 kpd ulltia_pd
xcin_c25 in_c25 0 cap_cmim w={side(25)*1u} l={side(25)*1u}
xrd_c25 range_c25 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_c25 ibias_c25 vref ulltia_iref
xwr_c25 in_c25 out_c25 range_c25 ibias_c25 vdd_c25 0 ulltia
xnwwr_c25 in_c25 0 ulltia_nwell
xho_c25 out_c25 hold_c25 0 ulltia_la_hold
xla_c25 out_c25 hold_c25 lap_c25 lan_c25 vla 0 ulltia_la

* --- 50 fF
vdd_c50 vdd_c50 0 {vdd}
iph_c50 kpd a_c50 dc 20u ac 1
xpd_c50 a_c50 in_c50 kpd ulltia_pd
xcin_c50 in_c50 0 cap_cmim w={side(50)*1u} l={side(50)*1u}
xrd_c50 range_c50 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_c50 ibias_c50 vref ulltia_iref
xwr_c50 in_c50 out_c50 range_c50 ibias_c50 vdd_c50 0 ulltia
xnwwr_c50 in_c50 0 ulltia_nwell
xho_c50 out_c50 hold_c50 0 ulltia_la_hold
xla_c50 out_c50 hold_c50 lap_c50 lan_c50 vla 0 ulltia_la

* --- 75 fF
vdd_c75 vdd_c75 0 {vdd}
iph_c75 kpd a_c75 dc 20u ac 1
xpd_c75 a_c75 in_c75 kpd ulltia_pd
xcin_c75 in_c75 0 cap_cmim w={side(75)*1u} l={side(75)*1u}
xrd_c75 range_c75 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_c75 ibias_c75 vref ulltia_iref
xwr_c75 in_c75 out_c75 range_c75 ibias_c75 vdd_c75 0 ulltia
xnwwr_c75 in_c75 0 ulltia_nwell
xho_c75 out_c75 hold_c75 0 ulltia_la_hold
xla_c75 out_c75 hold_c75 lap_c75 lan_c75 vla 0 ulltia_la

* --- 100 fF
vdd_c100 vdd_c100 0 {vdd}
iph_c100 kpd a_c100 dc 20u ac 1
xpd_c100 a_c100 in_c100 kpd ulltia_pd
xcin_c100 in_c100 0 cap_cmim w={side(100)*1u} l={side(100)*1u}
xrd_c100 range_c100 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_c100 ibias_c100 vref ulltia_iref
xwr_c100 in_c100 out_c100 range_c100 ibias_c100 vdd_c100 0 ulltia
xnwwr_c100 in_c100 0 ulltia_nwell
xho_c100 out_c100 hold_c100 0 ulltia_la_hold
xla_c100 out_c100 hold_c100 lap_c100 lan_c100 vla 0 ulltia_la

* --- the MIMs again, each on its own AC voltage source: their capacitance
vt_c25 t_c25 0 dc 0 ac 1
xct_c25 t_c25 0 cap_cmim w={side(25)*1u} l={side(25)*1u}
vt_c50 t_c50 0 dc 0 ac 1
xct_c50 t_c50 0 cap_cmim w={side(50)*1u} l={side(50)*1u}
vt_c75 t_c75 0 dc 0 ac 1
xct_c75 t_c75 0 cap_cmim w={side(75)*1u} l={side(75)*1u}
vt_c100 t_c100 0 dc 0 ac 1
xct_c100 t_c100 0 cap_cmim w={side(100)*1u} l={side(100)*1u}

.save v(out_c0) v(out_c25) v(out_c50) v(out_c75) v(out_c100)
+ i(vt_c25) i(vt_c50) i(vt_c75) i(vt_c100)

.control
set num_threads=1
op
ac dec 100 1meg 20g
foreach c 25 50 75 100
  let cf_$c = mag(i(vt_c$c)) / (2 * pi * frequency) * 1e15
  meas ac cap_ff_c$c find cf_$c at=100meg
end
foreach c 0 25 50 75 100
  let out = v(out_c$c)
  settype voltage out
  write in_cap_c{$c}.raw frequency out
end
.endc
.end
