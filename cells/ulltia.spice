* ulltia

.include ulltia_core.spice
.include ulltia_buffer.spice
.include ulltia_bias.spice
.include ulltia_range.spice
.include ulltia_decap.spice

.subckt ulltia IN OUT RANGE IBIAS VDD VSS
* BG joined to IN here; the core keeps them apart for the loop-gain bench
xcore  IN IN OUTN RANGE RANGEB IBF VDD VSS ulltia_core
xbuf   OUTN OUT RANGEB IBN ICS VDD VSS ulltia_buffer
xbias  IBIAS IBN ICS IBF VDD VSS ulltia_bias
xrange RANGE RANGEB VDD VSS ulltia_range
* decoupling along the south side
xdc1   VDD VSS ulltia_decap
xdc2   VDD VSS ulltia_decap
xdc3   VDD VSS ulltia_decap
xdc4   VDD VSS ulltia_decap
.ends ulltia
