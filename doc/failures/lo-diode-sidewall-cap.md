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

A pad bias was tried next, so that the LO would swing the pads about a DC
level where neither diode is forward biased. It does not help: in single
diode decks at tt, pw2nd stops the transient once it is forward biased past
0.1 V, and pd2nw stops some transients, even with no signal at all, once its
reverse bias falls below 0.8 to 1.1 V. A whole LO run (conv, 100 ns) went
through with the LO sources at 0.45 V DC at the four locked corners, and
stopped at 0.40 V at tt and at 0.55 V at ss_hot and ss_cold, so a 1 V swing
fits only a window of about 0.1 V that moves with the corner.

Fix, as far as the simulator allows: the LO pad diodes are drawn and signed
off as a cell of their own (lo_pads), with an .ac row on their loading of
the LO, and the front end's benches run without them. The core is drawn
without them again. rf_in keeps its diodes, which a -50 dBm tone leaves near
zero bias; the model's RF levels and the compression record stop at
-25 dBm, because a louder tone swings the pad past 0.1 V. The LO pad diodes
stay on the pending list with a reason that starts with "tool:".
