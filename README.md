# promixcal

promixcal is a 2.45 GHz receive front end on SKY130 1.8 V devices for a radar
motion sensor. A cascode LNA drives the primary of a transformer, and the
centre-tapped secondary drives an NMOS switching quad directly, so the mixer
has no RF transconductor pair. The quad's resistive loads feed a degenerated
IF amplifier with a differential output at 5 MHz. After enable, a
successive-approximation search through a StrongARM comparator sets a signed
7-bit current DAC at the quad loads, which removes the IF offset. rf_in,
lo_p and lo_n are pads of the IP with dual ESD diodes, and 100 pF of
decoupling sits beside the LNA and the primary.

```
 50 ohm ── Lg 8.35 nH (board) ── bondwire ── rf_in pad (ESD, Cin) ── LNA (M1, cascode, Ls) ── lna_out
                                                                                  │ primary
                                                           transformer (Q 8) ════╡
                                                sec_p ───────────┬─────────── sec_n
                                                                 ct ── tail (1.0 mA)
 lo_p, lo_n ── bondwires ── pads (0.2 pF shunt) ── C_LO ──> quad gates (bias vlo from a replica switch)
 quad drains mix_p, mix_n ── R_L, C_F, trim DAC ──> IF amplifier ──> if_p, if_n
                                                                 └──> comparator ──> cmp
 clk, en, bias_ready, cmp ──> SAR logic ──> trim[6:0], cmp_en, done
 bias (weak-inversion beta multiplier) ──> ib_lna, ib_tail, ib_if, ib_dac, ib_lo, bias_ready
 vdd, vss ── three bondwires each ── 50 pF + 50 pF (damped) beside the LNA
```

## Results

The figures below come from CI's run of 2026-12-21 on a clean clone of
commit bb36b45, held to two cores (`.ci/run`, which calls `make test`:
`signoff run` on `signoff/core.toml`, `signoff/lna.toml`,
`signoff/lo_pads.toml`, `signoff/promixcal.toml` and `signoff/crossings.toml`,
each ending SIGNOFF PASS; see Run time). In every
bench the LNA and the core are extracted: each is the reduction of Magic's
extraction of its drawn layout. Ls, Lg, the transformer and the package are
lumped, since Magic extracts no inductance, and the bias runs from its
schematic, as it is not drawn; `signoff` therefore marks each front-end row
"met on the schematic". Every bench mounts the IP in the package of
`benches/fixtures.spice` (100 fF pad on rf_in, one 1 nH, 0.1 ohm bondwire on
rf_in, lo_p and lo_n, three on vdd and three on vss), with its sources and
loads on the board side. The corners are the specification's: tt (1.8 V,
27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V,
-40 C), with the passives following the transistors.

| row | limit | tt | ss_hot | ss_cold | ff_cold | extracted |
|---|---|---|---|---|---|---|
| conversion gain, -50 dBm (dB) | at least 14 | 24.84 | 23.57 | 23.72 | 25.90 | LNA, core |
| LNA noise figure, worst in band (dB) | at most 5 | 2.51 | 3.31 | 2.34 | 1.70 | LNA, core |
| S11, worst in band (dB) | at most -8 (stretch -10) | -12.87 | -11.07 | -11.44 | -11.09 | LNA, core |
| trim step (mV) | at most 3 | 2.06 | 2.34 | 1.73 | 1.68 | LNA, core |
| trim range, positive and negative (mV) | at least 90 | 130.4 | 148.1 | 109.2 | 106.5 | LNA, core |
| offset before trim, no mismatch (mV) | printed | 0.011 | 0.001 | 0.007 | 0.016 | LNA, core |
| offset after trim, planted negative offset (mV) | at most 6 | 0.70 | 1.40 | 0.36 | 0.33 | LNA, core |
| offset after trim, planted positive offset (mV) | at most 6 | 0.68 | 1.40 | 0.35 | 0.30 | LNA, core |
| calibration time from en, worse sign (us) | at most 1.2 | 0.8914 | 0.8890 | 0.8875 | 0.8875 | LNA, core |
| supply current after calibration, LO drive and pulls excluded (mA) | at most 10.5 at tt | 7.65 |  |  |  | LNA, core |
| bias start-up after the 1 us ramp (us); 0 after the 100 us ramp | at most 2 | 0.21 | 0.38 | 0.61 | 0.06 | LNA, core |
| supply at which bias_ready rises, 100 us ramp (V) | at most 1.6 (project) | 1.478 | 1.500 | 1.485 | 1.464 | LNA, core |
| offset after a search started during the 1 us or 100 us ramp, LO off, -45 uA planted, worse ramp (mV) | at most 6 (project) | 0.99 | 0.45 | 0.91 | 0.22 | LNA, core |
| offset after a search started during a 10 ns ramp, LO running, -45 uA planted, worst of four ramp starts (mV) | at most 6 (project) | 0.99 | 0.45 | 0.75 | 0.24 | LNA, core |
| comparator decision, 0.5 mV after the other sign, IF amplifier driving (ns) | at most 24 (project) | 10.9 | 17.4 | 16.4 | 7.7 | LNA, core |
| LNA with its package, least mu over 0.1 to 20 GHz | at least 1 (project) | 1.256 | 1.256 | 1.256 | 1.254 | LNA, core |
| whole circuit: ramp, calibration, then conversion gain (dB) | at least 14 at tt | 24.67 |  |  |  | LNA, core |
| model minus chain, -50 dBm (dB) | at most 1 | 0.13 | 0.11 | 0.02 | 0.25 | LNA, core |
| model's own conversion gain (dB) | at least 14 (project) | 24.71 | 23.46 | 23.70 | 25.64 | LNA, core |
| core alone: trim step behind the secondary, LO off (mV) | at most 3 (project) | 1.91 | 2.39 | 1.63 | 1.61 | core |
| LNA alone: S11 with pad, package, Ls and Lg (dB) | at most -8 (project) | -12.95 | -11.13 | -11.49 | -11.23 | LNA |
| LO pads: loss of LO amplitude at the quad gates that the pad diodes cause (dB) | at most 1 (project) | -0.017 | 0.004 | 0.002 | -0.033 | LO pads, core |

