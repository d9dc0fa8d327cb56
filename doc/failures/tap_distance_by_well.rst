Tap distance counted from any tap
=================================

The first version of ``scripts/tap_distance.py`` measured each diffusion's distance to the
nearest tap of either kind, and gave 5.57 um for the slice. Latch-up needs a p+ diffusion in the
n-well near a well tap and an n+ diffusion near a substrate tap, and a substrate tap does nothing
for a pmos.

Cause. The script merged the tap layer as one region and ignored the n-well.

Fix. Diffusion and taps are split by the n-well, and each diffusion is measured to the taps of
its own well. The slice's data-inverter pmos then lay 6.01 um from the nearest well tap, beyond
6 um. A well tap beside it, tied to the write driver's VDDP rail, brings the slice back to
5.57 um, set by the cells between the tap rows. Unit tests now cover a pmos beside a substrate
tap and a well without a well tap.
