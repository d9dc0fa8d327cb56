trim_delay code sweep, delay and reset

.csparam vdd_cs = {vdd}

* supplies and trim levels
VVDD VDD 0 {vdd}
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0

* start edge, IN rises at 1 ns and falls at 4 ns
VSTART START 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd})

* code 0
XTRIM0_0 HIGH TRIM0_0 VDD 0 inverter_x1
XTRIM0_1 HIGH TRIM0_1 VDD 0 inverter_x1
XTRIM0_2 HIGH TRIM0_2 VDD 0 inverter_x1
XDRIVE0 START IN0 VDD 0 inverter_x1
XDUT0 IN0 OUT0 TRIM0_0 TRIM0_1 TRIM0_2 VDD 0 trim_delay
XGATE0 OUT0 VDD VDD SAE_B0 VDD 0 nand3_x1
XBUFFER0 SAE_B0 SAE0 VDD 0 inverter_x4
* estimated wire load
CWIRE_OUT0 OUT0 0 2f
* four sense-latch tails and wire, estimated load
CLOAD_SAE0 SAE0 0 40f

* code 1
XTRIM1_0 LOW TRIM1_0 VDD 0 inverter_x1
XTRIM1_1 HIGH TRIM1_1 VDD 0 inverter_x1
XTRIM1_2 HIGH TRIM1_2 VDD 0 inverter_x1
XDRIVE1 START IN1 VDD 0 inverter_x1
XDUT1 IN1 OUT1 TRIM1_0 TRIM1_1 TRIM1_2 VDD 0 trim_delay
XGATE1 OUT1 VDD VDD SAE_B1 VDD 0 nand3_x1
XBUFFER1 SAE_B1 SAE1 VDD 0 inverter_x4
* estimated wire load
CWIRE_OUT1 OUT1 0 2f
* four sense-latch tails and wire, estimated load
CLOAD_SAE1 SAE1 0 40f

* code 2
XTRIM2_0 HIGH TRIM2_0 VDD 0 inverter_x1
XTRIM2_1 LOW TRIM2_1 VDD 0 inverter_x1
XTRIM2_2 HIGH TRIM2_2 VDD 0 inverter_x1
XDRIVE2 START IN2 VDD 0 inverter_x1
XDUT2 IN2 OUT2 TRIM2_0 TRIM2_1 TRIM2_2 VDD 0 trim_delay
XGATE2 OUT2 VDD VDD SAE_B2 VDD 0 nand3_x1
XBUFFER2 SAE_B2 SAE2 VDD 0 inverter_x4
* estimated wire load
CWIRE_OUT2 OUT2 0 2f
* four sense-latch tails and wire, estimated load
CLOAD_SAE2 SAE2 0 40f

* code 3
XTRIM3_0 LOW TRIM3_0 VDD 0 inverter_x1
XTRIM3_1 LOW TRIM3_1 VDD 0 inverter_x1
XTRIM3_2 HIGH TRIM3_2 VDD 0 inverter_x1
XDRIVE3 START IN3 VDD 0 inverter_x1
XDUT3 IN3 OUT3 TRIM3_0 TRIM3_1 TRIM3_2 VDD 0 trim_delay
XGATE3 OUT3 VDD VDD SAE_B3 VDD 0 nand3_x1
XBUFFER3 SAE_B3 SAE3 VDD 0 inverter_x4
* estimated wire load
CWIRE_OUT3 OUT3 0 2f
* four sense-latch tails and wire, estimated load
CLOAD_SAE3 SAE3 0 40f

* code 4
XTRIM4_0 HIGH TRIM4_0 VDD 0 inverter_x1
XTRIM4_1 HIGH TRIM4_1 VDD 0 inverter_x1
XTRIM4_2 LOW TRIM4_2 VDD 0 inverter_x1
XDRIVE4 START IN4 VDD 0 inverter_x1
XDUT4 IN4 OUT4 TRIM4_0 TRIM4_1 TRIM4_2 VDD 0 trim_delay
XGATE4 OUT4 VDD VDD SAE_B4 VDD 0 nand3_x1
XBUFFER4 SAE_B4 SAE4 VDD 0 inverter_x4
* estimated wire load
CWIRE_OUT4 OUT4 0 2f
* four sense-latch tails and wire, estimated load
CLOAD_SAE4 SAE4 0 40f

