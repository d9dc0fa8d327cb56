Precharge released level with the word line
===========================================

In an early 16-cycle run of the macro at ss_n40C_1v62 (schematic), PRE_B reached VDD/2
0.39 ns after WLEN, while the replica bit line was already falling. It crossed VDD/2 57 ps
later. The precharge devices fought the cells for the first part of the access.

Cause. PRE_B was made from WLEN through two NOR gates and two inverters, four stages after
WLEN, while the word line is also four stages after WLEN.

Fix. PRE_B is now made from the cycle gate's output, the stage before WLEN, through a NAND2
with the late copy of the cycle, an inverter_x4 and an inverter_x16. It rises two stages before
any word line. In hold the cycle gate is held idle, so PRE_B stays low.
