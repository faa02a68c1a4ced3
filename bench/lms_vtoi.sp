lms_vtoi bench: bias_dac against vint into the DAC's bias input
.include spice/lms_vtoi.sp
.include spice/dac.sp

Vdd vdd 0 {vdd}
Vmid vmid 0 0.9
Vint vint 0 0.9
Vhigh high 0 {vdd}

* iref_vtoi as V/R on the kit resistor, 25 uA at tt
Vref_source ref_top 0 0.5
Xref_res ref_top ref_sense 0 sky130_fd_pr__res_high_po_0p35 l=19.2
Vref_sense ref_sense 0 0
Fref iref_vtoi 0 Vref_sense 1

Xvtoi vint vmid iref_vtoi bias_source vdd 0 lms_vtoi
Vbias_sense bias_source bias_dac 0

* load, a DAC at trim 16 with its window low
Iref_dac iref_dac 0 25u
Xdac 0 0 0 0 0 0 0 high 0 high 0 0 0 0 iref_dac bias_dac vmid vmid vmid vdd 0 dac

.control
set num_threads=1
dc Vint 0.3 1.5 0.01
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
