# ulltia

ulltia is the photodiode transimpedance front end of an optical receive lane on IHP SG13G2
(sg13_hv devices, 3.135-3.465 V, 0-85 C). It is a current-reuse regulated cascode (CR-RGC) whose
PMOS branch's signal is steered into the NMOS branch's load by one transistor, the gain adder Mf,
after "A wideband current-reuse-RGC TIA circuit with low-power consumption" (IEICE Electronics
Express, 2019). Two ranges, set by a static pin: high gain (HG, RANGE = 0 or open), at least
64 dBohm and 1.2 GHz for 2.5 Gb/s, and wide range (WR, RANGE = 1), at least 55 dBohm and 2.5 GHz
for 5 Gb/s. It sees a 200 fF photodiode with 50 ohm series resistance and drives the limiting
amplifier's first stage.

Where it stands: every block is hand-written transistors, and every block is drawn by a Magic Tcl
script from the kit's generators: the four leaves (layout/ulltia_core.tcl, ulltia_buffer.tcl,
ulltia_bias.tcl, ulltia_range.tcl), the supply's decoupling cell (layout/ulltia_decap.tcl) and the
top (layout/ulltia.tcl), which places them and draws the wires between them. Every wire, via and
contact on a dc path is drawn to half the kit's current-density limit, checked by the procs that
draw it (make layout fails under the rule), and the low-impedance nodes are wired to their
impedance; since the sign-off extracts capacitance only, each path's resistance is estimated from
the drawn geometry in the design notes. Each leaf and the top are DRC clean and LVS matched, and every bench
of the sign-off that instantiates the top simulates the whole IP as extracted from its layout
(capacitance only, wires between the blocks included). So simulated, the TIA meets every binding
row of the specification at the five locked corners, both ranges and over mismatch. A real-number
SystemVerilog model (model/ulltia.sv), fitted at each corner to block decks, stays within 1% of
the whole IP's -3 dB point. The datasheet is [doc/datasheet.md](doc/datasheet.md). Every
configuration of the sign-off ends in SIGNOFF PASS; [signoff/pending](signoff/pending) holds no
row of the specification, and lists four aims of the wiring's resistance not met (the buffer's
supply paths and G, and IN and GP counted with their farthest finger). Nothing here has been
measured on silicon.

## Block diagram

```
 PD: iph || 200 fF -50 ohm- IN --+-- BG (joined to IN in the top cell)
                                 |
          ulltia_core            |            ulltia_buffer
   VDD - R_N -+- OUTN ---------- | ------> source follower -||- 2 pF -> cascoded CS on R_L -> OUT -> LA
              |-- M_N (gate GN <- booster MBN, gate on BG)           ^ CS gate from VCS via rhigh
              |      IN                                                (CS replica beside the CS)
              |-- M_P (gate GP <- booster MBP, gate on BG)
              +-- Mf (gate: its replica on P, filtered) -+
                           P ------------------------- R_P - VSS
   WR: shunts on R_N (pmos, RANGEB), R_P (nmos, RANGE) and R_L (pmos, RANGEB)

 RANGE -> ulltia_range (rhigh pull-down, inverter) -> RANGE, RANGEB
 IBIAS (50 uA) -> ulltia_bias -> IBN (follower's sink diode), ICS (CS and cascode replicas), IBF (Mf's replica)
 VDD-VSS: four ulltia_decap cells (gate oxide in series with a damping rppd) on the supply ring
```

Cells (one block a file, [cells/](cells/)), each with its design note in doc/:

| Cell | Ports | Design note |
|---|---|---|
| ulltia | IN OUT RANGE IBIAS VDD VSS | [doc/top.md](doc/top.md) |
| ulltia_core | IN BG OUTN RANGE RANGEB VBF VDD VSS | [doc/core.md](doc/core.md) (its wiring), [doc/wr_bandwidth.md](doc/wr_bandwidth.md) (its poles) |
| ulltia_buffer | INN OUT RANGEB IBN ICS VDD VSS | [doc/buffer.md](doc/buffer.md) |
| ulltia_bias | IBIAS IBN ICS IBF VDD VSS | [doc/bias.md](doc/bias.md) |
| ulltia_range | RANGE RANGEB VDD VSS | [doc/range.md](doc/range.md) |
| ulltia_decap | VDD VSS | [doc/decap.md](doc/decap.md) |

