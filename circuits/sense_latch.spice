* strongarm sense amplifier and the sr latch that holds its result
.subckt sense_latch DL DLB SAE OUT OUT_B VDDP VSS
* tail
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair 3 x 0.4 um, 1.2 um2 for about 18 mV pair offset at modest data-line load
XINA XA DL TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XINB XB DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled pair
XNCA SB RB XA VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCB RB SB XB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCA SB RB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCB RB SB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while SAE is low
XPRSA SB SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRSB RB SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRXA XA SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRXB XB SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SB low sets OUT and RB low resets it.
* nand sr latch at twice unit drive into the output driver's nand2_x1, OUT_B drives only its own latch
XPS1 OUT SB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 OUT OUT_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1 OUT OUT_B NS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
XNS2 NS SB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
XPR1 OUT_B RB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR2 OUT_B OUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR1 OUT_B OUT NR VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
XNR2 NR RB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
.ends sense_latch
