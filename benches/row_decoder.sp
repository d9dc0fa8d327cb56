row decoder: every address with WLEN low and high, then the clamp through a VDDP ramp

.include ../circuits/bitcell.spice
.include ../circuits/row_decoder.spice

.param tsettle=2n tph=2n taddress=0.5n tedge=60p
.param tend={tsettle+32*tph}
.param tstop={tend+10n}

* sixteen cells on one word line, alternate cells storing 0 and 1
.subckt word_line_cells WL BL BLB VDDA VSS
XCELL0 BL BLB WL VDDA VSS bitcell
XCELL1 BL BLB WL VDDA VSS bitcell
XCELL2 BL BLB WL VDDA VSS bitcell
XCELL3 BL BLB WL VDDA VSS bitcell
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
.ic v(xcell0.q)=0 v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell15.qb)=0
.ends word_line_cells

* supplies
VVDD vdd 0 {vdd}
VVDDP vddp_source 0 pwl(0 {vdd} {tend+1n} {vdd} {tend+1.5n} 0 {tend+3n} 0 {tend+8n} {vdd})
RVDDP vddp_source vddp 1
VBL bl 0 {vdd}
VBLB blb 0 {vdd}

* address bits through inverters, address r applied at tsettle+2*r*tph+taddress
VRA0 ra0_in 0 pulse({vdd} 0 {tsettle+taddress+2*tph} {tedge} {tedge} {2*tph-tedge} {4*tph} 8)
XDRIVE_RA0 ra0_in ra0 vdd 0 inverter_x1
VRA1 ra1_in 0 pulse({vdd} 0 {tsettle+taddress+4*tph} {tedge} {tedge} {4*tph-tedge} {8*tph} 4)
XDRIVE_RA1 ra1_in ra1 vdd 0 inverter_x1
VRA2 ra2_in 0 pulse({vdd} 0 {tsettle+taddress+8*tph} {tedge} {tedge} {8*tph-tedge} {16*tph} 2)
XDRIVE_RA2 ra2_in ra2 vdd 0 inverter_x1
VRA3 ra3_in 0 pulse({vdd} 0 {tsettle+taddress+16*tph} {tedge} {tedge} {16*tph-tedge} {32*tph} 1)
XDRIVE_RA3 ra3_in ra3 vdd 0 inverter_x1

* WLEN high in the second phase of each address, and again in the clamp step
VWLEN wlen_pulse 0 pulse({vdd} 0 {tsettle+tph} {tedge} {tedge} {tph-tedge} {2*tph} 16)
VWLEN_HOLD wlen_in wlen_pulse pwl(0 0 {tend+2n} 0 {tend+2n+tedge} {-vdd})
XDRIVE_WLEN wlen_in wlen vdd 0 inverter_x1

* HOLD from the always-on rail, high for the clamp step only
VHOLD hold_in 0 pwl(0 {vdd} {tend+0.5n} {vdd} {tend+0.5n+tedge} 0)
XDRIVE_HOLD hold_in hold vdd 0 inverter_x4

XDECODER ra0 ra1 ra2 ra3 wlen hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder

* word-line loads
XCELLS0 wl0 bl blb vdd 0 word_line_cells
XCELLS1 wl1 bl blb vdd 0 word_line_cells
XCELLS2 wl2 bl blb vdd 0 word_line_cells
XCELLS3 wl3 bl blb vdd 0 word_line_cells
XCELLS4 wl4 bl blb vdd 0 word_line_cells
XCELLS5 wl5 bl blb vdd 0 word_line_cells
XCELLS6 wl6 bl blb vdd 0 word_line_cells
XCELLS7 wl7 bl blb vdd 0 word_line_cells
XCELLS8 wl8 bl blb vdd 0 word_line_cells
XCELLS9 wl9 bl blb vdd 0 word_line_cells
XCELLS10 wl10 bl blb vdd 0 word_line_cells
XCELLS11 wl11 bl blb vdd 0 word_line_cells
XCELLS12 wl12 bl blb vdd 0 word_line_cells
XCELLS13 wl13 bl blb vdd 0 word_line_cells
XCELLS14 wl14 bl blb vdd 0 word_line_cells
XCELLS15 wl15 bl blb vdd 0 word_line_cells
* estimated wire load
CWIRE_WL0 wl0 0 4.8f
* estimated wire load
CWIRE_WL1 wl1 0 4.8f
* estimated wire load
CWIRE_WL2 wl2 0 4.8f
* estimated wire load
CWIRE_WL3 wl3 0 4.8f
* estimated wire load
CWIRE_WL4 wl4 0 4.8f
* estimated wire load
CWIRE_WL5 wl5 0 4.8f
* estimated wire load
CWIRE_WL6 wl6 0 4.8f
* estimated wire load
CWIRE_WL7 wl7 0 4.8f
* estimated wire load
CWIRE_WL8 wl8 0 4.8f
* estimated wire load
CWIRE_WL9 wl9 0 4.8f
* estimated wire load
CWIRE_WL10 wl10 0 4.8f
* estimated wire load
CWIRE_WL11 wl11 0 4.8f
* estimated wire load
CWIRE_WL12 wl12 0 4.8f
* estimated wire load
CWIRE_WL13 wl13 0 4.8f
* estimated wire load
CWIRE_WL14 wl14 0 4.8f
* estimated wire load
CWIRE_WL15 wl15 0 4.8f

.csparam vdd_cs={vdd}
.csparam tsettle_cs={tsettle}
.csparam tph_cs={tph}
.csparam tend_cs={tend}
.csparam tstop_cs={tstop}

.control
save v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 5p $&tstop_cs

let high_level = 0.9*vdd_cs
let low_level = 0.1*vdd_cs
let half_level = 0.5*vdd_cs
let wrong = 0
let unjudged = 0
let timed = 0
let worst = 0

* judge every line at the end of each step
let step = 0
repeat 32
  let address = floor(step/2)
  let enabled = step - 2*address
  let check_time = tsettle_cs + (step+1)*tph_cs - 50p
  let line = 0
  foreach name wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
    let level = -1
    meas tran level find v($name) at=$&check_time
    if level < 0
      let unjudged = unjudged + 1
    end
    let selected = 0
    if line = address
      let selected = enabled
    end
    if selected = 1
      if level < high_level
        let wrong = wrong + 1
      end
    else
      if level > low_level
        let wrong = wrong + 1
      end
    end
    let line = line + 1
  end
  let step = step + 1
end

* delay of each selected line, timed only where it was low before and high after
let address = 0
foreach name wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  let before = tsettle_cs + (2*address+1)*tph_cs - 50p
  let after = tsettle_cs + (2*address+2)*tph_cs - 50p
  let start_level = -1
  let end_level = -1
  meas tran start_level find v($name) at=$&before
  meas tran end_level find v($name) at=$&after
  if start_level >= 0
    if start_level < low_level
      if end_level > high_level
        let delay = -1
        meas tran delay trig v(wlen) val=$&half_level td=$&before rise=1 targ v($name) val=$&half_level td=$&before rise=1
        if delay > 0
          let timed = timed + 1
          if delay > worst
            let worst = delay
          end
        end
      end
    end
  end
  let address = address + 1
end

* highest word line while HOLD is high and VDDP ramps
let hold_from = tend_cs + 1n
let clamp_worst = -1
let clamp_lines = 0
foreach name wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  let peak = -1
  meas tran peak max v($name) from=$&hold_from to=$&tstop_cs
  if peak > -1
    let clamp_lines = clamp_lines + 1
    if peak > clamp_worst
      let clamp_worst = peak
    end
  end
end

* a step that could not be judged counts as a large error
if unjudged > 0
  let wrong = 1000
end
echo "wrong_lines = $&wrong"
if timed = 16
  let wl_delay = worst*1e12
  echo "wl_delay_ps = $&wl_delay"
end
if clamp_lines = 16
  let hold_clamp = clamp_worst*1000
  echo "hold_clamp_mv = $&hold_clamp"
end
.endc

.end
