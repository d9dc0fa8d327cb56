* logic inverter, unit drive
.subckt inverter_x1 A Y VDD VSS
* pmos twice the nmos for near-equal edges
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends inverter_x1
