# Wide-range bandwidth at ss_hot: the budget with every pole, and the attempts that closed it

The row wr_bw asks for 2.5 GHz in the wide range (WR) at every corner; ss_hot (ss, 3.135 V, 85 C,
rppd and MIM wcs) is the slowest. The plan's budget (architecture.md, Budgets) counted only OUTN's
and OUT's poles and put WR at >= 3.1 GHz at tt; counted with every pole it misses (doc/design_review.rst,
case 1). All figures below are schematic, ngspice 45, from `signoff sim signoff/ulltia.toml core`
(block figures) and `signoff run signoff/ulltia.toml` (whole TIA), 2026-12-21, on the cells of the
commit that adds this page, unless an attempt says otherwise.

## The budget now, WR, schematic

| Block and what sets its poles | tt | ss_hot | ss_hot need |
|---|---|---|---|
| Core, photocurrent to OUTN (photodiode 200 fF / 50 ohm with Z_in; P with R_P or R_sP and 1/g_mf; OUTN with R_N or R_sN and C_N), core_bw_ghz | 3.63 GHz | 2.75 GHz | >= 2.7 |
| of which OUTN alone (impedance at OUTN, -3 dB), wr_outn_pole_ghz | 3.73 GHz | 3.20 GHz | - |
| Z_in of the TIA at 2.5 GHz (booster roll-off), wr_zin_2g5_ohm | 141 ohm | 229 ohm | - |
| Buffer, OUTN to OUT with the LA stage (follower into the CS gate, cascode node, OUT on R_L), wr_buf_bw_ghz | 4.90 GHz | 4.19 GHz | >= 4.0 |
| Whole TIA, ac.wr_bw_ghz | 3.94 GHz (ff_cold) / see README | 2.50 GHz | >= 2.5 |

The two blocks' -3 dB points combine roughly as 1/f^2 add: 2.75 and 4.19 GHz give ~2.3 GHz; the
whole TIA reaches 2.50 GHz because the regulated cascode's inductive input leaves ~0.8 dB of peaking
(wr_peaking at ss_hot), which the row allows (1.5 dB). The minimum poles that close 2.5 GHz at
ss_hot, as now split: the core >= 2.7 GHz and the buffer >= 4.0 GHz (the plan's F2 figure). The
margin is nil (2.502 GHz): extraction and mismatch will take it, so the next round on the corners
starts here.

## Attempts (each a change, its figure, and whether it was kept)

Baseline: commit d739b44 cells, whole TIA WR 2.20 GHz at ss_hot (signoff run), core 2.49 GHz,
buffer 3.06 GHz. Scratch runs by hand (ngspice, same models and corners) unless marked signoff.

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

What did not work, and why: the boosters' gates sit on IN, so a larger booster loads the very node it
speeds up; a stronger OUTN shunt costs WR gain faster than it buys bandwidth, since OUTN is not the
slowest pole; more follower current buys little, since the CS's gate capacitance, not the
follower's output resistance alone, set that pole.