The offset before trim is near zero because the corner runs carry no
mismatch. The calibration benches therefore plant an offset of about 50 mV
of either sign with unequal kit resistors at the IF outputs, and the search
removes it to the figures above. The supply current leaves out the current
into those resistors, which the bench reads apart (0.127 mA at tt). The
two ramp rows plant instead a DC current of -45 uA between the quad's load
nodes; ramp_cal keeps codes -42 to -58 against it. The
last three rows are those of `signoff/core.toml`, `signoff/lna.toml` and
`signoff/lo_pads.toml`, each on its block alone.

### Match, noise and gain with the package

The LNA was retuned for the pad, the ESD diodes and the package: Ls 2.0 nH,
Cex 75 fF, the primary tuned to its peak by 3.5 pF and loaded by 140 ohm of
poly, and Lg 8.35 nH on the board once the LNA was drawn
(`doc/failures/lna-package-match.md`, `doc/failures/lna-drawn-match.md`).
The targets were S11 at or below -10 dB and the noise figure at or below
4.0 dB at every locked corner and crossing, with the conversion gain between
20 and 28 dB. All three are met, worst in band over 2.40 to 2.50 GHz:

| corner | S11 (dB) | noise figure (dB) | conversion gain (dB) | run |
|---|---|---|---|---|
| tt | -12.87 | 2.51 | 24.84 | CI |
| ss_hot | -11.07 | 3.31 | 23.57 | CI |
| ss_cold | -11.44 | 2.34 | 23.72 | CI |
| ff_cold | -11.09 | 1.70 | 25.90 | CI |
| ss_cold_low | -12.2 | 2.22 | 24.2 | `make crossings` |
| ss_hot_low | -11.7 | 3.2 | 24.1 | `make crossings` |
| ff_cold_high | -13.6 | 1.69 | 25.8 | `make crossings` |
| ff_hot_low | -12.4 | 3.06 | 22.1 | `make crossings` |
| ff_hot_high | -11.9 | 3.15 | 21.4 | `make crossings` |
| fs_hot_low | -11.4 | 3.16 | 23.6 | `make crossings` |
| fs_cold_high | -11.2 | 2.28 | 23.4 | `make crossings` |
| sf_hot_low | -13.5 | 2.94 | 24.1 | `make crossings` |
| sf_cold_high | -13.5 | 2.11 | 23.9 | `make crossings` |

### Stability and LO leakage

lna_stability takes the LNA with its package as a two-port from the board
side of Lg to the secondary, with the quad as its load, and sweeps 0.1 to
20 GHz. A project row holds mu at 1 or more (unconditional stability) at
every locked corner: its least value is 1.254. The decoupling alone rang
with the rail bondwires near 830 MHz and made the input's real part
negative; half of it now sits behind 4.2 ohm of poly
(`doc/failures/lna-supply-resonance.md`). `doc/stability.png` plots mu and
K over frequency at tt.

