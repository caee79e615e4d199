# Input match of the drawn LNA behind the package

With the retuned LNA drawn and Lg at 9.2 nH, lna_sp missed the -10 dB target
at six of the thirteen corners (lna_sp of 2026-12-21, extracted LNA and
core). The worst was -8.39 dB at ss_hot, then -8.50 dB at fs_cold_high and
-8.64 dB at ss_cold. Every corner was worst at 2.50 GHz. The noise figure was
3.65 dB or less.

Cause: the schematic was tuned with estimated wire loads, and the extraction
puts more capacitance on rf_in and the gate, which moves the match below the
band.

Fix: Lg is 8.35 nH. Edited copies of the lna_sp decks at the thirteen corners
swept Lg from 8.0 to 8.8 nH. Below 8.35 nH ff_cold falls off at 2.40 GHz, and
above it ss_hot at 2.50 GHz. Cex at 5 and 7 um squares did no better
(-9.99 and -10.46 dB at 8.35 nH), so Cex, Ctune and Ls stay as they are.
With the extracted LNA and core on 2026-12-21:

| bench | worst | where |
|---|---|---|
| lna_sp, S11 over 2.40 to 2.50 GHz | -11.08 dB | ff_cold |
| lna_noise, noise figure over the band | 3.31 dB | ss_hot |
| conv, conversion gain | 21.48 to 25.94 dB | ff_hot_high, ff_cold |
| lna_stability, mu_min (locked corners) | 1.254 | ff_cold |
