# Wide-range bandwidth at ss_hot: the budget with every pole, and the attempts that closed it

The row wr_bw asks for 2.5 GHz in the wide range (WR) at every corner; ss_hot (ss, 3.135 V, 85 C,
rppd and MIM wcs) is the slowest. The plan's budget (architecture.md, Budgets) counted only OUTN's
and OUT's poles and put WR at >= 3.1 GHz at tt; counted with every pole it misses (doc/design_review.rst,
case 1). All figures below are schematic, ngspice 45, from `signoff sim signoff/ulltia.toml core`
(block figures) and `signoff run signoff/ulltia.toml` (whole TIA), 2026-12-21, unless an attempt
says otherwise.

## The budget now, WR, schematic (commit 2d0ca56)

| Block and what sets its poles | tt | ss_hot | row (every corner) |
|---|---|---|---|
| Core, photocurrent to OUTN (photodiode 200 fF / 50 ohm with Z_in; P with R_P or R_sP and 1/g_mf; OUTN with R_N or R_sN and C_N), core.wr_core_bw_ghz | 3.73 GHz | 2.86 GHz | wr_core_bw >= 2.7 |
| of which OUTN alone (impedance at OUTN, -3 dB), core.wr_outn_pole_ghz | 3.62 GHz | 3.06 GHz | - |
| Z_in of the TIA at 2.5 GHz (booster roll-off), core.wr_zin_2g5_ohm | 120 ohm | 190 ohm | - |
| Buffer, OUTN to OUT with the LA stage (follower into the CS gate, cascode node, OUT on R_L), core.wr_buf_bw_ghz | 4.74 GHz | 4.03 GHz | wr_buffer_bw >= 4.0 |
| Whole TIA, ac.wr_bw_ghz | 3.30 GHz | 2.57 GHz | wr_bw >= 2.5 (locked) |

