* ulltia core bench: the core with the photodiode at IN and its next stage, the buffer, at OUTN
*
* architecture.md, bench table (core) and design-review.md F3, F4, F6, F11. Built from the leaves so
* that test currents can reach IN and OUTN. Two chains per range:
*   *_h / *_w : photodiode at IN, AC photocurrent -> Zt(OUTN); a test current into OUTN -> the
*               impedance at OUTN, whose -3 dB point is OUTN's pole R_out C_N (F3);
*   *_zh/*_zw : no photodiode, the AC test current straight into IN -> the TIA's own Z_in (F4).
* Prints (information, not locked rows):
*   outn_pole_ghz, zin_100m_ohm, zin_2g5_ohm, zt_outn_ratio (HG) and the same with wr_ (WR);
*   core_bw_ghz (and wr_): the core's -3 dB point, photocurrent to OUTN (photodiode, IN, P and
*   OUTN poles together), with the buffer as its load;
*   buf_gain, buf_bw_ghz (and wr_): the buffer's gain OUT/OUTN at 100 MHz and its -3 dB point, with
*   the LA stage as its load (F2);
*   zt_outn_ratio = |Zt(OUTN)| at 100 MHz over |Z(OUTN)| at 1 MHz (R_N in parallel with the
*   cascodes' output resistance), which the plan puts at 0.85-0.9 (F6);
*   (the DC plan and the devices' saturation margins are bench/core_op.sp's: device probes need
*   the schematic netlist, and this bench runs on the extracted core).
* The post fails the run when ngspice reached the operating point by its transient fallback (F8).

.param vdd=3.3
.include ../cells/ulltia_core.spice
.include ../cells/ulltia_buffer.spice
.include ../cells/ulltia_bias.spice
.include ../cells/ulltia_range.spice
.include lib/pd.spice
.include lib/nwell.spice
.include lib/la.spice
.include lib/sources.spice

vdd vdd 0 {vdd}
* the photodiode bias, the LA stage's and the reference's own supplies
vpd pdk 0 {vdd}
vla vla 0 {vdd}
vref vref 0 {vdd}

* --- HG chain with the photodiode
iph_h pdk a_h dc 20u ac 0
xpd_h a_h in_h pdk ulltia_pd
xcore_h in_h in_h outn_h rng_h rngb_h vbf_h vdd 0 ulltia_core
xnwcore_h in_h 0 ulltia_nwell
xbuf_h outn_h out_h rngb_h ibn_h ics_h vdd 0 ulltia_buffer
xbias_h ib_h ibn_h ics_h vbf_h vdd 0 ulltia_bias
xrange_h rng_h rngb_h vdd 0 ulltia_range
xiref_h ib_h vref ulltia_iref
xrd_h rng_h 0 ulltia_range_drive v0=0 v1=0
xla_h out_h hold_h lap_h lan_h vla 0 ulltia_la
xhold_h out_h hold_h 0 ulltia_la_hold
iout_h 0 outn_h dc 0 ac 0

* --- WR chain with the photodiode
iph_w pdk a_w dc 20u ac 0
xpd_w a_w in_w pdk ulltia_pd
xcore_w in_w in_w outn_w rng_w rngb_w vbf_w vdd 0 ulltia_core
xnwcore_w in_w 0 ulltia_nwell
xbuf_w outn_w out_w rngb_w ibn_w ics_w vdd 0 ulltia_buffer
xbias_w ib_w ibn_w ics_w vbf_w vdd 0 ulltia_bias
xrange_w rng_w rngb_w vdd 0 ulltia_range
xiref_w ib_w vref ulltia_iref
xrd_w rng_w 0 ulltia_range_drive v0={vdd} v1={vdd}
xla_w out_w hold_w lap_w lan_w vla 0 ulltia_la
xhold_w out_w hold_w 0 ulltia_la_hold
iout_w 0 outn_w dc 0 ac 0

* --- Z_in chains: the 20 uA mean and the AC test current straight into IN, no photodiode
iz_h pdk in_zh dc 20u ac 0
xcore_zh in_zh in_zh outn_zh rng_zh rngb_zh vbf_zh vdd 0 ulltia_core
xnwcore_zh in_zh 0 ulltia_nwell
xbuf_zh outn_zh out_zh rngb_zh ibn_zh ics_zh vdd 0 ulltia_buffer
xbias_zh ib_zh ibn_zh ics_zh vbf_zh vdd 0 ulltia_bias
xrange_zh rng_zh rngb_zh vdd 0 ulltia_range
xiref_zh ib_zh vref ulltia_iref
xrd_zh rng_zh 0 ulltia_range_drive v0=0 v1=0
xla_zh out_zh hold_zh lap_zh lan_zh vla 0 ulltia_la
xhold_zh out_zh hold_zh 0 ulltia_la_hold

iz_w pdk in_zw dc 20u ac 0
xcore_zw in_zw in_zw outn_zw rng_zw rngb_zw vbf_zw vdd 0 ulltia_core
xnwcore_zw in_zw 0 ulltia_nwell
xbuf_zw outn_zw out_zw rngb_zw ibn_zw ics_zw vdd 0 ulltia_buffer
xbias_zw ib_zw ibn_zw ics_zw vbf_zw vdd 0 ulltia_bias
xrange_zw rng_zw rngb_zw vdd 0 ulltia_range
xiref_zw ib_zw vref ulltia_iref
xrd_zw rng_zw 0 ulltia_range_drive v0={vdd} v1={vdd}
xla_zw out_zw hold_zw lap_zw lan_zw vla 0 ulltia_la
xhold_zw out_zw hold_zw 0 ulltia_la_hold

.control
op
* Run 1: photocurrent into the PD chains, test current into IN of the Z_in chains.
alter @iph_h[acmag] = 1
alter @iph_w[acmag] = 1
alter @iz_h[acmag] = 1
alter @iz_w[acmag] = 1
ac dec 40 1meg 20g
let zt_h = mag(v(outn_h))
let zt_w = mag(v(outn_w))
let zi_h = mag(v(in_zh))
let zi_w = mag(v(in_zw))
meas ac zt100_h find zt_h at=100meg
meas ac zt100_w find zt_w at=100meg
* the core's own -3 dB point, photocurrent to OUTN, with the buffer as its load
let ztl_h = zt100_h / sqrt(2)
let ztl_w = zt100_w / sqrt(2)
meas ac core_bw when zt_h = ztl_h fall=1
meas ac wr_core_bw when zt_w = ztl_w fall=1
let core_bw_ghz = core_bw / 1e9
let wr_core_bw_ghz = wr_core_bw / 1e9
print core_bw_ghz wr_core_bw_ghz
meas ac zin_100m_ohm find zi_h at=100meg
meas ac zin_2g5_ohm find zi_h at=2.5g
meas ac wr_zin_100m_ohm find zi_w at=100meg
meas ac wr_zin_2g5_ohm find zi_w at=2.5g
* the buffer's own response, OUT over its input OUTN, with the LA stage as its load (F2)
let bf_h = mag(v(out_h) / v(outn_h))
let bf_w = mag(v(out_w) / v(outn_w))
meas ac buf_gain find bf_h at=100meg
meas ac wr_buf_gain find bf_w at=100meg
let bl_h = buf_gain / sqrt(2)
let bl_w = wr_buf_gain / sqrt(2)
meas ac buf_bw when bf_h = bl_h fall=1
meas ac wr_buf_bw when bf_w = bl_w fall=1
let buf_bw_ghz = buf_bw / 1e9
let wr_buf_bw_ghz = wr_buf_bw / 1e9
print buf_bw_ghz wr_buf_bw_ghz
* keep run 1's figures for the ratios below (a meas lives in its own plot)
set zt100h = "$&zt100_h"
set zt100w = "$&zt100_w"

* Run 2: test current into OUTN of the PD chains alone.
alter @iph_h[acmag] = 0
alter @iph_w[acmag] = 0
alter @iz_h[acmag] = 0
alter @iz_w[acmag] = 0
alter @iout_h[acmag] = 1
alter @iout_w[acmag] = 1
ac dec 40 1meg 20g
let zo_h = mag(v(outn_h))
let zo_w = mag(v(outn_w))
meas ac zo1m_h find zo_h at=1meg
meas ac zo1m_w find zo_w at=1meg
let zo3_h = zo1m_h / sqrt(2)
let zo3_w = zo1m_w / sqrt(2)
meas ac pole_h when zo_h = zo3_h fall=1
meas ac pole_w when zo_w = zo3_w fall=1
let outn_pole_ghz = pole_h / 1e9
let wr_outn_pole_ghz = pole_w / 1e9
let zt_outn_ratio = $zt100h / zo1m_h
let wr_zt_outn_ratio = $zt100w / zo1m_w
print outn_pole_ghz wr_outn_pole_ghz zt_outn_ratio wr_zt_outn_ratio
.endc
