# promixcal datasheet

promixcal is a 2.45 GHz receive front end for a radar motion sensor, on
SKY130 1.8 V devices. A cascode LNA with inductive degeneration drives the
primary of a transformer, and the centre-tapped secondary drives an NMOS
switching quad directly, so the mixer has no RF transconductor pair. A
degenerated IF amplifier gives a differential output at 5 MHz. After enable,
a successive-approximation search through a StrongARM comparator sets a
signed 7-bit current DAC at the quad loads and removes the IF offset that LO
self-mixing and mismatch leave, in under 1 us. Every figure below is taken
with the IP in its package: pads, ESD diodes, decoupling and bondwires.

- Conversion gain 24.84 dB at typical, 21.4 to 25.9 dB over the four locked corners
  and nine crossings
- S11 at most -11.1 dB and LNA noise figure at most 3.31 dB over
  2.40 to 2.50 GHz, every locked corner and crossing, behind the package
- Unconditionally stable with its package from 0.1 to 20 GHz (mu at least
  1.254)
- Offset after trim at most 1.40 mV on every locked corner and crossing, at most
  1.99 mV over 100 mismatch dies (model)
- Calibration done 0.89 us after enable, 2.05 to 2.65 us after a 1 us
  supply ramp
- 7.65 mA from 1.8 V at typical, LO drive excluded, plus about 30 uA of
  logic at 20 MHz
- Core (0.054 mm2) and LNA (0.033 mm2) drawn, DRC and LVS clean, every
  bench on their extractions; the LO pads' diodes are drawn apart (see
  Limitations)

```
 50 ohm ── Lg (board) ── bondwire ── rf_in pad ── LNA ── primary ═╗ transformer (Q 8)
                                                  sec_p ═══ ct ═══ sec_n
                                                             │ tail 1.0 mA
 lo_p, lo_n ── bondwires ── pads ── C_LO ──> quad ──> mix_p, mix_n ── R_L, C_F, trim DAC
                                                └──> IF amplifier ──> if_p, if_n ──> comparator
 clk, en ──> SAR logic ──> trim[6:0], cmp_en, done
```

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for the analog blocks and the logic; 100 pF of decoupling on chip beside the LNA |
| rf_in | in | RF pad with ESD diodes to both rails, from 50 ohm through the off-chip gate inductor Lg (8.35 nH, Q 30) |
| lo_p, lo_n | in | differential LO pads, -2 dBm available per side from 50 ohm, 5 MHz below RF |
| if_p, if_n | out | differential IF, for a balanced load of 10 kohm and 1 pF |
| clk | in | 20 MHz calibration clock. Stop it after done (see Calibration) |
| en | in | enable, asynchronous. Low resets the logic and holds trim code 0 |
| done | out | calibration finished. The trim is held until en falls |

rf_in, lo_p and lo_n each carry a pd2nw diode to vdd and a pw2nd diode from
vss of 72 um junction edge, sized for 1 kV HBM (0.67 A). The rail clamp
between vdd and vss belongs to the chip's pad ring and is not part of the
IP.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| package | as characterised: 100 fF of pad on rf_in, one bondwire of 1 nH and 0.1 ohm on rf_in, lo_p and lo_n, three in parallel on vdd and on vss |
| RF source | 50 ohm, behind Lg of 8.35 nH at Q 30 on the board; Ls (on chip, Q 8) and the transformer (Q 8) are part of the IP |
| LO | 2.395 to 2.495 GHz, -2 dBm available per side |
| clock | 20 MHz, 1 ns edges, during calibration |
| IF load | 10 kohm and 1 pF between if_p and if_n, equal on both sides |

## Calibration

Calibration starts when en rises with the supply up, the LO running and the
RF port terminated in 50 ohm. The logic is held in reset while en or the
bias's bias_ready is low. bias_ready waits for the reference to settle, for
the supply to pass 1.46 to 1.50 V and for the trim DAC's bias line to charge
to within 1/8 of its current, so en may also rise with the supply.

| phase | cycles at 20 MHz | ends by (from en) |
|---|---|---|
| reset release through two synchroniser flops | up to 3 | 150 ns |
| settle, with cmp_en and the half-step cell on | 1 | 200 ns |
| seven trials: code at one edge, decision at the next, read at the third | 14 | 900 ns |

While cmp_en is high the half-step cell adds half a step to the output, so
every decision is taken half a step from the code under trial and the search
keeps the code nearest zero offset. done then rises, cmp_en falls and the
comparator stops clocking. en low resets the logic at once, and a new
search starts when it rises again.