The two blocks' -3 dB points combine roughly as 1/f^2 add: 2.86 and 4.03 GHz give ~2.3 GHz; the
whole TIA reaches 2.57 GHz because the regulated cascode's inductive input leaves ~0.9 dB of peaking
(wr_peaking at ss_hot), which the row allows (1.5 dB). The minimum -3 dB points that close 2.5 GHz,
as now split: the core >= 2.7 GHz and the buffer >= 4.0 GHz (the plan's F2 figure) at every corner;
both are rows of signoff/ulltia.toml. The margin is thin (2.7% on wr_bw, 0.8% on wr_buffer_bw at
ss_hot): extraction and mismatch will take part of it, so the next round on the corners starts here.
The plan's proposal to spend spare power on the buffer found none to spend: the IP takes 13.8 /
14.0 mW of its 15, and the buffer's follower current turned out to buy little (attempt 4).

## The budget on the drawn core (commit 27cb8e7, the core extracted)

`signoff run signoff/ulltia.toml` (core and ac benches), the core extracted from its layout
(capacitance only), the other blocks schematic; the cells of attempt 5 below.

| Block | tt | ss_hot | row (every corner) |
|---|---|---|---|
| Core, photocurrent to OUTN, core.wr_core_bw_ghz | 4.01 GHz | 3.10 GHz | wr_core_bw >= 2.7 |
| of which OUTN alone, core.wr_outn_pole_ghz | 3.98 GHz | 3.37 GHz | - |
| Z_in of the TIA at 2.5 GHz, core.wr_zin_2g5_ohm | 115 ohm | 187 ohm | - |
| Buffer, OUTN to OUT with the LA stage, core.wr_buf_bw_ghz | 4.72 GHz | 4.015 GHz | wr_buffer_bw >= 4.0 |
| Whole TIA, ac.wr_bw_ghz | 3.49 GHz | 2.72 GHz | wr_bw >= 2.5 (locked) |

The drawn core came out lighter than the estimates it replaced (19.6 fF on IN, 8.8 fF on OUTN with
every coupling counted), and the extracted devices take the kit's pre_layout = 0: the whole TIA
is 2.70 GHz at ss_hot with every block schematic and 2.72 GHz with the core extracted, including
M_P's n-well junction on IN (-1.5%). The thin margin is now the buffer's row, 0.4% at ss_hot.

## Attempts (each a change, its figure, and whether it was kept)

Baseline: commit d739b44 cells, whole TIA WR 2.20 GHz at ss_hot (signoff run), core 2.49 GHz,
buffer 3.06 GHz. Runs marked scratch are ngspice runs of decks written for the attempt and not
kept (the kit's models, the same corners, the whole TIA or the block named); runs marked signoff
are `signoff sim` of the project's benches.

1. Core sizing (scratch, ss_hot, whole TIA WR):
   booster currents x1.5 / x2 with the devices scaled: 2.10 / 1.98 GHz (their gates load IN);
   x0.7 / x0.5: 2.07 / 1.94; M_N 15 / 35 um: 2.03 / 2.10; M_P 25 / 60 / 80 um: 2.01 / 2.23 / 2.24;
   OUTN's WR shunt much stronger (R_sN 2 x 5 um): 2.17 at 0.8 dB less WR gain (OUTN is not the
   limit); the R_L WR shunt stronger: 2.15; OUTN's wire load removed (a sensitivity, not a design):
   2.20; half the photodiode capacitance (a sensitivity only): 2.36; more stack current with an
   ideal bleed into OUTN and wider M_N, M_P: 2.17-2.19. Kept: M_P 60 um.
2. Buffer (scratch, then signoff at tt, ss_hot, ff_hot): follower current and width, MIM size,
   cascode width, CS width at fixed current, switch size, rhigh value (sweeps of each). Kept: the CS
   at 40 um and 1.09 mA (half the capacitance on the follower), cascode 24 um with its replica
   matched, follower at 1.74 mA, R_L 770 ohm (HG gain held by OUT's DC level, not width), VCS leg
   210 uA. Buffer WR 3.06 -> 4.18 GHz at ss_hot; whole TIA 2.20 -> 2.32 GHz (signoff sim ac).
3. Core again, with the new buffer (scratch, ss_hot WR / WR Zt at ff_hot):
   N booster current x1.5 (resistors only): core 2.50 -> 2.70 GHz; with R_sP 2 x 10 um: 2.47 GHz /
   55.80 dBohm; R_sP 2 x 6 um: 2.50 / 55.58; also R_sN 2 x 5.2 um: 2.52 / 55.16; N booster x1.3 and
   R_sP 2 x 10 um: 2.44 / 55.86. Kept: N booster x1.5 (0.39 mA) and R_sP 2 x 6 um: signoff run,
   wr_bw 2.502 GHz at ss_hot, wr_zt 55.58 dBohm at ff_hot, power 14.56 / 14.84 mW at tt.

4. Power moved, not added (scratch, then signoff): the follower from 1.74 back to 1.31 mA cost
   0.02 GHz and freed 0.43 mA; spent on the N booster (2x the first cut's current, MBN 39 um), M_N
   30 um and M_P 80 um, with R_P 1.19 kohm to keep M_P >= 0.2 V from saturation's edge at ff:
   signoff run (commit 620f6ef) wr_bw 2.59 GHz at ss_hot, power 13.78 / 14.05 mW, but wr_zt 55.45
   dBohm at ff_hot, under F10's 0.5 dB of spare. R_sP then 2 x 11 um (commit 2d0ca56): wr_bw 2.57 GHz
   at ss_hot, wr_zt 55.59 dBohm at ff_hot. Kept.

What did not work, and why: the boosters' gates sit on IN, so a larger booster loads the very node it
speeds up; a stronger OUTN shunt costs WR gain faster than it buys bandwidth, since OUTN is not the
slowest pole; more follower current buys little, since the CS's gate capacitance, not the
follower's output resistance alone, set that pole.

## Margin before drawing: attempts 5-7 (at most three, then the core was drawn)

Targets of the project, not limits: WR >= 2.5 GHz at ss_hot with the core's wire-load estimates
doubled and 40 fF more at IN (roughly M_P's n-well), and Zt at least 0.4 dB above its limit in each
range at every locked corner and crossing. On the cells of commit f83284a that pessimistic load
gave WR 2.344 GHz at ss_hot (2.567 without it) and the crossing ss / bcs passives / 85 C / 3.135 V
gave HG 63.99 dBohm. Runs: `signoff sim` of the ac and core benches on scratch copies of the
project (not committed) whose core carried that load, at the five corners and four crossings
(ss_bcs_hot_lv, ff_wcs_hot_hv, ff_wcs_hot_lv, ff_bcs_hot_lv, defined as in
signoff/crossings/ulltia_all_crossings.toml); schematic, 2026-12-21. Sensitivities first, each
alone on the f83284a cells, WR at ss_hot under the load: P booster twice as fast (R_BP and R_SP
halved, MBP 60 um) 2.193 GHz (less peaking, less bandwidth); N booster x1.5 2.347; follower 32 um
2.346; M_N 24 um 2.324; R_BP and R_SP +20% 2.329; without the 40 fF at IN 2.408.

5. Gain and headroom at the crossings (kept). R_N 1.01 -> 1.09 kohm (HG gain), R_P 1.19 -> 1.11
   kohm (M_P's headroom at ff with wcs passives), R_sN 0.85 -> 0.75 kohm (WR gain as before), and
   the CS gate's rhigh 131 -> 214 kohm (the low corner, design-review L4; doc/failures.md). Under
   the load: WR 2.343 GHz at ss_hot (unchanged); HG 64.48 dBohm at ss_bcs_hot_lv (was 63.99);
   M_P's margin 196 mV at ff_wcs_hot_hv (was 112); WR Zt 55.55 dBohm at ff_hot. R_L +7% instead
   of R_N gave the same HG gain but took the buffer's WR -3 dB to 3.96 GHz at ss_hot, under its
   4.0 GHz row: not kept.
6. WR poles balanced between OUTN and OUT (dropped). The OUTN pole (2.68 GHz) was slower than the
   buffer's OUT pole; a stronger OUTN shunt (R_sN 2 x 3.5 um) with a weaker R_L shunt (R_s 2 x
   14 um) keeps the WR gain and gave 2.394 GHz under the load (+2.1%), but the buffer's WR -3 dB
   fell to 3.84 GHz at ss_hot, under the wr_buffer_bw row (4.0 GHz), which is not eased. R_sN 2 x
   4.5 / R_s 2 x 11 um: 2.377 GHz, buffer 3.95 GHz. A larger OUTN switch (20 um): 2.503 GHz but WR
   Zt 54.03 dBohm at ff_hot, under its limit.
7. More input-stage g_m (dropped), each on top of the trial cells of attempts 5 and 6 (R_P 1.11
   kohm and R_L +7%, with attempt 6's shunts or R_sN 2 x 5 um), under the load. M_P 100 um: 2.449 GHz, with WR peaking 1.34 dB at ff_hot; with
   R_sP 2 x 8 um as well 2.471 GHz and 1.45 dB (limit 1.5, the peaking then rising with every
   further step); N booster load R_BN 1 x 4 / 1 x 3.5 um (more stack current): 2.434 / 2.442 GHz,
   with M_P's margin at ff_hot falling from 280 to 201 / 118 mV; Mf 15 um: 2.495 GHz, WR peaking
   1.55 dB at ff_hot (over the row).

Result: the gain targets are met at every locked corner and crossing in HG (least 64.48 dBohm,
ss_bcs_hot_lv) and in WR but one crossing, sf / bcs passives / 85 C / 3.135 V, 55.18 dBohm (0.18
dB above the limit; design-review L2's crossings; doc/crossings.md). WR at ss_hot under the
pessimistic load stays 2.34 GHz against the 2.5 GHz target: every further step costs peaking,
headroom or the buffer's row, i.e. the stack's gain-bandwidth at this power. The core was then
drawn, IN as short as the floorplan allows; the extracted figures are in README.md and
doc/crossings.md.

## The whole IP drawn

With every cell drawn and the top extracted whole (wires between the blocks included; `signoff run
signoff/ulltia.toml`, every cell extracted), the WR budget by block at ss_hot: the core 3.04 GHz
(row 2.7 GHz; 3.10 GHz with the buffer schematic in the run of commit ccbc14b's sources, before
the resistor dummies and edge ports), the buffer 4.085 GHz (row 4.0 GHz; 4.011 GHz with its
estimated wire loads in that run), and the whole TIA 2.725 GHz (2.721 GHz with the core alone
extracted). The buffer's drawn S and G carry more than their estimates (25.2 and 20.8 fF against
12 and 4 fF; doc/buffer.md), and OUTN's wire to the follower ~10 fF against 5 fF (doc/top.md), yet
the buffer's block is faster drawn than as a schematic. What makes the difference was not run
apart; for the core it was the smaller overlap capacitance of the extracted devices, which take
the kit's pre_layout = 0 (README of commit 9e26383). The stretch row (3.0 GHz at ss_hot) stays
missed at 2.725 GHz.

## After the wiring work: attempts 8-12 (the core's layout, the whole IP's WR point at ss_hot)

The wiring work (every dc path within the density rule, IN on three metals, the buffer redrawn)
left the whole IP's WR -3 dB point at 2.660 GHz at ss_hot (commit f3f9593), against 2.725 before
it. Target: >= 2.70 GHz, with no gain margin spent (WR Zt >= 55.7 dBohm and HG >= 65.5 at
ff_hot), no current added and every node's resistance as it stood (doc/core.md). Every figure is
`signoff sim signoff/ulltia.toml ac --corner ss_hot --samples 0` on that step's `make layout`,
every cell extracted (capacitance only). What the figure is sensitive to, first (scratch: the
extracted top's deck with one capacitor added, WR at ss_hot, per fF): OUTN to ground 0.010 GHz,
OUTN-GN 0.034 (M_N's drain-gate coupling, which the N booster's gain multiplies), IN-GN 0.010,
GN to ground 0.006, IN-P 0.003, IN-GP 0.0025, IN to ground 0.0018, P to ground 0.0007. IN's own
capacitance is cheap; OUTN's and the couplings into the boosters' outputs are not.

8. Gate strips off the output columns (kept). M_N's and M_P's gates contacted at their bottom end
   only, so that no strip lies under their drains' columns: OUTN-GN 1.30 to 0.90 fF, GP-P 2.89 to
   2.08, IN-GP 10.1 to 8.7; 2.660 to 2.685 GHz. Mf's row likewise, its gates joined in Metal3
   under the row: OUTN-VBFG 0.92 to 0.67 fF, 2.6883 to 2.6897. (The generator without its top
   row puts its ring too near the gate for pSD.j and pSD.i; doc/core.md, Gates.)
9. OUTN's run to the west edge (kept). In Metal5 rather than 0.3 um Metal2: 2.685 to 2.688;
   straight, with SN's way up to C_SN crossing it in Metal4: 2.7012 to 2.7027; the MIM row 4.2 um
   east of IN, the west edge and the run nearer by as much (the top keeps that edge >= 52.2 um
   west of IN): 2.6897 to 2.6926. Dropped: P, which swings in phase with OUTN (0.0023 GHz/fF of
   OUTN-P against 0.010 to ground on the scratch deck), as a Metal2 shield under the run: 2.686
   with it 1 um wide and 2.686 at 2.2 um. Magic's rules add OUTN-P (3.35 fF at 1 um) without
   taking the run's fringe off the substrate (OUTN-VSS only 5.63 to 5.06).
10. Resistor heads (kept). A rppd head is ~0.5 fF to its ring and the substrate at 2 um wide, a
   third of it the head's Via1 row and Metal2: R_BN and R_SN 2 to 1.7 um, 2.6926 to 2.6952 (GN's
   strap 0.45 um shorter with them); R_sN 2 to 1.4 um, its head on OUTN, to 2.7012. The lengths
   keep each value in ngspice within 0.3%; WR Zt at ff_hot 55.751 to 55.753 dBohm.
11. Small ones: the boosters' BG stubs off the GN and GP straps' ends, 2.6881 to 2.6883 (kept);
   VBF's Metal5 line off the OUTN strap, +0.0001 (dropped); IN's strap with its top edge lower and
   Metal4 widened under it to keep its resistance, 2.7013 to 2.7010 (dropped).
12. Resistances restored (kept, 2.7027 to 2.7011). Attempt 8's rings grow 0.19 um at the bottom,
   so the rows above the main pair rose: IN's source columns, OUTN's and P's columns and Mf's
   source columns grew longer. IN's strap rose with the pair (IN.mp 2.07 to 2.02 ohm), OUTN's and
   P's columns went 1.13 um wide, Mf's source columns 0.34 um; R_BN's 1.7 um head holds 4 Via1
   cuts against 5, so a second row of 4 sits just outside it (GN 8.78 to 8.05 ohm). GN's strap at
   1.3 um instead would have cost 0.0019 GHz (GN +0.29 fF).

Result (commit of this note): 2.701 GHz at ss_hot (row 2.5, target 2.70), HG 1.884 GHz; WR Zt at
ff_hot 55.753 dBohm, HG 65.51; the core's own row 3.026 GHz at ss_hot (row 2.7). Not done,
scratch on the same deck: M_P and M_N 25% wider, +0.03 GHz, but 1.6% more supply current and HG
Zt 0.08 dB lower at ff_hot; R_sP 2 x 10 um, +0.006 GHz for 0.04 dB of WR gain at ff_hot.
