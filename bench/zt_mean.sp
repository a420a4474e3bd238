ulltia zt_mean: transimpedance at 100 MHz against the mean photocurrent, both ranges
* Information (gates nothing): how the gain holds as the mean photocurrent grows from 0 to 0.5 mA.
* The ac bench's two whole TIAs, xhg with RANGE at 0 (high gain) and xwr with RANGE at {vdd} (wide
* range), each with its own photodiode, LA first stage (on its own supply source, F9) and IBIAS
* reference. For each mean photocurrent, 0 20 50 100 200 300 400 500 uA (both sources altered in
* place, ac 1): an .op, then an .ac at 100 MHz alone; v(out) in ohm is Zt. Every .op is checked:
* the post (meas/opcheck.tcl) fails the run when any of them needed ngspice's transient-op
* fallback, which would leave the operating point wherever a short transient put it (F8;
* notes/tools.md). Prints hg_zt_dbohm_<uA> and wr_zt_dbohm_<uA> (20 log10 |Zt(100 MHz)|) for each
* mean, and writes zt_mean.dat (ngspice wrdata, names on the first line): the mean (uA), HG and WR
* Zt (dBohm), and HG and WR OUTN, the core's output, at the operating point (V; OUT itself sits
* behind the buffer's coupling capacitor and does not follow the mean).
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

.save v(out_hg) v(out_wr) v(xhg.outn) v(xwr.outn)

.control
set num_threads=1
* the table for the data file: a plot of its own, filled one mean at a time (values cross plots
* as control variables)
setplot new
set tab = $curplot
let iph_ua = vector(8)
let hg_zt_dbohm = vector(8)
let wr_zt_dbohm = vector(8)
let hg_outn_v = vector(8)
let wr_outn_v = vector(8)
let k = 0
foreach ua 0 20 50 100 200 300 400 500
  let idc = $ua * 1e-6
  alter @iph_hg[dc]=$&idc
  alter @iph_wr[dc]=$&idc
  op
  let vh = v(xhg.outn)
  let vw = v(xwr.outn)
  set vh = "$&vh"
  set vw = "$&vw"
  ac lin 1 100meg 100meg
  let zh = 20 * log10(mag(v(out_hg)))
  let zw = 20 * log10(mag(v(out_wr)))
  let hg_zt_dbohm_{$ua} = zh
  let wr_zt_dbohm_{$ua} = zw
  print hg_zt_dbohm_{$ua}
  print wr_zt_dbohm_{$ua}
  set zh = "$&zh"
  set zw = "$&zw"
  setplot $tab
  let iph_ua[k] = $ua
  let hg_zt_dbohm[k] = $zh
  let wr_zt_dbohm[k] = $zw
  let hg_outn_v[k] = $vh
  let wr_outn_v[k] = $vw
  let k = k + 1
end
setplot $tab
set wr_singlescale
set wr_vecnames
wrdata zt_mean.dat hg_zt_dbohm wr_zt_dbohm hg_outn_v wr_outn_v
.endc
.end
