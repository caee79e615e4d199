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

RESULTS_TABLE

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
and Python 3 with NumPy and pytest (`requirements.txt`).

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

RUNTIME_NOTES