With en high through a 1 us supply ramp, done rises this long after the end
of the ramp (whole, `make whole-corners`, 2026-12-21, commit 99c6b28,
extracted LNA and core):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| end of ramp to done (us) | 2.25 | 2.45 | 2.65 | 2.05 |

**Stop the clock after done.** The logic needs no clock once done is high.
The 20 MHz clock's 122nd harmonic is 2.440 GHz, the image of the 2.445 GHz
LO, and a running clock converts to exactly 5 MHz. cal at tt with the clock
stopped 100 ns after done keeps the same code (-25) and offset (0.68 mV) as
with it running (clock_stop, `make clock-stop`, 2026-12-21).

## Electrical characteristics

The locked corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold
(1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the passives following the
transistors. The crossings are nine more corners that set the process
against supply, temperature and the passives. Source names what was
simulated:

- extracted: ngspice on the reductions of Magic's extractions of the drawn
  LNA and core, with Ls, Lg, the transformer and the package lumped and the
  bias as its schematic, which is not drawn;
- model: the Python model of `promixcal/model.py`, from block runs at the
  same corner;
- flow: the OpenROAD flow's reports for the logic.

CI is CI's run of 2026-12-21 on a clean clone of commit bb36b45, held to two
cores, named in the README (every configuration ending SIGNOFF PASS). The crossings come from `make
crossings` and the records from the make targets named beside them.

| parameter | limit | tt | ss_hot | ss_cold | ff_cold | crossings | source, run |
|---|---|---|---|---|---|---|---|
| conversion gain at 2.45 GHz, -50 dBm (dB) | at least 14 | 24.84 | 23.57 | 23.72 | 25.90 | 21.4 to 25.8 | extracted, CI; crossings by `make crossings` |
| conversion gain over 2.40 to 2.50 GHz (dB) | | 24.34 to 25.22 | 22.76 to 24.30 | 22.97 to 24.41 | 25.75 to 25.93 | | extracted, `make band` |
| LNA noise figure, worst in band (dB) | at most 5 | 2.51 | 3.31 | 2.34 | 1.70 | at most 3.20 | extracted, CI; crossings by `make crossings` |
| S11, worst in band (dB) | at most -8 (stretch -10) | -12.87 | -11.07 | -11.44 | -11.09 | at most -11.2 | extracted, CI; crossings by `make crossings` |
| LNA with its package, least mu over 0.1 to 20 GHz | at least 1 (project) | 1.256 | 1.256 | 1.256 | 1.254 | | extracted, CI |
| LO at the RF port, board side of Lg (dBm) | printed | -110.7 | -110.3 | -110.6 | -110.9 | | extracted, CI |
| input 1 dB compression, model (dBm) | at least -30 (stretch) | at least -25 | at least -25 | at least -25 | at least -25 | | model, CI |
| gain drop at -25 dBm, chain at tt (dB) | | 0.18 | | | | | extracted, `make compression` |
| trim step (mV) | at most 3 | 2.06 | 2.34 | 1.73 | 1.68 | at most 2.50 | extracted, CI; crossings by `make crossings` |
| trim range, each sign (mV) | at least 90 | 130.4 | 148.1 | 109.2 | 106.5 | at least 99.7 | extracted, CI; crossings by `make crossings` |
| offset after trim, planted offset of either sign (mV) | at most 6 | 0.70 | 1.40 | 0.36 | 0.33 | at most 1.06 | extracted, CI; crossings by `make crossings` |
| calibration time from en (us) | at most 1.2 | 0.891 | 0.889 | 0.887 | 0.887 | at most 0.891 | extracted, CI; crossings by `make crossings` |
| supply current after calibration, LO drive excluded (mA) | at most 10.5 at tt | 7.65 | | | | | extracted, CI |
| bias start-up after a 1 us ramp (us) | at most 2 | 0.21 | 0.38 | 0.61 | 0.06 | | extracted, CI; the crossings' `make crossings` predates the DAC line check |
| peak supply current during start-up, 1 us ramp (mA) | | 9.03 | 8.52 | 6.16 | 9.98 | | extracted, CI; the crossings' `make crossings` predates the DAC line check |
| offset after trim, en high through a 1 us or 100 us ramp, LO off, -45 uA planted (mV) | at most 6 (project) | 0.99 | 0.45 | 0.91 | 0.22 | at most 1.40 (ff_cold_high, 100 us); at most 1.69 over ramps of 10 ns to 100 us (ff_cold_high, 10 us) | extracted, CI; crossings and the other ramps by `make ramps` |
| offset after trim, en high through a 10 ns ramp, LO running, -45 uA planted, four ramp starts (mV) | at most 6 (project) | 0.99 | 0.45 | 0.75 | 0.24 | 0.86 at ff_hot_low with -64.06 uA | extracted, CI |
| supply at which bias_ready rises, 100 us ramp (V) | at most 1.6 (project) | 1.478 | 1.500 | 1.485 | 1.464 | | extracted, CI |
| comparator decision, 0.5 mV after the other sign (ns) | at most 24 (project) | 10.9 | 17.4 | 16.4 | 7.7 | at most 17.4 | extracted, CI; crossings by `make crossings` |
| model against transistors, conversion gain (dB) | at most 1 | 0.13 | 0.11 | 0.02 | 0.25 | | model and extracted, CI |

Over mismatch, at tt with fixed seeds:

| parameter | limit | 30 seeds (CI) | 100 seeds (`make mismatch-100`) | source |
|---|---|---|---|---|
| offset after trim, worst (mV) | at most 6 | 1.54 | 1.99 (die 65) | model, from each die's extracted figures |
| offset before trim (mV) | printed | -16.3 to 16.3 | -22.2 to 16.3, sigma 8.2 | extracted |
| comparator offset as the IF amplifier drives it, sigma (mV) | at most 0.55 (project) | 0.31 | 0.37 | extracted |
| range left beyond the offset before trim, least (mV) | at least 0 (project) | 107.7 | 105.9 | extracted |
| LNA current, sigma over mean | at most 0.05 (project) | 0.045 | | extracted LNA, schematic bias |

The calibration benches plant an offset of about 50 mV of either sign with
unequal resistors at the IF outputs, because a corner run carries no
mismatch. The mismatch figures come from model_offset, which takes each
die's bit weights, offset before trim and comparator offset from ngspice in
one session and runs the search of the logic on them.

**IF load balance.** The comparator's offset and decision time are measured
as the IF amplifier drives the comparator, with the balanced load of the
operating conditions (10 kohm and 1 pF between if_p and if_n, no load to
vss). The comparator's clocked input pair pulls a common-mode charge from
both IF outputs, and the IF amplifier's output resistance and the
capacitance on each output turn any imbalance between the two sides' loads
into a differential error at the decision. The offset figures assume loads
balanced to within a few percent; a design review estimated 0.25 to 0.53 mV
of error for a 5 % imbalance in the capacitance to vss, which was not
simulated here. The calibration benches' planted offset is such an
imbalance (11.7 and 90 kohm), and the offsets after trim above include it.

## LO leakage

The LO reaches the RF port through the quad's gate-drain overlap, the
secondary and the LNA's reverse isolation. It radiates from the antenna and
self-mixes into the offset. conv prints the 2.445 GHz tone at the board side
of Lg (CI):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LO at the RF port (dBm) | -110.7 | -110.3 | -110.6 | -110.9 |

## Stability

The LNA with its package, decoupling and the quad as its load is
unconditionally stable from 0.1 to 20 GHz at every locked corner: mu, from
a two-port .ac between the board side of Lg and the secondary, is at least
1.254 (lna_stability, CI). At tt:

![stability](stability.png)

## Supply current

| block | mA at tt |
|---|---|
| analog, after calibration, LO drive excluded, pull resistors of the bench excluded (extracted, CI) | 7.65 |
| logic at 20 MHz (flow, fast library at 1.95 V, over 1.8 V) | 0.030 |
| total | 7.68 |

The logic runs in ngspice through d_cosim and draws no current there, so its
share is taken from the flow's power report with the activity that the flow
script prints (cmp toggling a quarter of the cycles, en and bias_ready
held). The comparator clocks only during calibration, and the logic draws
next to nothing once the clock stops after done.

## Behavioural model

`promixcal/model.py` writes the receive chain as a product of stages, each
with the figure that a block run at the same corner gives it:

    v_IF = A_IF D(v_mix) Z_L c T g_lna v_in

| stage | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| LNA, primary current per volt on the matched input | g_lna (mS) | 197.2 | 167.8 | 164.4 | 216.2 |
| transformer, quad current over primary current, quad held | T | 0.0748 | 0.0674 | 0.0691 | 0.0911 |
| quad, IF current over RF current, LO running | c (2/pi ideal) | 0.612 | 0.614 | 0.617 | 0.603 |
| loads of the mix nodes at 5 MHz | Z_L (ohm) | 1212 | 1322 | 1379 | 1008 |
| IF amplifier into its load | A_IF | 1.573 | 1.623 | 1.586 | 1.599 |
| model conversion gain, -50 dBm | (dB) | 24.71 | 23.46 | 23.70 | 25.64 |
| chain on transistors, -50 dBm (conv) | (dB) | 24.84 | 23.57 | 23.72 | 25.90 |

D is the IF amplifier's describing function from its static curve, and the
RF stages' compression is interpolated from held-quad transients at levels
up to -25 dBm. c, Z_L and A_IF come from a run in which the primary drives
the transformer and the core with the LO running, beside a silent LNA. The
model's noise figure of the whole chain, 19.3 to 20.5 dB single sideband, is
an estimate from .noise with the quad held in each LO state, because ngspice
has no periodic noise analysis. It counts the held switches' 1/f noise at
5 MHz in full and misses the noise added while they change over, so it can
be wrong in either direction.

## Logic

`rtl/sar.sv` is synthesised and routed by the kit's stock OpenROAD flow on
sky130hd (`make sar-flow`), timed at the slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) libraries with a 5 % derate.

