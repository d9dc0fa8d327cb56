Checkerboard at ss_n40C_1v62 started with Q high
================================================

The checkerboard run at ss_n40C_1v62 (schematic) read 512 of 512 bits and held Q through all
64 writes, but its post script rejected the run because the first read, of word 1, had no
rising Q edge.

Cause. The bench started the macro with PD low, so the operating point chose the states of
the output latch and the VALID latch. At this corner both came up set and Q was already 0xF
before the first read. Q has a reset value of 0 only after HOLD, and the bench never raised it.

Fix. Every macro bench that writes the array now starts with PD high and releases it 5 ns into
the run, as a chip does at power-up, so HOLD resets control and Q before the first edge.
