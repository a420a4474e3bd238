# ulltia_buffer: the output buffer

An NMOS source follower from INN (the core's OUTN), AC-coupled by a 2 pF MIM into an NMOS
common-source stage with an NMOS cascode and an rppd load R_L to VDD. The CS gate is biased from its
replica's level VCS through rhigh, so the CS current mirrors the bias cell's ICS whatever INN does.
In the wide range (RANGEB low) a pmos switch at the VDD end puts an rppd branch across R_L. The
follower's sink and its diode, and the CS's replica with the cascode's replica stacked on it, stand
in this cell beside the devices they bias; ulltia_bias sends the two currents IBN and ICS.
Schematic: cells/ulltia_buffer.spice. Layout: layout/ulltia_buffer.tcl (`make
build/layout/ulltia_buffer.gds`). Sign-off: signoff/ulltia_buffer.toml.

## Ports

Positions are in the cell's own coordinates (um); the cell spans (0, 0) to (138.3, 62.2). Each port
is labelled on a 0.3 um pad of its layer at the cell's edge.

| Port | Dir | Layer | Position | Connects |
|---|---|---|---|---|
| INN | in | Metal2 | (138.15, 23.1), east edge | the core's OUTN; the follower's gate |
| OUT | out | Metal2 | (0.15, 3.9), west edge | the limiting amplifier's input; cascode drain, R_L, R_s |
| RANGEB | in | Metal2 | (4.81, 0.15), south edge | ulltia_range; the wide-range switch's gate (low = WR) |
| IBN | in | Metal2 | (123.52, 0.15), south edge; its line rises to the IBN line and runs west along it to the diode's drain column | ~105 uA into the sink's diode, from ulltia_bias |
| ICS | in | Metal2 | (21.13, 0.15), south edge | ~210 uA into the replica stack, from ulltia_bias |
| VDD | supply | Metal4 | (1.6, 62.05), north edge | rail x 1.2-2.0 from y 1.2 to 62.2, and y 1.2-2.0 from x 1.2 to 138.3 |
| VSS | supply | Metal3 | (0.4, 62.05), north edge | rail x 0-0.8 from y 0 to 62.2, and y 0-0.8 from x 0 to 138.3 |

The rails run up the west edge from the south edge to the north edge and along the whole south
edge, so that the top can join them at either end. INN lies 23.1 um above the south edge (0.37 of
the height), where the follower's gate is. The core's OUTN is on its west edge, 24.4 um above its
south edge (`make build/layout/ulltia_core.gds` on the working tree of 2026-12-22): with the south
edges level the two are 1.3 um apart. Raising INN to mid-height (31.1 um) would add ~8 um of
Metal2 under C_C's bottom plate.

## Floorplan

```
  y (um)
 62 +--------------------+ +-------------+ +-------------+      +--------------------+
    | C_ICS, 2 pF        | | C_VCS, 1 pF | | C_IBN, 1 pF |      | C_C, 2 pF          |
    | top ICS            | | top VCS     | | top IBN     | 6.5  | top G, bottom S    |
 52 |                    | +-------------+ +-------------+      |                    |
 24 +--------------------+   VCS |              IBN |           +--------------------+
       Msw (over R_s) ICS |      |                  |           G tab          S |
    dum R_L R_s dum | CS row (dum u1 u2 r u3 r u4 u5 dum) | rhigh  |   dum Msk Mnb Msk dum Msf -> INN
                    | cascode row (Mcc Mcb)               | row    +-> IBN line
 18                 | G ============ Metal4, y 17.7, x 39 to 102 =====+
  4 OUT <=== OUT strap
  0 +== VSS (Metal3), VDD (Metal4): south edge and west edge =========================== 138
       RANGEB   ICS                                                         IBN
```

The four MIMs stand along the north edge and set the width (138.3 um). The signal runs from east
to west: INN reaches the follower's gate within 2 um of the edge; the follower and its sink, side by
side under C_C, take S up into C_C's bottom plate; G leaves C_C's top plate by a TopMetal1 tab at
its south-west corner and runs 63 um of Metal4 to the CS row; X is one Metal2 strap between the CS
row and the cascode row; OUT is one Metal2 strap from the cascode's drains past R_s and R_L to the
west edge. The MIM row is wider than the devices under it, so one node has to span the difference;
G was given it, the node where a fF costs least: -0.013 GHz of the row per fF on G, -0.015 on S
and on X, -0.043 on OUT (bench/core.sp at ss_hot, every cell schematic, 5 fF added at one node at a
time; scratch runs). C_C stands 6.5 um from C_IBN: Magic couples TopMetal1 edges up to 8 um apart
(its side halo), ~55 aF/um at 2.6 um, which at the 1 um gap of the other MIMs would have put
~1.5 fF of C_IBN's top plate on G, and as much of its bottom plate on S.

## Devices

| Device | Size | What sets it |
|---|---|---|
| xmsf, follower | 40 um / 0.45, 10 x 4 um | the load on OUTN (~23 fF at INN) against its output resistance (~165 ohm) into the CS gate |
| xmsk, sink | 23.1 um / 0.45, 12 x 1.925 um | ~1.3 mA at ~56 uA/um, x11.55 its diode by width; fingers of about the diode's width |
| xmnb, sink's diode | 2 um / 0.45 | the sink's current density at IBN's 105 uA |
| xcc, coupling | cap_cmim 36.5 um, 2 pF | 96% of the follower's swing at the CS gate against ~70 fF there |
| xrg, CS gate bias | rhigh 0.5 x 66 um, 214 kohm (drawn as five of 13.2 um in series) | the low corner with C_C (~0.36 MHz at tt, ~0.85 MHz at ff_hot) |
| xmcsr, CS replica | 8 um / 0.45, 2 x 4 um | one unit of the CS, at ICS's 210 uA |
| xmcb, cascode replica | 4.8 um / 0.45, 1 finger | the cascode's density, stacked on the CS replica so that X = VCS |
| xmcs1-5, CS | five units of 8 um / 0.45, 2 x 4 um | ~1.09 mA (5 x the replica); one mismatch draw each |
| xmcc, cascode | 24 um / 0.45, 6 x 4 um | ~45 uA/um, the least capacitance on OUT and X |
| xrl, R_L | rppd 3 x 8.7 um, ~0.77 kohm | OUT >= 2.2 V at ss_hot, HG gain 2.91 at tt |
| xmsw, WR switch | pmos 24 um / 0.4, 6 x 4 um | ~0.2 kohm on, little drain behind R_s |
| xrs, R_s | rppd 2 x 8.9 um, 1.18 kohm | R_L to ~0.5 kohm in WR, WR gain 1.88 at tt |
| xcbn, xcbs | cap_cmim 26 um, 1 pF | IBN's corner ~50 MHz; a second pole from VCS to the CS gate |
| xcbc | cap_cmim 36.5 um, 2 pF | the cascode's gate an AC ground for its ~30 fF of C_gs |

Every NMOS uses 4 um fingers (the sink and its diode excepted: 1.925 and 2 um), so that the replicas
are whole fingers of the devices they bias. Narrower fingers (1-2 um) simulate faster follower and CS stages, but only
through the model's bulk resistance (rbulko = 0.002*ng/w in sg13g2_moshv_parm.lib), whose real value
depends on the substrate taps of the drawn layout; the sizes do not count on it. Junction areas in
the schematic are the kit's own formulas (sg13g2_moshv_mod.lib, z1 = 0.34 um, z2 = 0.38 um, wf =
w/ng the finger width):

