# IF gain drifting with temperature

With R_D and R_S of different geometry the IF gain ranged from 1.61 to 1.69
over the corners.

Cause: the kit models the poly resistor's heads without a temperature
coefficient, so resistors of different aspect ratio drift apart.

Fix: R_D and R_S are series strings of one 227 ohm unit (w 8, l 4.3), three
for R_D and two for R_S. The gain now spans 1.59 to 1.65.
