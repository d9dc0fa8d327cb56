A replica fault that the model's row cannot see
===============================================

The first circuit fault planned for the model bench drew the replica's four active cells with
their access devices at 1.28 um, twice the array's 0.64 um. The model bench at tt_027C_1v80 on
a patched copy of the tree read ``split_error_pct`` 4.2 %, under the 15 % of the row
``model_agreement``, so the fault was not caught.

Cause. The split at SAE lies within 0.1 to 0.5 V of the rail at every code. The wider replica
tripped 7 ps earlier (RBL at VDD/2 at 51.9 ps against 58.1 ps after the word line) and SAE came
14 ps earlier, which took only 33 mV from a split of 1525 mV at code 0. The model gave the same
picture on its own parameters. A replica at a quarter of its current moves the split by 9.9 %
at most, and one at six times its current by 7.0 %.

Fix. The planted fault that moves a figure of the model is the schematic cell's access device
set back to the minimum 0.42 um while the drawn slice keeps 0.64 um
(``tests/faults/bitcell_access_minimum.patch``). The model then takes its cell current from
the weaker schematic cell (151.3 uA against 212.9 uA at VDD, tt_027C_1v80) while the read path
reads the drawn cell, and ``split_error_pct`` reads 21.8 % at tt_027C_1v80.
