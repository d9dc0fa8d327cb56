margins: read butterfly and write margin of the selected cell on its own row and column
.include ../circuits/row_decoder.spice
.include ../circuits/bitcell.spice
.csparam vdd_cs = {vdd}

* supplies
VVDDP vddp 0 {vdd}
VVDDA vdda 0 {vdd}

* own decoder, row 5 selected, word line on
VRA0 ra0 0 {vdd}
VRA1 ra1 0 0
VRA2 ra2 0 {vdd}
VRA3 ra3 0 0
VWLEN wlen 0 {vdd}
XDECODER ra0 ra1 ra2 ra3 wlen 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder

* selected cell as two halves whose inputs are both driven by the sweep
VSWEEP x 0 0
XLEFT x q bl wl5 vdda 0 bitcell_half
XRIGHT x qb blb wl5 vdda 0 bitcell_half

* rest of its own column
XCELL0 bl blb wl0 vdda 0 bitcell
XCELL1 bl blb wl1 vdda 0 bitcell
XCELL2 bl blb wl2 vdda 0 bitcell
XCELL3 bl blb wl3 vdda 0 bitcell
XCELL4 bl blb wl4 vdda 0 bitcell
XCELL6 bl blb wl6 vdda 0 bitcell
XCELL7 bl blb wl7 vdda 0 bitcell
XCELL8 bl blb wl8 vdda 0 bitcell
XCELL9 bl blb wl9 vdda 0 bitcell
XCELL10 bl blb wl10 vdda 0 bitcell
XCELL11 bl blb wl11 vdda 0 bitcell
XCELL12 bl blb wl12 vdda 0 bitcell
XCELL13 bl blb wl13 vdda 0 bitcell
XCELL14 bl blb wl14 vdda 0 bitcell
XCELL15 bl blb wl15 vdda 0 bitcell
XPRECHARGE bl blb pre_b vddp precharge
XMUX bl blb dl dlb sel sel_b vddp 0 mux_leg

* column controls, set for a read: precharge holds the bit lines, mux off
VPRE pre_b 0 0
VSEL sel 0 0
VSELB sel_b 0 {vdd}

* data lines, which set the bit lines through the mux in the write sweep
VDL dl 0 {vdd}
VDLB dlb 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
let supply = vdd_cs
let step = 0.005

* read butterfly
dc vsweep 0 $&supply $&step
wrdata margins_read.txt v(x) v(q) v(qb) v(wl5) v(bl)

* write sweep: precharge off, mux on, bl set from dl, blb held high
alter vpre dc = $&supply
alter vsel dc = $&supply
alter vselb dc = 0
let half = supply / 2
let coarse = 0.02
let level = 0.01
dc vsweep 0 $&supply $&coarse vdl 0 $&half $&level
wrdata margins_write.txt v(x) v(q) v(qb) v(bl) v(dl)
.endc
.end
