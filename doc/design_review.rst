Design review
=============

The plan was reviewed against the specification before any circuit was designed, and a second
review of the plan followed. The table keeps each failing case that held, its severity, the fix
and the test or run that covers it. A run named here without more is the clean-clone ``make check``
whose figures the README's results give.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Wake-up after a long frame: clamps and control reset followed PD alone, so a cycle latch
       that powered up set could raise a word line on bit lines near 0 V.
     - serious
     - HOLD comes from an always-on VDDP detector plus a delay. It drives every clamp, the
       replica's too, holds PRE_B low and resets control until VDDP is up.
     - ``wake`` bench from the retention state, word-line peak before the first edge;
       ``power_control`` bench, rows ``vddp_detect`` and ``hold_release``.
   * - A short transient of retention never reaches the retention state, so a wake run wakes a
       live periphery and the array current reads low.
     - serious
     - Retention and wake start from VDDP, bit lines and periphery at 0 V with the cells preset.
     - ``retention`` and ``wake`` benches. The wake bench prints VDDP at release, which the own
       row ``wake_start_state`` holds below 100 mV.
   * - Access time with kit flip-flops on the clock path came to 5.0 to 5.4 ns at the slow corner.
     - serious
     - Transparent input latches of our own, address predecoded while CLK is low, WLEN gating
       only the last predecode stage, SR latch of the sense latch holding Q.
     - ``checkerboard`` at every corner, row ``access_time``.
   * - The write target was set at the easier skew corner, with minimum-size access and
       pull-down devices.
     - serious
     - Targets at sf_085C_1v62 (read) and fs_n40C_1v62 (write), pull-down 1.0/0.15 and access
       0.64/0.15.
     - One-device Id-Vg run at sf and fs, ``margins`` over 100 samples at every corner.
   * - A decoder read literally selects the rows where both predecode groups are unselected.
     - moderate
     - NAND2 and inverter ungated, NAND3 with WLEN and inverter gated, final NAND2, inverting
       driver.
     - ``row_decoder`` bench, row ``row_decode``.
   * - Reads in ascending order leave Q still on 30 of 128 reads, so access time has no edge.
     - moderate
     - Reads ordered so that Q toggles on every read, Q reset to 0, and a missing edge fails.
     - ``tests/test_reads.py`` missing-edge cases, ``tests/test_patterns.py`` read orders.
   * - The checkerboard cannot see an aliased address bit or crossed data bits.
     - moderate
     - An address pass writes each word with its own address code.
     - ``address`` bench, row ``address_typical``, planted fault ``row_decoder_a3_low``. With
       the fault at tt_027C_1v80 the address pass read 224 of 256 bits and the checkerboard 512
       of 512 (schematic, ``signoff sim`` of each bench on a patched copy of the tree).
   * - Trim search with only code 7 passing, no code passing, or passes that are not monotone.
     - moderate
     - Smallest c with c and c + 1 passing ships c + 1, otherwise the part is rejected.
     - ``tests/test_trim.py`` pass maps.
   * - The split estimate VDD/(2k) ignores the fall of the bit line between trip and SAE.
     - moderate
     - The split is the replica term plus cell current times the trip-to-SAE delay over the
       bit-line capacitance. RBL carries a dummy mux leg and data line.
     - ``trim`` bench prints the split at the trip and at SAE for every code. The model is not
       built yet.
   * - ``.noise`` of the sense latch with SAE held low or high gives a failure probability of
       one half or zero.
     - moderate
     - The latch is to be biased at its metastable point with SAE high.
     - Not built yet, listed in ``signoff/pending``.
   * - CI time with every whole-macro bench writing the array.
     - moderate
     - Only checkerboard and address write the array, the rest preset the cells with ``.ic``,
       and the plan was set from a timed 16-cycle run.
     - Timed run in the README, bench run times printed by ``make check``.
   * - The input latches reopened at the CLK fall while a write still drove the cell, so data
       launched from rising-edge flip-flops could overwrite the word being written.
     - serious
     - The latch window is the AND of CLK low, HOLD low and the cycle being idle, where idle
       follows the word line's fall through six stages. Benches change every input one hold
       time after the rising edge.
     - ``checkerboard`` and ``address`` benches, which change inputs 1 ns after each edge.
   * - The wake-up row passed when cells lost their data, since only ``wake_ns`` was limited.
     - serious
     - The wake bench prints ``wake_ns`` only when the read is right and all 256 cells hold,
       and the own row ``wake_cells_kept`` needs 256.
     - ``wake`` bench at every corner.
   * - One trim code is chosen at one condition and never checked at the others. The replica
       part of the split is VDD/8, 45 mV lower at 1.62 V than at 1.98 V.
     - moderate
     - The trim is to be set at 1.62 V and 85 C, the smallest split, and the guard step sized
       above the split lost from there to the worst corner. The model is to check dies with
       offset at one fixed code across all corners.
     - Not built yet, listed in ``signoff/pending``.
   * - The read butterfly held its bit lines through the precharge devices alone. At
       ss_n40C_1v62 nominal the bit line fell to 0.23 V during the sweep and RSNM read 439 mV,
       against 370 mV with both bit lines held at VDD.
     - serious
     - Bench sources hold both bit lines of the open cell at VDD during the sweep, with the
       rest of its column attached and the word line from its own row_decoder.
     - ``margins`` at ss_n40C_1v62, nominal devices, gave 370.7 mV. A DC sweep of the same deck
       in 2 mV steps with the bit lines held gave 370.4 mV. Over 100 samples at each of the five
       corners at 1.62 V the least RSNM is 227.5 mV, at sf_085C_1v62 (row ``rsnm``).
   * - The write margin was read as the level of the data-line source behind the mux (381 mV at
       ss_n40C_1v62 nominal), where a sweep of the bit line itself flips the cell at 583 to
       591 mV. Driving through the write driver instead lets the far bit line float and droop.
     - serious
     - A whole cell in a second column on the same word line starts with Q high. BL falls from
       VDD to 0 V in 400 ns at its node while BLB is held at VDD, then BLB falls while BL is held.
       The margin is the lesser bit-line voltage at which Q and QB cross. No write driver is
       connected.
     - ``margins`` at ss_n40C_1v62, nominal devices, gave 584.7 mV on BL and 589.9 mV on BLB. A
       DC sweep of BL in 2 mV steps flipped the cell at 591 mV, so the ramp reads up to 7 mV
       low. Over 100 samples at each of the five corners at 1.62 V the least write margin is
       440.1 mV, at fs_n40C_1v62 (row ``write_margin``). The flip finder has unit tests in
       ``tests/test_butterfly.py``.
   * - The supply-current bench wrote each word with the value it already held, so no cell
       flipped.
     - moderate
     - Every write stores the inverse of the word that it holds at that moment, and reads and
       writes still alternate at 50 MHz. The reads return 0xF and 0x0 in turn.
     - ``power`` at tt_027C_1v80, nominal devices, gave 88.9 uA with the slices as schematic
       and 98.5 uA with the slices from their extracted layout (row ``supply_current``).
   * - CI took 83 to 93 of the 120 minutes a landing allows, with about 35,000 s of run time,
       before the layout, model and logic. A 2-core machine could not have finished it.
     - serious
     - ``.option klu`` and a 2 ns step ceiling in the macro's transient decks, one slow ramp a
       side for the write margin in place of 91 stepped levels, Q alone preset in the benches
       that start from a preset state, and every run's time printed from ngspice's ``rusage``.
     - The clean-clone ``make check`` summed 9,023 s over 553 runs, within the 11,000 s ceiling
       and 1,023 s over the 8,000 s aim, and its longest run took 1,280 s. ``.ci/run`` took 22
       minutes on 8 cores. ``tests/test_bench_times.py`` covers the reading of the run times.
   * - An ABBA input pair with dummies at its ends puts both A drains on the outer diffusions, so
       XA carries about 1.1 fF more than XB, which moved the latch's trip by about 70 mV at tt.
     - serious
     - Each letter is two fingers around a shared drain with TAIL on its outer diffusions, the
       row reads A A B B B B A A, and each end carries a dummy with TAIL on both sides and its
       gate on TAIL. DL and DLB are drawn as a mirrored pair.
     - ``slice`` sign-off (DRC, LVS, ``slice_rw`` at every corner). The extracted XA and XB
       differ by 0.30 % and DL and DLB by 0.25 %, printed by ``make check`` from the slice's
       parasitic netlist.
