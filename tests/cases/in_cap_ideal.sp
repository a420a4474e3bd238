* Ideal responses with closed forms, for the tests of meas/info_incap.tcl
*
* Written as bench/in_cap.sp writes them: in_cap_c0.raw ... in_cap_c100.raw, plot "AC Analysis",
* frequency and complex v(out) (Zt in ohm), on its sweep (1 MHz to 20 GHz, 100 points a decade).
* Each case is a resonant pair, inverting, 60 dBohm at low frequency,
*   Zt = -R0 / (1 + s Rs C + s^2 Ls C),  C = 100 fF + the case's extra 0, 25, 50, 75 or 100 fF,
* with Ls and Rs set for f0 = 4 GHz and Q = 1.2 at 100 fF: f0 = 4 GHz sqrt(100 fF / C) and
* Q = 1.2 sqrt(100 fF / C) fall together as C grows (-3 dB from 5.43 down to 3.28 GHz, peaking
* from 2.41 down to 0.42 dB), so that every case's figures differ.

* Ls = 1/((2 pi 4 GHz)^2 100 fF), Rs = sqrt(Ls/100 fF)/1.2
.param ls=15.83143494411528n rs=331.5727981081153

i0 0 a0 dc 0 ac 1
r0 a0 0 1k
e0 x0 0 a0 0 -1
rs0 x0 y0 {rs}
ls0 y0 out_c0 {ls}
cs0 out_c0 0 100f

i25 0 a25 dc 0 ac 1
r25 a25 0 1k
e25 x25 0 a25 0 -1
rs25 x25 y25 {rs}
ls25 y25 out_c25 {ls}
cs25 out_c25 0 125f

i50 0 a50 dc 0 ac 1
r50 a50 0 1k
e50 x50 0 a50 0 -1
rs50 x50 y50 {rs}
ls50 y50 out_c50 {ls}
cs50 out_c50 0 150f

i75 0 a75 dc 0 ac 1
r75 a75 0 1k
e75 x75 0 a75 0 -1
rs75 x75 y75 {rs}
ls75 y75 out_c75 {ls}
cs75 out_c75 0 175f

i100 0 a100 dc 0 ac 1
r100 a100 0 1k
e100 x100 0 a100 0 -1
rs100 x100 y100 {rs}
ls100 y100 out_c100 {ls}
cs100 out_c100 0 200f

.control
set num_threads=1
op
ac dec 100 1meg 20g
foreach c 0 25 50 75 100
  let out = v(out_c$c)
  settype voltage out
  write in_cap_c{$c}.raw frequency out
end
.endc
.end
