Column bit group, reads and writes of rows 0 and 1 on column 0
.include ../circuits/bitcell.spice
.include ../circuits/column.spice

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VDDA vdda 0 {vdd}

* selected column with the write driver and sense latch of the group, as the slice's schematic
* holds them, so that this block bench stays on schematics while the macro uses the drawn slice
XCOL0 bl0 blb0 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b sel sel_b dl dlb vdda vddp 0 column
XWRITE dl dlb d wden vddp 0 write_driver
XSENSE dl dlb sae out out_b vddp 0 sense_latch

* Wiring of each column's bit lines and of the group's data lines, as the drawn slice extracts
* them (7.1 fF a bit line, 8.4 fF a data line across the group's four pitches), since the column's
* schematic carries none.
CWIRE_BL0 bl0 0 7.1f
CWIRE_BLB0 blb0 0 7.1f
CWIRE_BL1 bl1 0 7.1f
CWIRE_BLB1 blb1 0 7.1f
CWIRE_BL2 bl2 0 7.1f
CWIRE_BLB2 blb2 0 7.1f
CWIRE_BL3 bl3 0 7.1f
CWIRE_BLB3 blb3 0 7.1f
CWIRE_DL dl 0 8.4f
CWIRE_DLB dlb 0 8.4f
CWIRE_RBL rbl 0 7.1f
CWIRE_RBLB rblb 0 7.1f

* unselected columns of the group
XCOL1 bl1 blb1 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b 0 vddp dl dlb vdda vddp 0 column
XCOL2 bl2 blb2 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b 0 vddp dl dlb vdda vddp 0 column
XCOL3 bl3 blb3 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b 0 vddp dl dlb vdda vddp 0 column

* The other twelve columns of each row are access gates and wire only.
XLOAD0 wl0 vddp vddp vdda 0 word_line_load
XLOAD1 wl1 vddp vddp vdda 0 word_line_load
XLOADR rwl vddp vddp vdda 0 word_line_load

* replica column, four cells on rwl pulling rbl down, dummy data line behind its mux leg
XREPLICA rbl rblb rwl rwl rwl rwl 0 0 0 0 0 0 0 0 0 0 0 0 pre_b vddp 0 rdl rdlb vdda vddp 0 column
XRMUX1 vddp vddp rdl rdlb 0 vddp vddp 0 mux_leg
XRMUX2 vddp vddp rdl rdlb 0 vddp vddp 0 mux_leg
XRMUX3 vddp vddp rdl rdlb 0 vddp vddp 0 mux_leg
XRWRITE rdl rdlb 0 0 vddp 0 write_driver
XRSENSE rdl rdlb 0 rout rout_b vddp 0 sense_latch
* estimated wire load
CWIRE_RDL rdl 0 4f
* estimated wire load
CWIRE_RDLB rdlb 0 4f

* trip, read gate and SAE buffer, without the trim delay
XTRIP rbl trip vddp 0 inverter_x1
XSAEGATE trip rd sae_b vddp 0 nand2_x1
XSAEBUF sae_b sae vddp 0 inverter_x4
* SAE runs across the four slices of the macro, 38 um at 0.2 fF/um.
* estimated wire load
CWIRE_SAE sae 0 7.7f
XSAELOAD1 vddp 0 sae sense1 sense1_b vddp 0 sense_latch
XSAELOAD2 vddp 0 sae sense2 sense2_b vddp 0 sense_latch
XSAELOAD3 vddp 0 sae sense3 sense3_b vddp 0 sense_latch

* input stages
XDWL0 wl0_in wl0 vddp 0 inverter_x4
XDWL1 wl1_in wl1 vddp 0 inverter_x4
XDRWL rwl_in rwl vddp 0 inverter_x4
XDPRE pre_in pre_b vddp 0 inverter_x4
XDRD rd_in rd vddp 0 inverter_x1
XDWDEN wden_in wden vddp 0 inverter_x1
XDD d_in d vddp 0 inverter_x1
XDSEL 0 sel vddp 0 inverter_x1
XDSELB vddp sel_b vddp 0 inverter_x1

* output driver of the bit, OUT_B has no load beyond its own latch
XQN out vddp q_n vddp 0 nand2_x1
XQ q_n q vddp 0 inverter_x4

.subckt word_line_load WL BL BLB VDDA VSS
XCELL4 BL BLB WL VDDA VSS bitcell
XCELL5 BL BLB WL VDDA VSS bitcell
XCELL6 BL BLB WL VDDA VSS bitcell
XCELL7 BL BLB WL VDDA VSS bitcell
XCELL8 BL BLB WL VDDA VSS bitcell
XCELL9 BL BLB WL VDDA VSS bitcell
XCELL10 BL BLB WL VDDA VSS bitcell
XCELL11 BL BLB WL VDDA VSS bitcell
XCELL12 BL BLB WL VDDA VSS bitcell
XCELL13 BL BLB WL VDDA VSS bitcell
XCELL14 BL BLB WL VDDA VSS bitcell
XCELL15 BL BLB WL VDDA VSS bitcell
* estimated wire load
CWIRE_WL WL VSS 3.6f
.ends word_line_load

* cycles every 8 ns from 1 ns: read row 0, read row 1, write 0 into row 1, write 1 into row 0, read row 1, read row 0
* PRE_B stays high for 4 ns from the cycle start, leaving a 4 ns precharge window.
VPRE pre_in 0 pwl(0 {vdd} 1n {vdd} {1n+50p} 0 5n 0
+ {5n+50p} {vdd} 9n {vdd} {9n+50p} 0 13n 0
+ {13n+50p} {vdd} 17n {vdd} {17n+50p} 0 21n 0
+ {21n+50p} {vdd} 25n {vdd} {25n+50p} 0 29n 0
+ {29n+50p} {vdd} 33n {vdd} {33n+50p} 0 37n 0
+ {37n+50p} {vdd} 41n {vdd} {41n+50p} 0 45n 0
+ {45n+50p} {vdd})
VWL0 wl0_in 0 pwl(0 {vdd} 1.3n {vdd} {1.3n+50p} 0 2.5n 0
+ {2.5n+50p} {vdd} 25.3n {vdd} {25.3n+50p} 0 27.3n 0
+ {27.3n+50p} {vdd} 41.3n {vdd} {41.3n+50p} 0 42.5n 0
+ {42.5n+50p} {vdd})
VWL1 wl1_in 0 pwl(0 {vdd} 9.3n {vdd} {9.3n+50p} 0 10.5n 0
+ {10.5n+50p} {vdd} 17.3n {vdd} {17.3n+50p} 0 19.3n 0
+ {19.3n+50p} {vdd} 33.3n {vdd} {33.3n+50p} 0 34.5n 0
+ {34.5n+50p} {vdd})
VRWL rwl_in 0 pwl(0 {vdd} 1.3n {vdd} {1.3n+50p} 0 2.5n 0
+ {2.5n+50p} {vdd} 9.3n {vdd} {9.3n+50p} 0 10.5n 0
+ {10.5n+50p} {vdd} 17.3n {vdd} {17.3n+50p} 0 19.3n 0
+ {19.3n+50p} {vdd} 25.3n {vdd} {25.3n+50p} 0 27.3n 0
+ {27.3n+50p} {vdd} 33.3n {vdd} {33.3n+50p} 0 34.5n 0
+ {34.5n+50p} {vdd} 41.3n {vdd} {41.3n+50p} 0 42.5n 0
+ {42.5n+50p} {vdd})
VRD rd_in 0 pwl(0 0 16.5n 0 {16.5n+50p} {vdd} 32.5n {vdd}
+ {32.5n+50p} 0)
VWDEN wden_in 0 pwl(0 {vdd} 17.3n {vdd} {17.3n+50p} 0 19.5n 0
+ {19.5n+50p} {vdd} 25.3n {vdd} {25.3n+50p} 0 27.5n 0
+ {27.5n+50p} {vdd})
VD d_in 0 pwl(0 0 16.5n 0 {16.5n+50p} {vdd} 24.5n {vdd}
+ {24.5n+50p} 0)

* checkerboard, cell (row, column) holds (row + column) mod 2, replica cells hold 0 on the rbl side
.ic v(xcol0.xcell0.q)=0 v(xcol0.xcell0.qb)={vdd} v(xcol0.xcell1.q)={vdd} v(xcol0.xcell1.qb)=0
.ic v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={vdd} v(xcol0.xcell3.q)={vdd} v(xcol0.xcell3.qb)=0
.ic v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={vdd} v(xcol0.xcell5.q)={vdd} v(xcol0.xcell5.qb)=0
.ic v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={vdd} v(xcol0.xcell7.q)={vdd} v(xcol0.xcell7.qb)=0
.ic v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={vdd} v(xcol0.xcell9.q)={vdd} v(xcol0.xcell9.qb)=0
.ic v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={vdd} v(xcol0.xcell11.q)={vdd} v(xcol0.xcell11.qb)=0
.ic v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={vdd} v(xcol0.xcell13.q)={vdd} v(xcol0.xcell13.qb)=0
.ic v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={vdd} v(xcol0.xcell15.q)={vdd} v(xcol0.xcell15.qb)=0
.ic v(xcol1.xcell0.q)={vdd} v(xcol1.xcell0.qb)=0 v(xcol1.xcell1.q)=0 v(xcol1.xcell1.qb)={vdd}
.ic v(xcol1.xcell2.q)={vdd} v(xcol1.xcell2.qb)=0 v(xcol1.xcell3.q)=0 v(xcol1.xcell3.qb)={vdd}
.ic v(xcol1.xcell4.q)={vdd} v(xcol1.xcell4.qb)=0 v(xcol1.xcell5.q)=0 v(xcol1.xcell5.qb)={vdd}
.ic v(xcol1.xcell6.q)={vdd} v(xcol1.xcell6.qb)=0 v(xcol1.xcell7.q)=0 v(xcol1.xcell7.qb)={vdd}
.ic v(xcol1.xcell8.q)={vdd} v(xcol1.xcell8.qb)=0 v(xcol1.xcell9.q)=0 v(xcol1.xcell9.qb)={vdd}
.ic v(xcol1.xcell10.q)={vdd} v(xcol1.xcell10.qb)=0 v(xcol1.xcell11.q)=0 v(xcol1.xcell11.qb)={vdd}
.ic v(xcol1.xcell12.q)={vdd} v(xcol1.xcell12.qb)=0 v(xcol1.xcell13.q)=0 v(xcol1.xcell13.qb)={vdd}
.ic v(xcol1.xcell14.q)={vdd} v(xcol1.xcell14.qb)=0 v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={vdd}
.ic v(xcol2.xcell0.q)=0 v(xcol2.xcell0.qb)={vdd} v(xcol2.xcell1.q)={vdd} v(xcol2.xcell1.qb)=0
.ic v(xcol2.xcell2.q)=0 v(xcol2.xcell2.qb)={vdd} v(xcol2.xcell3.q)={vdd} v(xcol2.xcell3.qb)=0
.ic v(xcol2.xcell4.q)=0 v(xcol2.xcell4.qb)={vdd} v(xcol2.xcell5.q)={vdd} v(xcol2.xcell5.qb)=0
.ic v(xcol2.xcell6.q)=0 v(xcol2.xcell6.qb)={vdd} v(xcol2.xcell7.q)={vdd} v(xcol2.xcell7.qb)=0
.ic v(xcol2.xcell8.q)=0 v(xcol2.xcell8.qb)={vdd} v(xcol2.xcell9.q)={vdd} v(xcol2.xcell9.qb)=0
.ic v(xcol2.xcell10.q)=0 v(xcol2.xcell10.qb)={vdd} v(xcol2.xcell11.q)={vdd} v(xcol2.xcell11.qb)=0
.ic v(xcol2.xcell12.q)=0 v(xcol2.xcell12.qb)={vdd} v(xcol2.xcell13.q)={vdd} v(xcol2.xcell13.qb)=0
.ic v(xcol2.xcell14.q)=0 v(xcol2.xcell14.qb)={vdd} v(xcol2.xcell15.q)={vdd} v(xcol2.xcell15.qb)=0
.ic v(xcol3.xcell0.q)={vdd} v(xcol3.xcell0.qb)=0 v(xcol3.xcell1.q)=0 v(xcol3.xcell1.qb)={vdd}
.ic v(xcol3.xcell2.q)={vdd} v(xcol3.xcell2.qb)=0 v(xcol3.xcell3.q)=0 v(xcol3.xcell3.qb)={vdd}
.ic v(xcol3.xcell4.q)={vdd} v(xcol3.xcell4.qb)=0 v(xcol3.xcell5.q)=0 v(xcol3.xcell5.qb)={vdd}
.ic v(xcol3.xcell6.q)={vdd} v(xcol3.xcell6.qb)=0 v(xcol3.xcell7.q)=0 v(xcol3.xcell7.qb)={vdd}
.ic v(xcol3.xcell8.q)={vdd} v(xcol3.xcell8.qb)=0 v(xcol3.xcell9.q)=0 v(xcol3.xcell9.qb)={vdd}
.ic v(xcol3.xcell10.q)={vdd} v(xcol3.xcell10.qb)=0 v(xcol3.xcell11.q)=0 v(xcol3.xcell11.qb)={vdd}
.ic v(xcol3.xcell12.q)={vdd} v(xcol3.xcell12.qb)=0 v(xcol3.xcell13.q)=0 v(xcol3.xcell13.qb)={vdd}
.ic v(xcol3.xcell14.q)={vdd} v(xcol3.xcell14.qb)=0 v(xcol3.xcell15.q)=0 v(xcol3.xcell15.qb)={vdd}
.ic v(xreplica.xcell0.q)=0 v(xreplica.xcell0.qb)={vdd} v(xreplica.xcell1.q)=0 v(xreplica.xcell1.qb)={vdd}
.ic v(xreplica.xcell2.q)=0 v(xreplica.xcell2.qb)={vdd} v(xreplica.xcell3.q)=0 v(xreplica.xcell3.qb)={vdd}
.ic v(xreplica.xcell4.q)=0 v(xreplica.xcell4.qb)={vdd} v(xreplica.xcell5.q)=0 v(xreplica.xcell5.qb)={vdd}
.ic v(xreplica.xcell6.q)=0 v(xreplica.xcell6.qb)={vdd} v(xreplica.xcell7.q)=0 v(xreplica.xcell7.qb)={vdd}
.ic v(xreplica.xcell8.q)=0 v(xreplica.xcell8.qb)={vdd} v(xreplica.xcell9.q)=0 v(xreplica.xcell9.qb)={vdd}
.ic v(xreplica.xcell10.q)=0 v(xreplica.xcell10.qb)={vdd} v(xreplica.xcell11.q)=0 v(xreplica.xcell11.qb)={vdd}
.ic v(xreplica.xcell12.q)=0 v(xreplica.xcell12.qb)={vdd} v(xreplica.xcell13.q)=0 v(xreplica.xcell13.qb)={vdd}
.ic v(xreplica.xcell14.q)=0 v(xreplica.xcell14.qb)={vdd} v(xreplica.xcell15.q)=0 v(xreplica.xcell15.qb)={vdd}

.ic v(out)={vdd} v(out_b)=0 v(bl0)={vdd} v(blb0)={vdd} v(dl)={vdd} v(dlb)={vdd} v(rbl)={vdd} v(rblb)={vdd}

.csparam vdd_cs = {vdd}

* The solver is KLU. The step ceiling stays at its old value, since a 2 ns ceiling
* moved its sense and write delays by up to 13 ps. Bypass stays off.
.option klu

.control
save v(bl0) v(blb0) v(dl) v(dlb) v(wl0) v(wl1) v(pre_b) v(sae) v(out)
* The trailing dot on each instance lets the two loop variables join into a node name.
set instances = ( xcol0. xcol1. xcol2. xcol3. )
set cells = ( xcell0.q xcell1.q xcell2.q xcell3.q xcell4.q xcell5.q xcell6.q xcell7.q xcell8.q xcell9.q xcell10.q xcell11.q xcell12.q xcell13.q xcell14.q xcell15.q )
foreach inst $instances
  foreach cell $cells
    save v($inst$cell)
  end
end
tran 5p 46n 0 20p
let half = vdd_cs/2
let edge = 1e-12
let top = vdd_cs - 5e-3

* replica-like delay, word line to SAE on the first read
let t_wl = -1
let t_sae = -1
meas tran t_wl when v(wl0)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
if t_wl > 0 and t_sae > t_wl
  let sae_delay_ps = (t_sae - t_wl)*1e12
  echo "sae_delay_ps = $&sae_delay_ps"
end

* reads, each SAE rise against its expected OUT, which toggles every read
set expected = ( 0 1 0 1 )
let reads = 0
let bits_correct = 0
let split_mv = 1e6
let dl_split_mv = 1e6
let sense_ps = 0
let sense_ok = 1
foreach want $expected
  let reads = reads + 1
  let t_sae = -1
  let t_out = -1
  let v_bl = -10
  let v_blb = -10
  let v_dl = -10
  let v_dlb = -10
  let v_out = -10
  meas tran t_sae when v(sae)=$&half rise=$&reads
  if t_sae > 0
    meas tran v_bl find v(bl0) at=$&t_sae
    meas tran v_blb find v(blb0) at=$&t_sae
    meas tran v_dl find v(dl) at=$&t_sae
    meas tran v_dlb find v(dlb) at=$&t_sae
    let t_check = t_sae + 1e-9
    meas tran v_out find v(out) at=$&t_check
    meas tran t_out when v(out)=$&half cross=1 td=$&t_sae
  end
  let ok = 0
  if v_out > half and $want = 1
    let ok = 1
  end
  if v_out < half and v_out > -1 and $want = 0
    let ok = 1
  end
  if ok = 1 and v_bl > -1 and v_dl > -1 and t_out > t_sae and t_out < t_check
    let bits_correct = bits_correct + 1
    let split = abs(v_bl - v_blb)*1e3
    if split < split_mv
      let split_mv = split
    end
    let split = abs(v_dl - v_dlb)*1e3
    if split < dl_split_mv
      let dl_split_mv = split
    end
    let d_ps = (t_out - t_sae)*1e12
    if d_ps > sense_ps
      let sense_ps = d_ps
    end
  else
    let sense_ok = 0
  end
end
echo "reads = $&reads"
echo "bits_correct = $&bits_correct"
if sense_ok = 1
  echo "split_mv = $&split_mv"
  echo "dl_split_mv = $&dl_split_mv"
  echo "sense_ps = $&sense_ps"
end

* writes, word line at VDD/2 to the written cell crossing VDD/2 before the word line falls
let write_ps = 0
let write_ok = 1
set written = ( xcol0.xcell1.q xcol0.xcell0.q )
let n = 0
foreach cell $written
  let n = n + 1
  let t_wl = -1
  let t_wl_off = -1
  let t_flip = -1
  if n = 1
    meas tran t_wl when v(wl1)=$&half rise=2
    meas tran t_wl_off when v(wl1)=$&half fall=2
  else
    meas tran t_wl when v(wl0)=$&half rise=2
    meas tran t_wl_off when v(wl0)=$&half fall=2
  end
  if t_wl > 0
    meas tran t_flip when v($cell)=$&half cross=1 td=$&t_wl
  end
  if t_wl > 0 and t_flip > t_wl and t_flip < t_wl_off
    let d_ps = (t_flip - t_wl)*1e12
    if d_ps > write_ps
      let write_ps = d_ps
    end
  else
    let write_ok = 0
  end
end

* every cell of the group after the reads of rows 0 and 1, and at the end
let cells_wrong = 0
set checks = ( 16.9e-9 46e-9 )
foreach t_check $checks
  let c = 0
  foreach inst $instances
    let r = 0
    foreach cell $cells
      let want = (r + c) % 2
      if $t_check > 20e-9 and c = 0 and r < 2
        let want = 1 - want
      end
      let v_q = -10
      meas tran v_q find v($inst$cell) at=$t_check
      if v_q < -1 or (v_q > half and want = 0) or (v_q < half and want = 1)
        let cells_wrong = cells_wrong + 1
      end
      let r = r + 1
    end
    let c = c + 1
  end
end
echo "cells_wrong = $&cells_wrong"
if write_ok = 1 and cells_wrong = 0
  echo "write_ps = $&write_ps"
end

* precharge after each write, lowest of the bit and data lines at the end of the 4 ns window
let precharge_mv = -1
let precharge_ps = 0
let pre_ok = 1
set windows = ( 3 4 )
foreach k $windows
  let t_start = -1
  let t_up = -1
  meas tran t_start when v(pre_b)=$&half fall=$k
  let t_end = (1 + 8*$k)*1e-9 - edge
  let v_low = 10
  foreach node bl0 blb0 dl dlb
    let v_node = -10
    meas tran v_node find v($node) at=$&t_end
    if v_node < v_low
      let v_low = v_node
    end
  end
  if $k = 3
    meas tran t_up when v(bl0)=$&top rise=1 td=$&t_start
  else
    meas tran t_up when v(blb0)=$&top rise=1 td=$&t_start
  end
  if t_start > 0 and v_low > -1 and t_up > t_start
    let d_mv = (vdd_cs - v_low)*1e3
    if d_mv > precharge_mv
      let precharge_mv = d_mv
    end
    let d_ps = (t_up - t_start)*1e12
    if d_ps > precharge_ps
      let precharge_ps = d_ps
    end
  else
    let pre_ok = 0
  end
end
if pre_ok = 1
  echo "precharge_mv = $&precharge_mv"
  echo "precharge_ps = $&precharge_ps"
end
rusage all
.endc

.end
