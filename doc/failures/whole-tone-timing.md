# Tone starting before the search had ended

In the first full sign-off run the whole bench gave no figure: calibration
was done at 3.002 us, after the tone had started at 3 us (tt, schematic).

Cause: bias_ready rises about 1.1 us after the 1 us ramp at tt, and the
search then takes about 0.9 us, which leaves no margin to a tone at 3 us.

Fix: the tone starts at 3.6 us. The bench's post script still fails the run
whenever done rises after the tone.
