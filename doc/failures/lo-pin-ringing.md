# LO pins ringing behind their bondwires

With the package in place, the transients that run the LO took two to four
times as many time steps as before, and each step more Newton iterations. A
60 ns window of cal at ss_hot needed 8,725 points (20 ps is the longest step,
so 3,000 is the least), where the same window without the package took 3,034
(2026-12-21, extracted LNA and core). Shortening one part of the package at
a time showed that the LO bondwires alone caused it: the switches' gate
charge, pulled at every transition, rang each 1 nH bondwire against C_LO in
series with the gate, near 17 GHz, with only the 50 ohm source to damp it.

A second cause doubled it in the benches that hold the logic: ngspice sets
the truncation tolerance trtol to 1, seven times tighter than for analog
decks, whenever XSPICE devices are present. The option xtrtol sets it back,
and with xtrtol = 7 the same window took 4,429 points and the IF outputs'
means moved by under 1 uV.

Fix: a 0.2 pF MIM from each LO pin to vss on the core, and xtrtol = 7 in
the front end's configurations. With the shunts the window took 3,024 points
in 14 s against 108 s, and conv at tt moved by 0.026 dB (24.87 against
24.84 dB, LO leaking at -109.2 and -108.6 dBm).
