* ulltia_buffer: output buffer of ulltia (architecture.md, Blocks; design-review.md F1, F2, F11).
* NMOS source follower from INN (the core's OUTN), AC-coupled by a MIM capacitor into an NMOS
* common-source stage with an NMOS cascode and an rppd load R_L to VDD. The CS gate is biased from
* VCS (a diode replica of the CS in ulltia_bias) through rhigh, so I_CS mirrors IBIAS
* whatever INN does (F1). In the wide range (RANGEB low) a pmos switch at the VDD end puts an rppd
* branch across R_L (F11).
*
* Sizing. Two poles set the buffer's bandwidth: the follower's output resistance into the CS gate
* (C_G ~ 1.2 fF per um of CS width, plus S and G wiring) and R_L into OUT's load (cascode drain,
* limiting-amplifier input, wiring). OUT's DC level, VDD - I_CS R_L, must stay >= ~2.1 V at ss_hot,
* which bounds I_CS R_L to ~1 V and so the CS gain to (g_m/I) x 1 V; the high-gain (HG) gain must
* hold at ff_hot. The CS is therefore narrow and dense (27 uA/um, 40 um): C_G is about half that
* of the earlier 80 um CS at 18 uA/um, and R_L is larger. The wide-range (WR) gain is set by the
* shunt alone. bench/core.sp at ss_hot (3.135 V, 85 C, wcs), OUT over OUTN with the LA stage as
* load: -3 dB 4.03 GHz WR, 2.87 GHz HG (F2: >= 4 GHz); gain 2.91 HG / 1.88 WR at tt.
*
* Junction areas: as/ad/ps/pd are the kit's own formulas (sg13g2_moshv_mod.lib, z1 = 0.34 um,
* z2 = 0.38 um, wf = w/ng the finger width), written out for each ng:
*   odd ng : as = ad = wf*(z1 + (ng-1)/2*z2),  ps = pd = 2*(wf*((ng-1)/2+1) + z1 + (ng-1)/2*z2)
*   even ng: as = wf*(2*z1 + (ng-2)/2*z2),  ad = wf*z2/2*ng,
*            ps = 2*(wf*(2 + (ng-2)/2) + 2*z1 + (ng-2)/2*z2),  pd = (wf + z2)*ng
* Every NMOS uses 4 um fingers, so that the replicas in ulltia_bias are whole fingers of the same
* device. Narrower fingers (1-2 um) simulate faster follower and CS stages, but only through the
* model's bulk resistance (rbulko = 0.002*ng/w in sg13g2_moshv_parm.lib), whose real value depends
* on the substrate taps of the drawn layout; the sizes here do not count on it.

.subckt ulltia_buffer INN OUT RANGEB VBN VCS VBC VDD VSS

* --- source follower, ~1.3 mA. Width set by OUTN's load: C_gd + C_gs(1 - A_SF) + C_gb ~ 0.6 fF
* per um, so 40 um gives ~23 fF (+5 fF wire) at INN. g_m + g_mb ~ 6 mS at tt (R_out ~ 165 ohm).
* 32 or 48 um moved the buffer's WR -3 dB by -6% / +5% at ss_hot, and the core's by the opposite,
* leaving the whole TIA's WR bandwidth flat.
xmsf VDD INN S VSS sg13_hv_nmos w=40u l=0.45u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u
* sink: ~1.3 mA at ~54 uA/um (V_dsat ~ 0.43 V), 6 fingers of 4 um mirroring the 2 um / ~110 uA
* diode on VBN in ulltia_bias (x12 by width, x11.6 as simulated; its matching there, design-review
* L6). Follower current buys little bandwidth:
* 1.74 mA (8 fingers) gave the whole TIA 2.502 GHz in WR at ss_hot, 1.31 mA 2.483 GHz (scratch runs,
* core of commit ec886d1); the 0.43 mA
* saved went to the core's N booster, which buys more (doc/wr_bandwidth.md).
xmsk S VBN VSS VSS sg13_hv_nmos w=24u l=0.45u ng=6
+ as=5.76p ad=4.56p ps=34.88u pd=26.28u

