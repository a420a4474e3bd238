* Ideal responses with closed forms, for the tests of meas/ac.tcl and meas/raw.tcl
*
* out_hg: two real poles, inverting, 60 dBohm at low frequency:
*   Zt = -R1 gm R2 / ((1 + s R1 C1) (1 + s R2 C2)), poles 2 GHz (R1 C1) and 3 GHz (R2 C2).
* out_wr: a resonant pair, inverting, 60 dBohm at low frequency:
*   Zt = -R0 / (1 + s Rs Cs + s^2 Ls Cs), f0 = 3 GHz, Q = sqrt(Ls/Cs)/Rs = 1.5.
* The photocurrent sources have `ac 1`, so v(out_*) is Zt in ohm, as on the ac bench.

iph1 0 a dc 0 ac 1
r1 a 0 1k
* 1/(2 pi 2 GHz 1 kohm)
c1 a 0 79.57747154594768f
* gm v(a) flows out of out_hg: inverting
g1 out_hg 0 a 0 1m
r2 out_hg 0 1k
* 1/(2 pi 3 GHz 1 kohm)
c2 out_hg 0 53.05164769729845f

iph2 0 b dc 0 ac 1
r0 b 0 1k
e1 x 0 b 0 -1
* Ls = 1/((2 pi 3 GHz)^2 Cs), Rs = sqrt(Ls/Cs)/1.5
rs x y 353.677651315323
ls y out_wr 28.14477323398272n
cs out_wr 0 100f

.control
set num_threads=1
op
ac dec 50 1meg 20g
let out = v(out_hg)
write ac_hg.raw frequency out
let out = v(out_wr)
write ac_wr.raw frequency out
* Two plots in one file: the AC sweep (complex) and the operating point (real).
write two_plots.raw v(out_hg) op1.v(a)
set filetype=ascii
write ac_wr_ascii.raw frequency out
write two_plots_ascii.raw v(out_hg) op1.v(a)
.endc
.end
