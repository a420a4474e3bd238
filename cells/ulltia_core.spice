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
* DC plan at tt, 3.3 V, 27 C (bench/core.sp prints the simulated one, README.md lists it): IN ~1.55 V,
* GN ~2.73 V, GP ~0.56 V, OUTN ~2.57 V (HG) / ~2.86 V (WR), P ~0.95 V (HG) / ~0.6 V (WR); the stack
* carries ~0.49 mA, Mf ~0.24 mA and its replica 50 uA.
*
* Every MOS: as/ad/ps/pd written out with the kit's own formula for its ng (sg13g2_moshv_mod.lib,
* z1 = 0.34 um, z2 = 0.38 um; an even ng puts the sources on the outer ends).
* rppd: ~257 ohm/sq plus ~35 ohm um / w of heads at each end, tc1 +170 ppm/K.

.subckt ulltia_core IN BG OUTN RANGE RANGEB VBF VDD VSS

* --- Input stage: series NMOS / PMOS common gate on rppd loads.
* R_N: 1.01 kohm (2 um x 7.6 um). Drop ~0.73 V at 0.72 mA (M_N and Mf) leaves M_N ~1 V of V_DS at
* 3.135 V; sets
* the HG gain, (x_N + x_P s_f) R_N ~ 0.9 R_N, with 1.2 dB to spare at ff_hot (bcs rppd, hot g_m;
* design-review F10), and the OUTN pole with C_N at ~2.1 GHz (tt).
xrn  VDD OUTN VSS rppd w=2u l=7.6u
* M_N: CG nmos, body at VSS (V_SB ~1.55 V, V_th ~0.95 V). 30 um: ~0.48 mA at ~0.3 V overdrive,
* g_m ~3.0 mS; 20 or 40 um lost WR bandwidth (C_gs on GN against g_m at IN).
xmn  OUTN GN IN VSS sg13_hv_nmos w=30u l=0.45u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
* M_P: CG pmos in its own n-well tied to IN (no body effect, F17). 80 um at ~0.5 mA: V_SG ~0.99 V,
* g_m ~2.5 mS: the P side's share of the input admittance is what the IN pole lacks; 40 -> 80 um
* bought ~8% of WR bandwidth at ss_hot. Its drain (P) keeps >= 0.2 V of saturation margin.
xmp  P GP IN IN sg13_hv_pmos w=80u l=0.4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
* Mf: the gain adder. Source on P, drain on OUTN, gate on VBFG. 20 um (4 x 5 um) at 4 x the replica's
* 50 uA, ~0.24 mA: g_mf ~1.7 mS, so g_mf R_P ~2 and s_f ~0.67 of M_P's signal current reaches R_N.
xmf  OUTN VBFG P VSS sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* Mf's bias (F6): a replica finger (5 um) of Mf, diode-connected, with its source on P itself, takes
* the 50 uA that ulltia_bias mirrors from IBIAS into VBF. So VBF = P + V_GS(Mf at the replica's current
* density) at every corner and range, and I(Mf) = 4 x 50 uA whatever the stack current and P do.
xmfr VBF VBF P VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* VBF reaches Mf's gate through a low-pass, 48 kohm rhigh (0.5 x 15 um) and 1.9 pF: corner ~1.7 MHz,
* below the band (PRBS7 at 2.5 Gb/s reaches down to 20 MHz) and near the buffer's coupling corner.
* Above it Mf's gate is an AC ground and Mf a common-gate device, as the gain adder needs; without it
* the diode would make the gate follow P, and s_f would vanish. The filter sits in a positive loop of
* gain s_f ~0.7 (VBFG -> I(Mf) -> P -> VBF), which stretches its time constant ~3x: at 200 kohm OUT took
* ~7 us to settle after power-up (docs/failures.md); at 48 kohm it takes < 3 us.
xrfg VBF VBFG VSS rhigh w=0.5u l=15u b=0
xcfg VBFG VSS cap_cmim w=36u l=36u
* R_P: 1.19 kohm (2 um x 9 um). Carries the stack, Mf and the replica, ~0.75 mA: P ~0.95 V at tt and
* <= 1.08 V at ff, so M_P keeps >= 0.2 V of saturation margin; with g_mf it sets s_f (g_mf R_P ~2).
xrp  P VSS VSS rppd w=2u l=9u

