* A deck whose operating point ngspice reaches only by its transient-op fallback
*
* A current source into a node that nothing but a capacitor holds (the slip of a coupling
* capacitor left without its bias resistor): the direct iteration, gmin stepping and source
* stepping all fail on the singular node, and ngspice 45 goes on with a transient op.

ibias 0 float dc 1u
cc float 0 1p
vdd vdd 0 dc 3.3
rload vdd out 1k
rdown out 0 1k

.control
set num_threads=1
op
print v(out)
.endc
.end
