slice_rw: the column slice alone writes 0 and 1 into rows 0 and 15 and reads each back
.include ../circuits/bitcell.spice
.include ../circuits/slice.spice
.include ../circuits/wl_driver.spice
.include ../circuits/inverter_x1.spice
.include ../circuits/inverter_x4.spice
.include ../circuits/nand2_x1.spice

* supplies
VVDDP vddp 0 {vdd}
VVDDA vdda 0 {vdd}

XSLICE bl blb wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_b sel sel_b dl dlb d wden sae out out_b vdda vddp 0 slice

* the macro's own word-line drivers, each fed from an inverter stage
XDRIVER0 sel_b0 wl0 0 vddp 0 wl_driver
XDRIVER15 sel_b15 wl15 0 vddp 0 wl_driver
XSOURCE_WL0 source_wl0 sel_b0 vddp 0 inverter_x1
XSOURCE_WL15 source_wl15 sel_b15 vddp 0 inverter_x1

* control inputs through one inverter stage each, so every source level is the inverse of its net
XSOURCE_PRE source_pre pre_b vddp 0 inverter_x4
XSOURCE_SAE source_sae sae vddp 0 inverter_x4
XSOURCE_WDEN source_wden wden vddp 0 inverter_x1
XSOURCE_D source_d d vddp 0 inverter_x1
XSOURCE_SEL 0 sel vddp 0 inverter_x1
XSOURCE_SEL_B vddp sel_b vddp 0 inverter_x1

* output driver of the bit as in control
XOUTPUT_NAND out vddp q_b vddp 0 nand2_x1
XOUTPUT q_b q vddp 0 inverter_x4

* cycles of 8 ns from 1 ns: write 0 into row 0, write 1 into row 15, read row 0, read row 15,
* write 1 into row 0, write 0 into row 15, read row 15, read row 0, so OUT toggles on every read
.param e=50p
VPRE source_pre 0 pwl(0 {vdd} 1n {vdd} {1n+e} 0 5n 0 {5n+e} {vdd} 9n {vdd} {9n+e} 0 13n 0
+ {13n+e} {vdd} 17n {vdd} {17n+e} 0 21n 0 {21n+e} {vdd} 25n {vdd} {25n+e} 0 29n 0
+ {29n+e} {vdd} 33n {vdd} {33n+e} 0 37n 0 {37n+e} {vdd} 41n {vdd} {41n+e} 0 45n 0
+ {45n+e} {vdd} 49n {vdd} {49n+e} 0 53n 0 {53n+e} {vdd} 57n {vdd} {57n+e} 0 61n 0 {61n+e} {vdd})
VWL0 source_wl0 0 pwl(0 0 1.3n 0 {1.3n+e} {vdd} 3.3n {vdd} {3.3n+e} 0
+ 17.3n 0 {17.3n+e} {vdd} 18.5n {vdd} {18.5n+e} 0
+ 33.3n 0 {33.3n+e} {vdd} 35.3n {vdd} {35.3n+e} 0
+ 57.3n 0 {57.3n+e} {vdd} 58.5n {vdd} {58.5n+e} 0)
VWL15 source_wl15 0 pwl(0 0 9.3n 0 {9.3n+e} {vdd} 11.3n {vdd} {11.3n+e} 0
+ 25.3n 0 {25.3n+e} {vdd} 26.5n {vdd} {26.5n+e} 0
+ 41.3n 0 {41.3n+e} {vdd} 43.3n {vdd} {43.3n+e} 0
+ 49.3n 0 {49.3n+e} {vdd} 50.5n {vdd} {50.5n+e} 0)
VWDEN source_wden 0 pwl(0 {vdd} 1.2n {vdd} {1.2n+e} 0 3.6n 0 {3.6n+e} {vdd}
+ 9.2n {vdd} {9.2n+e} 0 11.6n 0 {11.6n+e} {vdd}
+ 33.2n {vdd} {33.2n+e} 0 35.6n 0 {35.6n+e} {vdd}
+ 41.2n {vdd} {41.2n+e} 0 43.6n 0 {43.6n+e} {vdd})
VD source_d 0 pwl(0 {vdd} 8.5n {vdd} {8.5n+e} 0 40.5n 0 {40.5n+e} {vdd})
VSAE source_sae 0 pwl(0 {vdd} 17.9n {vdd} {17.9n+e} 0 20n 0 {20n+e} {vdd}
+ 25.9n {vdd} {25.9n+e} 0 28n 0 {28n+e} {vdd}
+ 49.9n {vdd} {49.9n+e} 0 52n 0 {52n+e} {vdd}
+ 57.9n {vdd} {57.9n+e} 0 60n 0 {60n+e} {vdd})

* The second write of each row flips the value of its first, so both rows are seen to flip.
* Only ports are preset, because the extracted slice names its inner nets differently.
.ic v(out)={vdd} v(out_b)=0 v(bl)={vdd} v(blb)={vdd} v(dl)={vdd} v(dlb)={vdd}

.csparam vdd_cs = {vdd}

.option klu

.control
save v(bl) v(blb) v(dl) v(dlb) v(wl0) v(wl15) v(sae) v(out) v(q)
tran 5p 65n 0 20p
let half = vdd_cs/2

* each read's OUT 1 ns after SAE, and its edge in between
set expected = ( 0 1 0 1 )
let reads = 0
let bits_correct = 0
foreach want $expected
  let reads = reads + 1
  let t_sae = -1
  let t_out = -1
  let v_out = -10
  meas tran t_sae when v(sae)=$&half rise=$&reads
  if t_sae > 0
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
  if ok = 1 and t_sae > 0 and t_out > t_sae and t_out < t_check
    let bits_correct = bits_correct + 1
  end
end
echo "reads = $&reads"
echo "bits_correct = $&bits_correct"
rusage all
.endc

.end