| figure | value |
|---|---|
| worst setup slack, 50 ns clock (ns) | 2.34 (slow library) |
| worst hold slack (ns) | 0.098 (fast library) |
| routing and antenna violations | 0 |
| power at 20 MHz (uW) | 53.3 at the fast library |

`benches/sar_bench.sv` checks the search in Icarus around a behavioural
offset, DAC and comparator over 389 cases, every trim code kept at least
once, and `benches/sar_reset.sv` checks that no output is unknown once the
reset has acted.

## Layout

The core (quad, tail, trim DAC, IF amplifier, comparator, kickback and LO
shunt capacitors) is drawn by `layout/core.py` and measures 272.3 by
197.5 um (0.054 mm2, against the plan's 0.03 mm2). The LNA (M1 and its
cascode, replica, pad diodes, Cin, Cex, tuning capacitor, bias filters,
resistors and 100 pF of decoupling) is drawn by `layout/lna.py` and measures
404.8 by 82.7 um (0.033 mm2); Ls, Lg and the transformer are off its layout,
with pins for their terminals. The LO pads' diodes are drawn by
`layout/lo_pads.py` (13.2 by 47.0 um). Each is clean in the kit's KLayout
DRC deck and in Magic, matches its schematic in netgen, and has a LEF
abstract written by Magic.

