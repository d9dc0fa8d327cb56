Margins bench too slow for 100 samples
======================================

The first margins bench swept the cell input in 10 mV steps inside a bit-line sweep of 5 mV
steps, about 26,000 operating points. One sample took over six minutes at tt_027C_1v80, and
the post script rejected the table because a nested sweep repeats its first column.

Cause. The write margin needs the two half-cell curves at each bit-line level, and the step
sizes had been chosen for resolution alone.

Fix. The write sweep uses 20 mV steps of the cell input and 10 mV steps of the bit line, which
sets the write margin's resolution. One sample now runs in about 10 s. The table loader takes
an unordered first column only where the caller asks for it.
