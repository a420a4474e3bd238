* An ideal limiting-amplifier window and two OUT levels, for the tests of meas/window.tcl
*
* gain(vcm) is piecewise linear (V/V): 0 below 1 V, rising to 4 at 2 V, flat to 3 V, falling to 0
* at 3.5 V. Its 1 dB edges are crossings of 4 x 10^(-1/20) = 3.5650 V/V:
*   win_lo = 1 + 3.5650/4 = 1.89125 V, win_hi = 3 + 0.5 (1 - 3.5650/4) = 3.05437 V
* (asymmetric: the slopes differ). The sweep runs 0 to 4.8 V (VDD + 1.5 V at 3.3 V).
* OUT, time-weighted over the last 20 ns (40-60 ns):
*   hg: 2.5 V, a ramp to 3.5 V over 40-50 ns, then 3.5 V: mean 3.25 V (above the window);
*   wr: 1 V to 30 ns, a ramp to 2.2 V at 45 ns, then 2.2 V: mean (2.0 x 5 + 2.2 x 15)/20 = 2.15 V.
* The tests change the sweep's end to put an edge beyond it.

vcm cm 0 dc 0
bgain g 0 v = pwl(v(cm), 0,0, 1,0, 2,4, 3,4, 3.5,0, 4.8,0)
rg g 0 1k
vohg ohg 0 pwl(0 2.5 40n 2.5 50n 3.5 60n 3.5)
vowr owr 0 pwl(0 1.0 30n 1.0 45n 2.2 60n 2.2)

.control
set num_threads=1
dc vcm 0 4.8 0.01
let gain = v(g)
write window.raw gain
tran 0.1n 60n
let out = v(ohg)
write vout_hg.raw time out
let out = v(owr)
write vout_wr.raw time out
.endc
.end
