* operating point that Newton's method is not allowed to find
* The deck skips the direct iteration and both kinds of stepping, so ngspice can only reach its
* operating point by the transient fallback.
.options noopiter gminsteps=0 srcsteps=0
V1 supply 0 1.8
R1 supply anode 10k
D1 anode middle diode
D2 middle 0 diode
.model diode d is=1e-14
.control
set num_threads=1
op
print v(anode) v(middle)
.endc
.end
