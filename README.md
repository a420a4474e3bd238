# ulltia

ulltia is the photodiode transimpedance front end of an optical receive lane on IHP SG13G2
(sg13_hv devices, 3.135-3.465 V, 0-85 C). It is a current-reuse regulated cascode (CR-RGC) whose
PMOS branch's signal is steered into the NMOS branch's load by one transistor, the gain adder Mf,
after "A wideband current-reuse-RGC TIA circuit with low-power consumption" (IEICE Electronics
Express, 2019). Two ranges, set by a static pin: high gain (HG, RANGE = 0 or open), at least
64 dBohm and 1.2 GHz for 2.5 Gb/s, and wide range (WR, RANGE = 1), at least 55 dBohm and 2.5 GHz
for 5 Gb/s. It sees a 200 fF photodiode with 50 ohm series resistance and drives the limiting
amplifier's first stage.

Where it stands: every block is hand-written transistors; the core, ulltia_core, is drawn by a
Magic Tcl script (layout/ulltia_core.tcl), DRC clean and LVS matched, and every bench of the
sign-off simulates it as extracted from that layout (capacitance only), with the buffer, bias and
range cells and the top cell as schematic. So simulated, the whole TIA meets every binding row
of the specification at the five locked corners, both ranges, over mismatch, and at the ten
crossings (doc/crossings.md). A real-number SystemVerilog model (model/ulltia.sv), fitted at
each corner to block simulations, stays within 1.3% of the transistors' -3 dB point. The
datasheet is [doc/datasheet.md](doc/datasheet.md). Every configuration of the sign-off ends in
SIGNOFF PASS; [signoff/pending](signoff/pending) holds no open item. Nothing here has been
measured on silicon.

## Block diagram

```
 PD: iph || 200 fF -50 ohm- IN --+-- BG (joined to IN in the top cell)
                                 |
          ulltia_core (drawn)    |            ulltia_buffer
   VDD - R_N -+- OUTN ---------- | ------> source follower -||- 2 pF -> cascoded CS on R_L -> OUT -> LA
              |-- M_N (gate GN <- booster MBN, gate on BG)           ^ CS gate from VCS via rhigh
              |      IN                                                (I_CS mirrors IBIAS)
              |-- M_P (gate GP <- booster MBP, gate on BG)
              +-- Mf (gate: its replica on P, filtered) -+
                           P ------------------------- R_P - VSS
   WR: shunts on R_N (pmos, RANGEB), R_P (nmos, RANGE) and R_L (pmos, RANGEB)
   top cell: M_P's and MBP's n-well junctions to the substrate (on IN and SP)

 RANGE -> ulltia_range (rhigh pull-down, inverter) -> RANGE, RANGEB
 IBIAS (50 uA) -> ulltia_bias -> VBN (follower's sink), VCS (CS replica), VBC (cascode), VBF (Mf replica's current)
```

Cells (one block a file, [cells/](cells/)): `ulltia_core` (IN BG OUTN RANGE RANGEB VBF VDD VSS),
`ulltia_buffer` (INN OUT RANGEB VBN VCS VBC VDD VSS), `ulltia_bias` (IBIAS VBN VBF VCS VBC VDD VSS),
`ulltia_range` (RANGE RANGEB VDD VSS), and the top `ulltia` (IN OUT RANGE IBIAS VDD VSS), which the
benches include. Each size has its reason beside the device.

## Results

All figures from `signoff run` of each configuration of 2026-12-21 on the sources of commit
ccbc14b (every input that signoff lists in those runs' report.json, cells, decks, layout and
fault patches by SHA-256, is as committed here; doc/datasheet.md lists the runs), ngspice 45 with the kit's models: **extracted** core (Magic,
capacitance only, from build/layout/ulltia_core.gds), the other blocks schematic; signoff's own
tables call such a run "schematic", as they do whenever any cell is. **Model**: the real-number
model fitted by the model bench at the same corner (model/bench.tcl). tt = 3.3 V, 27 C; worst =
the worst of the five locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) and where. Targets are
the plan's tt budgets (architecture.md, Budgets); a target missed is marked so. Limits are the
specification's and are never eased. The whole table, every row with its tt and worst figure, is
in [doc/datasheet.md](doc/datasheet.md) (`make datasheet`).

