* ulltia_core: current-reuse regulated cascode (CR-RGC) with the single-transistor gain adder Mf.
*
* One current flows VDD -> R_N -> {M_N -> IN -> M_P} in parallel with {Mf} -> P -> R_P -> VSS.
* Photocurrent into IN splits between M_N and M_P as g_m(1+A) of each side. M_N's share raises OUTN
* directly; M_P's share reaches P, where Mf steers the part s_f = g_mf R_P / (1 + g_mf R_P) up into
* R_N, so Zt(OUTN) = (x_N + x_P s_f) R_N, the 1/2 (1 + g_mf/g_m) R of "A wideband current-reuse-RGC
* TIA circuit with low-power consumption" (IEICE Electronics Express, 2019), section 3. OUTN's pole is
* R_N (C_N + C_gs,SF(1 - A_SF)): no Miller-multiplied inverter (architecture.md, The core).
*
* Ports: IN photodiode input; BG the boosters' gates (joined to IN by the top cell; a port only so
* that the loop-gain bench can break the loop, design-review F5); OUTN output to the buffer;
* RANGE / RANGEB the range (0 / VDD in high gain, HG; VDD / 0 in wide range, WR); VBF takes the
* 50 uA, mirrored from IBIAS in ulltia_bias, that biases Mf through its replica here (F6).
*
* DC plan at tt, 3.3 V, 27 C (bench/core_op.sp prints the simulated one, README.md lists it): IN ~1.55 V,
* GN ~2.73 V, GP ~0.56 V, OUTN ~2.51 V (HG) / ~2.85 V (WR), P ~0.88 V (HG) / ~0.58 V (WR); the stack
* carries ~0.49 mA, Mf ~0.24 mA and its replica 50 uA.
*
* Every MOS: as/ad/ps/pd written out with the kit's own formula for its ng (sg13g2_moshv_mod.lib,
* z1 = 0.34 um, z2 = 0.38 um; an even ng puts the sources on the outer ends).
* rppd: ~257 ohm/sq plus ~35 ohm um / w of heads at each end, tc1 +170 ppm/K.

.subckt ulltia_core IN BG OUTN RANGE RANGEB VBF VDD VSS

