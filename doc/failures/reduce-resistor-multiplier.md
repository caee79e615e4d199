# Trim step 1.6 times too large on the first extracted core

The first reduced extraction of the core gave a trim step of 3.03 mV at tt
in core_trim, against 1.91 mV on the schematic, and trim refused its run
because code 63 missed the sum of the bit weights.

Cause: the reduction merged the two parallel R_L strips of each side into
one `sky130_fd_pr__res_high_po_2p85` instance with m=2 mult=2. The kit's
width-named resistors are wrappers that pass mult to the generic resistor
but drop m, so each side simulated as one strip, at twice R_L. A three-line
deck showed it: two strips in parallel drew 1.43 mA at 1 V, the merged
instance 0.715 mA, the same as one strip, while the generic resistor and the
MIM honour m.

Fix: the reduction merges transistors only. Resistors and MIMs stay one a
line, as Magic extracts them. core_trim then reads 1.91 mV at tt on the
extracted core, as on the schematic.
