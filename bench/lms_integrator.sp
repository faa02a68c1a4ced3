lms_integrator gains, offset, input range, hold droop and reset
.include spice/lms_integrator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Ibias 0 ib_ota 10u

* Input common mode and the differential steps on sense_a
Vcm cm 0 {vdd/2}
Vstep sense_a cm dc 0 ac 1 pwl(0 0 2u 0 2.00005u 2m 12u 2m 12.00005u 10m 20u 10m 20.00005u 0)

* Servo that nulls the offset at the operating point and is frozen after it
Eservo sense_b_drive cm servo 0 1
Rservo sense_b_drive sense_b 1
Eerror null_error 0 vint vmid 1
Rfilter null_error servo 1meg
Cfilter servo 0 1

* hold and reset from kit buffers
Vhold_in hold_in 0 pwl(0 0 21u 0 21.0001u {vdd} 23u {vdd} 23.0001u 0)
Vreset_in reset_in 0 pwl(0 0 25u 0 25.0001u {vdd})
Xhold_buffer hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Xreset_buffer reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2

Xintegrator sense_a sense_b vmid hold reset ib_ota vint vdd 0 lms_integrator
* V-to-I and comparator gates
Cload vint 0 50f

* Output range, two copies at +40 and -40 mV with vint forced
* 40 mV swamps the copies' own offsets, which reach several mV with mismatch.
Vplus sense_plus cm 20m
Vminus sense_minus cm -20m
Vforce forced 0 {vdd/2}
Vsense_plus forced out_plus 0
Vsense_minus forced out_minus 0
Xrange_plus sense_plus sense_minus vmid 0 0 ib_plus out_plus vdd 0 lms_integrator
Xrange_minus sense_minus sense_plus vmid 0 0 ib_minus out_minus vdd 0 lms_integrator
Ibias_plus 0 ib_plus 10u
Ibias_minus 0 ib_minus 10u

.control
set num_threads=1
save v(vint) v(vmid) v(vdd) v(sense_a) v(sense_b) i(vsense_plus) i(vsense_minus) v(xintegrator.cap_top)

* Offset at the servo null, common mode at vmid
op
let mid = v(vmid)
set mid = $&mid
let supply = v(vdd)
set supply = $&supply
let offset_mv = 1e3*(v(sense_a) - v(sense_b))
let null_mv = 1e3*(v(vint) - v(vmid))
if abs(null_mv) < 20
  echo "offset_mv = $&offset_mv"
else
  echo "error: servo did not null vint, $&null_mv mV"
end

* Gains at 10 kHz with the common mode at vmid
ac lin 1 10e3 10e3
let ki_mid = -2*pi*10e3*imag(v(vint))
let kp_mid = real(v(vint))
set ki_mid = $&ki_mid
echo "ki_ac_per_s = $&ki_mid"
echo "kp_ac = $&kp_mid"

* Walk down, then up, from vmid while K_I stays within 20 %
set ratio_min = 1
set ratio_max = 1
set cm_low = $mid
set open = 1
foreach shift -0.05 -0.10 -0.15 -0.20 -0.25 -0.30 -0.35 -0.40 -0.45 -0.50 -0.55 -0.60
  let cm_value = $mid + $shift
  alter vcm dc = cm_value
  ac lin 1 10e3 10e3
  let ratio = -2*pi*10e3*imag(v(vint))/$ki_mid
  let cm_value = $mid + $shift
  if $open = 1
    if abs(ratio - 1) <= 0.2
      set cm_low = $&cm_value
    else
      set open = 0
    end
  end
  if cm_value >= 0.449
    if ratio < $ratio_min
      set ratio_min = $&ratio
    end
    if ratio > $ratio_max
      set ratio_max = $&ratio
    end
  end
end

set cm_high = $mid
set open = 1
foreach shift 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60
  let cm_value = $mid + $shift
  alter vcm dc = cm_value
  ac lin 1 10e3 10e3
  let ratio = -2*pi*10e3*imag(v(vint))/$ki_mid
  let cm_value = $mid + $shift
  if $open = 1
    if abs(ratio - 1) <= 0.2
      set cm_high = $&cm_value
    else
      set open = 0
    end
  end
  if cm_value <= 1.351
    if ratio < $ratio_min
      set ratio_min = $&ratio
    end
    if ratio > $ratio_max
      set ratio_max = $&ratio
    end
  end
