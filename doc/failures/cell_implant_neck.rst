Implant neck between side-by-side cells
=======================================

The first drawing of the compact cell passed Magic's full rules in a tile of four columns and six
rows, but the kit's KLayout deck reported nsdm.2 (n implant at least 0.38 um wide) nine times,
once at every boundary between two upright cells, at the row's mid height. Mirrored rows passed.
The twelve upright load cells of the replica's load row showed the same fault.

Cause. The right half of the cell is its left half turned 180 degrees about the centre. Each
pull-down's outer drain strip stopped at the row's centre line, so the left cell's edge diffusion
lay above that line and the right cell's below it. Their implants met across the boundary in a
diagonal neck about 0.25 um tall. Magic draws the implant from the diffusion itself and does not
check the neck.

Fix. The strip now reaches 0.10 um past the centre line, so neighbouring edge diffusions stand
side by side over 0.20 um of height at the minimum spacing, and the neck is 0.45 um tall in
upright and mirrored rows. Pitch, device sizes, contacts and the word-line strap are unchanged,
and Q and QB each gain 0.036 um2 of junction. The tile then passed both decks with no error.
