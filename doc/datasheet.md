# promixcal datasheet

promixcal is a 2.45 GHz receive front end for a radar motion sensor, on
SKY130 1.8 V devices. A cascode LNA with inductive degeneration drives the
primary of a transformer, and the centre-tapped secondary drives an NMOS
switching quad directly, so the mixer has no RF transconductor pair. A
degenerated IF amplifier gives a differential output at 5 MHz. After enable,
a successive-approximation search through a StrongARM comparator sets a
signed 7-bit current DAC at the quad loads and removes the IF offset that LO
self-mixing and mismatch leave, in under 1 us.

- Conversion gain 25.3 dB at typical, at least 24.6 dB over 2.40 to 2.50 GHz
  and the four locked corners
- LNA noise figure at most 3.94 dB, S11 at most -11.3 dB over the band
- Offset after trim at most 1.3 mV on every corner, at most
  3.52 mV over 100 mismatch dies (model)
- Calibration done 0.89 us after enable
- 7.74 mA from 1.8 V at typical, LO drive excluded, plus about 30 uA of
  logic at 20 MHz
- Mixer core of 0.048 mm2 drawn, DRC and LVS clean

```
 50 ohm ── Lg (off chip) ── rf_in ── LNA ── primary ═╗ transformer (Q 8)
                                     sec_p ═══ ct ═══ sec_n
                                                │ tail 1.0 mA
 lo_p, lo_n ── C_LO ──> quad ──> mix_p, mix_n ── R_L, C_F, trim DAC
                                   └──> IF amplifier ──> if_p, if_n ──> comparator
 clk, en ──> SAR logic ──> trim[6:0], cmp_en, done
```

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for the analog blocks and the logic |
| rf_in | in | RF pad, from 50 ohm through the off-chip gate inductor Lg (6.3 nH, Q 30) |
| lo_p, lo_n | in | differential LO, -2 dBm available per side from 50 ohm, 5 MHz below RF |
| if_p, if_n | out | differential IF, for a load of 10 kohm and 1 pF |
| clk | in | 20 MHz calibration clock |
| en | in | enable, asynchronous. Low resets the logic and holds trim code 0 |
| done | out | calibration finished. The trim is held until en falls |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| RF source | 50 ohm, behind Lg of Q 30; Ls (on chip, Q 8) and the transformer (Q 8) are part of the IP |
| LO | 2.395 to 2.495 GHz, -2 dBm available per side |
| clock | 20 MHz, 1 ns edges |
| IF load | 10 kohm and 1 pF, differential |

## Calibration

Calibration starts when en rises with the supply up, the LO running and the
RF port terminated in 50 ohm. The logic is held in reset while en or the
bias's bias_ready is low, and bias_ready waits for the reference to settle and
the supply to pass 1.46 to 1.50 V, so en may also rise with the supply.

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

## Electrical characteristics

