# LNA unstable at the supply resonance

The first run of lna_stability, with 60 pF of MOS decoupling and the LNA
otherwise as before its retune, gave mu_min -1.31 and k_min -140 between
0.81 and 0.93 GHz at tt (2026-12-20, schematic LNA, extracted core).

Cause: the decoupling resonates with the six rail bondwires (0.67 nH in the
loop) near 830 MHz at a Q near 7, because the kit's MOS model has no channel
resistance. Above that resonance vss looks capacitive under M1's source coil,
and a capacitive source degeneration gives the input a negative real part.

Fix: 50 pF stays on the rails as it is, and another 50 pF hangs behind
4.2 ohm of poly (24 strips of res_high_po in parallel). The rails' peak
impedance falls from 30 to 7.3 ohm and its Q to about 2, and mu_min is 1.25
or more at the four locked corners (lna_stability of 2026-12-21).