conv prints the LO's leakage to the RF port, the 2.445 GHz tone at the board
side of Lg: -110.7, -110.3, -110.6, -110.9 dBm at tt, ss_hot, ss_cold and ff_cold. It gates
nothing.

### Model

`promixcal/model.py` is the behavioural model: one function a stage, the
LNA's transconductance into the primary at a matched input, the
transformer's transfer into the quad, the quad's commutation, its loads, the
IF amplifier into its load, compression and noise. The model bench
(`promixcal/model_bench.py`, one ngspice session a corner) takes the LNA and
transformer figures and the RF compression from runs with the quad held in
each LO state, the commutation factor, the loads and the IF gain from a run
in which the primary drives the transformer and core beside a silent LNA
with the LO running (`doc/failures/model-secondary-drive.md`), and the IF
amplifier's static curve from a slow sweep. It then runs the chain as conv
does at -50 dBm to compare. model_gain runs the stage runs alone, for the
model's own gain row and the winding fault.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain, model (dB) | at least 14 (project) | 24.71 | 23.46 | 23.70 | 25.64 |
| model minus chain, -50 dBm (dB) | at most 1 | 0.13 | 0.11 | 0.02 | 0.25 |
| input 1 dB compression, model (dBm) | at least -30 (stretch) | at least -25 | at least -25 | at least -25 | at least -25 |
| LNA transconductance (mS) |  | 197.2 | 167.8 | 164.4 | 216.2 |
| transformer transfer, quad current over primary current |  | 0.0748 | 0.0674 | 0.0691 | 0.0911 |
| commutation factor (2/pi = 0.637 for a square wave) |  | 0.612 | 0.614 | 0.617 | 0.603 |
| load of the mix nodes at 5 MHz (ohm) |  | 1212 | 1322 | 1379 | 1008 |
| IF amplifier gain into its load |  | 1.573 | 1.623 | 1.586 | 1.599 |

The model's noise figure of the whole chain, 19.3 to 20.5 dB single sideband,
is an estimate from .noise with the quad held in each LO state, since ngspice
has no periodic noise analysis; at tt it is set mostly by the held
switches' 1/f noise at 5 MHz, which commutating switches pass only about
half the time, and the noise that the switches add as they change over is
missing from it. The model's RF levels end at -25 dBm, because a louder tone
swings the rf_in pad's lower diode past 0.1 V of forward bias, where
ngspice-45's diode stops the transient (`doc/failures/lo-diode-sidewall-cap.md`): where the gain falls less than
1 dB up to -25 dBm, the bench prints -25 dBm as a lower bound of the input
compression point.

### Logic

| bench | does | figures |
|---|---|---|
| sar_bench | `benches/sar_bench.sv` in Icarus: the search around a behavioural offset, DAC and comparator, 389 cases (offsets over the range and beyond, unequal and non-monotonic bit weights, comparator offset and seeded noise, en and bias_ready dropping at every edge, bias_ready late), every code kept at least once, the sequence checked at every edge | failures 0, cases 389 |
| sar_reset | `benches/sar_reset.sv`: en high, bias_ready low and every input unknown at first, then searches, a bias_ready drop and a second enable, outputs sampled every 7 ns from 1 ns after the reset acts | unknown outputs 0 over 1253 checks |
| sar_flow | `rtl/sar.sv` through the kit's stock OpenROAD flow on sky130hd (`flow/`, `promixcal/sar_flow.py`), 50 ns clock, slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, 5 % derate, timed routed with its parasitics | setup slack 2.34 ns (slow), hold slack 0.098 ns (fast), 0 routing and antenna violations, 53.3 uW at 20 MHz (fast library) |

The logic needs no clock after done. clock_stop runs cal at tt with the
clock's last pulse ending 73.8 ns after done and its first missing edge
100 ns after it, against the same deck with the clock running on
(`make clock-stop`, 2026-12-21, `doc/records.md`): both keep code -25 and
leave 0.68 mV. The clock's 122nd harmonic, 2.440 GHz, is the image of the
2.445 GHz LO and converts to 5 MHz, so the datasheet asks for the clock to
stop after done.

### Planted faults

