* operating-point guesses
* nol's enable-logic stack nodes sit between two off devices, where only
* leakage defines them, and at -40 C one mismatch sample found no operating
* point without a guess. A nodeset moves no solution.
.nodeset v(xdut.xnol.sm)=0.2 v(xdut.xnol.qn)=0.8 v(xdut.xnol.ln)=0
