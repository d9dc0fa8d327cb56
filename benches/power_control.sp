power_control wake from retention, header drop and leakage

.csparam vdd_cs = {vdd}

* supplies
VVDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* pd drive, high from the start, falling at 2 ns and rising at 14 ns
VPDIN PDIN 0 pwl(0 0 1.96n 0 2.04n {vdd} 13.96n {vdd} 14.04n 0)
XPDDRV PDIN PD VDRV 0 inverter_x1

XDUT VDD VDDP PD HOLD 0 power_control

* periphery load
* estimated periphery capacitance
CLOAD_VDDP VDDP 0 1.2p
* stand-in for the periphery's switching current, 5 mA at full VDDP
RLOAD_VDDP VDDP 0 {vdd/5m}
.ic v(VDDP)=0

* hold load, sixteen row clamps and the replica's
XHOLD_LOAD0 VDDP WL_LOAD0 HOLD VDDP 0 wl_driver
XHOLD_LOAD1 VDDP WL_LOAD1 HOLD VDDP 0 wl_driver
XHOLD_LOAD2 VDDP WL_LOAD2 HOLD VDDP 0 wl_driver
XHOLD_LOAD3 VDDP WL_LOAD3 HOLD VDDP 0 wl_driver
XHOLD_LOAD4 VDDP WL_LOAD4 HOLD VDDP 0 wl_driver
XHOLD_LOAD5 VDDP WL_LOAD5 HOLD VDDP 0 wl_driver
XHOLD_LOAD6 VDDP WL_LOAD6 HOLD VDDP 0 wl_driver
XHOLD_LOAD7 VDDP WL_LOAD7 HOLD VDDP 0 wl_driver
XHOLD_LOAD8 VDDP WL_LOAD8 HOLD VDDP 0 wl_driver
XHOLD_LOAD9 VDDP WL_LOAD9 HOLD VDDP 0 wl_driver
XHOLD_LOAD10 VDDP WL_LOAD10 HOLD VDDP 0 wl_driver
XHOLD_LOAD11 VDDP WL_LOAD11 HOLD VDDP 0 wl_driver
XHOLD_LOAD12 VDDP WL_LOAD12 HOLD VDDP 0 wl_driver
XHOLD_LOAD13 VDDP WL_LOAD13 HOLD VDDP 0 wl_driver
XHOLD_LOAD14 VDDP WL_LOAD14 HOLD VDDP 0 wl_driver
XHOLD_LOAD15 VDDP WL_LOAD15 HOLD VDDP 0 wl_driver
XHOLD_LOAD16 VDDP WL_LOAD16 HOLD VDDP 0 wl_driver
* estimated load of the control resets on HOLD
CLOAD_HOLD HOLD 0 40f
* estimated wire load
CWIRE_HOLD HOLD 0 30f

* retention copy, PD held high and VDDP at 0 V
VVDD_RET VDD_RET 0 {vdd}
VPDIN_RET PDIN_RET 0 0
XPDDRV_RET PDIN_RET PD_RET VDRV 0 inverter_x1
XRET VDD_RET VDDP_RET PD_RET HOLD_RET 0 power_control
VVDDP_RET VDDP_RET 0 0
* estimated load
CLOAD_HOLD_RET HOLD_RET 0 80f

* The solver is KLU. The step ceiling stays at its old value, since a 2 ns ceiling
* left its 1.5 ns averaging windows without timepoints. Bypass stays off.
.option klu

.control
save v(VDDP) v(PD) v(HOLD) v(xdut.ready) i(VVDD) i(VVDD_RET)
tran 10p 20n 0 10p
let half = vdd_cs/2
let ready_level = 0.9*vdd_cs

* wake
let t_pd_fall = -1
let t_vddp_ready = -1
let t_hold_low = -1
let t_detect = -1
meas tran t_pd_fall when v(PD)=half fall=1
meas tran t_vddp_ready when v(VDDP)=ready_level rise=1
meas tran t_hold_low when v(HOLD)=half fall=1
meas tran t_detect when v(xdut.ready)=half rise=1
meas tran inrush_min min i(VVDD) from=2n to=10n
let hold_floor = -1
let vddp_detect = -1
meas tran hold_floor min v(HOLD) from=0 to=2n
meas tran vddp_detect find v(VDDP) at=t_detect

* header drop with the load settled
let vddp_loaded = -1
let iheader_loaded = 1
meas tran vddp_loaded avg v(VDDP) from=12n to=13.5n
meas tran iheader_loaded avg i(VVDD) from=12n to=13.5n

* sleep
let t_pd_rise = -1
let t_hold_rise = -1
meas tran t_pd_rise when v(PD)=half rise=1
meas tran t_hold_rise when v(HOLD)=half rise=1

* retention leakage
let iretention = 1
meas tran iretention avg i(VVDD_RET) from=10n to=20n

* figures, each printed only when the measures behind it are sane
if (t_pd_fall > 1.9n) & (t_vddp_ready > t_pd_fall)
  let vddp_ready_ns = (t_vddp_ready - t_pd_fall)*1e9
  print vddp_ready_ns
end
if (t_pd_fall > 1.9n) & (t_detect > t_pd_fall)
  let detect_ns = (t_detect - t_pd_fall)*1e9
  print detect_ns
end
if (t_detect > t_pd_fall) & (vddp_detect > 0)
  let vddp_at_detect_v = vddp_detect
  print vddp_at_detect_v
end
if hold_floor > -0.5
  let hold_floor_v = hold_floor
  print hold_floor_v
end
if (t_pd_fall > 1.9n) & (t_hold_low > t_pd_fall)
  let hold_low_ns = (t_hold_low - t_pd_fall)*1e9
  print hold_low_ns
end
if (t_detect > t_pd_fall) & (t_hold_low > t_pd_fall)
  let hold_after_detect_ns = (t_hold_low - t_detect)*1e9
  print hold_after_detect_ns
end
if (t_pd_rise > 13.9n) & (t_hold_rise > t_pd_rise)
  let hold_rise_ps = (t_hold_rise - t_pd_rise)*1e12
  print hold_rise_ps
end
if (iheader_loaded < -4m) & (vddp_loaded > 0.5*vdd_cs)
  let drop_mv = (vdd_cs - vddp_loaded)*1e3*5m/(-iheader_loaded)
  let load_ma = -iheader_loaded*1e3
  print drop_mv load_ma
end
if inrush_min < 0
  let inrush_ma = -inrush_min*1e3
  print inrush_ma
end
if (iretention < 0) & (iretention > -1m)
  let header_leak_na = -iretention*1e9
  print header_leak_na
end
rusage all
.endc
.end
