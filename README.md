# ulltia

ulltia is the photodiode transimpedance front end of an optical receive lane on IHP SG13G2
(sg13_hv devices, 3.135-3.465 V, 0-85 C). It is a current-reuse regulated cascode (CR-RGC) whose
PMOS branch's signal is steered into the NMOS branch's load by one transistor, the gain adder Mf,
after "A wideband current-reuse-RGC TIA circuit with low-power consumption" (IEICE Electronics
Express, 2019). Two ranges, set by a static pin: high gain (HG, RANGE = 0 or open), at least
64 dBohm and 1.2 GHz for 2.5 Gb/s, and wide range (WR, RANGE = 1), at least 55 dBohm and 2.5 GHz
for 5 Gb/s. It sees a 200 fF photodiode with 50 ohm series resistance and drives the limiting
amplifier's first stage.

Where it stands: every block is first-cut transistors (hand-written SPICE, schematic only). The
whole TIA meets every binding row of the specification on the schematic at the five locked corners,
with thin margins in WR (below: bandwidth 2.7% at ss_hot, gain 0.59 dB at ff_hot); nothing is drawn, extracted or modelled yet, so nothing is signed
off. The open items are listed in [signoff/pending](signoff/pending).

## Block diagram

```
 PD: iph || 200 fF -50 ohm- IN --+-- BG (joined to IN in the top cell)
                                 |
          ulltia_core            |            ulltia_buffer
   VDD - R_N -+- OUTN ---------- | ------> source follower -||- 2 pF -> cascoded CS on R_L -> OUT -> LA
              |-- M_N (gate GN <- booster MBN, gate on BG)           ^ CS gate from VCS via rhigh
              |      IN                                                (I_CS mirrors IBIAS)
              |-- M_P (gate GP <- booster MBP, gate on BG)
              +-- Mf (gate: its replica on P, filtered) -+
                           P ------------------------- R_P - VSS
   WR: shunts on R_N (pmos, RANGEB), R_P (nmos, RANGE) and R_L (pmos, RANGEB)

 RANGE -> ulltia_range (rhigh pull-down, inverter) -> RANGE, RANGEB
 IBIAS (50 uA) -> ulltia_bias -> VBN (follower's sink), VCS (CS replica), VBC (cascode), VBF (Mf replica's current)
```

Cells (one block a file, [cells/](cells/)): `ulltia_core` (IN BG OUTN RANGE RANGEB VBF VDD VSS),
`ulltia_buffer` (INN OUT RANGEB VBN VCS VBC VDD VSS), `ulltia_bias` (IBIAS VBN VBF VCS VBC VDD VSS),
`ulltia_range` (RANGE RANGEB VDD VSS), and the top `ulltia` (IN OUT RANGE IBIAS VDD VSS), which the
benches include. Each size has its reason beside the device.

## Results

All figures: schematic (no layout), ngspice 45 with the kit's models, from
`signoff run signoff/ulltia.toml` of 2026-12-21 on commit 2d0ca56. tt = 3.3 V, 27 C; worst = the
worst of the five locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) and where. Targets are the
plan's tt budgets (architecture.md, Budgets); a target missed is marked so. Limits are the
specification's and are never eased.

| Row (bench.figure) | Limit | tt HG | tt WR | Worst, where | tt target | |
|---|---|---|---|---|---|---|
| Zt at 100 MHz (ac.*_zt_dbohm) | HG >= 64, WR >= 55 dBohm | 67.67 | 58.52 | HG 64.85, WR 55.59 (ff_hot) | HG >= 67.8, WR >= 58.8 | met; tt targets missed by 0.1 / 0.3 dB |
| -3 dB bandwidth (ac.*_bw_ghz) | HG >= 1.2, WR >= 2.5 GHz | 2.17 | 3.30 | HG 1.80, WR 2.57 (ss_hot) | HG >= 1.7, WR >= 3.1 | met; WR at ss_hot by 2.7% |
| WR bandwidth, stretch | >= 3.0 GHz (printed only) | | 3.30 | 2.57 (ss_hot) | | stretch missed at ss_hot, ss_cold |
| Peaking (ac.*_peaking_db) | <= 1.5 dB | 0.31 | 0.97 | WR 1.12 (ff_hot) | <= 0.5 | met; WR target missed |
| Input-referred noise, 1 MHz-1.2 GHz, .noise (noise.hg_in_rms_ua) | <= 2 uA rms (stretch 1.4) | 0.353 | | 0.436 (ff_hot) | <= 0.8 | met |
| Power (power.*_mw) | <= 15 mW at tt | 13.78 | 14.04 | tt only | <= 11 / 12 | met; target missed by 2.8 / 2.0 mW |
| PRBS7 eye over nominal swing (eye_hg/eye_wr.ratio) | >= 0.6 | 0.991 | 0.998 | WR 0.888 (ss_hot) | | met |
| Loop phase margin (stab.*_pm_deg) | >= 45 deg | 83.3 | 78.6 | WR 75.8 (ff_cold) | >= 60 | met |
| Loop gain at 1 MHz / at its peak (stab.*_t0_db, *_tmax_db) | information | -4.8 / 7.9 dB | -4.8 / 8.0 dB | peak 6.5 dB (ss_hot) | T(DC) >= 3 | target missed by design (F4 in doc/review.md) |
| Start-up settle (startup.settle_us) | <= 5 us | 1.68 | | 2.85 (ss_cold) | <= 2 | met; target missed at ss_cold |
| Start-up state difference (startup.state_err_mv) | <= 10 mV | 0.12 | | 0.125 (ss_hot) | | met |
| OUT inside the LA window, margin (ocm.*_margin_mv) | >= 0 | 1138 | 1119 | HG 731 (ss_hot) | >= 300 | met |
| Window margin over mismatch, mean - 3 sigma, 30 samples at tt (ocm.*_margin_mv) | >= 0 | 1069 | 1070 | | | met |
| sigma(OUT) over mismatch, 30 samples at tt (ocm.*_vout_mv) | reported | 22.5 mV | 16.0 mV | | <= 20 mV | HG target missed |
| Block budget for WR: core / buffer -3 dB (core.wr_core_bw_ghz, wr_buf_bw_ghz) | project rows: >= 2.7 / >= 4.0 GHz | | 3.73 / 4.74 | 2.86 / 4.03 (ss_hot) | | met (doc/wr_bandwidth.md) |
| Model bandwidth against transistors (model.*) | <= 10% | | | | | not built: pending |

