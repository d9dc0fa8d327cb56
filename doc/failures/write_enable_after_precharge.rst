Write enable after the precharge
================================

WDEN rose with WLEN, about 0.2 ns before PRE_B turned the precharge devices off, so each write's
driver pulled against them. WDEN is now gated by PRE_B. Two ways were run on the power bench at
ss_n40C_1v62 and ff_085C_1v98 (schematic control and array, extracted slices). The figure is the
least time from PRE_B reaching 90 % of VDD to WDEN reaching 10 % of VDD over the bench's writes.

.. list-table::
   :header-rows: 1

   * - WDEN made from
     - ss_n40C_1v62 (ns)
     - ff_085C_1v98 (ns)
   * - WLEN and WE_L (before)
     - -0.243
     - -0.162
   * - PRE_B in a NAND3 with WLEN and WE_L
     - 0.032
     - -0.004
   * - PRE_B through two inverters into that NAND3
     - 0.142
     - 0.062

The second way still let WDEN start 4 ps early at ff_085C_1v98, so the third is built.

Side effects. The word line now rises before WDEN, so the cell being written first reads its old
value onto the bit line that the driver leaves alone. At ss_n40C_1v62 that bit line droops to
about 0.6 V before the flipped cell pulls it back, and the supply current at ss_n40C_1v62 rose
from 85.9 to 90.1 uA. The input-timing bench's hold check of D watched that data line stay high,
so every hold offset failed. The check now watches the write driver's gate that must stay off
(DB for a 1, D for a 0), which is what a late D would move.