The locked corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold
(1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the passives following the
transistors. The crossings are nine more corners that set the process
against supply, temperature and the passives. Source names what was
simulated:

- extracted: ngspice on the reduction of Magic's extraction of the drawn
  core (quad, tail, trim DAC, IF amplifier, comparator), with the LNA,
  transformer and bias as schematics, which are not drawn;
- model: the Python model of `promixcal/model.py`, from block runs at the
  same corner;
- flow: the OpenROAD flow's reports for the logic.

CI is the sign-off run of 2026-12-20 on commit 7465ede (`.ci/run` on a clean
clone, every configuration ending SIGNOFF PASS). The crossings come from
`make crossings` and the records from the make targets named beside them,
all of the same day.

| parameter | limit | tt | ss_hot | ss_cold | ff_cold | crossings | source, run |
|---|---|---|---|---|---|---|---|
| conversion gain at 2.45 GHz, -50 dBm (dB) | at least 14 | 25.26 | 26.68 | 26.51 | 25.31 | 21.0 to 28.4 | extracted, CI; crossings by `make crossings` |
| conversion gain over 2.40 to 2.50 GHz (dB) | | 24.63 to 25.89 | 25.98 to 27.32 | 25.88 to 27.06 | 24.78 to 25.84 | | extracted, `make band` |
| LNA noise figure, worst in band (dB) | at most 5 | 2.85 | 3.94 | 2.78 | 1.85 | at most 3.79 | extracted, CI |
| S11, worst in band (dB) | at most -8 (stretch -10) | -23.8 | -17.2 | -16.7 | -11.3 | at most -14.6 | extracted, CI |
| input 1 dB compression (dBm) | at least -30 (stretch) | -19.4 | -18.8 | -22.5 | -22.4 | | model, CI |
| input 1 dB compression, chain at tt (dBm) | | -17.5 | | | | | extracted, `make compression` |
| trim step (mV) | at most 3 | 2.03 | 2.45 | 1.74 | 1.63 | at most 2.47 | extracted, CI |
| trim range, each sign (mV) | at least 90 | 128.9 | 154.7 | 110.5 | 103.6 | at least 102 | extracted, CI |
| offset after trim, planted offset of either sign (mV) | at most 6 | 1.29 | 0.31 | 0.22 | 0.41 | at most 0.93 | extracted, CI |
| calibration time from en (us) | at most 1.2 | 0.891 | 0.890 | 0.888 | 0.890 | at most 0.891 | extracted, CI |
| supply current after calibration, LO drive excluded (mA) | at most 10.5 at tt | 7.74 | | | | | extracted, CI |
| bias start-up after a 1 us ramp (us) | at most 2 | 0.21 | 0.39 | 0.62 | 0.06 | at most 0.69 | extracted, CI |
| peak supply current during start-up, 1 us ramp (mA) | | 8.76 | 8.21 | 5.96 | 9.81 | at most 10.6 | extracted, CI |
| supply at which bias_ready rises, 100 us ramp (V) | at most 1.6 (project) | 1.478 | 1.500 | 1.485 | 1.464 | | extracted, CI |
| comparator decision, 0.5 mV after the other sign (ns) | at most 24 (project) | 10.9 | 17.3 | 16.4 | 7.9 | at most 17.3 | extracted, CI |
| model against transistors, conversion gain (dB) | at most 1 | 0.42 | 0.55 | 0.24 | 0.79 | | model and extracted, CI |

Over mismatch, at tt with fixed seeds:

| parameter | limit | 30 seeds (CI) | 100 seeds (`make mismatch-100`) | source |
|---|---|---|---|---|
| offset after trim, worst (mV) | at most 6 | 3.52 | 3.52 | model, from each die's extracted figures |
| offset before trim (mV) | printed | -24.3 to 16.3 | -24.3 to 18.3 (sigma 10.2) | extracted |
| comparator offset, sigma (mV) | at most 0.55 (project) | 0.43 | 0.36 | extracted |
| range left beyond the offset before trim, least (mV) | at least 0 (project) | 106.8 | 106.8 | extracted |
| LNA current, sigma over mean | at most 0.05 (project) | 0.040 | | schematic LNA and bias |

The calibration benches plant an offset of about 50 mV of either sign with
unequal resistors at the IF outputs, because a corner run carries no
mismatch. The mismatch figures come from model_offset, which takes each
die's bit weights, offset before trim and comparator offset from ngspice in
one session and runs the search of the logic on them.

## Supply current

| block | mA at tt |
|---|---|
| analog, after calibration, LO drive excluded (extracted, CI) | 7.74 |
| logic at 20 MHz (flow, fast library at 1.95 V, over 1.8 V) | 0.030 |
| total | 7.77 |

The logic runs in ngspice through d_cosim and draws no current there, so its
share is taken from the flow's power report with the activity that the flow
script prints (cmp toggling a quarter of the cycles, en and bias_ready
held). The comparator clocks only during calibration.

## Behavioural model

`promixcal/model.py` writes the receive chain as a product of stages, each
with the figure that a block run at the same corner gives it:

    v_IF = A_IF D(v_mix) Z_L c T g_lna v_in

| stage | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| LNA, primary current per volt on the matched input | g_lna (mS) | 199.0 | 221.5 | 217.6 | 196.6 |
| transformer, quad current over primary current, quad held | T | 0.0748 | 0.0676 | 0.0692 | 0.0915 |
| quad, IF current over RF current, core alone with the LO running | c (2/pi ideal) | 0.602 | 0.601 | 0.607 | 0.610 |
| loads of the mix nodes at 5 MHz | Z_L (ohm) | 1362 | 1575 | 1501 | 1149 |
| IF amplifier into its load | A_IF | 1.573 | 1.623 | 1.586 | 1.601 |
| model conversion gain, -50 dBm | (dB) | 25.68 | 27.23 | 26.74 | 26.10 |
| chain on transistors, -50 dBm | (dB) | 25.26 | 26.68 | 26.51 | 25.31 |

D is the IF amplifier's describing function from its static curve, and the
RF stages' compression is interpolated from held-quad transients at levels
up to -10 dBm. The model lies above the chain at every corner, by 0.24 to
0.79 dB, because the core alone misses the current that the secondary
supplies while the switches change over and the IF current that leaks back
into it. The model's noise figure of the whole chain, 16.2 to 20.0 dB single
sideband, is an estimate from .noise with the quad held in each LO state,
because ngspice has no periodic noise analysis. It counts the held switches'
1/f noise at 5 MHz in full and misses the noise added while they change
over, so it can be wrong in either direction.

## Logic

`rtl/sar.sv` is synthesised and routed by the kit's stock OpenROAD flow on
sky130hd (`make sar-flow`), timed at the slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) libraries with a 5 % derate.

