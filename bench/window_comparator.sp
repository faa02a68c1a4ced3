window_comparator trip points on slow ramps of vint
.include spice/window_comparator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {vdd}
Vmid_source vmid_source 0 {vdd/2}
Rmid vmid_source vmid 100
Ibias 0 ib_cmp 10u

* vint at 10 mV/us, through the integrator's 530 kohm
Vramp ramp 0 pwl(0 {vdd/2} 5u {vdd/2} 60u {vdd/2+0.55} 170u {vdd/2-0.55} 225u {vdd/2})
Rsource ramp vint 530k

Xcomparator vint vmid ib_cmp cal_high cal_low vdd 0 window_comparator

* Each flag drives a kit inverter
Xhigh_load cal_high 0 0 vdd vdd high_load_out sky130_fd_sc_hd__inv_1
Xlow_load cal_low 0 0 vdd vdd low_load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 10n 225u 0 5n
let half = v(vdd)[0]/2
set half = $&half
let mid = v(vmid)[0]

meas tran t_high_rise when v(cal_high)=$half rise=1
meas tran t_high_fall when v(cal_high)=$half fall=1
meas tran t_low_rise when v(cal_low)=$half rise=1
meas tran t_low_fall when v(cal_low)=$half fall=1
meas tran high_rise find v(vint) at=t_high_rise
meas tran high_fall find v(vint) at=t_high_fall
meas tran low_fall find v(vint) at=t_low_rise
meas tran low_rise find v(vint) at=t_low_fall

* Each trip must fall on the right ramp
if t_high_rise > 5u & t_high_rise < 60u & t_high_fall > 60u & t_low_rise > t_high_fall & t_low_rise < 170u & t_low_fall > 170u
  let high_rise_v = high_rise - mid
  let high_fall_v = high_fall - mid
  let low_fall_v = low_fall - mid
  let low_rise_v = low_rise - mid
  let high_hysteresis_mv = 1e3*(high_rise - high_fall)
  let low_hysteresis_mv = 1e3*(low_rise - low_fall)
  echo "high_rise_v = $&high_rise_v"
  echo "high_fall_v = $&high_fall_v"
  echo "low_fall_v = $&low_fall_v"
  echo "low_rise_v = $&low_rise_v"
  echo "high_hysteresis_mv = $&high_hysteresis_mv"
  echo "low_hysteresis_mv = $&low_hysteresis_mv"
else
  echo "error: a flag switched out of order"
end

* Flag levels into the kit inverter, away from the edges
meas tran high_level find v(cal_high) at=55u
meas tran low_level find v(cal_high) at=20u
let flag_high_drop_mv = 1e3*(v(vdd)[0] - high_level)
let flag_low_mv = 1e3*low_level
echo "flag_high_drop_mv = $&flag_high_drop_mv"
echo "flag_low_mv = $&flag_low_mv"
.endc
.end
