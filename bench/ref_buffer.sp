ref_buffer bench: vmid, reference currents, ripple and compliance
.include spice/bias_gen.sp
.include spice/ref_buffer.sp

.param source_amplitude=100u sink_amplitude=0 en_low={vdd}

Vdd vdd 0 {vdd}
* en held high, or raised at 0.2 us in the start-up run
Ven_source en_drive 0 PULSE({en_low} {vdd} 0.2u 100p 100p 10u 20u)
Ren en_drive en 50

* bias from bias_gen, the other outputs in their consumer diodes
Xbias en bias_ring bias_ota bias_cmp ib_buf bias_dump bias_preset vdd 0 bias_gen
Xload_ring bias_ring bias_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_ota bias_ota bias_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_cmp bias_cmp bias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_dump bias_dump bias_dump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_preset bias_preset bias_preset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vsupply_dut vdd vdd_dut 0
Xdut en ib_buf vmid iref_cp iref_dac iref_vtoi vdd_dut 0 ref_buffer

* dump pulses on vmid, 100 uA for 6 ns every 31.25 ns
* Ideal pulsed sources stand in for the DAC dump here, one polarity a run.
Idraw vmid 0 PULSE(0 {source_amplitude} 1u 100p 100p 5.9n 31.25n)
Ifeed 0 vmid PULSE(0 {sink_amplitude} 1u 100p 100p 5.9n 31.25n)

* consumer diodes, each behind a shift source that moves its iref node in the compliance sweep
Vshift_cp consumer_cp iref_cp 0
Xconsumer_cp consumer_cp consumer_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vshift_dac consumer_dac iref_dac 0
Xconsumer_dac consumer_dac consumer_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vshift_vtoi consumer_vtoi iref_vtoi 0
Xconsumer_vtoi consumer_vtoi consumer_vtoi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* res_high_po of about the loop filter's 14.7 kohm, for the I*R product
Vresistor_test resistor_test 0 1
Xresistor_test resistor_test 0 0 sky130_fd_pr__res_high_po_0p35 l=14

.options method=trap
.control
set num_threads=1
set failed = 0

* I*R of iref_cp at tt, the normalising constant
let ir_tt = 0.37212

* operating point
op
let vmid_error_mv = (v(vmid) - vdd / 2) * 1e3
let resistor_ohm = -1 / i(Vresistor_test)
let ir_v = i(Vshift_cp) * resistor_ohm
let ir_norm = ir_v / ir_tt
let ir_per_vdd_norm = ir_norm * 1.8 / vdd
let iref_cp_ua = i(Vshift_cp) * 1e6
let iref_dac_ua = i(Vshift_dac) * 1e6
let iref_vtoi_ua = i(Vshift_vtoi) * 1e6
let supply_ua = i(Vsupply_dut) * 1e6
set vmid_v = "$&v(vmid)"
set vmid_error_mv = "$&vmid_error_mv"
set iref_cp_ua = "$&iref_cp_ua"
set iref_dac_ua = "$&iref_dac_ua"
set iref_vtoi_ua = "$&iref_vtoi_ua"
set iref_cp_node_v = "$&v(iref_cp)"
set resistor_ohm = "$&resistor_ohm"
set ir_v = "$&ir_v"
set ir_norm = "$&ir_norm"
set ir_per_vdd_norm = "$&ir_per_vdd_norm"
set supply_ua = "$&supply_ua"

* compliance, each node from 0.6 V to vdd - 0.3 V, and the lowest node within 2 %
foreach out cp dac vtoi
  dc Vshift_$out -0.8 0.9 0.005
  let high_node = vecmax(v(vdd)) - 0.3
  let floor_current = 0.98 * op1.i(Vshift_$out)
  let low_current = -1
  let high_current = -1
  let floor = -1
  meas dc low_current find i(Vshift_$out) when v(iref_$out)=0.6
  meas dc high_current find i(Vshift_$out) when v(iref_$out)=$&high_node
  meas dc floor find v(iref_$out) when i(Vshift_$out)=$&floor_current
  if low_current = -1 | high_current = -1 | floor = -1
    set failed = 1
  end
  let compliance = abs(high_current - low_current) / op1.i(Vshift_$out) * 100
  set compliance_$out = "$&compliance"
  set floor_$out = "$&floor"
