Cell sizing
===========

The 6T cell uses a pull-down of 1.0/0.15 um, an access device of 0.64/0.15 um and a pull-up of
0.42/0.15 um. Read stability is weakest at sf_085C_1v62, where the kit's ``sf`` section gives
fast NMOS and slow PMOS, and writing is hardest at fs_n40C_1v62. The threshold spread of a
minimum 0.42/0.15 NMOS is about 55 mV, so the pull-down and access devices sit above minimum
width, and the cell ratio (pull-down over access current) was set near 1.6 for read stability
while the access device stays more than three times stronger than the pull-up for writing.

The sizes were taken from the one-device Id-Vg bench ``benches/idvg.sp``, which sweeps the gate
of each device with its drain at VDD. The table gives the drain current at full gate drive
(``signoff sim signoff/reveille.toml idvg``, schematic, nominal devices).

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS 0.42/0.15 (uA)
     - Pull-down (uA)
     - Access (uA)
     - Pull-up (uA)
     - Cell ratio
     - Pull-up ratio
   * - sf_085C_1v62
     - 164
     - 384
     - 241
     - 47
     - 1.59
     - 0.20
   * - fs_n40C_1v62
     - 131
     - 374
     - 221
     - 68
     - 1.69
     - 0.31
   * - tt_027C_1v80
     - 185
     - 476
     - 290
     - 76
     - 1.64
     - 0.26

The margins over 100 mismatch samples at 1.62 V are in the README's results.
