# ulltia, the top cell

The top joins the four leaves and four decoupling cells (cells/ulltia.spice) and is drawn by
layout/ulltia.tcl, one Magic run that reads the leaves' GDS as they are (`gds readonly true`),
places them from their sizes and port lists (build/layout/CELL_ports.tcl, written by each leaf's
drawing run), and draws every wire by hand: no router. Its wires go through the same checked procs
as the leaves' (layout/lib.tcl), so `make layout` fails on a top-level wire or via under the
density rule.

## Ports

| Port | Edge, layer, point (um) | Function |
|---|---|---|
| IN | south, Metal2, (0, -18.74), at the head of a slot in the decoupling row | photocurrent input; BG joined to it by one Via2 inside the core's outline |
| OUT | west, Metal2, (-202.4, 32.2) | output to the limiting amplifier |
| RANGE | north, Metal2, (-184.55, 83.65) | range pin, 0 or open: high gain |
| IBIAS | north, Metal2, (-99.82, 83.65) | 50 uA reference input |
| VDD | ring, Metal4, labelled at the south-west corner (-199.7, -49.35) | supply |
| VSS | ring, Metal3 under the VDD ring, labelled at the same corner | ground and substrate |

The supplies are labelled where the buffer's supply strips meet the ring: an integrator who joins
the chip's grid at that corner keeps the buffer's path as estimated below.

## Floorplan

```
 +--------------------------------- VSS (M3) / VDD (M4) ring, 3 um --------------------------------+
 | range (flipped) |                | bias (flipped)         |:|                                 |
 |--------------- horizontal channel: IBN, ICS (M2), RANGEB (M4) ------|:|       ulltia_core      |
 | ulltia_buffer (flipped: MIMs south, ports north)         INN |-OUTN-|:|                        |
 |   S strip |  decap dc1  | S strip |   decap dc2   |   decap dc3    |   | IN |   decap dc4      |
 +-- ring 6 um, south and west sides ------------------------------------+slot+-------------------+
```

