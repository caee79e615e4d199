# Trim DAC implant and npc spacing in the input inverters

The first drawn trim DAC also failed npc.2 (16 places), nsdm.1 (8) and
psdm.1 (15) in the kit's KLayout deck (DRC of the DAC alone through signoff,
layout, no corner).

Cause: the two inverters of a bit stand 1.1 um apart, so the nsdm and psdm
that the primitive draws around each device left gaps of 0.08 um between
them. Within an inverter the npc of the nfet's gate contacts and that of the
pfet's came 0.17 um apart. The vertical substrate taps of the array started
0.46 um above the south rail's tap, which left 0.21 um between their psdm.

Fix: one nsdm and one psdm box now cover both devices of a bit, npc bridges
the two gate contacts of each inverter, and psdm fills the gap between each
tap strip and the rail.
