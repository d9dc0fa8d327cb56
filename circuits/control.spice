* timing and interface logic on the periphery rail
.subckt control CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 HOLD TRIP_DELAYED OUT0 OUT1 OUT2 OUT3
+ RA0 RA1 RA2 RA3 WLEN PRE_B SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 WDEN DW0 DW1 DW2 DW3 SAE
+ Q0 Q1 Q2 Q3 VDDP VSS

* hold polarity
XHOLDB HOLD HOLD_B VDDP VSS inverter_x1

* clock buffer
* estimated wire load
CWIRE_CLK CLK VSS 10f
XCLK1 CLK CLK_B VDDP VSS inverter_x1
XCLK2 CLK_B CLK_I VDDP VSS inverter_x4

* cycle start
XCEOK1 CE_L HOLD_B CE_OK_B VDDP VSS nand2_x1
XCEOK2 CE_OK_B CE_OK VDDP VSS inverter_x1
XCYCLE1 CLK_I CE_OK DONE_B CYCLE_B VDDP VSS nand3_x1
XCYCLE2 CYCLE_B WLEN VDDP VSS inverter_x4

* late copy of the cycle
* six stages outlast the fall of the slowest word line, so precharge and the latches wait for it
XLATE1 CYCLE_B LATE1 VDDP VSS inverter_x1
XLATE2 LATE1 LATE2 VDDP VSS inverter_x1
XLATE3 LATE2 LATE3 VDDP VSS inverter_x1
XLATE4 LATE3 LATE4 VDDP VSS inverter_x1
XLATE5 LATE4 LATE5 VDDP VSS inverter_x1
XLATE6 LATE5 CYCLE_LATE_B VDDP VSS inverter_x1
XBUSY CYCLE_B CYCLE_LATE_B BUSY VDDP VSS nand2_x1
XIDLE BUSY IDLE VDDP VSS inverter_x1

* precharge off while busy
* PRE_B follows the cycle gate, two stages ahead of the word line, so the precharge devices are
* off before any word line rises. In hold the cycle gate is forced idle, so PRE_B stays low.
XPRE1 BUSY PRE_N VDDP VSS inverter_x4
XPRE2 PRE_N PRE_B VDDP VSS inverter_x16

* latch window
* the latches stay shut after CLK falls until the word line is off, so a write cannot take the next data
XOPEN1 CLK_B IDLE HOLD_B OPEN_B VDDP VSS nand3_x1
XOPEN2 OPEN_B OPEN VDDP VSS inverter_x4

* input latches
XLCE CE OPEN OPEN_B HOLD CE_L CE_L_B VDDP VSS input_latch
XLWE WE OPEN OPEN_B HOLD WE_L WE_L_B VDDP VSS input_latch
XLA0 A0 OPEN OPEN_B HOLD COL0 COL_B0 VDDP VSS input_latch
XLA1 A1 OPEN OPEN_B HOLD COL1 COL_B1 VDDP VSS input_latch
XLA2 A2 OPEN OPEN_B HOLD RA0 RA_B0 VDDP VSS input_latch
XLA3 A3 OPEN OPEN_B HOLD RA1 RA_B1 VDDP VSS input_latch
XLA4 A4 OPEN OPEN_B HOLD RA2 RA_B2 VDDP VSS input_latch
XLA5 A5 OPEN OPEN_B HOLD RA3 RA_B3 VDDP VSS input_latch
XLD0 D0 OPEN OPEN_B HOLD DW0 DW_B0 VDDP VSS input_latch
XLD1 D1 OPEN OPEN_B HOLD DW1 DW_B1 VDDP VSS input_latch
XLD2 D2 OPEN OPEN_B HOLD DW2 DW_B2 VDDP VSS input_latch
XLD3 D3 OPEN OPEN_B HOLD DW3 DW_B3 VDDP VSS input_latch

* column select
XSELN0 COL_B1 COL_B0 SEL_N0 VDDP VSS nand2_x1
XSELN1 COL_B1 COL0 SEL_N1 VDDP VSS nand2_x1
XSELN2 COL1 COL_B0 SEL_N2 VDDP VSS nand2_x1
XSELN3 COL1 COL0 SEL_N3 VDDP VSS nand2_x1
XSEL0 SEL_N0 SEL0 VDDP VSS inverter_x4
XSEL1 SEL_N1 SEL1 VDDP VSS inverter_x4
XSEL2 SEL_N2 SEL2 VDDP VSS inverter_x4
XSEL3 SEL_N3 SEL3 VDDP VSS inverter_x4
XSELB0 SEL0 SEL_B0 VDDP VSS inverter_x4
XSELB1 SEL1 SEL_B1 VDDP VSS inverter_x4
XSELB2 SEL2 SEL_B2 VDDP VSS inverter_x4
XSELB3 SEL3 SEL_B3 VDDP VSS inverter_x4

* write enable
* WDEN waits two stages after PRE_B crosses, so the precharge devices are off before the write
* driver pulls a bit line. Gated by PRE_B alone, WDEN rose 4 ps before PRE_B reached 90 % of VDD
* at ff_085C_1v98.
XWDENP1 PRE_B PRE_N_WRITE VDDP VSS inverter_x1
XWDENP2 PRE_N_WRITE PRE_WRITE VDDP VSS inverter_x1
XWDEN1 PRE_WRITE WLEN WE_L WDEN_B VDDP VSS nand3_x1
XWDEN2 WDEN_B WDEN VDDP VSS inverter_x4

* sense enable, reads only
* BUSY gates SAE, so the replica trip left over from a write cannot fire the latches once the
* input latches reopen and WE_L falls for the next read. In hold the cycle gate keeps BUSY low.
XSAE1 TRIP_DELAYED WE_L_B BUSY SAE_B VDDP VSS nand3_x1
XSAE2 SAE_B SAE VDDP VSS inverter_x4
* estimated wire load
CWIRE_SAE SAE VSS 10f

* cycle end after a read
XDONER CLK_I HOLD_B DONE_RESET VDDP VSS nand2_x1
XSAEL1 SAE SAE_N VDDP VSS inverter_x1
XSAEL2 SAE_N SAE_LATE VDDP VSS inverter_x1
XDONE1 SAE_LATE DONE DONE_B VDDP VSS nor2_x1
XDONE2 DONE_RESET DONE_B DONE VDDP VSS nor2_x1

* output valid after the first read
XVALID1 SAE VALID VALID_B VDDP VSS nor2_x1
XVALID2 HOLD VALID_B VALID VDDP VSS nor2_x1

* output drivers
XQN0 OUT0 VALID Q_N0 VDDP VSS nand2_x1
XQN1 OUT1 VALID Q_N1 VDDP VSS nand2_x1
XQN2 OUT2 VALID Q_N2 VDDP VSS nand2_x1
XQN3 OUT3 VALID Q_N3 VDDP VSS nand2_x1
XQ0 Q_N0 Q0 VDDP VSS inverter_x4
XQ1 Q_N1 Q1 VDDP VSS inverter_x4
XQ2 Q_N2 Q2 VDDP VSS inverter_x4
XQ3 Q_N3 Q3 VDDP VSS inverter_x4
.ends control