ulltia_bias sends currents, and each mirror's diode stands in the cell of the devices it biases:
the follower's sink diode and the CS's replica unit, with the cascode's replica on it, in the
buffer, beside their copies; Mf's replica in the core, fed by IBF, which stays undecoupled.
M_P's n-well junction to the substrate, which neither the MOS model nor the extraction carries,
is a bench part (bench/lib/nwell.spice) that every deck attaches at IN.

## Results

All figures from `make test` (`signoff run` of each configuration) of 2026-12-22 on the sources of
commit 8dbc956, ngspice 45 with the kit's models: **extracted** means the whole IP as signoff
extracts it from build/layout/ulltia.gds (Magic, capacitance only), every cell and the wires
between them; signoff's tables call it "configured". **Model**: the real-number model fitted by
the model bench at the same corner (model/bench.tcl). tt = 3.3 V, 27 C; worst = the worst of the
five locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) and where. Targets are the plan's tt
budgets; a target missed is marked so. Limits are the specification's and are never eased. Every
row with its tt and worst figure is in [doc/datasheet.md](doc/datasheet.md) (`make datasheet`).

| Row (bench.figure) | Limit | tt HG | tt WR | Worst, where | Model, tt HG / WR | tt target | Status |
|---|---|---|---|---|---|---|---|
| Zt at 100 MHz (ac.*_zt_dbohm) | HG >= 64, WR >= 55 dBohm | 68.29 | 58.62 | HG 65.51, WR 55.75 (ff_hot) | 68.29 / 58.63 | HG >= 67.8, WR >= 58.8 | met; WR tt target missed by 0.2 dB |
| -3 dB bandwidth (ac.*_bw_ghz) | HG >= 1.2, WR >= 2.5 GHz | 2.23 | 3.45 | HG 1.88, WR 2.70 (ss_hot) | 2.23 / 3.42 | HG >= 1.7, WR >= 3.1 | met; WR at ss_hot by 8.0% |
| WR bandwidth, stretch | >= 3.0 GHz (printed only) | | 3.45 | 2.70 (ss_hot) | | | stretch missed at ss_hot |
| Peaking (ac.*_peaking_db) | <= 1.5 dB | 0.39 | 1.06 | WR 1.15 (ff_hot) | pole pair Q 0.73 / 1.00 | <= 0.5 | met; WR target missed |
| Low -3 dB corner (ac.*_low_mhz), project rows | <= 1 MHz | 0.49 | 0.50 | 0.83 (ff_hot) | | | met |
| Input-referred noise, 1 MHz-1.2 GHz, .noise (noise.hg_in_rms_ua) | <= 2 uA rms (stretch 1.4) | 0.357 | | 0.442 (ff_hot) | | <= 0.8 | met |
| Power (power.*_mw) | <= 15 mW at tt | 13.98 | 14.27 | tt only | | <= 11 / 12 | met; target missed by 3.0 / 2.3 mW |
| PRBS7 eye over nominal swing (eye_hg/eye_wr.ratio) | >= 0.6 | 0.987 | 0.999 | HG 0.975 (ff_cold), WR 0.934 (ss_hot) | PRBS15: doc/model_eyes.md | | met |
| Loop phase margin (stab.*_pm_deg), the leaves extracted | >= 45 deg | 80.3 | 75.1 | WR 72.8 (ff_cold) | | >= 60 | met |
| Start-up settle (startup.settle_us): 1 us supply ramp, from 95% of VDD until OUT stays within 5 mV of its final value | <= 5 us | 2.39 | | 3.53 (ss_cold) | | <= 2 | met; target missed |
| Start-up state difference (startup.state_err_mv) | <= 10 mV | 0.12 | | 0.121 (ss_hot) | | | met |
| OUT inside the LA window, margin (ocm.*_margin_mv) | >= 0 | 1124 | 1128 | HG 722 (ss_hot) | VOUT 2.44 / 2.75 V | >= 300 | met |
| Window margin over mismatch, mean - 3 sigma, 30 samples at tt | >= 0 | 1061 | 1092 | | | | met |
| sigma(OUT) over mismatch, 30 samples at tt (ocm.*_vout_mv) | reported | 19.3 mV | 11.2 mV | | | <= 20 mV | met |
| WR bandwidth over mismatch, 30 samples at tt (ac.wr_bw_ghz), project row | >= 2.5 GHz each | | 3.427 least | | | | met |
| Block budget for WR: core / buffer -3 dB (core.wr_core_bw_ghz, wr_buf_bw_ghz), the leaves extracted | project rows: >= 2.7 / >= 4.0 GHz | | 3.91 / 4.66 | 3.01 / 4.010 (ss_hot) | | | met; the buffer by 0.3% |
| Ripple as photocurrent, 10 mV, in band, quiet photodiode bias (psrr.*_ripple_ua_peak), project rows at tt | <= 7.0 / 15.0 uA | 6.55 | 13.31 | tt only | | | met |
| Model bandwidth against the transistors (model.*_bw_err_pct) | <= 10% | 0.12% | 0.75% | HG 0.63% (ss_hot), WR 0.82% (ff_cold) | | | met |
| Bias chain's least saturation margin (core_op.*_bias_sat_mv, schematic), project rows | >= 100 mV | 629 | 629 | 189 (ss_hot) | | | met |

