Replica load cells drew a read current through every write
==========================================================

The first power run at tt_027C_1v80 (schematic) read 781 uA against the specification's limit
of 150 uA. VDD carried a flat 2.5 mA for the whole clock-high half of every write.

Cause. The twelve load cells that give the replica word line the gate load of a full row had
both bit lines tied to VDDP. While the replica word line was high, each of them conducted a
read current from VDDP into its low storage node, and in a write the word line stays high
until CLK falls.

Fix. Each load cell has bit lines of its own that float. They discharge once and then carry no
current, and the gate load on the replica word line is unchanged. The power bench then read
86.7 uA at tt_027C_1v80.
