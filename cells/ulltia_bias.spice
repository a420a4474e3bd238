* ulltia_bias

.subckt ulltia_bias IBIAS IBN ICS IBF VDD VSS

* reference
* l = 4 um: copies within 1.5% across 1.2 V of drain difference; 80 um^2 for matching
xmn0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=20u l=4u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
* half size: 25 uA into the pmos diode
xmn1 PB IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
* pmos diode, five 4 um fingers at 5 uA each; every leg is whole fingers of it
xmp0 PB PB VDD VDD sg13_hv_pmos w=20u l=2u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u

* current legs
* IBN 105 uA (21 fingers): the follower's sink diode
xmp1 IBN PB VDD VDD sg13_hv_pmos w=84u l=2u ng=21
+ as=16.56p ad=16.56p ps=96.28u pd=96.28u
* ICS 210 uA (42 fingers): the cascode and CS replicas
xmp2 ICS PB VDD VDD sg13_hv_pmos w=168u l=2u ng=42
+ as=33.12p ad=31.92p ps=192.56u pd=183.96u
* IBF 50 uA (10 fingers): Mf's replica in the core, undecoupled
xmp4 IBF PB VDD VDD sg13_hv_pmos w=40u l=2u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u

.ends ulltia_bias
