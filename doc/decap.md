# ulltia_decap: supply decoupling

Gate-oxide capacitors between VDD and VSS in series with a damping rppd. Four cells stand in a row
along the south side of the top, under the buffer and the core, each on the ring: the buffer's and
the core's signal currents close their loop on chip rather than through the bond wires, and the
resonance of the on-chip capacitance with the bond wires is damped. Schematic:
cells/ulltia_decap.spice. Layout: layout/ulltia_decap.tcl. Sign-off: signoff/ulltia_decap.toml.

## Ports

| Port | Layer | Position (um) | Function |
|---|---|---|---|
| VSS | Metal3 | rail along the south edge, y 0-0.8 | ground; abuts the top's VSS ring |
| VDD | Metal4 | rail along the north edge | supply; the top takes it down to the VDD ring at both ends |

## Devices

| Device | Size | What sets it |
|---|---|---|
| xc1-xc4 | sg13_hv_nmos 26.6 um / 3.6 um, 2 fingers of 13.3 um, gate on VDD, channel on D | ~0.43 pF each; four instances, since the kit's model adds a fixed gate resistance to each instance |
| xrd | rppd 5 x 0.5 um, ~38 ohm | the damping: four cells in parallel give ~10 ohm against the bond wires' sqrt(L/C) ~ 17 ohm |

The kit's PSP card for sg13_hv_nmos sets rgo = 35 ohm with ngcon = 2: every instance carries a
fixed ~17.5 ohm of gate resistance whatever its size (a scratch .ac of one instance, 0.45 to 45 pF:
real part 31.8 to 17.5 ohm at 100 MHz, constant over frequency). A decoupling capacitor drawn as
one large device would simulate damped by that figure alone, which the many gate contacts of the
drawn device do not have. The cell therefore takes its damping from a drawn resistor and splits its
capacitance into four instances, so that the model's share (17.5 / 4 ~ 4.4 ohm) is a tenth of it.

## Sizing (bench/package.sp, scratch runs)

The package bench puts 1 nH and 0.3 ohm on each of VDD and VSS, the photodiode's cathode, IBIAS's
source and the limiting amplifier on the board's quiet supplies, and compares each range with the
same circuit on an ideal supply (make info). Without decoupling, on the whole IP extracted
(commit 41d7581's layout, `signoff sim signoff/info/ulltia_info.toml package --corner tt`): WR
3.326 against 3.473 GHz (-4.2%), HG -4.3%, the pins' resonance at 5.26 GHz, 223 ohm.

An ideal capacitor and resistor between the chip's VDD and VSS (scratch decks of the package
bench, the same layout; 5-30 pF at the five corners, 20-200 pF at tt and ff_cold): 5 pF leaves HG losing 20-30% at ss_hot and ss_cold with
3 ohm (the resonance, 1.5 GHz, at the HG band's edge), 10 pF with 6-10 ohm holds both ranges within
+-3% and the peaking's rise under 0.15 dB at every corner, 20 pF and more changes little. With the
drawn cell's schematic (four, six and eight cells): four still lose 6.1 / 8.6% of HG bandwidth at
ss_hot / ss_cold; six hold every corner (HG -3.0 to -0.06%, WR -2.9 to -1.4%, peaking rise at most
-0.05 dB, resonance 1.32-1.38 GHz at 34 ohm). The row of the top holds four cells of the
13.3 um finger cell (~7 pF, ~10 ohm), about six of the first 1.15 pF cell. As drawn, every cell
extracted (`make info` on commit 8dbc956; doc/datasheet.md, "Supply pins and bond wires"): WR
1.5-3.0% above the ideal supply's -3 dB point at every corner, the peaking's rise at most
-0.03 dB, HG at most 0.05% lost, the resonance 1.32-1.38 GHz at 32-34 ohm.

## Extracted figures

`signoff run signoff/ulltia_decap.toml` (the cell drawn and extracted, capacitance only): DRC and
LVS clean, area 836 um^2 (45.8 x 18.25 um); capacitance at 100 MHz 1.70-1.84 pF and series
resistance at 1 GHz 37.3-42.0 ohm over the five corners (`make test` on commit 8dbc956) (rows decap_c >= 1.5 pF, decap_r 25-60
ohm).

The cell carries no dc current (gate oxide); its wires are drawn for the ac current only.
