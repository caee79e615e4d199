# LNA bias mirror not monotonic in width

Sweeping the LNA's mirror device width did not move the mirrored M1 current
monotonically.

Cause: the narrow-width bins of the kit's nfet_01v8 model.

Fix: the width (0.95 um) was set by a sweep for 4.5 mA at tt. The ratio drifts
at ff_cold, where M1 draws 5.65 mA; nothing fails there, but the supply
current at that corner is 1.1 mA above the scaled budget.