| Row (bench.figure) | Limit | tt HG | tt WR | Worst, where | Model, tt HG / WR | tt target | |
|---|---|---|---|---|---|---|---|
| Zt at 100 MHz (ac.*_zt_dbohm) | HG >= 64, WR >= 55 dBohm | 68.32 | 58.64 | HG 65.53, WR 55.77 (ff_hot) | 68.32 / 58.64 | HG >= 67.8, WR >= 58.8 | met; WR tt target missed by 0.2 dB |
| -3 dB bandwidth (ac.*_bw_ghz) | HG >= 1.2, WR >= 2.5 GHz | 2.26 | 3.49 | HG 1.90, WR 2.72 (ss_hot) | 2.26 / 3.44 | HG >= 1.7, WR >= 3.1 | met; WR at ss_hot by 8.8% |
| WR bandwidth, stretch | >= 3.0 GHz (printed only) | | 3.49 | 2.72 (ss_hot) | | | stretch missed at ss_hot |
| Peaking (ac.*_peaking_db) | <= 1.5 dB | 0.36 | 1.07 | WR 1.19 (ff_hot) | pole pair Q 0.73 / 1.00 | <= 0.5 | met; WR target missed |
| Low -3 dB corner (ac.*_low_mhz), project rows | <= 1 MHz | 0.49 | 0.50 | 0.84 (ff_hot) | 0.49 / 0.50 (fitted) | | met |
| Input-referred noise, 1 MHz-1.2 GHz, .noise (noise.hg_in_rms_ua) | <= 2 uA rms (stretch 1.4) | 0.350 | | 0.434 (ff_hot) | | <= 0.8 | met |
| Power (power.*_mw) | <= 15 mW at tt | 13.98 | 14.26 | tt only | | <= 11 / 12 | met; target missed by 3.0 / 2.3 mW |
| PRBS7 eye over nominal swing (eye_hg/eye_wr.ratio) | >= 0.6 | 0.993 | 1.003 | HG 0.986 (ff_hot), WR 0.944 (ss_hot) | PRBS15: see doc/model_eyes.md | | met |
| Loop phase margin (stab.*_pm_deg) | >= 45 deg | 81.2 | 76.1 | WR 73.8 (ff_cold) | | >= 60 | met |
| Start-up settle (startup.settle_us) | <= 5 us | 2.36 | | 3.54 (ss_cold) | | <= 2 | met; target missed |
| Start-up state difference (startup.state_err_mv) | <= 10 mV | 0.12 | | 0.120 (ss_hot) | | | met |
| OUT inside the LA window, margin (ocm.*_margin_mv) | >= 0 | 1124 | 1128 | HG 722 (ss_hot) | VOUT 2.44 / 2.75 V | >= 300 | met |
| Window margin over mismatch, mean - 3 sigma, 30 samples at tt (ocm.*_margin_mv) | >= 0 | 1042 | 1088 | | | | met |
| sigma(OUT) over mismatch, 30 samples at tt (ocm.*_vout_mv) | reported | 26.2 mV | 12.1 mV | | | <= 20 mV | HG target missed |
| WR bandwidth over mismatch, 30 samples at tt (ac.wr_bw_ghz), project row | >= 2.5 GHz each | | 3.455 least | | | | met |
| Block budget for WR: core / buffer -3 dB (core.wr_core_bw_ghz, wr_buf_bw_ghz) | project rows: >= 2.7 / >= 4.0 GHz | | 4.01 / 4.71 | 3.10 / 4.011 (ss_hot) | | | met; the buffer by 0.3% (doc/wr_bandwidth.md) |
| Model bandwidth against the transistors (model.*_bw_err_pct) | <= 10% | 0.37% | 1.29% | HG 0.79% (ss_hot), WR 1.29% (tt) | | | met |
| Bias legs' least saturation margin (core_op.*_bias_sat_mv, schematic), project rows | >= 100 mV | 629 | 629 | 189 (ss_hot) | | | met |

