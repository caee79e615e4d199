# Design failures

Each note records one failure met while the blocks were designed or drawn,
with its cause and fix. Their figures come from runs made during design on
2026-12-20 and 2026-12-21, outside CI, at the corner that each note names. Figures are from
the schematic unless the note says that the core or the LNA was extracted; the notes on
layout (quad-*, trimdac-*, comparator-layout-offset) report DRC and LVS
results of the block drawn alone. The current figures of the whole circuit
are in the project's README.
