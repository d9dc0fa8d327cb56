.subckt trim_delay IN OUT TRIM0 TRIM1 TRIM2 VDDP VSS
* trim inversion, a bypass switch is on while its bit is 0
XTRIMINV0 TRIM0 TRIM_B0 VDDP VSS inverter_x1
XTRIMINV1 TRIM1 TRIM_B1 VDDP VSS inverter_x1
XTRIMINV2 TRIM2 TRIM_B2 VDDP VSS inverter_x1

* starved first stage, full-size pull-up for a fast reset
XPULLUP SLOW IN VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The input device sits at the foot so the stack nodes idle high and share no charge with SLOW.
XPULLDOWN FOOT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* starving stack, bit 0 on top
* Lengths are set from simulation, because a longer device also adds its own gate charge to discharge.
XLONG0 SLOW VDDP STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLONG1 STACK1 VDDP STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLONG2 STACK2 VDDP FOOT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.52 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bypass switches, wide so code 0 stays short
XBYPASS0 SLOW TRIM_B0 STACK1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBYPASS1 STACK1 TRIM_B1 STACK2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBYPASS2 STACK2 TRIM_B2 FOOT VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage restores polarity and edge
* pmos-heavy so it trips early on the slow falling edge
XRESTOREP OUT SLOW VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRESTOREN OUT SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_delay
