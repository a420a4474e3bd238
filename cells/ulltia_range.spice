* ulltia_range

.subckt ulltia_range RANGE RANGEB VDD VSS

* pull-down
* rhigh 0.5 x 110 um, ~355 kohm: an open pin reads as HG; ~10 uA from a driver at VDD
xrpd RANGE VSS VSS rhigh w=0.5u l=110u b=0

* inverter
* pmos twice the nmos width: threshold near mid-supply
xmip RANGEB RANGE VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 um: ~0.1 pF of switch gates in a fraction of a ns
xmin RANGEB RANGE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends ulltia_range
