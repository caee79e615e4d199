# Bias start-up deadlock

When the start-up injected current into the NMOS gate node, the NMOS cascode
bias stayed at zero and the core hung.

Cause: the cascode bias is itself made from the core current.

Fix: the start-up pulls the PMOS gate node and the PMOS cascode bias to ground
instead. A weaker pull with a larger coupling capacitor trades start-up speed
against output overshoot, which is still 4 to 7 times the final current for
about 150 ns on a 1 us ramp.