* --- coupling: 2.0 pF (36.5 um square at 1.5 fF/um^2) into ~0.07 pF at G (CS gate with its C_gd
* term, rhigh, wire): ~96% of the follower's swing reaches the CS gate. Bottom plate (MINUS) on the
* low-impedance follower output S. A 1.2 pF MIM (28 um) sheds ~4 fF of bottom plate at S but loses
* 2.5% of gain and needs a larger rhigh for the 1 MHz corner: no net gain.
xcc G S cap_cmim w=36.5u l=36.5u
* CS gate bias: 214 kohm rhigh (0.5 x 66 um) from VCS: corner 1/(2 pi R (C_cc + C_G)) ~ 0.36 MHz
* at tt, ~0.5 MHz at bcs and 85 C (rhigh -25%, -2300 ppm/K). This high-pass and Mf's gate filter in
* ulltia_core set the TIA's low -3 dB corner together: with 131 kohm (0.5 x 40.5 um) it was 1.18 MHz
* at ff_hot, over the 1 MHz of the low-corner row (design-review L4); 214 kohm gives ~0.85 MHz there,
* and the start-up settle grows from 2.9 to 3.4 us at ss_cold (row: 5 us).
xrg VCS G VSS rhigh w=0.5u l=66u b=0

* --- common source: ~1.09 mA, 5 x the 210 uA diode replica (2 of these 10 fingers) in
* ulltia_bias; 27 uA/um, overdrive ~0.41 V, g_m ~ 4.9 mS at tt (4.1 mS at ss 85 C). The cascode's
* replica stands on the CS replica in ulltia_bias, so the drain X sits at VCS, the replica's own
* V_DS = V_GS (1.04 V against 1.03 at tt), and the CS copies it without channel-length error; its
* margin is >= 0.62 V at the five corners (core_op, schematic). Width: 40 um against 36, 44, 60 um (at the same density): narrower drops OUT below
* ~2.2 V at ss_hot for the same HG gain, wider slows the follower's pole. Drawn as five separate
* instances of two 4 um fingers (xmcs1-5), each the size of the replica: the kit draws one mismatch
* sample per instance, fingers included, so five instances average what one 10-finger device cannot
* (HG sigma(OUT) 28.3 -> 22.5 mV, 30 samples at tt). The benches add up the five currents.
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
* cascode: kills the Miller term on C_gd(CS) (F2); 24 um at 45 uA/um, the density of its replica
* (4.8 um on VBC, ulltia_bias), so X = the replica's source = VCS. 24 um put the least capacitance
* on OUT and X: 40 um was 0.2 GHz slower in WR at ss_hot, 16-20 um no faster and, with the earlier
* replica leg, closer to that leg's edge.
xmcc OUT VBC X VSS sg13_hv_nmos w=24u l=0.45u ng=6
+ as=5.76p ad=4.56p ps=34.88u pd=26.28u

* --- load: R_L ~ 0.77 kohm (HG, tt): 3 um x 8.7 um, 0.36 mA/um. OUT = VDD - I_CS R_L ~ 2.45 V at
* tt, >= 2.2 V at ss_hot; HG gain 2.91 at tt, 2.37 at ff_hot. 3 um rather than 4 um
* wide: ~1 fF less at OUT, +1% of WR bandwidth.
xrl VDD OUT VSS rppd w=3u l=8.7u b=0
* wide-range shunt at the VDD end: pmos switch (on when RANGEB is low, R_on ~ 0.2 kohm at tt,
* 0.3 kohm at ss 85 C) in series with R_s = 1.18 kohm (2 um x 8.9 um): the branch (~1.38 kohm)
* takes R_L to ~0.5 kohm, WR gain 1.88 at tt (1 dB below the earlier 2.10; WR Zt has the margin
* at ff_hot). In HG the switch's drain hangs behind R_s, not on OUT. A 32 or 48 um switch gained
* < 1% in WR and cost 5-12% of the HG buffer's bandwidth through its drain behind R_s.
xmsw SH RANGEB VDD VDD sg13_hv_pmos w=24u l=0.4u ng=6
+ as=5.76p ad=4.56p ps=34.88u pd=26.28u
xrs SH OUT VSS rppd w=2u l=8.9u b=0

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
