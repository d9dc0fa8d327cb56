power_control wake, drop and retention bench

.csparam vdd_cs = {vdd}

* supplies
VVDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* pd drive, PD high, falling at 2 ns, rising at 20 ns, falling at 32 ns
VPDIN PDIN 0 pwl(0 0 1.95n 0 2.03n {vdd} 19.95n {vdd} 20.03n 0 31.95n 0 32.03n {vdd})
XPDDRV PDIN PD VDRV 0 inverter_x1

XDUT VDD VDDP PD HOLD 0 power_control

* periphery load
* estimated load
CLOAD_PERIPHERY VDDP 0 1.2p
* idle periphery stand-in, 90 uA at 1.8 V, so VDDP decays while PD is high
RLOAD_PERIPHERY VDDP 0 20k
* 5 mA step for the header drop
ILOAD_STEP VDDP 0 pwl(0 0 12n 0 12.2n 5m 16n 5m 16.2n 0)
* estimated load
CLOAD_HOLD HOLD 0 80f
.ic v(VDDP)=0

* retention copy with PD high and VDDP at 0 V
VVDD_RET VDD_RET 0 {vdd}
VPDIN_RET PDIN_RET 0 0
XPDDRV_RET PDIN_RET PD_RET VDRV 0 inverter_x1
XRET VDD_RET VDDP_RET PD_RET HOLD_RET 0 power_control
VVDDP_RET VDDP_RET 0 0
* estimated load
CLOAD_HOLD_RET HOLD_RET 0 80f

.control
save v(VDD) v(VDDP) v(PD) v(HOLD) v(xdut.ready) i(VVDD) i(VVDD_RET)
tran 5p 44n
let half = vdd_cs/2
let ready_level = 0.9*vdd_cs

* first wake
meas tran t_pd_fall when v(PD)=half fall=1
meas tran t_vddp_ready when v(VDDP)=ready_level rise=1
meas tran t_hold_low when v(HOLD)=half fall=1
meas tran t_detect when v(xdut.ready)=half rise=1
meas tran vddp_detect find v(VDDP) at=t_detect

* header drop
meas tran vddp_loaded find v(VDDP) at=15.8n
meas tran iheader_loaded find i(VVDD) at=15.8n

* sleep and second wake
meas tran t_pd_rise when v(PD)=half rise=1
meas tran t_hold_rise when v(HOLD)=half rise=1
meas tran t_pd_fall2 when v(PD)=half fall=2
meas tran vddp_at_rewake find v(VDDP) at=t_pd_fall2
meas tran t_hold_low2 when v(HOLD)=half fall=2
meas tran t_detect2 when v(xdut.ready)=half rise=2

* retention
meas tran iret avg i(VVDD_RET) from=36n to=44n

* figures
if (t_pd_fall > 1.9n) & (t_vddp_ready > t_pd_fall)
  let vddp_ready_ns = (t_vddp_ready - t_pd_fall)*1e9
else
  let vddp_ready_ns = 999
end
if (t_hold_low > t_pd_fall) & (t_pd_fall > 1.9n)
  let hold_low_ns = (t_hold_low - t_pd_fall)*1e9
else
  let hold_low_ns = 999
end
if (t_pd_fall2 > 31n) & (t_hold_low2 > t_pd_fall2)
  let hold_low_rewake_ns = (t_hold_low2 - t_pd_fall2)*1e9
else
  let hold_low_rewake_ns = 999
end
if (t_pd_rise > 19n) & (t_hold_rise > t_pd_rise)
  let hold_rise_ps = (t_hold_rise - t_pd_rise)*1e12
else
  let hold_rise_ps = 99999
end
let header_drop_mv = 99999
if (iheader_loaded < -4m) & (vddp_loaded > 0.5*vdd_cs)
  let header_drop_mv = (vdd_cs - vddp_loaded)*1e3*5m/(-iheader_loaded)
end
let iheader_loaded_ma = -iheader_loaded*1e3
let detector_threshold_v = vddp_detect
let hold_released_early = 1
if (t_detect > t_pd_fall) & (t_hold_low > t_detect) & (t_detect2 > t_pd_fall2) & (t_hold_low2 > t_detect2)
  let hold_released_early = 0
end
let iheader_na = -iret*1e9

print vddp_ready_ns hold_low_ns hold_low_rewake_ns hold_rise_ps header_drop_mv iheader_loaded_ma
print detector_threshold_v vddp_at_rewake hold_released_early iheader_na
.endc
.end
