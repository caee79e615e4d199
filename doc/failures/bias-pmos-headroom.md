# Bias reference starved at 1.62 V

With W/L 2 PMOS mirrors the reference core did not reach full current at
1.62 V.

Cause: pfet_01v8 needs a Vsg of 1.07 to 1.3 V at 2.5 uA, its threshold being
about 0.95 V at long L.

Fix: mirrors of W 8 L 1. The core now reaches full current from about 1.3 V.
