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

The figures below come from CI's run of 2026-12-20 on a clean clone of
commit 7465ede (`.ci/run`, which calls `make test`: `signoff run` on
`signoff/core.toml`, `signoff/promixcal.toml` and `signoff/crossings.toml`,
each ending SIGNOFF PASS). The rows that were already met before the model
and the logic were added have the same figures as the earlier CI run of that
day on commit 108816e. In every bench the core (quad, tail, trim DAC, IF amplifier,
comparator) is the reduction of Magic's extraction of the drawn core
(extracted); the LNA, transformer and bias are not drawn and run from their
schematics, which is why `signoff` marks each row "met on the schematic".
The corners are the specification's: tt (1.8 V, 27 C), ss_hot (1.62 V,
85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the
passives following the transistors.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain, -50 dBm (dB) | at least 14 | 25.26 | 26.68 | 26.51 | 25.31 |
| LNA noise figure, worst in band (dB) | at most 5 | 2.85 | 3.94 | 2.78 | 1.85 |
| S11, worst in band (dB) | at most -8 (stretch -10) | -23.8 | -17.2 | -16.7 | -11.3 |
| trim step (mV) | at most 3 | 2.03 | 2.45 | 1.74 | 1.63 |
| trim range, positive and negative (mV) | at least 90 | 128.9 | 154.7 | 110.5 | 103.6 |
| offset before trim, no mismatch (mV) | printed | 0.004 | 0.010 | 0.008 | 0.001 |
| offset after trim, planted negative offset (mV) | at most 6 | 1.29 | 0.29 | 0.20 | 0.41 |
| offset after trim, planted positive offset (mV) | at most 6 | 1.29 | 0.31 | 0.22 | 0.41 |
| calibration time from en, worse sign (us) | at most 1.2 | 0.8914 | 0.8896 | 0.8875 | 0.8902 |
| supply current after calibration (mA) | at most 10.5 at tt | 7.74 | | | |
| bias start-up after the 1 us ramp (us); 0 after the 100 us ramp | at most 2 | 0.21 | 0.39 | 0.62 | 0.06 |
| supply at which bias_ready rises, 100 us ramp (V) | at most 1.6 | 1.478 | 1.500 | 1.485 | 1.464 |
| offset after a search started during the ramp, LO off (mV) | at most 6 | 0.95 | 1.20 | 0.81 | 0.81 |
| comparator decision, 0.5 mV after the other sign (ns) | at most 24 (project) | 10.9 | 17.3 | 16.4 | 7.9 |
| whole circuit: ramp, calibration, then conversion gain (dB) | at least 14 at tt | 25.42 | | | |
| core alone: trim step behind the secondary, LO off (mV) | at most 3 (project) | 1.91 | 2.39 | 1.63 | 1.61 |

The offset before trim is near zero because the corner runs carry no
mismatch. The calibration benches therefore plant an offset of about 50 mV
of either sign with unequal kit resistors at the IF outputs, and the search
removes it to the figures above. The last row is `signoff/core.toml`'s,
with the core's DRC, LVS and its two planted faults (see The drawn core).

### Model

`promixcal/model.py` is the behavioural model: one function a stage, the
LNA's transconductance into the primary at a matched input, the
transformer's transfer into the quad, the quad's commutation, its loads, the
IF amplifier into its load, compression and noise. The model bench
(`promixcal/model_bench.py`, one ngspice session a corner) takes the LNA and
transformer figures and the RF compression from runs with the quad held in
each LO state, the commutation factor, the loads and the IF gain from a run
of the core alone driven by an RF current with the LO running, and the IF
amplifier's static curve from a slow sweep. It then runs the chain as conv
does at -50 and -30 dBm to compare.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain, model (dB) | at least 14 (project) | 25.68 | 27.23 | 26.74 | 26.10 |
| model minus chain, -50 dBm (dB) | at most 1 | 0.42 | 0.55 | 0.24 | 0.79 |
| input 1 dB compression, model (dBm) | at least -30 (stretch) | -19.4 | -18.8 | -22.5 | -22.4 |
| LNA transconductance (mS) | | 199.0 | 221.5 | 217.6 | 196.6 |
| transformer transfer, quad current over primary current | | 0.0748 | 0.0676 | 0.0692 | 0.0915 |
| commutation factor (2/pi = 0.637 for a square wave) | | 0.602 | 0.601 | 0.607 | 0.610 |
| load of the mix nodes at 5 MHz (ohm) | | 1362 | 1575 | 1501 | 1149 |
| IF amplifier gain into its load | | 1.573 | 1.623 | 1.586 | 1.601 |

