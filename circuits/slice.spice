* one column with the write driver and sense latch of its bit group
.subckt slice BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SEL_B DL DLB D WDEN SAE OUT OUT_B VDDA VDDP VSS
* cells, row r on WL r
XCELL0 BL BLB WL0 VDDA VSS bitcell
XCELL1 BL BLB WL1 VDDA VSS bitcell
XCELL2 BL BLB WL2 VDDA VSS bitcell
XCELL3 BL BLB WL3 VDDA VSS bitcell
XCELL4 BL BLB WL4 VDDA VSS bitcell
XCELL5 BL BLB WL5 VDDA VSS bitcell
XCELL6 BL BLB WL6 VDDA VSS bitcell
XCELL7 BL BLB WL7 VDDA VSS bitcell
XCELL8 BL BLB WL8 VDDA VSS bitcell
XCELL9 BL BLB WL9 VDDA VSS bitcell
XCELL10 BL BLB WL10 VDDA VSS bitcell
XCELL11 BL BLB WL11 VDDA VSS bitcell
XCELL12 BL BLB WL12 VDDA VSS bitcell
XCELL13 BL BLB WL13 VDDA VSS bitcell
XCELL14 BL BLB WL14 VDDA VSS bitcell
XCELL15 BL BLB WL15 VDDA VSS bitcell

XPRE BL BLB PRE_B VDDP precharge
XMUX BL BLB DL DLB SEL SEL_B VDDP VSS mux_leg
XWRITE DL DLB D WDEN VDDP VSS write_driver
XSENSE DL DLB SAE OUT OUT_B VDDP VSS sense_latch

* The data lines span the four columns of the group, 9.6 um, plus about 10 um down to the latch.
* estimated wire load
CWIRE_DL DL VSS 4f
* estimated wire load
CWIRE_DLB DLB VSS 4f

* Pitch taken as 1.6 um tall by 2.4 um wide, routing at 0.2 fF/um on the bit lines and 0.125 fF/um on the word lines.
* estimated wire load
CWIRE_BL BL VSS 5.1f
* estimated wire load
CWIRE_BLB BLB VSS 5.1f
* estimated wire load
CWIRE_WL0 WL0 VSS 0.3f
* estimated wire load
CWIRE_WL1 WL1 VSS 0.3f
* estimated wire load
CWIRE_WL2 WL2 VSS 0.3f
* estimated wire load
CWIRE_WL3 WL3 VSS 0.3f
* estimated wire load
CWIRE_WL4 WL4 VSS 0.3f
* estimated wire load
CWIRE_WL5 WL5 VSS 0.3f
* estimated wire load
CWIRE_WL6 WL6 VSS 0.3f
* estimated wire load
CWIRE_WL7 WL7 VSS 0.3f
* estimated wire load
CWIRE_WL8 WL8 VSS 0.3f
* estimated wire load
CWIRE_WL9 WL9 VSS 0.3f
* estimated wire load
CWIRE_WL10 WL10 VSS 0.3f
* estimated wire load
CWIRE_WL11 WL11 VSS 0.3f
* estimated wire load
CWIRE_WL12 WL12 VSS 0.3f
* estimated wire load
CWIRE_WL13 WL13 VSS 0.3f
* estimated wire load
CWIRE_WL14 WL14 VSS 0.3f
* estimated wire load
CWIRE_WL15 WL15 VSS 0.3f
.ends slice
