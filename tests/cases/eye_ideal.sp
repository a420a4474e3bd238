* An ideal two-pole receiver of the 5 Gb/s PRBS7 photocurrent, for the tests of meas/eye.tcl
*
* Zt = -R1 gm R2 / ((1 + s R1 C1) (1 + s R2 C2)) = -1 kohm at low frequency (gm > 0: inverting),
* so the nominal swing is 40 uA x 1 kohm = 40 mV. The tests copy bench/lib/prbs7_5g.inc beside
* this deck, and change the parameters below to close the eye (fp1 = 0.3 GHz) or to make the
* response non-inverting (gm = -1m).
.param fp1=4g fp2=4g gm=1m
.include prbs7_5g.inc

* PRBS photocurrent into node a, and the `ac 1` source of the small AC sweep.
xprbs 0 a prbs7_5g
iac 0 a dc 0 ac 1
r1 a 0 1k
c1 a 0 {1/(6.283185307179586*fp1*1e3)}
g1 out 0 a 0 {gm}
r2 out 0 1k
c2 out 0 {1/(6.283185307179586*fp2*1e3)}

.control
set num_threads=1
ac lin 3 99meg 101meg
write eye_ac.raw frequency v(out)
* UI/50 at 5 Gb/s, to the end of the last bit (bench/lib/prbs7_5g.inc: 77.2 ns).
tran 4p 77.2n 0 4p
write eye_tran.raw time v(out)
.endc
.end
