* ulltia_buffer

.subckt ulltia_buffer INN OUT RANGEB IBN ICS VDD VSS

* source follower
* 40 um, ~1.3 mA: ~23 fF at INN, R_out ~165 ohm into the CS gate
xmsf VDD INN S VSS sg13_hv_nmos w=40u l=0.45u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u
* sink: twelve 1.925 um fingers at ~56 uA/um, x11.55 its diode
xmsk S IBN VSS VSS sg13_hv_nmos w=23.1u l=0.45u ng=12
+ as=4.966p ad=4.389p ps=32.11u pd=27.66u
* sink diode: 2 um at the sink's density, takes IBN's 105 uA
xmnb IBN IBN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 pF: IBN's corner ~50 MHz
xcbn IBN VSS cap_cmim w=26u l=26u

* coupling
* 2 pF into ~70 fF at G: 96% of the follower's swing reaches the CS gate
xcc G S cap_cmim w=36.5u l=36.5u
* 214 kohm rhigh from VCS: low corner ~0.36 MHz at tt, ~0.85 MHz at ff_hot
xrg VCS G VSS rhigh w=0.5u l=66u b=0

* cs replicas
* cascode replica, 4.8 um at the cascode's density, stacked on the CS replica so that X = VCS
xmcb ICS ICS VCS VSS sg13_hv_nmos w=4.8u l=0.45u ng=1
+ as=1.632p ad=1.632p ps=10.28u pd=10.28u
* CS replica: one unit of the CS, takes ICS's 210 uA
xmcsr VCS VCS VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 2 pF: the cascode's gate an AC ground for its ~30 fF of C_gs
xcbc ICS VSS cap_cmim w=36.5u l=36.5u
* 1 pF: a second pole between VCS and the CS gate
xcbs VCS VSS cap_cmim w=26u l=26u

* common source
* five units of the replica's size, ~1.09 mA; one mismatch draw each
xmcs1 X G VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmcs2 X G VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmcs3 X G VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmcs4 X G VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmcs5 X G VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
* cascode: 24 um at ~45 uA/um, the least capacitance on OUT and X
xmcc OUT ICS X VSS sg13_hv_nmos w=24u l=0.45u ng=6
+ as=5.76p ad=4.56p ps=34.88u pd=26.28u

* load
* R_L ~0.77 kohm: OUT >= 2.2 V at ss_hot, HG gain 2.91 at tt
xrl VDD OUT VSS rppd w=3u l=8.7u b=0
* wr shunt: 24 um switch (~0.2 kohm) and 1.18 kohm, R_L to ~0.5 kohm
xmsw SH RANGEB VDD VDD sg13_hv_pmos w=24u l=0.4u ng=6
+ as=5.76p ad=4.56p ps=34.88u pd=26.28u
xrs SH OUT VSS rppd w=2u l=8.9u b=0

.ends ulltia_buffer
