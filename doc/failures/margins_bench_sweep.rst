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

Fix. The curves are swept as quasi-static ramps of one transient: 100 ns for the read
butterfly, then 20 ns at each of 91 bit-line levels 10 mV apart. The transient keeps its
continuation from step to step, so a sample runs in about 10 s. On two samples at
tt_027C_1v80 the ramps gave the same RSNM and write margin as the DC sweeps within 0.2 mV.
The step between bit-line levels sets the write margin's resolution.
