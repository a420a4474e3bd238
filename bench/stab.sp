* ulltia stability bench: loop gain of the regulated-cascode loop, probed between IN and BG
*
* architecture.md, bench table (stab), Definitions (Loop) and design-review.md F4, F5. The bench
* builds its own top from the leaves (the top cell joins BG to IN with one wire) and breaks that
* wire with a double-injection probe (R. D. Middlebrook, 1975; the same return ratio as S. Tian's
* probe):
*   vx   0 V, from IN (the loop's output: the CG sources) to the junction j
*   vy   the injected voltage, from j to BG (the loop's input: the booster gates), v(BG) = v(j) + V
*   ij   the injected current, into j
* Run V (vy ac 1): T_v = -v(IN) / v(BG).
* Run I (ij ac 1): T_i = (current from j into IN) / (current from j into BG) = i(vx) / i(vy).
* Return ratio T = (T_v T_i - 1) / (T_v + T_i + 2), 1 MHz to 100 GHz. The photodiode sits at IN and
* the buffer with its LA load at OUTN, as in use. The deck writes T of each range (stab_hg.raw,
* stab_wr.raw, vectors t_hg / t_wr); meas/stab.tcl prints the worst phase margin over every unity
* crossing (no crossing: no figure, and the row fails), |T| at 1 MHz and the crossovers, and fails
* the run on ngspice's transient-op fallback (F8).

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
vpd pdk 0 {vdd}
vla vla 0 {vdd}
vref vref 0 {vdd}

* --- HG
iph_h pdk a_h dc 20u
xpd_h a_h in_h pdk ulltia_pd
vx_h in_h j_h dc 0
vy_h bg_h j_h dc 0 ac 0
ij_h 0 j_h dc 0 ac 0
xcore_h in_h bg_h outn_h rng_h rngb_h vbf_h vdd 0 ulltia_core
xnwcore_h in_h 0 ulltia_nwell
xbuf_h outn_h out_h rngb_h ibn_h ics_h vdd 0 ulltia_buffer
xbias_h ib_h ibn_h ics_h vbf_h vdd 0 ulltia_bias
xrange_h rng_h rngb_h vdd 0 ulltia_range
xiref_h ib_h vref ulltia_iref
xrd_h rng_h 0 ulltia_range_drive v0=0 v1=0
xla_h out_h hold_h lap_h lan_h vla 0 ulltia_la
xhold_h out_h hold_h 0 ulltia_la_hold

* --- WR
iph_w pdk a_w dc 20u
xpd_w a_w in_w pdk ulltia_pd
vx_w in_w j_w dc 0
vy_w bg_w j_w dc 0 ac 0
ij_w 0 j_w dc 0 ac 0
xcore_w in_w bg_w outn_w rng_w rngb_w vbf_w vdd 0 ulltia_core
xnwcore_w in_w 0 ulltia_nwell
xbuf_w outn_w out_w rngb_w ibn_w ics_w vdd 0 ulltia_buffer
xbias_w ib_w ibn_w ics_w vbf_w vdd 0 ulltia_bias
xrange_w rng_w rngb_w vdd 0 ulltia_range
xiref_w ib_w vref ulltia_iref
xrd_w rng_w 0 ulltia_range_drive v0={vdd} v1={vdd}
xla_w out_w hold_w lap_w lan_w vla 0 ulltia_la
xhold_w out_w hold_w 0 ulltia_la_hold

.control
save v(in_h) v(bg_h) i(vx_h) i(vy_h) v(in_w) v(bg_w) i(vx_w) i(vy_w)
op
* Run V: voltage injection in both ranges (the two loops are separate circuits).
alter @vy_h[acmag] = 1
alter @vy_w[acmag] = 1
ac dec 40 1meg 100g
let tv_h = -v(in_h) / v(bg_h)
let tv_w = -v(in_w) / v(bg_w)
set runv = $curplot
* Run I: current injection.
alter @vy_h[acmag] = 0
alter @vy_w[acmag] = 0
alter @ij_h[acmag] = 1
alter @ij_w[acmag] = 1
ac dec 40 1meg 100g
let ti_h = i(vx_h) / i(vy_h)
let ti_w = i(vx_w) / i(vy_w)
let tv_h = {$runv}.tv_h
let tv_w = {$runv}.tv_w
let t_hg = (tv_h * ti_h - 1) / (tv_h + ti_h + 2)
let t_wr = (tv_w * ti_w - 1) / (tv_w + ti_w + 2)
write stab_hg.raw t_hg
write stab_wr.raw t_wr
.endc
