# Model curve past the IF sweep

The model's compression curve was extended from -20 to -10 dBm, to lie
beside the chain's record up to -10 dBm. In CI's sign-off run of 2026-12-20
(commit 441ffc8) the model bench then stopped at ss_hot: at -10 dBm the
model's mix voltage of 0.851 V lay beyond the IF amplifier's swept static
curve, which ends at 0.838 V there, and the describing function refused it.
model_agreement and model_conversion_gain had no value at ss_hot, and the
run failed. The bench had been run at tt and ff_cold only after the change.

Fix: the curve stops at -20 dBm again, as in the runs at all four corners
before the change. The compression point lies above -20 dBm only where the
gain has not fallen 1 dB by then, and the search for it stops at the first
level past 1 dB (near -19 dBm at tt and ss_hot).
