# Trim DAC switch gate bar short of its end mcon

The first drawn trim DAC failed m1.5 in the kit's KLayout deck and met1.5 in
Magic at four places, on the gate bars of the two 32-finger steering switches
(DRC of the DAC alone through signoff, layout, no corner).

Cause: the device primitive fills the gate bar's mcon row on its own pitch of
0.36 um, while the bar is sized from the licon row on a pitch of 0.34 um. At
32 fingers the end mcon lands 0.04 um from the bar's end, against 0.06 um.
Of the finger counts in the DAC only 32 is affected (4 fingers leave 0.08,
16 leave 0.09).

Fix: the DAC's own layout widens every switch gate bar by 0.03 um at both
ends. The shared primitive is unchanged, so other blocks that draw 32 fingers
will meet the same error.
