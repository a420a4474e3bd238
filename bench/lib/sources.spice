* ulltia bench parts: the reference current and the RANGE drive (architecture.md, Bench
* environment). The bench's own sources, not part of the IP.

* The bias reference: 50 uA into the IP's IBIAS pin from a current source with a real source
* impedance, 1 Mohm || 1 pF across it. SUP is the reference's own supply (a source at {vdd} in
* every deck, ramped with the IP's supply in the start-up bench); the 1 Mohm adds
* (SUP - V(IBIAS)) / 1 Mohm, ~2.5 uA at tt, to the 50 uA.
.subckt ulltia_iref IBIAS SUP iref=50u
iref SUP IBIAS dc {iref}
rref SUP IBIAS 1meg
cref SUP IBIAS 1p
.ends ulltia_iref

* The RANGE drive: a voltage step from v0 to v1 at td with edges of tr (100 ps by default),
* through 1 kohm into the RANGE pin. A static level is v0 = v1 (0 for high gain, {vdd} for wide
* range); the start-up bench ramps it with the supply (tr = the supply's ramp).
.subckt ulltia_range_drive RANGE VSS v0=0 v1=0 td=0 tr=100p
vdrv drv VSS dc {v0} pulse({v0} {v1} {td} {tr} {tr} 1 2)
rdrv drv RANGE 1k
.ends ulltia_range_drive