sigma(OUT): on 100 samples at tt HG gives 26.1 mV now and 24.3 mV before the bias replicas were
resized (`signoff sim signoff/ulltia.toml ocm --samples 100`, core extracted); the 19.3 mV that
the 30 samples gave before was a low draw. The plan's 20 mV is a budget, not a row; the window
margin over mismatch, the row, holds by more than 1 V.

The same benches with every block schematic (`signoff sim signoff/ulltia.toml ac core --schematic`,
commit 27cb8e7): WR 2.70 GHz at ss_hot and HG 1.91 GHz, Zt within 0.03 dB of the extracted run. The
extraction costs nothing here: the drawn core carries 19.6 fF on IN, 8.8 fF on OUTN and 16.9 fF
on P (all couplings summed; `signoff extract signoff/ulltia_core.toml`, commit 27cb8e7), and the extracted devices take the kit's pre_layout = 0, whose
overlap capacitance is smaller than the schematic's estimate. M_P's n-well junction on IN
(xjwp in the top cell, from the drawn well) costs 1.5% of WR bandwidth at ss_hot (2.763 GHz
without it: `signoff sim` of the ac bench on a copy without the two elements, commit 27cb8e7).

Noise comes from `.noise` (ngspice's devices are silent in transient). That the kit's rppd resistors
make thermal noise is shown by bench/rppd_noise.sp at every corner (`make info`): a 2 x 4.4 um rppd
(604 ohm at tt) makes 1.00001 times the noise of an ideal resistor of its own resistance.

The crossings (ss with bcs passives, ff with wcs passives hot and cold, ff hot at 3.135 V, ss cold
at 3.465 V, sf and fs hot at 3.135 V with either passive corner) are in
[doc/crossings.md](doc/crossings.md), on the schematic and with the core extracted. The crossings
that failed before they were mended stand in CI as rows (signoff/ulltia_crossings.toml).

The real-number model (model/ulltia.sv): per range, ZT0, a pole pair (w0, Q) and the coupling's
high-pass, fitted at each corner to the product of the core's block response (photocurrent to
OUTN, the buffer as its load) and the buffer's (OUTN to OUT, the LA stage as its load); the model
bench (model/bench.tcl) runs those blocks, the fit, the model in Icarus and the whole TIA's
transistors, and prints the two rows' errors. `make model-eye` records PRBS15 eyes of the model at
the five corners in [doc/model_eyes.md](doc/model_eyes.md).

The whole table of a run is written by signoff to build/signoff/ulltia/spec/table.md (not
committed); `make sim` prints every figure at tt.

### The drawn core

![ulltia_core layout](doc/ulltia_core_layout.png)

