# Gate stubs too close to the C_LO plates

The first quad layout failed DRC on the quad alone: capm.2b_a in the KLayout
deck (met3 1.2 um from a MIM bottom plate) and capm.11 in Magic (met3 1.34 um
from capm), each at the two gate_n stubs under C_LO_p and C_LO_n.

Cause: the met3 stubs from the switch gates to the gate_n bus ended 1.2 um
below capm. Magic counts any met3 of another net, so the stub of the other
gate under each MIM is unrelated metal.

Fix: both C_LO MIMs were moved up by 0.6 um, so the stubs clear capm by
1.8 um and the bottom plates by 1.6 um.
