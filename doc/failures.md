# Design failures met, with cause and fix

Each entry: what failed, in which run, why, and what changed. Figures are from schematic
simulations (ngspice 45, IHP SG13G2 models) unless stated.

## Buffer follower too wide for OUTN
- Seen: the first buffer cut, a 72 um source follower, put 46 fF on INN (the core's OUTN), which
  with R_N set OUTN's pole well below the plan's ~2.5 GHz (scratch .ac of the buffer alone, tt).
- Cause: C_gd + C_gs(1 - A_SF) + C_gb grows with the width; ~0.6 fF per um here.
- Fix: 40 um at ~1.25 mA (cells/ulltia_buffer.spice): ~23 fF plus ~5 fF of wire at INN.

## Cascoded replica of the CS lost its saturation margin
- Seen: a cascoded diode replica on VCS (ulltia_bias), ff_hot: its two devices could not both keep
  100 mV of saturation margin under V_GS(CS) ~0.9 V (scratch operating points, five corners).
- Fix: a plain two-finger diode replica of the CS, with ~7% more leg current for the channel-length
  mismatch it leaves (I_CS within +-1.5% over the five corners).

## Mf's bias did not track the self-biased stack
- Seen: VBF from a replica of Mf on a scaled rppd copy of R_P, fed a fixed mirror of IBIAS
  (ulltia_bias, first cut): I(Mf) 149 uA at tt, 82 uA at ff_hot, 214 uA at ss_hot (scratch runs of
  the whole TIA at the five corners), so s_f and the HG gain moved with the corner.
- Cause: P = I_RP R_P follows the core's stack current, which the boosters set (it is not a mirror of
  IBIAS), while the replica's level followed IBIAS.
- Fix: the replica finger of Mf now stands on the core's own P node (cells/ulltia_core.spice), fed
  50 uA from ulltia_bias: I(Mf) ~ 4 x 50 uA whatever P does (233-248 uA in HG over the five
  corners, bench/core.sp; the rest of the ratio is channel-length modulation).

## Slow start-up through Mf's gate filter
- Seen: bench/startup.sp, settle_us = 7.05 us at tt (limit 5 us), and state_err_mv 26.8 mV at
  ss_cold (limit 10 mV), signoff run of 2026-12-21 on the core of commit a1fc3e1 (200 kohm filter).
- Cause: Mf's gate is fed from the replica through an RC low-pass (so that Mf stays a common-gate
  device in the band). That filter sits in a positive loop (VBFG -> I(Mf) -> P -> VBF) of gain
  s_f ~0.7, which stretches its 0.38 us time constant about 3x; OUTN crept for microseconds, and the
  buffer's AC coupling carried the creep to OUT.
- Fix: 48 kohm instead of 200 kohm (corner 1.7 MHz, still below the band; the buffer's coupling
  corner at ~0.55 MHz dominates the low end anyway). settle_us 0.86-3.04 us, state_err_mv < 0.1 mV
  at the five corners.

## Hold network of the LA stage disturbed the start-up bench
- Seen: bench/startup.sp with the LA's other input held by 100 kohm and 100 pF: the two start-up
  states differed by 7.7 mV at OUT.