- odd ng: as = ad = wf*(z1 + (ng-1)/2*z2), ps = pd = 2*(wf*((ng-1)/2+1) + z1 + (ng-1)/2*z2)
- even ng: as = wf*(2*z1 + (ng-2)/2*z2), ad = wf*z2/2*ng, ps = 2*(wf*(2 + (ng-2)/2) + 2*z1 +
  (ng-2)/2*z2), pd = (wf + z2)*ng

## Derivations (schematic, as run when each size was set)

Two poles set the buffer's bandwidth: the follower's output resistance into the CS gate (C_G ~1.2 fF
per um of CS width, plus S and G wiring) and R_L into OUT's load (cascode drain, limiting amplifier
input, wiring). OUT's DC level, VDD - I_CS R_L, must stay >= ~2.1 V at ss_hot, which bounds I_CS R_L
to ~1 V and so the CS gain to (g_m/I) x 1 V; the HG gain must hold at ff_hot. The CS is therefore
narrow and dense (27 uA/um, 40 um): C_G is about half that of the earlier 80 um CS at 18 uA/um, and
R_L is larger. The WR gain is set by the shunt alone. bench/core.sp at ss_hot (3.135 V, 85 C, wcs),
OUT over OUTN with the LA stage as load: -3 dB 4.03 GHz WR, 2.87 GHz HG; gain 2.91 HG / 1.88 WR at
tt.

Follower. ~1.3 mA. Its width is set by OUTN's load: C_gd + C_gs(1 - A_SF) + C_gb ~ 0.6 fF per um,
so 40 um gives ~23 fF (+5 fF of wire) at INN; g_m + g_mb ~ 6 mS at tt (R_out ~ 165 ohm). 32 or 48 um
moved the buffer's WR -3 dB by -6% / +5% at ss_hot, and the core's by the opposite, leaving the
whole TIA's WR bandwidth flat. Follower current buys little bandwidth: 1.74 mA (8 sink fingers)
gave the whole TIA 2.502 GHz in WR at ss_hot, 1.31 mA 2.483 GHz (scratch runs, core of commit
ec886d1); the 0.43 mA saved went to the core's N booster, which buys more (doc/wr_bandwidth.md).