The model lies above the chain at every corner, because the core alone
misses what the secondary does while the switches change over
(`doc/failures/model-quad-current-drive.md`). Its noise figure of the whole
chain, 16.2 to 20.0 dB single sideband, is an estimate from .noise with the
quad held in each LO state, since ngspice has no periodic noise analysis; at
tt it is set mostly by the held switches' 1/f noise at 5 MHz, which
commutating switches pass only about half the time, and the noise that the
switches add as they change over is missing from it. An own row holds the
model's gain to the specification's conversion-gain limit, so that a block
fault which moves the model's stages fails a row of the model (see Planted
faults).

### Logic

| bench | does | figures |
|---|---|---|
| sar_bench | `benches/sar_bench.sv` in Icarus: the search around a behavioural offset, DAC and comparator, 389 cases (offsets over the range and beyond, unequal and non-monotonic bit weights, comparator offset and seeded noise, en and bias_ready dropping at every edge, bias_ready late), every code kept at least once, the sequence checked at every edge | failures 0, cases 389 |
| sar_reset | `benches/sar_reset.sv`: en high, bias_ready low and every input unknown at first, then searches, a bias_ready drop and a second enable, outputs sampled every 7 ns from 1 ns after the reset acts | unknown outputs 0 over 1253 checks |
| sar_flow | `rtl/sar.sv` through the kit's stock OpenROAD flow on sky130hd (`flow/`, `promixcal/sar_flow.py`), 50 ns clock, slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, 5 % derate, timed routed with its parasitics | setup slack 2.34 ns (slow), hold slack 0.098 ns (fast), 0 routing and antenna violations, 53.3 uW at 20 MHz (fast library) |

### Planted faults

| fault | where | caught by |
|---|---|---|
| `tests/faults/dac_mix_via.patch` | layout: a missing via in the DAC array | LVS of `signoff/core.toml` |
| `tests/faults/trim_cell_count.patch` | circuit: a wrong cell count in the trim DAC's schematic | LVS of `signoff/core.toml` |
| `tests/faults/secondary_winding.patch` | circuit: one half of the transformer's secondary wound the other way | model_conversion_gain, the model's own gain |
| `tests/faults/sar_sign_bit.patch` | logic: the trim's sign bit not inverted | logic_bench |

### Mismatch

Over 30 fixed mismatch seeds at tt, model_offset takes each die in one
ngspice session on the extracted core: the DAC's bit weights and the step
by .op with the LO off, scaled by the slope of a second LO run (the step
with the LO running is 1.06 times that by .op at tt); the offset before trim
from a 100 ns LO transient; the comparator's offset from ramps of both
directions with its inputs forced; and the noise at the decision as an
estimate from .noise. The search of `rtl/sar.sv`, written again in
`promixcal/model.py`, then runs on those figures with each visited code's
output from an .op at that code.

| row | limit | over the 30 seeds |
|---|---|---|
| offset after trim (mV) | at most 6 | worst 3.52 (seed 29, comparator offset 1.49 mV), least 0.03 |
| comparator offset, sigma (mV) | at most 0.55 (project) | 0.43 |
| trim range left beyond the offset before trim (mV) | at least 0 (project) | at least 106.8 |
| LNA current, sigma over mean, lna_bias (project) | at most 0.05 | 0.040 |

The DAC's superposition error at the extreme codes is 0.05 to 0.11 of a step
over the seeds, the offset before trim -24.3 to 16.3 mV, the step with the
LO running 1.91 to 2.34 mV and the noise estimate 0.43 to 0.47 mV rms.
`make mismatch-100` takes the same bench over 100 seeds (`doc/records.md`):
the worst offset after trim is still 3.52 mV at seed 29, none is over
6 mV, and the comparator offset's sigma is 0.36 mV. Its first run stopped
at seed 71, whose comparator threshold lay outside the fine ramp; the ramp
was widened (`doc/failures/comparator-ramp-window.md`) before the run
recorded there and the CI run above.

