# ulltia, the top cell

The top joins the four leaves (cells/ulltia.spice) and is drawn by layout/ulltia.tcl, one Magic run
that reads the leaves' GDS as they are (`gds readonly true`), places them from their sizes and port
lists (build/layout/CELL_ports.tcl, written by each leaf's drawing run), and draws every wire by
hand: no router.

## Ports

| Port | Edge, layer | Function |
|---|---|---|
| IN | south, Metal2, straight below the core's centre | photocurrent input; BG joined to it by one Via2 inside the core's outline |
| OUT | west, Metal2 | output to the limiting amplifier |
| RANGE | north, Metal2 | range pin, 0 or open: high gain |
| IBIAS | north, Metal2 | 50 uA reference input |
| VDD | ring, Metal4 | supply |
| VSS | ring, Metal3, under the VDD ring | ground and substrate |

## Floorplan

```
 +------------------------------- VSS (M3) / VDD (M4) ring --------------------------------+
 | range (flipped) |              | bias (flipped)          |:|                             |
 |------------------ horizontal channel: IBN, ICS (M2), RANGEB (M4) -|:|      ulltia_core    |
 | ulltia_buffer (flipped: MIMs south, ports north)        INN |-OUTN-|:|                     |
 |                                                              |:|          |              |
 +---------------------------------------------------------------------------IN-------------+
```

The leaves on the west are flipped about their horizontal axis, so that the buffer's current and
range inputs, the bias cell's outputs and the range cell's RANGEB all face one channel, and the
buffer's INN, at 39.1 um below its top, stands level with the core's OUTN port (y = 13.0 um in the
core's frame, which is the top's). A vertical channel 3.8 um wide between the core and the west
column carries RANGEB, RANGE (both from the core's west edge) and IBF (down to a track under the
core, then to VBF at the core's south edge), one track each at 1 um pitch in Metal3; OUTN crosses
it in Metal2. RANGE runs over the bias row in Metal5 to the range cell and the north pin.

| Pitch | Value | What sets it |
|---|---|---|
| leaf to leaf, leaf to ring | 2.0 um | clear of every leaf's edge shapes |
| vertical channel | 3.8 um | three Metal3 tracks at 1 um |
| horizontal channel | 4.0 um | three tracks at 1 um and their vias |
| ring width | 2.5 um | VSS and VDD, one over the other |

Size (Magic's bounding box of `make layout`): 264.7 x 112.4 um = 29,744 um^2; the leaves take
21,387 um^2 of it.

## Extracted wiring

`signoff extract signoff/ulltia_top.toml ulltia` (capacitance only), the sum of every extracted
capacitor on the net, wires inside the leaves included:

| Net | Total | Largest parts |
|---|---|---|
| OUTN | 18.9 fF | VSS 9.6, IN 1.9, the follower's source 1.4, P 1.4 |
| IN | 32.4 fF | GP 10.0, P 6.1, VSS 6.3, SP 3.3 |
| IBF | 83.3 fF | PB 42.6 (the bias rows' tracks), ICS 18.1, VSS 10.7 |
| RANGEB | 27.6 fF | |
| OUT | 7.3 fF | |

OUTN: the core's own wiring gives 8.8 fF, its edge wire out to the west edge (50 um of Metal2)
3.8 fF, the buffer's INN 5.9 fF and the 3.8 um between the cells the rest. The plan's estimate for
the wire from OUTN to the follower's gate was 5 fF; as drawn it is ~10 fF. Its cost does not show:
the WR -3 dB point at ss_hot is 2.725 GHz with every cell extracted against 2.721 GHz with the
core alone extracted (`signoff sim signoff/ulltia.toml ac --corner ss_hot`, both on this work's
cells). IBF's capacitance sits mostly on PB, which holds the PMOS mirror's ~4 pF of gate: an AC
ground. Mf's replica would sink P's signal above gm/(2 pi C), ~1 GHz for 83 fF; HG Zt at 100 MHz
moved by 0.03 dB at tt (68.30 dBohm in `make test`, against 68.33 with every cell schematic:
`signoff sim signoff/ulltia.toml ac --corner tt --schematic` on this work's cells).

## Sign-off

signoff/ulltia_top.toml (kind analog): DRC and LVS of the whole, and one row on the whole, the WR
-3 dB point at the five corners (>= 2.5 GHz). signoff/ulltia.toml lists the top with this layout,
so every deck that instantiates ulltia simulates the whole extraction; stab and core build their
own top from the leaves and simulate the leaves' extractions.
