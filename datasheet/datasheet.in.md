# ulltia: transimpedance front end, IHP SG13G2 — datasheet

{{generated}}

ulltia is the photodiode transimpedance amplifier (TIA) of an optical receive lane on IHP SG13G2,
built from sg13_hv devices for a 3.135-3.465 V supply over 0-85 C. It is a current-reuse
regulated cascode: an NMOS and a PMOS common-gate stage in series share one current, each with its
own common-source booster, and one transistor, the gain adder Mf, steers part of the PMOS branch's
signal current into the NMOS branch's load (after "A wideband current-reuse-RGC TIA circuit with
low-power consumption", IEICE Electronics Express, 2019). A source follower, an on-chip coupling
capacitor and a cascoded common-source stage drive the limiting amplifier's first stage. A static
pin selects one of two ranges:

| Range | RANGE | Transimpedance | Bandwidth | For |
|---|---|---|---|---|
| High gain (HG) | 0 or open | at least 64 dBohm | at least 1.2 GHz | 2.5 Gb/s |
| Wide range (WR) | 1 (VDD) | at least 55 dBohm | at least 2.5 GHz | 5 Gb/s |

Every figure below says where it comes from: **extracted** (the whole IP simulated as Magic
extracts it from its drawn layout, capacitance only, every cell and the wires between them, with
M_P's n-well junction on IN as a bench element; a bench that builds its own top from the leaves,
stab and core, takes the leaves' extractions), **schematic** (every cell schematic; device probes need the schematic's instance names), or
**model** (the real-number SystemVerilog model, model/ulltia.sv). All are ngspice 45 simulations
with the kit's models; nothing here was measured on silicon. Noise figures come from `.noise`
alone: ngspice's devices are silent in a transient, so the eyes carry no noise.

## Pins

