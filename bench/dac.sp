dac bench: charge per window for each half, code, output voltage and LMS bias
.include spice/dac.sp
.include spice/split_pump.sp
.include spice/lms_vtoi.sp

Vdd vdd 0 {vdd}
Vmid vmid 0 0.9
Vhigh high 0 {vdd}

* codes and half, one 16 ns slot each
* Slots 1 to 7 drive half A with codes 0, +1, -1, +16, -16, +31, -32 and slots 9 to 15 drive
* half B with the same codes. Slots 0 and 8 hold code 0 so that each half starts settled.
* Code inputs change 7 ns before the window.
Vneg neg_source 0 PWL(0 0 49n 0 49.1n {vdd} 65n {vdd} 65.1n 0 81n
+ 0 81.1n {vdd} 97n {vdd} 97.1n 0 113n 0 113.1n {vdd} 129n {vdd}
+ 129.1n 0 177n 0 177.1n {vdd} 193n {vdd} 193.1n 0 209n 0 209.1n
+ {vdd} 225n {vdd} 225.1n 0 241n 0 241.1n {vdd})
Rneg neg_source neg 50
Vmag5 mag5_source 0 PWL(0 0 113n 0 113.1n {vdd} 129n {vdd} 129.1n 0
+ 241n 0 241.1n {vdd})
Rmag5 mag5_source mag5 50
Vmag4 mag4_source 0 PWL(0 0 65n 0 65.1n {vdd} 113n {vdd} 113.1n 0 193n
+ 0 193.1n {vdd} 241n {vdd} 241.1n 0)
Rmag4 mag4_source mag4 50
Vmag3 mag3_source 0 PWL(0 0 97n 0 97.1n {vdd} 113n {vdd} 113.1n 0 225n
+ 0 225.1n {vdd} 241n {vdd} 241.1n 0)
Rmag3 mag3_source mag3 50
Vmag2 mag2_source 0 PWL(0 0 97n 0 97.1n {vdd} 113n {vdd} 113.1n 0 225n
+ 0 225.1n {vdd} 241n {vdd} 241.1n 0)
Rmag2 mag2_source mag2 50
Vmag1 mag1_source 0 PWL(0 0 97n 0 97.1n {vdd} 113n {vdd} 113.1n 0 225n
+ 0 225.1n {vdd} 241n {vdd} 241.1n 0)
Rmag1 mag1_source mag1 50
Vmag0 mag0_source 0 PWL(0 0 33n 0 33.1n {vdd} 65n {vdd} 65.1n 0 97n
+ 0 97.1n {vdd} 113n {vdd} 113.1n 0 161n 0 161.1n {vdd} 193n {vdd}
+ 193.1n 0 225n 0 225.1n {vdd} 241n {vdd} 241.1n 0)
Rmag0 mag0_source mag0 50
Vsel sel_source 0 PWL(0 {vdd} 129n {vdd} 129.1n 0)
Rsel sel_source sel 50

* window, 4 T_VCO = 5.708 ns at 50 %, 60 ps edges, 8 ns into each slot
Vwindow window_source 0 PULSE(0 {vdd} 8n 60p 60p 5.648n 16n)
Rwindow window_source window 50

* iref_vtoi as V/R on the kit resistor, 25 uA at tt
Vref_source ref_top 0 0.5
Xref_res ref_top ref_sense 0 sky130_fd_pr__res_high_po_0p35 l=19.2
Vref_sense ref_sense 0 0