The leaves on the west are flipped about their horizontal axis, so that the buffer's current and
range inputs, the bias cell's outputs and the range cell's RANGEB all face one channel, and the
buffer's INN stands level with the core's OUTN. A vertical channel 3.8 um wide between the core and
the west column carries RANGEB, RANGE (both from the core's west edge) and IBF (down to a track
under the core, then to VBF at the core's south edge), one track each at 1 um pitch in Metal3;
OUTN crosses it in Metal2. RANGE runs over the bias row in Metal5 to the range cell and the north
pin.

The buffer's supply planes (VSS Metal3, VDD Metal4) leave its edge that faces south here in two
strips, 22 um each (S strip in the sketch), straight down through the decoupling row to the ring;
its VSS plane's west edge is bridged onto the ring's west side as well. The decoupling row holds
four cells (doc/decap.md): one between the two strips, two east of them under the buffer and the
vertical channel, one under the core east of IN. Each cell's VSS rail lies on the ring's Metal3,
and its VDD rail is taken down to the ring's Metal4 at both ends. The ring's south side climbs
round a slot 4.9 um wide, so that IN leaves the core and crosses the ring in 5 um of Metal2.

The core's rails join the ring's east side and the bias and range cells' the north and west sides:
the buffer's current and the core's meet only at the ring.

| Pitch | Value | What sets it |
|---|---|---|
| leaf to leaf, leaf to ring | 2.0 um | clear of every leaf's edge shapes |
| vertical channel | 3.8 um | three Metal3 tracks at 1 um |
| horizontal channel | 4.0 um | three tracks at 1 um and their vias |
| ring, south and west sides | 6.0 um | 5.6 mA of every block's supply current meets the pins there |
| ring, north and east sides | 3.0 um | the core's 1.95 mA |
| IN | 2.9 um | as wide as the core's way down |
| buffer's supply strips | 22 um | the buffer's planes, under the slit rule's 30 um |

Size (Magic's bounding box of `make layout`): 268.7 x 136.3 um = 36,624 um^2 (signoff's
ulltia.area_um2 of `make test`), of which the decoupling row takes ~20 um of height along the
whole south side: 29,744 um^2 before the wiring work.

## Wiring

Every dc path of the top drawn inside `path` / `endpath` with its worst current over the five
corners (build/layout/ulltia_paths.txt of `make layout` on commit 8dbc956; limit at half the
kit's):

| Path | Worst current | Layer and width | Cuts | Limit | Margin | Series resistance |
|---|---|---|---|---|---|---|
| ring, south and west sides | 5.6 mA | Metal3 and Metal4, 6 um | - | 6.0 mA | 2.14x | 0.015 ohm/um |
| ring, north and east sides | 1.95 mA | Metal3 and Metal4, 3 um | - | 3.0 mA | 3.1x | 0.029 ohm/um |
| buffer VSS / VDD, two strips | 2.85 / 2.52 mA | Metal3 / Metal4, 22 um, 20 um long | - | 22 mA | > 15x | 0.09 ohm a strip |
| core VSS / VDD, to the east side | 1.95 mA | Metal3 / Metal4, 2 um | - | 2.0 mA | 2.05x | 0.09 ohm |
| bias VDD / VSS | 0.45 / 0.08 mA | Metal4 / Metal3, 0.8 um | - | 0.8 mA | 3.6x | 2.6 / 1.4 ohm |
| range VDD / VSS | 0.35 mA | Metal4 / Metal3, 0.8 um | - | 0.8 mA | 4.6x | 0.2 / 0.9 ohm |
| ICS | 0.225 mA | Metal2, 0.3-0.4 um | - | 0.3 mA | 2.7x | 35 ohm |
| IBN | 0.113 mA | Metal2, Metal3 0.3-0.4 um | Via2 2 + 2 | 0.3 mA | 5.3x | 14 ohm |
| IBF | 0.054 mA | Metal2, Metal3, Metal4 0.3 um | Via2 2, 2, 2, Via3 2 | 0.3 mA | 11x | 54 ohm |
| IBIAS | 0.053 mA | Metal2 0.3 um | - | 0.3 mA | 11x | 4.6 ohm |
| RANGE, pin to the pull-down | 0.015 mA | Metal2 0.3 um | - | 0.3 mA | 40x | 3.3 ohm |

Node resistance, the top's share (aims: IN 0.3 of its 1 ohm, the buffer's supply paths 0.3 of
their 1 ohm, each to the pin):

| Node | From - to | Estimate | Aim |
|---|---|---|---|
| IN | the core's port to the pin, 5.15 um of Metal2 2.9 um wide | 0.16 ohm | 0.3 |
| buffer supplies | the strips' edge to the pins: the west strip (0.08) and 16 um of the 6 um ring (0.23), the east strip's longer way in parallel | ~0.25 ohm | 0.3 |
| OUTN | the core's port to the buffer's INN, 4.25 um of Metal2 0.3 um | 1.25 ohm | - |
| OUT | the buffer's port to the pin, 8 um of Metal2 0.3 um | 2.3 ohm | - |

## Extracted wiring

`signoff extract signoff/ulltia_top.toml ulltia` (capacitance only), the sum of every extracted
capacitor on the net, the leaves' own wiring included; before the wiring work in brackets:
IN 38.7 fF (32.4), OUTN 19.3 (18.9), OUT 11.0 (7.3), IBF 84.2 (83.3), RANGEB 29.7 (27.6).

## Package

bench/package.sp (`make info`) puts 1 nH and 0.3 ohm on each of VDD and VSS and compares each
range with the same IP on an ideal supply; doc/datasheet.md gives the five corners and
doc/decap.md the sizing.

## Sign-off

signoff/ulltia_top.toml (kind analog): DRC and LVS of the whole, and one row on the whole, the WR
-3 dB point at the five corners (>= 2.5 GHz). signoff/ulltia.toml lists the top with this layout,
so every deck that instantiates ulltia simulates the whole extraction; stab and core build their
own top from the leaves and simulate the leaves' extractions.
