* two-input nor, unit drive
.subckt nor2_x1 A B Y VDD VSS
* series pmos stack doubled to match the inverter's pull-up
XPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends nor2_x1
