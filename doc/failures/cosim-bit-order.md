# Trim bits reversed through d_cosim

The first co-simulation of the search logic against an ideal offset ended at
code -50 for an offset of +30.7 mV.

Cause: d_cosim maps a vector port most significant bit first, and the deck
listed trim[0] first.

Fix: the logic's output list in circuits/promixcal.spice names trim6_d first.
The second review's case 1 (cal with a planted offset of each sign) catches
this slip on the whole circuit.