| fault | where | caught by |
|---|---|---|
| `tests/faults/dac_mix_via.patch` | layout: a missing via in the DAC array | LVS of `signoff/core.toml` |
| `tests/faults/trim_cell_count.patch` | circuit: a wrong cell count in the trim DAC's schematic | LVS of `signoff/core.toml` |
| `tests/faults/secondary_winding.patch` | circuit: one half of the transformer's secondary wound the other way | model_conversion_gain, the model's own gain from model_gain (-58.6 dB, -49.2 dB, -53.8 dB, -60.9 dB at the four corners) |
| `tests/faults/sar_sign_bit.patch` | logic: the trim's sign bit not inverted | logic_bench |

### Mismatch

Over 30 fixed mismatch seeds at tt, model_offset takes each die in one
ngspice session on the extracted LNA and core: the DAC's bit weights and
the step by .op with the LO off, scaled by the slope of a second LO run;
the offset before trim from a 100 ns LO transient; the comparator's offset
as the IF amplifier drives it, from slow ramps of both directions of a
current into the mix nodes, clocked as in the search; and the noise at the
decision as an estimate from .noise. The search of `rtl/sar.sv`, written
again in `promixcal/model.py`, then runs on those figures with each visited
code's output from an .op at that code.

| row | limit | over the 30 seeds |
|---|---|---|
| offset after trim (mV) | at most 6 | worst 1.54 (seed 22, comparator offset -0.49 mV), least 0.14 |
| comparator offset as the IF amplifier drives it, sigma (mV) | at most 0.55 (project) | 0.31 |
| trim range left beyond the offset before trim (mV) | at least 0 (project) | at least 107.7 |
| LNA current, sigma over mean, lna_bias (project) | at most 0.05 | 0.045 |

The DAC's superposition error at the extreme codes is 0.05 to 0.12 of a step over the seeds, the offset before trim -16.3 to 16.3 mV, the step with the LO running 2.04 to 2.36 mV and the noise estimate 0.42 to 0.46 mV rms. `make mismatch-100` takes the same bench over 100 seeds (`doc/records.md`): the worst offset after trim is 1.99 mV at seed 65, 0 dies are over 6 mV, 0 gave no figure, and the comparator offset's sigma is 0.37 mV.

`make mismatch-codes` runs the transistor calibration (cal_die) on five of
the same seeds and compares the kept code with the model's
(`doc/mismatch_codes.md`, runs of 2026-12-20, before the package and the
drawn LNA; not rerun since).

### Crossed corners

`make crossings` ran lna_sp, lna_noise, trim, conv, cal, startup and
comparator once, outside CI, at nine crossings that the specification's
ranges allow (slow transistors cold and hot with low passives, fast
transistors cold at 1.98 V with high passives and hot at 1.62 V with either,
fs and sf at both temperature ends against the passives), with the LNA and
the core extracted and the package in every bench (2026-12-21, commit
f50396e). The table is `doc/crossings.md`. `make crossings` itself exited
with an error after all 72 runs: `signoff sim` judges the row
offset_after_trim_slow_nmos, which CI holds at fs_hot_low alone, at every
crossing, and at ss_hot_low refused its 0.012 mV against the 1.25 mV limit
as seeming not to be printed in mV. The table was then made from the same
run folders by `python3 -m promixcal.crossings --root build/crossings`. Every row held: noise figure at most 3.20 dB, S11 at most -11.2 dB, conversion gain 21.4 to 25.8 dB, trim step at most 2.50 mV with ranges of at least 99.7 mV, offset after trim at most 1.06 mV, calibration at most 0.891 us, comparator decision at most 17.4 ns. CI keeps five rows of
`signoff/crossings.toml`: the noise figure, S11 and the comparator's
decision time at all nine crossings, the offset after trim at fs, 85 C,
1.62 V with low passives (1.06 mV against the project's 1.25 mV), where comparator
kickback once kept the neighbour code, and the offset after a search started
during a 10 ns ramp with the LO running at ff, 85 C, 1.62 V with low
passives and -64.06 uA planted (0.86 mV at all four ramp starts), where the
search once kept a code three steps off (`doc/failures/bias-ready-dac-line.md`).
The table of `doc/crossings.md` predates the bias's DAC line check (commit
99c6b28) and lacks the columns that `promixcal/crossings.py` has had since
then (the startup offset and ramp_cal): the one `make crossings` started
since then was stopped, with its ramp_cal runs unfinished, by a restart of
the machine. `make ramps` (`doc/records.md`) ran the start-up search at
every crossing after the check.

### Whole circuit at every corner