Core:

![core layout](core_layout.png)

LNA:

![LNA layout](lna_layout.png)

## Curves

Conversion gain, LNA noise figure and S11 over the band at the four locked
corners (`make band`, 2026-12-21, extracted):

![band](band.png)

The model's compression curve at tt with the chain's transient points up to
-25 dBm (`make compression`, 2026-12-21, extracted):

![compression](compression.png)

Calibration transients of cal and cal_neg at the four corners (CI,
extracted):

![calibration](calibration.png)

Trim transfer at the four corners, from the trim bench's bit weights with the
LO running (`make transfer`, 2026-12-21, extracted):

![trim](trim.png)

Offset before and after trim over 100 mismatch seeds (`make mismatch-100`,
2026-12-21, model from extracted figures):

![offsets](offsets.png)

The plots are made by `promixcal/plots.py` (`make plots`).

## Limitations

- The LO pads' ESD diodes are drawn and signed off in their own cell, but
  every figure above was simulated without them: ngspice-45 stops any
  transient once the kit's pw2nd diode is forward biased past 0.1 V, which
  the LO does on every cycle. Their .ac loading of the LO is -0.033 to 0.004 dB.
- The bias is not drawn, so its figures come from its schematic.
- Ls, Lg, the transformer and the bondwires are lumped, with no coupling
  between bondwires.
- ngspice has no periodic noise analysis and its devices are silent in
  transient. The noise figure is that of the LNA into the secondary, and the
  model's noise of the clocked mixer is an estimate from .noise with the
  quad held in each LO state. At 19.3 to 20.5 dB (CI) it is far above the LNA's.
- The model's RF levels and the compression record stop at -25 dBm, where
  the rf_in pad's lower diode reaches the same ngspice limit; the input
  compression point is at least -25 dBm.
- The core is 79 % over the plan's area budget.