Sink and its diode. ~1.3 mA at ~54 uA/um (V_dsat ~ 0.43 V), 6 fingers of 4 um mirroring a 2 um x
0.45 um diode at the same density, so that V_GS tracks: x12 by width, x11.6 as simulated (the
half-width finger's narrow-channel shift; 11.3 at ss_cold, 12.0 at ff_hot), so IBN is 21 PMOS
fingers (105 uA), not 20, to hold the sink's 1.29 mA at tt (HG; core_op, schematic). Sigma of the
sink's current over the kit's tt mismatch, the diode's own draw / diode and sink (a scratch .op deck
of 300-400 copies, the rest ideal): 0.5 um diode (x48, 25 uA) 4.7% / 4.8-5.0%; 2 um 2.4% /
2.7-2.8%; 4 um (x6, one of the sink's fingers) 2.0% / 2.5-2.6%; 8 um (x3) 1.7% / 2.2%. The floor is
the sink's own draw, 1.4% (one 6-finger instance: its threshold and the kit's per-instance length
draw). In the whole TIA (signoff sim of core_op, schematic, tt, 100 samples; HG / WR) sigma(I_sink)
is 3.9% / 4.8% with the 0.5 um diode, 2.6% / 2.8% with this one and 2.3% / 2.3% with the 4 um diode
(x6, 42 fingers), which was dropped for power: 0.16 mA more, WR power 14.79 mW at tt (limit 15),
and over 30 mismatch samples 14.42-15.17 mW, sigma 0.18 mW (signoff sim of the power bench at tt,
core extracted). The buffer's WR -3 dB point at ss_hot follows the sink's current: the 4 um diode on
40 fingers gave 3.973 GHz, 41 gave 3.994, 42 gave 4.015; this one on 21 gives 4.011 (signoff sim of
the core bench at ss_hot, core extracted). C_IBN, 1 pF: IBN's corner is ~50 MHz with the diode's
0.32 mS (~12 MHz with the 0.5 um diode), but the diode's noise now reaches the sink x12 rather than
x50: the TIA's input-referred noise fell (HG 0.352 -> 0.350 uA rms, WR 0.527 -> 0.521; signoff sim
of the noise bench at tt, core extracted).

The sink is drawn as twelve fingers of 1.925 um (23.1 um) rather than six of 4 um, so that each
column carries half the current and leaves its finger on Metal1 (Layout, Columns). Width and finger
count were set to hold the sink's current at tt: 1292.3 / 1326.6 uA (HG / WR) against 1293.6 /
1326.8 uA with the 4 um fingers; 24 um in 2 um fingers gave 1344 uA (x12.05) and 23.0 um 1286.6 uA
(`signoff sim signoff/ulltia_dc.toml core_op --corner tt`, schematic). Over the five corners the
ratio to the diode is 11.26 (ss_hot) to 11.87 (ff_cold), against 11.27 (ss_cold) to 12.02 (ff_hot)
with the 4 um fingers: at ss_hot the sink carries 1245 uA against 1280 (-2.8%), at ff_cold 1335
against 1308 (core_op at the five corners, schematic). I_CS (1111.1 / 1112.3 uA), OUT (2.4396 /
2.7485 V) and the CS gate are unchanged, S rises 0.2 mV.

Coupling. 2.0 pF (36.5 um square at 1.5 fF/um^2) into ~0.07 pF at G (the CS gate with its C_gd term,
rhigh, wire): ~96% of the follower's swing reaches the CS gate. The bottom plate is on the
low-impedance follower output S. A 1.2 pF MIM (28 um) sheds ~4 fF of bottom plate at S but loses
2.5% of gain and needs a larger rhigh for the 1 MHz corner: no net gain. CS gate bias: 214 kohm
rhigh (0.5 x 66 um) from VCS: corner 1/(2 pi R (C_cc + C_G)) ~ 0.36 MHz at tt, ~0.5 MHz at bcs and
85 C (rhigh -25%, -2300 ppm/K). This high-pass and Mf's gate filter in ulltia_core set the TIA's low
-3 dB corner together: with 131 kohm (0.5 x 40.5 um) it was 1.18 MHz at ff_hot, over the 1 MHz of
the low-corner row; 214 kohm gives ~0.85 MHz there, and the start-up settle grows from 2.9 to 3.4 us
at ss_cold (row: 5 us).

