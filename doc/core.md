# ulltia_core: its wiring

The core's circuit is cells/ulltia_core.spice and its poles are in [wr_bandwidth.md](wr_bandwidth.md).
This note covers the drawn core (layout/ulltia_core.tcl): its ports, the current and resistance of
every DC path, the series resistance of the low-impedance nodes and the gates. The figures are
estimates from the drawn geometry, written by `make build/layout/ulltia_core.gds` into
build/layout/ulltia_core_paths.txt (commit of this note): the sign-off extracts capacitance only.

## Ports

Coordinates in um, origin at IN's strap (x = 0 under the core's centre); the cell spans x -56.8 to
56.8, y -14.04 to 78.57.

| Port | Layer | Edge, point | Function |
|---|---|---|---|
| IN | Metal2 | south, (0, -13.74) | photodiode input; the top's wire continues straight down |
| VBF | Metal4 | south, (-3.05, -13.74) | 50 uA from ulltia_bias into Mf's replica |
| BG | Metal3 | inside, (0, -1.0) | the boosters' gates; the top joins it to IN with a Via2 at this point |
| OUTN | Metal2 | west, (-56.5, 13.0) | output to the buffer's INN |
| RANGEB | Metal1 | west, (-56.5, 31.6) | gate of SWN (VDD in HG, 0 in WR) |
| RANGE | Metal1 | west, (-56.5, 35.0) | gate of SWP (0 in HG, VDD in WR) |
| VDD | Metal4 | rail, 2 um wide at y 36.07, leaving east | supply |
| VSS | Metal3 | rail, 2 um wide at y 38.37, leaving east | ground |

VBF moved from x = -1.5 to -3.05 (it came down in Metal4 where IN's way down now runs) and IN's
and VBF's south edge from y -11.4 to -14.04 (R_SN and R_BN, now 9.24 um long, hang below the SN
strap). layout/ulltia.tcl reads both from the ports list and assembles unchanged.

## Resistors resized for their head contacts

rppd as ~257 ohm/sq plus ~35 ohm um / w of heads at each end, length scaled to keep each value:

