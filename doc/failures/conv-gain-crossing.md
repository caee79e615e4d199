# Conversion gain under 20 dB at ff_hot_low

With the primary's tuning cap at 1.8 pF, which kept 2.45 GHz on the rising
skirt of the primary as before, conv gave 19.69 dB at ff_hot_low and 26.61 dB
at ff_cold_high, against the 20 to 28 dB that the architecture sets for the
package (conv of 2026-12-21, schematic LNA, extracted core).

Cause: the core's own gain from the secondary to the IF is 3.9 dB lower at
ff_hot_low than at ff_cold_high, 3 dB of it from temperature and the rest
from the quad loads' resistor corner. On the skirt the LNA's gain follows the
MIM corner, which moves with the resistor corner, so the two spreads added
(6.9 dB in all).

Fix: the primary is tuned to its peak (3.5 pF), where the gain barely moves
with the MIM corner, and a 140 ohm poly resistor across it halves its Q and
brings the gain back down. conv then spans 22.31 dB (ff_hot_high) to 26.55 dB
(ff_cold_high) over the locked and crossed corners. The worst noise figure
stays at ss_hot (3.24 dB), and the largest rise is 0.12 dB, at ff_hot_high.
