Run-time sum over its budget with the array drawn
=================================================

The architecture's CI budget holds the sum of ngspice's run times, with the array drawn, within
115 % of the sum for fcd44bd on the same machine. On one 8-core machine the clean-clone
``make check`` of fcd44bd summed 9,434.0 s over 633 runs in 25 minutes 49 s of ``.ci/run``, and
that of d51f2c0 11,310.9 s over 603 runs in 31 minutes 23 s, 119.9 %.

.. list-table::
   :header-rows: 1

   * - Bench
     - fcd44bd (s)
     - d51f2c0 (s)
     - Change (s)
   * - checkerboard
     - 5,961.6
     - 6,832.1
     - +870.5
   * - model, with its planted fault on fcd44bd
     - 484.1
     - 822.6
     - +338.5
   * - array_rw, new
     -
     - 534.0
     - +534.0
   * - trim
     - 516.2
     - 627.9
     - +111.7
   * - wake, power, retention and address
     - 863.1
     - 953.0
     - +89.9
   * - the rest
     - 1,609.0
     - 1,541.3
     - -67.7

The checkerboard runs 6.5 % more Newton iterations on the extracted array than on the slices and
schematic columns, and each costs more. The model bench takes its word lines and line loads from
runs of the extracted array and reads its path on the array, as the plan asks. Its planted fault
no longer reruns it (``signoff/pending``, ``model_moving_fault``).

Attempts.

1. The array's extraction is reduced for the macro's benches: parallel fingers merged and
   couplings under 0.01 fF grounded (``doc/failures/array_extraction_cost.rst``). The power bench
   at tt_027C_1v80 went from 139.3 s on Magic's extraction to 97.0 s, against 81.6 s for fcd44bd
   under the same load.
2. ``array_rw`` with the macro decks' 2 ns step ceiling in place of 50 ps took 66 and 70 s at
   ss_n40C_1v62 and tt_027C_1v80 against 102 and 108 s, but moved the sense-latch outputs' edges
   by up to 54 ps and SAE's by up to 35 ps. It was not kept.
3. ``array_rw`` on the reduced extraction took 67 and 66 s at the same corners, which would save
   about 195 s over five corners, 117.8 % in all. The array's own configuration would then no
   longer run Magic's extraction as it is, which is the check that the reduction leaves the
   array's function alone, so it was not kept.

A second clean clone, of 77a3ba4, which differs from d51f2c0 only in documents, pictures, the
pending list and a plot title, summed 11,917.4 s in 33 minutes 9 s, 126.3 %. Between the two runs
of the same code the checkerboard moved by 6 %, the address pass by 16 % and the decoder's planted
fault, which nothing here changed, by 44 %, so one pair of runs on this machine fixes the ratio to
within several percent only. A third clean clone, of 1b1e8b8, which gives the characterisation
bench the array's wiring and changes no CI bench, summed 11,981.2 s in 32 minutes 34 s, 127.0 %.

The figure stays in ``signoff/pending`` as ``ci_budget`` with its best value, 119.9 %.