Common source and its replicas. ~1.09 mA, five times the 210 uA replica unit; 27 uA/um, overdrive
~0.41 V, g_m ~ 4.9 mS at tt (4.1 mS at ss 85 C). The cascode's replica stands on the CS replica, so
the drain X sits at VCS, the replica's own V_DS = V_GS (1.04 V against 1.03 at tt; 0.99-1.12 V over
the five corners), and the CS copies it without channel-length error: I_CS 1.09-1.13 mA over the
five corners, the CS's margin >= 0.62 V (core_op, schematic). Unlike the cascoded replica tried
before (doc/failures.md), each device of the stack is a diode (V_DS = V_GS): 0.6-1.0 V of saturation
margin at every corner. Width: 40 um against 36, 44, 60 um at the same density: narrower drops OUT
below ~2.2 V at ss_hot for the same HG gain, wider slows the follower's pole. Ratio 5, not 10: the
replica keeps the 8 um of gate it had when the CS was twice as wide, and with it OUT's mismatch
spread (HG sigma 23.4 mV against 27.2 mV at ratio 10 and 22.4 mV with the earlier CS; 100 seeds of
the kit's tt mismatch, OUT from .op, the CS then one 10-finger instance); it costs 60 uA. Five
separate CS instances of the replica's size: the kit draws one mismatch sample per instance, fingers
included, so five average what one 10-finger device cannot (HG sigma(OUT) 28.3 -> 22.5 mV, 30
samples at tt). The ICS leg's pmos drain is ~2.4 V at tt and 2.61 V at ss_hot: its saturation margin
there, 189 mV, is the least of the bias cell (core_op, schematic). The cascode's replica: 4.8 um =
24 um / 5, one finger, at the cascode's ~46 uA/um. Sigma of X from this replica and the cascode (a
scratch .op deck of 300 copies, the kit's tt mismatch, the rest ideal): 7.3 mV, against 11.3 mV with
the earlier 0.75 um replica on its own 35 uA leg over a 23 kohm rppd (X ~0.9 V); through the CS's
output conductance that is 0.09% of I_CS (0.16% before). Stacked, it draws no current of its own.
C_VCS, 1 pF: with rhigh and C_C the CS gate sees VCS through a second pole. C_ICS, 2 pF: the
cascode's gate is an AC ground for its ~30 fF of C_gs.

Cascode. It kills the Miller term on C_gd(CS); 24 um at 45 uA/um, the density of its replica, so X
= VCS. 24 um put the least capacitance on OUT and X: 40 um was 0.2 GHz slower in WR at ss_hot, 16-20
um no faster and, with the earlier replica leg, closer to that leg's edge.

Load and shunt. R_L ~ 0.77 kohm (HG, tt): 3 um x 8.7 um, 0.36 mA/um. OUT = VDD - I_CS R_L ~ 2.45 V
at tt, >= 2.2 V at ss_hot; HG gain 2.91 at tt, 2.37 at ff_hot. 3 um rather than 4 um wide: ~1 fF
less at OUT, +1% of WR bandwidth. The wide-range shunt at the VDD end: the pmos switch (on when
RANGEB is low, R_on ~ 0.2 kohm at tt, 0.3 kohm at ss 85 C) in series with R_s = 1.18 kohm (2 um x
8.9 um): the branch (~1.38 kohm) takes R_L to ~0.5 kohm, WR gain 1.88 at tt (1 dB below the earlier
2.10; WR Zt has the margin at ff_hot). In HG the switch's drain hangs behind R_s, not on OUT. A 32
or 48 um switch gained < 1% in WR and cost 5-12% of the HG buffer's bandwidth through its drain
behind R_s.

Wire loads, until drawn (removed now that extraction gives them): INN ~5 fF for ~30 um from the
core's OUTN; S ~12 fF (the MIM's bottom plate to the substrate, ~1330 um^2 at ~6 aF/um^2, plus
wiring); G ~4 fF; OUT ~10 fF (cascode drain, R_L, R_s and the route to the limiting amplifier).

## Layout

Matching. The CS row is dummy | u1 | u2 | r | u3 | r | u4 | u5 | dummy: the replica's two fingers
stand either side of the middle unit, so that the five units and the replica have the row's centre
as their common centroid, and every unit stays whole, one instance each as in the schematic. The
cascode row below it holds the cascode and, beside it, its replica under the CS replica's first
finger. The sink row is dummy | half the sink | diode | half the sink | dummy, with the follower
beside it in the same ring. Each row is drawn from the kit's devices without rings of their own,
0.3 um apart, inside one ring round the block; the rings are 0.4 um wide so that their ThickGateOx
stays 0.86 um wide where no device's meets it. The MOS dummies are off, gate, source and drain on
the bias net that a MIM holds (VCS in the CS row, IBN in the sink row), not on VSS: the core's
all-VSS dummies stalled the start-up bench (doc/failures.md). The resistor dummies (one at each end
of the R_L / R_s row and of the rhigh row, each of its neighbour's size) have both heads on their
own ring, VSS. Signoff's match drops both kinds: the layout netlist that Netgen compares
(build/signoff/ulltia_buffer/cells/ulltia_buffer/netgen.layout.spice, from `signoff run`) holds the
schematic's 15 devices (the five CS units as one), with no dummy and the five rhigh pieces as one.

rhigh is drawn as five 13.2 um pieces in series; the extracted netlist simulates the five pieces,
whose four extra pairs of heads add 1.28 kohm: 215.31 against 214.03 kohm at tt, 141.43 against
140.32 kohm at ff_hot (an .op of both forms, `signoff sim --schematic` on a scratch deck).

Rings. Every ring is tied to its rail in metal and registered, so that `make
build/layout/ulltia_buffer.gds` checks it: the two MOS blocks' rings to VSS (one through the
Metal3 line beside the CS block into the CS's source plate, one through the sink's source strap), the resistor rings drawn in
full Metal1 and joined to each other and to VSS, the switch's n-well ring to VDD through its source
strap.

