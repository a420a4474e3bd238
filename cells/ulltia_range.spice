* ulltia_range: range pin conditioning of ulltia (architecture.md, Blocks; design-review.md F14).
* RANGE = 0 (or left open) is the high-gain range, RANGE = 1 the wide range. RANGE goes on to the
* core's nmos shunt switch; RANGEB (its complement) drives the pmos shunt switches of the core and
* the buffer. A static pin: the inverter only has to hold ~0.1 pF of switch gates.
* Junction areas: the kit's formulas, as in ulltia_buffer.spice (odd ng: as = ad = wf*z1,
* ps = pd = 2*(wf + z1) for ng = 1, z1 = 0.34 um).

.subckt ulltia_range RANGE RANGEB VDD VSS

* pull-down: an open pin reads as HG. rhigh 0.5 x 110 um: ~355 kohm at tt, ~235 kohm at bcs and
* 85 C (-25%, -2300 ppm/K), ~475 kohm at wcs and 0 C; it draws 9.2 uA from a driver holding RANGE at
* VDD at tt, 14.8 uA at ff_hot (bench/range_th.sp, `signoff sim` of signoff/info/ulltia_info.toml).
xrpd RANGE VSS VSS rhigh w=0.5u l=110u b=0

* inverter: pmos twice the nmos width: threshold 1.52 V at tt, 1.43-1.62 V over the corners
* (bench/range_th.sp, as above); RANGEB follows a RANGE edge into 0.1 pF in 0.2-0.3 ns.
xmip RANGEB RANGE VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmin RANGEB RANGE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load (estimate for the schematic): RANGEB runs to the core's and the buffer's switches,
* ~150 um, ~15 fF
xcw1 RANGEB VSS cparasitic c=15f

.ends ulltia_range