whole ramps the supply over 1 us with en high, lets the bias start and the
search run, and starts the -50 dBm tone at 3.9 us, which clears done at
every corner. CI runs it at tt; `make whole-corners` ran it once at each
locked corner (2026-12-21, commit 99c6b28, `doc/records.md`):

| corner | conversion gain (dB) | offset before the tone (mV) | end of ramp to done (us) |
|---|---|---|---|
| tt | 24.67 | 1.04 | 2.25 |
| ss_hot | 23.38 | 1.17 | 2.45 |
| ss_cold | 23.44 | 0.87 | 2.65 |
| ff_cold | 25.80 | 0.82 | 2.05 |

### Start-up current

startup prints the peak supply current of each ramp: on the 1 us ramp it peaks at 9.03, 8.52, 6.16, 9.98 mA at tt, ss_hot, ss_cold and ff_cold (7.90, 8.17, 5.90, 8.23 mA on the 100 us ramp), against 7.65 mA settled at tt (CI, LNA and core extracted). The
specification sets no limit on it.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for the analog blocks and the logic |
| rf_in | in | RF pad with dual ESD diodes, fed from 50 ohm through the off-chip gate inductor Lg (8.35 nH, Q 30) and its bondwire |
| lo_p, lo_n | in | differential LO pads, -2 dBm available per side from 50 ohm, a 0.2 pF shunt on each |
| if_p, if_n | out | differential IF, load 10 kohm and 1 pF, taken at the pins |
| clk | in | 20 MHz calibration clock; may stop after done |
| en | in | asynchronous enable. Low resets the logic and holds trim code 0 |
| done | out | calibration finished, trim held until en falls |

## Blocks

Each block is one hand-written subcircuit in `circuits/`. The drawn core
(`core.spice`) holds the quad, tail, trim DAC, IF amplifier and comparator,
and the drawn LNA (`lna.spice`) the amplifier with its pad diodes, input and
bias network, primary tuning and decoupling. `frontend.spice` adds the
source coil, transformer and bias, and `promixcal.spice` adds the search
logic, which runs in Icarus through ngspice's d_cosim.

| block | file | design |
|---|---|---|
| LNA | `lna.spice` | nfet_01v8 M1 and cascode of 150 um at L 0.15, 4.5 mA from a replica of two of M1's 5 um fingers with 25 ohm for the coil's drop, Cin 5 pF with its bottom plate on the pad, Cex 75 fF, primary tuned to its peak by 3.5 pF and loaded by 140 ohm, pd2nw and pw2nd pad diodes of 72 um edge each, 50 pF of MOS decoupling and 50 pF more behind 4.2 ohm |
| source coil | `source_coil.spice` | Ls 2.0 nH, Q 8, lumped |
| transformer | `transformer.spice` | lumped: primary 1.2 nH, secondary halves 1.5 nH, k 0.6 to the primary and 0.7 between the halves, Q 8 at 2.45 GHz |
| quad | `quad.spice` | four 20/0.15 um switches, C_LO 0.97 pF, gate bias from a replica switch, R_L 700 ohm a side as two res_high_po strips (w 2.85, l 11.02) in parallel, C_F two anti-parallel 1 pF MIMs |
| tail | `tail.spice` | cascode sink of 1.0 mA from 20 uA, 100 unit copies |
| trim DAC | `trimdac.spice` | seven cells of 2^k copies of a W 1 L 12 unit (about 1.07 uA), steering pairs, half-step cell while cmp_en is high |
| IF amplifier | `ifamp.spice` | 320/0.15 um pair, R_D three and R_S one of a unit of two 445 ohm strips in parallel, 0.8 mA a side, gain 1.6 |
| comparator | `comparator.spice` | StrongARM, 400/0.5 um input pair, 20/0.5 um latch pairs, a W 0.5 tail that limits its kickback, NAND SR latch, clock gate from clk and cmp_en |
| core | `core.spice` | the five blocks above, a 1.8 pF MIM from each IF output to vss that holds the comparator's kickback, and a 0.2 pF MIM from each LO pin to vss that damps the LO bondwire's ringing (`doc/failures/lo-pin-ringing.md`) |
| LO pads | `lo_pads.spice` | the pd2nw and pw2nd diodes of lo_p and lo_n, as on rf_in (see Open items) |
| bias | `bias.spice` | beta multiplier in weak inversion (10 uA) with a res_high_po resistor, start-up, PMOS outputs on a gate line filtered by about 20 kohm, bias_ready with a supply trip point and a check that the trim DAC's line has charged |
| SAR logic | `rtl/sar.sv` | two-flop reset synchroniser on en and bias_ready, one settle cycle, seven trials of two cycles |

