# Design failures

Each note records one failure met while the blocks were designed, with its
cause and fix. Their figures come from the block benches run during design
on 2026-12-20, outside CI, at the corner that each note names, on the
schematic. The current figures of the whole circuit are in the project's
README.
