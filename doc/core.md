# ulltia_core: its wiring

The core's circuit is cells/ulltia_core.spice and its poles are in [wr_bandwidth.md](wr_bandwidth.md).
This note covers the drawn core (layout/ulltia_core.tcl): its ports, the current and resistance of
every DC path, the series resistance of the low-impedance nodes and the gates. The figures are
estimates from the drawn geometry, written by `make build/layout/ulltia_core.gds` into
build/layout/ulltia_core_paths.txt (commit of this note): the sign-off extracts capacitance only.

## Ports

Coordinates in um, origin at IN's strap (x = 0); the cell spans x -52.6 to 61.0, y -14.04 to
78.95.

| Port | Layer | Edge, point | Function |
|---|---|---|---|
| IN | Metal2 | south, (0, -13.74) | photodiode input; the top's wire continues straight down |
| VBF | Metal4 | south, (-3.05, -13.74) | 50 uA from ulltia_bias into Mf's replica |
| BG | Metal3 | inside, (0, -1.0) | the boosters' gates; the top joins it to IN with a Via2 at this point |
| OUTN | Metal2 | west, (-52.3, 13.0) | output to the buffer's INN |
| RANGEB | Metal1 | west, (-52.3, 30.26) | gate of SWN (VDD in HG, 0 in WR) |
| RANGE | Metal1 | west, (-52.3, 35.38) | gate of SWP (0 in HG, VDD in WR) |
| VDD | Metal4 | rail, 2 um wide at y 36.45, leaving east | supply |
| VSS | Metal3 | rail, 2 um wide at y 38.75, leaving east | ground |

VBF moved from x = -1.5 to -3.05 (it came down in Metal4 where IN's way down now runs) and IN's
and VBF's south edge from y -11.4 to -14.04 (R_SN and R_BN, 9.24 um long in the first round,
hung below the SN strap; the edge stays there). In the second round the MIM row's centre moved 4.2 um east of IN, and the west edge with
it (x -56.8 to -52.6), so that OUTN's run to its port is 4.2 um shorter; the top keeps that edge at
least 52.2 um west of IN, where its decoupling cells meet IN's slot, and 0.37 um is left. OUTN,
RANGEB and RANGE moved with the edge (x -56.5 to -52.3), RANGEB and RANGE's heights with R_sN's
shorter body and the rows above the main pair (31.6 to 30.26, 35.0 to 35.38), the rails 0.38 um
up; IN, VBF and BG stayed. layout/ulltia.tcl reads the ports from the ports list and assembles
unchanged.

## Resistors resized for their head contacts

rppd as ~257 ohm/sq plus ~35 ohm um / w of heads at each end, length scaled to keep each value:

