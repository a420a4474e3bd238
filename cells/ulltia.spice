* ulltia: the photodiode transimpedance front end, top level (architecture.md, Blocks).
* Not a sign-off cell: the benches include it; signoff/ulltia.toml lists the four leaves, whose
* files are included here so that the top can also be read on its own.
*
* IN    photodiode anode: the photocurrent flows into IN
* OUT   inverting output to the limiting amplifier's first stage
* RANGE 0 (or open) = high gain, 1 = wide range; static CMOS level
* IBIAS takes the 50 uA reference current into the pin
* BG, the boosters' gates, is joined to IN here with one wire (design-review F5).

.include ulltia_core.spice
.include ulltia_buffer.spice
.include ulltia_bias.spice
.include ulltia_range.spice

.subckt ulltia IN OUT RANGE IBIAS VDD VSS
xcore  IN IN OUTN RANGE RANGEB VBF VDD VSS ulltia_core
* The n-wells' junctions to the substrate, which neither the PSP MOS model nor Magic's extraction
* carries (the kit's rules leave well capacitance TBD; design-review L1): an element of their own
* here, so that schematic and extracted runs both see them. Sized from the drawn wells
* (layout/ulltia_core.tcl, each the generator's minimum around its ring), with the kit's only
* well-to-substrate junction figures, its n-well / buried-layer diode ddnwpsub (diodes.lib: area
* 70 aF/um^2, sidewall 471 aF/um at 0 V), reverse-biased at the well's own node:
*   M_P's n-well, on IN: 15.04 x 7.72 um (116 um^2, 45.5 um of edge), ~23 fF at IN's ~1.55 V
xjwp   IN VSS ddnwpsub w=7.72u l=15.04u
*   MBP's n-well, on SP (bypassed to VDD by C_SP, 1.9 pF, so this ~10 fF matters little), reached
*   by its flattened name inside the core, xcore.sp (SP is no port of ulltia_core): 7.24 x 7.72 um
xjwbp  xcore.sp VSS ddnwpsub w=7.72u l=7.24u
xbuf   OUTN OUT RANGEB VBN VCS VBC VDD VSS ulltia_buffer
xbias  IBIAS VBN VBF VCS VBC VDD VSS ulltia_bias
xrange RANGE RANGEB VDD VSS ulltia_range
.ends ulltia
