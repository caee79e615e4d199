# Model agreement by construction

The gain model's first quad stage came from 70 ns runs of the whole front
(LNA, transformer and core) with the RF tone and the LO running, and the
product of commutation factor and load was the mix voltage of that run per
input volt. The model's gain at -50 dBm then repeated a short run of the
chain, and model_agreement held within 0.05 dB at every corner by
construction, checking only the IF stage and the windowed measurement.

Fix: the quad stage now comes from a run of the core alone
(`benches/model_quad.spice`): quad, tail, loads, trim DAC at code 0, IF
amplifier and idle comparator, extracted, with the bias, the IF load and the
LO from its 50 ohm sources. The LNA stays only as the bias's load. A
differential current at 2.45 GHz of the size that the held .ac gives at
-50 dBm (gm T v_in, 14.9 uA at tt) drives sec_p and sec_n, and the tail's
current reaches the switches through a feed choke of two coupled 1 uH halves,
open to the differential RF (about 61 kohm), which leaves each side the
secondary's own 0.45 nH of common-mode inductance to ct. A second run with a
20 uA current at 5 MHz into the mix nodes gives the load, the IF gain and
the gate swing. The LNA's transconductance, the transformer's transfer and
the compression stay from the runs with the quad held.

| corner | c, front run | c, core alone | Z_L front (ohm) | Z_L core alone (ohm) | cg_error_db, front run | cg_error_db, core alone |
|---|---|---|---|---|---|---|
| tt | 0.653 | 0.602 | 1195 | 1362 | 0.014 | 0.418 |
| ss_hot | 0.648 | 0.601 | 1369 | 1575 | 0.028 | 0.552 |
| ss_cold | 0.638 | 0.607 | 1391 | 1501 | 0.047 | 0.236 |
| ff_cold | 0.652 | 0.610 | 978 | 1149 | 0.052 | 0.790 |

Both columns come from `signoff sim signoff/promixcal.toml model` at each
corner on 2026-12-20, extracted core. The core alone commutes at 0.95 of
2/pi at every corner, as switches that take a finite time to change over
should, and the bench costs 227 to 289 CPU seconds a corner, no more than
before.

The model now lies 0.24 to 0.79 dB above the chain, inside the
specification's 1 dB. Two effects of the secondary are missing from the core
alone, with opposite signs:

- The load reads 0.7 to 1.4 dB higher. In the chain, IF current at the mix
  nodes also flows back through the commutating switches into the secondary
  at the LO plus and minus the IF, where the feed choke is open.
- The conversion is 0.4 to 0.7 dB lower. In the chain, the secondary's tank
  supplies current to the quad while the switches change over, and its image
  and third-harmonic currents convert to the IF as well.

Combining the front's load and IF gain with the core alone's factor, from
the figures of both runs and not as a bench run, puts the model 0.39 to
0.71 dB below the chain, so no single block figure accounts for the whole
difference. The 0.79 dB at ff_cold is the margin to watch.