| Resistor | Was (w x l, um) | Now | Head contacts (rule at half the kit's limit) | Worst current |
|---|---|---|---|---|
| R_N | 2 x 8.2 | 2.5 x 10.31 | 7 (1.05 mA) | 0.93 mA |
| R_P | 2 x 8.3 | 2.5 x 10.44 | 7 (1.05 mA) | 1.01 mA |
| R_BN | 1 x 4.5 | 2 x 9.24 | 6 (0.9 mA) | 0.61 mA |
| R_SN | 1 x 4.5 | 2 x 9.24 | 6 (0.9 mA) | 0.61 mA |

`signoff sim signoff/ulltia_dc.toml core_op --corner tt` (schematic) before and after: every node
of the DC plan within 0.5 mV in both ranges (HG IN 1.5477 / 1.5477 V, GN 2.7304 / 2.7303, OUTN
2.5085 / 2.5085, P 0.8817 / 0.8821; WR OUTN 2.8531 / 2.8532, P 0.5825 / 0.5827), I(Mf) 238.96 /
238.93 uA.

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
| VDD.rail, east end to R_SP, R_N, SWN, R_BN | 1.90 | Metal4 2.0 | - | 2.11, Metal4 | 3.50 |
| VDD.rn, rail to R_N's head | 0.93 | Metal2 1.0 | Via2, Via3 3x3; head via1 6 | 2.15, Metal2 | 4.33 |
| VDD.swn, rail to SWN's sources | 0.49 | Metal2 0.5 | Via2, Via3 2x2 | 2.04, Metal2 | 6.70 |
| VDD.rbn, rail down the west side to R_BN | 0.61 | Metal4 0.8, Metal3 0.8 | Via3 2x2, Via2 4x2; head 5 | 2.62, Via3 | 11.65 |
| VDD.rsp, rail down the east side to R_SP | 0.28 | Metal4 0.8, Metal2 0.5 | Via2, Via3 2x2; head 2 | 2.86, head via1 | 12.61 |
| VSS.rail, east end to R_BP, SWP, R_P, R_SN | 1.95 | Metal3 2.0 | - | 2.05, Metal3 | 3.57 |
| VSS.rp, rail to R_P's head | 1.01 | Metal2 1.1 | Via2 3x3; head 6 | 2.18, Metal2 | 3.43 |
| VSS.swp, rail to SWP's source | 0.41 | Metal2 0.5 | Via2 2x2 | 2.44, Metal2 | 4.10 |
| VSS.rsn, R_SN's head up the west side | 0.61 | Metal2 0.8, Metal3 1.2 | Via2 2x2; head 5 | 2.62, Via2 | 7.94 |
| VSS.rbp, R_BP's head up the east side | 0.28 | Metal2 0.5, Metal3 0.8 | Via2 2x2; head 2 | 2.86, head via1 | 11.72 |
| OUTN.mn, M_N's drains to their strap | 0.72 | Metal2 0.8 | finger via1 2 | 2.22, Metal2 | 6.59 |
| OUTN.mf, Mf's drains to the OUTN column | 0.28 | Metal2 0.3 | finger via1 2 | 2.14, Metal2 | 9.27 |
| OUTN, column to R_N's head | 1.01 | Metal2 1.1 | head 6 | 2.18, Metal2 | 2.32 |
| OUTN.rsn2, to R_sN's head | 0.49 | Metal2 0.5 | head 5 | 2.04, Metal2 | 2.50 |
| SWN, SWN's drain to R_sN's upper head | 0.49 | Metal2 0.5 | head 5 | 2.04, Metal2 | 2.26 |
| P.mp, M_P's drains to their strap | 0.74 | Metal2 1.0 | finger via1 2 | 2.70, Metal2 | 7.43 |
| P.mf, Mf's and the replica's sources | 0.33 | Metal2 1.0 | finger via1 9 | 4.29, Metal2 | 2.91 |
| P, column to R_P's head | 1.01 | Metal2 1.1 | head 6 | 2.18, Metal2 | 2.22 |
| P.rsp2, to R_sP's head | 0.41 | Metal2 0.5 | head 5 | 2.44, Metal2 | 2.50 |
| SWP, SWP's drain to R_sP's upper head | 0.41 | Metal2 0.5 | head 5 | 2.44, Metal2 | 2.20 |
| IN.mp, port to M_P's farthest source | 0.74 | Metal2+3+4 1.15 | finger via1 9 | 6.52, column Metal2 | 2.07 |
| IN.mn, port to M_N's farthest source | 0.74 | Metal2+3+4 1.15 | finger via1 7 | 3.24, column Metal2 | 2.09 |
| GN, MBN's drains to R_BN's head | 0.61 | Metal2 0.7 | finger via1 3; head 5 | 2.21, finger Metal1 | 8.78 |
| SN, MBN's sources to R_SN's head | 0.61 | Metal2 0.8 | finger via1 12; head 5 | 2.62, Metal2 | 5.81 |
| GP, MBP's drains to R_BP's head | 0.28 | Metal2 0.5 | finger via1 2; head 2 | 2.86, head via1 | 14.68 |
| SP, R_SP's head to MBP's sources | 0.28 | Metal2 0.5, strap 0.3 | finger via1 9; head 2 | 2.14, strap | 12.65 |
| VBF, port to the replica's drain | 0.054 | Metal5 0.3, Metal3 0.3 | Via4, Via3, Via2 2 each | 11.1 | 27.87 |

The devices' own contacts (paths dev.*, the generator's columns and heads at the same currents)
are at least 2.08 times under the kit's limit (R_P's head).

## Low-impedance nodes

| Node | Aim | Estimate, wires only | With the finger's via1 and Metal1 | Paths summed |
|---|---|---|---|---|
| IN, port to M_P's farthest source | <= 0.7 ohm | 0.65 | 2.07 | IN.mp (with IN.pin 0.18) |
| IN, port to M_N's farthest source | <= 0.7 ohm | 0.49 | 2.09 | IN.mn (with IN.pin 0.18) |
| OUTN, M_N's farthest drain to R_N | <= 10 ohm | 3.1 | 8.9 | OUTN.mn + OUTN |
| OUTN, Mf's farthest drain to R_N | <= 10 ohm | 4.7 | 10.9 | OUTN.mf + OUTN above Mf's strap |
| P, M_P's farthest drain to R_P | <= 10 ohm | 3.5 | 9.7 | P.mp + P |
| P, Mf's farthest source to R_P | <= 10 ohm | 3.6 | 5.1 | P.mf + P |
| GN, MBN's farthest drain to R_BN | <= 10 ohm | 3.6 | 8.8 | GN |
| GP, MBP's farthest drain to R_BP | <= 10 ohm | 8.5 | 14.7 | GP |

IN runs on a strap of Metal2, Metal3 and Metal4 in parallel (1.15 um each, via arrays along its
whole length) from M_N's outer source to M_P's, and down to the port between the boosters in
Metal3 and Metal4 2.9 um wide and Metal2 0.6 um (where the top's Via2 joins BG to it; Metal3 stops
short of the BG line), joined by via arrays along their length. IN's strap stays below the CG
devices' gate strips, so that it does not load GN and GP.

