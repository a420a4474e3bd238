* ulltia bench part: M_P's n-well junction to the substrate, attached at IN by every deck

* neither the PSP model nor Magic's extraction carries a well's junction: this element stands
* for M_P's n-well on IN, 15.04 x 7.72 um as drawn, ~23 fF at 1.55 V (the kit's ddnwpsub figures)
.subckt ulltia_nwell IN VSS
xjwp IN VSS ddnwpsub w=7.72u l=15.04u
.ends ulltia_nwell
