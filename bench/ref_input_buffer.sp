ref_input_buffer bench: delay, edges, thresholds and duty cycle
.include spice/ref_input_buffer.sp

Vdd vdd 0 {vdd}

* 32 MHz square from 50 ohm, 0.5 ns edges
Vclock clock_source 0 PULSE(0 {vdd} 5n 0.5n 0.5n 15.125n 31.25n)
Rclock clock_source clock_in 50
Xclock clock_in clock_out vdd 0 ref_input_buffer
* PFD ref input with its wire
Cclock_load clock_out 0 15f

* slow triangle from 50 ohm, 1 us a ramp
Vtriangle triangle_source 0 PWL(0 0 0.1u 0 1.1u {vdd} 2.1u 0)
Rtriangle triangle_source triangle_in 50
Xtriangle triangle_in triangle_out vdd 0 ref_input_buffer
Ctriangle_load triangle_out 0 15f

.options method=trap
.control
set num_threads=1
tran 28p 2.2u 0 28p

let failed = 0
let half = vecmax(v(vdd)) / 2
let low = vecmax(v(vdd)) * 0.1
let high = vecmax(v(vdd)) * 0.9

* delays on the fourth period
let in_rise = -1
let out_rise = -1
let in_fall = -1
let out_fall = -1
let out_next_rise = -1
meas tran in_rise when v(clock_in)=$&half rise=4
meas tran out_rise when v(clock_out)=$&half rise=4
meas tran in_fall when v(clock_in)=$&half fall=4
meas tran out_fall when v(clock_out)=$&half fall=4
meas tran out_next_rise when v(clock_out)=$&half rise=5
if in_rise = -1 | out_rise = -1 | in_fall = -1 | out_fall = -1 | out_next_rise = -1
  let failed = 1
end

* output edges, 10 to 90 %
let rise_start = -1
let rise_end = -1
let fall_start = -1
let fall_end = -1
meas tran rise_start when v(clock_out)=$&low rise=4
meas tran rise_end when v(clock_out)=$&high rise=4
meas tran fall_start when v(clock_out)=$&high fall=4
meas tran fall_end when v(clock_out)=$&low fall=4
if rise_start = -1 | rise_end = -1 | fall_start = -1 | fall_end = -1
  let failed = 1
end

* thresholds from the triangle
let upper_threshold = -1
let lower_threshold = -1
let up_time = -1
let down_time = -1
meas tran up_time when v(triangle_out)=$&half rise=1
meas tran down_time when v(triangle_out)=$&half fall=1
if up_time = -1 | down_time = -1
  let failed = 1
else
  meas tran upper_threshold find v(triangle_in) at=$&up_time
  meas tran lower_threshold find v(triangle_in) at=$&down_time
  if upper_threshold = -1 | lower_threshold = -1
    let failed = 1
  end
end

if failed = 0
  let delay_rise_ps = (out_rise - in_rise) * 1e12
  let delay_fall_ps = (out_fall - in_fall) * 1e12
  let rise_ps = (rise_end - rise_start) * 1e12
  let fall_ps = (fall_end - fall_start) * 1e12
  let duty_pct = (out_fall - out_rise) / (out_next_rise - out_rise) * 100
  let hysteresis_mv = (upper_threshold - lower_threshold) * 1e3
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "upper_threshold_v = $&upper_threshold"
  echo "lower_threshold_v = $&lower_threshold"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "duty_pct = $&duty_pct"
else
  echo "error: a ref_input_buffer measure failed"
end
.endc
.end
