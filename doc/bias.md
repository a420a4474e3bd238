# ulltia_bias: design note

The bias cell takes the 50 uA reference at IBIAS and sends three currents out of PMOS mirror legs:
IBN to the buffer's sink diode, ICS to the buffer's cascode and CS replicas, IBF to Mf's replica
in the core. Every diode that these currents feed stands beside the devices it biases, in the
buffer or the core; this cell holds only the reference diode, its mirror and the PMOS legs
(cells/ulltia_bias.spice, layout/ulltia_bias.tcl, signoff/ulltia_bias.toml, bench/bias.sp).

## Ports

Positions are in the cell's own coordinates (um, origin at the lower-left corner; bounding box
0, 0 to 77.15, 27.91). Each port is labelled on a 0.3 um pad at the point given, on the wire that
leaves the cell at that edge.

| Port | Kind | Layer | Label at (x, y) | Edge | Wire at the edge | Goes to |
|---|---|---|---|---|---|---|
| IBIAS | current in, 50 uA; ~1.05 V | Metal2 | 33.73, 0.15 | south | x 33.58-33.88 | chip pin (bench: ulltia_iref) |
| IBN | current out, 105 uA | Metal2 | 75.35, 27.76 | north | x 75.15-75.55 | buffer, sink diode |
| ICS | current out, 210 uA | Metal2 | 76.15, 27.76 | north | x 75.95-76.35 | buffer, cascode and CS replicas |
| IBF | current out, 50 uA, undecoupled | Metal2 | 77.00, 19.75 | east | y 13.34-25.95, x 76.75-77.15 | core, Mf's replica (VBF) |
| VDD | supply | Metal4 | 0.40, 22.75 | west and east | three straps, see below | top's VDD |
| VSS | supply | Metal3 | 0.40, 0.40 | west and east | rail y 0-0.8 | top's VSS |

Rails: VSS is a Metal3 rail along the south edge, y 0 to 0.8, x 0 to 77.15. VDD is three Metal4
straps, 0.8 um wide, centred at y 10.75, 16.75 and 22.75 (over pmos rows C, B and A), each from
x 0 to 77.15, joined by Metal4 verticals at x 0-0.8 and 76.35-77.15 (y 10.35-23.15). Both rails
reach the west and the east edge.

## Floorplan

```
 y 27.9 +-----------------------------------------------------------------------+ IBN ICS
        | A  d | ICS IBN ICS IBF ICS IBN ICS IBN ICS IBF ICS IBN ICS | d    PB IBN ICS IBF
        | B  d | ICS ICS ICS IBN IBF | IBN PB PB PB | IBF ICS IBN ICS ICS ICS | d       | IBF
        | C  d | ICS IBN ICS IBF ICS IBN ICS IBN ICS IBF ICS IBN ICS | d    |   |   |  (east
        |             d | mn0 | mn1 | mn0 | d                                PB      edge)
 y 0    +======================== VSS (Metal3) =====================================+
        x 0                    IBIAS (x 33.7)                                        x 77.15
```

Each name in a pmos row is a drain column, the two 4 um x 2 um fingers beside it (one finger at
a break in row B); d is a dummy device. The three pmos rows share one n-well; the nmos row stands
below them. Each pmos row carries five Metal3 tracks over its fingers (VDD, IBN, ICS, IBF, and PB
over the upper gate strip), which run east to Metal2 verticals in a channel along the east edge;
IBN and ICS go on to the north edge, IBF is the easternmost vertical. Area 2153.3 um^2
(77.15 x 27.91 um; `signoff run signoff/ulltia_bias.toml`, figure ulltia_bias.area_um2).

## Devices

