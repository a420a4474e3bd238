* Ideal responses with closed forms, for the tests of meas/package.tcl
*
* Written as bench/package.sp writes them: pkg_hi.raw, pkg_hp.raw, pkg_wi.raw, pkg_wp.raw and
* pkg_z.raw, plot "AC Analysis", frequency and complex v(out), on its sweep: 1 MHz to 20 GHz,
* 50 points a decade, which ngspice 45 lays out as 216 points f_k = 1 MHz x 20000^(k/215), so
* that 100 MHz falls between f_99 and f_100. Each source has `ac 1`, so v(out) is Zt in ohm (|Z|
* in ohm for pkg_z).
*
* hi: 1 kohm, a resonant pair, Q = 1, its peak on f_160 (1587.7 MHz): f0 = f_160 sqrt(2).
* hp: 950 ohm / (1 + j f/1.8 GHz): the bonded copy narrower and flatter than the ideal one.
* wi: 400 ohm / (1 + j f/4 GHz).
* wp: 420 ohm, a resonant pair, Q = 1.5, its peak on f_175 (3168.4 MHz): the bonded copy wider
*     and peaking more, so that the loss is negative.
* z:  40 ohm || 1 nH || C, resonant on f_170 (2516.6 MHz), Q = 2.53.

* hi
ihi 0 ahi dc 0 ac 1
rhi ahi 0 1k
ehi xhi 0 ahi 0 1
rshi xhi yhi 708.8243452733886
lshi yhi out_hi 50.24319524522481n
cshi out_hi 0 100f

* hp
ihp 0 out_hp dc 0 ac 1
rhp out_hp 0 950
* 1/(2 pi 1.8 GHz 950 ohm)
chp out_hp 0 93.0730661356113f

* wi
iwi 0 out_wi dc 0 ac 1
rwi out_wi 0 400
* 1/(2 pi 4 GHz 400 ohm)
cwi out_wi 0 99.47183943243459f

* wp
iwp 0 awp dc 0 ac 1
rwp awp 0 420
ewp xwp 0 awp 0 1
rswp xwp ywp 295.3372789914648
lswp ywp out_wp 19.62542438146852n
cswp out_wp 0 100f

* z
iz 0 out_z dc 0 ac 1
rz out_z 0 40
lz out_z 0 1n
cz out_z 0 3.999552785641949p

.control
set num_threads=1
op
ac dec 50 1meg 20g
foreach c hi hp wi wp z
  let out = v(out_{$c})
  settype voltage out
  write pkg_{$c}.raw frequency out
end
.endc
.end
