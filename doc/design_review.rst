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
     - The smallest code that reads ships with one guard code added. The part is rejected when no
       code reads, when only code 7 reads, or when the guard code does not read as well, so a
       pass map of F P F P P P P P now rejects the part where the first plan shipped code 4.
     - ``tests/test_trim.py`` pass maps and tester files.
   * - The split estimate VDD/(2k) ignores the fall of the bit line between trip and SAE.
     - moderate
     - The split is the replica term plus cell current times the trip-to-SAE delay over the
       bit-line capacitance. RBL carries a dummy mux leg and data line.
     - ``trim`` bench prints the split at the trip and at SAE for every code. The ``model`` bench
       predicts the split at SAE from its block runs and reads every code on the read path in
       transistors. In the clean-clone run of 1d365de the two agree within
       1.5 to 3.8 % over the eight codes at the five corners (row ``model_agreement``).
   * - ``.noise`` of the sense latch with SAE held low or high gives a failure probability of
       one half or zero.
     - moderate
     - The latch is biased with SAE high and its pair held at the level where a free copy of the
       latch balances. XA and XB sit at VDD/2 behind 1 H, so the input pair integrates onto them,
       and the noise is integrated over their 3 dB band. The model rejects noise that is not
       finite, zero or negative.
     - ``model`` bench at every corner. The estimate came to 0.43 to 1.16 mV rms over bands of 2.5 to 10 GHz in the
       clean-clone run of 1d365de, against an offset sigma of 27 to 33 mV. ``tests/test_model.py`` checks the integral
       against kT/C, and rejects noise given as inf, NaN, 0, a missing file and a garbled one.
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
     - The trim is set at 1.62 V and 85 C, and the guard code must add more split than a die
       loses from there to its corner. The model checks a die with its latch offset at 6 sigma
       at its shipped code at every corner.
     - ``make trim-guard``, outside CI. On commit 6605d82 the trim condition gave the least
       split of the two runs of every process, the guard code added 14 to 34 mV (6.2 to
       12.5 ps) against a loss of 0 mV or less, and a 6-sigma die kept at least 1085 mV of
       data-line split above its need at its shipped code, code 1. The ``model`` bench prints the 6-sigma
       margin at every corner in CI.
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
     - Before the model and the logic, the clean-clone ``make check`` summed 9,023 s over 553
       runs. With them, the clean-clone run of 1d365de summed 10,202 s over 633 runs, within the
       11,000 s ceiling and 2,202 s over the 8,000 s aim, and its longest run took 1,380 s.
       ``.ci/run`` took 1,626 s (27 minutes) on 8 cores. ``tests/test_bench_times.py`` covers
       the reading of the run times.
   * - An ABBA input pair with dummies at its ends puts both A drains on the outer diffusions, so
       XA carries about 1.1 fF more than XB, which moved the latch's trip by about 70 mV at tt.
     - serious
     - Each letter is two fingers around a shared drain with TAIL on its outer diffusions, the
       row reads A A B B B B A A, and each end carries a dummy with TAIL on both sides and its
       gate on TAIL. DL and DLB are drawn as a mirrored pair.
     - ``slice`` sign-off (DRC, LVS, ``slice_rw`` at every corner). The extracted XA and XB
       differ by 0.30 % and DL and DLB by 0.25 %, printed by ``make check`` from the slice's
       parasitic netlist.
   * - The model's split was the replica term plus a constant cell current times the
       trip-to-SAE delay over the bit-line capacitance. At ss and code 1 that gives 2.2 V
       against the transistors' 1.54 V, and more than VDD at code 7.
     - serious
     - The bit line is integrated with the cell current taken from a table against the bit-line
       and word-line voltages, zero once the bit line reaches 0 V, and the word line rises as a
       ramp of the decoder's measured rise.
     - ``model`` bench against the transistor read path at every code and corner. At ss_n40C_1v62 and code 1 the model gives 1447 mV against
       the transistors' 1458 mV, and the worst error over all codes and corners is 3.8 %, at
       ff_085C_1v98 (clean-clone run of 1d365de). As a second method, the
       read path's transistor split at code 1 lies 1.8 to 3.7 % under the ``trim`` bench's
       split of the whole macro at every corner (1458 against 1484 mV at ss_n40C_1v62).
   * - The failure probability compared the latch offset with the bit-line split, while the
       latch sees the data lines, which lag through the mux leg.
     - moderate
     - The model carries the mux leg's conductance and the data-line capacitance, and judges the
       failure and the 6-sigma margin on the data-line split.
     - ``model`` bench, which prints the data-line split of the model and of the transistors for
       every code. The data-line split lies up to 90 mV under the bit-line split, and the
       model's data-line split agrees with the transistors' within 2.1 to 7.0 % at the five
       corners (clean-clone run of 1d365de).
   * - The replica's access devices drawn at another width than the array's were planned as the
       model's planted fault, but the split at SAE lies within 0.1 to 0.5 V of the rail, so a
       replica at twice its current moved ``split_error_pct`` to 4.2 % at tt_027C_1v80 only.
     - moderate
     - The planted fault is the schematic cell's access device set back to 0.42 um while the
       drawn slice keeps 0.64 um, which the model's block runs feel and the read path does not.
     - Planted fault ``bitcell_access_minimum``, caught by ``model_agreement`` until the array
       was drawn. Since then the array's LVS refuses it before any model run, so it is listed
       in the array's configuration and the model-moving fault stands open in
       ``signoff/pending``. The attempt with the replica is kept in
       ``doc/failures/model_fault_replica_width.rst``.
   * - ``.noise`` of the latch at a free balanced operating point with SAE high sits at the end
       of the decision, with a gain of 0.0044 from DL to the pair and no 3 dB point.
     - moderate
     - The pair and XA and XB are held as described above.
     - ``doc/failures/latch_noise_bias.rst``, ``model`` bench at every corner.
   * - The input latches shut after the cycle starts. OPEN falls 0.41 ns after CLK at
       ss_n40C_1v62 while WLEN rises at 0.31 ns, so an input still reaches the decoder for
       0.10 ns of the cycle (0.05 ns at ff_085C_1v98).
     - moderate
     - No change to the circuit. The datasheet's hold time of 0.6 ns covers the window with
       margin, and the benches change inputs 1 ns after the edge.
     - ``make timing``, outside CI, hold of every input group at ss and ff
       (``doc/input_timing.rst``).
   * - In a write, WDEN rises with WLEN, before PRE_B has turned the precharge off. In the
       checkerboard at ss_n40C_1v62 (clean-clone run of 6605d82) WLEN rose 0.33 ns after CLK,
       the selected BLB had fallen 100 mV by 0.55 ns and PRE_B rose at 0.60 ns, so for about
       0.2 ns the write driver pulls against the precharge devices through the mux leg.
     - minor
     - No change here. The word line rises at 0.68 ns, after PRE_B, so no cell sees the early
       fall, and the cost is in the supply current, 98.5 uA against 150 uA. Gating WDEN with
       PRE_B would remove it.
     - ``checkerboard`` waveform of the write of word 1 at ss_n40C_1v62, ``power`` at tt.

