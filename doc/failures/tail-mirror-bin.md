# Tail current 24 % high

The first tail mirrored 20 uA into a 100-finger output device and gave 1.24 mA
instead of 1.00 mA at tt (RF chain operating-point bench).

Cause: the kit picks its model bin from the device's total width, so the wide
output device and the two-finger reference landed in different bins.

Fix: the reference and the output are copies of one unit device (W 2, L 0.5),
set by m and mult together as in the trim DAC cells. The reference is two
copies and the output 100, a ratio of 50, and each has a cascode of as many
copies of the same unit. The 20 uA input drops about 0.24 V across a poly
resistor in the reference, which lifts the cascode gate above the mirror
gate.
