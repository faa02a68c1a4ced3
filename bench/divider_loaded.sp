divider chain of four 2/3 cells and retimer, clocked by the ring, ratio, window and P timing
.include spice/bias_gen.sp
.include spice/ref_buffer.sp
.include spice/ring_vco.sp
.include spice/output_buffer.sp
.include spice/loop_filter_half.sp
.include spice/pfd.sp
.include spice/dac.sp
.include spice/split_pump.sp
.include spice/div23_cell.sp
.include spice/retimer.sp
.include spice/divider_chain.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the ring's period, measured before each frequency's runs
.param tvco=1.4e-9
.param band2_level=0 band1_level=0 band0_level=0 control=0.9
* P[1] and P[3] follow one pulse, low for modulus 17 and high for 27
.param level_low=0 level_high=0 alternate_delay=1
.param alternate_high={17*tvco} alternate_period={44*tvco}

* supplies, the divider on its own source
Vdd vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}

* bias and references, the outputs not used here in their consumer diodes
Ven en 0 {vdd}
Xbias en ib_ring ib_ota ib_cmp ib_buf ib_dump ib_preset vdd 0 bias_gen
Xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_dump ib_dump ib_dump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_preset ib_preset ib_preset 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xref en ib_buf vmid iref_cp iref_dac iref_vtoi vdd 0 ref_buffer
Xload_cp iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xload_vtoi iref_vtoi iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ring, started by its own enable once the bias is up, its control through a filter half
Vring_en ring_en_in 0 pwl(0 0 1n 0 1.1n {vdd})
Xring_en_buffer ring_en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
Vband2 band2 0 {vdd*band2_level}
Vband1 band1 0 {vdd*band1_level}
Vband0 band0 0 {vdd*band0_level}
Vcontrol control 0 {control}
Xhalf_a control va sense_a vdd 0 loop_filter_half
Xhalf_b control vb sense_b vdd 0 loop_filter_half
Xring va vb band2 band1 band0 ib_ring ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco
Xout ph4 ring_en clk_out vdd 0 output_buffer
Cload clk_out 0 250f

* modulus inputs from kit buffers
Vp0 p0_source 0 {vdd}
Vp1 p1_source 0 PULSE({vdd*level_low} {vdd*level_high} {alternate_delay} 100p 100p {alternate_high-100p} {alternate_period})
Vp2 p2_source 0 0
Vp3 p3_source 0 PULSE({vdd*level_low} {vdd*level_high} {alternate_delay} 100p 100p {alternate_high-100p} {alternate_period})
Xp0_buffer p0_source 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
Xp1_buffer p1_source 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
Xp2_buffer p2_source 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
Xp3_buffer p3_source 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2

* the chain as the core wires it, ph0 through the kit clock buffer
Xdivider ph0 p3 p2 p1 p0 div_pfd dac_window div_clk vdd_divider 0 divider_chain

* loads as in the core: the PFD held in reset, the DAC at code 0 with its window, the logic's clock pin
Vpfd_ref pfd_ref 0 0
Vpfd_reset pfd_reset 0 0
Xpfd pfd_ref div_pfd pfd_reset up dn vdd 0 pfd
Vhigh high 0 {vdd}
Xdac 0 0 0 0 0 0 0 high 0 0 0 0 iref_dac ib_ota dac_steer dac_output_bias vmid vdd 0 dac
Xdac_stage 0 0 high 0 0 0 0 0 vdd dac_steer dac_output_bias dac_window vmid vmid vmid vdd 0 split_pump
Xlogic_clock div_clk 0 0 vdd vdd logic_clock sky130_fd_sc_hd__clkbuf_1
Cw_ph0 ph0 0 10f
Cw_ph4 ph4 0 10f
Cw_div_pfd div_pfd 0 10f
Cw_window dac_window 0 20f
Cw_div_clk div_clk 0 10f
Cw_vmid vmid 0 60f
Cw_ib_ring ib_ring 0 20f

* The dynamic nodes of the cells and the stopped ring float at the operating point, where
* gmin and source stepping fail at some corners and ngspice falls back to its transient
* solution. A shunt of 1 Gohm on every node gives them a DC path, and its 1 nA is nothing
* against the cells' currents over a VCO period.
.options rshunt=1e9
.options method=trap
.options klu

