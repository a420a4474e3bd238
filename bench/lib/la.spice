* ulltia bench part: the first differential stage of the limiting amplifier (LA), the load that
* OUT drives (architecture.md, Bench environment). It is the bench's own circuit on the kit, not
* part of the IP, and runs from its own supply pin VDDLA, which every deck feeds from its own
* source at {vdd}, never from the IP's VDD source (design-review.md, F9).
*
*   INP  - the TIA's OUT
*   INN  - held at OUT's mean (ulltia_la_hold below, or a swept source in the window bench)
*   OUTP, OUTN - differential output on the rppd loads (left unloaded by the benches)
*   iref - the stage's own reference current; the tail is 10 x iref (1 mA at the default)
*
* Pair: 8/0.45 um in 4 fingers of 2 um, V_GS ~1.25 V at 0.5 mA (tt, source at VSS).
* Loads: rppd 2 x 4.4 um, ~604 ohm at tt (260 ohm/sq plus heads): 0.3 V drop at 0.5 mA, so the
* drains sit at VDDLA - 0.3 V and the pair leaves saturation only when its inputs are about a
* threshold above that, above VDD (design-review.md, F7).
* Simulated alone at tt (3.3 V, 27 C): peak differential gain 0.81 V/V at a common mode of
* 2.5 V; the 1 dB window runs from 1.32 V (the tail mirror leaving saturation: the live edge
* against OUT's DC level) to 3.88 V. In the ocm bench at the five corners the edges lay at
* 1.20-1.48 V and 3.70-4.03 V, both inside the 0 .. VDD + 1.5 V sweep.
* Junction areas are given for every MOS (kit formulas for the finger count: even ng, source
* at both ends).
.subckt ulltia_la INP INN OUTP OUTN VDDLA VSS iref=100u
* reference: the bench's own current, from its supply into the mirror diode
iref VDDLA nref dc {iref}
* mirror diode: 2 fingers of 4/1 um (L = 1 um for output resistance and matching)
xmref nref nref VSS VSS sg13_hv_nmos w=8u l=1u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
* tail: 20 fingers of the same 4/1 um unit, 10 x the diode: 1 mA, V_GS ~1.05 V, V_DS,sat ~0.35 V
xmtail tail nref VSS VSS sg13_hv_nmos w=80u l=1u ng=20
+ as=16.4p ad=15.2p ps=96.2u pd=87.6u
* input pair, 8/0.45 um each as 4 x 2 um fingers
xm1 OUTN INP tail VSS sg13_hv_nmos w=8u l=0.45u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2 OUTP INN tail VSS sg13_hv_nmos w=8u l=0.45u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
* loads: rppd ~604 ohm each (2 um wide for 0.25 mA/um at 0.5 mA)
xrl1 VDDLA OUTN VSS rppd w=2u l=4.4u
xrl2 VDDLA OUTP VSS rppd w=2u l=4.4u
.ends ulltia_la

* The hold network of the LA's other input: a first-order low-pass from OUT, so INN sits at OUT's
* mean and the stage sees OUT's signal differentially. 10 Mohm and 1 pF: corner 16 kHz, far below
* the TIA's own coupling corner (<= 1 MHz). The 10 Mohm keeps the current that charges the hold
* capacitor out of OUT's level after power-up (with 100 kohm and 100 pF that current, up to
* 25 uA through R_L, moved OUT by ~10 mV for tens of us and made the start-up bench's two initial
* states differ by 7.7 mV at 8 us); 1 pF is still ~80 x the pair's C_gs, so the tail's swing
* reaches INN at under 1%. Ideal R and C: a bench part, not the IP's.
.subckt ulltia_la_hold IN HOLD VSS
rh IN HOLD 10meg
ch HOLD VSS 1p
.ends ulltia_la_hold
