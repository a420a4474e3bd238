* ulltia_bias: bias of ulltia (architecture.md, Blocks; design-review.md F1, F6).
* IBIAS (50 uA pushed in by the bench) into an NMOS diode; a half-size NMOS mirror into a PMOS diode
* (25 uA); PMOS legs of whole 4 um fingers (5 uA each) make
*   VBN  25 uA into a 0.5 um diode: the follower's sink in ulltia_buffer mirrors it x48,
*   VCS  210 uA into a diode replica of the buffer's CS (1/5, whole fingers): the CS, fed
*        through rhigh, mirrors it x5,
*   VBC  35 uA into a diode replica of the cascode (at its 45 uA/um) standing on an rppd, so that
*        the cascode's source (the CS drain) sits at I R ~ 0.9 V, near the replica's V_DS = V_GS,
*   VBF  50 uA into the core's replica of Mf, whose source is the core's own P node, so that
*        VBF = P + V_GS(Mf) and I(Mf) = 4 x 50 uA at every corner (F6).
* Start-up: every leg is a plain mirror of the IBIAS current. There is no self-biased loop, so no
* zero-current state to leave: with IBIAS at zero every leg is off, as it must be.
* Decoupling: cap_cmim from VBN, VCS and VBC to VSS, the rail of every gate they drive.
* Current from VDD ~ 0.35 mA; IBIAS sits at ~1.05 V (tt).
* Junction areas: the kit's formulas, as in ulltia_buffer.spice (wf = w/ng, z1 = 0.34, z2 = 0.38 um).

.subckt ulltia_bias IBIAS VBN VBF VCS VBC VDD VSS

* --- input: NMOS diode for the 50 uA reference (V_GS ~ 1.05 V). L = 4 um: the mirror below, whose
* drain sits 1.2 V higher, copies it within ~1.5%, and 80 um^2 of gate keep its mismatch < 1%.
xmn0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=20u l=4u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
* half-size mirror: 25 uA into the PMOS diode
xmn1 PB IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
* PMOS diode: 5 fingers of 4 um x 2 um, 1.25 uA/um (V_SG ~ 1.06 V); every leg below is whole
* fingers of this device, 5 uA each; L = 2 um for ratio accuracy and matching.
xmp0 PB PB VDD VDD sg13_hv_pmos w=20u l=2u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u

* --- VBN leg: 25 uA (5 fingers) into a 0.5 um diode at 50 uA/um, near the sink's ~54 uA/um.
xmp1 VBN PB VDD VDD sg13_hv_pmos w=20u l=2u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u
xmnb VBN VBN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1 pF: VBN's corner ~ 30 MHz, below the band, so the sink adds no bias-line noise to S.
xcbn VBN VSS cap_cmim w=26u l=26u

* --- VCS leg: 210 uA (42 fingers) into a diode replica of the CS: one of the CS's five 8 um units,
* so the CS, fed through rhigh, mirrors it x5; its drain X sits at ~0.9 V, near this diode's
* ~1.03 V, so there is little channel-length error: I_CS ~ 1.09 mA (tt), within +-1% over the five
* corners. Ratio 5, not 10: the replica keeps the 8 um of gate that it had when the CS was twice as
* wide, and with it OUT's mismatch spread (HG sigma 23.4 mV against 27.2 mV at ratio 10 and 22.4 mV
* with the earlier CS; 100 seeds of the kit's tt mismatch, OUT from .op, the CS then one 10-finger
* instance); it costs 60 uA. The spread comes from the CS and this diode, through their threshold
* and the kit's per-instance length draw (dl 3 nm); with the CS as five unit instances the signoff
* run's 30 samples give 22.5 mV. A cascoded replica was tried and dropped: at ff 85 C its two devices
* cannot both keep 100 mV of saturation margin under V_GS(CS) ~ 0.9 V.
xmp2 VCS PB VDD VDD sg13_hv_pmos w=168u l=2u ng=42
+ as=33.12p ad=31.92p ps=192.56u pd=183.96u
* the replica: one unit of the CS, which is five such instances (ulltia_buffer), so ratio 5 exactly
xmcsr VCS VCS VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 1 pF: with rhigh and the 2 pF coupling capacitor the CS gate sees VCS through a second pole.
xcbs VCS VSS cap_cmim w=26u l=26u

* --- VBC leg: 35 uA (7 fingers) into a 0.75 um cascode replica (47 uA/um, the cascode's ~45 uA/um)
* on 23 kohm: XB ~ 0.86 V (tt), 0.94 V (ss 85 C), and the CS drain X follows within 25 mV. At
* X ~ 0.5 V (14.3 kohm) the CS ran ~0.45 V below its replica's V_DS and lost ~5% of current and ~6%
* of gain. This leg's pmos keeps >= 0.38 V of saturation margin (ss 85 C, VBC ~2.42 V).
xmp3 VBC PB VDD VDD sg13_hv_pmos w=28u l=2u ng=7
+ as=5.92p ad=5.92p ps=34.96u pd=34.96u
xmcb VBC VBC XB VSS sg13_hv_nmos w=0.75u l=0.45u ng=1
+ as=0.255p ad=0.255p ps=2.18u pd=2.18u
xrx XB VSS VSS rppd w=1u l=90u b=0
* 2 pF: the cascode's gate is an AC ground for its ~30 fF of C_gs.
xcbc VBC VSS cap_cmim w=36.5u l=36.5u

* --- VBF leg: 50 uA (10 fingers) into VBF, where a diode-connected replica finger of Mf stands on the
* core's own P node (ulltia_core): Mf then carries 4 x 50 uA at every corner, and VBF = P + V_GS
* tracks P by construction (F6). The core filters VBF to Mf's gate; no decoupling is needed here.
xmp4 VBF PB VDD VDD sg13_hv_pmos w=40u l=2u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u

* --- wire loads (estimates for the schematic): each bias line runs ~100 um to the buffer or the
* core, ~10 fF; harmless beside the decoupling, kept so that the schematic carries its wiring.
xcw1 VBN VSS cparasitic c=10f
xcw2 VCS VSS cparasitic c=10f
xcw3 VBC VSS cparasitic c=10f
xcw4 VBF VSS cparasitic c=10f

.ends ulltia_bias
