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

* k = 4 active cells in rows 12 to 15, storage node held at 0 on the RBL side
XACTIVE12 VDDA ZERO12 RBL RWL VDDA VSS bitcell_half
XACTIVE12B ZERO12 ONE12 RBLB RWL VDDA VSS bitcell_half
XACTIVE13 VDDA ZERO13 RBL RWL VDDA VSS bitcell_half
XACTIVE13B ZERO13 ONE13 RBLB RWL VDDA VSS bitcell_half
XACTIVE14 VDDA ZERO14 RBL RWL VDDA VSS bitcell_half
XACTIVE14B ZERO14 ONE14 RBLB RWL VDDA VSS bitcell_half
XACTIVE15 VDDA ZERO15 RBL RWL VDDA VSS bitcell_half
XACTIVE15B ZERO15 ONE15 RBLB RWL VDDA VSS bitcell_half

* 12 idle cells in rows 0 to 11, word line off, storage node at 0 so they leak like the worst real column
XIDLE0 VDDA ZERO0 RBL VSS VDDA VSS bitcell_half
XIDLE0B ZERO0 ONE0 RBLB VSS VDDA VSS bitcell_half
XIDLE1 VDDA ZERO1 RBL VSS VDDA VSS bitcell_half
XIDLE1B ZERO1 ONE1 RBLB VSS VDDA VSS bitcell_half
XIDLE2 VDDA ZERO2 RBL VSS VDDA VSS bitcell_half
XIDLE2B ZERO2 ONE2 RBLB VSS VDDA VSS bitcell_half
XIDLE3 VDDA ZERO3 RBL VSS VDDA VSS bitcell_half
XIDLE3B ZERO3 ONE3 RBLB VSS VDDA VSS bitcell_half
XIDLE4 VDDA ZERO4 RBL VSS VDDA VSS bitcell_half
XIDLE4B ZERO4 ONE4 RBLB VSS VDDA VSS bitcell_half
XIDLE5 VDDA ZERO5 RBL VSS VDDA VSS bitcell_half
XIDLE5B ZERO5 ONE5 RBLB VSS VDDA VSS bitcell_half
XIDLE6 VDDA ZERO6 RBL VSS VDDA VSS bitcell_half
XIDLE6B ZERO6 ONE6 RBLB VSS VDDA VSS bitcell_half
XIDLE7 VDDA ZERO7 RBL VSS VDDA VSS bitcell_half
XIDLE7B ZERO7 ONE7 RBLB VSS VDDA VSS bitcell_half
XIDLE8 VDDA ZERO8 RBL VSS VDDA VSS bitcell_half
XIDLE8B ZERO8 ONE8 RBLB VSS VDDA VSS bitcell_half
XIDLE9 VDDA ZERO9 RBL VSS VDDA VSS bitcell_half
XIDLE9B ZERO9 ONE9 RBLB VSS VDDA VSS bitcell_half
XIDLE10 VDDA ZERO10 RBL VSS VDDA VSS bitcell_half
XIDLE10B ZERO10 ONE10 RBLB VSS VDDA VSS bitcell_half
XIDLE11 VDDA ZERO11 RBL VSS VDDA VSS bitcell_half
XIDLE11B ZERO11 ONE11 RBLB VSS VDDA VSS bitcell_half

* 12 load cells on RWL so it carries a full word line of access gates
* Their bit-line contacts are left out, because load cells on a precharged rail would draw a read
* current for as long as the replica word line is high.
XLOAD1 LOAD_BL1 LOAD_BLB1 RWL VDDA VSS bitcell
XLOAD2 LOAD_BL2 LOAD_BLB2 RWL VDDA VSS bitcell
XLOAD3 LOAD_BL3 LOAD_BLB3 RWL VDDA VSS bitcell
XLOAD4 LOAD_BL4 LOAD_BLB4 RWL VDDA VSS bitcell
XLOAD5 LOAD_BL5 LOAD_BLB5 RWL VDDA VSS bitcell
XLOAD6 LOAD_BL6 LOAD_BLB6 RWL VDDA VSS bitcell
XLOAD7 LOAD_BL7 LOAD_BLB7 RWL VDDA VSS bitcell
XLOAD8 LOAD_BL8 LOAD_BLB8 RWL VDDA VSS bitcell
XLOAD9 LOAD_BL9 LOAD_BLB9 RWL VDDA VSS bitcell
XLOAD10 LOAD_BL10 LOAD_BLB10 RWL VDDA VSS bitcell
XLOAD11 LOAD_BL11 LOAD_BLB11 RWL VDDA VSS bitcell
XLOAD12 LOAD_BL12 LOAD_BLB12 RWL VDDA VSS bitcell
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

* Dummy write driver, sized as a bit group's: its pull-down stacks with WDEN and D at VSS. DB sits at
* VDDP, where the data inverter would hold it, and the inverter itself touches neither data line.
XNENA RDL VSS NA VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
XNDA NA VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
XNENB RDLB VSS NB VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
XNDB NB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58

* Dummy sense latch, sized as a bit group's: its input pair on the data lines with the tail off and
* both drains held at VDDP. The cross-coupled pair and the SR latch behind the drains never switch
* with SAE at VSS, so they are left out.
XTAIL TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINA XA RDL TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XINB XB RDLB TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPRXA XA VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRXB XB VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* estimated wire loads, equal to a bit group's data lines
CWIRE_RDL RDL VSS 4f
CWIRE_RDLB RDLB VSS 4f

* trip detector
XTRIP RBL RBL_TRIP VDDP VSS inverter_x1
.ends replica
