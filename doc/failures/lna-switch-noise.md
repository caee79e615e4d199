# LNA noise figure 5.4 dB

The first RF chain had a noise figure of 5.4 dB at tt, 53 % of it from the
quad's switches.

Cause: the secondary presented too high a source impedance to the switches.

Fix: smaller secondary halves (1.5 nH each) and a primary tuned above the band
(below), which gives 2.95 dB at tt. Lowering the gain with more Cex and Ls was
tried first and dropped: it cost 2 dB of noise figure for 4 dB of gain.
