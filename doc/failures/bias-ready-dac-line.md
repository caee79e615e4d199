# bias_ready before the trim DAC's line had charged

With en high through a 10 ns supply ramp, the LO running and -64.06 uA
planted between the quad's load nodes, the search at ff_hot_low kept code
-49 where -46 was right and left 6.58 mV after trim (ramp_cal, ramp start
100 ns, extracted LNA and core, 2026-12-21). The ramps that start 12.5, 25
and 37.5 ns later kept -46 (0.62 to 0.65 mV). No bench had run this case:
startup ran the 1 us and 100 us ramps with nothing planted, and cal and
cal_neg raise en once the bias has settled.

Cause: the trim DAC's gates put about 9 pF on ib_dac, which 7.5 uA alone
charges in about 1 us, and bias_ready rose before that. In a deck of the
bias and trim DAC schematics at ff_hot_low, the DAC's current was 70 % of
its settled value when bias_ready rose, 87 % 200 ns later and 96 % 450 ns
later, when the -48 trial was decided. That trial read the offset as beyond
-48, and without redundancy the search could then come no nearer than -49.

Fix: a DAC line check in the bias. Eight units of the DAC's W 1 L 12 device
on ib_dac meet a copy of ib_dac's own source, so their drain falls once the
DAC current is within 1/8 of its settled value. Until then the check holds
the ready delay at zero and adds 10 uA to the line. The ready delay of about
1 us then runs from the check. Three versions were simulated in the same
deck over the thirteen corners, reading the DAC current 250 ns after
bias_ready, about when the first trials are decided, at ss_hot and the five
crossings at 85 C:

| check | delay capacitor | hot corners, DAC current short by | bias_ready after the ramp |
|---|---|---|---|
| 7/9 (three units against one 2.5 uA copy), 10 uA added | 16 um square | 0.14 to 0.47 % | 1.19 to 2.78 us |
| 7/8 (eight units against a copy of ib_dac's source), 10 uA added | 16 um square | 0.06 to 0.39 % | 1.22 to 2.81 us |
| 7/8, 10 uA added | 19 um square | 0.22 % or less | 1.47 to 3.45 us |

The second is kept. The larger capacitor halves what is left at the hot
corners but holds bias_ready 0.6 us longer at the cold ones, where the line
has settled long before. What is left is the settling of the DAC line and
of the copies' gate line, each about 250 ns. In a copy of ramp_cal with
the LO off and a kit resistor beside one load as the plant, a search started
by the ramp kept the same code as one started by en at 4 us, with the bias
settled, at tt, ss_hot, ss_cold, ff_cold, ff_hot_low, ss_hot_low, fs_hot_low
and sf_hot_low (offsets within 0.02 mV of each other). ramp_cal at
ff_hot_low with -64.06 uA now keeps -46 at all four starts (0.86 mV). Over
20 mismatch seeds of startup at tt on a 10 ns ramp, bias_ready rose in every
seed, 1.8 to 2.0 us after the ramp, and the offset after trim was at most
1.38 mV.