The pad diodes are sized for 1 kV HBM, 0.67 A through 1.5 kohm, at 10 mA a
micron of junction edge; the hand calculation is beside them in
`lna.spice`. The rail clamp belongs to the chip's pad ring.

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

## The drawn blocks

Each drawn block has its klayout.db script under `layout/`, its schematic in
`circuits/` and its analog configuration in `signoff/`, and `make
extracted` builds the reductions that every bench simulates (no GDS is
committed). Each configuration signs its block off alone: zero DRC errors in
the kit's KLayout deck and in Magic, an LVS match against the schematic, the
reduced extraction through its `extracted` key, a LEF abstract that Magic
writes into `build/lef/` (`make lef`) and that signoff checks against the
layout for size, pins and metal, and a row of the block alone at the four
corners.

| block | script | size (um) | area (um2) | Magic's devices | reduced | row of the block alone |
|---|---|---|---|---|---|---|
| core | `layout/core.py` | 272.3 by 197.5 | 53,769 | 993 | 156 (151 instance lines in the schematic) | core_trim: trim step behind the secondary, LO off |
| LNA | `layout/lna.py` | 404.8 by 82.7 | 33,474 | 578 | 45 (45 in the schematic, its 28 damping and replica strips counted one a line) | lna_alone_s11: S11 with the pad, package, Ls and Lg, the primary loaded by a kit resistor for the quad |
| LO pads | `layout/lo_pads.py` | 13.2 by 47.0 | 619 | 8 | 4 | lo_pad_loading: the LO's loss to the pads through the extracted core |

The core puts the quad with R_L, C_LO and C_F at the north-west, the tail
and trim DAC array along the south, the IF amplifier in the middle and the
comparator at the IF outputs on the east edge, with a vss rail along the
south channel and vdd along the north. The LO shunts sit on the LO pins
north of the supply rail, their bottom plates taken down an east corridor to
the vss rail. The LNA puts M1 and its cascode in one row on a shared middle
diffusion that is contacted and strapped into the one mid net, the
replica's fingers at the row's ends, the pad diodes at the pad edge, then
Cin, Cex, the tuning capacitor, the bias filters, the poly resistors and the
decoupling. Ls, Lg and the transformer stay lumped, and their terminals are
pins of the layout named as in `lna.spice`.

`promixcal/reduce.py` merges parallel transistors of equal size and nets
into one instance with m and mult set to their count, keeps every capacitor
(666 parasitic capacitors in the core, 45 in the LNA), and leaves resistors
and MIMs one a line.

![core layout](doc/core_layout.png)

![LNA layout](doc/lna_layout.png)

## Design notes

- The primary is tuned to its peak and loaded by 140 ohm of poly, near the
  tank's own loss resistance, which halves its Q. The gain then barely
  follows the MIM corner.
- Ls of 2.0 nH raises the input's real part, which the pad's capacitance
  pulls down, and Cex of 75 fF lowers the noise figure at the hot corners.
- The package's vss bondwires sit inside the degeneration loop, so the
  logic's sources in the benches are on the die's vss, where an
  integrator's logic would be, not on the board
  (`doc/failures/package-logic-ground.md`).
- The trim DAC's unit is ib_dac/7 (about 1.07 uA), which puts the step at
  2.06 mV at tt and the range at 99.7 mV or more at every corner and crossing
  (CI and `make crossings`; ff_cold_high is the least).
- The comparator's offset and decision time are measured as the IF
  amplifier drives it, through its own output resistance and the IF load:
  the comparator bench sets each IF level by a current into the mix nodes,
  and model_offset ramps that current slowly both ways. Both benches load
  the IF outputs with the balanced 10 kohm and 1 pF of the fixture.
- bias_ready rises about 1 us after the reference has settled, the PMOS
  mirrors have headroom, the supply has passed a trip point, which the
  startup runs put at 1.46 to 1.50 V, and the trim DAC's line has charged
  to within 1/8 of its current. The trim cells put about 9 pF on that
  line, which the 7.5 uA of ib_dac alone takes about 1 us to charge, so the
  check adds 10 uA until it passes (`doc/failures/bias-ready-dac-line.md`).
  An enable held high through a ramp therefore starts the search on a
  working IF chain and a settled DAC.
- Every design failure met on the way has a short note in `doc/failures/`,
  and `doc/design_review.rst` lists the review findings with the runs that
  cover them.

## Using it

