column bit group, read and write sequence on column 0
.include ../circuits/bitcell.spice
.include ../circuits/column.spice
.include ../circuits/slice.spice

.param ton = 52p

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VDDA vdda 0 {vdd}

* selected column, with the write driver and sense latch
XSLICE bl0 blb0 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b sel sel_b dl dlb d wden sae out out_b vdda vddp 0 slice

* unselected columns of the group
XCOL1 bl1 blb1 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b 0 vddp dl dlb vdda vddp 0 column
XCOL2 bl2 blb2 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b 0 vddp dl dlb vdda vddp 0 column
XCOL3 bl3 blb3 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b 0 vddp dl dlb vdda vddp 0 column

* input stages
XDWL0 wl0_in wl0 vddp 0 inverter_x4
XDWL1 wl1_in wl1 vddp 0 inverter_x4
XDPRE pre_in pre_b vddp 0 inverter_x4
XDSAE sae_in sae vddp 0 inverter_x4
XDWDEN wden_in wden vddp 0 inverter_x1
XDD d_in d vddp 0 inverter_x1
XDSEL 0 sel vddp 0 inverter_x1
XDSELB vddp sel_b vddp 0 inverter_x1

* SAE runs across the four slices of the macro, 38 um at 0.2 fF/um.
* estimated wire load
CWIRE_SAE sae 0 7.7f

* output loads
XLOUT out out_load vddp 0 inverter_x4
XLOUTB out_b out_b_load vddp 0 inverter_x4

* sequence: read row 0, write 1 into row 0, read row 0, write 0 back, read row 1
VPRE pre_in 0 pwl(0 {vdd}
+ {1n} {vdd} {1n+50p} 0 {4n} 0 {4n+50p} {vdd}
+ {9n} {vdd} {9n+50p} 0 {12n} 0 {12n+50p} {vdd}
+ {17n} {vdd} {17n+50p} 0 {20n} 0 {20n+50p} {vdd}
+ {25n} {vdd} {25n+50p} 0 {28n} 0 {28n+50p} {vdd}
+ {33n} {vdd} {33n+50p} 0 {36n} 0 {36n+50p} {vdd})
VWL0 wl0_in 0 pwl(0 {vdd}
+ {1.3n} {vdd} {1.3n+50p} 0 {1.6n+ton} 0 {1.6n+ton+50p} {vdd}
+ {9.3n} {vdd} {9.3n+50p} 0 {11.3n} 0 {11.3n+50p} {vdd}
+ {17.3n} {vdd} {17.3n+50p} 0 {17.6n+ton} 0 {17.6n+ton+50p} {vdd}
+ {25.3n} {vdd} {25.3n+50p} 0 {27.3n} 0 {27.3n+50p} {vdd})
VWL1 wl1_in 0 pwl(0 {vdd}
+ {33.3n} {vdd} {33.3n+50p} 0 {33.6n+ton} 0 {33.6n+ton+50p} {vdd})
VSAE sae_in 0 pwl(0 {vdd}
+ {1.3n+ton} {vdd} {1.3n+ton+50p} 0 {2.3n+ton} 0 {2.3n+ton+50p} {vdd}
+ {17.3n+ton} {vdd} {17.3n+ton+50p} 0 {18.3n+ton} 0 {18.3n+ton+50p} {vdd}
+ {33.3n+ton} {vdd} {33.3n+ton+50p} 0 {34.3n+ton} 0 {34.3n+ton+50p} {vdd})
VWDEN wden_in 0 pwl(0 {vdd}
+ {9.3n} {vdd} {9.3n+50p} 0 {11.5n} 0 {11.5n+50p} {vdd}
+ {25.3n} {vdd} {25.3n+50p} 0 {27.5n} 0 {27.5n+50p} {vdd})
VD d_in 0 pwl(0 {vdd}
+ {7n} {vdd} {7n+50p} 0 {23n} 0 {23n+50p} {vdd})

* checkerboard, cell (row, column) holds (row + column) mod 2, and OUT starts opposite to the first read
.ic v(xslice.xcell0.q)=0 v(xslice.xcell0.qb)={vdd} v(xslice.xcell1.q)={vdd} v(xslice.xcell1.qb)=0
.ic v(xslice.xcell2.q)=0 v(xslice.xcell2.qb)={vdd} v(xslice.xcell3.q)={vdd} v(xslice.xcell3.qb)=0
.ic v(xslice.xcell4.q)=0 v(xslice.xcell4.qb)={vdd} v(xslice.xcell5.q)={vdd} v(xslice.xcell5.qb)=0
.ic v(xslice.xcell6.q)=0 v(xslice.xcell6.qb)={vdd} v(xslice.xcell7.q)={vdd} v(xslice.xcell7.qb)=0
.ic v(xslice.xcell8.q)=0 v(xslice.xcell8.qb)={vdd} v(xslice.xcell9.q)={vdd} v(xslice.xcell9.qb)=0
.ic v(xslice.xcell10.q)=0 v(xslice.xcell10.qb)={vdd} v(xslice.xcell11.q)={vdd} v(xslice.xcell11.qb)=0
.ic v(xslice.xcell12.q)=0 v(xslice.xcell12.qb)={vdd} v(xslice.xcell13.q)={vdd} v(xslice.xcell13.qb)=0
.ic v(xslice.xcell14.q)=0 v(xslice.xcell14.qb)={vdd} v(xslice.xcell15.q)={vdd} v(xslice.xcell15.qb)=0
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
.ic v(out)={vdd} v(out_b)=0 v(bl0)={vdd} v(blb0)={vdd} v(dl)={vdd} v(dlb)={vdd}

