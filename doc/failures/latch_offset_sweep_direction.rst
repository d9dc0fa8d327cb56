Latch offset measured on one staircase
======================================

The model bench took the sense latch's offset from 40 mismatch samples on one staircase of input
difference that rose from -240 mV to +240 mV in 8 mV steps, one decision a step. The mean offset
of the samples came to 5.6 to 19.6 mV at the five corners, 1.1 to 4.6 standard errors from zero,
and the same draws of the kit's mismatch give every corner the same sign. A latch whose two
sides are drawn alike has an offset that is as likely to fall on either side of zero, so the mean
had to come from the bench or from something in the latch that is not symmetric.

Runs. Each run below used the offset deck of the model bench with the staircase or the latch
changed, on a copy outside the project.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples and seed
     - Staircase
     - Mean offset (mV)
   * - ss_n40C_1v62
     - 40, seed 1
     - rising
     - 5.6
   * - ss_n40C_1v62
     - 40, seed 1
     - falling
     - 4.2
   * - ff_085C_1v98
     - 120, seed 1
     - rising
     - 11.1
   * - ff_085C_1v98
     - 120, seed 1
     - falling
     - -16.5
   * - ff_085C_1v98
     - 120, seed 7
     - rising
     - 20.6
   * - ff_085C_1v98
     - 120, seed 1, latch with its two sides swapped in the bench
     - rising
     - 18.2

Swapping DL with DLB and OUT with OUT_B at every latch kept the sign, so the schematic is not
the cause. Reversing the staircase turned the sign at ff_085C_1v98, so the mean follows the
direction of the sweep.

Cause. The latch leans towards its last decision. A nominal latch at ff_085C_1v98, given a
strong 1 or a strong 0 before each test level, repeats the earlier decision for every input
within 13 mV of zero: 0.1 ns after SAE rises, the side that fell in the last decision already
sits 26 mV below the other. On a rising staircase every decision near the offset follows a run
of decisions of 0, so each sample reads half that hysteresis above its offset, and the mean of
the samples moves by as much. At ss_n40C_1v62 the lean is within one step of the staircase,
which is why the mean there was small.

Fix. The bench now runs two rising staircases in turn in 10 mV steps, the lower one from -240 mV
to +160 mV and the upper one 80 mV above it. Near the lower staircase's crossing each of its
levels follows a level of the upper one, which reads 1, and near the upper one's crossing each
level follows one of the lower, which reads 0, so each crosses once, half the hysteresis from the
offset on either side. A first try ran one rising and one falling staircase against each other,
but where they met, a latch with 26 mV of hysteresis at ff_085C_1v98 changed its decision three
times on one staircase. The offset of a sample is the mean of its two crossings and its
hysteresis their difference. The drawn latch and the schematic latch of the nominal run are
measured the same way over +-60 mV. The lean itself is the circuit's, since a read in the macro
may follow one of the other value, so the model adds half the mean hysteresis to the split that a
read needs.

Result. On commit ed38ace the 40 samples give a mean offset of 4.1 to 5.5 mV at the five
corners, 0.8 to 1.1 standard errors from zero, and a hysteresis of 3.2 mV at ss_n40C_1v62 to
31.2 mV at ff_085C_1v98. Every corner draws the same 40 samples, so the samples' mean lies on the
same side at all five.