| Resistor | Was (w x l, um) | Now | Head contacts (rule at half the kit's limit) | Worst current |
|---|---|---|---|---|
| R_N | 2 x 8.2 | 2.5 x 10.31 | 7 (1.05 mA) | 0.93 mA |
| R_P | 2 x 8.3 | 2.5 x 10.44 | 7 (1.05 mA) | 1.01 mA |
| R_BN | 1 x 4.5 | 1.7 x 7.82 | 5 (0.75 mA) | 0.61 mA |
| R_SN | 1 x 4.5 | 1.7 x 7.82 | 5 (0.75 mA) | 0.61 mA |
| R_sN | 2 x 5.5 | 1.4 x 3.78 | 4 (0.6 mA) | 0.49 mA |

R_BN and R_SN went 2 um wide in the first round; in the second, they and R_sN went to the
narrowest width that holds their contacts: a head on GN or OUTN is what the extraction sees of a resistor (~0.5 fF
to its ring and the substrate at 2 um, a third of it the head's Via1 row and Metal2). Each length
keeps the value in ngspice (rppd typ: R_sN 745.8 and 746.1 ohm, R_BN 1229.1 and 1228.8 ohm;
within 0.3% at wcs and bcs). R_BN's 1.7 um head holds a row of 4 Via1 cuts; a second row of 4
just outside it, on Metal1 over the ring's tap, takes GN's cuts there to 8.

`signoff sim signoff/ulltia_dc.toml core_op --corner tt` (schematic) before and after the first
round: every node of the DC plan within 0.5 mV in both ranges (HG IN 1.5477 / 1.5477 V, GN 2.7304
/ 2.7303, OUTN 2.5085 / 2.5085, P 0.8817 / 0.8821; WR OUTN 2.8531 / 2.8532, P 0.5825 / 0.5827),
I(Mf) 238.96 / 238.93 uA; after the second, the same figures to the last digit printed (HG GN
2.7303, P 0.88214; WR OUTN 2.8531, P 0.58267; I(Mf) 238.93 uA).

## DC paths

Each path of build/layout/ulltia_core_paths.txt, drawn between `path` and `endpath` at its worst
current over the five corners and both ranges (the table of the worst currents in core_op). The
series resistance sums every element from the device's farthest finger (its via1 stack along the
finger and, where the via covers part of it, the Metal1 that carries the rest) to the resistor's
head (its via1 row included), or from the rail's end to the load. A branch of a node has a path of
its own (OUTN.mn, OUTN.mf, OUTN.rsn2, ...); of Mf's halves and its replica only the one farthest
from the node's column is in the node's path, the others in paths of their own (OUTN.mf_a, P.mf_b,
P.mfr). Margin: the least ratio of the kit's own limit to the
current on any element of the path (2 is the project's rule).

| Path | Worst mA | Main wire (layer, width) | Cuts on the way | Least margin, where | Series ohm |
|---|---|---|---|---|---|
| VDD.rail, east end to R_SP, R_N, SWN, R_BN | 1.90 | Metal4 2.0 | - | 2.11, Metal4 | 3.64 |
| VDD.rn, rail to R_N's head | 0.93 | Metal2 1.0 | Via2, Via3 3x3; head via1 6 | 2.15, Metal2 | 4.33 |
| VDD.swn, rail to SWN's sources | 0.49 | Metal2 0.5 | Via2, Via3 2x2 | 2.04, Metal2 | 7.01 |
| VDD.rbn, rail down the west side to R_BN | 0.61 | Metal4 0.8, Metal3 0.8 | Via3 2x2, Via2 4x2; head 4 | 2.62, head via1 | 12.21 |
| VDD.rsp, rail down the east side to R_SP | 0.28 | Metal4 0.8, Metal2 0.5 | Via2, Via3 2x2; head 2 | 2.86, head via1 | 12.65 |
| VSS.rail, east end to R_BP, SWP, R_P, R_SN | 1.95 | Metal3 2.0 | - | 2.05, Metal3 | 3.70 |
| VSS.rp, rail to R_P's head | 1.01 | Metal2 1.1 | Via2 3x3; head 6 | 2.18, Metal2 | 3.43 |
| VSS.swp, rail to SWP's source | 0.41 | Metal2 0.5 | Via2 2x2 | 2.44, Metal2 | 4.10 |
| VSS.rsn, R_SN's head up the west side | 0.61 | Metal2 0.8, Metal3 1.2 | Via2 2x2; head 4 | 2.62, head via1 | 8.37 |
| VSS.rbp, R_BP's head up the east side | 0.28 | Metal2 0.5, Metal3 0.8 | Via2 2x2; head 2 | 2.86, head via1 | 11.76 |
| OUTN.mn, M_N's drains to their strap | 0.72 | Metal2 0.8 | finger via1 2 | 2.22, Metal2 | 6.59 |
| OUTN.mf, Mf's drains to the OUTN column | 0.28 | Metal2 0.3 | finger via1 2 | 2.14, Metal2 | 9.27 |
| OUTN, column to R_N's head | 1.01 | Metal2 1.13, 1.1 | head 6 | 2.18, Metal2 | 2.32 |
| OUTN.rsn2, to R_sN's head | 0.49 | Metal2 0.5 | head 3 | 2.04, Metal2 | 3.65 |
| SWN, SWN's drain to R_sN's upper head | 0.49 | Metal2 0.5 | head 3 | 2.04, Metal2 | 3.46 |
| P.mp, M_P's drains to their strap | 0.74 | Metal2 1.0 | finger via1 2 | 2.70, Metal2 | 7.43 |
| P.mf, Mf's and the replica's sources | 0.33 | Metal2 1.0, columns 0.34 | finger via1 9 | 4.86, Metal2 | 2.90 |
| P, column to R_P's head | 1.01 | Metal2 1.13 | head 6 | 2.24, Metal2 | 2.22 |
| P.rsp2, to R_sP's head | 0.41 | Metal2 0.5 | head 5 | 2.44, Metal2 | 2.50 |
| SWP, SWP's drain to R_sP's upper head | 0.41 | Metal2 0.5 | head 5 | 2.44, Metal2 | 2.20 |
| IN.mp, port to M_P's farthest source | 0.74 | Metal2+3+4 1.34 | finger via1 9 | 6.52, column Metal2 | 2.02 |
| IN.mn, port to M_N's farthest source | 0.74 | Metal2+3+4 1.34 | finger via1 7 | 3.24, column Metal2 | 2.06 |
| GN, MBN's drains to R_BN's head | 0.61 | Metal2 0.7 | finger via1 3; head 4 + 4 | 2.21, finger Metal1 | 8.05 |
| SN, MBN's sources to R_SN's head | 0.61 | Metal2 0.8, Metal4 0.8 over R_BN's head | finger via1 12; Via2, Via3 3x3 twice; head 4 | 2.62, head via1 | 10.02 |
| GP, MBP's drains to R_BP's head | 0.28 | Metal2 0.5 | finger via1 2; head 2 | 2.86, head via1 | 14.68 |
| SP, R_SP's head to MBP's sources | 0.28 | Metal2 0.5, strap 0.3 | finger via1 9; head 2 | 2.14, strap | 12.65 |
| VBF, port to the replica's drain | 0.054 | Metal5 0.3, Metal3 0.3 | Via4, Via3, Via2 2 each | 11.1 | 27.76 |

The devices' own contacts (paths dev.*, the generator's columns and heads at the same currents)
are at least 2.08 times under the kit's limit (R_P's head; R_BN's and R_SN's 2.46, R_sN's 2.45).

## Low-impedance nodes

| Node | Aim | Estimate, wires only | With the finger's via1 and Metal1 | Paths summed |
|---|---|---|---|---|
| IN, port to M_P's farthest source | <= 0.7 ohm | 0.60 | 2.02 | IN.mp (with IN.pin 0.18) |
| IN, port to M_N's farthest source | <= 0.7 ohm | 0.46 | 2.06 | IN.mn (with IN.pin 0.18) |
| OUTN, M_N's farthest drain to R_N | <= 10 ohm | 3.1 | 8.9 | OUTN.mn + OUTN |
| OUTN, Mf's farthest drain to R_N | <= 10 ohm | 4.7 | 10.9 | OUTN.mf + OUTN above Mf's strap |
| P, M_P's farthest drain to R_P | <= 10 ohm | 3.5 | 9.7 | P.mp + P |
| P, Mf's farthest source to R_P | <= 10 ohm | 3.6 | 5.1 | P.mf + P |
| GN, MBN's farthest drain to R_BN | <= 10 ohm | 2.9 | 8.1 | GN |
| GP, MBP's farthest drain to R_BP | <= 10 ohm | 8.5 | 14.7 | GP |

IN runs on a strap of Metal2, Metal3 and Metal4 in parallel (1.34 um each, from y -0.55 to 0.79,
via arrays along its whole length) from M_N's outer source to M_P's, and down to the port between
the boosters in Metal3 and Metal4 2.9 um wide and Metal2 0.6 um (where the top's Via2 joins BG to
it; Metal3 stops short of the BG line), joined by via arrays along their length. IN's strap stays
below M_N's and M_P's gate strips, so that it does not load GN and GP.

"Wires only" leaves out the farthest column's own via1 and the Metal1 along its finger, and keeps
the resistors' head vias. A column's via1 and Metal1 belong to it alone, and the node sees them in
parallel over all its columns: IN's 9 + 5 source columns put ~0.1 ohm in series, M_P's drain
columns ~0.8 ohm, M_N's ~1.4, MBP's ~2.1. The aims are met on the wires. With the farthest
column's own via1 and Metal1 counted, IN (2.0 ohm), the Mf branch of OUTN (10.9) and GP (14.7,
of which 4.5 is R_BP's two-cut head) are over. The second round left every figure of this table
as it stood or lower: its rows above the main pair rose 0.19 um (Gates, below), and IN's strap
rose with them, OUTN's and P's columns went 1.13 um wide and Mf's source columns 0.34 um.

### Via coverage along the fingers

Via1 covers 80% of each of IN's source fingers, 75% of the other sources (SN, SP, P at Mf) and
20% of every drain. Drains covered whole run their Metal2 beside the sources' along every finger.
The core's WR -3 dB point, `signoff sim signoff/ulltia_core.toml core --corner ss_hot` on the
extraction of each variant of the first round's layout (IN's straps drawn as above in all but the
first):

