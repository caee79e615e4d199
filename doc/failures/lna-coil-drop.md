# LNA current low with the larger source coil

With Ls at 2.0 nH, M1 drew 4.18 mA at tt against 4.48 mA with 1.15 nH
(operating point of a copy of the lna_sp deck, 2026-12-20, schematic LNA).

Cause: the coil's series resistor (3.85 ohm for Q 8) carries M1's whole DC
current, which the replica does not see.

Fix: a 25 ohm poly resistor under the replica's source (four strips of
res_high_po) restores 4.51 mA at tt. It also lowers the current's spread over
mismatch to 3.09 % sigma over 30 samples at tt (lna_bias of 2026-12-21,
schematic).
