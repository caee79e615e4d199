# Comparator output glitch on small inputs

On small inputs cmp glitched for about 1 ns.

Cause: both StrongARM outputs fell below the buffer threshold before the latch
resolved (the losing side reached 0.62 V at ss_cold), so the SR latch saw set
and reset together.

Fix: a weaker tail (W 2 instead of 10) and a first buffer with a low
threshold. The decision slowed from 1.2 to 3.2 ns at tt, well inside the
25 ns evaluation phase.
