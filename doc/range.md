# ulltia_range: design note

The range cell conditions the RANGE pin: RANGE = 0 (or left open) is the high-gain range (HG),
RANGE = 1 the wide range (WR). RANGE itself goes on to the core's nmos shunt switch; RANGEB, its
complement from an sg13_hv inverter, drives the pmos shunt switches of the core and the buffer. An
rhigh pull-down makes an open pin read as HG. A static pin: the inverter holds ~0.1 pF of switch
gates (cells/ulltia_range.spice, layout/ulltia_range.tcl, signoff/ulltia_range.toml,
bench/range.sp).

## Ports

Positions are in the cell's own coordinates (um, origin at the lower-left corner; bounding box
0, 0 to 17.37, 32.18). Each port is labelled on a 0.3 um pad at the point given, on the wire that
leaves the cell at that edge.

| Port | Kind | Layer | Label at (x, y) | Edge | Wire at the edge | Goes to |
|---|---|---|---|---|---|---|
| RANGE | input, static CMOS level | Metal2 | 10.15, 0.15 | south | x 10.00-10.30 | chip pin; the core's RANGE |
| RANGEB | output | Metal2 | 15.79, 32.03 | north | x 15.64-15.94 | the buffer's and the core's RANGEB |
| VDD | supply | Metal4 | 8.685, 31.78 | west and east | rail y 31.38-32.18 | top's VDD |
| VSS | supply | Metal3 | 8.685, 0.40 | west and east | rail y 0-0.8 | top's VSS |

Rails: VSS is a Metal3 rail along the south edge (y 0 to 0.8), VDD a Metal4 rail along the north
edge (y 31.38 to 32.18), each from x 0 to 17.37. RANGE also reaches the core directly from the
top's RANGE net; the cell passes it through only to its own gates.

## Floorplan

```
 y 32.2 +=========================== VDD (Metal4) ==========================+ RANGEB (x 15.8)
        |  d    R4   R3   R2   R1   d                                       |
        |  |    |    |    |    |    |                                  |    |
        |  |    |    |    |    |    |                   pmos 4/0.4      |    |
        |  |    |    |    |    |    |                   nmos 2/0.45     |    |
 y 0    +=========================== VSS (Metal3) ==========================+
        x 0                      RANGE (x 10.15)                          x 17.37
```

The pull-down is four rhigh segments, 0.5 um x 27.5 um each, side by side in one row with a dummy
segment at each end; the inverter stands east of the row, nmos below pmos, in the lower part of
the cell. Area 558.97 um^2 (17.37 x 32.18 um; `signoff run signoff/ulltia_range.toml`, figure
ulltia_range.area_um2).

## Devices

| Device | Size | Drawn as | What sets it |
|---|---|---|---|
| xrpd, pull-down | rhigh 0.5 um x 110 um | four 27.5 um segments in series | ~355 kohm at tt: an open pin reads as HG, ~10 uA from a driver at VDD |
| xmip, inverter pmos | 4 um / 0.4 um | one finger, ring tied to VDD | twice the nmos width: threshold near mid-supply |
| xmin, inverter nmos | 2 um / 0.45 um | one finger, ring tied to VSS | ~0.1 pF of switch gates in a fraction of a ns |
| dummies | rhigh 0.5 um x 27.5 um | one at each end of the resistor row | the end segments see a neighbour like the inner ones |

## The pull-down as drawn

The 110 um bar is folded into four straight segments of the kit's rhigh generator (bar 0, ring
contacted on both long sides), joined in Metal2 at alternate ends: R1's lower end is RANGE, R1-R2
at the top, R2-R3 at the bottom, R3-R4 at the top, R4's lower end on VSS. No segment is bent, so
signoff's allowance for a bent resistor that no PCell drew (2 w more per bend) does not come in:
LVS merges the four segments in series into one rhigh of w 0.5 um and l 110 um and compares that
with the schematic's single device. Checked with a scratch schematic of l = 100 um: signoff's LVS
then fails with "xrpd is rhigh W=0.5 L=100 in the schematic and W=0.5 L=110 in the layout".

