lms_vtoi bench: bias_dac against vint into the DAC's bias input
.include spice/bias_gen.sp
.include spice/ref_buffer.sp
.include spice/lms_vtoi.sp
.include spice/dac.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhigh high 0 {vdd}

* bias_gen and ref_buffer, the outputs not used here in their consumer diodes
Xbias en ib_ring ib_ota ib_cmp ib_buf ib_dump ib_preset vdd 0 bias_gen
Xload_ring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_dump ib_dump ib_dump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_preset ib_preset ib_preset 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xref en ib_buf vmid iref_cp iref_dac iref_sink vdd 0 ref_buffer
Xload_cp iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vref_sense iref_vtoi iref_sink 0

* vint swept about vmid
Vint vint vmid 0

Xvtoi vint vmid iref_vtoi bias_source vdd 0 lms_vtoi
Vbias_sense bias_source bias_dac 0

* load, a DAC at trim 16 with its window low
Xdac 0 0 0 0 0 0 0 high 0 high 0 0 0 0 iref_dac bias_dac vmid vmid vmid vdd 0 dac

* wire loads as in the core
Cw_vmid vmid 0 60f
Cw_iref_vtoi iref_vtoi 0 20f
Cw_bias_dac bias_dac 0 20f
Cw_vint vint 0 20f

.control
set num_threads=1
dc Vint -0.6 0.6 0.01
let failed = 0
if length(v(vint)) <> 121
  let failed = 1
end
if failed = 0
  let ibias = i(Vbias_sense) * 1e6
  let iref_ua = i(Vref_sense)[0] * 1e6
  let nominal = 10 * iref_ua / 25
  let i_mid = ibias[60]
  let i_mid_rel = i_mid / nominal
  let gain_per_v = (ibias[65] - ibias[55]) / 0.1 / 10
  let gain_tracking_per_v = (ibias[65] - ibias[55]) / 0.1 / nominal
  let gain_wide_per_v = (ibias[90] - ibias[30]) / 0.6 / 10
  let clamp_low = ibias[0]
  let clamp_high = ibias[120]
  let clamp_low_rel = clamp_low / nominal
  let clamp_high_rel = clamp_high / nominal
  let i_minus_0v4 = ibias[20]
  let i_plus_0v4 = ibias[100]
  let monotonic = 1
  let k = 1
  while k < 121
    if ibias[k] < ibias[k - 1]
      let monotonic = 0
    end
    let k = k + 1
  end
  echo "iref_vtoi_ua = $&iref_ua"
  echo "bias_at_vmid_ua = $&i_mid"
  echo "bias_at_vmid_of_nominal = $&i_mid_rel"
  echo "gain_per_v = $&gain_per_v"
  echo "gain_per_v_of_iref = $&gain_tracking_per_v"
  echo "gain_per_v_over_0v3 = $&gain_wide_per_v"
  echo "bias_at_minus_0v4_ua = $&i_minus_0v4"
  echo "bias_at_plus_0v4_ua = $&i_plus_0v4"
  echo "clamp_low_ua = $&clamp_low"
  echo "clamp_high_ua = $&clamp_high"
  echo "clamp_low_of_nominal = $&clamp_low_rel"
  echo "clamp_high_of_nominal = $&clamp_high_rel"
  echo "monotonic = $&monotonic"
else
  echo "error: lms_vtoi sweep did not give 121 points"
end
.endc
.end