| Device | Size | Drawn as | What sets it |
|---|---|---|---|
| xmn0, reference diode | 20 um / 4 um, 4 fingers | nmos row, fingers 1-2 and 5-6 | L = 4 um: the mirror's drain sits ~1.2 V higher and copies within ~1.5%; 80 um^2 of gate for matching |
| xmn1, mirror | 10 um / 4 um, 2 fingers | nmos row, fingers 3-4 (middle) | half of xmn0: 25 uA into the pmos diode |
| xmp0, pmos diode (PB) | 20 um / 2 um, 5 fingers | middle of row B | 5 uA a finger, 1.25 uA/um (V_SG ~1.06 V); every leg is whole fingers of it |
| xmp1, IBN leg | 84 um / 2 um, 21 fingers | 8 in A, 8 in C, 5 in B | 105 uA into the buffer's 2 um sink diode (x11.6 to the sink as simulated) |
| xmp2, ICS leg | 168 um / 2 um, 42 fingers | 14 in each row | 210 uA into the cascode replica stacked on the CS replica (x5 to the CS) |
| xmp4, IBF leg | 40 um / 2 um, 10 fingers | 4 in A, 4 in C, 2 in B | 50 uA into Mf's replica on P: I(Mf) = 4 x 50 uA |
| dummies | one pmos finger (4 um x 2 um) at each end of each pmos row; one nmos finger (5 um x 4 um) at each end of the nmos row | devices of their own beyond a shared ring side | the row ends' fingers see a neighbour like the inner ones |

## Matching as drawn

The pmos legs are rows of the diode's unit finger on shared diffusion, gates all on PB, sources
all on VDD; a drain column serves the finger on either side of it. 78 fingers in one row would be
~190 um long, so they stand in three rows of 26 leg fingers each. Rows A and C hold the same legs
in mirror order about the diode, 7 ICS, 4 IBN and 2 IBF columns each; row B holds the diode's five
fingers under the middle of rows A and C, with 7 ICS, 2 IBN and the odd fingers around it.

A drain column serves two fingers, so a leg of an odd count (the diode's 5, IBN's 21) needs a
column at a diffusion break. Row B is therefore three devices with shared ring sides: a west part
(3 ICS, 1 IBN columns and IBF's odd finger at its east end), the diode device (IBN's 21st finger
at its west end, then the diode's five) and an east part (IBF's other odd finger at its west end,
4 ICS and 1 IBN columns). The legs' centroids, from the column positions: ICS 0.90 um east of the
diode's, IBN 0.11 um and IBF 0.24 um west of it, all on row B's line; rows A and C carry equal
counts of every leg, so the rows' mirror makes the y centroids coincide.

The nmos row is xmn0 | xmn1 | xmn0 in pairs of fingers about the middle (fingers 1-2, 3-4, 5-6),
common centroid, gates on IBIAS through a Metal3 track on the lower gate strip.

