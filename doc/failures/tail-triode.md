# Tail bottom device at the edge of triode

With the first level shift the tail's bottom device had Vds 0.18 V against a
Vdsat of 0.19 V at tt, and lost current at ss_cold.

Cause: the cascode gate sat too close to the mirror gate.

Fix: the bottom devices were widened to 200 um in all and the level-shift
resistor lengthened, which gives Vds 0.20 V against Vdsat 0.14 V at tt and
0.16 V against 0.10 V at ss_cold.