Configurations of one block each (their own runs in `make test`, the block extracted, the rest of
its bench schematic): the core's WR -3 dB point 3.026 GHz at ss_hot (row 2.7), the buffer's 4.012
GHz at ss_hot (row 4.0), ICS's current 219.1-224.2 uA over the five corners (row 178.5-241.5),
RANGE's threshold 1.43-1.62 V (row 0.8-2.4), one decoupling cell's capacitance 1.70-1.84 pF and
series resistance 37.3-42.0 ohm (rows >= 1.5 pF, 25-60 ohm), and the whole IP's WR -3 dB point
2.701 GHz at ss_hot (signoff/ulltia_top.toml, row 2.5).

The wiring work cost the capacitance-only figures what its wider straps add, and gains what the
extraction cannot see: the whole IP's WR -3 dB point at ss_hot was 2.725 GHz before it, 2.701
now. A held-out run of the same decks with the wires' resistance extracted too (a scratch copy
of signoff/ulltia.toml with parasitics = "rc" on the top, outside the sign-off; section W1 of
[doc/review.md](doc/review.md)) gives 2.585 GHz at ss_hot and 3.272 at tt (-4.3% / -5.2% against
capacitance only), where the IP before the wiring work gave 2.497 / 3.13 (-8.4% / -9.8%).

sigma(OUT): HG 19.3 mV on the 30 samples with every cell extracted (17.3 mV before the wiring
work, when the sink was six fingers of 4 um; 26.2 mV when the buffer, its replicas and the bias
cell were schematic, `signoff run signoff/ulltia.toml` on the sources of commit ccbc14b, the core
alone extracted): each extracted finger is a device of its own and draws its own sample. How the
spread divides between the CS, its replica, the sink and the core was not run.

Supply ripple (bench/psrr.sp, tt, extracted): 10 mV looks like 6.55 / 13.31 uA (HG / WR) in band
with the photodiode's cathode on a quiet bias, and 27.1 / 49.2 uA with the cathode on the IP's
VDD, which the datasheet's IN pin warns against. With MBP's source bypass to VDD it was 14.8 /
22.1 uA (quiet bias, every cell schematic, tt: the scratch copy of the design review's finding D3,
not run here).

