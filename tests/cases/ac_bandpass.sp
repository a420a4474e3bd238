* Ideal band-pass responses with closed forms, for the tests of meas/ac.tcl's low corner
*
* out_hg: one high-pass section (500 kHz) times two real poles (2 GHz, 3 GHz), inverting, 60 dBohm
*   in band: Zt = -R1 gm R2 (s/wl) / ((1 + s/wl) (1 + s R1 C1) (1 + s R2 C2)); low corner 500 kHz
*   (its small shift by the poles and by Zt(100 MHz) is taken from the closed form in the test).
* out_wr: two high-pass sections (300 kHz, 600 kHz, as the output coupling and Mf's gate filter)
*   times one pole (4 GHz), inverting, 60 dBohm in band; low corner where
*   (x1^2 / (1 + x1^2)) (x2^2 / (1 + x2^2)) falls 3 dB under its value at 100 MHz.
* Swept as bench/ac.sp sweeps: 10 kHz to 20 GHz, 100 points a decade. The photocurrent sources have
* `ac 1`, so v(out_*) is Zt in ohm. Each section is driven by an ideal buffer (e*), so that none
* loads another.

* --- HG
iph1 0 a dc 0 ac 1
r1 a 0 1k
* 1/(2 pi 2 GHz 1 kohm)
c1 a 0 79.57747154594768f
e1 a1 0 a 0 1
* high pass: 1/(2 pi 500 kHz 1 kohm)
chp1 a1 b 318.3098861837907p
rhp1 b 0 1k
* gm v(b) flows out of out_hg: inverting
g1 out_hg 0 b 0 1m
r2 out_hg 0 1k
* 1/(2 pi 3 GHz 1 kohm)
c2 out_hg 0 53.05164769729845f

* --- WR
iph2 0 p dc 0 ac 1
r3 p 0 1k
e2 p1 0 p 0 1
* high pass: 1/(2 pi 300 kHz 1 kohm)
chp2 p1 q 530.5164769729845p
rhp2 q 0 1k
e3 q1 0 q 0 1
* high pass: 1/(2 pi 600 kHz 1 kohm)
chp3 q1 r 265.25823848649224p
rhp3 r 0 1k
g2 out_wr 0 r 0 1m
r4 out_wr 0 1k
* 1/(2 pi 4 GHz 1 kohm)
c4 out_wr 0 39.78873577297384f

.control
set num_threads=1
op
ac dec 100 10k 20g
let out = v(out_hg)
write ac_hg.raw frequency out
let out = v(out_wr)
write ac_wr.raw frequency out
.endc
.end
