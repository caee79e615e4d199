# Primary tuning and the gain spread

With the primary resonated at 2.45 GHz the chain reaches 23.5 dB to the mixer
output at tt, and bringing that down to +18 dB with more secondary turns
raised the noise figure from 3.5 to 4.7 dB, while ss_hot still lost 3.35 dB.
Tuning slightly above the primary's peak (4.6 pF) gave -4.6 dB at ss_hot and
+4.9 dB at ff_cold.

Cause: at resonance the chain's gain follows the devices' gm straight through.

Fix: the 2 pF tuning cap puts the primary's peak near 3.05 GHz, so the band
sits on its rising skirt. A high MIM corner then moves the peak towards the
band and makes up for slow devices. The spread to the mixer output over the
locked corners is -0.2 to +1.5 dB, with an in-band tilt of about 0.8 dB.
