# Poly resistors of 0.5 um in the drawn LNA

The first drawing of the retuned LNA failed Magic's DRC at 28 places with
"xhrpoly resistor width < 0.35um (P+ poly.1a)", one for each strip of
XRreplica and XRdamp (w=5.73 l=0.5), in DRC of the LNA through signoff on
2026-12-21. The kit's KLayout deck passed them.

Cause: Magic reads 0.08 um at each end of the resistor body as part of the
head contact, so a 0.5 um body leaves 0.34 um of resistor, under its 0.35 um
width rule. The kit's own Magic generator draws res_high_po_5p73 at l=0.5 with
the same error.

Fix: both resistors are drawn and written in the schematic at l=0.51, the
shortest body that Magic accepts. One strip goes from 100.17 to 100.72 ohm at
tt (an ngspice operating point of the kit's model), so XRdamp is 4.20 ohm and
XRreplica 25.2 ohm.
