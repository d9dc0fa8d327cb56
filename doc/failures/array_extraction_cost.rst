Run time of the extracted array
===============================

The drawn array was timed on the power bench at tt_027C_1v80, one core each, beside the same
bench on a clean clone of fcd44bd, whose macro ran four extracted slices and twelve schematic
columns. With Magic's extraction of the array as it comes, the run took 139.3 s against 71.6 s.
A macro bench at that ratio would have doubled the sum of CI's run times.

Cause. Two things in the extraction cost time that the schematic did not.

- The decoder's wide devices are drawn as fingers of 0.5 um, so the extraction holds 2,734
  transistors where 2,161 distinct devices do the same job. Each finger carries its own three
  body nodes, so the matrix had 16,639 equations against 13,815.
- 8,034 coupling capacitors, 3,109 of them under 0.01 fF, raised the matrix's non-zeroes from
  102,036 to 152,958, and its fill-in with them.

Fix. ``make extracted`` passes the extraction through ``reveille/parasitics.py`` before the
macro's benches take it. Parallel fingers of one transistor, with the same gate, bulk, size and
the same two diffusion nets, become one instance with ``m`` and ``mult`` set to their count and
their mean junctions, so the multiplied junctions equal the sum and the kit's mismatch is that
of the whole device. Couplings under 0.01 fF become capacitors to VSS at both their nets, so
every net keeps its total. The array's own sign-off still runs Magic's extraction as it is.

Check. The trim bench at ss_n40C_1v62 (commit 36c9f88), run on the full extraction and on each
reduction, gave
these largest differences in rising edges over its sixteen reads, and a split at SAE at code 1
of 1397.4 mV on the full extraction.

.. list-table::
   :header-rows: 1

   * - Extraction
     - RBL_TRIP (ps)
     - SAE (ps)
     - Q (ps)
     - Split at SAE, code 1 (mV)
   * - Fingers merged, every coupling kept
     - 0.6
     - 10.3
     - 9.3
     - 1396.4
   * - Fingers merged, couplings under 0.01 fF grounded
     - 3.2
     - 9.9
     - 9.3
     - 1396.8
   * - Fingers merged, couplings under 0.1 fF grounded
     - 1.3
     - 9.1
     - 26.7
     - 1401.3

Falling edges differed by up to 62 ps in every reduction, the first one included, at the ends of
cycles where the bench's table holds few time points, so those figures measure the table's
spacing more than the circuit. The 0.1 fF threshold moved Q's rising edges by up to 27 ps, so
0.01 fF is used. Under the same load as the power bench on fcd44bd (81.6 s), the power bench on
the array reduced at 0.1 fF took 97.0 s, of which the transient took 63.2 s against 62.2 s, and
its supply current read 122.54 uA against 122.66 uA on the full extraction.