| figure | value |
|---|---|
| worst setup slack, 50 ns clock (ns) | 2.34 (slow library) |
| worst hold slack (ns) | 0.098 (fast library) |
| routing and antenna violations | 0 |
| power at 20 MHz (uW) | 53.3 at the fast library, 35.5 at the slow |

`benches/sar_bench.sv` checks the search in Icarus around a behavioural
offset, DAC and comparator over 389 cases, every trim code kept at least
once, and `benches/sar_reset.sv` checks that no output is unknown once the
reset has acted.

## Layout

The core (quad, tail, trim DAC, IF amplifier, comparator) is drawn by
`layout/core.py` and measures 266 by 181.7 um (0.048 mm2, against the plan's
0.03 mm2). It is clean in the kit's KLayout DRC deck and in Magic, and
matches `circuits/core.spice` in netgen.

![core layout](core_layout.png)

## Curves

Conversion gain, LNA noise figure and S11 over the band at the four locked
corners (`make band`, 2026-12-20, extracted):

![band](band.png)

The model's compression curve at tt with the chain's transient points
(`make compression`, 2026-12-20, extracted):

![compression](compression.png)

Calibration transients of cal and cal_neg at the four corners (CI,
extracted):

![calibration](calibration.png)

Trim transfer at the four corners, from the trim bench's bit weights with the
LO running (`make transfer`, 2026-12-20, extracted):

![trim](trim.png)

Offset before and after trim over 100 mismatch seeds (`make mismatch-100`,
2026-12-20, model from extracted figures):

![offsets](offsets.png)

The plots are made by `promixcal/plots.py` (`make plots`).

## Limitations

- The LNA, transformer and bias are not drawn, so every figure above comes
  from their schematics with estimated wire loads.
- ngspice has no periodic noise analysis and its devices are silent in
  transient. The noise figure is that of the LNA into the secondary, and the
  model's noise of the clocked mixer is an estimate from .noise with the
  quad held in each LO state.
- The core is 61 % over the plan's area budget.
- The model's compression point at tt (-19.4 dBm) lies 1.9 dB below the
  chain's (-17.5 dBm), and its curve stops at -20 dBm, where the IF
  amplifier's swept curve ends at ss_hot. The model's gain agrees with the
  chain within 0.79 dB, against the specification's 1 dB.
