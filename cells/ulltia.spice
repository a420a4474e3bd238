* ulltia

.include ulltia_core.spice
.include ulltia_buffer.spice
.include ulltia_bias.spice
.include ulltia_range.spice

.subckt ulltia IN OUT RANGE IBIAS VDD VSS
* BG joined to IN here; the core keeps them apart for the loop-gain bench
xcore  IN IN OUTN RANGE RANGEB IBF VDD VSS ulltia_core
xbuf   OUTN OUT RANGEB IBN ICS VDD VSS ulltia_buffer
xbias  IBIAS IBN ICS IBF VDD VSS ulltia_bias
xrange RANGE RANGEB VDD VSS ulltia_range
.ends ulltia
