* three-input nand, unit drive
.subckt nand3_x1 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series stack tripled to match the inverter's pull-down
XNA Y A MID1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.8
XNB MID1 B MID2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=1.8 ps=1.8
XNC MID2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=1.8 ps=3.58
.ends nand3_x1
