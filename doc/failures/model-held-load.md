# Commutation factor 0.91 from a held load

The model's first gain part put the quad's commutation factor at 0.91 at tt,
against 2/pi for square-wave switching, with the core extracted.

Cause: the load of the mix nodes was taken from an AC run with the quad held
in one LO state. Held, the two switches that conduct act as a differential
pair at the IF, and their output conductance brought the load down to
1105 ohm. With the LO running it is 1195 ohm. A factor referred to the
signal current that the secondary carries with the LO running fails in the
same way (0.84), because the quad's input admittance swings at twice the LO
and the secondary also carries image and third-harmonic currents, which
convert to the IF as well.

Fix: the load comes from a 5 MHz current injected into the mix nodes with
the LO running, and the factor is referred to the RF current into the quad.
In the run of the core alone that the model now uses (see the note Model
agreement by construction) the factor is 0.602 at tt.