Two commands do all the set-up on a fresh machine, each installing what it
needs first:

```
make main     # the whole circuit at the typical corner, printing its figures
make test     # the project's own tests, then signoff run on every configuration
```

The project needs the sign-off command `signoff`, which comes with the
machine and judges every row of the specification over the corners. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints.

It also needs ngspice 45 with d_cosim and its Icarus library, Icarus Verilog,
Magic (the extractions and LEF abstracts), and Python 3 with NumPy and
pytest (`requirements.txt`). `make plots` adds matplotlib
(`requirements-plots.txt`).

| path | holds |
|---|---|
| `circuits/` | the subcircuits, one block a file |
| `rtl/sar.sv` | the search logic |
| `layout/` | the drawn core, LNA and LO pads, one klayout.db script a block, `picture.py` for their PNGs and `lef.tcl` for Magic's LEF abstracts |
| `benches/` | plain ngspice decks, one a bench, and `fixtures.spice` (the package, sources and load) |
| `flow/` | the logic's configuration and constraints for the kit's OpenROAD flow |
| `promixcal/` | `measure.py` (Fourier at 5 MHz, settling, trim steps), `reduce.py` (the extractions' reduction), `model.py` (the behavioural model: gain, compression, noise, offset and the search), `model_bench.py` and `model_offset.py` (its command benches), `sar_flow.py` (the flow's run and reports), `spice.py` (ngspice sessions), the records' tables `crossings.py`, `compare_codes.py` and `records.py`, and `plots.py` |
| `signoff/` | the configurations (`core.toml`, `lna.toml`, `lo_pads.toml`, `promixcal.toml`, `crossings.toml`), the locked limits and the pending list |
| `tests/` | tests of the Python code, their small inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, the tables of the longer records, the notes on design failures, plots |

Outside CI, `make crossings` reruns the crossed corners into
`doc/crossings.md` and `make mismatch-codes` the kept-code comparison into
`doc/mismatch_codes.md`. `make records` runs `make band` (gain over 2.40 to
2.50 GHz at every corner, with S11 and the noise figure), `make compression`
(the chain from -50 to -25 dBm at tt, with the model beside it), `make
transfer` (trim at every corner), `make mismatch-100` (model_offset over
100 seeds), `make clock-stop` and `make whole-corners`, and tables them in
`doc/records.md`.

## Open items

`signoff/pending` holds one row, lo_pad_diodes, whose reason starts with
"tool:". The LO pads' ESD diodes are drawn, extracted and signed off in
their own cell (`signoff/lo_pads.toml`, SIGNOFF PASS, with their loading of
the LO through the extracted core at -0.033 to 0.004 dB), but the front end's
transients run without them: ngspice-45 stops any transient once the kit's
pw2nd_05v5 diode is forward biased past 0.1 V, which the LO does on every
cycle. Three attempts are recorded in `doc/failures/lo-diode-sidewall-cap.md`
and `doc/failures/core-lo-diode-via.md`: the diodes in the core, a DC bias
on the LO pads, and the diodes in a cell of their own.

Every row of the specification and every project row is met. Beyond them:

- The drawn core is 79 % over the plan's 0.03 mm2 area budget (53,769 um2
  with the LO shunts). The blocks' own boxes add up to about 30,100 um2
  (trim DAC array 10,900, quad with R_L, C_LO and C_F 7,600, comparator
  4,900, IF amplifier 4,300, tail 2,400, read from the GDS), the two
  kickback capacitors to about 1,900 more, and the north strip and east
  corridor of the LO shunts added 5,400 to the core's box, so closer placement alone cannot meet the budget; the DAC array's
  size follows from its W 1 L 12 unit, chosen for matching.
- The bias is not drawn.
- The chain's noise figure, 19.3 to 20.5 dB by the model's estimate (CI), is far
  above what its LNA allows; the plan's section The chain's noise takes it.

## Datasheet and plots

`doc/datasheet.md` is the IP's datasheet. Its curves are made by
`promixcal/plots.py` (`make plots`, which needs matplotlib): `doc/band.png`
(gain, noise figure and S11 over the band), `doc/compression.png` (the
model's curve with the chain's points), `doc/trim.png` (the trim transfer)
and `doc/offsets.png` (offsets over 100 dies) from the records of
2026-12-21 in `doc/records.md`, and `doc/calibration.png` (cal and cal_neg
at the four corners) and `doc/stability.png` (mu and K of the LNA with its
package at tt) from the sign-off run named under Results.
`doc/core_layout.png`, `doc/lna_layout.png` and `doc/lo_pads_layout.png` are
drawn from the GDS by `layout/picture.py`.

