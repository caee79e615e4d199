# IF amplifier gain 1.31 instead of 1.6

The first IF amplifier gave a gain of 1.31 at tt.

Cause: the pair's sources sit near 0.6 V, and the body effect lowered its gm
below the hand figure, so gm R_S fell short of the resistor ratio.

Fix: the pair was widened to 320 um, R_S lowered and R_D raised to 680 ohm,
close to the 0.55 V drop that the IF common mode allows. Gain 1.585 at tt.
