# Pad diode contacts off the grid

The first pad diode cell (the rf_in pair drawn alone, 40 um2 and 120 um of
perimeter each in four strips) failed the kit's KLayout deck at 161 places
(licon.2, licon.3, ct.1_a, ct.1_b, ct.2) and Magic at 58 (licon.2, mcon.1,
mcon.2), in DRC through signoff on 2026-12-20. LVS already matched.

Cause: the strip length came out as 14.285 um, which puts the centre of every
strip and ring side on 2.5 nm. The contact arrays are centred in their box
and each edge is rounded to the 5 nm grid on its own, so neighbouring cuts
ended 0.165 um apart or overlapped.

Fix: the strips' width and length are rounded to 10 nm, which keeps every
centre on the grid. The diode then extracts as 40.012 um2 and 119.92 um,
within LVS's 1 %, and both decks pass.