* code 5
XTRIM5_0 LOW TRIM5_0 VDD 0 inverter_x1
XTRIM5_1 HIGH TRIM5_1 VDD 0 inverter_x1
XTRIM5_2 LOW TRIM5_2 VDD 0 inverter_x1
XDRIVE5 START IN5 VDD 0 inverter_x1
XDUT5 IN5 OUT5 TRIM5_0 TRIM5_1 TRIM5_2 VDD 0 trim_delay
XGATE5 OUT5 VDD VDD SAE_B5 VDD 0 nand3_x1
XBUFFER5 SAE_B5 SAE5 VDD 0 inverter_x4
* estimated wire load
CWIRE_OUT5 OUT5 0 2f
* four sense-latch tails and wire, estimated load
CLOAD_SAE5 SAE5 0 40f

* code 6
XTRIM6_0 HIGH TRIM6_0 VDD 0 inverter_x1
XTRIM6_1 LOW TRIM6_1 VDD 0 inverter_x1
XTRIM6_2 LOW TRIM6_2 VDD 0 inverter_x1
XDRIVE6 START IN6 VDD 0 inverter_x1
XDUT6 IN6 OUT6 TRIM6_0 TRIM6_1 TRIM6_2 VDD 0 trim_delay
XGATE6 OUT6 VDD VDD SAE_B6 VDD 0 nand3_x1
XBUFFER6 SAE_B6 SAE6 VDD 0 inverter_x4
* estimated wire load
CWIRE_OUT6 OUT6 0 2f
* four sense-latch tails and wire, estimated load
CLOAD_SAE6 SAE6 0 40f

* code 7
XTRIM7_0 LOW TRIM7_0 VDD 0 inverter_x1
XTRIM7_1 LOW TRIM7_1 VDD 0 inverter_x1
XTRIM7_2 LOW TRIM7_2 VDD 0 inverter_x1
XDRIVE7 START IN7 VDD 0 inverter_x1
XDUT7 IN7 OUT7 TRIM7_0 TRIM7_1 TRIM7_2 VDD 0 trim_delay
XGATE7 OUT7 VDD VDD SAE_B7 VDD 0 nand3_x1
XBUFFER7 SAE_B7 SAE7 VDD 0 inverter_x4
* estimated wire load
CWIRE_OUT7 OUT7 0 2f
* four sense-latch tails and wire, estimated load
CLOAD_SAE7 SAE7 0 40f

* The solver is KLU. The step ceiling stays at its old value, since a 2 ns ceiling
* moved its code delays by up to 8 ps. Bypass stays off.
.option klu

.control
save v(IN0) v(IN1) v(IN2) v(IN3) v(IN4) v(IN5) v(IN6) v(IN7)
save v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(OUT5) v(OUT6) v(OUT7) v(SAE0) v(SAE7)
tran 1p 6n 0 1p
let half = vdd_cs/2

* a failed meas keeps the value set here
let t_in0 = -1
let t_in1 = -1
let t_in2 = -1
let t_in3 = -1
let t_in4 = -1
let t_in5 = -1
let t_in6 = -1
let t_in7 = -1
let t_out0 = -1
let t_out1 = -1
let t_out2 = -1
let t_out3 = -1
let t_out4 = -1
let t_out5 = -1
let t_out6 = -1
let t_out7 = -1
let t_sae0 = -1
let t_sae7 = -1
let t_in_fall = -1
let t_out_fall = -1

