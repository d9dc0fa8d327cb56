trim_delay lost monotonicity with its input device at the top of the stack
==========================================================================

The first cut of ``trim_delay`` put the input NMOS at the top of the starving stack, next to
the slow node. Code 4 came out faster than code 1 in the ``trim_delay`` bench at
tt_027C_1v80 (schematic).

Cause. With the input device on top, the stack nodes idled at 0 V. At each falling edge the
slow node shared its charge with the gate capacitance of the long devices and the junctions of
the bypass switches, and how much it shared depended on which switches were on rather than on
the stack's resistance.

Fix. The input device sits at the foot of the stack, so the stack nodes idle high and the
delay follows the stack's resistance. The bench's ``monotonic`` figure and the own row
``trim_monotonic`` cover it at every corner.
