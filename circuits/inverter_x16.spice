* logic inverter, sixteen times unit drive, for wide fan-out nets
.subckt inverter_x16 A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends inverter_x16
