* Ideal supply and photocurrent responses with closed forms, for the tests of meas/info_psrr.tcl
*
* Written as bench/psrr.sp writes them: psrr_hg.raw, psrr_wr.raw, psrr_hgv.raw and psrr_wrv.raw
* (the last two the first two's curves swapped, so that a case read for another shows), plot "AC Analysis", frequency
* and the complex vectors sup (OUT per volt of VDD) and zt (OUT per ampere), on its sweep (1 MHz to
* 10 GHz, 50 points a decade). Each curve is the voltage of a network driven by an ac current.
*
* HG: Zt = 1.5 kohm / (1 + j f/1.5 GHz) (1 A into 1.5 kohm || 70.7 fF): -3 dB at 1.503 GHz.
*     OUT/VDD = 0.019 (1 + j f/200 MHz) / (1 + j f/4 GHz) (20 uA into 19 kohm || (1 kohm + 795.8
*     nH)): it rises to the sweep's end, so that inside the band the ripple equivalent is largest
*     at the band's last point (1445.4 MHz), past the band it grows further, and |OUT/VDD| is
*     largest at 10 GHz.
* WR: Zt = 600 ohm / (1 + j f/3 GHz) (1 A into 600 ohm || 88.4 fF): -3 dB at 2.996 GHz.
*     OUT/VDD = 0.1 / (1 + j Q (f/fr - fr/f)), fr = 10^8.5 Hz (316.2 MHz, a point of the sweep),
*     Q = 4 (100 uA into 1 kohm || L || C): the ripple equivalent and |OUT/VDD| both peak at fr,
*     inside the band.

* --- HG
izh 0 zh dc 0 ac 1
rzh zh 0 1.5k
* 1/(2 pi 1.5 GHz 1.5 kohm)
czh zh 0 70.7355302630646f
ish 0 sh dc 0 ac 20u
* 19k || 1k = 950 ohm at low frequency; zero 1k/(2 pi L) = 200 MHz; pole 20k/(2 pi L) = 4 GHz
rsha sh 0 19k
rshb sh shl 1k
lsh shl 0 795.7747154594768n

* --- WR
izw 0 zw dc 0 ac 1
rzw zw 0 600
* 1/(2 pi 3 GHz 600 ohm)
czw zw 0 88.41941282883075f
isw 0 sw dc 0 ac 100u
* 1 kohm at fr; L = R/(2 pi fr Q), C = Q/(2 pi fr R)
rsw sw 0 1k
lsw sw 0 125.82303026121758n
csw sw 0 2.0131684841794813p

.control
set num_threads=1
op
ac dec 50 1meg 10g
let sup = v(sh)
let zt = v(zh)
settype voltage sup zt
write psrr_hg.raw frequency sup zt
let sup = v(sw)
let zt = v(zw)
settype voltage sup zt
write psrr_wr.raw frequency sup zt
let sup = v(sw)
let zt = v(zw)
settype voltage sup zt
write psrr_hgv.raw frequency sup zt
let sup = v(sh)
let zt = v(zh)
settype voltage sup zt
write psrr_wrv.raw frequency sup zt
.endc
.end
