# Tone starting before the search had ended

In the first full sign-off run the whole bench gave no figure: calibration
was done at 3.002 us, after the tone had started at 3 us (tt, schematic).
The tone was then moved to 3.6 us, and later back to 3.1 us to shorten the
run. At 3.1 us the bench gave no figure at ss_cold: with the 1 us ramp the
bias starts latest there, bias_ready rose at 2.45 us and done at 3.30 us,
after the tone (2026-12-20, extracted core).

Cause: the time from the end of the ramp to done is the bias's start-up and
ready delay plus the 0.9 us search, and it follows the corner. A fixed tone
time has to clear the slowest corner, not the typical one.

Fix: the tone starts at 3.9 us. Since the bias's DAC line check
(`bias-ready-dac-line.md`), whole at the four locked corners
(`make whole-corners`, 2026-12-21, extracted LNA and core) puts done at
3.25 us at tt, 3.45 us at ss_hot, 3.65 us at ss_cold and 3.05 us at ff_cold,
so the latest corner leaves 0.25 us before the tone. The bench's post script
still fails the run whenever done rises after the tone.
