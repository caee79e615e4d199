.subckt source_coil source vss
* On-chip spiral, lumped, since Magic extracts no inductance
Ls source loss 1.15n ; real part of the input near 48 ohm
Rls loss vss 2.213 ; Q 8 at 2.45 GHz
.ends source_coil
