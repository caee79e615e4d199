# bias_ready rising at 1.1 V

On a 100 us ramp at ff_cold, and in 5 to 8 of 20 mismatch seeds, bias_ready
rose at 1.07 to 1.15 V, which would let the search run on a starved IF chain.

Cause: while the PMOS mirrors are still starved of supply, the PTAT pull on
the supply detector's tap collapses, and the start-up had already released.

Fix: a check that the PMOS gate node is no longer pinned near ground joins the
supply detector, followed by a ready delay of about 1 us. In 80 mismatch seeds
none released early, and the nominal trip lies between 1.47 and 1.50 V over
the corners.
