Margins bench too slow for 100 samples
======================================

The first margins bench took the butterfly and the write curves from DC sweeps, the write
curves as a nested sweep of the cell input inside a sweep of the bit line. Under ``signoff``
one sample took two to four minutes at tt_027C_1v80, against the plan's 3 s a sample, and the
post script rejected the table because a nested sweep repeats its first column.

Cause. ``signoff`` starts ngspice with ``ngbehavior=hsa``. With that setting each DC sweep
point of this deck took about 33 Newton iterations instead of about 2.4 (10,858 against 787
for the 325 points of the read sweep, the same deck run with and without that one line of the
start-up file). Solver options in the deck did not change the count.

Fix. The curves are swept as quasi-static ramps of one transient, which keeps its continuation
from step to step. The bench first took the butterfly from a 100 ns ramp and the write margin
from 20 ns ramps at 91 bit-line levels 10 mV apart, about 10 s a sample. It now sweeps the open
cell's input over 804 ns while a second column on the same word line ramps each bit line of a
closed cell from VDD to 0 V in 400 ns, about 2.2 s of ngspice CPU a sample. At ss_n40C_1v62
on the schematic cell with nominal devices the ramps gave 370.7 mV RSNM against 370.4 mV from a DC sweep in 2 mV steps, and a write
margin of 584.7 mV against a DC flip at about 591 mV.