Noise comes from `.noise` (ngspice's devices are silent in transient). That the kit's rppd resistors
make thermal noise was checked once by hand (a scratch `.noise` deck, 2026-12-21, not a committed
bench): a 2 x 4.4 um rppd (604 ohm) gave the 3.16 nV/rtHz of an ideal 604 ohm resistor.

The whole table of a run is written by signoff to build/signoff/ulltia/spec/table.md (not
committed); `make sim` prints every figure at tt.

### DC plan as simulated (bench/core.sp, schematic, commit 2d0ca56; tt, and ss_cold = ss, 3.135 V, 0 C, wcs)

| Net | HG tt | HG ss_cold | WR tt | WR ss_cold |
|---|---|---|---|---|
| IN | 1.549 V | 1.474 | 1.550 | 1.476 |
| GN / GP | 2.730 / 0.564 | 2.662 / 0.469 | 2.729 / 0.563 | 2.661 / 0.468 |
| OUTN | 2.565 | 2.508 | 2.856 | 2.745 |
| P / VBF | 0.953 / 1.999 | 0.834 / 1.934 | 0.610 / 1.602 | 0.528 / 1.579 |
| follower source | 1.306 | 1.194 | 1.551 | 1.394 |
| CS gate | 1.033 | 1.099 | 1.033 | 1.099 |
| OUT | 2.454 | 2.217 | 2.758 | 2.541 |
| I_CS / I(Mf) | 1093 / 238 uA | 1084 / 237 | 1094 / 267 | 1085 / 262 |

Saturation margin, V_DS - V_DS,sat (mV), HG tt / HG ss_cold / WR tt / WR ss_cold: M_N 746 / 812 /
1032 / 1046; M_P 308 / 396 / 649 / 701; Mf 1365 / 1440 / 1991 / 1977; Mf's replica 807 / 874 / 755 /
826; MBN 1910 / 1972 / 1908 / 1969; MBP 1682 / 1774 / 1684 / 1777; follower 1639 / 1607 / 1389 /
1404; its sink 881 / 796 / 1124 / 993; CS 560 / 638 / 567 / 647; cascode 1167 / 891 / 1464 / 1207.
Over all five corners and both ranges the least of these is 207 mV (M_P, HG, ff_hot; core bench at
each corner). The range switches work in triode by design. The bias legs of ulltia_bias are not
printed by a bench: their margins (>= 0.38 V) come from scratch operating points at the five corners,
run before the core's last changes, which do not touch them.

## Sign-off

`signoff` is the project's sign-off and a tool the project needs: it is installed on the machine
(/usr/local/bin/signoff), not part of this repository. It judges every locked row of the
specification (signoff/ulltia.limits.toml, an unchanged copy of the lock) on the benches here, at
every corner and over mismatch. Only a run whose last line is **SIGNOFF PASS** is signed off. Now
the run ends in SIGNOFF OPEN: every failure is on [signoff/pending](signoff/pending) (the model rows,
and the parts not built yet: layout, extraction, model, faults, datasheet, crossings).

## Use

    make test     # the measurement scripts' tests, then signoff run on every configuration in signoff/
    make sim      # every bench at tt, both ranges: prints all figures
    make bench B=ac CORNER=ss_hot
    make prbs     # rewrite the generated PRBS sources (bench/lib/prbs7_*.inc) from bench/lib/prbs.tcl

Needs: ngspice (45), tclsh 8.6 with tcltest, make, the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk),
and signoff. `.ci/run` installs what is missing and runs `make test`.

## Files

- cells/: the four leaf blocks and the top cell
- bench/: plain ngspice decks, one a bench (ac, noise, eye_hg, eye_wr, stab, power, ocm, startup,
  core); bench/lib/: photodiode, LA stage, sources, the PRBS generator and its generated sources
- meas/: Tcl measurement scripts run as the benches' post (raw-file reader, ac, eye, window, loop
  margin, operating-point check); tests/: their tests (tests/cases/: the project's own inputs),
  and tests/faults/: planted faults
- signoff/: the configuration, the locked limits, the open items
- doc/: [review.md](doc/review.md) (each design-review finding, what answers it, the run that shows
  it), [failures.md](doc/failures.md), [wr_bandwidth.md](doc/wr_bandwidth.md) (the WR bandwidth
  budget with every pole, and the attempts); doc/design_review.rst (cases of the plan's second
  review)

## Notes

- The kit's rppd model sets no maximum body voltage, so at ff 3.465 V ngspice's OSDI layer prints
  "voltage is greater than specified by vmax" for rppd resistors whose body (bn, on VSS) sits under a
  node near VDD. It is the model's default, not a rating of the kit; the figures are unaffected.
- The kit draws one mismatch sample per device instance, fingers included, so the buffer's CS is
  drawn as five unit instances of its replica's size: HG sigma(OUT) fell from 28.3 to 22.5 mV
  (signoff runs, 30 samples at tt). The replica stays one unit; how the remaining spread divides
  between it and the CS was not run.
