# Comparator memory offset

The first comparator got +-0.5 mV inputs wrong right after a large decision of
the other sign.

Cause: the NAND SR latch hung directly on the StrongARM outputs, and its input
load depends on its state, which left a memory offset of several mV.

Fix: two inverters per side between the StrongARM outputs and the SR latch.
