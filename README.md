# promixcal

promixcal is a 2.45 GHz receive front end on SKY130 1.8 V devices for a radar
motion sensor. A cascode LNA drives the primary of a transformer, and the
centre-tapped secondary drives an NMOS switching quad directly, so the mixer
has no RF transconductor pair. The quad's resistive loads feed a degenerated
IF amplifier with a differential output at 5 MHz. After enable, a
successive-approximation search through a StrongARM comparator sets a signed
7-bit current DAC at the quad loads, which removes the IF offset.

```
 50 ohm ── Lg (off chip) ── rf_in ── LNA (M1, cascode, Ls) ── lna_out
                                                                │ primary
                                         transformer (Q 8) ════╡
                              sec_p ───────────┬─────────── sec_n
                                               ct ── tail (1.0 mA)
 lo_p, lo_n ── C_LO ──> quad gates (bias vlo from a replica switch)
 quad drains mix_p, mix_n ── R_L, C_F, trim DAC ──> IF amplifier ──> if_p, if_n
                                                                 └──> comparator ──> cmp
 clk, en, bias_ready, cmp ──> SAR logic ──> trim[6:0], cmp_en, done
 bias (weak-inversion beta multiplier) ──> ib_lna, ib_tail, ib_if, ib_dac, ib_lo, bias_ready
```

## Results

