* ulltia_decap

.subckt ulltia_decap VDD VSS

* damping
* rppd 5 x 0.5 um, ~38 ohm: eight cells in parallel hold the bond wires' resonance near its sqrt(L/C)
xrd D VSS VSS rppd w=5u l=0.5u b=0

* gate oxide
* four instances of 16 um x 4 um, ~1.1 pF; the kit's model gives each instance a fixed gate
* resistance, so the capacitance is split into instances to keep that below the drawn damping
xc1 D VDD D VSS sg13_hv_nmos w=16u l=4u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
xc2 D VDD D VSS sg13_hv_nmos w=16u l=4u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
xc3 D VDD D VSS sg13_hv_nmos w=16u l=4u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
xc4 D VDD D VSS sg13_hv_nmos w=16u l=4u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u

.ends ulltia_decap