Noise comes from `.noise` (ngspice's devices are silent in transient). That the kit's rppd resistors
make thermal noise is shown by bench/rppd_noise.sp at every corner (`make info`).

The crossings (ss with bcs passives, ff with wcs passives hot and cold, ff hot at 3.135 V, ss cold
at 3.465 V, sf and fs hot at 3.135 V with either passive corner) are in
[doc/crossings.md](doc/crossings.md), on the schematic and with every cell extracted. The
crossings that failed before they were mended stand in CI as rows (signoff/ulltia_crossings.toml).

The real-number model (model/ulltia.sv): per range, ZT0, a pole pair (w0, Q), a delay TD and the
coupling's high-pass, fitted at each corner to the core's block deck (model/core.sp: photocurrent
to OUTN, the buffer as its load) and the buffer's (model/buffer.sp: OUTN to OUT, the LA stage as
its load), both built from the leaves; the model bench runs them, the fit, the model in Icarus and
the whole IP's transistors, and prints the two rows' errors, the error at twice the -3 dB point
and the rms difference of the PRBS7 waveforms ([doc/model.md](doc/model.md)). `make model-eye`
records PRBS15 eyes of the model at the five corners in [doc/model_eyes.md](doc/model_eyes.md).

The whole table of a run is written by signoff to build/signoff/ulltia/spec/table.md (not
committed); `make sim` prints every figure at tt.

## Layout

![ulltia layout](doc/ulltia_layout.png)

layout/ulltia.tcl places the four leaves' and the decoupling cells' GDS and draws every wire
between them (no router): the core on the east with IN leaving at the south edge straight below
its centre, through a slot in the decoupling row; on the west the buffer, flipped so that its INN
stands level with the core's OUTN 3.8 um away, and above it the bias and range cells, all facing
one channel; RANGE and IBIAS at the north edge, OUT at the west edge; four decoupling cells in a
row along the south side; a VSS ring on Metal3 under a VDD ring on Metal4, 6 um wide on the south
and west sides, with the supply pins at the south-west corner, where the buffer's supply strips
join it ([doc/top.md](doc/top.md)). Sizes from Magic's bounding boxes of `make layout`:

| Cell | Size (um) | Area (um^2) | Drawn by |
|---|---|---|---|
| ulltia | 268.7 x 136.3 | 36,624 | layout/ulltia.tcl |
| ulltia_core | 113.6 x 93.0 | 10,564 | layout/ulltia_core.tcl |
| ulltia_buffer | 138.3 x 62.2 | 8,602 | layout/ulltia_buffer.tcl |
| ulltia_bias | 77.2 x 27.9 | 2,153 | layout/ulltia_bias.tcl |
| ulltia_range | 17.4 x 32.2 | 559 | layout/ulltia_range.tcl |
| ulltia_decap (four) | 45.8 x 18.3 | 836 each | layout/ulltia_decap.tcl |

The top was 264.7 x 112.4 um (29,744 um^2) before the wiring work: the decoupling row and the
wider ring take the difference.

