* ulltia operating point: the DC plan and every core, buffer and bias device's saturation margin
*
* architecture.md, DC plan; design-review.md F6, F11, L3, L6. The core with the photodiode at IN
* and its next stage, the buffer, at OUTN, in each range (chains _h, HG, and _w, WR), built from
* the leaves as bench/core.sp builds them. One operating point (.op); the post fails the run when
* ngspice reached it by its transient fallback (F8). Prints, per range (hg_, wr_):
*   v_in v_gn v_gp v_outn v_p v_vbf v_sf v_csg v_out  node voltages (V)
*   i_cs_ua i_mf_ua                                   the CS's (sum of its five units) and Mf's
*                                                     drain currents (uA)
*   sat_{h,w}_{core,buf}_DEVICE_mv                   V_DS - V_DS,sat (mV; PSP gives both as
*                                                     magnitudes) of M_N, Mf, Mf's replica, MBN,
*                                                     M_P, MBP, the follower, its sink, CS unit 1
*                                                     and the cascode
*   sat_{h,w}_bias_DEVICE_mv                         the same of every transistor of ulltia_bias
*   sat_{h,w}_buf_{xmnb,xmcsr,xmcb}_mv               and of the replicas in ulltia_buffer
*                                                     (a diode's V_DS is its V_GS, so its margin
*                                                     is V_GS - V_DS,sat, about its threshold)
*   hg_bias_sat_mv wr_bias_sat_mv                    the least of the bias margins, per range
* Device probes (@n.x...[ids]) name the schematic's instances, so this bench runs on the schematic
* netlist (signoff/ulltia_dc.toml lists no layout). The extracted core is a capacitance-only
* extraction of the same devices (LVS-matched), so its operating point is the schematic's.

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
iph_h pdk a_h dc 20u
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

* --- WR chain with the photodiode
iph_w pdk a_w dc 20u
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

.control
op
* DC plan, HG then WR (volts)
let hg_v_in = v(in_h)
let hg_v_gn = v(xcore_h.gn)
let hg_v_gp = v(xcore_h.gp)
let hg_v_outn = v(outn_h)
let hg_v_p = v(xcore_h.p)
let hg_v_vbf = v(vbf_h)
let hg_v_out = v(out_h)
let hg_i_mf_ua = @n.xcore_h.xmf.nsg13_hv_nmos[ids] * 1e6
let hg_v_sf = v(xbuf_h.s)
let hg_v_csg = v(xbuf_h.g)
* the CS is five instances (xmcs1-5): its current is their sum
let hg_i_cs_ua = (@n.xbuf_h.xmcs1.nsg13_hv_nmos[ids] + @n.xbuf_h.xmcs2.nsg13_hv_nmos[ids] + @n.xbuf_h.xmcs3.nsg13_hv_nmos[ids] + @n.xbuf_h.xmcs4.nsg13_hv_nmos[ids] + @n.xbuf_h.xmcs5.nsg13_hv_nmos[ids]) * 1e6
let wr_v_in = v(in_w)
let wr_v_gn = v(xcore_w.gn)
let wr_v_gp = v(xcore_w.gp)
let wr_v_outn = v(outn_w)
let wr_v_p = v(xcore_w.p)
let wr_v_vbf = v(vbf_w)
let wr_v_out = v(out_w)
let wr_i_mf_ua = @n.xcore_w.xmf.nsg13_hv_nmos[ids] * 1e6
let wr_v_sf = v(xbuf_w.s)
let wr_v_csg = v(xbuf_w.g)
let wr_i_cs_ua = (@n.xbuf_w.xmcs1.nsg13_hv_nmos[ids] + @n.xbuf_w.xmcs2.nsg13_hv_nmos[ids] + @n.xbuf_w.xmcs3.nsg13_hv_nmos[ids] + @n.xbuf_w.xmcs4.nsg13_hv_nmos[ids] + @n.xbuf_w.xmcs5.nsg13_hv_nmos[ids]) * 1e6
print hg_v_in hg_v_gn hg_v_gp hg_v_outn hg_v_p hg_v_vbf hg_v_sf hg_v_csg hg_v_out hg_i_cs_ua hg_i_mf_ua
print wr_v_in wr_v_gn wr_v_gp wr_v_outn wr_v_p wr_v_vbf wr_v_sf wr_v_csg wr_v_out wr_i_cs_ua wr_i_mf_ua
* saturation margins, V_DS - V_DS,sat in mV (PSP gives both as magnitudes), of every device in
* the signal path (the range switches work in triode) and of ulltia_bias
foreach r h w
  foreach d xmn xmf xmfr xmbn
    let m = (@n.xcore_{$r}.{$d}.nsg13_hv_nmos[vds] - @n.xcore_{$r}.{$d}.nsg13_hv_nmos[vdss]) * 1000
    echo "sat_{$r}_core_{$d}_mv = $&m"
  end
  foreach d xmp xmbp
    let m = (@n.xcore_{$r}.{$d}.nsg13_hv_pmos[vds] - @n.xcore_{$r}.{$d}.nsg13_hv_pmos[vdss]) * 1000
    echo "sat_{$r}_core_{$d}_mv = $&m"
  end
  foreach d xmsf xmsk xmcs1 xmcc
    let m = (@n.xbuf_{$r}.{$d}.nsg13_hv_nmos[vds] - @n.xbuf_{$r}.{$d}.nsg13_hv_nmos[vdss]) * 1000
    echo "sat_{$r}_buf_{$d}_mv = $&m"
  end
