# Bias line sensitivity 10.8 %/V

The first reference moved by 10.8 %/V between 1.62 and 1.98 V.

Cause: the drain voltage of the large device of the weak-inversion pair
followed the supply.

Fix: NMOS and PMOS cascodes in the core, giving 0.2 to 0.3 %/V.
