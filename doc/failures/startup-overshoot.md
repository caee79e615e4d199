# Supply current overshoot at start-up

With the LNA's replica bias, the supply current peaked at 12.0 mA on the 1 us
ramp at tt, against 7.2 mA settled, and bias_ready rose 0.19 us later than
before (startup, schematic).

Cause: the 134 PMOS copies that feed the replica quadrupled the capacitance
on the bias block's gate line. The start-up branch drags that line low for
about 100 ns, and the 2.5 uA core then needs close to 1 us to pull the copies
back, while every output runs high.

Fix: the copies hang on a gate line filtered by about 20 kohm from the core,
so the core moves fast and the copies follow it without the dip. The start-up
pull (MS3) was made stronger (W 1 L 1) to win back the time to bias_ready.
