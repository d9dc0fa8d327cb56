* 6T cell, Q on the BL side and QB on the BLB side
.subckt bitcell BL BLB WL VDDA VSS
XLEFT QB Q BL WL VDDA VSS bitcell_half
XRIGHT Q QB BLB WL VDDA VSS bitcell_half
.ends bitcell
