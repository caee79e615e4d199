# Pad diode ring contacts too close at the corners

The pad diodes of the retuned LNA (two 1 x 17 um strips per diode) failed
DRC at the ends of the ring sides and of the tap between the strips: 12 ct.2
in the kit's KLayout deck and 40 mcon.2 in Magic, in DRC of the LNA through
signoff on 2026-12-21.

Cause: each side tap butts on the ring's bottom and top taps, and its mcon
array is centred along it. With a 17.6 um side, the first cut came 0.16 um
from the bottom tap's cut. The earlier 14.28 um strips happened to leave
enough room.

Fix: the side taps and the taps between strips keep their mcon arrays 0.2 um
from their ends. Taps elsewhere, and the core's GDS, are unchanged.
