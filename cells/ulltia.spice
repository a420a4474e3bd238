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
xbuf   OUTN OUT RANGEB VBN VCS VBC VDD VSS ulltia_buffer
xbias  IBIAS VBN VBF VCS VBC VDD VSS ulltia_bias
xrange RANGE RANGEB VDD VSS ulltia_range
.ends ulltia