* the bias chain: ulltia_bias's mirrors and legs, and the replicas in ulltia_buffer; the least
* starts from the first device's own margin, so that a failed probe leaves no figure
  let least = (@n.xbias_{$r}.xmn0.nsg13_hv_nmos[vds] - @n.xbias_{$r}.xmn0.nsg13_hv_nmos[vdss]) * 1000
  foreach d xmn0 xmn1
    let m = (@n.xbias_{$r}.{$d}.nsg13_hv_nmos[vds] - @n.xbias_{$r}.{$d}.nsg13_hv_nmos[vdss]) * 1000
    echo "sat_{$r}_bias_{$d}_mv = $&m"
    if m < least
      let least = m
    end
  end
  foreach d xmp0 xmp1 xmp2 xmp4
    let m = (@n.xbias_{$r}.{$d}.nsg13_hv_pmos[vds] - @n.xbias_{$r}.{$d}.nsg13_hv_pmos[vdss]) * 1000
    echo "sat_{$r}_bias_{$d}_mv = $&m"
    if m < least
      let least = m
    end
  end
  foreach d xmnb xmcsr xmcb
    let m = (@n.xbuf_{$r}.{$d}.nsg13_hv_nmos[vds] - @n.xbuf_{$r}.{$d}.nsg13_hv_nmos[vdss]) * 1000
    echo "sat_{$r}_buf_{$d}_mv = $&m"
    if m < least
      let least = m
    end
  end
  let least_{$r} = least
end
* every dc path's current (uA), for the layout's wire and via sizes
foreach r h w
  foreach d xmn xmf xmfr xmbn xswp
    let i = abs(@n.xcore_{$r}.{$d}.nsg13_hv_nmos[ids]) * 1e6
    echo "i_{$r}_core_{$d}_ua = $&i"
  end
  foreach d xmp xmbp xswn
    let i = abs(@n.xcore_{$r}.{$d}.nsg13_hv_pmos[ids]) * 1e6
    echo "i_{$r}_core_{$d}_ua = $&i"
  end
  foreach d xmsf xmsk xmnb xmcsr xmcs1 xmcc
    let i = abs(@n.xbuf_{$r}.{$d}.nsg13_hv_nmos[ids]) * 1e6
    echo "i_{$r}_buf_{$d}_ua = $&i"
  end
  let i = abs(@n.xbuf_{$r}.xmsw.nsg13_hv_pmos[ids]) * 1e6
  echo "i_{$r}_buf_xmsw_ua = $&i"
  foreach d xmn0 xmn1
    let i = abs(@n.xbias_{$r}.{$d}.nsg13_hv_nmos[ids]) * 1e6
    echo "i_{$r}_bias_{$d}_ua = $&i"
  end
  foreach d xmp0 xmp1 xmp2 xmp4
    let i = abs(@n.xbias_{$r}.{$d}.nsg13_hv_pmos[ids]) * 1e6
    echo "i_{$r}_bias_{$d}_ua = $&i"
  end
end
let hg_bias_sat_mv = least_h
let wr_bias_sat_mv = least_w
print hg_bias_sat_mv wr_bias_sat_mv
.endc
.end
