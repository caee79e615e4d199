# Second calibration run in one deck

The first cal deck ran the planted offset of each sign in one ngspice run,
with alterparam and reset between two transients. The second transient held
its pre-trim offset and done never rose (signoff sim cal, tt, schematic).

Cause: Icarus's VVP simulation behind d_cosim can't be restarted within one
ngspice process ("This VVP simulation has already run and can not be
reused").

Fix: two decks, cal and cal_neg, that share benches/calibration.spice and
differ only in the lengths of the two pull resistors.