`make mismatch-codes` runs the transistor calibration (cal_die) on five of
the same seeds and compares the kept code with the model's
(`doc/mismatch_codes.md`, runs of 2026-12-20). cal_die's transient carries
no device noise, so it is matched against the model's search without the
noise draw: four of five seeds keep the same code, and on the fifth (seed 3)
the two codes are neighbours that leave 1.00 and 0.92 mV, both near half a
step. The noise draw moves the model's code by one on two of the five seeds.

### Crossed corners

`make crossings` ran every bench once, outside CI, at nine crossings that the
specification's ranges allow (slow transistors cold and hot with low
passives, fast transistors cold at 1.98 V with high passives and hot at
1.62 V with either, fs and sf at both temperature ends against the
passives), with the core extracted. Every row held: noise figure at most
3.79 dB (ff_hot_high), S11 at most -14.6 dB, conversion gain 21.0 to
28.4 dB, trim step at most 2.47 mV with ranges of at least 102 mV, offset
after trim at most 0.93 mV, comparator decision at most 17.3 ns. The table is
`doc/crossings.md`. CI keeps four rows of `signoff/crossings.toml`: the noise
figure, S11 and the comparator's decision time at all nine crossings, and
the offset after trim at fs, 85 C, 1.62 V with low passives (0.41 mV against
the project's 1.25 mV), where comparator kickback once kept the neighbour
code.

### Start-up current

startup prints the peak supply current of each ramp. On the 1 us ramp it
peaks at 8.76 mA at tt, 8.21 at ss_hot, 5.96 at ss_cold and 9.81 at ff_cold
(7.68, 7.94, 5.62 and 8.26 mA on the 100 us ramp), against 7.74 mA settled
at tt; over the crossings it reaches 10.6 mA at the hot corners. The
specification sets no limit on it. At tt the peak falls at 2.33 us, during
the calibration that bias_ready starts, not at the end of the ramp. A copy
of startup at tt on the 1 us ramp with three added measures (one run,
2026-12-20, extracted core) found both IF outputs at 1.17 V or more from the
end of the ramp on, where the first landing's bias overshoot pulled them to
about 0.15 V for about 100 ns.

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
| LNA | `lna.spice` | nfet_01v8 M1 and cascode of 150 um at L 0.15, 4.5 mA from a replica of two of M1's 5 um fingers at its current density, Ls 1.15 nH (Q 8) on chip, Cex 0.5 pF, Cin 5 pF, primary tuned by a 2.4 pF MIM |
| transformer | `transformer.spice` | lumped: primary 1.2 nH, secondary halves 1.5 nH, k 0.6 to the primary and 0.7 between the halves, Q 8 at 2.45 GHz |
| quad | `quad.spice` | four 20/0.15 um switches, C_LO 0.97 pF, gate bias from a replica switch, R_L 700 ohm a side as two res_high_po strips (w 2.85, l 11.02) in parallel, C_F two anti-parallel 1 pF MIMs |
| tail | `tail.spice` | cascode sink of 1.0 mA from 20 uA, 100 unit copies |
| trim DAC | `trimdac.spice` | seven cells of 2^k copies of a W 1 L 12 unit (about 1.07 uA), steering pairs, half-step cell while cmp_en is high |
| IF amplifier | `ifamp.spice` | 320/0.15 um pair, R_S and R_D built from one 227 ohm unit, 0.8 mA a side, gain 1.6 |
| comparator | `comparator.spice` | StrongARM, 400/0.5 um input pair, 20/0.5 um latch pairs, a W 0.5 tail that limits its kickback, NAND SR latch, clock gate from clk and cmp_en |
| core | `core.spice` | the five blocks above, and a 1.8 pF MIM from each IF output to vss that holds the comparator's kickback |
| bias | `bias.spice` | beta multiplier in weak inversion (10 uA) with a res_high_po resistor, start-up, PMOS outputs on a gate line filtered by about 20 kohm, bias_ready with a supply trip point |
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

## The drawn core

`layout/core.py` draws the core with klayout.db into `build/gds/core.gds`
(`make layout`; no GDS is committed), one file a block under `layout/`: quad
with R_L, C_LO and C_F at the north-west, tail and trim DAC array along the
south, IF amplifier in the middle and the comparator at the IF outputs on the
east edge, with a vss rail along the south channel and vdd along the north.
It measures 266 by 181.7 um, 48,324 um2, which is over the plan's budget of
0.03 mm2 (see Open items). `signoff/core.toml` (kind analog) signs it off on
its own: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match
against `circuits/core.spice`, the reduced extraction through its
`extracted` key, the core's trim step behind the secondary's source
impedance at the four corners, and two planted faults, a missing via in the
DAC array and a wrong cell count in the schematic, both caught by LVS (CI's
run: SIGNOFF PASS).

Magic's capacitance-only extraction finds 991 devices. `promixcal/reduce.py`
merges parallel transistors of equal size and nets into one instance with m
and mult set to their count, keeps every capacitor, and leaves resistors and
MIMs one a line, which gives 154 devices; every bench simulates that netlist
(`make extracted`).

![core layout](doc/core_layout.png)

## Design notes

- The transformer primary is tuned by 2.4 pF to a peak above the band, so
  the band sits on its rising skirt. Tuned at 2.45 GHz, the chain had too
  much gain, and lowering it cost noise figure. On the skirt a high MIM corner
  makes up for slow devices; the crossings show the case where it does not
  (slow transistors with low passives), and the gain there is still 23.3 dB
  or more with the noise figure at most 3.44 dB.
- clk enters the drawn core, for the comparator's clock gate.
- The trim DAC's unit is ib_dac/7 (about 1.07 uA), which puts the step at
  2.03 mV at tt and the range at 102 mV or more at every corner and crossing.
- In cal at tt the search leaves 1.29 mV with a 2.03 mV step, where
  half-step centring would leave at most half a step: the kept code is the
  neighbour of the nearest. While the comparator is clocked, the IF outputs
  carry about 0.5 mV of differential ripple and a shift of about 0.33 mV, so
  that when done rises they move by 1.35 mV instead of the half step's
  1.02 mV. Both come from the bench's planted offset: its unequal loads
  (11.7 and 90 kohm) turn the comparator's common-mode kick into a
  differential one. cal_die at tt without mismatch, whose IF loads are equal,
  showed ripple under 0.05 mV and a shift of 1.00 mV at done (one run,
  2026-12-20, extracted core). The 1.8 pF capacitors at the IF outputs and
  the weaker tail hold the error to this size
  (`doc/failures/comparator-kickback.md`), and the 6 mV limit holds with room.
- The comparator's input pair is sized by the offset budget, 0.43 mV sigma by
  hand, and model_offset measures 0.43 mV over 30 seeds. Its current while
  clocked (74 uA before the tail was weakened) has not been measured since.
- bias_ready rises about 1 us after the reference has settled, the PMOS
  mirrors have headroom and the supply has passed a trip point, which the
  startup runs put at 1.46 to 1.50 V. An enable held high through a slow
  ramp therefore starts the search on a working IF chain.
- Every design failure met on the way has a short note in `doc/failures/`,
  and `doc/design_review.rst` lists the review findings with the runs that
  cover them.

## Using it

Two commands do all the set-up on a fresh machine, each installing what it
needs first:

```
make main     # the whole circuit at the typical corner, printing its figures
make test     # the project's own tests, then signoff run on the three configurations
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
| `layout/` | the drawn core, one klayout.db script a block, and `picture.py` for its PNG |
| `benches/` | plain ngspice decks, one a bench, and `fixtures.spice` (sources and load) |
| `flow/` | the logic's configuration and constraints for the kit's OpenROAD flow |
| `promixcal/` | `measure.py` (Fourier at 5 MHz, settling, trim steps), `reduce.py` (the extraction's reduction), `model.py` (the behavioural model: gain, compression, noise, offset and the search), `model_bench.py` and `model_offset.py` (its command benches), `sar_flow.py` (the flow's run and reports), `spice.py` (ngspice sessions), the records' tables `crossings.py`, `compare_codes.py` and `records.py`, and `plots.py` |
| `signoff/` | the configurations (`core.toml`, `promixcal.toml`, `crossings.toml`), the locked limits and the pending list |
| `tests/` | tests of the Python code, their small inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, the tables of the longer records, the notes on design failures, plots |

Outside CI, `make crossings` reruns the crossed corners into
`doc/crossings.md` and `make mismatch-codes` the kept-code comparison into
`doc/mismatch_codes.md`. `make records` runs `make band` (gain over 2.40 to
2.50 GHz at every corner, with S11 and the noise figure), `make compression`
(the chain from -50 to -10 dBm at tt, with the model beside it), `make
transfer` (trim at every corner) and `make mismatch-100` (model_offset over
100 seeds), and tables them in `doc/records.md`.

## Open items

`signoff/pending` is empty: every row of the specification is built and
met, and all four planted faults are caught. Beyond the specification's
rows, the drawn core is 61 % over the plan's 0.03 mm2 area budget. The
blocks' own boxes add up to 30,100 um2 (trim DAC array 10,900, quad with
R_L, C_LO and C_F 7,600, comparator 4,900, IF amplifier 4,300, tail 2,400,
read from the GDS) and the two kickback capacitors to about 1,900 more, so
closer placement alone cannot meet the budget; the DAC array's size follows
from its W 1 L 12 unit, chosen for matching. The LNA, transformer and bias
are not drawn. The model's agreement is 0.79 dB at ff_cold against the
specification's 1 dB, the least margin of any binding row.

## Datasheet and plots

`doc/datasheet.md` is the IP's datasheet. Its curves are made by
`promixcal/plots.py` (`make plots`, which needs matplotlib): `doc/band.png`
(gain, noise figure and S11 over the band), `doc/compression.png` (the
model's curve with the chain's points), `doc/trim.png` (the trim transfer)
and `doc/offsets.png` (offsets over 100 dies) from the records of
2026-12-20 in `doc/records.md`, and `doc/calibration.png` (cal and cal_neg
at the four corners) from the folders of the CI run named under Results.
`doc/core_layout.png` is drawn from the GDS by `layout/picture.py`.

![calibration](doc/calibration.png)

## Run time

CI's run of 2026-12-20 on commit 7465ede, on this machine's 8 cores
(`.ci/run` on a clean clone, empty HOME, `/usr/bin/time` around it), took
2321 s of wall time and 122 CPU minutes in all (7180 s user, 124 s system),
install and unit tests included, against the plan's 180. Every ngspice run
uses one thread, and `make` runs at most four at once (two on a 2-core
machine, where the same CPU time would take about 65 minutes of wall time;
that is an estimate, as no 2-core run was made). The minutes of each bench
below are the sums of its runs' times in that CI run, from their folders'
file times, with the core extracted:

| configuration | bench | runs | minutes | longest run (s) |
|---|---|---|---|---|
| core | DRC, LVS, extraction | 3 | 0.5 | 14 |
| core | core_trim | 4 | 0.9 | 18 |
| core | planted faults (LVS each) | 2 | 0.2 | 6 |
| promixcal | lna_sp, lna_noise | 8 | 0.2 | 2 |
| promixcal | trim | 4 | 7.6 | 119 |
| promixcal | conv | 4 | 6.6 | 107 |
| promixcal | cal | 4 | 9.0 | 151 |
| promixcal | cal_neg | 4 | 12.4 | 213 |
| promixcal | startup (two ramps) | 8 | 15.9 | 242 |
| promixcal | comparator | 4 | 0.8 | 14 |
| promixcal | lna_bias (30 seeds) | 30 | 0.9 | 2 |
| promixcal | model_offset (30 seeds) | 30 | 19.9 | 55 |
| promixcal | model | 4 | 14.6 | 224 |
| promixcal | whole | 1 | 9.8 | 587 |
| promixcal | sar_bench, sar_reset | 2 | 0.0 | 1 |
| promixcal | sar_flow (two cores) | 1 | 1.6 | 94 |
| promixcal | planted faults (model at four corners, sar_bench) | 5 | 17.4 | 264 |
| crossings | lna_sp, lna_noise | 18 | 0.5 | 2 |
| crossings | comparator | 9 | 1.4 | 11 |
| crossings | cal (fs_hot_low) | 1 | 3.0 | 178 |

The whole-circuit run is the longest: 3.4 us of transient (the 1 us ramp,
calibration, then 300 ns of the tone) with the 2.445 GHz LO at a 20 ps step
and the logic in d_cosim. The sar_flow run's minutes are wall time; the flow
used 102 s of user time on its two cores when it was run alone.
The records kept outside CI took, on the same day: `make crossings` 91 CPU
minutes (63 runs, 31 minutes of wall time at three at once), `make
mismatch-codes` 18 minutes on one thread (five cal_die dies, then five
model_offset dies). The records of `doc/records.md`, summed from their run
folders' file times while two or three ran at once beside other work: `make
mismatch-100` 78.6 minutes (100 dies), `make band` 35.2 (20 conv runs and
eight short ones), `make compression` 25.1 (11 conv runs and the model at
tt) and `make transfer` 9.1.
