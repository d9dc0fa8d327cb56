* two rows by two columns of access devices, with the capacitors of the labelled cell
.subckt tile
X0 Q WL0 BL0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X1 QB WL0 BLB0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X2 a_1# WL0 BL1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X3 a_2# WL0 BLB1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X4 BL0 WL1 a_3# VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X5 BLB0 WL1 a_4# VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X6 BL1 WL1 a_5# VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X7 BLB1 WL1 a_6# VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X8 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 Q VSS 0.4f
C1 Q VDDA 0.2f
C2 QB VSS 0.5f
C3 QB VDDA 0.1f
C4 WL1 BL0 0.07f
C5 WL1 BLB0 0.06f
C6 WL1 VSS 1f
.ends
