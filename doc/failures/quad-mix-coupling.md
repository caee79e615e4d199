# Unequal coupling into mix_p and mix_n

The first quad layout that passed DRC and LVS gave unequal capacitances in
Magic's extraction of the quad alone:

| pair | mix_p (fF) | mix_n (fF) |
|---|---|---|
| to vdd | 1.55 | 12.10 |
| to gate_n | 0.44 | 0.92 |
| to lo_n | 0.44 | 0.03 |

Cause: R_L sat under C_F_p, so its vdd straps on met1 ran beneath the
bottom plate of C_F_p (mix_n) for 23 um. The east edge of C_LO_n was 2 um
from C_F_p, which coupled the C_LO_n plates (gate_n, lo_n) into both C_F_p
plates.

Fix: R_L now sits under the vdd rail with short straps and both C_F halves
lie below it. A vss wall on met3 and met4 separates C_LO_n from the east
column, and a vss line on met3 runs between the secondary lines and C_LO_p.
The extraction then gives 0.26 and 0.63 fF to vdd, 0.41 fF from each gate
to each mix node and under 0.03 fF from either LO port.

The same extraction gave 0.86 fF from gate_p to sec_p against 0.44 fF from
gate_n, because the gate_p bus runs 3.2 um above the sec_p bus and the
gate_n bus 4.4 um. The vss line on met3 brought it to 0.67 fF. The LO that
the difference puts on the secondary mixes down to DC, and the trim bench
with the extracted quad and tail (the rest on the schematic) read an offset
before trim of 0.35 mV at tt and 0.39 mV at ss_hot. A vss line on met2 over
the top of the switch ring brings both couplings to 0.44 fF, and the offset
before trim at tt to 0.007 mV.
