* two-input nand, unit drive
.subckt nand2_x1 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series stack doubled to match the inverter's pull-down
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
.ends nand2_x1