* outputs at 0.9 V, bias_dac 10 uA
Iref_main iref_main 0 25u
Ibias_main vdd bias_main 10u
Xdac_main neg mag5 mag4 mag3 mag2 mag1 mag0 high 0 0 0 0 iref_main bias_main steer_main output_bias_main
+ vmid vdd 0 dac
Xstage_main 0 0 sel 0 0 0 0 0 vdd steer_main output_bias_main window vmid out_a_main out_b_main vdd 0 split_pump
Vsa_main cap_a_main out_a_main 0
Vsb_main cap_b_main out_b_main 0
Xcap_a_main cap_a_main 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200
Xcap_b_main cap_b_main 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* outputs at 0.45 V
Iref_low iref_low 0 25u
Ibias_low vdd bias_low 10u
Xdac_low neg mag5 mag4 mag3 mag2 mag1 mag0 high 0 0 0 0 iref_low bias_low steer_low output_bias_low
+ vmid vdd 0 dac
Xstage_low 0 0 sel 0 0 0 0 0 vdd steer_low output_bias_low window vmid out_a_low out_b_low vdd 0 split_pump
Vsa_low cap_a_low out_a_low 0
Vsb_low cap_b_low out_b_low 0
Xcap_a_low cap_a_low 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200
Xcap_b_low cap_b_low 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* outputs at 1.35 V
Iref_high iref_high 0 25u
Ibias_high vdd bias_high 10u
Xdac_high neg mag5 mag4 mag3 mag2 mag1 mag0 high 0 0 0 0 iref_high bias_high steer_high output_bias_high
+ vmid vdd 0 dac
Xstage_high 0 0 sel 0 0 0 0 0 vdd steer_high output_bias_high window vmid out_a_high out_b_high vdd 0 split_pump
Vsa_high cap_a_high out_a_high 0
Vsb_high cap_b_high out_b_high 0
Xcap_a_high cap_a_high 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200
Xcap_b_high cap_b_high 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* bias_dac from lms_vtoi at vint = vmid - 0.4 V
Iref_r4low iref_r4low 0 25u
Vint_r4low vint_r4low 0 0.5
Fvtoi_r4low iref_vtoi_r4low 0 Vref_sense 1
Xvtoi_r4low vint_r4low vmid iref_vtoi_r4low bias_source_r4low vdd 0 lms_vtoi
Vbias_r4low bias_source_r4low bias_r4low 0
Xdac_r4low neg mag5 mag4 mag3 mag2 mag1 mag0 high 0 0 0 0 iref_r4low bias_r4low steer_r4low output_bias_r4low
+ vmid vdd 0 dac
Xstage_r4low 0 0 sel 0 0 0 0 0 vdd steer_r4low output_bias_r4low window vmid out_a_r4low out_b_r4low vdd 0 split_pump
Vsa_r4low cap_a_r4low out_a_r4low 0
Vsb_r4low cap_b_r4low out_b_r4low 0
Xcap_a_r4low cap_a_r4low 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200
Xcap_b_r4low cap_b_r4low 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* bias_dac from lms_vtoi at vint = vmid
Iref_r4mid iref_r4mid 0 25u
Vint_r4mid vint_r4mid 0 0.9
Fvtoi_r4mid iref_vtoi_r4mid 0 Vref_sense 1
Xvtoi_r4mid vint_r4mid vmid iref_vtoi_r4mid bias_source_r4mid vdd 0 lms_vtoi
Vbias_r4mid bias_source_r4mid bias_r4mid 0
Xdac_r4mid neg mag5 mag4 mag3 mag2 mag1 mag0 high 0 0 0 0 iref_r4mid bias_r4mid steer_r4mid output_bias_r4mid
+ vmid vdd 0 dac
Xstage_r4mid 0 0 sel 0 0 0 0 0 vdd steer_r4mid output_bias_r4mid window vmid out_a_r4mid out_b_r4mid vdd 0 split_pump
Vsa_r4mid cap_a_r4mid out_a_r4mid 0
Vsb_r4mid cap_b_r4mid out_b_r4mid 0
Xcap_a_r4mid cap_a_r4mid 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200
Xcap_b_r4mid cap_b_r4mid 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* bias_dac from lms_vtoi at vint = vmid + 0.4 V
Iref_r4high iref_r4high 0 25u
Vint_r4high vint_r4high 0 1.3
Fvtoi_r4high iref_vtoi_r4high 0 Vref_sense 1
Xvtoi_r4high vint_r4high vmid iref_vtoi_r4high bias_source_r4high vdd 0 lms_vtoi
Vbias_r4high bias_source_r4high bias_r4high 0
Xdac_r4high neg mag5 mag4 mag3 mag2 mag1 mag0 high 0 0 0 0 iref_r4high bias_r4high steer_r4high output_bias_r4high
+ vmid vdd 0 dac
Xstage_r4high 0 0 sel 0 0 0 0 0 vdd steer_r4high output_bias_r4high window vmid out_a_r4high out_b_r4high vdd 0 split_pump
Vsa_r4high cap_a_r4high out_a_r4high 0
Vsb_r4high cap_b_r4high out_b_r4high 0
Xcap_a_r4high cap_a_r4high 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200
Xcap_b_r4high cap_b_r4high 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200

