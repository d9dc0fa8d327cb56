idvg: one-device Id-Vg of the cell's transistors, saturation at the corner's supply
.csparam vdd_cs = {vdd}

* nfets with their drains at VDD through their own sources
VGATE gate 0 0
VDMINIMUM dminimum 0 {vdd}
VDPULLDOWN dpulldown 0 {vdd}
VDACCESS daccess 0 {vdd}
XMINIMUM dminimum gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLDOWN dpulldown gate 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XACCESS daccess gate 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* pfet with its source at VDD and its drain at 0 V
VSUPPLY psource 0 {vdd}
VPGATE pgate 0 {vdd}
VDPULLUP dpullup 0 0
XPULLUP dpullup pgate psource psource sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set wr_singlescale
set wr_vecnames
let supply = vdd_cs
let step = 0.01
dc vgate 0 $&supply $&step
wrdata idvg_n.txt i(vdminimum) i(vdpulldown) i(vdaccess)
let top = length(v(gate)) - 1
let minimum_ua = abs(i(vdminimum)[top]) * 1e6
let pulldown_ua = abs(i(vdpulldown)[top]) * 1e6
let access_ua = abs(i(vdaccess)[top]) * 1e6
let cell_ratio = pulldown_ua / access_ua
print minimum_ua pulldown_ua access_ua cell_ratio
dc vpgate $&supply 0 -$&step
wrdata idvg_p.txt i(vdpullup)
let last = length(v(pgate)) - 1
let pullup_ua = abs(i(vdpullup)[last]) * 1e6
let pull_up_ratio = pullup_ua / dc1.access_ua
print pullup_ua pull_up_ratio
rusage all
.endc
.end
