.subckt wl_driver SEL_B WL HOLD VDDP VSS
* HOLD cuts the pull-up as well, so the clamp never fights the driver; HOLD at VDD keeps it off while VDDP ramps
XPHOLD MID HOLD VDDP VDDP sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pull-up stack of two 6 um devices, a 3 um pmos into 16 cells
XPDRIVE WL SEL_B MID VDDP sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pull-down ends the access quickly before precharge
XNDRIVE WL SEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp only holds off leakage and coupling, since the pull-up is already cut
XNCLAMP WL HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wl_driver
