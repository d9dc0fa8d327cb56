Q took the written data at the end of a write
=============================================

In the first power run at tt_027C_1v80 (schematic), Q changed to the written word when CLK fell
at the end of a write that was followed by a read. The output must hold the last read word
until the next read.

Cause. The replica column discharges in writes too, so the delayed trip signal was still high
when the write ended. Once the input latches reopened, WE_L fell for the coming read, and the
SAE gate, which took only the trip signal, WE_L_B and HOLD_B, fired the sense latches on the
data lines that the write driver had left.

Fix. SAE is gated by BUSY in place of HOLD_B. BUSY falls before the input latches reopen, and
the cycle gate holds it low in hold. The checkerboard bench now prints ``writes_q_held``, the
writes after a read that leave Q unchanged, and the own row ``output_hold`` requires all 64. A
16-cycle run that mixes writes and reads at tt_027C_1v80 held Q through all four of its writes.
