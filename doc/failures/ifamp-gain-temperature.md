# IF gain drifting with temperature

With R_D and R_S of different geometry the IF gain ranged from 1.61 to 1.69
over the corners.

Cause: the kit models the poly resistor's heads without a temperature
coefficient, so resistors of different aspect ratio drift apart.

Fix: R_D and R_S are built from one unit. The first fix used a single
227 ohm strip (w 8, l 4.3), three in series for each R_D and two in series
between the sources for R_S, and the gain then spanned 1.59 to 1.65. When
the amplifier was drawn the unit became two 445 ohm strips of the 5.73 um
kit resistor (l 6.68) in parallel. Each R_D is three of these units in
series, and each R_S is one unit from its source to a node that both sides
share. With this unit the amplifier's gain into its load spans 1.573 to
1.623 over the four corners (model bench, CI run of 2026-12-20 on commit
7465ede, extracted core).
