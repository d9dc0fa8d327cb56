* replica word line, replica bit line and trip detector
.subckt replica WLEN HOLD RBL_TRIP PRE_B VDDA VDDP VSS

* replica word-line path, the gated decoder path with its other inputs tied on
XGATE1 WLEN VDDP VDDP GATED_B VDDP VSS nand3_x1
XGATE2 GATED_B GATED VDDP VSS inverter_x4
XFINAL GATED VDDP SEL_B VDDP VSS nand2_x1
XDRIVER SEL_B RWL HOLD VDDP VSS wl_driver
* the real gated predecode line fans out to four final gates
XFANOUT1 GATED VSS FANOUT1 VDDP VSS nand2_x1
XFANOUT2 GATED VSS FANOUT2 VDDP VSS nand2_x1
XFANOUT3 GATED VSS FANOUT3 VDDP VSS nand2_x1

* k = 4 active cells, storage node held at 0 on the RBL side
XACTIVE0 VDDA ZERO0 RBL RWL VDDA VSS bitcell_half
XACTIVE0B ZERO0 ONE0 RBLB RWL VDDA VSS bitcell_half
XACTIVE1 VDDA ZERO1 RBL RWL VDDA VSS bitcell_half
XACTIVE1B ZERO1 ONE1 RBLB RWL VDDA VSS bitcell_half
XACTIVE2 VDDA ZERO2 RBL RWL VDDA VSS bitcell_half
XACTIVE2B ZERO2 ONE2 RBLB RWL VDDA VSS bitcell_half
XACTIVE3 VDDA ZERO3 RBL RWL VDDA VSS bitcell_half
XACTIVE3B ZERO3 ONE3 RBLB RWL VDDA VSS bitcell_half

* 12 idle cells on RBL, word line off, storage node at 0 so they leak like the worst real column
XIDLE4 VDDA IDLE4 RBL VSS VDDA VSS bitcell_half
XIDLE5 VDDA IDLE5 RBL VSS VDDA VSS bitcell_half
XIDLE6 VDDA IDLE6 RBL VSS VDDA VSS bitcell_half
XIDLE7 VDDA IDLE7 RBL VSS VDDA VSS bitcell_half
XIDLE8 VDDA IDLE8 RBL VSS VDDA VSS bitcell_half
XIDLE9 VDDA IDLE9 RBL VSS VDDA VSS bitcell_half
XIDLE10 VDDA IDLE10 RBL VSS VDDA VSS bitcell_half
XIDLE11 VDDA IDLE11 RBL VSS VDDA VSS bitcell_half
XIDLE12 VDDA IDLE12 RBL VSS VDDA VSS bitcell_half
XIDLE13 VDDA IDLE13 RBL VSS VDDA VSS bitcell_half
XIDLE14 VDDA IDLE14 RBL VSS VDDA VSS bitcell_half
XIDLE15 VDDA IDLE15 RBL VSS VDDA VSS bitcell_half

* 12 load cells on RWL so it carries a full word line of access gates
* Their bit lines float, because load cells on a precharged rail would draw a read current for
* as long as the replica word line is high.
XLOAD4 LOAD_BL4 LOAD_BLB4 RWL VDDA VSS bitcell
XLOAD5 LOAD_BL5 LOAD_BLB5 RWL VDDA VSS bitcell
XLOAD6 LOAD_BL6 LOAD_BLB6 RWL VDDA VSS bitcell
XLOAD7 LOAD_BL7 LOAD_BLB7 RWL VDDA VSS bitcell
XLOAD8 LOAD_BL8 LOAD_BLB8 RWL VDDA VSS bitcell
XLOAD9 LOAD_BL9 LOAD_BLB9 RWL VDDA VSS bitcell
XLOAD10 LOAD_BL10 LOAD_BLB10 RWL VDDA VSS bitcell
XLOAD11 LOAD_BL11 LOAD_BLB11 RWL VDDA VSS bitcell
XLOAD12 LOAD_BL12 LOAD_BLB12 RWL VDDA VSS bitcell
XLOAD13 LOAD_BL13 LOAD_BLB13 RWL VDDA VSS bitcell
XLOAD14 LOAD_BL14 LOAD_BLB14 RWL VDDA VSS bitcell
XLOAD15 LOAD_BL15 LOAD_BLB15 RWL VDDA VSS bitcell
* estimated wire load
CWIRE_RWL RWL VSS 4.8f

* replica bit-line precharge
XPRECHARGE RBL RBLB PRE_B VDDP precharge
* estimated wire loads, equal to a column's bit lines
CWIRE_RBL RBL VSS 5.1f
CWIRE_RBLB RBLB VSS 5.1f

* dummy mux leg and data line give RBL the selected bit line's load
XMUXON RBL RBLB RDL RDLB VDDP VSS VDDP VSS mux_leg
XMUXOFF1 VDDP VDDP RDL RDLB VSS VDDP VDDP VSS mux_leg
XMUXOFF2 VDDP VDDP RDL RDLB VSS VDDP VDDP VSS mux_leg
XMUXOFF3 VDDP VDDP RDL RDLB VSS VDDP VDDP VSS mux_leg
XDUMMYWRITE RDL RDLB VSS VSS VDDP VSS write_driver
XDUMMYSENSE RDL RDLB VSS DUMMYOUT DUMMYOUT_B VDDP VSS sense_latch
* estimated wire loads, equal to a bit group's data lines
CWIRE_RDL RDL VSS 4f
CWIRE_RDLB RDLB VSS 4f

* trip detector
XTRIP RBL RBL_TRIP VDDP VSS inverter_x1
.ends replica