Dummies. A finger in the same diffusion as the row's end finger shares its source column, so it
could only be a dummy with its gate on PB and its other side on VDD; signoff's LVS keeps such a
device (source and drain shorted, gate elsewhere) and the match fails (`signoff extract`: "5 in the
layout, 4 in the schematic"). A dummy with all four terminals on VDD or VSS would be dropped by LVS
but kept in the extracted netlist, the case that stalled the start-up bench on the core
(doc/failures.md). So each dummy is a one-finger device of its own beyond a shared ring side, with
gate, source and drain on PB (pmos, body VDD) or on IBIAS (nmos, body VSS): off, dropped by LVS,
and with a body of its own net. Magic gives the first such device on a net the whole net's
diffusion as its source area: 83.7 um^2 and 948 um of edge on PB, 20.1 um^2 and 205 um on IBIAS
(build/extracted/ulltia_bias.spice, from `signoff extract`). On PB that false junction lies
towards the n-well, VDD, beside the 78 pmos gates' own capacitance to their sources; on IBIAS it
lies towards VSS, where the reference carries 1 pF. Neither node carries signal.

Every ring is contacted on all four sides, so that no part of a 68 um ring lies more than 6 um
from a contact (the kit's latch-up rule, as on the core's M_P), and is tied to its rail in Metal2,
either to the rail's column beside it or up to the rail's track, through two-cut vias. The ring
check of `make build/layout/ulltia_bias.gds` follows all 14 rings to VDD or VSS in metal.

## DC paths as drawn

Every DC path is drawn inside `path`/`endpath` (layout/ulltia_bias.tcl) with its worst current
over the five corners and both ranges (bench/core_op.sp, schematic operating point, `signoff sim
signoff/ulltia_dc.toml core_op` at each corner, commit 41d7581): ICS 0.225 mA, IBN 0.113, IBF
0.054, IBIAS 0.053, the pmos diode 0.027, VDD 0.45 and VSS 0.08 in all; a pmos finger of any leg
or of the diode 5.4 uA, so a column of two fingers 0.011 mA. A ring's tie carries the well's or the
substrate's leakage, far under a microamp; it is drawn at 1 uA, so that it too needs two cuts.
Every layer change on these paths is a via box of at least two cuts: Via2 and Via3 boxes of 0.61 x
0.40 um, Via1 boxes of 0.30 x 0.70 um (see the note below the table).

The table is build/layout/ulltia_bias_paths.txt of `make build/layout/ulltia_bias.gds` on commit
bb7d7fc. Limits are the kit's (SG13G2 Process Specification, section 2.15) at half; the margin is
the least over a path's elements, against the kit's own limit. A path named after an output runs
from the farthest column of that output's leg (the westmost, in row C) to the port, so its sum is
the output's series resistance; the others are branches, and their sums end where they join it.

| Path | From, to | Worst (mA) | Layer, width; cuts, contacts | Binding element, limit at half (mA) | Margin (x the kit's limit) | Series (ohm) |
|---|---|---|---|---|---|---|
| ICS | row C's westmost ICS column: its Via2, row C's ICS track, the channel's Via2, the channel vertical to the port | 0.225 (a column 0.011, the track 0.075) | Via2 2 cuts; Metal3 0.40 um (75.1 um); Metal2 0.40 um (15.0 um) | Metal2 0.40 um: 0.40 | 3.56 | 28.8 |
| ICS.a, ICS.b | rows A and B: the westmost ICS column's Via2, the track, the channel's Via2 | 0.075 | Via2 2 cuts; Metal3 0.40 um (75.1 um) | Metal3 0.40 um: 0.40 | 10.7 | 25.5 each |
| IBN | as ICS, on IBN's columns and track | 0.113 (the track 0.043) | Via2 2 cuts; Metal3 0.40 um (74.3 um); Metal2 0.40 um (16.0 um) | Metal2 0.40 um: 0.40 | 7.08 | 28.9 |
| IBN.a / IBN.b | rows A and B, as ICS.a | 0.043 / 0.027 | Via2 2 cuts; Metal3 0.40 um (74.3 um) | Metal3 0.40 um: 0.40 | 18.6 / 29.7 | 25.3 each |
| IBF | row C's westmost IBF column to the port on the east edge, level with row B's track | 0.054 (the track 0.022) | Via2 2 cuts; Metal3 0.40 um (75.9 um); Metal2 0.40 um (6.0 um) | Metal2 0.40 um: 0.40 | 14.8 | 27.0 |
| IBF.a | row A's, as ICS.a, and the channel from row A down to the port | 0.022 | Via2 2 cuts; Metal3 0.40 um; Metal2 0.40 um (6.0 um) | Metal3 0.40 um: 0.40 | 37.0 | 27.0 |
| IBF.b | row B's, as ICS.a; its channel Via2 is the port's | 0.011 | Via2 2 cuts; Metal3 0.40 um | Via2 2 cuts: 0.40 | 74.1 | 25.7 |
| PB | the diode's westmost drain column (row B): its stub and Via2, row B's PB track, the channel down to the nmos row, the nmos PB track, the Via2 of xmn1's drain column | 0.027 | Metal2 0.20 um stub; Via2 2 cuts (4); Metal3 0.40 um (73.5, 38.6 um); Metal2 0.40 um (14.3 um) | Via2 2 cuts: 0.40 | 29.6 | 45.9 |
| IBIAS | the port, Metal2 up to a Via2 under the nmos ring, Metal3 up to the track and east to xmn0's east drain column, its Via2 and stub | 0.053 (0.027 along the track) | Metal2 0.30 um (1.5 um); Via2 2 cuts (2); Metal3 0.40 um (0.6, 11.0 um); Metal2 0.20 um stub | Metal2 0.30 um: 0.30 | 11.3 | 12.1 |
| IBIAS.w | the track west to xmn0's west drain column | 0.027 | Metal3 0.40 um (6.6 um); Via2 2 cuts; Metal2 0.20 um stub | Metal2 0.20 um stub: 0.30 | 22.5 | 6.0 |
| VDD | the top's joint (the west end of strap C) up the west Metal4 vertical and along strap A to its east end | 0.45 | Metal4 0.80 um (6.0, 6.0, 76.4 um) | Metal4 0.80 um: 0.80 | 3.56 | 9.7 |
| VDD.b, VDD.c | straps B and C | 0.45 | Metal4 0.80 um (76.4 um) | 0.80 | 3.56 | 8.4 each |
| VDD.e | the east Metal4 vertical | 0.45 | Metal4 0.80 um (12.0 um) | 0.80 | 3.56 | 1.3 |
| VDD.m3 | the Metal3 track under each strap, joined to it at every VDD column | 0.162 (row B's 30 fingers) | Metal3 0.40 um (71.9 um, three) | Metal3 0.40 um: 0.40 | 4.94 | 15.8 each |
| VSS | the top's joint on the rail (x 8.0), the rail east to the west Metal3 vertical, up, the nmos row's VSS track to the row's middle, the Via2 of column 2 | 0.08 | Metal3 0.80 um (8.2 um); Metal3 0.40 um (3.4, 19.7 um); Via2 2 cuts | Metal3 0.40 um: 0.40 | 10.0 | 10.5 |
| VSS.e | the rail on to the east vertical, up, the track's east half | 0.08 | Metal3 0.80 um (39.4 um); Metal3 0.40 um (3.4, 19.7 um) | Metal3 0.40 um: 0.40 | 10.0 | 9.4 |
| taps.a, taps.b, taps.c | every other pmos column to its track: 11 contacts, a Via2 (VDD's: Via2 and Via3); PB's diode columns a Metal2 stub | 0.011 | Via2, Via3 2 cuts; Metal2 0.20 um stubs | Via2: 0.40; row B the stub: 0.30 | 74.1; row B 55.6 | 4.5 a column (parallel: the sum is no series figure) |
| taps.n | the mirror's other columns: 14 contacts, a Via2 | 0.027 | Via2 2 cuts | Via2: 0.40 | 30.0 | 4.5 a column (parallel) |
| ring.* (18) | each ring's contacted side to its rail: a Via1 and a Metal2 strap 0.70 um high to the VDD or VSS column beside it (8 ties), or a Via1 and a Via2 up to the rail's track (10) | 0.001 | Via1, Via2 2 cuts; Metal2 0.70 um | Via1 2 cuts: 0.40 | 800 | 4.5 / 9.0 |

The outputs feed diodes of ~1-3 kohm and the gates of PB and IBIAS, so 12-46 ohm of series wiring
is under 5% of any node's impedance; the cell holds no low-impedance signal node. The least margin,
3.56 times the kit's limit, is ICS's channel vertical and the VDD straps.

Two-cut vias. Magic sets a via box's cuts 5 nm inside it; lib.tcl's `vlen 2` (0.61 um) holds two
cuts, which satisfies the kit's Via2 and Via3 enclosure but not Metal1's of Via1 (10 nm, V1.c, and
50 nm on one pair of sides, V1.c1), so the ring ties' Via1 boxes are 0.30 x 0.70 um. The IBF
channel Via2 stands upright and 0.105 um low, so that it keeps inside the east edge and clear of
PB's track.

## Sign-off figures (extracted)

`signoff run signoff/ulltia_bias.toml`, 2026-12-22, on commit bb7d7fc with this cell's layout,
bench and configuration: DRC, LVS ("6 devices and 6 ports match") and the row on the bias cell
extracted by Magic (capacitance only; wiring 423.4 fF, figure ulltia_bias.wiring_fF, against 419.7
fF before the paths were drawn at their currents, commit 41d7581). The bench's loads (the kit's hv
nmos diodes and P's 0.9 V source) and the reference (bench/lib/sources.spice, 50 uA with 1 Mohm ||
1 pF from its own VDD) are schematic. SIGNOFF PASS. The currents are those of commit 41d7581 to
the printed digits.

| Corner | ICS (uA), row 178.5-241.5 | IBN (uA) | IBF (uA) |
|---|---|---|---|
| tt | 221.93 | 111.51 | 52.96 |
| ss_hot | 219.06 | 110.52 | 52.48 |
| ss_cold | 219.72 | 110.62 | 52.52 |
| ff_cold | 224.22 | 112.52 | 53.45 |
| ff_hot | 223.81 | 112.33 | 53.38 |

The currents stand ~5% above their nominal ratios at every corner: the reference adds
(VDD - V(IBIAS)) / 1 Mohm, ~2.2 uA at tt, to its 50 uA, and the legs' drains sit lower than the
diode's (channel-length modulation). The same bench on the schematic (`signoff sim
signoff/ulltia_bias.toml bias --schematic`) gives the same currents to the fifth digit (221.93 uA
at tt): the layout adds capacitance only.

With this cell and ulltia_range extracted (the core extracted, the buffer schematic; `signoff sim`
of a scratch copy of signoff/ulltia.toml with those layouts, startup bench, 2026-12-22), the whole
TIA's start-up settles in 2.37 us at tt, 2.49 at ss_hot, 3.51 at ss_cold, 1.79 at ff_cold and 1.42
at ff_hot (row 5 us), with the two start-up states 0.07-0.12 mV apart (row 10 mV): the dummies
bring no stalled step.

## Derivations

From the cell as it stood at commit 9e26383, when the diodes that the legs feed stood in this cell
(VBN, VCS and VBC were then its outputs); those diodes now stand in ulltia_buffer with the same
sizes, and the legs keep their sizes and currents, so the figures stand as the runs named gave them.

- Chain: IBIAS (50 uA) into the nmos diode; the half-size mirror sends 25 uA into the pmos
  diode; pmos legs of whole 4 um fingers (5 uA each) make the outputs. Current from VDD ~0.41 mA
  (tt); IBIAS sits at ~1.05 V (tt). Every leg is a plain mirror of the IBIAS current: there is no
  self-biased loop, so no zero-current state to leave; with IBIAS at zero every leg is off.
- Matching: each replica runs at the current density of the device it biases, so that V_GS
  tracks, and has the area that the power allows. The kit draws one threshold sample per instance
  (sigma 7 mV um / sqrt(W L) for the hv nmos) and one length sample (dl, 3 nm, ~1% of current at
  L = 0.45 um) whatever the width, so a replica's spread falls with its area only down to ~1%.
- IBN leg, 105 uA (21 fingers), into a 2 um x 0.45 um diode at the sink's ~54 uA/um. The sink
  (24 um, 6 fingers) mirrors it x12 by width, x11.6 as simulated (the half-width finger's
  narrow-channel shift; 11.3 at ss_cold, 12.0 at ff_hot), so 21 fingers, not 20, hold the sink's
  1.29 mA at tt (HG; core_op, schematic).
- Sigma of the sink's current over the kit's tt mismatch, diode's own draw / diode and sink (a
  scratch .op deck of 300-400 copies, the rest ideal): 0.5 um diode (x48, 25 uA) 4.7% /
  4.8-5.0%; 2 um 2.4% / 2.7-2.8%; 4 um (x6, one of the sink's fingers) 2.0% / 2.5-2.6%; 8 um (x3)
  1.7% / 2.2%. The floor is the sink's own draw, 1.4% (one 6-finger instance). In the whole TIA
  (signoff sim of core_op, schematic, tt, 100 samples; HG / WR) sigma(I_sink) is 3.9% / 4.8% with
  the 0.5 um diode, 2.6% / 2.8% with the 2 um one and 2.3% / 2.3% with the 4 um diode (x6, 42
  fingers), which was dropped for power: 0.16 mA more, WR power 14.79 mW at tt (limit 15), and
  over 30 mismatch samples 14.42-15.17 mW, sigma 0.18 mW (signoff sim of the power bench at tt,
  core extracted).
- IBN's leg current and the buffer's WR -3 dB point at ss_hot (block row 4.0 GHz): the 4 um diode
  on 40 fingers gave 3.973 GHz, 41 gave 3.994, 42 gave 4.015; the 2 um diode on 21 gives 4.011
  (signoff sim of the core bench at ss_hot, core extracted).
- IBN's 1 pF (now in the buffer): the node's corner is ~50 MHz with the 2 um diode's 0.32 mS
  (~12 MHz with the 0.5 um diode), and the diode's noise reaches the sink x12 rather than x50: the
  TIA's input-referred noise fell (HG 0.352 -> 0.350 uA rms, WR 0.527 -> 0.521; signoff sim of the
  noise bench at tt, core extracted).
- ICS leg, 210 uA (42 fingers), down a stack of two diodes, the cascode's replica on the CS's
  replica. The CS replica is one of the CS's five 8 um units, so the CS, fed through rhigh, mirrors
  it x5; the cascode's replica is 1/5 of the cascode at the same current density, and its source
  stands on VCS as the cascode's stands on X, so X = VCS (1.04 V against 1.03 V at tt, 0.99-1.12 V
  over the five corners): the CS sees its replica's own V_DS, I_CS 1.09-1.13 mA over the five
  corners (core_op, schematic). Each device of the stack is a diode (V_DS = V_GS): 0.6-1.0 V of
  saturation margin at every corner.
- Ratio 5, not 10: the replica keeps 8 um of gate, and with it OUT's mismatch spread (HG sigma
  23.4 mV against 27.2 mV at ratio 10 and 22.4 mV with the earlier CS; 100 seeds of the kit's tt
  mismatch, OUT from .op, the CS then one 10-finger instance); it costs 60 uA.
- The ICS pmos's drain, ~2.4 V at tt and 2.61 V at ss_hot: its saturation margin there, 189 mV,
  is the least of the cell (row >= 100 mV; core_op, schematic).
- The cascode's replica, 4.8 um = 24 um / 5, one finger, at the cascode's ~46 uA/um. Sigma of X
  from this replica and the cascode (a scratch .op deck of 300 copies, the kit's tt mismatch, the
  rest ideal): 7.3 mV, against 11.3 mV with the earlier 0.75 um replica on its own 35 uA leg over
  a 23 kohm rppd (X ~0.9 V); through the CS's output conductance that is 0.09% of I_CS (0.16%
  before). Stacked, it draws nothing of its own.
- Decoupling (now in the buffer): 1 pF on VCS (with rhigh and the 2 pF coupling capacitor the CS
  gate sees VCS through a second pole), 2 pF on the cascode's gate (an AC ground for its ~30 fF of
  C_gs).
- IBF leg, 50 uA (10 fingers), into the diode-connected replica finger of Mf that stands on the
  core's own P node: Mf carries 4 x 50 uA at every corner and VBF = P + V_GS tracks P. IBF stays
  undecoupled: a capacitor there lets the replica sink P's signal above ~60 MHz (s_f 0.69 -> 0.61,
  ~0.3 dB of Zt).