Review before the array was drawn
---------------------------------

The landed design was measured on a clean clone of fcd44bd before the array and the macro were
drawn: the slice was built and extracted, the self-test controller ran against a fault memory
written for the review, and the read model and the trim procedure ran on made-up inputs. The
plan for the layout, the model and the CI budget was revised from those findings. Where a row
names a run without a commit, it is the clean-clone ``make check`` whose figures the README gives.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The drawn cell did not tile. Its word line was one 5.3 um poly segment with one contact,
       about 1.5 kohm to the far access gate and no metal strap, and its VDDP strap landed where
       an abutting column's VSS strap goes.
     - serious
     - The cell is redrawn (``layout/bitcell.tcl``) with a metal1 word-line strap contacted in
       every cell and BL, BLB, VDDA and VSS on metal2 lines that continue by abutment.
     - LVS of the array as one block (``array`` sign-off), in which each word line is one net
       from its driver to the last column. The tile of four columns by six rows that ``make
       layout`` draws extracts each word line and bit line as one net.
   * - The cell was 7.4 by 1.8 um, 13.32 um2, with its devices along the word line, a tap in
       every cell and twice the minimum gate pitch.
     - moderate
     - 4.42 by 1.20 um, 5.304 um2, diffusions parallel to the bit lines, contacts shared with the
       mirrored neighbours and taps in tap rows (``doc/bitcell_layout.rst``).
     - ``make check`` prints the tile's pitch from its drawn edges.
   * - Q on local interconnect and QB on metal1 differed by 19 % in wiring capacitance, and the
       word line coupled 0.019 fF into BL against 0.011 fF into BLB.
     - moderate
     - The cell's right half is its left half turned about the centre, so Q and QB, BL and BLB
       and both access gates are images of each other.
     - ``make check`` prints the extracted tile: Q and QB within 0.01 %, the word line's coupling
       into BL and BLB within 0.01 %.
   * - The input pair A A B B B B A A put its A fingers 1.1 to 1.8 um from the diffusion ends
       and its B fingers 2.6 to 3.4 um, about 3 mV of offset through the kit's stress
       parameters, which a capacitance-only extraction cannot show.
     - moderate
     - The pair is A B B A in two mirrored diffusions, A B and B A, with TAIL outside and dummies
       on TAIL. A B B A B A A B in two-finger letters would need fingers of 0.375 um, under the
       kit's 0.42 um.
     - ``layout/slice.tcl`` prints each letter's distances: A and B both sit 1.085, 1.845, 2.605
       and 3.365 um from one end, a mean of 2.225 um each. XA and XB match within 0.3 % in the
       slice's extraction (``make check``).
   * - Drawn with the plain cell, the replica column sits under the word-line straps, so a read
       of row r turns on one replica cell and RBL never trips on the twelve rows without an
       active one.
     - serious
     - The replica's cells are a variant with no word-line contact. A vertical RWL on metal3
       ties the four active cells' gates, and twelve load cells with their bit-line contacts left
       out sit in a load row above the precharge, driven from the decoder's slot.
     - LVS of the array against ``circuits/replica.spice``, ``array_rw`` and the checkerboard on
       the extracted array at every corner, and the planted fault
       ``replica_word_line_contact``, which LVS catches.
   * - Taps only at the array's ends meet the 15 um that signoff's DRC checks, but not the 6 um
       that the kit applies outside its LOWTAPDENSITY marker.
     - serious
     - Tap rows at both ends and between rows 7 and 8, in every column, the replica and the
       decoder, and a well tap beside the slice's data inverter.
     - ``scripts/tap_distance.py``, run by ``make check``, prints each drawn block's largest
       distance from a diffusion to a tap of its own well. The row ``tap_distance_6um`` in
       ``signoff/pending`` says what it stands in for.
   * - CI's run time depends on the machine, so the ceiling of 11,000 s could not be read on a
       slower machine of the same kind.
     - serious
     - The budget is a ratio to fcd44bd on the same machine, and ``make check`` prints the sum
       and the wall time. Each new extraction was timed on a short run first, and the array's
       extraction is reduced for the macro's benches.
     - Clean clones of fcd44bd and d51f2c0 on one 8-core machine summed 9,434.0 s and 11,310.9 s,
       119.9 % against 115 %. The row ``ci_budget`` stays in ``signoff/pending`` with the three
       attempts in ``doc/failures/ci_budget_array.rst``.
   * - The model bench's standalone column, replica and decoder would run from schematic with no
       wiring once the array replaces the slice.
     - moderate
     - The model's read path instantiates the array, which comes from its extraction.
     - ``model`` bench rows ``model_replica_trip``, ``model_sae_time`` and ``model_data_split``.
   * - The failure figure was a Gaussian tail read 14 to 25 sigma out, for one random cell with
       the latch offset drawn afresh on every read.
     - serious
     - Die-level statistics: the weakest of 512 half-cells, each latch's offset fixed for the
       die, both polarities, the cell-current spread over 28 bias points, the replica path's
       spread from samples, and a bound past 6 sigma.
     - ``model`` bench at every corner, ``tests/test_model.py``.
   * - The trim procedure shipped a die whose longer codes fail, accepted a log with one read
       per code, gave a traceback on a non-UTF-8 byte and exited 1 for a rejected die and for an
       unreadable file alike.
     - moderate
     - Any failing code at or above the shipped one rejects the die, the log must hold the 64
       reads of the checkerboard at every code, and an unusable log exits 2 with one line.
     - ``tests/test_trim.py``, one case each.
   * - WDEN rose about 0.2 ns before PRE_B ended the precharge, so every write's driver fought
       the precharge devices.
     - minor
     - WDEN is gated by PRE_B through two inverters. Gated directly it still rose 4 ps early at
       ff_085C_1v98 (``doc/failures/write_enable_after_precharge.rst``).
     - ``power`` bench prints ``write_gap_ns``, from PRE_B at 90 % to WDEN at 10 %: 0.142 ns at
       ss_n40C_1v62 and 0.062 ns at ff_085C_1v98 (commit c52d285, slices extracted), against
       -0.243 and -0.162 ns before. ``doc/write_precharge.png`` shows the first write at both.
   * - An off-by-one in the self-test's compare pipeline shows only on a fault that March C-
       first sees in its last element, and the bench had none.
     - minor
     - The bench carries a coupling fault in which the w0 of word 29 sets bit 2 of word 35, which
       only the last element's r0 sees.
     - ``bist`` bench, case ``late_coupling``, which the controller flags at word 35 bit 2 in
       both runs.
   * - The shipped Python put ``scripts/`` on ``sys.path`` to import the bench generator's deck
       helpers.
     - minor
     - The helpers live in ``reveille/deck.py``, which the generator imports.
     - ``tests/test_decks.py`` checks that no module of ``reveille/`` touches ``sys.path``.
