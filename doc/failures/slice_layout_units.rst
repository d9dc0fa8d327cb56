The first slice layout came out at twice its drawn size
========================================================

The first build of ``layout/slice.tcl`` extracted every bit cell with W = 2.0 um and L = 0.3 um
pull-downs in place of 1.0 um and 0.15 um, so LVS failed on every device size.

Cause. Under the kit's Magic start-up file, ``box values`` reads its numbers in lambda, which is
0.01 um in this technology, while the script's coordinates were converted to 5 nm units.

Fix. The script sets ``units internal`` and ``snap internal`` before it draws, so every box is
given in internal units of 5 nm, and every extracted size then agreed with the schematic.