| Variant | IN fF | OUTN fF | P fF | GN fF | GP fF | WR GHz |
|---|---|---|---|---|---|---|
| as before this work (commit 41d7581) | 20.7 | 12.6 | 17.1 | 10.5 | 17.2 | 3.050 |
| every finger covered whole | 39.8 | 17.4 | 28.2 | 14.9 | 21.4 | 2.888 |
| 20% at each end (as before) | 29.2 | 13.6 | 18.4 | 11.7 | 18.2 | 2.988 |
| drains whole, sources 20% | 32.7 | 14.7 | 21.7 | 11.9 | 18.7 | 2.955 |
| sources 100% (IN) / 75%, drains 20% | 31.4 | 14.3 | 21.0 | 12.1 | 18.9 | 2.968 |
| sources 80% (IN) / 75%, drains 20% (drawn) | 29.8 | 14.0 | 20.0 | 12.1 | 18.8 | 2.976 |

Capacitance: every capacitor of build/extracted/ulltia_core.spice on the net, to any other net
(IN's includes 2.1 fF to BG, which the top shorts). A drain's Metal1 carries up to 80% of its
column's current along the finger: 0.163 mA in MBN's, under the 0.18 mA of the rule.

## Gates

M_N, M_P and Mf (with its replica and dummies) have every finger contacted at its bottom end only
(one poly contact, 15 ohm) and joined there in Metal1 by the generator (topc 0): a gate strip at
the top lay under the drains' columns, and OUTN's and P's couplings to GN, GP and VBFG through it
are the ones the boosters' gain multiplies (OUTN-GN 1.30 to 0.90 fF, GP-P 2.89 to 2.08, OUTN-VBFG
0.92 to 0.67). Without its top row the generator draws the diffusion 0.095 um above the ring's
centre and the ring nearer the diffusion's top edge than the implant rules allow, so the script
sets set_y_to_guard 0.41 (the ring as far from that edge as with the row) and places the device
0.095 um low; the ring grows 0.19 um at the bottom, and the rows above move up by that. MBN and
MBP keep both ends. Salicided poly 7 ohm/sq: a finger of wf/l squares contacted at one end counts
one third, at both ends one twelfth; the strips are Metal1 0.3 um; the fingers in parallel.

