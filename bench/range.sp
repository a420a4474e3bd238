ulltia range: the RANGE pin's logic threshold, the range cell alone
* The range cell with the switch gates it drives (the core's and the buffer's pmos shunt switches on
* RANGEB, the core's nmos switch on RANGE), its RANGE pin driven from a DC level through the bench's
* 1 kohm. The level is swept from 0 to {vdd} in steps of {vdd}/1000; the threshold is the RANGE
* pin's voltage where RANGEB crosses {vdd}/2 (falling), and the pull-down's current at RANGE = {vdd}
* is the current that a driver must source. Prints th_v (V) and ipd_ua (uA).
.param vdd=3.3
.include ../cells/ulltia_range.spice

vdd vdd 0 {vdd}
xrange range rangeb vdd 0 ulltia_range

* switch gates
xswn vdd rangeb vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmsw vdd rangeb vdd vdd sg13_hv_pmos w=24u l=0.4u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xswp 0 range 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the drive: {vdd} times the swept fraction, through 1 kohm (a DC sweep takes no parameter as its end)
vfrac frac 0 dc 0
bdrv drv 0 v = v(frac) * {vdd}
rrng drv range 1k

.control
op
dc vfrac 0 1 1m
let half = v(drv)[length(v(drv)) - 1] / 2
meas dc th_v find v(range) when v(rangeb) = half fall=1
let ipd = (v(drv) - v(range)) / 1k * 1e6
meas dc ipd_ua find ipd at=1
.endc
.end
