* ulltia_decap

.subckt ulltia_decap VDD VSS

* damping
* rppd 5 x 0.5 um, ~38 ohm: four cells in parallel hold the bond wires' resonance near its sqrt(L/C)
xrd D VSS VSS rppd w=5u l=0.5u b=0

* gate oxide
* four instances of 26.6 um x 3.6 um, ~1.7 pF; the kit's model gives each instance a fixed gate
* resistance, so the capacitance is split into instances to keep that below the drawn damping
xc1 D VDD D VSS sg13_hv_nmos w=26.6u l=3.6u ng=2
+ as=9.044p ad=5.054p ps=54.56u pd=27.36u
xc2 D VDD D VSS sg13_hv_nmos w=26.6u l=3.6u ng=2
+ as=9.044p ad=5.054p ps=54.56u pd=27.36u
xc3 D VDD D VSS sg13_hv_nmos w=26.6u l=3.6u ng=2
+ as=9.044p ad=5.054p ps=54.56u pd=27.36u
xc4 D VDD D VSS sg13_hv_nmos w=26.6u l=3.6u ng=2
+ as=9.044p ad=5.054p ps=54.56u pd=27.36u

.ends ulltia_decap
