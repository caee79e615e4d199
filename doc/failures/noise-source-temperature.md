# Source noise temperature

The first noise benches gave the 50 ohm source resistor `temp=16.85`, meant
as 290 K. A .noise run of a lone resistor read 317 K at a 27 C corner.

Cause: ngspice did not hold the resistor's own temperature apart from the
corner's in this use.

Fix: the bench's source resistor is noiseless (`noisy=0`) and lna_noise adds
the 290 K share, 4 k T0 50 ohm, to the input noise itself.
