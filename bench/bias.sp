ulltia bias: the bias cell's output currents into their loads
* The bias cell alone with the bench's IBIAS reference, each output into the diode it feeds in use:
* IBN into the buffer's sink diode (2 um x 0.45 um), ICS into the cascode's replica (4.8 um) stacked
* on the CS's replica (8 um, 2 fingers), IBF into Mf's replica finger (5 um) standing on a source
* at P's level. A zero-volt source in each output reads its current. Prints ibn_ua, ics_ua and
* ibf_ua (uA).
.param vdd=3.3
.include ../cells/ulltia_bias.spice
.include lib/sources.spice

vdd vdd 0 {vdd}
vref vref 0 {vdd}
xiref ibias vref ulltia_iref
xbias ibias ibn ics ibf vdd 0 ulltia_bias

* loads
vibn ibn dbn 0
xmnb dbn dbn 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vics ics dcb 0
xmcb dcb dcb vcs 0 sg13_hv_nmos w=4.8u l=0.45u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xmcsr vcs vcs 0 0 sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
vibf ibf dbf 0
xmfr dbf dbf p 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vp p 0 0.9

.control
op
let ibn_ua = i(vibn) * 1e6
let ics_ua = i(vics) * 1e6
let ibf_ua = i(vibf) * 1e6
print ibn_ua ics_ua ibf_ua
.endc
.end
