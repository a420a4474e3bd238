* ulltia_decap

.subckt ulltia_decap VDD VSS

* damping
* rppd 5 x 0.5 um, ~38 ohm: five cells in parallel hold the bond wires' resonance near its sqrt(L/C)
xrd D VSS VSS rppd w=5u l=0.5u b=0

* gate oxide
* four instances of 24 um x 4 um, ~1.7 pF; the kit's model gives each instance a fixed gate
* resistance, so the capacitance is split into instances to keep that below the drawn damping
xc1 D VDD D VSS sg13_hv_nmos w=24u l=4u ng=2
+ as=8.16p ad=4.56p ps=49.36u pd=24.76u
xc2 D VDD D VSS sg13_hv_nmos w=24u l=4u ng=2
+ as=8.16p ad=4.56p ps=49.36u pd=24.76u
xc3 D VDD D VSS sg13_hv_nmos w=24u l=4u ng=2
+ as=8.16p ad=4.56p ps=49.36u pd=24.76u
xc4 D VDD D VSS sg13_hv_nmos w=24u l=4u ng=2
+ as=8.16p ad=4.56p ps=49.36u pd=24.76u

.ends ulltia_decap
