* bit-line precharge and equaliser
.subckt precharge BL BLB PRE_B VDDP
* 0.84 um returns a written bit line to within 5 mV of VDDP in 1.6 ns at ss, -40 C, where 0.42 um takes 3.0 ns of the 4 ns window
XPBL BL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBLB BLB PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* equaliser at minimum, it only closes the last millivolts between the pair
XPEQ BL PRE_B BLB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
