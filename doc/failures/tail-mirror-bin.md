# Tail current 24 % high

The first tail mirrored 20 uA into a 100-finger output device and gave 1.24 mA
instead of 1.00 mA at tt (RF chain operating-point bench).

Cause: the kit picks its model bin from the device's total width, so the wide
output device and the two-finger reference landed in different bins.

Fix: the output is 100 copies of the reference's unit device, set by m and mult
together, as the trim DAC cells are.