- Cause: the current charging the 100 pF after power-up pulled OUT for tens of microseconds (a bench
  artefact, not the IP's).
- Fix: 10 Mohm and 1 pF (bench/lib/la.spice): 0.08 mV.

## HG transimpedance short at ff_hot
- Seen: signoff run, hg_zt 63.73 dBohm at ff_hot (limit 64), R_N 850 ohm.
- Cause: rppd at bcs (-10%), hot g_m in the buffer's CS (its current is a fixed mirror) and the core:
  ~3 dB below tt, as design-review F10 foresaw.
- Fix: R_N 1.01 kohm: hg_zt 64.94 dBohm at ff_hot, 68.05 at tt; HG bandwidth 1.75 GHz at ss_hot
  (64.85 and 67.67 dBohm, 1.80 GHz on commit 2d0ca56).

## M_P near triode at ff after the stack was widened
- Seen: bench/core.sp with M_N 30 um and M_P 80 um on R_P 1.37 kohm: M_P's saturation margin 70 mV
  at ff_hot and 95 mV at ff_cold in HG (design-review F11 asks >= 100 mV).
- Cause: the wider pair draws more stack current at ff, and P = I R_P rose to 1.2 V.
- Fix: R_P 1.19 kohm: 207 mV at ff_hot, the least over the five corners.

## A planted fault that no longer applied
- Seen: signoff run, faults: ERROR, "1 out of 1 hunk FAILED" for tests/faults/mf_gate_on_p.patch
  after M_P's line, in the patch's context, was resized.
- Cause: the patch carried three lines of context on each side, one of them a device that design
  work changes.
- Fix: the patch rewritten against the current cell with two lines of context, all comments of Mf
  itself. A fault that can't be planted fails the run, as it did here.

## HG transimpedance under its limit at a crossing
- Seen: the crossings run (make crossings, doc/crossings.md; schematic, commit f83284a with the
  core's wire loads removed): hg_zt 63.99 dBohm at ss transistors, bcs passives, 85 C, 3.135 V
  (limit 64); 64.12 at sf with bcs passives.
- Cause: the rppd corner enters twice in series (R_N in the core, R_L in the buffer), and slow,
  hot transistors lower the CS's g_m at its fixed current: the locked corners pair ss with wcs
  passives, which hides it (design-review L2).
- Fix: R_N 1.01 -> 1.09 kohm, R_sN 0.85 -> 0.75 kohm to hold the WR gain (cells/ulltia_core.spice;
  doc/wr_bandwidth.md, attempt 5): 64.49 dBohm there, 64.61 at sf. The crossing stands as a row
  in CI (signoff/ulltia_crossings.toml).

## M_P near the edge of saturation at a crossing
- Seen: the same run: M_P 112 mV from the edge of saturation in HG at ff transistors, wcs
  passives, 85 C, 3.465 V (design-review F11 asks >= 100 mV; L3).
- Cause: fast devices draw more stack current, and wcs passives raise P = I R_P towards IN.
- Fix: R_P 1.19 -> 1.11 kohm: 196 mV there, at a cost of ~0.05 dB of the gain adder's share. The
  margin is a row at the five corners and that crossing in signoff/ulltia_dc.toml.

## Low corner above 1 MHz
- Seen: the ac bench swept from 10 kHz (design-review L4): the low -3 dB corner 1.15 MHz (HG) and
  1.17 MHz (WR) at ff_hot, 1.15-1.18 MHz at every crossing at 85 C with bcs passives, against the
  plan's 1 MHz (signoff sim of the ac bench, schematic, 2026-12-21).
- Cause: the output coupling (2 pF into the CS gate, biased through rhigh) and Mf's gate filter
  (48 kohm rhigh, 1.9 pF) are two high-pass sections close together, and rhigh is 25% low at bcs
  and falls with temperature (-2300 ppm/K).
- Fix: the CS gate's rhigh 131 -> 214 kohm (0.5 x 66 um, cells/ulltia_buffer.spice): 0.84-0.85 MHz
  there; start-up settles in 3.36 us at ss_cold (row: 5 us). Mf's filter kept at 48 kohm, whose
  time constant the start-up also sees (three times stretched). Rows hg_low and wr_low
  (signoff/ulltia.toml) hold it at every corner, and at the four crossings in
  signoff/ulltia_crossings.toml.

## Start-up bench stalled on the extracted core's dummies
- Seen: signoff run of signoff/ulltia.toml with the core extracted from its first layout: the
  start-up bench stopped at t = 1 ps on "Timestep too small" at tt and ss_cold (runs at ss_hot,
  ff_cold and ff_hot went through). The same bench on the schematic ran at every corner.
- Cause: Mf's row had its two dummies with gate, source, drain and body all on VSS. LVS drops
  them, but Magic's extraction keeps them, one per finger, with the kit's pre_layout = 0 (no
  fringe capacitance); in the start-up bench's "from the supply" cases VSS starts at -VDD while
  every inner node starts at 0, and such a device's internal nodes, with almost no capacitance,
  stalled the first step. Removing the dummy with the small junction (X41) from the extracted
  netlist, giving it the other dummy's 79 um^2 of source area, or the kit's pre_layout = 1, let
  the same deck run; removing the other dummy did not (scratch copies of the tt run folder).
- Tried: the dummies' gate, source and drain on P (body VSS). The bench ran, but Magic gives a
  device whose source and drain share a net the whole net's diffusion as its source area
  (24.6 um^2 and 193 um of edge on P, besides the real fingers): a false junction of ~40 fF on P.
- Fix: gate, source and drain of the left dummy on SN, of the right one on SP, each a booster's
  source bypassed by its 1.9 pF MIM, where that bookkeeping weighs nothing (layout/ulltia_core.tcl).
  LVS still drops them; the start-up bench runs at every corner on the extracted core.

## Least bias margin printed as 1e9
- Seen: bench/core_op.sp's first cut of hg_bias_sat_mv and wr_bias_sat_mv printed 1e9 at every
  corner while each bias device's own margin printed right (signoff sim of core_op, schematic,
  the five corners and ff_wcs_hot_hv); a row of min = 100 mV would have passed on it.
- Cause: the running minimum started at 1e9 and was compared in `if m < least_{$r}`, a name built
  from the loop's variable; in ngspice 45 such a condition never held (a test deck: `if m < l{$r}`
  false where `if m < lh` was true), and no error was raised.
