Inputs held high in retention
=============================

The datasheet gave no level for CE, WE, A and D while PD is high, and the last access can leave
them high. Each input latch passes its pin through a PMOS whose n-well is VDDP. With the header
off, a pin held high forward-biases that device's drain junction into VDDP and powers the
periphery from the pin. The PMOS also conducts from the pin into the latch node against the reset
device that HOLD turns on. VDDP then does not decay, and the pin draws current from its driver.
CLK, TRIM and PD drive gates only and are not affected. The retention and wake benches drive
every input low, so their rows never saw the case.

The circuit is unchanged. The datasheet's retention section, its operating conditions and the PD
row of both port tables now state that CE, WE, A and D must be low while PD is high.