layout/ulltia_core.tcl places the kit's generators and draws every wire (no router): IN in the
middle, the N branch left and the P branch right as mirror images, IN's strap equally long to
M_N's and M_P's sources and both booster gates on the BG line beside it; Mf's row above IN as
dummy | Mf/2 | replica | Mf/2 | dummy; the resistors in rows of one width, vertical; the three
MIMs along the top edge. 113.6 x 88.7 um = 10,073 um^2 (the plan's budget ~10,000); extracted
wiring 158 fF in all. signoff/ulltia_core.toml (`signoff run`, sources of commit ccbc14b): DRC clean (KLayout,
the kit's deck; density and antenna rules not run), LVS match (Netgen), the core's WR -3 dB point
3.10 GHz at ss_hot (row: >= 2.7 GHz), and the planted layout fault (BG strapped to IN inside the
core) caught by LVS. No resistor has dummies at its row's ends yet.

### DC plan as simulated (bench/core_op.sp, schematic operating point, `signoff run signoff/ulltia_dc.toml`, sources of commit ccbc14b; tt, and ss_cold = ss, 3.135 V, 0 C, wcs)

| Net | HG tt | HG ss_cold | WR tt | WR ss_cold |
|---|---|---|---|---|
| IN | 1.548 V | 1.474 | 1.550 | 1.476 |
| GN / GP | 2.730 / 0.564 | 2.662 / 0.469 | 2.729 / 0.563 | 2.661 / 0.468 |
| OUTN | 2.508 | 2.460 | 2.853 | 2.741 |
| P / VBF | 0.882 / 1.917 | 0.771 / 1.862 | 0.583 / 1.570 | 0.504 / 1.551 |
| follower source | 1.259 | 1.159 | 1.549 | 1.395 |
| CS gate | 1.031 | 1.097 | 1.031 | 1.097 |
| OUT | 2.440 | 2.205 | 2.748 | 2.533 |
| I_CS / I(Mf) | 1111 / 239 uA | 1099 / 237 | 1112 / 268 | 1100 / 262 |

Saturation margin, V_DS - V_DS,sat (mV), HG tt / HG ss_cold / WR tt / WR ss_cold: M_N 690 / 765 /
1029 / 1042; M_P 379 / 459 / 677 / 725; Mf 1380 / 1454 / 2016 / 1997; Mf's replica 797 / 865 / 750
/ 822; MBN 1912 / 1973 / 1908 / 1970; MBP 1680 / 1773 / 1684 / 1777; follower 1688 / 1647 / 1391 /
1406; its sink 834 / 764 / 1122 / 998; CS 719 / 795 / 727 / 804; cascode 987 / 717 / 1288 / 1037.
Over the five corners and both ranges the least of these is 285 mV (M_P, HG, ff_hot), and 196 mV
at the crossing ff / wcs / 85 C / 3.465 V; signoff/ulltia_dc.toml holds M_P's at >= 100 mV. The
range switches work in triode by design. The bias legs of ulltia_bias are printed too (every
transistor, both ranges): the least is 189 mV (the pmos of the VCS/VBC leg, ss_hot; 629 mV at tt),
held at >= 100 mV by rows hg_bias_sat and wr_bias_sat. A capacitance-only extraction leaves the
operating point as it is, so these schematic figures are the drawn core's too.

## Sign-off

`signoff` is the project's sign-off and a tool the project needs: it is installed on the machine
(/usr/local/bin/signoff), not part of this repository. Only a run whose last line is
**SIGNOFF PASS** is signed off. Its configurations, each run whole by `make test`:
- signoff/ulltia.toml: every locked row of the specification (signoff/ulltia.limits.toml, an
  unchanged copy of the lock) on the whole TIA, the core extracted, at every corner and over
  mismatch, the model's agreement with the transistors (the model bench), the project's rows
  (the WR budget by block, the low corner, the WR bandwidth over mismatch), and the second circuit
  fault (the N booster's load at half its resistance, tests/faults/booster_load_halved.patch,
  caught by wr_bw; its copy's layout is drawn again). SIGNOFF PASS.
- signoff/ulltia_core.toml (kind analog): the drawn core's DRC, LVS and extraction, its own row,
  and the layout fault. SIGNOFF PASS.
- signoff/ulltia_crossings.toml: the crossings that failed before they were mended, on the ac
  bench, the core extracted. SIGNOFF PASS.
- signoff/ulltia_dc.toml: the schematic operating point (M_P's headroom, the bias legs' margins,
  Mf's bias) at the five corners and one crossing, and the first circuit fault (Mf's gate on P).
  SIGNOFF PASS.
signoff/pending lists no open item: no row is unmet and no part of the specification is unbuilt.

## Use

    make test       # the measurement scripts' tests, make layout, then signoff run on every configuration in signoff/
    make layout     # draw ulltia_core: build/layout/ulltia_core.gds (three Magic runs)
    make sim        # every bench at tt, both ranges, the core extracted; and the schematic operating point
    make bench B=ac CORNER=ss_hot
    make crossings  # outside CI: the ac and core_op benches at the crossings, doc/crossings.md
    make model-eye  # outside CI (~15 min): PRBS15 eyes of the real-number model at the five corners, doc/model_eyes.md
    make info       # outside CI: the datasheet's information benches at the five corners, build/info/
    make plots      # outside CI: the datasheet's curves, doc/*.png (run make model-eye and make info first)
    make datasheet  # doc/datasheet.md from the runs that make test (or signoff run) and make info left
    make layout-png # doc/ulltia_core_layout.png from the drawn core (KLayout's Python module, $PYTHON_EXE)
    make prbs       # rewrite the generated PRBS sources (bench/lib/prbs7_*.inc) from bench/lib/prbs.tcl

Needs: ngspice (45), tclsh 8.6 with tcltest, make, Icarus Verilog (iverilog -g2012 and vvp: the
model bench and its tests), the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk), Magic (at least the
version that the kit's Magic tech file requires, 8.3.613), KLayout and Netgen (signoff's DRC and
LVS), and signoff; for make plots only, gnuplot (Debian: gnuplot-nox). `.ci/run` installs what is missing that Debian has, fails
clearly on what it can't, and runs `make test`.

## Files

- cells/: the four leaf blocks and the top cell
- layout/: ulltia_core.tcl (draws the core, Magic run 1), extblock.tcl (the poly resistors'
  EXTBlock, run 2), assemble.tcl (both read back, ports labelled, the final GDS, run 3),
  ulltia_core_png.py (the layout picture)
- bench/: plain ngspice decks, one a bench (ac, noise, eye_hg, eye_wr, stab, power, ocm, startup,
  core, core_op; and the information benches psrr, zt_mean, burst, range_step, range_th,
  rppd_noise, in_cap); bench/lib/: photodiode, LA stage, sources, the PRBS generator and its
  generated sources
- model/: the real-number model (ulltia.sv), its benches in Icarus (tb_sweep.sv, tb_prbs.sv,
  tb_params.svh), its fit (model.tcl), the model bench (bench.tcl, with buffer.sp, the buffer's
  block deck) and make model-eye (eye.tcl)
- meas/: Tcl measurement scripts run as the benches' post (raw-file reader, ac, eye, window, loop
  margin, operating-point check, supply rejection, capacitance at IN) and the run scripts' reader of
  files and configurations (conf.tcl); tests/: their tests and the model's (tests/cases/: the
  project's own inputs), and tests/faults/: planted faults
- signoff/: the configurations, the locked limits, the open items; signoff/crossings/: the
  crossings' configuration and run script (outside CI); signoff/info/: the information benches'
  configuration and run script (make info, outside CI)
- plots/: plots.tcl, the datasheet's curves (make plots); datasheet/: datasheet.tcl and its
  template datasheet.in.md (make datasheet)
- doc/: [datasheet.md](doc/datasheet.md) (generated) and its PNGs (generated by make plots and make
  layout-png), [model_eyes.md](doc/model_eyes.md) (generated), [review.md](doc/review.md) (each design-review finding, F1-F17 and L1-L9, what answers it,
  the run that shows it), [failures.md](doc/failures.md), [wr_bandwidth.md](doc/wr_bandwidth.md)
  (the WR bandwidth budget with every pole, and the attempts), [crossings.md](doc/crossings.md)
  (generated), design_review.rst (cases of the plan's second review), the layout picture

## Notes

- The kit's rppd model sets no maximum body voltage, so at ff 3.465 V ngspice's OSDI layer prints
  "voltage is greater than specified by vmax" for rppd resistors whose body (bn, on VSS) sits under a
  node near VDD. It is the model's default, not a rating of the kit; the figures are unaffected.
- The kit draws one mismatch sample per device instance, fingers included, so the buffer's CS is
  drawn as five unit instances of its replica's size: HG sigma(OUT) fell from 28.3 to 22.5 mV
  (signoff runs, 30 samples at tt, schematic). With the core extracted, whose every finger is a
  device of its own, and the bias replicas resized (design-review L6), it is 26.2 mV on the 30
  samples and 26.1 mV on 100 (24.3 mV on 100 before the resizing). How the spread divides between
  the CS, its replica and the core was not run.
- MBP's n-well junction (xjwbp) sits inside the core, on SP, which is no port: the top cell reaches
  it by its flattened name, xcore.sp, in the schematic and in the extracted netlist alike (Magic
  keeps the net's name sp). SP is bypassed by 1.9 pF, so the element weighs little either way.