* rising edges
meas tran t_in0 when v(IN0)=half rise=1
meas tran t_in1 when v(IN1)=half rise=1
meas tran t_in2 when v(IN2)=half rise=1
meas tran t_in3 when v(IN3)=half rise=1
meas tran t_in4 when v(IN4)=half rise=1
meas tran t_in5 when v(IN5)=half rise=1
meas tran t_in6 when v(IN6)=half rise=1
meas tran t_in7 when v(IN7)=half rise=1
meas tran t_out0 when v(OUT0)=half rise=1
meas tran t_out1 when v(OUT1)=half rise=1
meas tran t_out2 when v(OUT2)=half rise=1
meas tran t_out3 when v(OUT3)=half rise=1
meas tran t_out4 when v(OUT4)=half rise=1
meas tran t_out5 when v(OUT5)=half rise=1
meas tran t_out6 when v(OUT6)=half rise=1
meas tran t_out7 when v(OUT7)=half rise=1
meas tran t_sae0 when v(SAE0)=half rise=1
meas tran t_sae7 when v(SAE7)=half rise=1

* reset edge at code 7
meas tran t_in_fall when v(IN7)=half fall=1
meas tran t_out_fall when v(OUT7)=half fall=1

* figures, printed only when every edge was found in its window
let found = 1
if (t_in0 < 0.9n) | (t_in1 < 0.9n) | (t_in2 < 0.9n) | (t_in3 < 0.9n) | (t_in4 < 0.9n) | (t_in5 < 0.9n) | (t_in6 < 0.9n) | (t_in7 < 0.9n)
  let found = 0
end
if (t_out0 < t_in0) | (t_out1 < t_in1) | (t_out2 < t_in2) | (t_out3 < t_in3) | (t_out4 < t_in4) | (t_out5 < t_in5) | (t_out6 < t_in6) | (t_out7 < t_in7)
  let found = 0
end
if (t_out0 > 3.9n) | (t_out1 > 3.9n) | (t_out2 > 3.9n) | (t_out3 > 3.9n) | (t_out4 > 3.9n) | (t_out5 > 3.9n) | (t_out6 > 3.9n) | (t_out7 > 3.9n)
  let found = 0
end
if (t_sae0 < t_out0) | (t_sae7 < t_out7) | (t_in_fall < 3.9n) | (t_out_fall < t_in_fall)
  let found = 0
end

if found
  let delay_c0_ps = (t_out0 - t_in0)*1e12
  let delay_c1_ps = (t_out1 - t_in1)*1e12
  let delay_c2_ps = (t_out2 - t_in2)*1e12
  let delay_c3_ps = (t_out3 - t_in3)*1e12
  let delay_c4_ps = (t_out4 - t_in4)*1e12
  let delay_c5_ps = (t_out5 - t_in5)*1e12
  let delay_c6_ps = (t_out6 - t_in6)*1e12
  let delay_c7_ps = (t_out7 - t_in7)*1e12
  let steps = vector(7)
  let steps[0] = delay_c1_ps - delay_c0_ps
  let steps[1] = delay_c2_ps - delay_c1_ps
  let steps[2] = delay_c3_ps - delay_c2_ps
  let steps[3] = delay_c4_ps - delay_c3_ps
  let steps[4] = delay_c5_ps - delay_c4_ps
  let steps[5] = delay_c6_ps - delay_c5_ps
  let steps[6] = delay_c7_ps - delay_c6_ps
  let step_min_ps = vecmin(steps)
  let step_max_ps = vecmax(steps)
  let monotonic = 0
  if step_min_ps > 0
    let monotonic = 1
  end
  let reset_ps = (t_out_fall - t_in_fall)*1e12
  let sae_c0_ps = (t_sae0 - t_in0)*1e12
  let sae_c7_ps = (t_sae7 - t_in7)*1e12
  print delay_c0_ps delay_c1_ps delay_c2_ps delay_c3_ps delay_c4_ps delay_c5_ps delay_c6_ps delay_c7_ps
  print step_min_ps step_max_ps reset_ps monotonic sae_c0_ps sae_c7_ps
else
  echo trim_delay: an edge was not found, no figures printed
end
rusage all
.endc
.end