end
echo "cm_low_v = $cm_low"
echo "cm_high_v = $cm_high"
echo "ki_window_min_ratio = $ratio_min"
echo "ki_window_max_ratio = $ratio_max"
alter vcm dc = $mid

* Output range where the DC gain stays above 100
dc vforce 0.2 $supply 0.01
let gm_out = abs(i(vsense_minus) - i(vsense_plus))/80m
let leak_out = (i(vsense_minus) + i(vsense_plus))/2
let gds_out = abs(deriv(leak_out))
let gain_out = gm_out/gds_out
meas dc gain_mid find gain_out at=$mid
meas dc swing_low when gain_out=100 cross=1
meas dc swing_high when gain_out=100 cross=last
if gain_mid > 100
  let swing_low_v = swing_low - $mid
  let swing_high_v = swing_high - $mid
  echo "dc_gain = $&gain_mid"
  echo "swing_low_v = $&swing_low_v"
  echo "swing_high_v = $&swing_high_v"
else
  echo "error: DC gain below 100 at vmid"
end

* Step of 2 mV at 2 us, K_I from the ramp and K_P from its intercept
tran 10n 27u 0 1n
meas tran v_before find v(vint) at=1.9u
meas tran v_early find v(vint) at=4u
meas tran v_late find v(vint) at=12u
meas tran v_fine_check find v(vint) at=2.99u
let slope = (v_late - v_early)/8u
let ki = slope/2m
let kp = (v_early - slope*2u - v_before)/2m
let coarse_rise_mv = 1e3*(v_fine_check - v_before)
set coarse_rise_mv = $&coarse_rise_mv
if ki > 0
  echo "ki_per_s = $&ki"
  echo "kp = $&kp"
else
  echo "error: vint does not rise with sense_a above sense_b"
end

* Hold from 21 to 23 us, with the input at zero
meas tran v_hold_end find v(vint) at=22.9u
meas tran v_release find v(vint) at=24.5u
let hold_step_mv = 1e3*(v_release - v_hold_end)
echo "hold_release_step_mv = $&hold_step_mv"

* Reset at 25 us, settled within 5 mV of vmid
let error_mv = 1e3*abs(v(vint) - v(vmid))
meas tran v_reset_start find v(vint) at=24.9u
meas tran t_settled when error_mv=5 fall=last from=25u
let reset_ns = 1e9*(t_settled - 25u)
let reset_from_v = v_reset_start - $mid
let final_mv = error_mv[length(error_mv)-1]
if final_mv < 5
  echo "reset_from_v = $&reset_from_v"
  echo "reset_ns = $&reset_ns"
else
  echo "error: vint did not return to vmid in reset, $&final_mv mV"
end

* The capacitor itself, which vint returns to once reset falls
let cap_error_mv = 1e3*abs(v(xintegrator.cap_top) - v(vmid))
meas tran t_cap_settled when cap_error_mv=5 fall=last from=25u
let reset_cap_ns = 1e9*(t_cap_settled - 25u)
let cap_final_mv = cap_error_mv[length(cap_error_mv)-1]
if cap_final_mv < 5
  echo "reset_cap_ns = $&reset_cap_ns"
else
  echo "error: the capacitor did not discharge in reset, $&cap_final_mv mV"
end

* The first 3 us again at the closed loop's 28 ps step
tran 28p 3u 0 28p
meas tran v_fine_before find v(vint) at=1.9u
meas tran v_fine_after find v(vint) at=2.99u
let fine_rise_mv = 1e3*(v_fine_after - v_fine_before)
echo "step_rise_1ns_mv = $coarse_rise_mv"
echo "step_rise_28ps_mv = $&fine_rise_mv"
let fine_points = length(time)
echo "fine_points = $&fine_points"

* Droop in hold at 125 C, from about vmid + 0.35 V
option temp=125
alter @vstep[pwl] = [ 0 0 1u 0 1.00005u 10m 9u 10m 9.00005u 0 ]
alter @vhold_in[pwl] = [ 0 0 10u 0 10.0001u $supply ]
alter @vreset_in[pwl] = [ 0 0 1 0 ]
tran 10n 210u 0 20n
meas tran v_droop_start find v(vint) at=20u
meas tran v_droop_end find v(vint) at=210u
let droop_mv_per_ms = 1e3*(v_droop_end - v_droop_start)/0.19
let droop_from_v = v_droop_start - $mid
echo "droop_from_v = $&droop_from_v"
echo "droop_125c_mv_per_ms = $&droop_mv_per_ms"
.endc
.end