Each leaf and the top: DRC clean (KLayout, the kit's deck; density and antenna rules not run) and
LVS matched (Netgen) in its own configuration; every guard ring reaches its rail in metal (the
ring check of make layout); every resistor row has a dummy at each end, and every matched MOS row
its dummies (the CS's units with their replica, the sink with its diode, the bias cell's PMOS legs
folded in three rows about their diode, Mf with its replica). Every dc path is drawn inside a
`path` of layout/lib.tcl with its worst current over the five corners (bench/core_op.sp prints
them): a wire, via box, contact row or resistor body under half the kit's limit (SG13G2 Process
Specification, section 2.15), or a layer change on one cut, prints an error and make layout fails
(tests/layout.test plants a single cut). build/layout/CELL_paths.txt lists every element with its
resistance; the design notes carry each cell's table of dc paths and node resistances. Extracted
wiring on the top's nets: IN 38.7 fF, OUTN 19.3 fF, OUT 11.0 fF (`signoff extract
signoff/ulltia_top.toml ulltia`; 32.4, 18.9 and 7.3 before the wiring work).

![ulltia_core layout](doc/ulltia_core_layout.png)

### DC plan as simulated (bench/core_op.sp, schematic operating point, `signoff run signoff/ulltia_dc.toml` of make test; tt, and ss_cold = ss, 3.135 V, 0 C, wcs)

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
range switches work in triode by design. The bias chain (ulltia_bias's mirrors and legs, and the
replicas in the buffer) is printed too: the least is 189 mV (the ICS leg's pmos, ss_hot), held at
>= 100 mV by rows hg_bias_sat and wr_bias_sat. Moving the diodes into the buffer left every node
and current of this table as it was. A capacitance-only extraction leaves the operating point as
it is, so these schematic figures are the drawn IP's too.

## Sign-off

`signoff` is the project's sign-off and a tool the project needs: it is installed on the machine
(/usr/local/bin/signoff), not part of this repository. Only a run whose last line is
**SIGNOFF PASS** is signed off. Its configurations, each run whole by `make test`:

| Configuration | What it holds | Planted fault |
|---|---|---|
| signoff/ulltia.toml | every locked row of the specification (signoff/ulltia.limits.toml, an unchanged copy of the lock) on the whole IP, every cell extracted, at every corner and over mismatch; the model's agreement with the transistors; the project's rows (the WR budget by block, the low corner, the WR bandwidth over mismatch, the ripple rows) | - |
| signoff/ulltia_top.toml (analog) | DRC, LVS and extraction of the whole IP; WR -3 dB at the five corners | - |
| signoff/ulltia_core.toml (analog) | the core's DRC, LVS and extraction; its WR -3 dB point with the buffer as load | BG strapped to IN inside the core, caught by LVS |
| signoff/ulltia_buffer.toml (analog) | the buffer's DRC, LVS and extraction; its WR -3 dB point from OUTN to OUT with the LA stage as load | a CS unit's drain on the VCS line, caught by LVS |
| signoff/ulltia_bias.toml (analog) | the bias cell's DRC, LVS and extraction; ICS's current within +-15% of 210 uA | - |
| signoff/ulltia_range.toml (analog) | the range cell's DRC, LVS and extraction; RANGE's threshold between 0.8 and 2.4 V | - |
| signoff/ulltia_decap.toml (analog) | the decoupling cell's DRC, LVS and extraction; its capacitance and damping resistance | - |
| signoff/ulltia_dc.toml | the schematic operating point: M_P's headroom, the bias chain's margins, Mf's bias, at the five corners and one crossing | Mf's gate on P, caught by hg_mf_on; the N booster's load at half its resistance (tests/faults/booster_load_halved.patch), caught by hg_mp_sat |
| signoff/ulltia_crossings.toml | the crossings that failed before they were mended, on the ac bench, every cell extracted | - |

signoff/pending holds no row: no row is unmet and no part of the specification is unbuilt. It
lists, under keys of the project's own, the wiring's resistance aims not met, with their figures.
The density rule is the project's own check (signoff judges no current density): make layout
fails under it, and tests/layout.test plants a single-cut via on a dc path
(tests/faults/bias_channel_via_single_cut.patch) that must fail it.
The stretch row of WR bandwidth (3.0 GHz) is printed and missed at ss_hot; it gates nothing.

## Use

    make test       # the measurement scripts' tests, make layout, then signoff run on every configuration in signoff/
    make layout     # draw the leaves (three Magic runs each, with the ring check and the density rule) and the top: build/layout/
    make sim        # every bench at tt, both ranges, every cell extracted; and the schematic operating point
    make bench B=ac CORNER=ss_hot
    make crossings  # outside CI: the ac and core_op benches at the crossings, doc/crossings.md
    make model-eye  # outside CI: PRBS15 eyes of the real-number model at the five corners, doc/model_eyes.md
    make info       # outside CI: the datasheet's information benches at the five corners, build/info/
    make plots      # outside CI: the datasheet's curves, doc/*.png (run make model-eye and make info first)
    make datasheet  # doc/datasheet.md from the runs that make test, make info and make crossings left
    make layout-png # doc/ulltia_layout.png and doc/ulltia_core_layout.png (KLayout's Python module, $PYTHON_EXE)
    make prbs       # rewrite the generated PRBS sources (bench/lib/prbs7_*.inc) from bench/lib/prbs.tcl

Needs: ngspice (45), tclsh 8.6 with tcltest, make, Icarus Verilog (iverilog -g2012 and vvp: the
model bench and its tests), the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk), Magic (at least the
version that the kit's Magic tech file requires, 8.3.613), KLayout and Netgen (signoff's DRC and
LVS), and signoff; for make plots only, gnuplot (Debian: gnuplot-nox). `.ci/run` installs what is
missing that Debian has, fails clearly on what it can't, and runs `make test`.

## Files

- cells/: the four leaf blocks, the decoupling cell and the top cell
- layout/: one script a cell (ulltia_core.tcl, ulltia_buffer.tcl, ulltia_bias.tcl, ulltia_range.tcl,
  ulltia_decap.tcl, Magic run 1 of each; ulltia.tcl, the top), lib.tcl (the procs they share: the
  density rule on dc paths, the paths' resistance log, and the ring check),
  extblock.tcl (the poly resistors' EXTBlock, run 2), assemble.tcl (ports labelled, the final GDS,
  run 3), png.py (the pictures)
- bench/: plain ngspice decks, one a bench (ac, noise, eye_hg, eye_wr, stab, power, ocm, startup,
  core, core_op, psrr, bias, range; and the information benches zt_mean, burst, range_step,
  range_th, rppd_noise, in_cap, package; decap, the decoupling cell's own); bench/lib/: photodiode, M_P's well junction, LA stage, sources,
  the PRBS generator and its generated sources
- model/: the real-number model (ulltia.sv), its benches in Icarus (tb_sweep.sv, tb_prbs.sv,
  tb_params.svh), its fit (model.tcl), the model bench (bench.tcl, with the block decks core.sp and
  buffer.sp) and make model-eye (eye.tcl)
- meas/: Tcl measurement scripts run as the benches' post (raw-file reader, ac, eye, window, loop
  margin, operating-point check, supply rejection, capacitance at IN, bond wires) and the run scripts' reader of
  files and configurations (conf.tcl); tests/: their tests and the model's (tests/cases/: the
  project's own inputs), tests/layout.test (the density rule in make layout), and tests/faults/:
  planted faults
- signoff/: the configurations, the locked limits, the open items; signoff/crossings/: the
  crossings' configuration and run script (outside CI); signoff/info/: the information benches'
  configuration and run script (make info, outside CI)
- plots/: plots.tcl, the datasheet's curves (make plots); datasheet/: datasheet.tcl and its
  template datasheet.in.md (make datasheet)
- doc/: [datasheet.md](doc/datasheet.md) (generated) and its PNGs (generated by make plots and make
  layout-png); the design notes [top.md](doc/top.md), [core.md](doc/core.md),
  [buffer.md](doc/buffer.md), [bias.md](doc/bias.md), [range.md](doc/range.md),
  [decap.md](doc/decap.md), [model.md](doc/model.md) and
  [wr_bandwidth.md](doc/wr_bandwidth.md) (the WR bandwidth budget with every pole, and the
  attempts); [model_eyes.md](doc/model_eyes.md) and [crossings.md](doc/crossings.md) (generated);
  [review.md](doc/review.md) (each design-review finding, F1-F17, L1-L9, D1-D8, P3-P5 and W1-W4,
  what answers it, the run that shows it); [failures.md](doc/failures.md); design_review.rst
  (cases of the plan's second review)

## Notes

- The kit's rppd model sets no maximum body voltage, so at ff 3.465 V ngspice's OSDI layer prints
  "voltage is greater than specified by vmax" for rppd resistors whose body (bn, on VSS) sits under a
  node near VDD. It is the model's default, not a rating of the kit; the figures are unaffected.
- The kit draws one mismatch sample per device instance, fingers included, so the buffer's CS is
  five unit instances of its replica's size, and each extracted finger is a device of its own.
- LVS merges every body into one substrate node, so a guard ring that reaches its rail only
  through the substrate passes it: make layout follows each ring's net in metal after drawing
  (layout/lib.tcl) and fails when one does not reach its rail.
- LVS drops a dummy resistor whose ends and body share a net, and a MOS dummy only when its gate,
  source and drain share one; the dummies are drawn so.
- The kit's PSP card gives every MOS instance a fixed gate resistance (rgo, ~17.5 ohm with two
  gate contacts), whatever its size: a decoupling capacitor drawn as one device would simulate
  damped by it alone. The decoupling cell draws its damping as an rppd (doc/decap.md).
