ulltia rppd_noise: the kit's rppd resistor's thermal noise against 4kT/R
* Information (gates nothing; notes/tools.md asks that the poly resistors be shown to make noise
* before a noise figure is trusted). One kit rppd, w = 2 um, l = 4.4 um (the LA stage's load),
* biased as the IP's loads sit: from a supply source at {vdd}, body on ground (VSS), its other end
* drawn on by a current source of 10 uA DC (~6 mV across it: its resistance near the origin, and
* little flicker noise) and ac 1. Beside it, an ideal resistor from the same supply, fed the same
* way. At the corner's temperature (the .temp that signoff sets):
*   1. .op: rppd_ohm = (VDD - V) / 10 uA, the rppd's DC resistance; the ideal resistor is altered
*      to it.
*   2. .noise at the rppd's node, 1 MHz-1 GHz, 10 points a decade, and the same at the ideal
*      resistor's node: the current sources are noiseless, so onoise_spectrum is each resistor's
*      own noise voltage density.
* Prints rppd_ohm, rppd_nv_rthz and ideal_nv_rthz (the two densities at 10 MHz, nV/rtHz, where
* the sweep has a point), and rppd_noise_ratio = rppd_nv_rthz / ideal_nv_rthz: ~1.0 when the rppd
* model makes the thermal noise of its own resistance, sqrt(4kTR).
.param vdd=3.3
.param idc=10u

* the supply (an AC ground); the kit's rppd (body on VSS) and an ideal resistor from it, each drawn
* on by its own current source
vsup sup 0 {vdd}
xrp sup nrp 0 rppd w=2u l=4.4u
irp nrp 0 dc {idc} ac 1
rid sup nid 1k
iid nid 0 dc {idc} ac 1

.csparam iref={idc}

.control
set num_threads=1
op
let rppd_ohm = (v(sup) - v(nrp)) / iref
alter rid = $&rppd_ohm
print rppd_ohm
noise v(nrp) irp dec 10 1meg 1g
setplot previous
let f10 = frequency[10]
let rppd_nv_rthz = onoise_spectrum[10] * 1e9
set rp = "$&rppd_nv_rthz"
set fr = "$&f10"
noise v(nid) iid dec 10 1meg 1g
setplot previous
let fi10 = frequency[10]
let ideal_nv_rthz = onoise_spectrum[10] * 1e9
let rppd_nv_rthz = $rp
let rppd_noise_ratio = rppd_nv_rthz / ideal_nv_rthz
if abs($fr / 10meg - 1) > 1e-6 | abs(fi10 / 10meg - 1) > 1e-6
  echo error: the sweeps have no point at 10 MHz
else
  print rppd_nv_rthz
  print ideal_nv_rthz
  print rppd_noise_ratio
end
.endc
.end
