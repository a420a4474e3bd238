ulltia startup: settling from a supply ramp, and the state reached from opposite initial states
* architecture.md, Definitions (Start-up); design-review.md F13, F14. Six whole TIAs in one
* transient with uic, each on its own VDD and VSS sources with its own photodiode (photocurrent
* 20 uA from t = 0), LA first stage, IBIAS reference and RANGE drive; the bench sources at the
* supply level (PD bias, reference supply, LA supply, the wide range's RANGE drive) sit on a
* source that follows that TIA's VDD.
*   z*: every node at 0 (uic) with VSS at 0; VDD and the bench supply ramp 0 -> {vdd} in 1 us.
*   s*: every node at 0 (uic) with VDD and the bench supply held at 0 and VSS at -{vdd} from
*       t = 0 (.ic on the VSS node only, so no capacitor sees a step): the supply is up and every
*       inner node starts at it. This needs no inner net names, so it follows the cells as they
*       change; the kit's devices take their bulk from the cell ports and no cell uses the global
*       node, so only the potentials against VSS matter. With uic, every capacitor starts from these
*       node values (inner node to VSS: {vdd}; to VDD: 0). The deck checks that OUT's first
*       point lies in the upper half of the supply.
*   *hg: RANGE through 1 kohm to VSS; *wr: RANGE through 1 kohm to the supply; *op: RANGE left
*   open, no drive at all (its pull-down must make it high gain, F14).
* Voltages are taken against each TIA's own VSS; a final value is the mean over 7.9-8 us.
*   settle_us: from 95% of the supply (0.95 us) until OUT stays within 5 mV of its final value
*     (F13), the worst of zhg, zwr, zop; a case whose OUT still moves by more than 1 mV between
*     the means over 6.9-7 us and 7.9-8 us counts as unsettled: the whole span, 7.05 us.
*   state_err_mv: the largest difference of IN, OUTN (the core's output, net outn of the top
*     cell) and OUT between z and s of the same range case, over the three.
*   open_hg_mv (information): the largest difference of IN, OUTN and OUT between zop and zhg.
.param vdd=3.3
.csparam vsup={vdd}
.include ../cells/ulltia.spice
.include lib/pd.spice
.include lib/nwell.spice
.include lib/la.spice
.include lib/sources.spice

* --- zhg: from 0, RANGE through 1 kohm to VSS (high gain)
vdd_zhg vdd_zhg 0 pwl(0 0 1u {vdd})
vsp_zhg sup_zhg 0 pwl(0 0 1u {vdd})
vss_zhg vss_zhg 0 dc 0
iph_zhg sup_zhg a_zhg dc 20u
xpd_zhg a_zhg in_zhg sup_zhg ulltia_pd
xrd_zhg range_zhg vss_zhg ulltia_range_drive v0=0 v1=0
xib_zhg ibias_zhg sup_zhg ulltia_iref
xzhg in_zhg out_zhg range_zhg ibias_zhg vdd_zhg vss_zhg ulltia
xnwzhg in_zhg vss_zhg ulltia_nwell
xho_zhg out_zhg hold_zhg vss_zhg ulltia_la_hold
xla_zhg out_zhg hold_zhg lap_zhg lan_zhg sup_zhg vss_zhg ulltia_la

* --- zwr: from 0, RANGE through 1 kohm to the supply (wide range)
vdd_zwr vdd_zwr 0 pwl(0 0 1u {vdd})
vsp_zwr sup_zwr 0 pwl(0 0 1u {vdd})
vss_zwr vss_zwr 0 dc 0
iph_zwr sup_zwr a_zwr dc 20u
xpd_zwr a_zwr in_zwr sup_zwr ulltia_pd
xrd_zwr range_zwr sup_zwr ulltia_range_drive v0=0 v1=0
xib_zwr ibias_zwr sup_zwr ulltia_iref
xzwr in_zwr out_zwr range_zwr ibias_zwr vdd_zwr vss_zwr ulltia
xnwzwr in_zwr vss_zwr ulltia_nwell
xho_zwr out_zwr hold_zwr vss_zwr ulltia_la_hold
xla_zwr out_zwr hold_zwr lap_zwr lan_zwr sup_zwr vss_zwr ulltia_la

* --- zop: from 0, RANGE left open
vdd_zop vdd_zop 0 pwl(0 0 1u {vdd})
vsp_zop sup_zop 0 pwl(0 0 1u {vdd})
vss_zop vss_zop 0 dc 0
iph_zop sup_zop a_zop dc 20u
xpd_zop a_zop in_zop sup_zop ulltia_pd
xib_zop ibias_zop sup_zop ulltia_iref
xzop in_zop out_zop range_zop ibias_zop vdd_zop vss_zop ulltia
xnwzop in_zop vss_zop ulltia_nwell
xho_zop out_zop hold_zop vss_zop ulltia_la_hold
xla_zop out_zop hold_zop lap_zop lan_zop sup_zop vss_zop ulltia_la

* --- shg: from the supply, RANGE through 1 kohm to VSS (high gain)
vdd_shg vdd_shg 0 dc 0
vsp_shg sup_shg 0 dc 0
vss_shg vss_shg 0 dc {-vdd}
.ic v(vss_shg)={-vdd}
iph_shg sup_shg a_shg dc 20u
xpd_shg a_shg in_shg sup_shg ulltia_pd
xrd_shg range_shg vss_shg ulltia_range_drive v0=0 v1=0
xib_shg ibias_shg sup_shg ulltia_iref
xshg in_shg out_shg range_shg ibias_shg vdd_shg vss_shg ulltia
xnwshg in_shg vss_shg ulltia_nwell
xho_shg out_shg hold_shg vss_shg ulltia_la_hold
xla_shg out_shg hold_shg lap_shg lan_shg sup_shg vss_shg ulltia_la

* --- swr: from the supply, RANGE through 1 kohm to the supply (wide range)
vdd_swr vdd_swr 0 dc 0
vsp_swr sup_swr 0 dc 0
vss_swr vss_swr 0 dc {-vdd}
.ic v(vss_swr)={-vdd}
iph_swr sup_swr a_swr dc 20u
xpd_swr a_swr in_swr sup_swr ulltia_pd
xrd_swr range_swr sup_swr ulltia_range_drive v0=0 v1=0
xib_swr ibias_swr sup_swr ulltia_iref
xswr in_swr out_swr range_swr ibias_swr vdd_swr vss_swr ulltia
xnwswr in_swr vss_swr ulltia_nwell
xho_swr out_swr hold_swr vss_swr ulltia_la_hold
xla_swr out_swr hold_swr lap_swr lan_swr sup_swr vss_swr ulltia_la

* --- sop: from the supply, RANGE left open
vdd_sop vdd_sop 0 dc 0
vsp_sop sup_sop 0 dc 0
vss_sop vss_sop 0 dc {-vdd}
.ic v(vss_sop)={-vdd}
iph_sop sup_sop a_sop dc 20u
xpd_sop a_sop in_sop sup_sop ulltia_pd
xib_sop ibias_sop sup_sop ulltia_iref
xsop in_sop out_sop range_sop ibias_sop vdd_sop vss_sop ulltia
xnwsop in_sop vss_sop ulltia_nwell
xho_sop out_sop hold_sop vss_sop ulltia_la_hold
xla_sop out_sop hold_sop lap_sop lan_sop sup_sop vss_sop ulltia_la

.save v(in_zhg) v(out_zhg) v(xzhg.outn) v(vss_zhg) v(in_zwr) v(out_zwr) v(xzwr.outn) v(vss_zwr)
+ v(in_zop) v(out_zop) v(xzop.outn) v(vss_zop) v(in_shg) v(out_shg) v(xshg.outn) v(vss_shg)
+ v(in_swr) v(out_swr) v(xswr.outn) v(vss_swr) v(in_sop) v(out_sop) v(xsop.outn) v(vss_sop)

.control
set num_threads=1
tran 1n 8u 0 5n uic
* the s cases began with the supply up: OUT's first point is in the upper half of the supply
let ic_ok = 1
foreach c shg swr sop
  if v(out_$c)[0] - v(vss_$c)[0] < 0.5 * vsup
    let ic_ok = 0
  end
end
foreach c zhg zwr zop shg swr sop
* IN, OUTN and OUT against this TIA's VSS, and their final values
  let vo = v(out_$c) - v(vss_$c)
  let vi = v(in_$c) - v(vss_$c)
  let vn = v(x{$c}.outn) - v(vss_$c)
  meas tran fo_$c avg vo from=7.9u to=8u
  meas tran fi_$c avg vi from=7.9u to=8u
  meas tran fn_$c avg vn from=7.9u to=8u
  meas tran fo1_$c avg vo from=6.9u to=7u
end
* settling of the ramp cases: the last time OUT leaves the 5 mV band around its final value
let settle_us = 0
foreach c zhg zwr zop
  let eo = abs(v(out_$c) - v(vss_$c) - fo_$c)
  meas tran tl_$c when eo=5m cross=last
  let s = (tl_$c - 0.95u) * 1e6
  if abs(fo_$c - fo1_$c) > 1m
    let s = 7.05
  end
  if s > settle_us
    let settle_us = s
  end
end
* the state reached from 0 against the one reached from the supply, each range case
let state_err_mv = 0
foreach r hg wr op
  foreach q fi fo fn
    let d = 1e3 * abs({$q}_z$r - {$q}_s$r)
    if d > state_err_mv
      let state_err_mv = d
    end
  end
end
* RANGE left open against RANGE at 0, both from 0 (information, F14)
let open_hg_mv = 0
foreach q fi fo fn
  let d = 1e3 * abs({$q}_zop - {$q}_zhg)
  if d > open_hg_mv
    let open_hg_mv = d
  end
end
print settle_us
if ic_ok > 0.5
  print state_err_mv
else
  echo error: an s case did not begin with the supply up; no state_err_mv
end
print open_hg_mv
.endc
.end
