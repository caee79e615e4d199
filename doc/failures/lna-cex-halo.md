# Cex's plate against the source straps

With Cex at 6 x 6 um, its met3 plate touching the source collector failed
Magic's met3.3c at 4 places, in DRC of the LNA through signoff on
2026-12-21. The 15.8 um plate before it passed.

Cause: a met3 shape over 3 um wide gets a 0.4 um halo, and the collector's
ends and the straps' feet inside that halo must stand 0.4 um apart. The
straps over the plate's corners came 0.12 um from it. Moving the collector
1 um up and joining it with a neck then failed capm.11, since the collector
was 1.2 um from the plate's capm.

Fix: the collector stands 1.6 um above the capm edge and hangs on the plate
by a 1 um neck, which is too narrow to carry a halo of its own.