Gate contacts. Each NMOS has its gate contacts at the one end that its gate leaves by (the
generator's topc or botc 0, which shifts the diffusion 0.095 um off the origin; the script places it
back): the strip at the other end was idle metal on the node, beside the drain or source columns.

Columns. A column's current enters along its finger, so the generator's Metal1 (0.26 um, 0.18 mA
under the density rule) carries only what enters beyond the Via1 cuts; the cuts stand over the part
of the finger nearest the column's strap (the generator's partial coverage, viasrc or viadrn of p
percent), and a 0.2 um Metal2 stub leads from them to the strap. m1cols in the script logs each
column's Metal1 with that part of its current, (wf - (0.41 n - 0.22)) / wf of it for n cuts. The
follower's sources and drains take four cuts (45% of the 4 um finger, Metal1 0.179 mA), the sink's
two (40% of 1.925 um, 0.159 mA), the CS drains three (30%, 0.168 mA). S's columns then run 4 um
beside Metal1 of VDD or VSS, not beside Metal2: S-VDD fell from 5.88 to 3.09 fF. The cascode keeps
Metal2 over its whole fingers (0.377 mA a column): its OUT-X coupling helps the row (Extracted
figures). Cut counts were read from the drawn GDS: 2 at 20% of a 4 um finger, 3 at 30%, 4 at 40-45%,
6 at 60%; 2 at 35-50% of a 1.925 or 2 um finger.

Extraction. Magic's rules for the kit give a MIM's top plate a capacitance to the substrate although
the bottom plate lies under it: a lone 36.5 um cap_cmim extracts 5.17 fF from the top plate to the
substrate, 3.63 fF from top to bottom plate and 14.29 fF from the bottom plate to the substrate
(Magic's extraction of the kit's generator cell alone, cthresh 0). On C_C the first puts ~5 fF on
G; the design carries it as extracted.

## Wiring

Every dc path is drawn between `path` and `endpath` with its worst current over the five corners
(bench/core_op.sp, schematic), so `make build/layout/ulltia_buffer.gds` fails on a wire or via under
half the kit's limit. The supplies leave by planes under the three decoupling MIMs (VSS on Metal3,
VDD on Metal4, x 0-94 um, y 24.6 um to the north edge), in four strips under 30 um wide (the slit
rule) joined by a 1 um bar along the north edge; the CS's sources rise into them through a Metal3
plate over G's Metal1 line, R_L's north head and the switch's sources through a Metal4 plate over
the resistor row, and the east block's sink and follower through planes under it (VSS Metal3, VDD
Metal4 and Metal5, y 1.4/2.6-15 um, x 76-137 um) and a link at x 76-91 um that narrows to 4 um
where G's Metal4 line crosses it. The south and west rails (0.8 um) carry no supply current: they tie
the rings, and no loop closes through them. The planes reach the north edge along 94 um; the top takes
them there in two strips (x 0-22 and 72-94.1 um) straight to its ring, and bridges the VSS plane's
west edge onto the ring (doc/top.md).

DC paths (build/layout/ulltia_buffer_paths.txt of `make build/layout/ulltia_buffer.gds` on this
layout; limit at half the kit's; margin = the kit's limit over the current; a column's share is two
fingers' current, an edge column's one finger's; "beyond the cuts" is the Metal1 current that the
Columns paragraph defines):

