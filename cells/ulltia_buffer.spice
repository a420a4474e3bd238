* ulltia_buffer: output buffer of ulltia (architecture.md, Blocks; design-review.md F1, F2, F11).
* NMOS source follower from INN (the core's OUTN), AC-coupled by a MIM capacitor into an NMOS
* common-source stage with an NMOS cascode and an rppd load R_L to VDD. The CS gate is biased from
* VCS (a diode replica of the CS in ulltia_bias) through rhigh, so I_CS mirrors IBIAS
* whatever INN does (F1). In the wide range (RANGEB low) a pmos switch at the VDD end puts an rppd
* branch across R_L (F11).
*
* Junction areas: as/ad/ps/pd are the kit's own formulas (sg13g2_moshv_mod.lib, z1 = 0.34 um,
* z2 = 0.38 um, wf = w/ng the finger width), written out for each ng:
*   odd ng : as = ad = wf*(z1 + (ng-1)/2*z2),  ps = pd = 2*(wf*((ng-1)/2+1) + z1 + (ng-1)/2*z2)
*   even ng: as = wf*(2*z1 + (ng-2)/2*z2),  ad = wf*z2/2*ng,
*            ps = 2*(wf*(2 + (ng-2)/2) + 2*z1 + (ng-2)/2*z2),  pd = (wf + z2)*ng
* Every NMOS uses 4 um fingers, so that the replicas in ulltia_bias are whole fingers of the same
* device.

.subckt ulltia_buffer INN OUT RANGEB VBN VCS VBC VDD VSS

* --- source follower, ~1.25 mA. Width set by OUTN's load: C_gd + C_gs(1 - A_SF) + C_gb ~ 0.6 fF
* per um of width, so 40 um gives ~23 fF (+5 fF wire) at INN. g_m + g_mb ~ 6.1 mS at tt, 5.2 mS at
* ss 85 C (R_out ~ 165 / 193 ohm); A_SF ~ 0.84 (body effect).
xmsf VDD INN S VSS sg13_hv_nmos w=40u l=0.45u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u
* sink: ~1.25 mA at ~50 uA/um (V_dsat ~ 0.48 V; S >= 1.35 V at every corner), 6 fingers mirroring
* the 0.5 um / 25 uA diode on VBN (x48, +4% of channel-length modulation); high overdrive keeps its
* drain capacitance on S and its noise current low.
xmsk S VBN VSS VSS sg13_hv_nmos w=24u l=0.45u ng=6
+ as=5.76p ad=4.56p ps=34.88u pd=26.28u

* --- coupling: 2.0 pF (36.5 um square at 1.5 fF/um^2) into ~0.18 pF at G (CS gate with its C_gd
* term, rhigh, wire): ~92% of the follower's swing reaches the CS gate. Bottom plate (MINUS) on the
* low-impedance follower output S.
xcc G S cap_cmim w=36.5u l=36.5u
* CS gate bias: 130 kohm rhigh from VCS: corner 1/(2 pi R (C_cc + C_G)) ~ 0.55 MHz at tt and
* <= 1 MHz at bcs and 85 C (rhigh -25%, -2300 ppm/K); time constant ~ 0.28 us at tt.
xrg VCS G VSS rhigh w=0.5u l=40.5u b=0

* --- common source: ~1.37 mA, 10 x the 150 uA diode replica (2 of these 20 fingers) in
* ulltia_bias less ~8% of channel-length modulation (V_DS 0.5 V here, 0.95 V there); 17 uA/um,
* g_m ~ 7.7 mS at tt. The width is near the optimum of the follower pole (C_G ~ 2.2 fF per um of
* CS) against the OUT pole (R_L C_OUT at a fixed gain).
xmcs X G VSS VSS sg13_hv_nmos w=80u l=0.45u ng=20
+ as=16.4p ad=15.2p ps=96.2u pd=87.6u
* cascode: kills the Miller term on C_gd(CS) (F2); 35 uA/um; half the CS width keeps its drain
* small at OUT while its source pole (X) stays near 18 GHz. X sits at ~0.5 V, set by the replica
* on VBC.
xmcc OUT VBC X VSS sg13_hv_nmos w=40u l=0.45u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u

* --- load: R_L = 500 ohm (HG): OUT = VDD - I_CS R_L ~ 2.6 V at tt; 4 um wide for 1.4 mA.
xrl VDD OUT VSS rppd w=4u l=7.43u b=0
* wide-range shunt at the VDD end: pmos switch (on when RANGEB is low, R_on ~ 0.2 kohm at tt,
* 0.3 kohm at ss 85 C) in series with R_s = 1.09 kohm: the branch (~1.29 kohm) takes R_L to
* ~360 ohm. In HG the switch's drain hangs behind R_s, not on OUT.
xmsw SH RANGEB VDD VDD sg13_hv_pmos w=24u l=0.4u ng=6
+ as=5.76p ad=4.56p ps=34.88u pd=26.28u
xrs SH OUT VSS rppd w=2u l=8.15u b=0

* --- wire loads (estimates for the schematic; extraction replaces them once drawn)
* INN: ~30 um of metal from the core's OUTN to the follower gate, ~5 fF
xcw1 INN VSS cparasitic c=5f
* S: MIM bottom plate to substrate (~1330 um^2 at ~6 aF/um^2) plus wiring, ~12 fF
xcw2 S VSS cparasitic c=12f
* G: top-plate wiring to the CS gate and rhigh, ~4 fF
xcw3 G VSS cparasitic c=4f
* OUT: cascode drain, R_L, R_s and the route to the limiting amplifier, ~10 fF
xcw4 OUT VSS cparasitic c=10f

.ends ulltia_buffer