- Fix: the minimum is kept in a plain vector, least, compared as `if m < least`, and starts from
  the first bias device's own margin, so that a failed probe leaves no figure rather than a
  default (a lone 1e9 or 0 can no longer pass).

## Buffer's WR bandwidth and the power limit with a larger VBN diode
- Seen: VBN's diode made one 4 um finger of the follower's sink (x6, for matching; design-review
  L6) on 40 PMOS fingers: the core bench gave wr_buf_bw_ghz 3.973 at ss_hot (row wr_buffer_bw:
  >= 4.0; 4.015 before), and 41 fingers 3.994 (signoff sim, core extracted). With 42 fingers the
  row held (4.015), but the power bench gave 14.79 mW in WR at tt (limit 15; 14.05 before) and
  14.42-15.17 mW over 30 mismatch samples, sigma 0.18 mW (signoff sim --samples 30, tt).
- Cause: the follower's current sets the buffer's first pole, and the 4 um diode's ratio to the
  sink moves with the corner (5.9 at ss_hot, 6.0 at tt, 6.1 at ff_hot; core_op, schematic), so
  holding ss_hot meant 1.34 mA in the sink at tt; the diode's own leg drew 0.22 mA. The stacked
  cascode replica, which puts X at VCS, took another ~0.01 GHz.
- Fix: a 2 um diode at the same current density on 21 fingers (x11.6 as simulated): the row
  4.011 GHz at ss_hot, WR power 14.26 mW at tt, the sink's sigma 2.6% / 2.8% (HG / WR) against
  2.3% with the 4 um diode and 3.9% / 4.8% with the 0.5 um one (core_op, 100 samples at tt)
  (cells/ulltia_bias.spice).

## The model's first integrator was too slow for PRBS15
- Seen: model/ulltia.sv's first cut integrated the pole pair by semi-implicit Euler in 0.1 ps
  substeps inside each clock; in Icarus 13 a 94 ns sweep took 5.8 s (about 160,000 substeps a
  second; a scratch run of model/tb_sweep.sv at four frequencies), so one PRBS15 eye (13 us) would have taken ~15 minutes.
- Cause: Icarus runs real arithmetic in behavioural loops slowly; the step had to stay small for
  the pair's damping to be right.
- Fix: each section as the bilinear transform of its s-domain form, prewarped at its own corner,
  one update a clock (0.8 s for the same sweep; the step can be UI/64); tests/model.test holds
  the -3 dB point and the step response to their closed forms.

## The model's parameters were zero at time 0
- Seen: the model's first sweep in Icarus (the same scratch run) printed nan for every point.
- Cause: the range's parameters were picked in `always @*`, which waits for a change of its inputs
  and so never ran while RANGE held still: w0 and Q stayed 0 and the pair divided by zero.
- Fix: continuous assignments (model/ulltia.sv), which hold from time 0.

## The burst bench's first run was too short at ss_cold
- Seen: bench/burst.sp, run for 3 us, gave "error" at ss_cold: after the 1 mA burst OUT undershoots
  by 4.2 mV and comes back with a ~0.8 us time constant, still 1.2 mV off at 3 us (signoff sim of
  signoff/info/ulltia_info.toml, core extracted).
