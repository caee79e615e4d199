# LO pad diodes stop every transient with the LO running

With the pad diodes on lo_p and lo_n in the extracted core, conv at tt
stopped at 46 ps with "Timestep too small ... trouble with node rf_in"
(extracted core, schematic LNA, 2026-12-20). The same run without the four
LO diodes ran through and gave 24.46 dB. trim at tt stopped the same way at
118 ps. core_trim, which keeps the LO off, passes at every corner either way.

Cause: ngspice-45 computes the sidewall depletion capacitance wrongly once a
diode is forward biased past fcs times php. A diode card with only
cjsw = 3.6e-11 and pj = 120 um, ramped slowly into forward bias, showed
4.3 fF below 0.1 V and 928 fF above it, with level 1 and level 3 alike. The
kit's pw2nd_05v5 has php = 0.2 V, so its capacitance jumps at 0.1 V of
forward bias. The LO swings each pad a few hundred millivolts below vss, so
the pw2nd diode crosses that point every cycle. A deck of three elements
stops the same way: a 50 ohm LO source on one node, a pd2nw from it to an
ideal 1.8 V and a pw2nd to it from ground. Either diode alone runs, and so
does the pair at 10 um2 each. rf_in sees only millivolts at -50 dBm. The
compression record, which drives it up to 200 mV open circuit, was not run.

Not fixed. The diodes are drawn and match, but every bench that runs the LO
(conv, trim, cal, cal_neg, cal_die, whole, model, model_offset) needs a way
round the simulator before the core with these diodes can be simulated in
them.
