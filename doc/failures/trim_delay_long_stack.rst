trim_delay steps did not follow the lengths of the starving devices
===================================================================

Starving devices of 1, 2 and 4 um length, weighted like the code bits, gave steps that
depended more on a device's place in the stack than on its length (``trim_delay`` bench,
tt_027C_1v80, schematic).

Cause. Devices that long behave as a distributed RC line. Their gate and channel capacitance
is a large part of the slow node's load, so each added length added capacitance as well as
resistance.

Fix. The starving devices are short (0.25, 0.35 and 0.52 um, set from simulation rather than
in proportion), so the stack acts as a resistor. The steps are still unequal, about 1 : 2.3 :
4.3 at tt and up to 38 ps at sf_085C_1v62, which the trim's range in picoseconds per corner
must state.