- Cause: the output coupling's slow return after the undershoot.
- Fix: the transient runs 6 us, and the deck still checks that OUT has come back by its end.

## The supply-ripple peak sat at the sweep's end
- Seen: bench/psrr.sp's first peak of the photocurrent equivalent of 10 mV on VDD came out at
  10 GHz in every run (547 uA in HG at tt), the end of the sweep.
- Cause: above the band |Zt| falls faster than OUT over VDD, so the ratio grows without meaning.
- Fix: the peak is taken inside the range's own band, from 1 MHz to its -3 dB point
  (meas/info_psrr.tcl); its lower bound, missing at first although the header named it, was found
  by tests/info.test (info-1.4) and added.

## RANGE's pull-down current was written wrong
- Seen: cells/ulltia_range.spice said the rhigh pull-down draws < 10 uA with RANGE at VDD;
  bench/range_th.sp gives 9.2 uA at tt and 14.8 uA at ff_hot (signoff sim of
  signoff/info/ulltia_info.toml).
- Cause: the comment took the typical resistance, not the bcs / 85 C one (~235 kohm).
- Fix: the comment gives the simulated currents; the datasheet prints them (information).

## Mf's row reached VSS only through the substrate
- Seen: the ring check of make layout (layout/lib.tcl, finish) on the core of commit 9e26383: "ring
  mf does not reach VSS in metal". The Metal1 tie aimed at the left dummy's ring, but the dummies
  were drawn without rings; LVS merges every body into one substrate node and passed it.
- Fix: the dummies drawn with rings abutting those of Mf and its replica, so that one ring row holds
  all five, tied at its left end (layout/ulltia_core.tcl); every ring of the four leaves is now
  checked by make layout.

## C_SP's bottom plate floated once it moved to VSS
- Seen: signoff extract of the core after C_SP moved from VDD to VSS: "port VSS lacks 1 cap_cmim
  bottom plate". The VSS rail ended at the right VSS vertical, short of C_SP's tap.
- Fix: the VSS rail runs to C_SP's tap and on to the core's east edge.

## A MOS dummy finger kept by LVS
- Seen: signoff extract of ulltia_bias with a dummy finger in a leg's diffusion (gate on PB,
  source and drain on the rail): "sg13_hv_nmos: 3 in the layout, 2 in the schematic".
- Cause: LVS drops a MOS dummy only when its gate, source and drain share one net.
- Fix: each dummy a one-finger device of its own, gate, source and drain on PB (pmos) or IBIAS
  (nmos). It adds a junction area on those nodes (83.7 um^2 on PB, 20.1 um^2 on IBIAS), which
  carry no signal.

## Via pads under the minimum Metal2 area, and too close to a rail's via
- Seen: KLayout's DRC of ulltia_bias: M2.d (0.144 um^2) at 53 places, M2.b (0.21 um spacing) at 8;
  of ulltia_buffer: M2.d on the rhigh dummies' heads.
- Fix: the pads grown to 0.3 x 0.5 um and 0.3 x 0.6 um; rings beside a rail's via column tied
  straight to that column.

## Gate stubs overshooting their strip
- Seen: KLayout's DRC of ulltia_range (M1.b) and ulltia_buffer (M1.b at the generator's widened
  column ends): a stub ran 0.15 um past the gate strip, 0.1 um from the contact's Metal1.
- Fix: the stub ends at the strip's centre; Metal1 bars drawn flush with the column ends.

## Source columns left open by the via ends
- Seen: LVS of the first ulltia_buffer: the cascode replica's and the sink diode's sources open.
- Cause: the generator calls the even columns "drn" and the odd ones "src", and "+" is the south
  end; the via ends were set by name.
- Fix: via ends set per column from where each strap lies (layout/ulltia_buffer.tcl).

## Thick-gate oxide over a narrow finger
- Seen: KLayout's DRC of ulltia_buffer, TGO.f: a ring drawn as a cell of its own left a 0.84 um
  strip of ThickGateOx over the sink diode's narrow finger (Magic derives the layer per cell).
- Fix: that ring's diffusion 0.4 um wide.