| Gate | Finger | Per finger (poly + contacts) | Fingers in parallel | Strip, stub, cut | Total |
|---|---|---|---|---|---|
| M_N (GN), one end | 3.75 / 0.45 um | 19.4 + 15 = 34.4 ohm | 4.3 | 0.2 + 0.65 (two 0.3 um stubs side by side) + Via1 2x2 2.25 | ~7.4 ohm |
| M_P (GP), one end | 5 / 0.4 um | 29.2 + 15 = 44.2 ohm | 2.8 | 0.8 + 0.65 + Via1 2x2 2.25 | ~6.5 ohm |
| MBN (BG), both ends | 6.5 / 0.45 um | 8.4 + 7.5 = 15.9 ohm | 2.7 | 0.6 + 0.9 | ~4.2 ohm, plus 18 ohm of single Via1, Via2 |
| MBP (BG), both ends | 5 / 0.4 um | 7.3 + 7.5 = 14.8 ohm | 2.5 | 0.6 + 0.9 | ~4.0 ohm, plus 18 ohm of single Via1, Via2 |
| Mf (VBFG), one end | 5 / 0.45 um | 25.9 + 15 = 40.9 ohm | 10.2 | 0.5 + 0.3 + single Via1, Via2 of each half 9 | ~20 ohm, behind R_FG's 48 kohm |