| Pin | Direction | Function |
|---|---|---|
| IN | input (current) | Photocurrent input: the photodiode's anode, current flowing into IN. Its cathode wants a quiet bias at or above VDD, not the IP's own VDD: the 200 fF carries a ripple on the cathode straight into IN (10 mV of ripple looks like {{info psrr hgv_ripple_ua_peak tt %.0f}} / {{info psrr wrv_ripple_ua_peak tt %.0f}} uA of photocurrent, HG / WR at tt, with the cathode on VDD, against {{info psrr hg_ripple_ua_peak tt %.1f}} / {{info psrr wr_ripple_ua_peak tt %.1f}} uA with a quiet bias). IN sits at {{fig ulltia_dc core_op hg_v_in tt %.2f}} V (tt). IN is a core pin: the chip's pad and ESD count in the specification's 200 fF source, so their capacitance comes out of the photodiode's share (see WR bandwidth against capacitance at IN below). |
| OUT | output (voltage) | Single-ended, inverting: OUT falls as the photocurrent rises. DC level {{fig ulltia_dc core_op hg_v_out tt %.2f}} V (HG) and {{fig ulltia_dc core_op wr_v_out tt %.2f}} V (WR) at tt, 20 uA mean photocurrent; drives the limiting amplifier's first differential stage directly (its input common-mode window is a row below). The output is AC-coupled inside the IP (the buffer's 2 pF coupling), so the photocurrent's mean does not move OUT's DC level. |
| RANGE | input (static logic) | 0 V or left open: high gain (an on-chip rhigh pull-down holds an open pin low; a driver holding RANGE at VDD feeds it {{info range_th ipd_ua tt %.1f}} uA at tt, {{info range_th ipd_ua ff_hot %.1f}} uA at ff_hot); VDD: wide range. A static pin: after a change OUT settles in the time given below. The inverter's threshold is {{info range_th th_v tt %.2f}} V at tt ({{info range_th th_v ss_cold %.2f}}-{{info range_th th_v ff_hot %.2f}} V at the corners; bench/range_th.sp). Recommended levels, with ~0.6 V to the threshold at any corner: below 0.8 V and above 2.4 V (not simulated as such). |
| IBIAS | input (current) | Bias reference: 50 uA pushed into the pin from a source of at least 1 Mohm (the benches: 50 uA in parallel with 1 Mohm and 1 pF from VDD). IBIAS is the gate and drain of an NMOS diode (cells/ulltia_bias.spice): a current input, not a voltage reference. Its mirrors set Mf's bias, the follower's sink and the output stage; the core's stack and its two boosters are biased by their resistors from VDD, so the IP still draws current with IBIAS at zero and is not powered down by it. The rows are met with the benches' reference, whose 1 Mohm adds (VDD - V(IBIAS)) / 1 Mohm to the 50 uA (IBIAS sits near 1.05 V at tt, doc/bias.md): a stiffer source gives the pin a few percent less. The transimpedance falls with the pin's current (Mf's current and the output stage's are its mirrors), so that current must not run below the benches'; this datasheet gives no tolerance below it. |
| VDD | supply | 3.135-3.465 V. The Metal4 ring round the IP, labelled at its south-west corner, where the buffer's supply strips join it: join the chip's supply there (see Supply pins and bond wires). |
| VSS | ground | Substrate and ground. The Metal3 ring under VDD's, labelled at the same corner. |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 3.135 to 3.465 V (3.3 V typical) |
| Junction temperature | 0 to 85 C |
| Process corners judged | tt (3.3 V, 27 C); ss_hot (ss, wcs passives, 3.135 V, 85 C); ss_cold (ss, wcs, 3.135 V, 0 C); ff_cold (ff, bcs, 3.465 V, 0 C); ff_hot (ff, bcs, 3.465 V, 85 C); and ten crossings ([crossings.md](crossings.md)) |
| Photodiode | 200 fF with 50 ohm series resistance (pad and ESD included) |
| Mean photocurrent | 20 uA (the benches); Zt against the mean to 0.5 mA is given below |
| Signal | 40 uA peak to peak (the eye benches: 0 and 40 uA) |
| Load | the limiting amplifier's first stage: an sg13_hv NMOS pair (8 um / 0.45 um) on rppd loads, on its own supply |
| Bias | IBIAS 50 uA as above |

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
```

## Layout

![ulltia layout](ulltia_layout.png)

Every cell is drawn by a Magic Tcl script from the kit's generators, and the top by
layout/ulltia.tcl, which places the four leaves' and four decoupling cells' GDS and draws the
wires between their ports, a VSS ring on Metal3 with a VDD ring on Metal4 over it, and the pins:
IN at the south edge (at the head of a slot in the decoupling row), OUT at the west edge, RANGE and
IBIAS at the north edge, VDD and VSS at the ring's south-west corner (Magic's bounding boxes of
`make layout`):

| Cell | Size (um) | Area (um^2) |
|---|---|---|
| ulltia (the whole IP) | 268.7 x 136.3 | 36,624 |
| ulltia_core | 113.6 x 93.0 | 10,564 |
| ulltia_buffer | 138.3 x 62.2 | 8,602 |
| ulltia_bias | 77.2 x 27.9 | 2,153 |
| ulltia_range | 17.4 x 32.2 | 559 |
| ulltia_decap (four) | 45.8 x 18.3 | 836 each |

Every dc path is drawn to half the kit's current-density limit ("SG13G2 Process Specification",
section 2.15), checked as it is drawn, and every low-impedance node is wired to its impedance;
the sign-off extracts capacitance only, so the wires' resistance is estimated from the drawn
geometry in the design notes (doc/core.md, buffer.md, bias.md, range.md, top.md).

Each cell and the top are DRC clean (KLayout, the kit's deck; density and antenna rules not run)
and LVS matched (Netgen) in their own configurations, and every bench simulates the extraction
(capacitance only): a deck that instantiates the top gets the whole IP, wires between the blocks
included. Neither the MOS model nor the extraction carries a well's junction to the substrate, so
every bench attaches M_P's n-well on IN as an element of its own (bench/lib/nwell.spice).

## Specification rows

Every row of the specification (signoff/ulltia.limits.toml, the locked limits) and the project's
own rows, at the five corners; tt and the worst corner, with where. Sample rows draw the kit's
mismatch over 30 fixed seeds at tt.

{{rows}}

Start-up (startup.settle_us): VDD ramps from 0 V to its value in 1 us, and the time runs from 95 % of VDD
until OUT stays within 5 mV of its final value (bench/startup.sp).

## Noise

From `.noise` at OUT referred to the photocurrent source (bench/noise.sp), the integrated
input-referred noise current, extracted:

| | tt | worst |
|---|---|---|
| HG, 1 MHz-1.2 GHz (the row) | {{fig ulltia noise hg_in_rms_ua tt %.3f}} uA rms | {{worst ulltia noise hg_in_rms_ua max %.3f uA rms}} |
| WR, 1 MHz-1.2 GHz | {{fig ulltia noise wr_in_rms_ua tt %.3f}} uA rms | {{worst ulltia noise wr_in_rms_ua max %.3f uA rms}} |
| WR, 1 MHz-2.5 GHz (information, `make info`) | {{info noise wr_in_rms_2g5_ua tt %.3f}} uA rms | {{info noise wr_in_rms_2g5_ua ff_hot %.3f}} uA rms (ff_hot) |

![HG input-referred noise density](noise_density.png)

That the kit's rppd resistors make thermal noise is checked by bench/rppd_noise.sp (`make info`):
one rppd's noise voltage density over that of an ideal resistor of its own resistance is
{{info rppd_noise rppd_noise_ratio tt %.3f}} at tt (information).

## Frequency response

![Zt against frequency](zt_corners.png)

Transimpedance against frequency in both ranges at the five corners, extracted (the ac bench).
The low -3 dB corner, set by the output coupling and Mf's gate filter, is a project row (at most
1 MHz): {{fig ulltia ac hg_low_mhz tt %.2f}} MHz (HG) and {{fig ulltia ac wr_low_mhz tt %.2f}} MHz
(WR) at tt, at most {{worst ulltia ac hg_low_mhz max %.2f MHz}} (HG) and {{worst ulltia ac wr_low_mhz max %.2f MHz}}
(WR).

## Eyes

![HG eye, transistors](eye_hg.png)
![WR eye, transistors](eye_wr.png)

PRBS7 eyes of the transistors (the eye benches, extracted) at each range's worst corner for the eye
ratio. PRBS15 eyes of the model at every corner: [model_eyes.md](model_eyes.md) (`make
model-eye`), one of them:

![PRBS15 eye of the model](model_eye.png)

## The real-number model

model/ulltia.sv: per range, OUT = VOUT + ZT0 e^(-s TD) s/(s + wl) w0^2/(s^2 + s w0/Q + w0^2)
(iph - 20 uA), a bilinear-transform discrete-time model clocked by the bench, the delay TD a line of
whole clock steps read linearly between two taps ([model.md](model.md)). Its parameters come, at
each corner, from two block decks built from the leaves: the core's (photocurrent to OUTN with the
buffer as its load) and the buffer's (OUTN to OUT with the LA stage as its load); TD is the slope of
the phase that the pole pair leaves out. The rows compare the model's -3 dB point, from a sine sweep
of the model in Icarus, with the whole TIA's, the top cell as the ac bench builds it (model/bench.tcl,
the model bench of signoff/ulltia.toml): with the top extracted, that includes the wires between
the blocks, which the block decks lack. Beyond the band the transistors roll off faster than the
pair's 40 dB a decade, and the model reads high: at twice the -3 dB point by up to
{{worst ulltia model hg_err_2bw_db max %.1f dB}} (HG) and {{worst ulltia model wr_err_2bw_db max %.1f dB}}
(WR). The model's PRBS7 waveform (the eye benches' source and rates) differs from the whole TIA's
transient by at most {{worst ulltia model hg_prbs_rms_pct max %.1f %}} (HG) and
{{worst ulltia model wr_prbs_rms_pct max %.1f %}} (WR) of the nominal swing, rms. The fit and the
rows at each corner:

{{model}}

## Crossings

The ac and core_op benches at the ten crossings that the specification's ranges allow beyond the
five locked corners (ss with bcs passives, ff with wcs passives hot and cold, ff hot at 3.135 V,
ss cold at 3.465 V, sf and fs hot at 3.135 V with either passive corner), on the schematic and
with every cell extracted: [crossings.md](crossings.md) (`make crossings`, which records its own
run). The least (or greatest) figures over the crossings, extracted unless marked
(crossings.md gives every row's status at every crossing, in both passes):

| Figure | Over the crossings | Limit |
|---|---|---|
| HG Zt at 100 MHz | {{xworst extracted ac hg_zt_dbohm min %.2f dBohm}} | >= 64 dBohm |
| WR Zt at 100 MHz | {{xworst extracted ac wr_zt_dbohm min %.2f dBohm}} | >= 55 dBohm |
| HG -3 dB point | {{xworst extracted ac hg_bw_ghz min %.3f GHz}} | >= 1.2 GHz |
| WR -3 dB point | {{xworst extracted ac wr_bw_ghz min %.3f GHz}} | >= 2.5 GHz |
| WR peaking | {{xworst extracted ac wr_peaking_db max %.2f dB}} | <= 1.5 dB |
| Low -3 dB corner, HG | {{xworst extracted ac hg_low_mhz max %.2f MHz}} | <= 1 MHz (project row) |
| M_P's saturation margin, HG (schematic pass) | {{xworst schematic core_op sat_h_core_xmp_mv min %.0f mV}} | >= 100 mV (project row) |
| Bias legs' least saturation margin, HG (schematic pass) | {{xworst schematic core_op hg_bias_sat_mv min %.0f mV}} | >= 100 mV (project row) |

The crossings that failed before they were mended stand in CI as rows
(signoff/ulltia_crossings.toml, in the rows table above).

## Mismatch

The kit's mismatch, 30 fixed seeds at tt, extracted: OUT's DC level spreads by
{{sample ulltia ocm hg_vout_mv sigma %.1f}} mV (HG) and {{sample ulltia ocm wr_vout_mv sigma %.1f}}
mV (WR), 1 sigma, untrimmed; the least window margin over the samples is
{{sample ulltia ocm hg_margin_mv min %.0f}} mV (HG) and {{sample ulltia ocm wr_margin_mv min %.0f}}
mV (WR). The WR bandwidth over the same samples: {{sample ulltia ac wr_bw_ghz min %.3f}} GHz at
least, {{sample ulltia ac wr_bw_ghz mean %.3f}} GHz mean, {{sample ulltia ac wr_bw_ghz sigma %.3f}}
GHz sigma.

## Information (no row: figures from the benches of signoff/info/ulltia_info.toml, `make info`, extracted)

| Figure | tt | Other corner | Bench |
|---|---|---|---|
{{infotable}}

![Supply rejection](psrr.png)

Supply rejection: a ripple on VDD reaches OUT with the gain above, which the table turns into the
photocurrent that 10 mV of ripple looks like, with the photodiode's cathode on a quiet bias (the
curves) and on the IP's own VDD. MBP's source bypass goes to VSS, so that the stack's current does
not follow the supply. The in-band figure with a quiet bias is a project row at tt (hg_ripple,
wr_ripple). The TIA is single-ended, with R_N and R_L to VDD: a pseudo-differential reference for
the limiting amplifier is work beyond this IP.

## Supply pins and bond wires

VDD and VSS are the ring round the IP, labelled at its south-west corner, where the buffer's supply
strips join it; four decoupling cells (~7 pF of gate oxide in series with a damping rppd,
doc/decap.md) stand on the ring under the buffer and the core. With 1 nH and 0.3 ohm of bond wire
on each of VDD and VSS, and the photodiode's cathode, IBIAS's source and the limiting amplifier on
the board's quiet supplies (bench/package.sp, `make info`, extracted), against the same IP on an
ideal supply:

| Corner | WR -3 dB, ideal / bonded | Lost | WR peaking rise | HG -3 dB lost | Supply resonance |
|---|---|---|---|---|---|
| tt | {{info package wr_bw_ideal_ghz tt %.3f}} / {{info package wr_bw_bonded_ghz tt %.3f}} GHz | {{info package wr_bw_loss_pct tt %.1f}} % | {{info package wr_peaking_rise_db tt %.2f}} dB | {{info package hg_bw_loss_pct tt %.1f}} % | {{info package supply_res_ghz tt %.2f}} GHz, {{info package supply_res_ohm tt %.0f}} ohm |
| ss_hot | {{info package wr_bw_ideal_ghz ss_hot %.3f}} / {{info package wr_bw_bonded_ghz ss_hot %.3f}} GHz | {{info package wr_bw_loss_pct ss_hot %.1f}} % | {{info package wr_peaking_rise_db ss_hot %.2f}} dB | {{info package hg_bw_loss_pct ss_hot %.1f}} % | {{info package supply_res_ghz ss_hot %.2f}} GHz, {{info package supply_res_ohm ss_hot %.0f}} ohm |
| ss_cold | {{info package wr_bw_ideal_ghz ss_cold %.3f}} / {{info package wr_bw_bonded_ghz ss_cold %.3f}} GHz | {{info package wr_bw_loss_pct ss_cold %.1f}} % | {{info package wr_peaking_rise_db ss_cold %.2f}} dB | {{info package hg_bw_loss_pct ss_cold %.1f}} % | {{info package supply_res_ghz ss_cold %.2f}} GHz, {{info package supply_res_ohm ss_cold %.0f}} ohm |
| ff_cold | {{info package wr_bw_ideal_ghz ff_cold %.3f}} / {{info package wr_bw_bonded_ghz ff_cold %.3f}} GHz | {{info package wr_bw_loss_pct ff_cold %.1f}} % | {{info package wr_peaking_rise_db ff_cold %.2f}} dB | {{info package hg_bw_loss_pct ff_cold %.1f}} % | {{info package supply_res_ghz ff_cold %.2f}} GHz, {{info package supply_res_ohm ff_cold %.0f}} ohm |
| ff_hot | {{info package wr_bw_ideal_ghz ff_hot %.3f}} / {{info package wr_bw_bonded_ghz ff_hot %.3f}} GHz | {{info package wr_bw_loss_pct ff_hot %.1f}} % | {{info package wr_peaking_rise_db ff_hot %.2f}} dB | {{info package hg_bw_loss_pct ff_hot %.1f}} % | {{info package supply_res_ghz ff_hot %.2f}} GHz, {{info package supply_res_ohm ff_hot %.0f}} ohm |

A negative loss is a gain: the decoupling holds the chip's VDD and VSS together, and the bond
wires then isolate them from the board above the resonance. The resonance is the bond wires'
2 nH against the decoupling and the blocks' own capacitance, damped to a broad maximum of about
twice sqrt(L/C). Without the decoupling cells the IP lost 4.2% of its WR -3 dB point at tt (the
design note's scratch run).

## Runs

{{runs}}
