Column-select straps over the mux legs
======================================

The first assembly of the array put the eight column-select straps (SEL0 to SEL3 and SEL_B0 to
SEL_B3) on metal3 over the mux legs, between y -6.3 and -1.05 um, with a via2 pad at x 0.98 and
3.44 um of each column reached by a short metal2 jog from the select line. LVS of the array failed
with SEL3, SEL_B2 and SEL_B3 joined to bit lines and 12 precharge devices short, and both DRC decks
reported metal2 spacing at y -1.6 to -1.9 um.

Cause. The column's bit lines run down into the mux leg to y -2.88 um on metal2 at x 0.82 and
3.60 um, 0.32 um wide there, so the pads at 3.44 um landed on BLB and those at 0.98 um sat 0.07 um
from BL. The plan of the column's edges had listed only the lines that reach its lower edge.

Fix. The select lines are carried down on metal2 past the slice's rail strip and its WDEN strap,
and the eight straps sit between y -7.7 and -12.95 um over the slice's write driver, where no
block has metal2 on those tracks. Both decks then passed with no error and LVS matched.
