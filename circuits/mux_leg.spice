* column select, one transmission gate on each bit line
.subckt mux_leg BL BLB DL DLB SEL SEL_B VDDP VSS
* nmos 1.5 um carries the write low level against the cell pull-up
XNBL BL SEL DL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNBLB BLB SEL DLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* pmos 1.0 um passes the read split near VDDP with little lag onto the data line
XPBL BL SEL_B DL VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBLB BLB SEL_B DLB VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mux_leg
