* matched pairs with known totals in fF: BL 5, BLB 4, DL 3, DLB 3, XSENSE_XA 2, XSENSE_XB 2.1
.subckt slice BL BLB DL DLB VSS
X0 BL WL0 xcell0_q VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
C0 BL VSS 3f
C1 BL BLB 2e-15
C2 BLB VSS 2fF
C3 DL VSS 1.5f
C4 DLB VSS 1.5f
C5 DL XSENSE_XA 1.5f
C6 DLB XSENSE_XB 1.5f
C7 XSENSE_XA VSS 0.5f
C8 XSENSE_XB VSS 0.6f
.ends slice
