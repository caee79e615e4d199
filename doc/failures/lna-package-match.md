# LNA match and noise behind the package

With the package fixture in the benches and the LNA as it was tuned for a
bare rf_in, S11 was -6.22 dB and the noise figure 4.18 dB at tt, and -4.88 dB
and 5.83 dB at ss_hot (lna_sp and lna_noise of 2026-12-20, schematic LNA,
extracted core).

Cause: about 220 fF sits on the pad (100 fF of pad, the two ESD diodes and
the wire), ahead of a chip input whose reactance is near -180 ohm. That shunt
turns the input's real part down to 25 to 33 ohm on the board side of the
bondwire, and the bondwire's 1 nH adds to Lg. Lg alone (4.0 nH) brought S11 at
tt to -11.4 dB, but the real part stayed too low to hold the reactance's
spread over the MIM corners (-54 to -77 ohm).

Fix: Ls went to 2.0 nH, which raises the real part, and Cex to 75 fF, which
lowers the noise figure at the hot corners by about 0.9 dB against 0.5 pF.
Lg (9.2 nH) is centred between the high-capacitance and the fast cold
corners. Over the locked and crossed corners S11 is then -11.65 dB or lower
and the noise figure 3.24 dB or lower, both at ss_hot (lna_sp and lna_noise
of 2026-12-21, schematic LNA, extracted core).