Each dummy segment has both ends on VSS (its two pads joined in Metal2 over its own body, the lower
one down to the VSS rail) and its body in the VSS substrate: LVS drops it as shorted, and the match
reads "3 devices and 4 ports match" against the layout's six rhigh and two MOS devices.

The extracted netlist keeps the four segments as four devices. The kit's rhigh model adds an end
resistance at each end of each device, so the six ends inside the bar add ~1 kohm to ~357 kohm:
the current that a driver at VDD sources falls from 9.230 uA (schematic) to 9.206 uA (extracted)
at tt (`signoff sim signoff/ulltia_range.toml range`, with and without --schematic), -0.27%.

Every ring (six resistor rings and the inverter's two) is tied in metal: the resistor rings and
the nmos ring on one Metal1 line across the row, down to the VSS rail at the west end and onto the
nmos source; the pmos ring onto its source, each through two-cut vias. The ring check of `make
build/layout/ulltia_range.gds` follows all eight.

## DC paths as drawn

Every DC path is drawn inside `path`/`endpath` (layout/ulltia_range.tcl) with its worst current:

- the pull-down, 0.015 mA: 14.71 uA with RANGE driven to VDD at ff_hot (`signoff run
  signoff/ulltia_range.toml`, range bench, extracted);
- the inverter, 0.33 mA: its crowbar current with RANGE held at its threshold, which its supply
  ties and the RANGEB line between its drains carry (330.6 uA at ff_cold, 281.8 uA at ff_hot; a
  scratch deck of the range cell with RANGE swept from 0 to VDD, `signoff sim --schematic` at those
  two corners). In either logic state the inverter draws no DC current, and a pin parked at its
  threshold is outside the datasheet's use; sized for it, the cell stands the case at no cost in
  area;
- a ring's tie, 0.001 mA: the well's or the substrate's leakage, far under a microamp, drawn at
  1 uA so that it too needs two cuts.

The rhigh generator's head holds a single Via1 cut, so the four segments of the pull-down are drawn
without the generator's vias (vias 0), and each head carries a Via1 box of its own, 0.70 x 0.30 um
with two cuts; a head's poly contact stays single, the most that a 0.5 um head holds. Magic sets a
via box's cuts 5 nm inside it, and lib.tcl's `vlen 2` box (0.61 um) leaves Metal1 under the kit's
10 nm enclosure of Via1 (V1.c), so every Via1 box here is 0.70 um long; Via2 and Via3 boxes are
0.61 x 0.40 um.

The table is build/layout/ulltia_range_paths.txt of `make build/layout/ulltia_range.gds` on commit
bb7d7fc. Limits are the kit's (SG13G2 Process Specification, section 2.15) at half; the margin is
the least over a path's elements, against the kit's own limit.

| Path | From, to | Worst (mA) | Layer, width; cuts, contacts | Binding element, limit at half (mA) | Margin (x the kit's limit) | Series (ohm) |
|---|---|---|---|---|---|---|
| RANGE | the port up to R1's lower head; R1 to R4, their heads joined in Metal2; R4's lower head down to the VSS rail | 0.015 | Metal2 0.30 um (1.75, 3 x 2.22, 1.50 um); a head: 1 poly contact and Via1 2 cuts; rhigh body 0.5 um; Via2 2 cuts onto the rail | a head's contact: 0.15 | 20.0 | 111.4 of wiring and contacts |
| RANGEB | the pmos's drain column down to the nmos's | 0.33 | Metal2 0.40 um (4.75 um) | Metal2 0.40 um: 0.40 | 2.42 | 1.05 |
| VDD | the pmos's source column (11 contacts) up to the rail, Via2 and Via3, the rail west to the edge, where the top joins | 0.33 | Metal2 0.40 um (24.1 um); Via2, Via3 2 cuts; Metal4 0.80 um (14.6 um) | Metal2 0.40 um: 0.40 | 2.42 | 17.5 |
| VSS | the nmos's source column (6 contacts) down to the rail, Via2, the rail west to the top's joint (x 3.0) | 0.345 (the pull-down's 0.015 joins west of R4) | Metal2 0.40 um (4.5 um); Via2 2 cuts; Metal3 0.80 um (11.5, 0.5 um) | Metal2 0.40 um: 0.40 | 2.42 | 9.6 |
| ring.row | the resistor rings' and the nmos ring's Metal1 line, down at the west end, Via1 and Via2 onto the rail, the rail to the top's joint | 0.001 | Metal1 0.30 um (14.0, 3.5 um); Via1, Via2 2 cuts; Metal3 0.80 um | Metal1 0.30 um: 0.18 | 360 | 15.7 |
| ring.min, ring.mip | the nmos ring onto the nmos's source, the pmos ring onto the pmos's: a Via1 and a Metal2 strap 0.70 um high | 0.001 | Via1 2 cuts; Metal2 0.70 um | Via1 2 cuts: 0.40 | 800 | 4.5 each |

RANGE's sum holds one of each segment's two head contacts (the layout procs log one a resistor);
with the other four it is ~180 ohm, against the bar's ~355 kohm. The least margin, 2.42 times the
kit's limit, is the inverter's crowbar on Metal2 0.40 um.

## Sign-off figures (extracted)

`signoff run signoff/ulltia_range.toml`, 2026-12-22, on commit bb7d7fc with this cell's layout,
schematic, bench and configuration: DRC, LVS and the row on the range cell extracted by Magic
(capacitance only; wiring 39.2 fF, figure ulltia_range.wiring_fF, against 38.4 fF on commit
41d7581, before the paths were drawn at their currents). The bench drives RANGE through the bench's
1 kohm from a DC level swept from 0 to VDD in VDD/1000 steps; the threshold is RANGE's level where
RANGEB crosses VDD/2. The switch gates it drives (the core's 10 um and the buffer's 24 um pmos on
RANGEB, the core's 4 um nmos on RANGE) are schematic kit devices. SIGNOFF PASS. Every figure below
is commit 41d7581's to the printed digits.

| Corner | threshold th_v (V), row 0.8-2.4 | pull-down current at RANGE = VDD, ipd_ua (uA) |
|---|---|---|
| tt | 1.516 | 9.21 |
| ss_hot | 1.473 | 8.02 |
| ss_cold | 1.432 | 6.59 |
| ff_cold | 1.582 | 12.09 |
| ff_hot | 1.622 | 14.71 |

The threshold on the cell alone equals the whole TIA's from bench/range_th.sp (1.52 V at tt,
1.43-1.62 V over the corners, schematic): the switch gates are the only load, and at DC they draw
nothing.

## Derivations

From the cell's comments at commit 9e26383 (schematic):

- Pull-down: rhigh 0.5 x 110 um, ~355 kohm at tt, ~235 kohm at bcs and 85 C (-25%, -2300 ppm/K),
  ~475 kohm at wcs and 0 C; it draws 9.2 uA from a driver holding RANGE at VDD at tt, 14.8 uA at
  ff_hot (bench/range_th.sp, `signoff sim` of signoff/info/ulltia_info.toml).
- Inverter: pmos twice the nmos width: threshold 1.52 V at tt, 1.43-1.62 V over the corners
  (bench/range_th.sp, as above); RANGEB follows a RANGE edge into 0.1 pF in 0.2-0.3 ns.
- RANGEB's wire to the core's and the buffer's switches was estimated at ~150 um, ~15 fF, and
  carried in the schematic as a cparasitic; the drawn cell drops it, and the top's extraction
  carries the wire itself.
