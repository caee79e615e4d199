# Noise figure margin at the hot corners

The crossing sweep put the LNA noise figure at 4.04 dB at ff_hot_high (fast
devices, 1.62 V, 85 C, high passives), and the locked ss_hot corner read
4.24 dB, both less than 1 dB inside the 5 dB limit (lna_noise, schematic).

Cause: about 40 % of the noise across the secondary comes from the quad's
switches, biased at vlo with the LO off. With the primary tuned well above
the band, the gain to the secondary was low and the switches' share high.

Fix: the primary was retuned from 2 pF to 2.4 pF, which moves its peak
towards the band and raises the gain to the secondary by about 2 dB, and M1's
current was set to the planned 4.5 mA. The worst noise figure over the locked
and crossed corners is then 3.94 dB, at ss_hot. The conversion gain rises with
it and stays inside the planned 20 to 26 dB at tt.