| Path | Worst current | Layer and width | Cuts or contacts | Limit | Margin | Series resistance |
|---|---|---|---|---|---|---|
| CS sources, each edge column (VSS.cs.cols) | 0.11 mA | Metal1 0.3 um along the finger, Metal2 0.2 um stub | Via1 2 at the north end; 11 contacts | 0.18 mA (Metal1) | 3.2x | 5.5 ohm a column |
| CS replica's source columns | 0.225 mA | Metal2 0.2 um, full Via1 | Via1 9 | 0.3 mA | 2.7x | 3.1 ohm a column |
| CS source strap into the VSS plane (VSS.cs) | 1.36 mA | Metal2 0.9 um, Via2 array along it, Metal3 plate 18.8 x 8.1 um | Via2 66 | 13.2 mA (Via2) | 19x | 0.18 ohm |
| Sink and diode sources (VSS.sk.cols) | 0.232 mA a column (edge 0.116) | generator Metal1 (0.159 mA beyond the cuts), Metal2 0.2 um stub | Via1 2 at the south end, Via2 4 (edge 2) | 0.18 mA (Metal1) | 2.3x | 7.8 ohm a column |
| Sink to the link (VSS.sk) | 1.5 mA | Metal3 51.8 x 13.6 um, neck 4 um x 4.7 um, link 15.4 um | - | 4.0 mA (neck) | 5.3x | 0.47 ohm |
| Follower drains (VDD.sf.cols) | 0.278 mA a column (edge 0.139) | generator Metal1 (0.179 mA beyond the cuts), Metal2 0.2 um stub | Via1 4 at the south end, Via2 4 | 0.18 mA (Metal1) | 2.01x | 5.3 ohm a column |
| Follower to the link (VDD.sf) | 1.39 mA | Metal3 0.7 um strip, Metal4 and Metal5 61 x 12.4 um, Metal5 neck 4 um | Via3 44, Via4 475 / 775 / 111 | 4.0 mA (neck) | 2.2x (strip, a column's share) | 0.8 ohm |
| Follower sources and sink drains (S.cols) | 0.278 / 0.232 mA a column | generator Metal1 (0.179 / 0.159 mA beyond the cuts), Metal2 0.2 um stubs | Via1 4 / 2 at the north end | 0.18 mA (Metal1) | 2.01x | 3.0 / 5.5 ohm a column |
| S strap (S) | 1.39 mA | Metal2 0.3-1.39 um, each piece between two columns as wide as its current | - | 1.39 mA | 2.0x | 2.9 ohm end to end |
| CS drains (X.cols) | 0.225 mA a column | generator Metal1 (0.168 mA beyond the cuts), Metal2 0.2 um stub | Via1 3 at the south end | 0.18 mA (Metal1) | 2.14x | 4.0 ohm a column |
| X strap (X) | 0.72 mA (greatest piece) | Metal2 0.3-0.72 um, each piece as wide as its current | - | 0.72 mA | 2.0x | 3.0 ohm end to end |
| Cascode columns (X.cols, OUT.cols) | 0.38 mA (edge 0.19) | Metal2 0.38 um (edge 0.2), full Via1 | Via1 9 | 0.38 mA | 2.0x | 1.8 ohm a column |
| OUT strap, R_L's south head to the drains (OUT) | 1.13 mA | Metal2 2.6 um, 1.15 um; 0.8 um east of the first drain column, 0.38 um east of the second | - | 1.15 mA | 2.0x | 1.9 ohm |
| R_L, north head to the VDD plate (VDD.rl) | 1.13 mA | rppd 3 um, Metal4 plate 19.5 x 10.9 um | 8 contacts, Via2 21, Via3 21 | 1.2 mA (contacts) | 2.1x | 0.9 ohm past the head |
| R_s and SH (SH.rs, SH, OUT.rs) | 0.41 mA | rppd 2 um, Metal2 0.45 / 0.5 um | 6 contacts | 0.45 mA | 2.2x | 0.9 ohm (SH), 0.2 (OUT) |
| Switch sources (VDD.sw) | 0.41 mA | Metal2 0.45 um strap | Via2 22, Via3 22 | 0.45 mA | 2.2x | 1.7 ohm |
| Replica stack (ICS, VCS) | 0.225 mA | Metal1 0.5 / 0.46 um, Metal2 0.2 um columns, Metal3 0.3 um | Via1 2 + 11, Via2 2 | 0.23 mA | 2.0x | 10.8 / 22.8 ohm |
| Sink's diode (IBN) | 0.113 mA | Metal2 0.3 um, Metal1 0.3 / 0.46 um | Via1 2 | 0.18 mA (Metal1 0.3 um) | 3.2x | 10.7 ohm |
| VSS plane strips (VSS.A) | 2.85 mA total | Metal3 37.6 x 22-23 um | - | 22 mA | 29x | 0.15 ohm a strip |
| VDD plane strips (VDD.A, VDD.C) | 2.52 mA total | Metal4 37.6 x 22-23 um | - | 22 mA | 28x | 0.15 ohm a strip |

Node resistance estimates against their aims (the drawn geometry at 0.11 ohm/sq Metal1, 0.088
Metal2-5, 9 ohm a Via1-Via4 cut, 2.2 ohm a TopVia1 cut (the kit's Magic extraction file); a
column's Metal1 beyond its cuts counts a third, since its current enters along it; columns of one
node in parallel; the device's own contacts listed apart):

| Node, from - to | Estimate | Aim | Met |
|---|---|---|---|
| CS sources to the north edge (VSS) | 0.75 ohm (columns 0.5, strap and Via2 0.14, plate 0.04, two strips 0.07); contacts +0.16 | 0.7 | no, by 0.05 |
| Sink and diode sources to the north edge (VSS) | 1.6 ohm (columns 1.1, plane 0.25, neck and link 0.13, strip 0.15) | 0.7 | no |
| Follower drains to the north edge (VDD) | 1.7 ohm (columns 0.88, strip and Via3 0.25, planes 0.17, neck, link and Via4 0.21, strip 0.15) | 0.7 | no |
| R_L's north head to the north edge (VDD) | 1.06 ohm (Via2 and Via3 0.86, plate 0.05, strip 0.15); head contacts +2.1 | 0.7 | no |
| S, follower sources to C_C's bottom plate | 2.0 ohm (columns 0.59, strap 0.5, Via2-4 0.9, Metal5 0.05) | 3 | yes |
| S, follower sources to sink drains | 2.6 ohm (columns 0.59 and 0.92, strap 1.1) | 3 | yes |
| X, CS drains to cascode sources | 2.2 ohm (CS columns 0.8, strap 1.0, cascode columns 0.4) | 3 | yes |
| G, C_C's top plate to the CS gates | ~30 ohm (TopVia1 4 cuts 0.55, Via4 9 cuts 1.0, Metal4 tab 4.9 x 0.3 um 1.4, Metal4 line 62.4 x 0.3 um 18.3, Via3-Via1 4 cuts each 6.75, Metal1 line 1.9 seen from the gates) plus the CS's gate poly 3.6 | 3 | no |

Against the first wiring round the columns' cuts raised the supply paths by ~0.1 ohm (the sink's
and the follower's columns 1.1 and 0.88 ohm against 0.95 and 0.84), and S and X by 0.5-1.1 ohm,
within their 3 ohm. G fell from ~58 ohm: its stack has via arrays, but its line stays 0.3 um wide.
A wider line costs the row more than its area suggests, ~1.3-1.8 fF a micron of width over 63 um,
since its edges move towards the supply link and the east planes; each 0.5 um takes ~0.01 GHz
(attempts below), and the row has 0.012 GHz. At 1.5 um G would be ~14 ohm, and the CS's gate poly
alone (3.6 ohm) is over the 3 ohm aim.

Gates (poly 7 ohm/sq, not extracted; a finger of width wf and length l contacted at one end has
wf/l squares, a third effective; 15 ohm a poly contact): the CS, 10 fingers of 4 / 0.45 um contacted
at the north end, 8.9 squares, (20.7 + 15) / 10 = 3.6 ohm; at both ends it would be (5.2 + 7.5) / 10
= 1.3 ohm, but the south strip beside the drain columns cost 0.04 GHz of the row before (attempts
below), so the CS keeps one end and its gate alone is over G's 3 ohm. The follower, 10 fingers at
the north end: 3.6 ohm, against ~1 kohm at OUTN. The sink, 12 fingers of 1.925 um at the south end:
(10.0 + 15) / 12 = 2.1 ohm on the mirrored IBN, which C_IBN holds.

## Extracted figures

Area 8602.3 um^2, bounding box 138.3 x 62.2 um, unchanged by the wiring (`signoff run
signoff/ulltia_buffer.toml`, ulltia_buffer.area_um2). Capacitance on each node, the sum of the
capacitors that Magic extracts on it (build/signoff/ulltia_buffer/netlists/ulltia_buffer.spice of
`signoff run signoff/ulltia_buffer.toml`; capacitance only). 41d7581: the layout of that commit
(0.3 um straps, single cuts, over the density rule); first round: commit 2efa4cf (every dc path to
the rule, Metal2 over the columns); now: this layout. The extracted devices carry the kit's
pre_layout = 0, so these replace both the removed wire loads and the layout estimate that the kit's
MOS model adds in the schematic.

| Node | 41d7581 | First round | Now | To VSS, now | Largest couplings, now |
|---|---|---|---|---|---|
| INN | 5.88 fF | 6.56 fF | 6.33 fF | 3.19 fF | S 1.58, VDD 1.51 |
| S | 25.18 fF | 33.03 fF | 26.83 fF | 18.09 fF | VDD 3.09, G 3.01, INN 1.58, IBN 1.05 |
| G | 20.78 fF | 22.52 fF | 22.75 fF | 16.17 fF | S 3.01, VDD 1.50, X 1.16, VCS 0.47 |
| X | 9.11 fF | 14.04 fF | 11.26 fF | 4.34 fF | OUT 3.74, G 1.16, VCS 1.11, ICS 0.87 |
| OUT | 6.72 fF | 9.87 fF | 9.84 fF | 4.12 fF | X 3.74, ICS 1.24 |

Of S's 26.8 fF, C_C itself brings 17.0 (its bottom plate to the substrate and its top plate's
fringe), the S strap 2.1 and the via stack into C_C 0.7; the rest is the columns beside the gates
and beside VDD and VSS. Of OUT's, the cascode side (its drains, X 3.74, ICS 1.10) holds 5.4 fF, the
strap from R_s to the cascode 1.2, R_s's head and the strap to R_L 1.0, R_L's head 1.3 and the line
to the port at the west edge 0.9 (Magic's extraction of copies of the drawn GDS with one piece of OUT
cut away at a time, scratch runs before the last strap changes). OUT-X is mostly the cascode's Metal2 columns side by side; it
helps the row (below). OUT-ICS, X-ICS, X-G and S-IBN are mostly Metal1 columns beside the gate poly
of their own device.

The row, the buffer's WR -3 dB point from OUTN to OUT with the LA stage as load
(core.wr_buf_bw_ghz, limit >= 4.0 GHz), from `signoff run signoff/ulltia_buffer.toml` (the buffer
extracted, every other cell of the core bench's chains schematic), at each commit's layout:

| Corner | 41d7581 | First round | Now |
|---|---|---|---|
| tt | 4.715 GHz | 4.486 GHz | 4.660 GHz |
| ss_hot | 4.087 GHz | 3.883 GHz | 4.012 GHz (row met by 0.012 GHz, 0.3%) |
| ss_cold | 4.527 GHz | 4.313 GHz | 4.486 GHz |
| ff_cold | 5.200 GHz | 4.949 GHz | 5.167 GHz |
| ff_hot | 4.644 GHz | 4.408 GHz | 4.562 GHz |

The whole IP's WR -3 dB point at ss_hot (`signoff sim signoff/ulltia.toml ac --corner ss_hot`,
every cell extracted, after `make layout`): 2.660 GHz, against 2.644 with the first round's buffer
and 2.671 with 41d7581's buffer in the present top (its GDS put in place of this one, scratch run);
the least of 30 mismatch samples 2.645 GHz. The whole IP's WR point is ~5 times as sensitive to
INN (-0.0097 GHz a fF at OUTN) as to S, G or X (-0.0017 to -0.0019) and ~2.4 times as to OUT
(-0.0041; 2 fF added at one node at a time to the extracted top, scratch runs at ss_hot), so the
buffer alone cannot bring it to 2.7 GHz. The buffer's signoff run also prints, at ss_hot, the HG
buffer's point (2.77 GHz) and the core's WR point with this buffer as load (3.07 GHz).

Sensitivities of the row at ss_hot (each coupling of the first round's extracted netlist set to
zero in a copy of the bench's deck, scratch runs): OUT to ground 0.035 GHz a fF, X 0.0145, S 0.014,
G 0.013, X-G 0.043 (its Miller term); OUT-X speeds it, 0.004 GHz a fF (set to zero, the row slows:
the cascode returns to OUT the current that it injects into X).

Attempts of this round, each the row at ss_hot (`signoff sim signoff/ulltia_buffer.toml core
--corner ss_hot`, buffer extracted), one change at a time from 3.883 GHz:

| Change | Row | Kept |
|---|---|---|
| ICS's Metal1 line 0.25 um further from OUT's strap | 3.887 GHz (OUT-ICS -0.1 fF) | yes |
| Follower in 16 fingers of 2.5 um and sink in 12 of 1.925 um, each column on its own Metal1 (the sink's 0.47 um) to two cuts at its strap's end, S's strap as wide as its current | 3.939 GHz; INN 6.56 -> 7.76 fF, the whole IP 2.644 -> 2.635 GHz | sink only |
| Follower back to 10 fingers of 4 um, its S columns in 0.56 um Metal1 to two cuts | 3.929 GHz; INN 6.62 fF | no |
| Partial via coverage on the generator's Metal1: follower 45%, sink 40% | 3.970 GHz; S 26.79, INN 6.33 fF | yes |
| CS drains on Metal1 to three cuts (30%) | 3.997 GHz; X 12.60 fF | yes |
| Cascode columns at 60% from each end, Metal2 0.38 um over the cuts | 3.994 GHz; OUT-X 3.74 -> 2.21 fF, whole IP 2.6574 against 2.6587 | no |
| Cascode's replica 0.7 / 1.2 um further from the cascode, the ring's taps moved clear | 4.007 / 4.010 GHz; X-VCS 2.10 -> 1.41 fF at 0.7 um | 1.2 um |
| East planes' top 3 um lower and the link's foot 2 um higher, away from G | 4.012 GHz (+0.003) | no: the neck 5 um longer, +0.11 ohm on the east block's supplies |
| G's stack: Via1-Via3 3x3 / 2x2 at the CS end | -0.0075 / -0.004 GHz | 2x2 |
| G's tab: TopMetal1 2.4 um, TopVia1 2x2, Via4 3x3 | -0.0014 GHz | yes |
| G's Metal4 line 0.3 / 0.6 / 1.0 / 1.5 um (narrow across the link's neck) | 4.005 / 3.998 / 3.990 / 3.978 GHz | 0.3 um |
| G's line 0.45 um further north, clear of the rhigh rings | no better (1.0 um: 3.987 against 3.990 GHz) | no |
| Cascode 1 um off the ring's west side | +0.003 GHz | yes |
| X's strap and OUT's east end as wide as their current | +0.002 / +0.002 GHz | yes |
| Sink back to 6 fingers of 4 um, 70% coverage and Metal2 0.47 um over the cuts (its current as before at every corner) | 3.992 GHz; S 28.23 fF | no |

Narrower fingers through the model alone (the first round's extracted netlist, each finger split
into equal parts with the same junctions, scratch runs at ss_hot): follower in 16 / 14 / 20 fingers
-0.011 / -0.004 / -0.022 GHz, cascode in 12 -0.019, sink in 12 +0.015 (its current). The follower
stayed at 10 fingers, since INN, which the whole IP feels most, grows with its gate strip.

Start-up with the drawn buffer: bench/startup.sp ran at the five corners on a scratch configuration
that lists build/layout/ulltia_buffer.gds and the other cells' schematics (`signoff sim ...
startup --corner C`): settle_us 2.39 (tt), 2.49 (ss_hot), 3.50 (ss_cold), 1.81 (ff_cold), 1.44
(ff_hot); state_err_mv <= 0.12 mV. Not rerun on this layout.

Planted fault: tests/faults/buffer_cs_drain_on_vcs.patch takes the last CS unit's drain down to the
VCS line in place of the dummy beside it; LVS fails with X and VCS one net
(signoff/ulltia_buffer.toml, [[fault]]).
