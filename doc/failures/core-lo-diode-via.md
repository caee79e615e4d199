# LO diodes' vdd tie over the quad's tabs

The first core with the LO pad diodes failed the kit's KLayout deck with
via.1a_b (144) and via.2 (216) along the vdd rail above the quad, in DRC of
the core through signoff on 2026-12-20. LVS matched.

Cause: the pd2nw rings reached the met2 vdd rail through a via1 array of
their own, which overlapped the via1 of the quad's met1 tabs at the same
place and merged cuts into longer shapes.

Fix: the rings' met1 now lands on the quad's tabs and uses their vias. The
tabs stand every 8 um, so each 15.5 um ring side always meets one.

The LO pad diodes have since left the core for a cell of their own
(lo_pads), so the core's vdd rail no longer meets them.