GN's node from MBN's drains to M_N's gate is GN's strap plus the M_N row above: ~8 ohm to
R_BN's head and ~7.4 ohm to the gate. Mf's ~20 ohm counts the cuts to Metal3, which the first
round's ~4 ohm left out (a single Via1 and Via2 there, 18 ohm). The boosters' BG stubs leave their top strips at x = +-2.0,
clear of the GN and GP straps' ends. BG is IN's node at the top; its ~22 ohm to the boosters'
gates (~50 fF) is a time constant of ~1 ps.

## OUTN's way west and the MIM row

OUTN leaves its column at y 13.0 in Metal5 0.2 um wide straight to the west edge and drops to
Metal2 at its port: a wire's capacitance to the substrate there is nearly all fringe, 27.5 aF/um
a side in Metal5 against 34.8 in Metal2 (the kit's Magic rules), and the 50 um run was 3.8 fF in
0.3 um Metal2. SN's way up to C_SN's tap crosses it in Metal4. C_SN, C_FG and C_SP stand 4.2 um
east of IN (Ports, above).

## The core's row and the whole IP

`signoff run signoff/ulltia_core.toml` (the core extracted, capacitance only), the core's WR -3 dB
point in GHz:

| Corner | Before (commit 41d7581) | First round (commit f3f9593) | Now |
|---|---|---|---|
| tt | 3.963 | 3.876 | 3.938 |
| ss_hot | 3.050 | 2.976 | 3.026 |
| ss_cold | 3.464 | 3.383 | 3.441 |
| ff_cold | 4.791 | 4.692 | 4.768 |
| ff_hot | 4.210 | 4.121 | 4.183 |

Extracted capacitance on each net, every capacitor of build/extracted/ulltia_core.spice on it (fF;
IN's includes ~2 fF to BG, which the top shorts):

| Net | Before (commit 41d7581) | First round | Now |
|---|---|---|---|
| IN | 20.7 | 29.8 | 28.2 |
| OUTN | 12.6 | 14.0 | 12.6 |
| P | 17.1 | 20.0 | 20.0 |
| GN | 10.5 | 12.1 | 11.2 |
| GP | 17.2 | 18.8 | 16.3 |

The whole IP, every cell extracted (`signoff sim signoff/ulltia.toml ac --corner ss_hot`): WR -3
dB 2.725 GHz before the wiring work, 2.660 after its first round (the buffer redrawn too), 2.701
now (row 2.5); HG 1.884 GHz. signoff/ulltia_top.toml's WR row at the five corners: 3.451 (tt),
2.701 (ss_hot), 3.063 (ss_cold), 4.096 (ff_cold), 3.608 GHz (ff_hot). The capacitance-only
extraction sees the wires' capacitance, not the resistance they remove; no resistive run was made
here. The steps and their figures are doc/wr_bandwidth.md's attempts 8-12. Area: 113.6 x 93.0 um,
10,564 um^2 (10,073 before the wiring work).

## The booster-load fault

tests/faults/booster_load_halved.patch (R_BN twice its width, half its resistance, schematic and
layout) is judged by signoff/ulltia_dc.toml's row hg_mp_sat on the schematic operating point: on a
patched copy of commit 01b9a32, M_P's margin is 10.5 mV at tt and -115 mV at ff_cold (142 mV at
ss_hot), and the row fails. The extracted IP's ac rows do not catch it (`signoff sim
signoff/ulltia.toml ac --corner tt`: HG -3 dB 1.91 GHz against 2.23 unpatched, WR 3.51 against
3.45). The patched copy's core draws, and passes DRC and LVS.
