divider chain of four 2/3 cells and retimer, ratio, window and P timing
.include spice/div23_cell.sp
.include spice/retimer.sp

.param fvco=700e6
.param tvco={1/fvco}
* P[1] and P[3] follow one pulse, low for modulus 17 and high for 27
.param level_low=0 level_high=0 alternate_delay=1
.param alternate_high={17*tvco} alternate_period={44*tvco}

* divider state 3 ns after div_clk at modulus 17, VCO clock high
* We hold the chain's and the retimer's nodes at this state in the operating
* point, because with the clock standing still their dynamic nodes float, and
* the operating point then needed source stepping or the transient fallback.
* Each run starts from this state, and its first division cycle may be short.
.ic v(xcell0.toggle_in)=0 v(xcell0.toggle_mid)=0 v(xcell0.toggle_bar)={vdd}
+ v(xcell0.swallow_in)={vdd} v(xcell0.swallow_mid)=0 v(xcell0.swallow_bar)={vdd} v(xcell0.swallow)=0
+ v(xcell0.end_in)={vdd} v(xcell0.end_mid)=0 v(xcell0.end_bar)={vdd} v(clock1)=0 v(mod0)=0
.ic v(xcell1.toggle_in)={vdd} v(xcell1.toggle_mid)={vdd} v(xcell1.toggle_bar)=0
+ v(xcell1.swallow_in)={vdd} v(xcell1.swallow_mid)={vdd} v(xcell1.swallow_bar)={vdd} v(xcell1.swallow)=0
+ v(xcell1.end_in)={vdd} v(xcell1.end_mid)={vdd} v(xcell1.end_bar)={vdd} v(clock2)={vdd} v(mod1)=0
.ic v(xcell2.toggle_in)=0 v(xcell2.toggle_mid)=0 v(xcell2.toggle_bar)={vdd}
+ v(xcell2.swallow_in)={vdd} v(xcell2.swallow_mid)=0 v(xcell2.swallow_bar)={vdd} v(xcell2.swallow)=0
+ v(xcell2.end_in)={vdd} v(xcell2.end_mid)=0 v(xcell2.end_bar)={vdd} v(clock3)=0 v(mod2)=0
.ic v(xcell3.toggle_in)={vdd} v(xcell3.toggle_mid)={vdd} v(xcell3.toggle_bar)=0
+ v(xcell3.swallow_in)={vdd} v(xcell3.swallow_mid)={vdd} v(xcell3.swallow_bar)={vdd} v(xcell3.swallow)=0
+ v(xcell3.end_in)=0 v(xcell3.end_mid)={vdd} v(xcell3.end_bar)={vdd} v(clock4)={vdd} v(mod3)=0
.ic v(xretimer.first_in)={vdd} v(xretimer.first_mid)=0 v(xretimer.first_bar)={vdd}
+ v(xretimer.second_in)=0 v(xretimer.second_mid)={vdd} v(xretimer.second)=0
+ v(xretimer.third_in)={vdd} v(xretimer.third_mid)=0 v(xretimer.third_bar)={vdd} v(xretimer.third)=0
+ v(xretimer.fourth_in)={vdd} v(xretimer.fourth_mid)=0 v(xretimer.fourth_bar)={vdd} v(xretimer.fourth)=0
+ v(xretimer.pfd_bar)={vdd} v(div_pfd)=0
+ v(xretimer.fifth_in)=0 v(xretimer.fifth_mid)={vdd} v(xretimer.fifth)=0
+ v(xretimer.window_state)=0 v(xretimer.window_hold)={vdd} v(xretimer.window_mid)={vdd} v(dac_window)=0
+ v(xretimer.clock_mid)={vdd} v(div_clk)=0

* supplies, the divider on its own source
Vdd vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}

* VCO clock, 50 ohm pulse source into a kit-size inverter
Vclock clock_source 0 PULSE(0 {vdd} 0 50p 50p {tvco/2-50p} {tvco})
Rclock clock_source clock_gate 50
Xclock_p vco clock_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xclock_n vco clock_gate 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ring-phase load, the next stage's gate at twice minimum length and the wire
Xring_p ring_next vco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xring_n ring_next vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cring_next ring_next 0 5f
Cvco_wire vco 0 5f

* modulus inputs through 1 kohm with 100 ps edges
Vp0 p0_source 0 {vdd}
Vp1 p1_source 0 PULSE({vdd*level_low} {vdd*level_high} {alternate_delay} 100p 100p {alternate_high-100p} {alternate_period})
Vp2 p2_source 0 0
Vp3 p3_source 0 PULSE({vdd*level_low} {vdd*level_high} {alternate_delay} 100p 100p {alternate_high-100p} {alternate_period})
Rp0 p0_source p0 1k
Rp1 p1_source p1 1k
Rp2 p2_source p2 1k
Rp3 p3_source p3 1k