.ic v(cap_a_main)=0.9 v(cap_b_main)=0.9 v(cap_a_low)=0.45 v(cap_b_low)=0.45 v(cap_a_high)=1.35 v(cap_b_high)=1.35
+ v(cap_a_r4low)=0.9 v(cap_b_r4low)=0.9 v(cap_a_r4mid)=0.9 v(cap_b_r4mid)=0.9 v(cap_a_r4high)=0.9 v(cap_b_r4high)=0.9

.control
set num_threads=1
tran 10p 256n 0 28p
foreach inst r4low r4mid r4high
  let bias_$inst = i(vbias_$inst) * 1e6
end

* charge taken from each half, cumulative, on a 10 ps grid
foreach inst main low high r4low r4mid r4high
  let qa_$inst = integ(i(vsa_$inst)) * 1e15
  let qb_$inst = integ(i(vsb_$inst)) * 1e15
end
linearize qa_main qb_main qa_low qb_low qa_high qb_high qa_r4low qb_r4low qa_r4mid qb_r4mid qa_r4high qb_r4high bias_r4low bias_r4mid bias_r4high
let failed = 0
if length(qa_main) <> 25601
  let failed = 1
end

if failed = 0
  * charge per slot on the selected and the other half
  foreach inst main low high r4low r4mid r4high
    let qa = qa_$inst
    let qb = qb_$inst
    let on_a = vector(7)
    let on_b = vector(7)
    let off_a = vector(7)
    let off_b = vector(7)
    let slot = 0
    while slot < 7
      let start_a = (slot + 1) * 1600
      let start_b = (slot + 9) * 1600
      let on_a[slot] = qa[start_a + 1600] - qa[start_a]
      let off_b[slot] = qb[start_a + 1600] - qb[start_a]
      let on_b[slot] = qb[start_b + 1600] - qb[start_b]
      let off_a[slot] = qa[start_b + 1600] - qa[start_b]
      let slot = slot + 1
    end
    foreach half a b
      let on_{$half}_$inst = on_{$half}
      let off_{$half}_$inst = off_{$half}
    end
  end

  * pedestal, LSB, bank gains and INL
  * The fit runs over the seven codes, with the charge taken relative to code 0.
  let codes = vector(7)
  let codes[1] = 1
  let codes[2] = -1
  let codes[3] = 16
  let codes[4] = -16
  let codes[5] = 31
  let codes[6] = -32
  let lsb_target = 4 * 1.427e-9 * 100e-6 / 120 * 1e15
  let pedestal_target = 1.5 * 1.427e-9 * 100e-6 * 1e15
  echo "pedestal_target_fc = $&pedestal_target"
  echo "lsb_target_fc = $&lsb_target"
  foreach inst main low high
    foreach half a b
      let on = on_{$half}_$inst
      let pedestal = on[0]
      let step = on - pedestal
      let lsb = (step[5] - step[6]) / 63
      let sink_gain = step[5] / (31 * lsb_target)
      let source_gain = -step[6] / (32 * lsb_target)
      let sign_mismatch = 200 * (sink_gain - source_gain) / (sink_gain + source_gain)
      let slope = (mean(codes * step) - mean(codes) * mean(step)) / (mean(codes * codes) - mean(codes) * mean(codes))
      let offset = mean(step) - slope * mean(codes)
      let inl = vecmax(abs(step - slope * codes - offset)) / slope
      let leak = vecmax(abs(off_{$half}_$inst))
      let pedestal_{$half}_$inst = pedestal
      let lsb_{$half}_$inst = lsb
      echo "pedestal_fc_{$half}_$inst = $&pedestal"
      echo "lsb_fc_{$half}_$inst = $&lsb"
      echo "sink_gain_{$half}_$inst = $&sink_gain"
      echo "source_gain_{$half}_$inst = $&source_gain"
      echo "sign_mismatch_pct_{$half}_$inst = $&sign_mismatch"
      echo "inl_lsb_{$half}_$inst = $&inl"
      echo "leak_fc_{$half}_$inst = $&leak"
    end
  end

  if pedestal_a_main < 100 | pedestal_a_main > 400 | pedestal_b_main < 100 | pedestal_b_main > 400
    echo "error: dac pedestal charge out of any plausible range"
  end

  * compliance against the outputs at 0.9 V
  foreach inst low high
    foreach half a b
      let pedestal_shift = 100 * (pedestal_{$half}_$inst / pedestal_{$half}_main - 1)
      let lsb_shift = 100 * (lsb_{$half}_$inst / lsb_{$half}_main - 1)
      echo "pedestal_shift_pct_{$half}_$inst = $&pedestal_shift"
      echo "lsb_shift_pct_{$half}_$inst = $&lsb_shift"
    end
  end

  * pedestal and LSB against vint through lms_vtoi
  * Take the LSB from codes +31 and -16 here, because code -32 at 1.6 times the nominal
  * bias_dac sources more than the pedestal sinks.
  foreach inst r4low r4mid r4high
    foreach half a b
      let on = on_{$half}_$inst
      let pedestal_{$half}_$inst = on[0]
      let lsb_{$half}_$inst = (on[5] - on[4]) / 47
    end
  end
  foreach half a b
    let low_end = 100 * (pedestal_{$half}_r4low / pedestal_{$half}_r4mid - 1)
    let high_end = 100 * (pedestal_{$half}_r4high / pedestal_{$half}_r4mid - 1)
    let pedestal_move = 100 * abs(pedestal_{$half}_r4high - pedestal_{$half}_r4low) / pedestal_{$half}_r4mid
    let lsb_low = lsb_{$half}_r4low / lsb_{$half}_r4mid
    let lsb_high = lsb_{$half}_r4high / lsb_{$half}_r4mid
    let lsb_per_v = (lsb_{$half}_r4high - lsb_{$half}_r4low) / (0.8 * lsb_{$half}_r4mid)
    echo "pedestal_shift_pct_{$half}_minus_0v4 = $&low_end"
    echo "pedestal_shift_pct_{$half}_plus_0v4 = $&high_end"
    echo "pedestal_move_pct_{$half} = $&pedestal_move"
    echo "lsb_ratio_{$half}_minus_0v4 = $&lsb_low"
    echo "lsb_ratio_{$half}_plus_0v4 = $&lsb_high"
    echo "lsb_gain_per_v_{$half} = $&lsb_per_v"
  end
  let bias_low = mean(bias_r4low) / mean(bias_r4mid)
  let bias_high = mean(bias_r4high) / mean(bias_r4mid)
  let bias_per_v = (mean(bias_r4high) - mean(bias_r4low)) / (0.8 * mean(bias_r4mid))
  echo "bias_ratio_minus_0v4 = $&bias_low"
  echo "bias_ratio_plus_0v4 = $&bias_high"
  echo "bias_gain_per_v = $&bias_per_v"
else
  echo "error: dac transient did not give the expected 10 ps grid"
end
.endc
.end