.csparam vdd_cs = {vdd}

.control
save v(bl0) v(blb0) v(dl) v(dlb) v(wl0) v(wl1) v(pre_b) v(sae) v(out) v(out_b)
* The trailing dot on each instance lets the two loop variables join into a node name.
set instances = ( xslice. xcol1. xcol2. xcol3. )
set cells = ( xcell0.q xcell1.q xcell2.q xcell3.q xcell4.q xcell5.q xcell6.q xcell7.q xcell8.q xcell9.q xcell10.q xcell11.q xcell12.q xcell13.q xcell14.q xcell15.q )
foreach inst $instances
  foreach cell $cells
    save v($inst$cell)
  end
end
tran 5p 41n 0 20p
let half = vdd_cs/2
let top = vdd_cs - 0.05

* word-line on time before SAE, first read
let wl_on_ps = -1
let t_wl = -1
let t_sae = -1
meas tran t_wl when v(wl0)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
if t_wl > 0 and t_sae > 0
  let wl_on_ps = (t_sae - t_wl)*1e12
end
echo "wl_on_ps = $&wl_on_ps"

* reads, the SAE rise of each read and its expected OUT
let reads_correct = 0
let split_mv = 1e6
let sense_ps = 0
let sense_ok = 1
let read_ok = 1
set expected = ( 0 1 1 )
let n = 0
foreach want $expected
  let n = n + 1
  let t_sae = -1
  meas tran t_sae when v(sae)=$&half rise=$&n
  if t_sae < 0
    let read_ok = 0
  else
    let v_dl = -10
    let v_dlb = -10
    meas tran v_dl find v(dl) at=$&t_sae
    meas tran v_dlb find v(dlb) at=$&t_sae
    let split = abs(v_dl - v_dlb)*1e3
    if v_dl < -1 or v_dlb < -1
      let read_ok = 0
    end
    if split < split_mv
      let split_mv = split
    end
    let t_check = t_sae + 1.5e-9
    let v_out = -10
    meas tran v_out find v(out) at=$&t_check
    if (v_out > half and $want = 1) or (v_out < half and v_out > -1 and $want = 0)
      let reads_correct = reads_correct + 1
    end
    if n < 3
      * the third read leaves OUT at 1, so it has no edge to time
      let t_out = -1
      meas tran t_out when v(out)=$&half cross=1 td=$&t_sae
      if t_out > t_sae and t_out < t_check
        let d_ps = (t_out - t_sae)*1e12
        if d_ps > sense_ps
          let sense_ps = d_ps
        end
      else
        let sense_ok = 0
      end
    end
  end
end
if read_ok = 0 or split_mv > 1e5
  let split_mv = 0
end
if sense_ok = 0
  let sense_ps = 1e6
end
echo "reads_correct = $&reads_correct"
echo "split_mv = $&split_mv"
echo "sense_ps = $&sense_ps"

* writes: every cell of the group checked late in each write cycle
let writes_correct = 0
let precharge_ns = 0
let equalise_mv = 0
let pre_ok = 1
let write_ps = 0
let write_ok = 1
set cycles = ( 2 4 )
foreach k $cycles
  let t_check = (1 + 8*($k - 1) + 7)*1e-9
  let wrong = 0
  let c = 0
  foreach inst $instances
    let r = 0
    foreach cell $cells
      let want = (c + r) % 2
      if $k = 2 and c = 0 and r = 0
        let want = 1
      end
      let v_q = -10
      meas tran v_q find v($inst$cell) at=$&t_check
      if v_q < -1 or (v_q > half and want = 0) or (v_q < half and want = 1)
        let wrong = wrong + 1
      end
      let r = r + 1
    end
    let c = c + 1
  end
  if wrong = 0
    let writes_correct = writes_correct + 1
  end

  * word line at VDD/2 to the written cell crossing VDD/2
  let t_wl = -1
  let t_flip = -1
  meas tran t_wl when v(wl0)=$&half rise=$k
  meas tran t_flip when v(xslice.xcell0.q)=$&half cross=1 td=$&t_wl
  if t_wl > 0 and t_flip > t_wl
    let d_ps = (t_flip - t_wl)*1e12
    if d_ps > write_ps
      let write_ps = d_ps
    end
  else
    let write_ok = 0
  end

  * precharge of the bit line the write pulled low
  let t_pre = -1
  let t_up = -1
  meas tran t_pre when v(pre_b)=$&half fall=$k
  if $k = 2
    meas tran t_up when v(blb0)=$&top rise=1 td=$&t_pre
  else
    meas tran t_up when v(bl0)=$&top rise=1 td=$&t_pre
  end
  if t_pre > 0 and t_up > t_pre
    let d_ns = (t_up - t_pre)*1e9
    if d_ns > precharge_ns
      let precharge_ns = d_ns
    end
    let t_eq = t_pre + 4e-9
    let v_bl = -10
    let v_blb = -10
    meas tran v_bl find v(bl0) at=$&t_eq
    meas tran v_blb find v(blb0) at=$&t_eq
    let d_mv = abs(v_bl - v_blb)*1e3
    if v_bl < -1 or v_blb < -1
      let pre_ok = 0
    end
    if d_mv > equalise_mv
      let equalise_mv = d_mv
    end
  else
    let pre_ok = 0
  end
end
if pre_ok = 0
  let precharge_ns = 1e6
  let equalise_mv = 1e6
end
if write_ok = 0
  let write_ps = 1e6
end
echo "writes_correct = $&writes_correct"
echo "write_ps = $&write_ps"
echo "precharge_ns = $&precharge_ns"
echo "equalise_mv = $&equalise_mv"
.endc

.end