## The buffer's layout fault stopped failing
- Seen: signoff run of signoff/ulltia_buffer.toml: the first planted fault (the replica's gate
  stubbed to G) passed LVS once the replica had no gate contact on that side, and the faults check
  flagged it.
- Fix: a slip that still stands in the layout, a CS unit's drain on the VCS line
  (tests/faults/buffer_cs_drain_on_vcs.patch).

## The model led the transistors by 66-81 ps
- Seen: the same PRBS7 pattern through the model and the whole TIA at tt: 20.0 mV rms apart (HG),
  10.6 mV (WR), until the transistors' trace was shifted by 81 / 66 ps.
- Cause: the pole pair stands for more than two poles and loses the others' phase.
- Fix: a delay per range, fitted from the phase (model/ulltia.sv, model/model.tcl): 1.48 / 0.96 mV
  rms at tt (signoff sim of the model bench, every cell schematic).

## The model's sweep read OUT before the update
- Seen: model/tb_sweep.sv sampled OUT at the clock edge that updates it: a phase error of
  -360 f DT (0.36 deg at 1 GHz).
- Fix: the input set on one falling edge, OUT read on the next (tests/model.test holds 0.05 deg).

## The crossings script read every extracted row as failed
- Seen: make crossings with every cell extracted marked each row of the extracted pass FAIL,
  although signoff's table said it was met.
- Cause: signoff/crossings/run.tcl took a row as met only when its status read "met ..." with a
  suffix, as "met on the schematic" does; with every cell extracted signoff writes "met" alone.
- Fix: "met" alone counts too; tests/meas.test crossings-1.5 holds it.

## Wiring to the density rule lost the buffer's budget row
- Seen: signoff run of signoff/ulltia_buffer.toml after every dc path was sized to half the kit's
  limit: the buffer's WR -3 dB point 3.883 GHz at ss_hot (row 4.0; 4.087 before), extracted S
  25.2 -> 33.0 fF, X 9.1 -> 14.0, OUT 6.7 -> 9.9.
- Cause: full via coverage put Metal2 along every finger that carries current, so columns of one
  net ran beside columns of another (OUT beside X, S beside VDD and VSS).
- Fix: the follower's, the sink's and the CS's columns leave through their own Metal1 to cuts at
  the strap's end, each column's share within the Metal1 rule; the sink in 12 fingers of 1.925 um;
  straps as wide as their current only: 4.012 GHz (doc/buffer.md, second round).

## A follower of narrower fingers slowed the whole IP
- Seen: the follower as 16 fingers of 2.5 um: the buffer's row 3.939 GHz at ss_hot, INN 6.3 ->
  7.8 fF, the whole IP's WR point 2.635 GHz (signoff sim of the core and ac benches, ss_hot).
- Cause: the gate strip grows with the finger count, and the whole IP feels INN about five times
  as much as S, G or X.
- Fix: the follower keeps 10 fingers; its columns leave by Metal1 to end cuts.

## Via boxes drawn at their least size failed enclosure
- Seen: KLayout's DRC of the bias cell, the buffer and the core (V1.c, V1.c1, V2.c1, V3.c1):
  a via box exactly two cuts long (0.61 um) leaves 5 nm of metal round the cuts.
- Fix: boxes 0.1 um longer (0.7-0.81 um for two cuts); layout/lib.tcl notes it at vlen.

## A decoupling capacitor damped by the model alone
- Seen: a scratch .ac of one sg13_hv_nmos gate-oxide capacitor from 0.45 to 45 pF: a real part
  of 17.5-31.8 ohm at 100 MHz, whatever the size; the package bench then showed the supply's
  resonance damped with no resistor drawn.
- Cause: the kit's PSP card gives every instance a fixed gate resistance (rgo 35 ohm, ngcon 2),
  which the many gate contacts of a large drawn device do not have.
- Fix: the damping is a drawn rppd, and each cell's capacitance is four instances, so the model's
  share is a tenth of the damping (doc/decap.md).

## Too little decoupling rang at the high-gain band's edge
- Seen: scratch package benches with 5 pF and 3 ohm between the chip's VDD and VSS: HG lost 21%
  of its -3 dB point at ss_hot and 30% at ss_cold; four of the first 1.1 pF cells lost 6-9%.
