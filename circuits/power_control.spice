* always-on power control: periphery header, VDDP detector and HOLD
.subckt power_control VDD VDDP PD HOLD VSS

* pd buffer
* pfets in this block are 0.18 long because a 0.15 long pfet leaks about 300 times more at ff, 85 C
XPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* header gate driver
* strong pull-up turns the header off within a few hundred picoseconds of PD
XHGP HG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak pull-down ramps the header gate over about 1 ns to hold the inrush near 20 mA
XHGN HG PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* header, 8 x 60 um at 0.18 long: about 40 mV drop at 5 mA at tt and 70 nA leakage at ff, 85 C
XH0 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=60.0 l=0.18 ad=17.4 as=17.4 pd=120.58 ps=120.58
XH1 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=60.0 l=0.18 ad=17.4 as=17.4 pd=120.58 ps=120.58
XH2 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=60.0 l=0.18 ad=17.4 as=17.4 pd=120.58 ps=120.58
XH3 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=60.0 l=0.18 ad=17.4 as=17.4 pd=120.58 ps=120.58
XH4 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=60.0 l=0.18 ad=17.4 as=17.4 pd=120.58 ps=120.58
XH5 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=60.0 l=0.18 ad=17.4 as=17.4 pd=120.58 ps=120.58
XH6 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=60.0 l=0.18 ad=17.4 as=17.4 pd=120.58 ps=120.58
XH7 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=60.0 l=0.18 ad=17.4 as=17.4 pd=120.58 ps=120.58

* vddp detector
* The detector trips near 0.75 VDD, so HOLD is released only once the periphery's
* gates have nearly full drive and PRE_B low has started the bit-line precharge.
* It is a skewed nand with PDB: wide pull-up on VDDP, weak long pull-down stack,
* and the stack is cut while PD is high so a decaying VDDP draws no crowbar current.
XDAP DETB VDDP VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDBP DETB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long and narrow to pull the threshold up
XDAN DETB VDDP DMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.07 pd=1.42 ps=0.8
XDBN DMID PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.07 as=0.29 pd=0.8 ps=2.58

* ready
XRDP READY DETB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDN READY DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge delay
* four long-channel inverters give about 1 ns from READY rising to DEL rising
XD1P D1 READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N D1 READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3N D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4P DEL D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4N DEL D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold gate
* PDB enters directly so that PD rising raises HOLD within four stages of PD
XGAP HOLD_GATE PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGBP HOLD_GATE READY VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGCP HOLD_GATE DEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series stack tripled to match a unit pull-down
XGAN HOLD_GATE PDB GMID1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.8
XGBN GMID1 READY GMID2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=1.8 ps=1.8
XGCN GMID2 DEL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=1.8 ps=3.58

* hold driver
* fan-out of about 5 into the 80 fF of clamps, resets and the PRE_B pull-down
XB1P HOLD_B HOLD_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1N HOLD_B HOLD_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P HOLD HOLD_B VDD VDD sky130_fd_pr__pfet_01v8 w=12.0 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
XB2N HOLD HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends power_control
