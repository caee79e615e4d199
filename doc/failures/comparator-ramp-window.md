# Comparator ramp window

The 100-seed record of model_offset (`make mismatch-100`, first run on
2026-12-20) stopped at seed 71. The coarse ramp, 1 mV a decision, put the
comparator's threshold at -0.79 mV, and the fine ramp of plus or minus 0.6 mV
about it reached only -0.19 mV. The comparator flipped up at the ramp's last
point and was already low at the first point of the way down, so the
threshold of -0.2 to -0.3 mV was not bracketed and the die gave no figure.

The coarse estimate can be off by half a coarse step plus half the
hysteresis and the noise at the decision, which leaves almost nothing of a
0.6 mV window. The fine ramp now spans plus or minus 1.0 mV in 20 decisions
each way, still 0.1 mV a decision, which costs 0.8 us more transient a die.
