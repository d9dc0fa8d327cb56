hold: butterfly of the selected cell in retention, word line clamped and the array rail at vret
.include ../circuits/bitcell.spice
.csparam vret_cs = {vret}

* supplies: the periphery is off and HOLD stays at VDD
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vret}
VVDDP vddp 0 0

* word-line driver of the selected row, clamped by HOLD
XDRIVER vddp wl vdd vddp 0 wl_driver

* selected cell as two halves whose inputs are both driven by the sweep
VSWEEP x 0 0
XLEFT x q bl wl vdda 0 bitcell_half
XRIGHT x qb blb wl vdda 0 bitcell_half

* rest of its column, with the precharge devices off on the dead periphery rail
XCELL1 bl blb 0 vdda 0 bitcell
XCELL2 bl blb 0 vdda 0 bitcell
XCELL3 bl blb 0 vdda 0 bitcell
XCELL4 bl blb 0 vdda 0 bitcell
XCELL5 bl blb 0 vdda 0 bitcell
XCELL6 bl blb 0 vdda 0 bitcell
XCELL7 bl blb 0 vdda 0 bitcell
XCELL8 bl blb 0 vdda 0 bitcell
XCELL9 bl blb 0 vdda 0 bitcell
XCELL10 bl blb 0 vdda 0 bitcell
XCELL11 bl blb 0 vdda 0 bitcell
XCELL12 bl blb 0 vdda 0 bitcell
XCELL13 bl blb 0 vdda 0 bitcell
XCELL14 bl blb 0 vdda 0 bitcell
XCELL15 bl blb 0 vdda 0 bitcell
XPRECHARGE bl blb 0 vddp precharge

* The bit lines float, so the operating point finds their settled level from leakage alone.

.control
set wr_singlescale
set wr_vecnames
let step = 0.005
dc vsweep 0 $&vret_cs $&step
wrdata hold.txt v(x) v(q) v(qb) v(wl) v(bl)
rusage all
.endc
.end
