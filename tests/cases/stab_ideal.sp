* Case deck for meas/stab.tcl: a loop of known return ratio, written as the stab bench writes T.
* A transconductance g (10 mS) from the loop's input BG drives the loop's output IN, loaded by
* 1 kohm || 1 pF; BG is loaded by 500 ohm. T(s) = g R / (1 + R/Ry) / (1 + s R' C), with R' = R || Ry:
* T(0) = 10/3, one pole at 1/(2 pi 333 ohm 1 pF) = 477.5 MHz, so |T| = 1 at
* f_c = 477.5 MHz * sqrt((10/3)^2 - 1) = 1518 MHz, phase -atan(f_c/f_p) = -72.5 deg, margin 107.5.
* The same probe as bench/stab.sp. The WR file holds the same loop with g = 20 mS: T(0) = 20/3,
* f_c = 477.5 MHz * sqrt((20/3)^2 - 1) = 3147 MHz, margin 180 - atan(3147/477.5) = 98.6 deg.
* A test edits g2 to -20 mS (positive feedback, T(0) = -20/3), which the script must refuse.
g1 in 0 bg 0 10m
rx in 0 1k
cx in 0 1p
ry bg 0 500
vx in j dc 0
vy bg j dc 0 ac 0
ij 0 j dc 0 ac 0
g2 in2 0 bg2 0 20m
rx2 in2 0 1k
cx2 in2 0 1p
ry2 bg2 0 500
vx2 in2 j2 dc 0
vy2 bg2 j2 dc 0 ac 0
ij2 0 j2 dc 0 ac 0
.control
op
alter @vy[acmag] = 1
alter @vy2[acmag] = 1
ac dec 40 1meg 100g
let tv = -v(in) / v(bg)
let tv2 = -v(in2) / v(bg2)
set runv = $curplot
alter @vy[acmag] = 0
alter @vy2[acmag] = 0
alter @ij[acmag] = 1
alter @ij2[acmag] = 1
ac dec 40 1meg 100g
let ti = i(vx) / i(vy)
let ti2 = i(vx2) / i(vy2)
let tv = {$runv}.tv
let tv2 = {$runv}.tv2
let t_hg = (tv * ti - 1) / (tv + ti + 2)
let t_wr = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
write stab_hg.raw t_hg
write stab_wr.raw t_wr
.endc
.end
