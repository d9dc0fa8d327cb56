Corner crossings
================

The five CI corners hold each process corner at one end of the supply and temperature ranges.
The crossings below combine the ends of the specification's ranges (1.62 to 1.98 V and -40 to
85 C) in the ways that the CI corners leave out: the slow process hot, the fast process cold at
the highest supply and hot at the lowest, and each skewed process at the other end of the
temperature range from its CI corner. At ss and ff the kit's resistor and capacitor corners
stand against the transistors. No block uses the kit's resistors or capacitors yet, so that
setting moves no figure today.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_085C_1v62
     - ss
     - 1.62
     - 85
     - low
   * - ff_n40C_1v98
     - ff
     - 1.98
     - -40
     - high
   * - ff_085C_1v62
     - ff
     - 1.62
     - 85
     - high
   * - sf_n40C_1v62
     - sf
     - 1.62
     - -40
     - typical
   * - fs_085C_1v62
     - fs
     - 1.62
     - 85
     - typical

The kit's ``sf`` section models fast NMOS and slow PMOS, and ``fs`` the reverse. The array rail
in retention (``vret``) is 1.0 V at every crossing.

Running the crossings
---------------------

The crossings are not part of CI. Their corners, benches and the project's own rows for those
benches stand in ``crossings/reveille_crossings.toml``, which lies outside ``signoff/`` and does
not include the locked limits. ``make crossings`` runs each block's shortest bench once at every
crossing with ``signoff sim``, on two cores unless ``CROSSINGS_CORES`` says otherwise, and then
prints the ngspice run time of each bench. It builds the slice's layout first, because the wake
bench simulates the slice from it.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Conditions
   * - Row decoder
     - ``row_decoder``
     - Schematic, the corner's supply
   * - Column (precharge, mux leg, write driver, sense latch)
     - ``column``
     - Schematic, the corner's supply
   * - Sense-enable delay
     - ``trim_delay``
     - Schematic, the corner's supply
   * - Header and VDDP detector
     - ``power_control``
     - Schematic, the corner's supply
   * - Cell in retention
     - ``hold``
     - Schematic, array rail at 0.9 V
   * - Cell margins
     - ``margins``
     - Schematic, 1.62 V, nominal devices (``--samples 0``)
   * - Control, replica and whole macro
     - ``wake``
     - Whole macro with the extracted slice, the corner's supply

The margins are taken at 1.62 V and the hold SNM at a 0.9 V array rail, as the specification's
rows take them. The margins at a crossing are those of nominal devices, and no mismatch sample
was run there.

Results
-------

The table holds the figures as the benches printed them in one run of
``make crossings CROSSINGS_OUT=build/helper_ci/crossings2`` on 2026-12-25. The block, cell and
margin figures come from the schematic with estimated wire loads. In the wake bench the four
slices are simulated from their extracted layout (capacitance only), as in CI, and the rest of
the macro from the schematic. A limit in the table is the one of the project's own row or of the
specification's row that holds that figure at the CI corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Bench
     - ss_085C_1v62
     - ff_n40C_1v98
     - ff_085C_1v62
     - sf_n40C_1v62
     - fs_085C_1v62
   * - Word lines wrong (pairs)
     - at most 0
     - row_decoder
     - 0
     - 0
     - 0
     - 0
     - 0
   * - WLEN to word line (ps)
     -
     - row_decoder
     - 334.43
     - 158.2
     - 238.14
     - 294.64
     - 286.34
   * - Word line held by the clamp under HOLD (mV)
     -
     - row_decoder
     - 18.2
     - 2.1756
     - 4.8537
     - 9.6342
     - 7.3019
   * - Column reads and writes correct
     - at least 4
     - column
     - 4
     - 4
     - 4
     - 4
     - 4
   * - Bit-line split at SAE (mV)
     -
     - column
     - 1121.4
     - 1421.7
     - 1116.4
     - 1355.8
     - 1023.2
   * - Sense delay (ps)
     -
     - column
     - 293.49
     - 132.44
     - 213.41
     - 223.43
     - 264.87
   * - Write delay (ps)
     -
     - column
     - 293.6
     - 121.26
     - 193.87
     - 198.68
     - 277.98
   * - Trim delay monotonic
     - at least 1
     - trim_delay
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Trim delay at code 0 (ps)
     -
     - trim_delay
     - 184.83
     - 80.467
     - 130
     - 141.84
     - 162.61
   * - Trim delay at code 7 (ps)
     -
     - trim_delay
     - 430.11
     - 158.64
     - 297.42
     - 269.79
     - 390.67
   * - Least trim step (ps)
     -
     - trim_delay
     - 28.037
     - 7.819
     - 16.411
     - 8.348
     - 19.422
   * - Release to VDDP detected (ns)
     - at most 5
     - power_control
     - 2.8863
     - 1.2803
     - 1.9844
     - 2.2493
     - 2.4502
   * - Release to HOLD low (ns)
     - at most 8
     - power_control
     - 5.4309
     - 2.3817
     - 3.8374
     - 4.6313
     - 4.5181
   * - Header drop under load (mV)
     -
     - power_control
     - 52.526
     - 32.268
     - 44.445
     - 53.676
     - 44.948
   * - Hold SNM at 0.9 V (mV)
     - at least 80 (stretch)
     - hold
     - 380.12
     - 388.78
     - 354.83
     - 330.4
     - 297.98
   * - RSNM at 1.62 V, nominal (mV)
     - at least 90
     - margins
     - 349.53
     - 340.15
     - 314.44
     - 303.4
     - 379.12
   * - Write margin at 1.62 V, nominal (mV)
     - at least 250
     - margins
     - 594.37
     - 643.67
     - 634.92
     - 722.5
     - 507.8
   * - Wake-up to first correct read (ns)
     - at most 20
     - wake
     - 13.843
     - 12.768
     - 13.278
     - 13.457
     - 13.521
   * - Cells kept through wake-up
     - at least 256
     - wake
     - 256
     - 256
     - 256
     - 256
     - 256
   * - Word-line peak before the first edge (mV)
     - at most 100
     - wake
     - 7.765
     - 10.833
     - 9.9821
     - 8.5195
     - 10.77
   * - VDDP at release (mV)
     - at most 100
     - wake
     - 10.465
     - 26.491
     - 12.962
     - 25.847
     - 6.4278

Every block works at every crossing, and every figure in the table meets its limit there. The
row decoder selects the right line at all 16 addresses and its clamp holds the word lines
under HOLD. The column reads and writes both values. The trim delay rises with every code,
although its least step falls to 7.8 ps at ff_n40C_1v98 and 8.3 ps at sf_n40C_1v62. The header
and detector release HOLD 5.4 ns after PD at ss_085C_1v62, the slowest crossing. The cell keeps
its margins at 1.62 V and its hold SNM at 0.9 V. The whole macro wakes, keeps all 256 cells and
reads its first word within 13.9 ns.
