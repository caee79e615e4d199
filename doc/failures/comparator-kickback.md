# Comparator kickback read as input

In cal at fs_hot_low (fs, 1.62 V, 85 C, low passives, no mismatch) the search kept code -18 instead of -19 and left 2.24 mV after trim with a 2.28 mV step. The sixth trial put -1.17 mV at the IF output and the comparator answered positive, as it had on the trial before.

We first suspected that the weak tail left the decision unresolved at the end of the evaluation phase, so the SR latch kept the old answer. The run showed otherwise. The StrongARM resolved that trial in 5.5 ns, well inside the 24 ns evaluation phase, and resolved it the wrong way. The comparator bench forces its inputs through 2 ohm and resolved 0.5 mV from both previous states within 4.9 ns at every locked and crossing corner, so a slow decision was not the cause.

Cause: kickback from the input pair into the IF outputs. When the tail switch closes, the pair's sources fall by about 0.25 V and pull about 70 mV of common-mode charge out of if_p and if_n. The cal bench plants its offset with unequal loads on the two IF outputs (11.7 kohm and 90 kohm to ground), so the two sides recover at different rates and the common-mode kick appears as about +1.3 mV differential during the integration, which outweighs a -1.17 mV input. A short deck with the IF amplifier driving the comparator through the same unequal loads, trim at code -18 and the LO off, showed the same wrong answer in 15 s.

A stronger tail would make the kick larger. The fix goes the other way: tail W 0.5 instead of 2. The integration starts more slowly, the pair needs less overdrive, and the kick falls to about a third.

| short deck, code -18, LO off | input (mV) | common-mode kick before (mV) | after (mV) | differential error before (mV) | after (mV) |
|---|---|---|---|---|---|
| fs_hot_low | -1.09 | -72 | -20 | +1.29 | +0.43 |
| ss_hot | +0.65 | -84 | -25 | +1.80 | +0.36 |
| ss_hot_low | +1.95 | -71 | -20 | +1.89 | +0.25 |
| sf_hot_low | -0.25 | -89 | -30 | +1.99 | +0.53 |

The decision for 0.5 mV now takes up to 13.9 ns (ss_hot, schematic), against 4.9 ns before, and stays inside the evaluation phase at every corner. The glitch and memory offset did not return. cal at fs_hot_low then kept code -19 and left 0.37 mV after trim on the schematic.

Note that some error remains. With the bench's load imbalance of about 5 % the error is still up to 0.53 mV at the hot corners (sf_hot_low), so an input smaller than that can be read with the wrong sign. A real die has R_D mismatch well under 1 %, which scales the error down in proportion.

## On the extracted core

With the core drawn and the comparator redrawn as mirror images, the weaker
tail was no longer enough. The first sign-off run on the extracted core left
1.29 mV after trim at tt with a 2.03 mV step and 1.49 mV at ss_cold with a
1.74 mV step, in cal and cal_neg alike, where half-step centring leaves at
most half a step. Both were inside the 6 mV limit, but the kept code was one
off.

Cause: the same kickback, now through the extracted pair's wiring. A scratch
copy of the cal bench with an ideal 2 pF from each IF output to ground left
0.20 mV at ss_cold and 0.41 mV at fs_hot_low, which showed that the kick and
not the search was at fault.

Fix: two MIMs of 1.8 pF (30 by 30 um) from if_p and if_n to vss in the core,
drawn between the IF amplifier and the comparator. The kick's charge now lands
in a capacitance ten times that of the nodes, so the load imbalance turns it
into a far smaller differential error. The IF outputs' time constant rises
to about 5.5 ns, still under the 7 ns that settling a 64-step swing to a
quarter step needs, and the conversion gain at tt falls by 0.02 dB (conv,
25.26 dB). cal leaves 0.20 mV at ss_cold and 0.41 mV at fs_hot_low on the
extracted core (single runs of cal at those corners, 2026-12-20).

What remains is the bench's own load imbalance. In the sign-off run of the
extracted core cal still leaves 1.29 mV at tt with a 2.03 mV step, the
neighbour of the nearest code: while the comparator is clocked the IF
outputs carry about 0.5 mV of differential ripple and a shift of about
0.33 mV, which the unequal planting loads make from the common-mode kick.
cal_die at tt without mismatch, whose IF loads are equal, showed ripple
under 0.05 mV and a 1.00 mV shift when done rose, the half step alone (one
run, 2026-12-20, extracted core). The mismatch benches (cal_die,
model_offset) carry no such loads.
