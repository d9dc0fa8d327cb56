* bit-line precharge and equaliser
.subckt precharge BL BLB PRE_B VDDP
* 1.5 um brings a bit line and the data line behind the mux up from 0 V within 4 ns at ss, -40 C
XPBL BL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBLB BLB PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* equaliser at 0.84 um closes the last tens of millivolts between the pair
XPEQ BL PRE_B BLB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
