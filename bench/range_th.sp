ulltia range_th: the RANGE pin's logic threshold
* Information (gates nothing): the level at which the RANGE pin's inverter (cells/ulltia_range.spice)
* switches, for the datasheet's pin table (design-review.md, the smaller findings after L9: RANGE's
* logic levels). One whole TIA as in the ac bench (photodiode at its 20 uA mean, LA first stage on
* its own supply, IBIAS reference), its RANGE pin driven from a DC source through the bench's
* 1 kohm. A DC sweep of that level from 0 to {vdd} in steps of {vdd}/1000; the threshold is the RANGE pin's
* voltage where RANGEB (the inverter's output, the top cell's net) crosses {vdd}/2 (falling), and
* the pull-down's current at RANGE = {vdd} is the current that a driver must source.
* Prints th_v (V) and ipd_ua (uA), or an ngspice error (a failed meas) and no figure.
.param vdd=3.3
.include ../cells/ulltia.spice
.include lib/pd.spice
.include lib/nwell.spice
.include lib/la.spice
.include lib/sources.spice

* bench supplies (none of them is the IP's): PD bias, reference, LA stage
vpd  kpd  0 {vdd}
vref vref 0 {vdd}
vla  vla  0 {vdd}

vdd vdd 0 {vdd}
iph kpd a dc 20u
xpd a in kpd ulltia_pd
xib ibias vref ulltia_iref
xtia in out range ibias vdd 0 ulltia
xnwtia in 0 ulltia_nwell
xho out hold 0 ulltia_la_hold
xla out hold lap lan vla 0 ulltia_la
* the RANGE drive: a DC level through 1 kohm, as bench/lib/sources.spice's ulltia_range_drive; the
* level is {vdd} times the swept fraction (a DC sweep takes no parameter as its end)
vfrac frac 0 dc 0
bdrv drv 0 v = v(frac) * {vdd}
rrng drv range 1k

.control
set num_threads=1
dc vfrac 0 1 1m
let half = v(drv)[length(v(drv)) - 1] / 2
meas dc th_v find v(range) when v(xtia.rangeb) = half fall=1
let ipd = (v(drv) - v(range)) / 1k
meas dc ipd_a find ipd at=1
let ipd_ua = ipd_a * 1e6
print th_v ipd_ua
.endc
.end