"Wires only" leaves out the farthest column's own via1 and the Metal1 along its finger, and keeps
the resistors' head vias. A column's via1 and Metal1 belong to it alone, and the node sees them in
parallel over all its columns: IN's 9 + 5 source columns put ~0.1 ohm in series, M_P's drain
columns ~0.8 ohm, M_N's ~1.4, MBP's ~2.1. The aims are met on the wires. With the farthest
column's own via1 and Metal1 counted, IN (2.1 ohm), the Mf branch of OUTN (10.9) and GP (14.7,
of which 4.5 is R_BP's two-cut head) are over.

### Via coverage along the fingers

Via1 covers 80% of each of IN's source fingers, 75% of the other sources (SN, SP, P at Mf) and
20% of every drain. Drains covered whole run their Metal2 beside the sources' along every finger.
The core's WR -3 dB point, `signoff sim signoff/ulltia_core.toml core --corner ss_hot` on the
extraction of each variant (IN's straps drawn as above in all but the first):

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

Every finger of M_N, M_P, MBN, MBP and Mf is contacted at both ends (one poly contact each, 15
ohm) and joined at both ends in Metal1 by the generator. Salicided poly 7 ohm/sq, a finger of wf/l
squares contacted at both ends counts one twelfth; the strips are Metal1 0.3 um; the exit stub
from one strip; the fingers in parallel.

| Gate | Finger | Per finger (poly + contacts) | Fingers in parallel | Strip, stub, cut | Total |
|---|---|---|---|---|---|
| M_N (GN) | 3.75 / 0.45 um | 4.9 + 7.5 = 12.4 ohm | 1.6 | 0.2 + 1.3 + Via1 2 cuts 4.5 | ~7.6 ohm |
| M_P (GP) | 5 / 0.4 um | 7.3 + 7.5 = 14.8 ohm | 0.9 | 0.8 + 1.3 + Via1 2 cuts 4.5 | ~7.5 ohm |
| MBN (BG) | 6.5 / 0.45 um | 8.4 + 7.5 = 15.9 ohm | 2.7 | 0.6 + 0.9 | ~4.2 ohm, plus 18 ohm of single Via1, Via2 |
| MBP (BG) | 5 / 0.4 um | 7.3 + 7.5 = 14.8 ohm | 2.5 | 0.6 + 0.9 | ~4.0 ohm, plus 18 ohm of single Via1, Via2 |
| Mf (VBFG) | 5 / 0.45 um | 6.5 + 7.5 = 14.0 ohm | 3.5 | 0.5 | ~4 ohm, behind R_FG's 48 kohm |

GN's node from MBN's drains to M_N's gate is GN's strap plus the M_N row above: ~8 ohm to
R_BN's head and ~7.6 ohm to the gate. BG is IN's node at the top; its ~22 ohm to the boosters'
gates (~50 fF) is a time constant of ~1 ps.

## The core's row and the whole IP

`signoff run signoff/ulltia_core.toml` (the core extracted, capacitance only), the core's WR -3 dB
point in GHz:

| Corner | Before (commit 41d7581) | Now |
|---|---|---|
| tt | 3.963 | 3.876 |
| ss_hot | 3.050 | 2.976 |
| ss_cold | 3.464 | 3.383 |
| ff_cold | 4.791 | 4.692 |
| ff_hot | 4.210 | 4.121 |

The whole IP, every cell extracted (`signoff sim signoff/ulltia_top.toml ac --corner ss_hot`): WR
-3 dB 2.725 GHz before, 2.673 now (row 2.5); HG 1.916 and 1.887 GHz. The capacitance-only
extraction sees the wider straps' capacitance, not the resistance they remove; no resistive run
was made here. Area: 113.6 x 92.6 um, 10,520 um^2 (10,073 before).

## Open: the booster-load fault

tests/faults/booster_load_halved.patch (R_BN at half, schematic and layout) on this core: `signoff
sim signoff/ulltia.toml ac` on a patched copy gave WR 3.47 (tt), 2.76 (ss_hot), 3.13 (ss_cold),
4.01 (ff_cold) and 3.55 GHz (ff_hot): wr_bw does not fail. The old patch on commit 41d7581 gave
0.43 GHz at tt. The faulted schematic operating points of both copies agree within 2 mV (core_op
at tt: P 1.2607 and 1.2590 V, IN 1.6449 and 1.6446 V), with M_P at the edge of saturation, so the
collapse of the older run rests on that edge; which of the two extracted operating points ngspice
finds was not traced.
