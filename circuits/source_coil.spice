.subckt source_coil source vss
* On-chip spiral, lumped, since Magic extracts no inductance
Ls source loss 2.0n ; lifts the input's real part, which the pad's capacitance pulls down
Rls loss vss 3.848 ; Q 8 at 2.45 GHz
.ends source_coil