All figures come from schematic simulation with junction areas and estimated
wire loads, since no block is drawn yet. They are from the sign-off run that CI
made on 2026-12-20 (`signoff run signoff/promixcal.toml`, ending SIGNOFF
OPEN), at the corner of each column. The corners are the specification's: tt
(1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold
(1.98 V, -40 C), with the passives following the transistors.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain, -50 dBm (dB) | at least 14 | 23.20 | 23.64 | 24.51 | 24.39 |
| gain drop at -30 dBm (dB) | printed | 0.035 | 0.043 | 0.058 | 0.067 |
| LNA noise figure, worst in band (dB) | at most 5 | 3.09 | 4.28 | 2.82 | 1.89 |
| S11, worst in band (dB) | at most -8 (stretch -10) | -24.6 | -16.1 | -18.0 | -10.2 |
| trim step (mV) | at most 3 | 2.10 | 2.39 | 1.79 | 1.72 |
| trim range, positive and negative (mV) | at least 90 | 133.1 | 150.8 | 113.7 | 109.0 |
| offset before trim (mV) | printed | 0.0004 | 0.0010 | 0.0005 | 0.0004 |
| offset after trim, planted offset of each sign (mV) | at most 6 | 0.72 | 1.17 | 0.92 | 0.97 |
| calibration time from en (us) | at most 1.2 | 0.890 | 0.893 | 0.890 | 0.890 |
| supply current after calibration (mA) | at most 10.5 at tt | 7.10 | | | |
| bias start-up after 1 us and 100 us ramps (us) | at most 2 | 0 | 0 | 0 | 0 |
| supply at which bias_ready rises, 100 us ramp (V) | at most 1.6 | 1.481 | 1.502 | 1.488 | 1.468 |
| offset after a search started during the ramp, LO off (mV) | at most 6 | 1.00 | 1.21 | 0.85 | 0.86 |
| whole circuit: ramp, calibration, then conversion gain (dB) | at least 14 at tt | 23.31 | | | |

The offset before trim is near zero because the corner runs carry no
mismatch. The calibration benches therefore plant an offset of about 50 mV
of either sign with unequal kit resistors at the IF outputs (40 to 60 mV over
the corners), and the search removes it to the figures above. The mismatch
run, the model's agreement and its input compression point (a stretch row),
and the extracted core are still open (see Open items).

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for the analog blocks and the logic |
| rf_in | in | RF pad, fed from 50 ohm through the off-chip gate inductor Lg (6.3 nH, Q 30) |
| lo_p, lo_n | in | differential LO, -2 dBm available per side from 50 ohm |
| if_p, if_n | out | differential IF, load 10 kohm and 1 pF |
| clk | in | 20 MHz calibration clock |
| en | in | asynchronous enable. Low resets the logic and holds trim code 0 |
| done | out | calibration finished, trim held until en falls |

## Blocks

Each block is one hand-written subcircuit in `circuits/`. The drawn core
(`core.spice`) holds the quad, tail, trim DAC, IF amplifier and comparator.
`frontend.spice` adds the LNA, transformer and bias, and `promixcal.spice`
adds the search logic, which runs in Icarus through ngspice's d_cosim.

| block | file | design |
|---|---|---|
| LNA | `lna.spice` | nfet_01v8 M1 and cascode of 150 um at L 0.15, 4.5 mA, Ls 1.15 nH (Q 8) on chip, Cex 0.5 pF, Cin 5 pF, primary tuned by a 2 pF MIM |
| transformer | `transformer.spice` | lumped: primary 1.2 nH, secondary halves 1.5 nH, k 0.6 to the primary and 0.7 between the halves, Q 8 at 2.45 GHz |
| quad | `quad.spice` | four 20/0.15 um switches, C_LO 0.97 pF, gate bias from a replica switch, R_L 700 ohm, C_F 2 pF |
| tail | `tail.spice` | cascode sink of 1.0 mA from 20 uA, 100 unit copies |
| trim DAC | `trimdac.spice` | seven cells of 2^k copies of a W 1 L 12 unit (about 1.07 uA), steering pairs, half-step cell while cmp_en is high |
| IF amplifier | `ifamp.spice` | 320/0.15 um pair, R_S and R_D built from one 227 ohm unit, 0.8 mA a side, gain 1.6 |
| comparator | `comparator.spice` | StrongARM, 400/0.5 um input pair, 20/0.5 um latch pairs, NAND SR latch, clock gate from clk and cmp_en |
| bias | `bias.spice` | beta multiplier in weak inversion with a res_high_po resistor, start-up, PMOS outputs, bias_ready with a supply trip point |
| SAR logic | `rtl/sar.sv` | two-flop reset synchroniser on en and bias_ready, one settle cycle, seven trials of two cycles |

The trim code is two's complement. Cell k steers its current to mix_p when
bit k is set (bit 6 the other way), so the differential current is
(2 trim + 1) I_u and the common-mode current is constant. A higher code lowers
v(if_p) - v(if_n). While cmp_en is high the half-step cell adds one unit to
mix_n, so each decision is taken half a step from the code under trial and the
search keeps the nearest code.

### Calibration sequence

| phase | cycles at 20 MHz | ends by (from en) |
|---|---|---|
| en asynchronous, two synchroniser flops | up to 3 | 150 ns |
| settle: cmp_en and the half-step cell on | 1 | 200 ns |
| seven trials: code at one edge, decision at the next, read at the third | 14 | 900 ns |

## Design notes

- The transformer primary is tuned by 2 pF to a peak near 3.05 GHz, so the
  band sits on its rising skirt. Tuned at 2.45 GHz, the chain had too much
  gain, and lowering it cost noise figure. On the skirt a high MIM corner
  makes up for slow devices, and the gain spreads by less than 1.5 dB.
- clk enters the drawn core, for the comparator's clock gate.
- The trim DAC's unit is ib_dac/7 (about 1.07 uA), which puts the step at
  2.1 mV at tt and the range at 109 mV or more at every corner.
- The comparator draws about 74 uA while it is clocked, during calibration
  only. Its input pair is sized by the offset budget, 0.43 mV sigma by hand.
  A one-off block run outside CI (20 fixed-seed mismatch samples of the
  comparator alone, 2026-12-20, tt) gave 0.42 mV.
- bias_ready rises about 1 us after the reference has settled, the PMOS
  mirrors have headroom and the supply has passed a trip point, which CI's
  startup runs put at 1.47 to 1.50 V. An enable held high through a slow
  ramp therefore starts the search on a working IF chain.
- Every design failure met on the way has a short note in `doc/failures/`,
  and `doc/design_review.rst` lists the review findings with the runs that
  cover them.

## Using it

Two commands do all the set-up on a fresh machine, each installing what it
needs first:

```
make main     # the whole circuit at the typical corner, printing its figures
make test     # the project's own tests, then signoff run on signoff/promixcal.toml
```

The project needs the sign-off command `signoff`, which comes with the
machine and judges every row of the specification over the corners. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints.

It also needs ngspice 45 with d_cosim and its Icarus library, Icarus Verilog,
and Python 3 with NumPy and pytest (`requirements.txt`). `make plots` adds
matplotlib (`requirements-plots.txt`).

| path | holds |
|---|---|
| `circuits/` | the subcircuits, one block a file |
| `rtl/sar.sv` | the search logic |
| `benches/` | plain ngspice decks, one a bench, and `fixtures.spice` (sources and load) |
| `promixcal/measure.py` | Fourier at 5 MHz, settle detection and trim step extraction for the benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | design review and the notes on design failures |

## Open items

Everything not yet built or met stands in `signoff/pending`, with its reason.
The Python model, the mismatch run, the logic's bench, reset test and
OpenROAD flow, and the drawn core come next.

## Plots

`doc/calibration.png` shows the differential IF output of cal and cal_neg at
the four corners from en, and `doc/trim.png` the trim bench's code sequence.
Both are generated by `promixcal/plots.py` (`make plots`) from the run folders
of CI's sign-off run of 2026-12-20 (schematic).

![calibration](doc/calibration.png)

## Run time

In CI's run of 2026-12-20 on 8 cores, `.ci/run` took 1283 s of wall time,
of which `signoff run` spent 1074 s on the rows and 194 s on the planted
fault. Every ngspice run uses one thread. The whole-circuit run (whole, tt)
is the longest at 805 s on one thread: 4.2 us of transient with the 2.445 GHz LO at a 20 ps
step and the logic in d_cosim. The other transients take 3 to 6 minutes each
(cal and cal_neg 4 to 6, conv with its two tone levels about 5, the 100 us
startup ramp 3 to 4, trim about 3), and the planted fault reruns trim at the
four corners. All runs add up to about 110 CPU minutes.