- Cause: the bond wires' 2 nH resonated with 5 pF at 1.5 GHz, at the HG band's edge.
- Fix: ~7 pF with ~10 ohm in four cells of 1.7 pF (doc/decap.md).

## The top's VDD bridge met the buffer's VSS vias
- Seen: signoff run of signoff/ulltia_top.toml, LVS: "the ports VDD and VSS are shorted".
- Cause: a Metal4 bridge from the ring to the buffer's VDD rail crossed its west edge, where Via3
  stacks take VSS up to the decoupling MIMs' bottom plates.
- Fix: only the VSS plane is bridged to the west side of the ring; VDD leaves by the strips.

## The top's IN met VBF's via
- Seen: the same run, LVS: IBF's net merged with IN.
- Cause: IN widened to 3 um reached the Via2 pad where IBF joins VBF, 1.5 um west of IN.
- Fix: the core moved VBF to 3.05 um west of IN; IN is 2.9 um wide.

## The booster-load fault stopped failing the ac rows
- Seen: a patched copy of the redrawn core (R_BN at half its resistance), the whole IP extracted:
  WR 3.47 GHz at tt and at least 2.76 GHz at the five corners, where the first core gave 0.46 GHz.
- Cause: the fault leaves M_P at the edge of saturation in high gain (10 mV at tt); whether the ac
  response collapsed hung on a few mV.
- Fix: the fault is judged where it shows at every run, M_P's headroom on the schematic operating
  point (signoff/ulltia_dc.toml, hg_mp_sat: 10 mV at tt, -115 mV at ff_cold).

## Wide wires ran past their ends
- Seen: the core's 2.9 um IN wires reached into M_N's and M_P's rings, and a 22 um supply strip of
  the top stood 11 um out of the ring (make layout, the pictures).
- Cause: hw and vw overhang each end by half the width, which is right for a 0.3 um wire only.
- Fix: wide wires and plates drawn with hbox and vbox (layout/lib.tcl), which end where drawn.

## The generator's via coverage keys read the wrong way round
- Seen: the core's first sweep of via coverage put the full coverage on the drains, not the
  sources (signoff extract of the core, capacitance per net).
- Cause: the generator's viadrn key sets the even columns, which this layout makes sources.
- Fix: the sweep redone with the keys swapped (doc/core.md).

## Shorts while widening straps
- Seen: LVS of the core (SP on IN), of the buffer (X on VCS) and of the bias cell (IBIAS on VSS),
  each in its first run after the straps were widened.
- Cause: MBP's well-tie via on IN's widened way down; the replica's VCS column crossing the wider
  X strap in Metal2; a tie strap started 0.2 um past a shared ring side.
- Fix: the tie via on MBP's source column; VCS up in Metal3; the sign of the offset.

## Wide planes need slits
- Seen: KLayout's DRC of the buffer and of the top (Slt.c.M3, Slt.c.M4, M4.f): metal wider than
  30 um both ways, and wide metal closer than 0.6 um to its neighbour.
- Fix: planes in strips under 30 um joined along one edge, bridges under 30 um, 0.6 um gaps.

## Gates contacted at one end moved the devices
- Seen: M_N's and M_P's gates contacted at their bottom only: LVS of the core lost GN's stub, then
  KLayout's DRC gave pSD.i and pSD.j at both devices (signoff run of signoff/ulltia_core.toml).
- Cause: without its top gate row the generator draws the diffusion 0.095 um off its origin and
  its guard ring nearer the gate than the implant rules allow.
- Fix: the devices placed 0.095 um lower, set_y_to_guard 0.41; the rows above rise 0.19 um, and
  IN's, OUTN's and P's columns were widened so that no node's resistance rose (doc/core.md).

## The ring check read a net through a plate over it
- Seen: make layout of the core, "ring rsn does not reach VSS", after R_BN and R_SN were
  shortened; the check's point on R_SN's ring lay under SN's Metal5.
- Cause: where the point fell on a contact, the selection of its layer was empty and Magic's
  net selection then followed whatever lay over it; a broken ring could have passed the same way.
- Fix: the point selects its layer with that layer's contacts, and a point with neither fails
  (layout/lib.tcl, netbox); every ring of the six cells passes it.
