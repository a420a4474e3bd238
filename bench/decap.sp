ulltia decap: capacitance and series resistance of one decoupling cell
.param vdd=3.3
.include ../cells/ulltia_decap.spice

* supply through 1 Mohm, 1 A of ac into the cell
vdd vs 0 {vdd}
rf vs vd 1meg
iz 0 vd dc 0 ac 1
xd vd 0 ulltia_decap

.save v(vd)

.control
set num_threads=1
op
ac dec 20 10meg 10g
let zr = real(v(vd))
let zc = -1 / (2 * pi * frequency * imag(v(vd)))
meas ac r_ohm find zr at=1e9
meas ac c_f find zc at=1e8
let c_pf = c_f * 1e12
print c_pf r_ohm
.endc
.end
