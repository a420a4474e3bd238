# Design-review findings F1-F17: what answers each, and the run that shows it

design-review.md (the plan's review) lists seventeen findings, F1-F11 serious. For each: the file
that answers it, the run or test that design-review.md names, and the figure. All figures are
schematic (nothing is drawn yet), ngspice 45, 2026-12-21, on commit 2d0ca56:
"signoff run" is `signoff run signoff/ulltia.toml`; "core bench" is
`signoff sim signoff/ulltia.toml core --corner C`; "tests" is `tclsh tests/run.tcl`.
The corners and crossings beyond what is named here are not run yet (signoff/pending).

| F | What answers it (file) | Run or test named by the review | Figure | Status |
|---|---|---|---|---|
| F1 buffer bias chain | cells/ulltia_buffer.spice: follower AC-coupled by 2 pF cap_cmim, CS gate from VCS through 130 kohm rhigh; cells/ulltia_bias.spice: VCS from a diode replica of the CS | ocm prints i_cs_ua at the five corners (within +-15% of tt); window margin >= 300 mV | signoff run: I_CS 1083-1102 uA over the five corners, tt 1093 uA (-0.9% / +0.8%); worst margin 731 mV (HG, ss_hot) | met at the corners; the crossings are not run |
| F2 CS-gate pole | cells/ulltia_buffer.spice: cascoded CS (40 um as five units, 1.09 mA), follower 1.3 mA, no diode | buffer's own -3 dB with the LA load at ss_hot >= 4 GHz | core bench (buf_bw_ghz): WR 4.74 GHz tt, 4.03 ss_hot; HG 3.33 tt, 2.87 ss_hot | WR met (kept as the project row wr_buffer_bw); HG missed (2.87 GHz), where the whole HG row has margin (1.80 GHz against 1.2) |
| F3 C_N at OUTN | cells/ulltia_core.spice: R_N 1.01 kohm, small rail-end switch behind R_sN, C_N itemised in wire loads | core bench prints outn_pole_ghz at ss_hot, schematic and extracted; the drawn core's configuration holds it >= 2.2 GHz | core bench: HG 2.28 GHz tt, 1.96 GHz ss_hot (WR 3.62 / 3.06) | missed on the schematic at ss_hot (R_N was raised for F10); extraction and signoff/ulltia_core.toml come with the layout |
| F4 booster bias | cells/ulltia_core.spice: boosters at 0.28 V (N, ~0.47 mA) and 0.39 V (P, ~0.21 mA) of overdrive, rppd degeneration bypassed by 1.9 pF cap_cmim | stab: T(DC), crossover and PM at ss_cold and ff_cold; core bench: zin at 100 MHz and 2.5 GHz | signoff run (stab): PM 83.6 / 79.8 deg at ss_cold, 81.6 / 75.8 at ff_cold (HG / WR); loop gain at 1 MHz -4.9 dB, at its peak +7.7 dB (2.4x) at ss_cold, last crossover 1.8-3.4 GHz over the corners. core bench: zin 83 / 126 ohm (100 MHz / 2.5 GHz) at tt, 94 / 154 at ss_cold, 110 / 193 at ss_hot | PM met; T(DC) >= 3 missed by design: the degeneration keeps the DC loop gain ~0.6 so that the stack current stays defined, the full gain acts above ~50 MHz; Z_in(2.5 GHz) <= 60 ohm missed |
| F5 loop-gain bench | ulltia_core has the port BG; bench/stab.sp builds its own top from the leaves with a double-injection probe between IN and BG; meas/stab.tcl (worst PM over every crossing, no figure without one) | stab at tt, ss_cold, ff_cold in both ranges, schematic and extracted; a planted booster-load slip moves the PM | signoff run: PM at all five corners, both ranges, 75.8-88.6 deg, two crossings each; tests/stab.test: 12 cases (closed forms, worst in both orders, no crossing, positive feedback) | schematic done; extracted and the booster-load fault come with the layout and the faults |
| F6 Mf's gate bias | cells/ulltia_core.spice: a replica finger of Mf, diode-connected on the core's own P, fed 50 uA from ulltia_bias; Mf's gate through a 48 kohm / 1.9 pF low-pass (doc/failures.md) | core bench prints V(VBF), V(P), I(Mf), Zt(OUTN)/R_N in both ranges; a planted fault tying Mf's gate to P drops hg_zt by ~4 dB | core bench, tt: VBF 1.999 / 1.602 V, P 0.953 / 0.610 V, I(Mf) 238 / 267 uA, zt_outn_ratio 0.850 / 0.798 (HG / WR); I(Mf) 231-242 uA (HG) and 252-280 uA (WR, higher V_DS) over the five corners. signoff run, faults: tests/faults/mf_gate_on_p.patch gives hg_zt 60.43 dBohm at ff_hot (64.85 without), caught | met |
| F7 window's upper edge | bench/ocm.sp sweeps a second LA's common mode from 0 to VDD + 1.5 V; meas/window.tcl takes an edge only as a crossing inside the sweep; margin signed | measurement-script cases in both orders, top edge beyond the sweep must fail; ocm at ff_cold and ss_hot shows win_hi above VDD | tests (meas.test): edges of an asymmetric curve in both orders, top or bottom edge beyond the sweep fail, margin below / above the window negative; signoff run: win_hi 3.70 V at ss_hot (VDD 3.135), 4.03 V at ff_cold (3.465) | met |
| F8 transient-op fallback | meas/opcheck.tcl, run by the posts of ac, noise, stab and core | a case deck that forces the fallback makes the check exit non-zero | tests: tests/cases/fallback.sp (a current into a node only a capacitor holds) run by ngspice; opcheck, ac.tcl and stab.tcl refuse its log | met |
| F9 power counted the load | bench/lib/la.spice on its own supply in every deck; bench/power.sp counts V I at VDD plus V(IBIAS) I_REF | doubling the LA tail leaves hg_mw and wr_mw within 0.1 mW | signoff run (power): f9_delta_mw = 0 with a third TIA whose LA has twice the tail (LA stages 1.1 + 1.1 + 2.2 mA) | met |
| F10 gain margin at ff_hot | R_N 1.01 kohm (cells/ulltia_core.spice) | ac at ff_hot and the ss-with-bcs crossing with >= 0.5 dB to spare | signoff run: hg_zt 64.85 dBohm at ff_hot (0.85 dB to spare), wr_zt 55.59 (0.59 dB) | met at ff_hot; the crossing is not run |
| F11 range networks | plain rail-end shunts of R_N, R_P (core) and R_L (buffer) | ocm and the core bench in both ranges at all corners; every device >= 100 mV from saturation's edge | signoff run (ocm): both ranges inside the window at the five corners; core bench: smallest saturation margin of the signal path's devices 207 mV (M_P, HG, ff_hot) over the five corners and both ranges; the bias legs from scratch operating points only (>= 0.38 V) | met |
| F12 eye polarity | meas/eye.tcl: classes by bit with Zt's sign, signed opening, phase search over 3 UI | a closed eye gives a negative ratio | tests (meas.test): closed eyes negative and open ones positive for both signs of Zt | met |
| F13 start-up band | bench/startup.sp: 5 mV band | - | signoff run: settle 0.82-2.85 us | met |
| F14 RANGE left open | cells/ulltia_range.spice: rhigh pull-down ~355 kohm; bench/startup.sp's open-pin case | a start-up case with RANGE open | signoff run: open_hg_mv = 0 at the five corners (the open pin settles as HG) | met |
| F15 complex pole pair in the model | model/ulltia.sv: per range ZT0, w0 and Q (a real pair for Q < 0.5, a complex one above) and the coupling's high-pass; model/model.tcl fits w0 and Q by least squares to the product of the core's and the buffer's block responses; model/bench.tcl (the model bench) | signoff run (rows hg_model_bw, wr_model_bw, five corners, core extracted); tests/model.test | fitted Q 0.72-0.76 (HG) and 0.97-1.02 (WR): complex pairs; model -3 dB within 0.79% (HG) and 1.29% (WR) of the transistors' | met |
| F16 CI time | - | each eye deck under ~2 min | signoff run ~50 s whole on 8 cores (faults included); eye decks 12-15 s each | met |
| F17 M_P's body effect | cells/ulltia_core.spice: M_P's n-well on IN | - | M_P's V_SG ~1.0 V at tt (core bench: IN 1.549 V, GP 0.564 V) | met |

Since that table (runs of 2026-12-21 on commit 27cb8e7, the core drawn and extracted):
- F3: the drawn core's configuration (signoff/ulltia_core.toml) holds the core's own WR -3 dB
  point, wr_core_bw >= 2.7 GHz at every corner: 3.10 GHz at ss_hot, extracted. The HG OUTN pole
  alone is 2.06 GHz at ss_hot extracted (2.13 on the schematic), under the 2.2 GHz the review
  asked: R_N rose again, to 1.09 kohm, for the HG gain at the crossings (L2). Missed, as before;
  the HG bandwidth row has its margin (1.90 GHz against 1.2 at ss_hot).
- F5: stab runs on the extracted core at the five corners: PM 79.9-85.7 deg (HG), 73.8-81.8 deg
  (WR). The booster-load fault (tests/faults/booster_load_halved.patch: R_BN at half its
  resistance, in the schematic and the layout alike) was then a [[fault]] of signoff/ulltia.toml,
  caught by wr_bw (0.385 GHz at ss_hot); on the core redrawn for its wires the ac rows no longer
  catch it, and it is judged by M_P's headroom on the schematic operating point
  (signoff/ulltia_dc.toml, hg_mp_sat; the wires' section below).
- F6: the planted fault (Mf's gate on P) is now caught on the schematic operating point
  (signoff/ulltia_dc.toml, rows hg_mf_on and wr_mf_on: Mf's current), since every bench of
  signoff/ulltia.toml simulates the drawn core's layout, which a patch of the schematic leaves
  as it was; LVS in signoff/ulltia_core.toml would also refuse such a schematic.
- F8: the eye benches' posts now check for the transient-op fallback too (L5).
- F11: the smallest saturation margin of the signal path's devices over the five corners and both
  ranges is 285 mV (M_P, HG, ff_hot; dc run), 196 mV at the crossing ff / wcs / 85 C / 3.465 V.

# Review of the first landing, L1-L9: what answers each, and the run that shows it

design-review.md, section "Review of the first landing". Runs of 2026-12-21 on commit 27cb8e7 (its
cells and layout are those of this document's commit): "signoff run" is `signoff run
signoff/ulltia.toml` (the core extracted from its layout, capacitance only; the other blocks
schematic); "crossings" is `make crossings` (doc/crossings.md, schematic and extracted passes);
"dc run" is `signoff run signoff/ulltia_dc.toml` (schematic operating point).

| L | What answers it (file) | Run or test | Figure | Status |
|---|---|---|---|---|
| L1 M_P's n-well on IN | cells/ulltia.spice: xjwp (M_P's well on IN, 15.04 x 7.72 um as drawn) and xjwbp (MBP's on SP, 7.24 x 7.72 um), the kit's n-well / buried-layer junction model ddnwpsub, in the top cell, so that schematic and extracted runs both carry them | `signoff sim signoff/ulltia.toml ac`, core extracted, at ss_hot and tt, with and without the two elements (the latter on a scratch copy) | WR 2.722 GHz with, 2.763 without at ss_hot (-1.5%); tt 3.490 / 3.527 | done |
| L2 the crossings, HG gain | signoff/crossings/ulltia_all_crossings.toml and run.tcl (make crossings); R_N 1.09 kohm (cells/ulltia_core.spice); the mended crossings as rows in signoff/ulltia_crossings.toml (CI) | crossings; signoff run of signoff/ulltia_crossings.toml | HG 64.47 dBohm at ss / bcs / 85 C / 3.135 V (extracted; 63.99 before); WR's least 55.16 dBohm at sf / bcs / 85 C / 3.135 V | met; the 0.4 dB gain target missed by WR at that one crossing (doc/wr_bandwidth.md, attempt 5) |
| L3 M_P's headroom at the crossings | R_P 1.11 kohm (cells/ulltia_core.spice); bench/core_op.sp prints every signal-path device's margin; rows hg_mp_sat, wr_mp_sat in signoff/ulltia_dc.toml (five corners and ff / wcs / 85 C / 3.465 V) and at every crossing | dc run; crossings (schematic pass: a capacitance-only extraction leaves the operating point as it is) | least 196 mV (HG, ff / wcs / 85 C / 3.465 V; 112 before), 285 mV over the five corners | met |
| L4 the low end | bench/ac.sp sweeps from 10 kHz; meas/ac.tcl prints hg_low_mhz, wr_low_mhz (tests/meas.test, ac-2.x); rows hg_low, wr_low <= 1 MHz in signoff/ulltia.toml and at four crossings in signoff/ulltia_crossings.toml; the CS gate's rhigh 214 kohm (cells/ulltia_buffer.spice) | signoff run; crossings | 0.836 / 0.840 MHz at ff_hot (1.15 / 1.17 before); start-up 3.35 us at ss_cold | met |
| L5 eye posts and the fallback | meas/eye.tcl checks run.log with meas/opcheck.tcl first | tests/meas.test post-eye-1.4, 1.5 (a log with the fallback, an aborted transient and a missing log are refused) | - | done |
| L6 bias matching | bench/core_op.sp prints every ulltia_bias transistor's saturation margin and the least per range; rows hg_bias_sat, wr_bias_sat (>= 100 mV) in signoff/ulltia_dc.toml; cells/ulltia_bias.spice: VBN's diode 2 um x 0.45 um at the sink's current density (mirrored x12, was 0.5 um x48), the cascode's replica 4.8 um (1/5 of the cascode at its density) stacked on the CS replica so that X = VCS (the 35 uA VBC leg removed); row wr_bw_mismatch (ac.wr_bw_ghz >= 2.5 GHz, every one of 30 samples at tt) in signoff/ulltia.toml | dc run (five corners and ff / wcs / 85 C / 3.465 V); `signoff sim signoff/ulltia_dc.toml core_op --corner tt --samples 100` (sink current's spread); signoff run (wr_bw_mismatch) | least bias margin 189 mV (the VBC/VCS leg's pmos xmp2, ss_hot; 629 mV at tt); sigma of the follower's sink current 2.6% / 2.8% (HG / WR) against 3.9% / 4.8% with the 0.5 um diode; WR bandwidth over 30 samples 3.455 GHz least, 3.487 mean, sigma 0.019 GHz | done; the ~2% aim for the sink's spread missed (a 4 um diode gives 2.3% for 0.16 mA more, WR power then over 15 mW in some samples: doc/failures.md) |
| L7 supply rejection | bench/psrr.sp (OUT over VDD and Zt from one operating point, 1 MHz-10 GHz; meas/info_psrr.tcl, tested in tests/info.test); doc/datasheet.md (table and doc/psrr.png) | `make info` (signoff/info/ulltia_info.toml, core extracted, five corners) | 10 mV on VDD looks like 14.8 uA (HG) and 21.3 uA (WR) of photocurrent at tt, the largest inside each band; 18.8 / 27.4 uA at ff_cold | done (information); a pseudo-differential reference is beyond the specification |
| L8 IN's pad and ESD | bench/in_cap.sp (five WR TIAs with 0-100 fF of kit MIM at IN; meas/info_incap.tcl, tested in tests/info.test); doc/datasheet.md states the reading (IN is a core pin; pad and ESD count in the 200 fF source) | `make info` at ss_hot, core extracted | WR -3 dB point 2.721 GHz with none, 2.630 with 50 fF, 2.539 with 100 fF (-6.7%) | done (information) |
| L9 one folder for documents | doc/ (doc/review.md, failures.md, wr_bandwidth.md, crossings.md, design_review.rst) | - | - | done |
| Smaller: Mf's comment, xrg's value | cells/ulltia_core.spice (Mf: ~4 x 50 uA, runs give 230-280 uA, the reason given); cells/ulltia_buffer.spice (the CS gate's rhigh, now 214 kohm, its value simulated) | - | - | done |
| Smaller: RANGE's levels, WR noise to 2.5 GHz, burst recovery, RANGE settling | bench/range_th.sp (RANGE's threshold and the pull-down's current), bench/noise.sp (wr_in_rms_2g5_ua), bench/burst.sp, bench/range_step.sp; doc/datasheet.md (pins and information table) | `make info`, core extracted, five corners | threshold 1.52 V at tt (1.43-1.62 V); WR noise to 2.5 GHz 0.702 uA rms at tt, 0.870 at ff_hot; recovery after 1 mA for 10 ns 592 / 416 ns (HG / WR) at tt, 726 / 527 ns at ss_cold; RANGE change settled in 2.39 / 2.68 us at tt, 3.47 / 3.92 us at ss_cold (the review quotes 370-490 ns and 1.6-1.9 us without its criterion; these use OUT within 5 mV, and the two are not compared) | done (information) |

The rows L6, L7, L8 and the last row above, and F5's and F15's figures: runs of 2026-12-21 on the
sources of commit ccbc14b (`signoff run` of each configuration and `make info`; doc/datasheet.md
lists them).

# Review of the drawn core, the model and the datasheet (D1-D8), and of the plan for the whole TIA drawn (P3-P5)

design-review.md, sections "Review of the drawn core, the model and the datasheet" and "Review of
the plan for the whole TIA drawn and for margin and supply". D9 (the files' style) is later work.
"signoff run X" is `signoff run signoff/X.toml` on the sources of this document's commit; "make
layout" is the layout build with its ring check (layout/lib.tcl, finish).

| Finding | What answers it (file) | Run or test | Figure | Status |
|---|---|---|---|---|
| D1 Mf's row floats | layout/ulltia_core.tcl: the dummies drawn with rings abutting those of Mf and its replica, one ring row tied to VSS at its left end; layout/lib.tcl: every guard ring registered with `tie` and followed in metal only after drawing, for all four leaves | make layout (ring lines in build/layout/CELL_draw.log) | before the fix, on the core of commit 9e26383: "ring mf does not reach VSS in metal"; now every ring of the four leaves reaches its net | done |
| D2 a junction reached by a flattened name | bench/lib/nwell.spice (M_P's n-well on IN, attached at IN by every deck); cells/ulltia.spice holds only drawn cells; MBP's junction on SP dropped | signoff sim of the ac bench at ss_hot, core extracted, on a scratch copy with the element on xcore.sp and on the tree without it | WR -3 dB 2.7212 GHz with it, 2.7209 without; HG Zt 68.453 and 68.454 dBohm (SP is bypassed to VSS by 1.9 pF) | done |
| D3 supply ripple | cells/ulltia_core.spice and layout/ulltia_core.tcl: C_SP to VSS; bench/psrr.sp: a second pair of TIAs with the photodiode's cathode on the IP's VDD (meas/info_psrr.tcl, tests/info.test); rows hg_ripple, wr_ripple in signoff/ulltia.toml; the datasheet's IN pin asks for a quiet photodiode bias | signoff sim of the psrr bench at tt, every cell extracted | 10 mV as photocurrent, in band: 6.65 / 14.12 uA (HG / WR) with a quiet bias, 27.0 / 52.7 uA with the cathode on VDD; 14.8 / 22.1 uA with C_SP to VDD (the review's scratch copy) | rows at 7.0 / 15.0 uA |
| D5 the model's delay | model/ulltia.sv (HG_TD, WR_TD), model/model.tcl (the fit from the phase), tests/model.test | the model bench of signoff run ulltia, every cell extracted (doc/model.md) | PRBS7 waveforms 1.22 / 0.71 mV rms apart at tt (20.0 / 10.6 mV without the delay, every cell schematic) | done |
| D6 the model row a fit residual | model/core.sp and model/buffer.sp (each block's own deck at the corner); model/bench.tcl compares with the whole IP, prints the error at twice the -3 dB point and the PRBS7 rms difference; doc/model.md names the roll-off that two poles cannot follow | as D5 | error at twice the -3 dB point +2.9 to +4.0 dB (HG), +5.7 to +6.5 dB (WR) over the five corners; the rows 0.73% (HG) and 0.93% (WR) at worst | done |
| D7 tb_sweep sampled before the update | model/tb_sweep.sv reads OUT on the falling edge after the update | tests/model.test | phase within 0.05 deg of the closed form at 1 GHz (0.36 deg off before) | done |
| D8 resistor rows without end dummies | layout/ulltia_core.tcl (six dummies: both ends of the 2 um row and of both 1 um rows), layout/ulltia_buffer.tcl, layout/ulltia_bias.tcl, layout/ulltia_range.tcl; layout/lib.tcl, rdummy: heads without vias, shorted to their own ring | signoff run ulltia_core, ulltia_buffer, ulltia_range (LVS drops each as shorted) | - | done |
| P3 wires between the blocks | signoff/ulltia.toml lists the drawn top with its layout beside the leaves; decks that instantiate ulltia simulate the whole extraction; stab and core keep the leaves' | signoff run ulltia, signoff run ulltia_top | every row met with the whole IP extracted; WR -3 dB 2.725 GHz at ss_hot (2.721 with the core alone extracted) | done |
| P4 the floorplan | layout/ulltia.tcl: IN at the south edge straight below the core's centre, the buffer west of the core with INN level with OUTN, bias and range above the buffer, PMOS rows folded in three | make layout; signoff extract of the top | 264.7 x 112.4 um = 0.0297 mm^2; OUTN's wire between the cells 3.8 um, but ~10 fF from the core's OUTN column to the follower's gate against the 5 fF estimate (doc/top.md), with no loss of WR bandwidth | done; OUTN's 5 fF missed |
| F1's check as it stands | bench/ocm.sp no longer prints i_cs_ua: its device probes cannot name a device of the extracted top; bench/core_op.sp prints I_CS on the schematic (signoff/ulltia_dc.toml) | signoff run ulltia_dc of make test, commit 53c0c4a | I_CS 1094-1125 uA (HG) over the five corners, tt 1111 uA (-1.5% / +1.3%) | met |
| P5 VBF undecoupled | cells/ulltia_bias.spice: IBF leaves undecoupled; the decoupling MIMs sit on the buffer's inputs (cells/ulltia_buffer.spice) | signoff run ulltia_bias (IBF 52.5-53.5 uA over the five corners) | - | done |

# Review of the whole IP drawn: its wires (W1-W4), and D4

design-review.md, section "Review of the whole IP drawn: its wires". The sign-off stays
capacitance only; the wiring is drawn right by construction and its resistance estimated from the
drawn geometry with the kit's figures ("SG13G2 Process Specification", sections 2.13-2.15):
layout/lib.tcl's `path` procs log every element of a dc path or low-impedance node into
build/layout/CELL_paths.txt, and the design notes tabulate them. Figures from `make test` and
`make info` on the sources of commit 8dbc956 unless a row names another run.

| Finding | What answers it (file) | Run or test | Figure | Status |
|---|---|---|---|---|
| W1 the wires' resistance | layout/ulltia_core.tcl: IN on a strap of Metal2, Metal3 and Metal4 from M_N's sources to M_P's and down to the port, gates contacted at their bottom only, OUTN's run in Metal5; layout/ulltia_buffer.tcl: supply planes under the MIMs, S, X and OUT straps as wide as their current, G's stack on via arrays; layout/ulltia.tcl: IN in 2.9 um of Metal2, the buffer's supply strips, the ring 6 um on the pins' sides; the node tables of doc/core.md, doc/buffer.md, doc/top.md | held out: a scratch copy of signoff/ulltia.toml with parasitics = "rc" on the top (Magic's resistance extraction, outside the sign-off), `signoff sim ... ac --corner ss_hot,tt` | with resistance WR 2.585 GHz at ss_hot, 3.272 at tt, against 2.701 / 3.451 capacitance only (-4.3% / -5.2%); before the wiring work 2.497 / 3.13 against 2.725 / 3.473 (-8.4% / -9.8%; the review's run) | the aims: IN 0.60 / 0.46 ohm of wires in the core plus 0.16 in the top (aim 1: met on the wires; 2.0 with the farthest column's own via1 stack and Metal1); S 2.0-2.6, X 2.2 ohm (aim 3: met); OUTN, P, GN at most 4.7 ohm of wires (aim 10: met), GP 8.5 (met; 14.7 with the farthest finger); the buffer's supply paths 0.75-1.7 ohm in the cell plus ~0.25 in the top (aim 1: missed, best 1.0 for the CS's sources); G ~30 ohm plus 3.6 of gate poly (aim 3: missed, each 0.5 um of its line costs ~0.01 GHz of the buffer's row, which holds 0.012) |
| W2 currents beyond the density limits | layout/lib.tcl: `path`, `share`, `hw`, `vw`, `hbox`, `vbox`, `via` (Magic's cut count), `mos` and `res` (contacts, resistor bodies) checked at half the kit's limit, an error fails the drawing run; every dc path of the five leaves and the top drawn in a path at its worst current over the five corners (bench/core_op.sp prints them); R_N and R_P 2.5 um, R_BN and R_SN 1.7 um (head contacts); the sink in 12 fingers | make layout; tests/layout.test (tests/faults/bias_channel_via_single_cut.patch must fail it) | least margin against the kit's limit 2.04x in the core, 2.0x in the buffer, 2.14x in the top's ring; no single cut on a dc path | done |
| W3 no decoupling on chip | cells/ulltia_decap.spice, layout/ulltia_decap.tcl, signoff/ulltia_decap.toml (four cells of ~1.75 pF of gate oxide, each damped by a ~40 ohm rppd); layout/ulltia.tcl: one row on the ring under the buffer and the core, the buffer's strips and the core's rails meeting only at the ring, the pins at the corner where the buffer's strips join; bench/package.sp and meas/package.tcl (tests/package.test) in make info; doc/datasheet.md, "Supply pins and bond wires" | make info (package bench, five corners, extracted) | WR -3 dB point with 1 nH and 0.3 ohm on each supply pin against an ideal supply: 1.5-3.0% higher at every corner (the decoupling holds the chip's supply together above the resonance); peaking rise at most -0.03 dB; HG at most 0.05% lost; the resonance at 1.32-1.38 GHz, 32-34 ohm; without the decoupling cells -4.2% at tt (doc/decap.md) | met: aim 3% and 0.3 dB at every corner |
| W4 gate resistance | the generator's gate contacts, finger by finger, joined in Metal1; M_N, M_P and Mf contacted at their bottom only, with two-cut stubs to GN and GP; the buffer's G stack on via arrays; estimates in doc/core.md and doc/buffer.md | - | M_N 7.4, M_P 6.5, MBN 4.2, MBP 4.0 ohm; Mf ~20 ohm of cuts behind R_FG's 48 kohm; the CS 3.6, the follower 3.6, the sink 6 ohm | estimated; the CS's gate alone is over G's 3 ohm aim |
| D4 IN's pad and ESD | no change beyond the datasheet's reading (L8) | make info, in_cap at ss_hot | WR -3 dB point at ss_hot with 0 / 50 / 100 fF more at IN: 2.701 / 2.610 / 2.521 GHz | information |

Also in this work: the booster-load fault (tests/faults/booster_load_halved.patch) stopped failing
the ac rows on the redrawn core (WR 3.47 GHz at tt on a patched copy, against 0.46 on the first
core: M_P sat at the edge of saturation, 10 mV at tt, and the collapse hung on a few mV). It is a
[[fault]] of signoff/ulltia_dc.toml now, caught by hg_mp_sat at every run (10.5 mV at tt,
-115 mV at ff_cold on a patched copy of commit 01b9a32); on the whole IP extracted it still moves
the high-gain response (HG -3 dB 1.91 against 2.23 GHz at tt) and, on a patched copy of commit
b333928, the model's fitted high-gain pole pair (F0 1.98 against 2.13 GHz at tt).