![calibration](doc/calibration.png)

## Run time

CI's run of 2026-12-21 on a clean clone of commit bb36b45, with a copy of
the shared folder beside it and an empty HOME, held to two cores
(`taskset -c 0,1 bash .ci/run`, `/usr/bin/time` around it), took 5657 s of
wall time, 94 minutes, and 183 CPU minutes (10,831 s user, 134 s system),
install and unit tests included, with nothing else running on the machine.
`make` runs as many simulations at once as the run has cores, two here, and
every ngspice run uses one thread. The longest run is ramp_cal at ff_cold,
384 s. The same commit on all eight cores took 1750 s and gave the same
figures in every configuration.

This is inside CI's 120 minutes but three times the 30 minutes aimed at.
The search through a 10 ns ramp, ramp_cal, is the largest cost: 16 LO
transients of about 3.3 us in `signoff/promixcal.toml` and four in
`signoff/crossings.toml`, 107 of the 183 CPU minutes. The earlier
measurement, of commit f50396e before ramp_cal, took 6660 s while the
machine's other six cores ran records, and each of its runs took about three
times as long as here (whole 1093 s against 368 s), so the two runs do not
compare. What was cut before without easing a row, corner or planted
fault: the winding fault reruns only the model's stage runs (model_gain);
the slow start-up ramp runs at a 100 ns step and starts its clock at 1.35 V;
conv and the model's chain read one IF period where they read two (the gain
moved by under 0.002 dB); trim's slots are 70 ns after 100 ns where they
were 100 ns after 300 ns (at tt the step moved by 0.3 uV and the ranges
by 3 uV); calibration ends
1.1 us after en where it ended 1.3 us after (the offsets moved by under
2 uV); the LO shunts and xtrtol = 7 took the LO transients back to about
their least number of steps (`doc/failures/lo-pin-ringing.md`). Two more
cuts were tried and dropped: ngspice's bypass option, which took conv at tt
from 24.84 to -17.8 dB, and a 20 ps step in conv, which moved its gain by
0.17 dB.

The minutes of each bench below are the sums of its runs' times in that CI
run, from the times of the files in each run's folder, with the LNA and
core extracted:

| configuration | bench | runs | minutes | longest run (s) |
|---|---|---|---|---|
| core | core_trim | 4 | 0.6 | 10 |
| lna | lna_alone | 4 | 0.2 | 4 |
| lo_pads | lo_pads | 4 | 0.2 | 4 |
| promixcal | cal | 4 | 8.2 | 137 |
| promixcal | cal_neg | 4 | 8.1 | 141 |
| promixcal | comparator | 4 | 0.7 | 11 |
| promixcal | conv | 4 | 4.0 | 60 |
| promixcal | lna_bias | 30 | 0.7 | 2 |
| promixcal | lna_noise | 4 | 0.1 | 1 |
| promixcal | lna_sp | 4 | 0.1 | 1 |
| promixcal | lna_stability | 4 | 0.2 | 3 |
| promixcal | model | 4 | 6.9 | 106 |
| promixcal | model_gain | 4 | 2.1 | 33 |
| promixcal | model_offset | 30 | 19.9 | 49 |
| promixcal | ramp_cal | 16 | 88.3 | 384 |
| promixcal | sar_bench | 1 | 0.0 | 1 |
| promixcal | sar_flow | 1 | 1.9 | 113 |
| promixcal | sar_reset | 1 | 0.0 | 0 |
| promixcal | startup | 8 | 2.7 | 41 |
| promixcal | trim | 4 | 5.0 | 88 |
| promixcal | whole | 1 | 6.1 | 368 |
| promixcal | fault sar_sign_bit | 1 | 0.0 | 1 |
| promixcal | fault secondary_winding | 4 | 4.0 | 74 |
| crossings | cal | 1 | 2.0 | 120 |
| crossings | comparator | 9 | 1.7 | 12 |
| crossings | lna_noise | 9 | 0.3 | 2 |
| crossings | lna_sp | 9 | 0.2 | 2 |
| crossings | ramp_cal | 4 | 18.7 | 293 |

The DRC, LVS, extraction and LEF checks of the three drawn blocks took
about one minute more by signoff's stage times, and the sar_flow run's minutes are wall time on
its two cores. The records kept outside CI (`doc/records.md`,
`doc/crossings.md`) were not timed with this run.
