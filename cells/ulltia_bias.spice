* ulltia_bias: bias of ulltia (architecture.md, Blocks; design-review.md F1, F6, L6).
* IBIAS (50 uA pushed in by the bench) into an NMOS diode; a half-size NMOS mirror into a PMOS diode
* (25 uA); PMOS legs of whole 4 um fingers (5 uA each) make
*   VBN  105 uA into a 2 um diode at the follower's sink's current density (ulltia_buffer),
*        which mirrors it x12,
*   VCS  210 uA into a diode replica of the buffer's CS (1/5, whole fingers): the CS, fed through
*        rhigh, mirrors it x5,
*   VBC  the top of that leg: a diode replica of the cascode (1/5, at its current density) stands
*        on VCS, so the cascode's source, the CS drain X, sits at VCS = the CS replica's V_DS,
*   VBF  50 uA into the core's replica of Mf, whose source is the core's own P node, so that
*        VBF = P + V_GS(Mf) and I(Mf) = 4 x 50 uA at every corner (F6).
* Matching (L6): each replica is at the current density of the device it biases, so that V_GS
* tracks, and has the area that the power allows; the kit draws one threshold sample per instance
* (sigma 7 mV um / sqrt(W L) for the hv nmos) and one length sample (dl, 3 nm, ~1% of current at
* L = 0.45 um) whatever the width, so a replica's spread falls with its area only down to ~1%.
* Start-up: every leg is a plain mirror of the IBIAS current. There is no self-biased loop, so no
* zero-current state to leave: with IBIAS at zero every leg is off, as it must be.
* Decoupling: cap_cmim from VBN, VCS and VBC to VSS, the rail of every gate they drive.
* Current from VDD ~ 0.41 mA (tt); IBIAS sits at ~1.05 V (tt).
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

* --- VBN leg: 105 uA (21 fingers) into a 2 um x 0.45 um diode at the sink's ~54 uA/um, so V_GS
* tracks; the sink (24u ng=6) mirrors it x12 by width, x11.6 as simulated (the half-width finger's
* narrow-channel shift; 11.3 at ss_cold, 12.0 at ff_hot), so 21 fingers, not 20, hold the sink's
* 1.29 mA of before at tt (HG; core_op, schematic). Sigma of the sink's current over the kit's tt
* mismatch, diode's own draw / diode and sink (a scratch .op deck of 300-400 copies, the rest
* ideal): 0.5 um diode (x48, 25 uA) 4.7% / 4.8-5.0%; 2 um 2.4% / 2.7-2.8%; 4 um (x6, one of the
* sink's fingers) 2.0% / 2.5-2.6%; 8 um (x3) 1.7% / 2.2%. The floor is the sink's own draw, 1.4%
* (one 6-finger instance: its threshold and the kit's per-instance length draw). In the whole TIA
* (signoff sim of core_op, schematic, tt, 100 samples; HG / WR) sigma(I_sink) is 3.9% / 4.8% with
* the 0.5 um diode, 2.6% / 2.8% with this one and 2.3% / 2.3% with the 4 um diode (x6, 42 fingers),
* which was tried and dropped for power: 0.16 mA more, WR power 14.79 mW at tt (limit 15), and over
* 30 mismatch samples 14.42-15.17 mW, sigma 0.18 mW (signoff sim of the power bench at tt, core
* extracted). Leg current: the buffer's WR -3 dB point at ss_hot (block row 4.0 GHz) follows the
* sink's current: the 4 um diode on 40 fingers gave 3.973 GHz, 41 gave 3.994, 42 gave 4.015; this
* one on 21 gives 4.011 (signoff sim of the core bench at ss_hot, core extracted).
xmp1 VBN PB VDD VDD sg13_hv_pmos w=84u l=2u ng=21
+ as=16.56p ad=16.56p ps=96.28u pd=96.28u
xmnb VBN VBN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 pF: VBN's corner is ~50 MHz with this diode's 0.32 mS (~12 MHz with the 0.5 um diode), but
* the diode's noise now reaches the sink x12 rather than x50: the TIA's input-referred noise fell
* (HG 0.352 -> 0.350 uA rms, WR 0.527 -> 0.521; signoff sim of the noise bench at tt, core
* extracted).
xcbn VBN VSS cap_cmim w=26u l=26u

* --- VCS and VBC leg: 210 uA (42 fingers) down a stack of two diodes, the cascode's replica on the
* CS's replica. The CS replica is one of the CS's five 8 um units, so the CS, fed through rhigh,
* mirrors it x5; the cascode's replica is 1/5 of the cascode at the same current density, and its
* source stands on VCS as the cascode's stands on X, so X = VCS (1.04 V against 1.03 V at tt,
* 0.99-1.12 V over the five corners): the CS sees its replica's own V_DS and copies it with no
* channel-length error, I_CS 1.09-1.13 mA over the five corners (core_op, schematic). Unlike the
* cascoded replica tried before (doc/failures.md), which had to fit two devices under V_GS(CS),
* each device here is a diode (V_DS = V_GS): 0.6-1.0 V of saturation margin at every corner.
* Ratio 5, not 10: the replica keeps the 8 um of gate that it had when the CS was twice as wide, and
* with it OUT's mismatch spread (HG sigma 23.4 mV against 27.2 mV at ratio 10 and 22.4 mV with the
* earlier CS; 100 seeds of the kit's tt mismatch, OUT from .op, the CS then one 10-finger
* instance); it costs 60 uA. The spread comes from the CS and this diode, through their threshold
* and the kit's per-instance length draw (dl 3 nm).
* The pmos's drain is VBC, ~2.4 V at tt and 2.61 V at ss_hot: its saturation margin there, 189 mV,
* is the least of this cell (row: >= 100 mV, design-review F11; core_op, schematic).
xmp2 VBC PB VDD VDD sg13_hv_pmos w=168u l=2u ng=42
+ as=33.12p ad=31.92p ps=192.56u pd=183.96u
* the cascode's replica: 4.8 um = 24 um / 5, one finger, at the cascode's ~46 uA/um. Sigma of X
* from this replica and the cascode (a scratch .op deck of 300 copies, the kit's tt mismatch, the
* rest ideal): 7.3 mV, against 11.3 mV with the earlier 0.75 um replica on its own 35 uA leg over a
* 23 kohm rppd (X ~0.9 V); through the CS's output conductance that is 0.09% of I_CS (0.16% before). A 4 um
* replica on such a leg would have drawn ~180 uA instead of 35 uA (estimate); stacked, it draws
* nothing of its own and the 35 uA leg is gone.
xmcb VBC VBC VCS VSS sg13_hv_nmos w=4.8u l=0.45u ng=1
+ as=1.632p ad=1.632p ps=10.28u pd=10.28u
* the CS replica: one unit of the CS, which is five such instances (ulltia_buffer), so ratio 5 exactly
xmcsr VCS VCS VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 1 pF: with rhigh and the 2 pF coupling capacitor the CS gate sees VCS through a second pole.
xcbs VCS VSS cap_cmim w=26u l=26u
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
