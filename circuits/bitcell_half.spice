* one inverter of the 6T cell and its access device
.subckt bitcell_half IN OUT BIT WL VDDA VSS
* pull-up at minimum so a 0.45 V bit line still overpowers it at fs, -40 C
XPU OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down 1.0 um, cell ratio 1.56 against the access device for read stability at sf, 85 C
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* access 0.64 um, above minimum to cut its threshold spread and keep write margin at fs
XPG BIT WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends bitcell_half
