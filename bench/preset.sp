preset_block bench: settling onto the tied filter halves, and leakage while off
.include spice/bias_gen.sp
.include spice/ref_buffer.sp
.include spice/preset_block.sp
.include spice/loop_filter_half.sp
.include spice/tie_switch.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param enable_level=1 force_ohm=1e15

Vdd vdd 0 {vdd}

* controls from kit buffers
* preset_sel steps 0, 1, 2, 0 at 1, 7 and 13 us, each state 6 us long
Ven_in en_in 0 {vdd}
Xen_buffer en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vpreset_en_in preset_en_in 0 {vdd*enable_level}
Xpreset_en_buffer preset_en_in 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2
Vsel0_in sel0_in 0 pwl(0 0 1u 0 1.0001u {vdd} 7u {vdd} 7.0001u 0)
Xsel0_buffer sel0_in 0 0 vdd vdd preset_sel0 sky130_fd_sc_hd__buf_2
Vsel1_in sel1_in 0 pwl(0 0 7u 0 7.0001u {vdd} 13u {vdd} 13.0001u 0)
Xsel1_buffer sel1_in 0 0 vdd vdd preset_sel1 sky130_fd_sc_hd__buf_2
Vtie_in tie_in 0 {vdd}
Xtie_buffer tie_in 0 0 vdd vdd tie sky130_fd_sc_hd__buf_2

* bias and vmid, the other outputs in their consumer diodes
Xbias en ib_ring ib_ota ib_cmp ib_buf ib_dump ib_preset vdd 0 bias_gen
Xload_ring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_dump ib_dump ib_dump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref en ib_buf vmid iref_cp iref_dac iref_vtoi vdd 0 ref_buffer
Xload_cp iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xload_dac iref_dac iref_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xload_vtoi iref_vtoi iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

Xdut vmid ib_preset preset_sel1 preset_sel0 preset_en pin_a pin_b vdd 0 preset_block
Vmeter_a pin_a out_a 0
Vmeter_b pin_b out_b 0

* both halves with their tie switches closed, as in bias, search and gain
Xhalf_a out_a va sense_a vdd 0 loop_filter_half
Xhalf_b out_b vb sense_b vdd 0 loop_filter_half
Xtie_in out_a out_b tie vdd 0 tie_switch
Xtie_sense sense_a sense_b tie vdd 0 tie_switch

* wire loads as in the core, and the ring's control inputs
Cw_out_a out_a 0 40f
Cw_out_b out_b 0 40f
Cw_sense_a sense_a 0 30f
Cw_sense_b sense_b 0 30f
Cw_va va 0 38f
Cw_vb vb 0 38f
Cw_vmid vmid 0 60f
Cw_ib_preset ib_preset 0 20f

* leakage runs hold each half here, and the transient leaves it open
Vforce force 0 dc 0.9 ac 1
Rforce_a force out_a {force_ohm}
Rforce_b force out_b {force_ohm}

.options method=trap
.options klu
.control
set num_threads=1
let failed = 0

tran 2n 19u 0 2n
foreach step 1 7 13
  let start = $step * 1e-6
  let early = start + 0.5e-6
  let late = start + 5.99e-6
  let worst = 0
  foreach node out_a out_b va vb
    let at_early = -1e30
    let at_late = -1e30
    meas tran at_early find v($node) at=$&early
    meas tran at_late find v($node) at=$&late
    if at_early = -1e30 | at_late = -1e30
      let failed = 1
    end
    let error = abs(at_early - at_late) * 1e3
    if error > worst
      let worst = error
    end
  end
  let sense_early = -1e30
  let sense_late = -1e30
  meas tran sense_early find v(sense_a) at=$&early
  meas tran sense_late find v(sense_a) at=$&late
  let mid = -1e30
  meas tran mid find v(vmid) at=$&late
  if sense_early = -1e30 | sense_late = -1e30 | mid = -1e30
    let failed = 1
  end
  let sense_error = abs(sense_early - sense_late) * 1e3
  let level = at_late - mid
  if $step = 1
    echo "settle_up_mv = $&worst"
    echo "sense_lag_up_mv = $&sense_error"
    echo "tap_high_from_vmid_v = $&level"
  end
  if $step = 7
    echo "settle_down_mv = $&worst"
    echo "sense_lag_down_mv = $&sense_error"
    echo "tap_low_from_vmid_v = $&level"
  end
  if $step = 13
    echo "settle_return_mv = $&worst"
    echo "sense_lag_return_mv = $&sense_error"
    let level_mv = level * 1e3
    echo "vmid_tap_from_vmid_mv = $&level_mv"
  end
end
rusage time

* Off, each half held at the ends and the middle of the control window. The meters read
* only what the block's pins carry, and gmin is lowered so that it adds no current of its own.
alterparam enable_level = 0
alterparam force_ohm = 1
reset
option gmin=1e-15
option abstol=1e-16
dc Vforce 0.45 1.35 0.45
if length(v(out_a)) <> 3
  let failed = 1
end
let leak_a = abs(i(Vmeter_a)) * 1e12
let leak_b = abs(i(Vmeter_b)) * 1e12
let k = 0
foreach level 0v45 0v90 1v35
  let a = leak_a[k]
  let b = leak_b[k]
  echo "leak_a_pa_at_$level = $&a"
  echo "leak_b_pa_at_$level = $&b"
  let k = k + 1
end
let leak_worst = vecmax(leak_a)
if vecmax(leak_b) > leak_worst
  let leak_worst = vecmax(leak_b)
end
if failed = 0
  echo "off_leak_pa = $&leak_worst"
end

* capacitance that the off block adds to a half's C2 node
alter Vforce dc = 0.9
ac lin 1 1e6 1e6
let load_ff = abs(imag(i(Vmeter_a))) / (2 * pi * 1e6) * 1e15
if failed = 0
  echo "off_load_ff = $&load_ff"
else
  echo "error: a preset_block measure failed"
end
rusage time
.endc
.end
