# Trim step below its target in the whole chain

With the trim DAC's unit at ib_dac/8 the trim bench read a step of 1.84 mV at
tt and a range of 95.4 mV at ff_cold, 5 % above the 90 mV limit (signoff sim
trim, all four corners, schematic).

Cause: in the whole chain the mixer's load and the bias's real ib_dac give
less step per unit than the block bench with ideal 700 ohm loads (2.085 mV).

Fix: the DAC's diode is seven units, so the unit is ib_dac/7. CI's run then
reads 2.10 mV at tt and a range of at least 109 mV at every corner.
