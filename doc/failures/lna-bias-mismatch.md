# LNA current spread over mismatch

Over eight mismatch samples of lna_bias at tt the LNA drew 3.8 to 4.9 mA,
10.4 % sigma (`signoff sim ... lna_bias --samples 8`, schematic).

Cause: M1's gate bias came from one W 0.95 L 0.15 diode at 20 uA, a 1 to 158
mirror between a device near weak inversion and one in strong inversion. The
diode's threshold mismatch reached M1 almost whole.

Fix, first step: a replica of two of M1's 5 um fingers at M1's current
density, fed with 300 uA. The spread fell to 5.55 % sigma over 30 samples,
still above the 5 % that we hold it to. Of that, 4.4 % was in the reference
current itself and 2.9 % in the replica against M1.

Cause of the rest: every output of the bias block mirrors the core's single
2.5 uA PMOS device, whose threshold mismatch moves all outputs together.

Fix, second step: each core branch is four 2.5 uA units (core current 10 uA,
R_b 6.7 kohm, the weak-inversion pair four times wider), and the LNA's
reference is 134 units (335 uA), which puts M1 at 4.5 mA. The spread is
4.15 % sigma over 30 samples at tt (schematic), with the reference at 2.4 %.