* chain, cell 0 fastest
Xcell0 vco p0 mod1 clock1 mod0 vdd_divider 0 div23_cell
Xcell1 clock1 p1 mod2 clock2 mod1 vdd_divider 0 div23_cell
Xcell2 clock2 p2 mod3 clock3 mod2 vdd_divider 0 div23_cell
Xcell3 clock3 p3 vdd_divider clock4 mod3 vdd_divider 0 div23_cell
Cclock1 clock1 0 2f
Cclock2 clock2 0 2f
Cclock3 clock3 0 2f
Cclock4 clock4 0 2f
Cmod1 mod1 0 2f
Cmod2 mod2 0 2f
Cmod3 mod3 0 2f
Cmod0 mod0 0 3f

Xretimer mod0 vco div_pfd dac_window div_clk vdd_divider 0 retimer

* loads, PFD input, DAC window drivers, and a standard cell clock pin with wire
Cpfd div_pfd 0 10f
Cwindow dac_window 0 30f
Xlogic_p logic_clock div_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xlogic_n logic_clock div_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Clogic_wire div_clk 0 4f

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
foreach fmhz 700 1300 500
  let f = $fmhz * 1e6
  let t = 1/f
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
    * We change the sources by alter, because alterparam takes effect only
    * through a reset, which parses the kit's models again for every run.
    let clock_high = t/2 - 50e-12
    alter @vclock[pulse] = [ 0 $&vdd_now 0 50p 50p $&clock_high $&t ]
    let p_low = vdd_now*low
    let p_high = vdd_now*high
    let p_width = 17*t - 100e-12
    let p_period = 44*t
    alter @vp1[pulse] = [ $&p_low $&p_high $&delay 100p 100p $&p_width $&p_period ]
    alter @vp3[pulse] = [ $&p_low $&p_high $&delay 100p 100p $&p_width $&p_period ]
    * The held state carries the P of the division cycle it stands in, which
    * ends at the first div_pfd edge, so we count from that edge on.
    let first = 1
    let last = first + cycles
    * the first edge within one division cycle, the last div_clk 2 T_VCO after its edge
    let tstop = ((last + 1)*nominal + 4)*t
    tran 2p $&tstop 0 $&tmax

    * div_pfd edges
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
      echo "ratio_{$fmhz}_$label = $&ratio"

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
      meas tran mod0_rise when v(mod0)=$&half rise=1 td=$&td
      let failed_measures = failed_measures + (mod0_rise eq -1e30)
      let td = mod0_rise - 0.75*t
      let sample0 = -1e30
      meas tran sample0 when v(vco)=$&half rise=1 td=$&td
      let failed_measures = failed_measures + (sample0 eq -1e30)
      let td = edges[k]
      let mod3_rise = -1e30
      meas tran mod3_rise when v(mod3)=$&half rise=1 td=$&td
      let failed_measures = failed_measures + (mod3_rise eq -1e30)
      let td = mod3_rise - 1.5*t
      let sample3 = -1e30
      meas tran sample3 when v(clock3)=$&half rise=1 td=$&td
      let failed_measures = failed_measures + (sample3 eq -1e30)
      let open = (sample0 - clocks[k])*1e9
      let close = (sample3 - clocks[k])*1e9
      let case_open = (case_open gt open)*case_open + (case_open le open)*open
      let case_close = (case_close lt close)*case_close + (case_close ge close)*close
      let k = k + 1
    end
    let ratio_errors = ratio_errors + errors
    echo "ratio_errors_{$fmhz}_$label = $&errors"
    echo "window_width_min_tvco_{$fmhz}_$label = $&width_min"
    echo "window_width_max_tvco_{$fmhz}_$label = $&width_max"
    echo "window_to_div_pfd_min_tvco_{$fmhz}_$label = $&lead_min"
    echo "window_to_div_pfd_max_tvco_{$fmhz}_$label = $&lead_max"
    echo "window_width_tvco = $&width_min"
    echo "window_width_tvco = $&width_max"
    echo "window_lead_tvco = $&lead_min"
    echo "window_lead_tvco = $&lead_max"
    echo "window_high_min_v_{$fmhz}_$label = $&window_low"
    echo "window_low_max_v_{$fmhz}_$label = $&window_high"
    echo "p_sample_last_ns_{$fmhz}_$label = $&case_open"
    echo "p_sample_next_ns_{$fmhz}_$label = $&case_close"

    if $modulus = 1727
      * measured P change after div_clk
      let td = clocks[first] + 0.5e-9
      let change_time = -1e30
      meas tran change_time when v(p1)=$&half cross=1 td=$&td
      let failed_measures = failed_measures + (change_time eq -1e30)
      let change = (change_time - clocks[first])*1e9
      echo "p_change_after_div_clk_ns_$fmhz = $&change"
    end
    if $fmhz = 700
      if $modulus = 17
        let from = edges[first]
        let to = edges[last]
        let divider_current = -1e30
        meas tran divider_current avg i(vdivider) from=$&from to=$&to
        let failed_measures = failed_measures + (divider_current eq -1e30)
        let current = -divider_current*1e6
        echo "supply_current_ua_700 = $&current"
      end
    end
  end
end
echo "ratio_errors = $&ratio_errors"
echo "window_glitches = $&glitches"
echo "failed_measures = $&failed_measures"
.endc
.end
