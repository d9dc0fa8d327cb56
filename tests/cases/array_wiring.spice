* array and slice as a model run's netlist holds them, both with an SAE net
.subckt array RA0 WLEN SAE RBL_TRIP VDDP VSS
C0 SAE VSS 10f
C1 SAE VDDP 2.5f
C2 SAE xslice0_xsense_tail 0.5f
C3 RBL_TRIP VSS 3f
C4 RBL_TRIP WLEN 1f
XM1 RBL_TRIP xreplica_rbl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends array

.subckt slice BL SAE VSS
C0 SAE VSS 99f
.ends slice