* --- Input stage: series NMOS / PMOS common gate on rppd loads.
* R_N: 1.09 kohm (2.5 um x 10.31 um, seven head contacts for ~0.93 mA). Drop ~0.79 V at 0.72 mA (M_N and Mf) leaves M_N >= 0.6 V of
* saturation margin at every corner; sets the HG gain, (x_N + x_P s_f) R_N ~ 0.85 R_N. 1.01 kohm
* left HG 63.98 dBohm at the crossing ss / bcs passives / 85 C / 3.135 V (limit 64); 1.09 kohm
* gives 64.48 there (doc/wr_bandwidth.md, attempt 5), at the cost of HG bandwidth, which has margin.
xrn  VDD OUTN VSS rppd w=2.5u l=10.31u
* M_N: CG nmos, body at VSS (V_SB ~1.55 V, V_th ~0.95 V). 30 um: ~0.48 mA at ~0.3 V overdrive,
* g_m ~3.0 mS; 20 or 40 um lost WR bandwidth (C_gs on GN against g_m at IN).
xmn  OUTN GN IN VSS sg13_hv_nmos w=30u l=0.45u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* M_P: CG pmos in its own n-well tied to IN (no body effect, F17). 80 um at ~0.5 mA: V_SG ~0.99 V,
* g_m ~2.5 mS: the P side's share of the input admittance is what the IN pole lacks; 40 -> 80 um
* bought ~8% of WR bandwidth at ss_hot. Its drain (P) keeps >= 0.28 V of saturation margin at the five
* corners and >= 0.19 V at every crossing (bench/core_op.sp; R_P below).
xmp  P GP IN IN sg13_hv_pmos w=80u l=0.4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
* Mf: the gain adder. Source on P, drain on OUTN, gate on VBFG. 20 um (4 x 5 um), four times its
* replica, so ~4 x 50 uA; runs give 230-280 uA over the corners, more in WR, since Mf's V_DS
* (OUTN - P, 1.6-2.3 V) exceeds the diode replica's (its V_GS, ~1 V): channel-length modulation.
* g_mf ~1.7 mS, so g_mf R_P ~2 and s_f ~0.65 of M_P's signal current reaches R_N.
xmf  OUTN VBFG P VSS sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* Mf's bias (F6): a replica finger (5 um) of Mf, diode-connected, with its source on P itself, takes
* the 50 uA that ulltia_bias mirrors from IBIAS into VBF. So VBF = P + V_GS(Mf at the replica's current
* density) at every corner and range, and I(Mf) follows the replica's 50 uA (x4, plus the
* channel-length term above) whatever the stack current and P do.
xmfr VBF VBF P VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* VBF reaches Mf's gate through a low-pass, 48 kohm rhigh (0.5 x 15 um) and 1.9 pF: corner ~1.7 MHz,
* below the band (PRBS7 at 2.5 Gb/s reaches down to 20 MHz) and near the buffer's coupling corner.
* Above it Mf's gate is an AC ground and Mf a common-gate device, as the gain adder needs; without it
* the diode would make the gate follow P, and s_f would vanish. The filter sits in a positive loop of
* gain s_f ~0.7 (VBFG -> I(Mf) -> P -> VBF), which stretches its time constant ~3x: at 200 kohm OUT took
* ~7 us to settle after power-up (doc/failures.md); at 48 kohm it takes < 3.4 us (ss_cold, with the
* buffer's 214 kohm coupling bias).
xrfg VBF VBFG VSS rhigh w=0.5u l=15u b=0
xcfg VBFG VSS cap_cmim w=36u l=36u
* R_P: 1.11 kohm (2.5 um x 10.44 um, seven head contacts for ~1.01 mA). Carries the stack, Mf and the replica, ~0.75 mA: P ~0.9 V at tt.
* With 1.19 kohm M_P kept only 112 mV of saturation margin at the crossing ff / wcs passives /
* 85 C / 3.465 V (design-review L3); 1.11 kohm gives ~195 mV there and costs 0.05 dB of s_f.
* With g_mf it sets s_f (g_mf R_P ~1.9).
xrp  P VSS VSS rppd w=2.5u l=10.44u

* --- N booster MBN (common source, gate on BG, output GN = M_N's gate), F4.
* R_BN: 1.2 kohm (1.7 x 7.82 um, five head contacts for ~0.61 mA, the narrowest that holds them: its
* head is on GN): ~0.57 V at ~0.47 mA, so A_N = g_m R_BN ~3.9 at tt. Its pole with C_GN
* (~60 fF: M_N's C_gs, MBN's drain, wire) sits near 2.2 GHz; the N booster's current is the best
* buy for the core's WR bandwidth (doc/wr_bandwidth.md).
xrbn VDD GN VSS rppd w=1.7u l=7.82u
* MBN: 39 um at ~0.47 mA, ~0.28 V overdrive (g_m/I ~6.9/V): a low overdrive is what buys the gain;
* wider loads IN with its gate, narrower lost bandwidth.
xmbn GN BG SN VSS sg13_hv_nmos w=39u l=0.45u ng=6 as=9.36p ad=7.41p ps=54.88u pd=41.28u
* R_SN: 1.2 kohm (1.7 x 7.82 um, as R_BN) source degeneration: sets MBN's current from IN (~0.6 V
* across it) and keeps the DC loop gain low (R_BN/R_SN ~1), so the stack current stays defined over
* corners.
xrsn SN VSS VSS rppd w=1.7u l=7.82u
* C_SN: cap_cmim 36 x 36 um (~1.9 pF) bypasses R_SN above ~70 MHz, where the full A_N applies.
xcsn SN VSS cap_cmim w=36u l=36u

* --- P booster MBP (common source pmos, gate on BG, output GP = M_P's gate), F4.
* R_BP: 2.64 kohm (1 x 10 um): GP ~0.56 V at 0.21 mA; A_P = g_m R_BP ~2.7.
xrbp GP VSS VSS rppd w=1u l=10u
* MBP: 30 um pmos in its own n-well at its source; ~0.21 mA at V_SG ~1.0 V.
xmbp GP BG SP SP sg13_hv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* R_SP: 3.54 kohm (1 x 13.5 um) degeneration to VDD, ~0.76 V across it.
xrsp VDD SP VSS rppd w=1u l=13.5u
* C_SP: cap_cmim 36 x 36 um (~1.9 pF) bypasses R_SP to VSS, so that MBP's V_SG, and with it the
* stack's current, does not follow a supply ripple.
xcsp SP VSS cap_cmim w=36u l=36u

* --- Wide-range shunts at the rail ends (F11): off in HG, on in WR.
* R_sN: 0.75 kohm (1.4 x 3.78 um, four head contacts for ~0.49 mA; its head is on OUTN) plus the
* switch's ~0.2 kohm: R_N || 0.95 k ~ 0.51 kohm in WR, the same WR gain as before R_N rose to
* 1.09 kohm.
xrsn2 OUTN SWN VSS rppd w=1.4u l=3.78u
* Switch pmos 10 um at the VDD end (gate RANGEB): small, so its drain adds little to C_N via R_sN.
xswn SWN RANGEB VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* R_sP: 1.45 kohm (2 x 11 um): R_P || R_sP ~0.66 kohm in WR. P's pole (with 1/g_mf) moves up and the
* gain adder's share falls: worth ~4% of WR bandwidth at ss_hot for ~0.5 dB of WR gain; sized to keep
* >= 0.5 dB of WR gain at ff_hot (design-review F10) (doc/wr_bandwidth.md). P drops to ~0.6 V in WR.
xrsp2 P SWP VSS rppd w=2u l=11u
* Switch nmos 4 um at the VSS end (gate RANGE).
xswp SWP RANGE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends ulltia_core
