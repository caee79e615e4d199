# Gain estimated from an LO-off AC run

An AC run with the LO off read about 3.6 dB more gain to the mixer output than
the conversion transient.

Cause: with the LO off every switch conducts, which is not the commutating
quad's load.

Fix: every gain figure comes from a transient with the LO running.
