* ulltia bench part: the photodiode (architecture.md, Bench environment). A bench model, not
* part of the IP: ideal elements are its own.
*   A  - the junction node, where the deck's photocurrent source drives its current in
*   IN - the TIA's input pin, reached through the 50 ohm series resistance
*   K  - the cathode, an AC ground: the deck ties it to a PD bias source at {vdd}
* The photocurrent source sits in the deck between K and A (current into A): DC 20 uA mean with
* `ac 1` in the AC decks, the PRBS subcircuit (bench/lib/prbs7_*.inc) in the eye decks.
.subckt ulltia_pd A IN K
cpd A K 200f
rs  A IN 50
.ends ulltia_pd