end

* ripple with the load drawing from vmid
tran 28p 3u 0 28p
let ripple = -1
let loaded = -1
let unloaded = -1
meas tran ripple pp v(vmid) from=2.5u to=3u
meas tran loaded avg v(vmid) from=2.5u to=3u
meas tran unloaded avg v(vmid) from=0.8u to=1u
if ripple = -1 | loaded = -1 | unloaded = -1
  set failed = 1
end
let ripple_mv = ripple * 1e3
let shift_mv = (loaded - unloaded) * 1e3
set ripple_source_mv = "$&ripple_mv"
set shift_source_mv = "$&shift_mv"

* ripple with the load feeding vmid
alterparam source_amplitude = 0
alterparam sink_amplitude = 100u
reset
tran 28p 3u 0 28p
let ripple = -1
let loaded = -1
let unloaded = -1
meas tran ripple pp v(vmid) from=2.5u to=3u
meas tran loaded avg v(vmid) from=2.5u to=3u
meas tran unloaded avg v(vmid) from=0.8u to=1u
if ripple = -1 | loaded = -1 | unloaded = -1
  set failed = 1
end
let ripple_mv = ripple * 1e3
let shift_mv = (loaded - unloaded) * 1e3
set ripple_sink_mv = "$&ripple_mv"
set shift_sink_mv = "$&shift_mv"

* disabled, then start-up from en
alterparam sink_amplitude = 0
alterparam en_low = 0
reset
op
let iref_off_na = (i(Vshift_cp) + i(Vshift_dac) + i(Vshift_vtoi)) * 1e9
let supply_off_ua = i(Vsupply_dut) * 1e6
set iref_off_na = "$&iref_off_na"
set supply_off_ua = "$&supply_off_ua"
tran 28p 3u 0 28p
let vmid_final = -1
let iref_final = -1
meas tran vmid_final avg v(vmid) from=2.8u to=3u
meas tran iref_final avg i(Vshift_cp) from=2.8u to=3u
if vmid_final = -1 | iref_final = -1
  set failed = 1
end
let vmid_outside = abs(v(vmid) - vmid_final) gt 5m
let iref_outside = abs(i(Vshift_cp) - iref_final) gt (0.02 * iref_final)
let vmid_settle_us = (vecmax(time * vmid_outside) - 0.2u) * 1e6
let iref_settle_us = (vecmax(time * iref_outside) - 0.2u) * 1e6
if vmid_settle_us > 2.5 | iref_settle_us > 2.5
  set failed = 1
end
set vmid_settle_us = "$&vmid_settle_us"
set iref_settle_us = "$&iref_settle_us"

if $failed = 0
  echo "vmid_v = $vmid_v"
  echo "vmid_error_mv = $vmid_error_mv"
  echo "iref_cp_ua = $iref_cp_ua"
  echo "iref_dac_ua = $iref_dac_ua"
  echo "iref_vtoi_ua = $iref_vtoi_ua"
  echo "iref_cp_node_v = $iref_cp_node_v"
  echo "resistor_test_ohm = $resistor_ohm"
  echo "ir_v = $ir_v"
  echo "ir_norm = $ir_norm"
  echo "ir_per_vdd_norm = $ir_per_vdd_norm"
  echo "compliance_cp_pct = $compliance_cp"
  echo "compliance_dac_pct = $compliance_dac"
  echo "compliance_vtoi_pct = $compliance_vtoi"
  echo "floor_cp_v = $floor_cp"
  echo "floor_dac_v = $floor_dac"
  echo "floor_vtoi_v = $floor_vtoi"
  echo "ripple_source_mv = $ripple_source_mv"
  echo "ripple_sink_mv = $ripple_sink_mv"
  echo "vmid_shift_source_mv = $shift_source_mv"
  echo "vmid_shift_sink_mv = $shift_sink_mv"
  echo "supply_ua = $supply_ua"
  echo "iref_off_na = $iref_off_na"
  echo "supply_off_ua = $supply_off_ua"
  echo "vmid_settle_us = $vmid_settle_us"
  echo "iref_settle_us = $iref_settle_us"
else
  echo "error: a ref_buffer measure failed"
end
.endc
.end
