.subckt row_decoder RA0 RA1 RA2 RA3 WLEN HOLD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS

* address complements
XINVERT_RA0 RA0 RA0_B VDDP VSS inverter_x1
XINVERT_RA1 RA1 RA1_B VDDP VSS inverter_x1
XINVERT_RA2 RA2 RA2_B VDDP VSS inverter_x1
XINVERT_RA3 RA3 RA3_B VDDP VSS inverter_x1

* ungated predecode of RA3 RA2, settled before the clock edge
XNAND_UPPER0 RA3_B RA2_B UPPER_B0 VDDP VSS nand2_x1
XNAND_UPPER1 RA3_B RA2 UPPER_B1 VDDP VSS nand2_x1
XNAND_UPPER2 RA3 RA2_B UPPER_B2 VDDP VSS nand2_x1
XNAND_UPPER3 RA3 RA2 UPPER_B3 VDDP VSS nand2_x1
XINVERT_UPPER0 UPPER_B0 UPPER0 VDDP VSS inverter_x1
XINVERT_UPPER1 UPPER_B1 UPPER1 VDDP VSS inverter_x1
XINVERT_UPPER2 UPPER_B2 UPPER2 VDDP VSS inverter_x1
XINVERT_UPPER3 UPPER_B3 UPPER3 VDDP VSS inverter_x1

* gated predecode of RA1 RA0, WLEN on the input nearest the output
XNAND_LOWER0 WLEN RA1_B RA0_B LOWER_B0 VDDP VSS nand3_x1
XNAND_LOWER1 WLEN RA1_B RA0 LOWER_B1 VDDP VSS nand3_x1
XNAND_LOWER2 WLEN RA1 RA0_B LOWER_B2 VDDP VSS nand3_x1
XNAND_LOWER3 WLEN RA1 RA0 LOWER_B3 VDDP VSS nand3_x1
XINVERT_LOWER0 LOWER_B0 LOWER0 VDDP VSS inverter_x4
XINVERT_LOWER1 LOWER_B1 LOWER1 VDDP VSS inverter_x4
XINVERT_LOWER2 LOWER_B2 LOWER2 VDDP VSS inverter_x4
XINVERT_LOWER3 LOWER_B3 LOWER3 VDDP VSS inverter_x4

* row select, gated line on the input nearest the output
XNAND_ROW0 LOWER0 UPPER0 SEL_B0 VDDP VSS nand2_x1
XNAND_ROW1 LOWER1 UPPER0 SEL_B1 VDDP VSS nand2_x1
XNAND_ROW2 LOWER2 UPPER0 SEL_B2 VDDP VSS nand2_x1
XNAND_ROW3 LOWER3 UPPER0 SEL_B3 VDDP VSS nand2_x1
XNAND_ROW4 LOWER0 UPPER1 SEL_B4 VDDP VSS nand2_x1
XNAND_ROW5 LOWER1 UPPER1 SEL_B5 VDDP VSS nand2_x1
XNAND_ROW6 LOWER2 UPPER1 SEL_B6 VDDP VSS nand2_x1
XNAND_ROW7 LOWER3 UPPER1 SEL_B7 VDDP VSS nand2_x1
XNAND_ROW8 LOWER0 UPPER2 SEL_B8 VDDP VSS nand2_x1
XNAND_ROW9 LOWER1 UPPER2 SEL_B9 VDDP VSS nand2_x1
XNAND_ROW10 LOWER2 UPPER2 SEL_B10 VDDP VSS nand2_x1
XNAND_ROW11 LOWER3 UPPER2 SEL_B11 VDDP VSS nand2_x1
XNAND_ROW12 LOWER0 UPPER3 SEL_B12 VDDP VSS nand2_x1
XNAND_ROW13 LOWER1 UPPER3 SEL_B13 VDDP VSS nand2_x1
XNAND_ROW14 LOWER2 UPPER3 SEL_B14 VDDP VSS nand2_x1
XNAND_ROW15 LOWER3 UPPER3 SEL_B15 VDDP VSS nand2_x1

* word-line drivers
XDRIVER0 SEL_B0 WL0 HOLD VDDP VSS wl_driver
XDRIVER1 SEL_B1 WL1 HOLD VDDP VSS wl_driver
XDRIVER2 SEL_B2 WL2 HOLD VDDP VSS wl_driver
XDRIVER3 SEL_B3 WL3 HOLD VDDP VSS wl_driver
XDRIVER4 SEL_B4 WL4 HOLD VDDP VSS wl_driver
XDRIVER5 SEL_B5 WL5 HOLD VDDP VSS wl_driver
XDRIVER6 SEL_B6 WL6 HOLD VDDP VSS wl_driver
XDRIVER7 SEL_B7 WL7 HOLD VDDP VSS wl_driver
XDRIVER8 SEL_B8 WL8 HOLD VDDP VSS wl_driver
XDRIVER9 SEL_B9 WL9 HOLD VDDP VSS wl_driver
XDRIVER10 SEL_B10 WL10 HOLD VDDP VSS wl_driver
XDRIVER11 SEL_B11 WL11 HOLD VDDP VSS wl_driver
XDRIVER12 SEL_B12 WL12 HOLD VDDP VSS wl_driver
XDRIVER13 SEL_B13 WL13 HOLD VDDP VSS wl_driver
XDRIVER14 SEL_B14 WL14 HOLD VDDP VSS wl_driver
XDRIVER15 SEL_B15 WL15 HOLD VDDP VSS wl_driver
.ends row_decoder