.control
set num_threads=1
let vdd_now = @vdivider[dc]
let half = vdd_now/2
let ratio_errors = 0
let glitches = 0
let failed_measures = 0
let delay = 1
* Vectors made after an analysis vanish with the next one, so those that a run
* carries past its tran are made here first.
let band = 0
let level = 0
let b2 = 0
let b1 = 0
let b0 = 0
let span = 0
let t = 0
let fmhz = 0
let tmax = 0
let low = 0
let high = 0
let cycles = 0
let nominal = 0
let first = 0
let last = 0
let tstop = 0
* the ring's lowest frequency in the control window, a middle band, and its highest with the
* control at vdd, beyond what the loop can ask for
* Cases are picked by band number, because the control language's if compares numbers only.
foreach band_case 0 3 7
  let band = $band_case
  let level = 0.45
  set case = low
  if band = 3
    let level = 0.9
    set case = mid
  end
  if band = 7
    let level = vdd_now
    set case = top
  end
  let b2 = floor(band / 4)
  let b1 = floor(band / 2) - 2 * b2
  let b0 = band - 4 * b2 - 2 * b1
  alterparam band2_level = $&b2
  alterparam band1_level = $&b1
  alterparam band0_level = $&b0
  alterparam control = $&level
  alterparam level_low = 0
  alterparam level_high = 0
  reset
  tran 2p 60n 0 20p
  let span = -1e30
  meas tran span trig v(xdivider.clock) val=$&half rise=8 targ v(xdivider.clock) val=$&half rise=18
  let failed_measures = failed_measures + (span eq -1e30)
  let t = span / 10
  let fmhz = 1e-6 / t
  echo "ring_mhz_$case = $&fmhz"
  alterparam tvco = $&t
  let tmax = t/50
  if tmax gt 28e-12
    let tmax = 28e-12
  end
  foreach modulus 17 1727 27
    let low = 0
    let high = 0
    let cycles = 8
    let nominal = 17
    if $modulus = 27
      let low = 1
      let high = 1
      let cycles = 6
      let nominal = 27
    end
    set label = m$modulus
    if $modulus = 1727
      set label = alternating
      let high = 1
      let cycles = 10
      let nominal = 22
    end
    alterparam level_low = $&low
    alterparam level_high = $&high
    alterparam alternate_delay = $&delay
    reset
    let first = 5
    let last = first + cycles
    let tstop = (last + 3) * nominal * t
    tran 2p $&tstop 0 $&tmax

    * div_pfd edges, the first four left out as start-up
    let edges = vector(last + 2)
    let clocks = vector(last + 2)
    let k = first
    while k le last + 1
      let edge_time = -1e30
      meas tran edge_time when v(div_pfd)=$&half rise=$&k
      let failed_measures = failed_measures + (edge_time eq -1e30)
      let edges[k] = edge_time
      let td = edge_time - t/2
      let clock_time = -1e30
      meas tran clock_time when v(div_clk)=$&half rise=1 td=$&td
      let failed_measures = failed_measures + (clock_time eq -1e30)
      let clocks[k] = clock_time
      let k = k + 1
    end

    * The alternating run follows the fixed-17 run until P first changes, so we
    * take that change 2 ns after a div_clk edge of the fixed-17 run.
    if $modulus = 17
      let delay = clocks[first] + 2e-9
    end

    let width_min = 100
    let width_max = 0
    let lead_min = 100
    let lead_max = 0
    let window_low = vdd_now
    let window_high = 0
    let errors = 0
    let case_open = -100
    let case_close = 100
    let k = first
    while k le last
      * the P written after the previous div_clk sets this cycle
      let tp = edges[k] - 0.2e-9
      let bit0 = -1e30
      meas tran bit0 find v(p0) at=$&tp
      let failed_measures = failed_measures + (bit0 eq -1e30)
      let bit1 = -1e30
      meas tran bit1 find v(p1) at=$&tp
      let failed_measures = failed_measures + (bit1 eq -1e30)
      let bit2 = -1e30
      meas tran bit2 find v(p2) at=$&tp
      let failed_measures = failed_measures + (bit2 eq -1e30)
      let bit3 = -1e30
      meas tran bit3 find v(p3) at=$&tp
      let failed_measures = failed_measures + (bit3 eq -1e30)
      let expected = 16 + (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half)
      let ratio = (edges[k+1] - edges[k])/t
      if abs(ratio - expected) gt 0.05
        let errors = errors + 1
      end
      echo "ratio_{$case}_$label = $&ratio"

      * window edges, width and lead on div_pfd
      let td = edges[k] - 4.5*t
      let open_time = -1e30
      meas tran open_time when v(dac_window)=$&half rise=1 td=$&td
      let failed_measures = failed_measures + (open_time eq -1e30)
      let close_time = -1e30
      meas tran close_time when v(dac_window)=$&half fall=1 td=$&td
      let failed_measures = failed_measures + (close_time eq -1e30)
      let next_open = -1e30
      meas tran next_open when v(dac_window)=$&half rise=2 td=$&td
      let failed_measures = failed_measures + (next_open eq -1e30)
      let width = (close_time - open_time)/t
      let lead = (edges[k] - open_time)/t
      let next_expected = edges[k+1] - 4.5*t
      if next_open lt next_expected
        let glitches = glitches + 1
      end
      let from = open_time + 0.3*t
      let to = close_time - 0.3*t
      let inside = -1e30
      meas tran inside min v(dac_window) from=$&from to=$&to
      let failed_measures = failed_measures + (inside eq -1e30)
      let from = close_time + 0.3*t
      let to = next_open - 0.3*t
      let outside = -1e30
      meas tran outside max v(dac_window) from=$&from to=$&to
      let failed_measures = failed_measures + (outside eq -1e30)
      let width_min = (width_min lt width)*width_min + (width_min ge width)*width
      let width_max = (width_max gt width)*width_max + (width_max le width)*width
      let lead_min = (lead_min lt lead)*lead_min + (lead_min ge lead)*lead
      let lead_max = (lead_max gt lead)*lead_max + (lead_max le lead)*lead
      let window_low = (window_low lt inside)*window_low + (window_low ge inside)*inside
      let window_high = (window_high gt outside)*window_high + (window_high le outside)*outside

      * P sampling edges, p0 of this cycle's group and p3 of the next
      let td = edges[k] - 5.5*t
      let mod0_rise = -1e30
      meas tran mod0_rise when v(xdivider.mod0)=$&half rise=1 td=$&td
      let failed_measures = failed_measures + (mod0_rise eq -1e30)
      let td = mod0_rise - 0.75*t
      let sample0 = -1e30
      meas tran sample0 when v(xdivider.clock)=$&half rise=1 td=$&td
      let failed_measures = failed_measures + (sample0 eq -1e30)
      let td = edges[k]
      let mod3_rise = -1e30
      meas tran mod3_rise when v(xdivider.mod3)=$&half rise=1 td=$&td
      let failed_measures = failed_measures + (mod3_rise eq -1e30)
      let td = mod3_rise - 1.5*t
      let sample3 = -1e30
      meas tran sample3 when v(xdivider.clk3)=$&half rise=1 td=$&td
      let failed_measures = failed_measures + (sample3 eq -1e30)
      let open = (sample0 - clocks[k])*1e9
      let close = (sample3 - clocks[k])*1e9
      let case_open = (case_open gt open)*case_open + (case_open le open)*open
      let case_close = (case_close lt close)*case_close + (case_close ge close)*close
      let k = k + 1
    end
    let ratio_errors = ratio_errors + errors
    echo "ratio_errors_{$case}_$label = $&errors"
    echo "window_width_min_tvco_{$case}_$label = $&width_min"
    echo "window_width_max_tvco_{$case}_$label = $&width_max"
    echo "window_to_div_pfd_min_tvco_{$case}_$label = $&lead_min"
    echo "window_to_div_pfd_max_tvco_{$case}_$label = $&lead_max"
    echo "window_width_tvco = $&width_min"
    echo "window_width_tvco = $&width_max"
    echo "window_lead_tvco = $&lead_min"
    echo "window_lead_tvco = $&lead_max"
    echo "window_high_min_v_{$case}_$label = $&window_low"
    echo "window_low_max_v_{$case}_$label = $&window_high"
    echo "p_sample_last_ns_{$case}_$label = $&case_open"
    echo "p_sample_next_ns_{$case}_$label = $&case_close"

    if $modulus = 1727
      * measured P change after div_clk
      let td = clocks[first] + 0.5e-9
      let change_time = -1e30
      meas tran change_time when v(p1)=$&half cross=1 td=$&td
      let failed_measures = failed_measures + (change_time eq -1e30)
      let change = (change_time - clocks[first])*1e9
      echo "p_change_after_div_clk_ns_$case = $&change"
    end
    if band = 3
      if $modulus = 17
        let from = edges[first]
        let to = edges[last]
        let divider_current = -1e30
        meas tran divider_current avg i(vdivider) from=$&from to=$&to
        let failed_measures = failed_measures + (divider_current eq -1e30)
        let current = -divider_current*1e6
        echo "supply_current_ua_mid = $&current"
      end
    end
  end
end
echo "ratio_errors = $&ratio_errors"
echo "window_glitches = $&glitches"
echo "failed_measures = $&failed_measures"
.endc
.end
