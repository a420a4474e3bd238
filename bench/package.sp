ulltia package: bond wires on the supply, against an ideal supply, both ranges
.param vdd=3.3
.param lbond=1n rbond=0.3
.include ../cells/ulltia.spice
.include lib/pd.spice
.include lib/nwell.spice
.include lib/la.spice
.include lib/sources.spice

* board supplies, quiet: pd bias, reference, la stages
vpd  kpd  0 {vdd}
vref vref 0 {vdd}
vla  vla  0 {vdd}

* bond wire, one on each supply pin
.subckt ulltia_bond PIN BOARD
lb BOARD mid {lbond}
rb mid PIN {rbond}
.ends ulltia_bond

* high gain, ideal supply
vdd_hi vdd_hi 0 {vdd}
iph_hi kpd a_hi dc 20u ac 1
xpd_hi a_hi in_hi kpd ulltia_pd
xrd_hi range_hi 0 ulltia_range_drive v0=0 v1=0
xib_hi ibias_hi vref ulltia_iref
xhi in_hi out_hi range_hi ibias_hi vdd_hi 0 ulltia
xnw_hi in_hi 0 ulltia_nwell
xho_hi out_hi hold_hi 0 ulltia_la_hold
xla_hi out_hi hold_hi lap_hi lan_hi vla 0 ulltia_la

* high gain, bonded
vdd_hp bd_hp 0 {vdd}
xbd_hp vdd_hp bd_hp ulltia_bond
xbs_hp vss_hp 0 ulltia_bond
iph_hp kpd a_hp dc 20u ac 1
xpd_hp a_hp in_hp kpd ulltia_pd
xrd_hp range_hp 0 ulltia_range_drive v0=0 v1=0
xib_hp ibias_hp vref ulltia_iref
xhp in_hp out_hp range_hp ibias_hp vdd_hp vss_hp ulltia
xnw_hp in_hp vss_hp ulltia_nwell
xho_hp out_hp hold_hp 0 ulltia_la_hold
xla_hp out_hp hold_hp lap_hp lan_hp vla 0 ulltia_la

* wide range, ideal supply
vdd_wi vdd_wi 0 {vdd}
iph_wi kpd a_wi dc 20u ac 1
xpd_wi a_wi in_wi kpd ulltia_pd
xrd_wi range_wi 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_wi ibias_wi vref ulltia_iref
xwi in_wi out_wi range_wi ibias_wi vdd_wi 0 ulltia
xnw_wi in_wi 0 ulltia_nwell
xho_wi out_wi hold_wi 0 ulltia_la_hold
xla_wi out_wi hold_wi lap_wi lan_wi vla 0 ulltia_la

* wide range, bonded
vdd_wp bd_wp 0 {vdd}
xbd_wp vdd_wp bd_wp ulltia_bond
xbs_wp vss_wp 0 ulltia_bond
iph_wp kpd a_wp dc 20u ac 1
xpd_wp a_wp in_wp kpd ulltia_pd
xrd_wp range_wp 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_wp ibias_wp vref ulltia_iref
xwp in_wp out_wp range_wp ibias_wp vdd_wp vss_wp ulltia
xnw_wp in_wp vss_wp ulltia_nwell
xho_wp out_wp hold_wp 0 ulltia_la_hold
xla_wp out_wp hold_wp lap_wp lan_wp vla 0 ulltia_la

* supply impedance at the pins, bonded, wide range: 1 A ac from VSS into VDD
vdd_z bd_z 0 {vdd}
xbd_z vdd_z bd_z ulltia_bond
xbs_z vss_z 0 ulltia_bond
iz vss_z vdd_z dc 0 ac 1
iph_z kpd a_z dc 20u
xpd_z a_z in_z kpd ulltia_pd
xrd_z range_z 0 ulltia_range_drive v0={vdd} v1={vdd}
xib_z ibias_z vref ulltia_iref
xz in_z out_z range_z ibias_z vdd_z vss_z ulltia
xnw_z in_z vss_z ulltia_nwell
xho_z out_z hold_z 0 ulltia_la_hold
xla_z out_z hold_z lap_z lan_z vla 0 ulltia_la

.save v(out_hi) v(out_hp) v(out_wi) v(out_wp) v(vdd_z) v(vss_z)

.control
set num_threads=1
op
ac dec 50 1meg 20g
foreach c hi hp wi wp
  let out = v(out_{$c})
  settype voltage out
  write pkg_{$c}.raw frequency out
end
let out = v(vdd_z) - v(vss_z)
settype voltage out
write pkg_z.raw frequency out
.endc
.end
