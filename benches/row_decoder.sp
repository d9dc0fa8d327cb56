row decoder: every address with WLEN low and high, every address under HOLD, then the clamp through a VDDP ramp

.include ../circuits/row_decoder.spice

.param tsettle=1n tph=1.2n taddress=0.3n tedge=60p
.param thold_start={tsettle+32*tph+1.5n}
.param thold_step=0.5n
.param tramp={thold_start+16*thold_step}
.param tstop={tramp+7n}

* Each line carries the two access gates of sixteen cells as bare access devices sized as in
* bitcell_half, one side of each cell at 0 V and the other at VDD. Whole cells load the line the
* same way but make the bench several times slower.
.subckt cell_access_gates WL BIT VSS
XLOW0 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW1 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW2 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW3 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW4 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW5 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW6 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW7 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW8 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW9 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW10 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW11 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW12 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW13 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW14 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLOW15 BIT WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH0 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH1 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH2 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH3 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH4 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH5 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH6 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH7 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH8 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH9 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH10 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH11 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH12 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH13 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH14 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XHIGH15 BIT WL BIT VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends cell_access_gates

* supplies
VVDD vdd 0 {vdd}
VVDDP vddp_source 0 pwl(0 {vdd} {tramp} {vdd} {tramp+0.5n} 0 {tramp+1n} 0 {tramp+6n} {vdd})
RVDDP vddp_source vddp 1
VBL bl 0 {vdd}

* Address r is applied at tsettle+2*r*tph+taddress in the first pass and at
* thold_start+r*thold_step in the HOLD pass, each bit through an inverter on the bench rail.
VRA0 ra0_first 0 pulse({vdd} 0 {tsettle+taddress+2*tph} {tedge} {tedge} {2*tph-tedge} {4*tph} 8)
VRA0_HOLD ra0_in ra0_first pulse(0 {-vdd} {thold_start+thold_step} {tedge} {tedge} {thold_step-tedge} {2*thold_step} 8)
XDRIVE_RA0 ra0_in ra0 vdd 0 inverter_x1
VRA1 ra1_first 0 pulse({vdd} 0 {tsettle+taddress+4*tph} {tedge} {tedge} {4*tph-tedge} {8*tph} 4)
VRA1_HOLD ra1_in ra1_first pulse(0 {-vdd} {thold_start+2*thold_step} {tedge} {tedge} {2*thold_step-tedge} {4*thold_step} 4)
XDRIVE_RA1 ra1_in ra1 vdd 0 inverter_x1
VRA2 ra2_first 0 pulse({vdd} 0 {tsettle+taddress+8*tph} {tedge} {tedge} {8*tph-tedge} {16*tph} 2)
VRA2_HOLD ra2_in ra2_first pulse(0 {-vdd} {thold_start+4*thold_step} {tedge} {tedge} {4*thold_step-tedge} {8*thold_step} 2)
XDRIVE_RA2 ra2_in ra2 vdd 0 inverter_x1
VRA3 ra3_first 0 pulse({vdd} 0 {tsettle+taddress+16*tph} {tedge} {tedge} {16*tph-tedge} {32*tph} 1)
VRA3_HOLD ra3_in ra3_first pulse(0 {-vdd} {thold_start+8*thold_step} {tedge} {tedge} {8*thold_step-tedge} {16*thold_step} 1)
XDRIVE_RA3 ra3_in ra3 vdd 0 inverter_x1

* WLEN high in the second phase of each address, then high from the HOLD pass on
VWLEN wlen_pulse 0 pulse({vdd} 0 {tsettle+tph} {tedge} {tedge} {tph-tedge} {2*tph} 16)
VWLEN_HOLD wlen_in wlen_pulse pwl(0 0 {thold_start-0.5n} 0 {thold_start-0.5n+tedge} {-vdd})
XDRIVE_WLEN wlen_in wlen vdd 0 inverter_x1

* HOLD from the always-on rail, rising 1 ns before WLEN does
VHOLD hold_in 0 pwl(0 {vdd} {thold_start-1.5n} {vdd} {thold_start-1.5n+tedge} 0)
XDRIVE_HOLD hold_in hold vdd 0 inverter_x4

XDECODER ra0 ra1 ra2 ra3 wlen hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder

* word-line loads
XCELLS0 wl0 bl 0 cell_access_gates
XCELLS1 wl1 bl 0 cell_access_gates
XCELLS2 wl2 bl 0 cell_access_gates
XCELLS3 wl3 bl 0 cell_access_gates
XCELLS4 wl4 bl 0 cell_access_gates
XCELLS5 wl5 bl 0 cell_access_gates
XCELLS6 wl6 bl 0 cell_access_gates
XCELLS7 wl7 bl 0 cell_access_gates
XCELLS8 wl8 bl 0 cell_access_gates
XCELLS9 wl9 bl 0 cell_access_gates
XCELLS10 wl10 bl 0 cell_access_gates
XCELLS11 wl11 bl 0 cell_access_gates
XCELLS12 wl12 bl 0 cell_access_gates
XCELLS13 wl13 bl 0 cell_access_gates
XCELLS14 wl14 bl 0 cell_access_gates
XCELLS15 wl15 bl 0 cell_access_gates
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
.csparam thold_start_cs={thold_start}
.csparam thold_step_cs={thold_step}
.csparam tramp_cs={tramp}
.csparam tstop_cs={tstop}

* The solver is KLU. The step ceiling stays at its old value, since a 2 ns ceiling
* left its measure windows without timepoints. Bypass stays off.
.option klu

.control
save v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 10p $&tstop_cs 0 10p

let high_level = 0.9*vdd_cs
let low_level = 0.1*vdd_cs
let half_level = 0.5*vdd_cs
let wrong = 0
let judged = 0

* first pass, the selected line must stay high late in its WLEN phase and every other line low
* from mid-phase, which is after the address change and after the previous line has fallen
let step = 0
repeat 32
  let address = floor(step/2)
  let enabled = step - 2*address
  let phase_start = tsettle_cs + step*tph_cs
  let window_start = phase_start + 0.5*tph_cs
  let late_start = phase_start + 0.75*tph_cs
  let window_end = phase_start + tph_cs - 50p
  let line = 0
  foreach name wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
    let level = -100
    if (line = address) & (enabled = 1)
      meas tran level min v($name) from=$&late_start to=$&window_end
      if level > -50
        let judged = judged + 1
        if level < high_level
          let wrong = wrong + 1
        end
      end
    else
      meas tran level max v($name) from=$&window_start to=$&window_end
      if level > -50
        let judged = judged + 1
        if level > low_level
          let wrong = wrong + 1
        end
      end
    end
    let line = line + 1
  end
  let step = step + 1
end

* HOLD pass, WLEN high, every line low at every address
let address = 0
repeat 16
  let window_start = thold_start_cs + address*thold_step_cs
  let window_end = window_start + thold_step_cs
  if address = 0
    let window_start = window_start - 0.5n
  end
  foreach name wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
    let level = -100
    meas tran level max v($name) from=$&window_start to=$&window_end
    if level > -50
      let judged = judged + 1
      if level > low_level
        let wrong = wrong + 1
      end
    end
  end
  let address = address + 1
end

* Every pair that could not be judged counts as wrong.
let wrong_lines = wrong + 768 - judged
print wrong_lines

* WLEN to word line delay and word-line fall time of each selected line
let worst_delay = 0
let worst_fall = 0
let timed = 0
let address = 0
foreach name wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  let rise_from = tsettle_cs + (2*address+1)*tph_cs - 50p
  let fall_from = rise_from + tph_cs
  let delay = -1
  let fall = -1
  meas tran delay trig v(wlen) val=$&half_level td=$&rise_from rise=1 targ v($name) val=$&half_level td=$&rise_from rise=1
  meas tran fall trig v($name) val=$&high_level td=$&fall_from fall=1 targ v($name) val=$&low_level td=$&fall_from fall=1
  if (delay > 0) & (delay < tph_cs) & (fall > 0) & (fall < tph_cs)
    let timed = timed + 1
    if delay > worst_delay
      let worst_delay = delay
    end
    if fall > worst_fall
      let worst_fall = fall
    end
  end
  let address = address + 1
end
if timed = 16
  let wl_delay_ps = worst_delay*1e12
  let wl_fall_ps = worst_fall*1e12
  print wl_delay_ps wl_fall_ps
end

* highest word line while HOLD is high and VDDP falls and ramps back
let clamp_worst = -100
let clamp_lines = 0
foreach name wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  let peak = -100
  meas tran peak max v($name) from=$&tramp_cs to=$&tstop_cs
  if peak > -50
    let clamp_lines = clamp_lines + 1
  end
  if peak > clamp_worst
    let clamp_worst = peak
  end
end
if clamp_lines = 16
  let hold_clamp_mv = clamp_worst*1000
  print hold_clamp_mv
end
rusage all
.endc

.end
