# Comparator offset from its drawing

On the first extracted core the comparator had a systematic offset of
+0.94 mV at tt with no mismatch (model_offset, tt, no samples), where the
schematic has none. The comparator bench failed at tt, because the +0.5 mV
trial after a negative decision never raised cmp.

Cause: unequal clock coupling into the StrongARM outputs. The extraction put
3.16 fF from clk_int and 0.98 fF from clk_b on outa, against 1.40 fF and
0.24 fF on outb. The output buffers sat in the logic rows with the clock gate,
and the row's channel order placed outa's tracks one pitch from the clk_int
and clk_b tracks, while outb's lay at the far end of the channel beside
outb_b.

We found it with the comparator ramps of model_offset, at the 0.5 ns step
described below, run on copies of the reduced extraction. In each copy one
group of the comparator's capacitors was averaged with their mirror images:

| capacitors averaged | offset (mV) |
|---|---|
| none | +1.04 |
| all of the comparator's | 0.00 |
| clock gate nets to outa and outb | +0.05 |
| SR latch nets to outa and outb | +1.04 |
| xa and xb to every net | +0.84 |
| supplies and tail to outa and outb | +1.29 |

Fix: the comparator is redrawn so that its two halves are mirror images.

- The latch, the precharge devices and both buffer stages are drawn once for
  side a and mirrored about the cell's centre line for side b. outa and outb
  stay inside the latch rows, and only set_n and reset_n run down to the SR
  latch, in mirrored columns.
- clk_int runs up the centre line. Every other column that crosses the pair
  has a mirrored twin, and all of them sit over source strips.
- The pair's units run ABBAABBAAB twice, so that the mirror maps a onto b.
  Its tracks (tail, xb, xa, tail) map a onto b under a half turn, and the xa
  column runs down to the xb track as the xb column must.
- Each gate column of the latch joins the other half's output column on met4.
  These two lines, one pitch apart, are the only unmirrored wiring of the
  latch.

The ports keep their places, and the cell grows from 113.6 to 115.2 um in
height. The extraction now gives:

| capacitance (fF) | outa before | outb before | outa after | outb after |
|---|---|---|---|---|
| to clk_int | 3.16 | 1.40 | 1.97 | 1.97 |
| to clk_b | 0.98 | 0.24 | 0 | 0 |
| to the SR latch outputs | 3.78 | 0.54 | 0 | 0 |
| to vdd | 6.38 | 8.17 | 6.43 | 6.43 |
| total | 43.5 | 43.4 | 28.6 | 28.6 |

xa and xb carry 75.2 fF each, against 77.0 and 75.9 fF before.

The first model_offset run on the new drawing stopped with "comparator did
not flip exactly once", and answers were wrong for inputs up to 0.5 mV. The
comparator ramps ran with a maximum step of 5 ns. At the onset of
regeneration ngspice took steps of 1.2 to 1.4 ns, and the outputs'
difference went from +1.3 mV to -58 mV in one step. The trapezoidal rule
reverses a growing mode when the step is longer than twice its time
constant, which the lighter outputs have made shorter. The same ramps with
a 0.5 ns step, or with Gear at 5 ns, gave a clean flip, so model_offset now
holds its ramps to 0.5 ns. The figures before the redrawing below are from
the 5 ns step.

| figure | before | after |
|---|---|---|
| model_offset, tt: comparator_offset_mv | 0.944 | 0.0002 |
| model_offset, tt: comparator_hysteresis_mv | 0.102 | 0.003 |
| comparator decide_ns, tt | fails | 10.92 |
| comparator decide_ns, ss_hot | | 17.34 |
| comparator decide_ns, ss_cold | | 16.43 |
| comparator decide_ns, ff_cold | | 7.88 |
| comparator decide_ns, crossed corners | | 7.92 to 17.32 |

At tt the losing output stays above 1.0 V down to inputs of 0.05 mV, so the
lighter outputs have not brought back the glitch on small inputs there.
