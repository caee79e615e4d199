# Input match of the drawn LNA

The drawn LNA misses the S11 row of its own configuration with the values of
the present schematic. lna_alone on 2026-12-21 gave, as the worst over 2.40
to 2.50 GHz:

| corner | schematic, no wire loads | extracted and reduced |
|---|---|---|
| tt | -8.11 dB | -5.02 dB |
| ss_hot | -6.06 dB | -4.05 dB |
| ff_cold | -15.37 dB | -7.66 dB |
| ss_cold | -6.08 dB | -4.04 dB |

Cause: the match is tuned below the band, and the extraction adds
capacitance that pulls it lower still. Magic finds 63 fF from rf_in to vss
(about 39 fF of it is the bottom plate of Cin, 50 um square, over the
substrate, since that plate faces the pad) and 22 fF to vdd, 24 fF from gate to vss and
32 fF from gate to source. Taken out of the reduced netlist at tt (an
earlier run of the same bench with a 250 ohm quad stand-in), rf_in's
capacitance to vss gained 1.25 dB, all of rf_in's parasitic capacitance
1.8 dB and all of the gate's 0.9 dB.

Fix: the LNA was retuned behind the package (Lg, Ls, Cex, the primary) and
drawn again, and Lg then moved once more for the extraction
(lna-drawn-match.md). As a trial only (instance values edited in a copy of
the reduced netlist, layout unchanged), Cex at 7 um by 7 um had given -9.12,
-8.15, -9.02 and -8.31 dB at tt, ss_hot, ff_cold and ss_cold.
