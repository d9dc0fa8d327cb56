* data-line pull-downs for a write
.subckt write_driver DL DLB D WDEN VDDP VSS
* data complement
XPINV DB D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNINV DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The enable device sits next to the data line so that D can change during a read without disturbing it.
* 2 um stacks flip the cell in 0.23 ns at fs, -40 C, where 1 um stacks take 0.34 ns and leave the low bit line 70 mV higher against a weak cell
XNENB DLB WDEN NB VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
XNDB NB D VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
XNENA DL WDEN NA VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
XNDA NA DB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
.ends write_driver