* --- N booster MBN (common source, gate on BG, output GN = M_N's gate), F4.
* R_BN: 1.2 kohm (1 x 4.5 um): ~0.57 V at ~0.47 mA, so A_N = g_m R_BN ~3.9 at tt. Its pole with C_GN
* (~60 fF: M_N's C_gs, MBN's drain, wire) sits near 2.2 GHz; the N booster's current is the best
* buy for the core's WR bandwidth (docs/wr_bandwidth.md).
xrbn VDD GN VSS rppd w=1u l=4.5u
* MBN: 39 um at ~0.47 mA, ~0.28 V overdrive (g_m/I ~6.9/V): a low overdrive is what buys the gain;
* wider loads IN with its gate, narrower lost bandwidth.
xmbn GN BG SN VSS sg13_hv_nmos w=39u l=0.45u ng=6 as=9.36p ad=7.41p ps=54.88u pd=41.28u
* R_SN: 1.2 kohm source degeneration: sets MBN's current from IN (~0.6 V across it) and keeps the
* DC loop gain low (R_BN/R_SN ~1), so the stack current stays defined over corners.
xrsn SN VSS VSS rppd w=1u l=4.5u
* C_SN: cap_cmim 36 x 36 um (~1.9 pF) bypasses R_SN above ~70 MHz, where the full A_N applies.
xcsn SN VSS cap_cmim w=36u l=36u

* --- P booster MBP (common source pmos, gate on BG, output GP = M_P's gate), F4.
* R_BP: 2.64 kohm (1 x 10 um): GP ~0.56 V at 0.21 mA; A_P = g_m R_BP ~2.7.
xrbp GP VSS VSS rppd w=1u l=10u
* MBP: 30 um pmos in its own n-well at its source; ~0.21 mA at V_SG ~1.0 V.
xmbp GP BG SP SP sg13_hv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* R_SP: 3.54 kohm (1 x 13.5 um) degeneration to VDD, ~0.76 V across it.
xrsp VDD SP VSS rppd w=1u l=13.5u
* C_SP: cap_cmim 36 x 36 um (~1.9 pF) bypasses R_SP to VDD.
xcsp VDD SP cap_cmim w=36u l=36u

* --- Wide-range shunts at the rail ends (F11): off in HG, on in WR.
* R_sN: 0.85 kohm (2 x 6.3 um) plus the switch's ~0.2 kohm: R_N || 1.05 k ~ 0.52 kohm in WR.
xrsn2 OUTN SWN VSS rppd w=2u l=6.3u
* Switch pmos 10 um at the VDD end (gate RANGEB): small, so its drain adds little to C_N via R_sN.
xswn SWN RANGEB VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* R_sP: 1.45 kohm (2 x 11 um): R_P || R_sP ~0.66 kohm in WR. P's pole (with 1/g_mf) moves up and the
* gain adder's share falls: worth ~4% of WR bandwidth at ss_hot for ~0.5 dB of WR gain; sized to keep
* >= 0.5 dB of WR gain at ff_hot (design-review F10) (docs/wr_bandwidth.md). P drops to ~0.6 V in WR.
xrsp2 P SWP VSS rppd w=2u l=11u
* Switch nmos 4 um at the VSS end (gate RANGE).
xswp SWP RANGE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* --- Estimated wire loads (kit cparasitic), until the core is drawn.
* IN: two CG sources and two booster gates within ~40 um: ~15 fF.
xwin  IN VSS cparasitic c=15f
* OUTN: M_N, Mf, R_N and R_sN inside the core, ~10 fF (the run to the follower is the buffer's INN
* load).
xwoutn OUTN VSS cparasitic c=10f
* P, GN, GP: short local nets, ~5 fF each.
xwp   P VSS cparasitic c=5f
xwgn  GN VSS cparasitic c=5f
xwgp  GP VSS cparasitic c=5f

.ends ulltia_core
