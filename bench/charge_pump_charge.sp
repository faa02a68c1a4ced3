charge_pump charge bench: A and B charge from the PFD at a 1.5 T_VCO lead, and linearity
.include spice/pfd.sp
.include spice/split_pump.sp

Vdd vdd 0 {vdd}
Vmid vmid 0 0.9
Vhigh high 0 {vdd}

* ref and div_pfd from 50 ohm sources with 80 ps edges, T_VCO = 1.427 ns
* cycles 0 and 1 warm up half A and half B, cycles 2 and 3 pump A and B at a 1.5 T_VCO lead
* from the same history, cycles 4 to 8 pump A at (1.5 + e) T_VCO for e = -1, -0.5, 0, 0.5 and 1
Vref_source ref_drive 0 PWL(
+ 0 0 4.9600n 0 5.0400n {vdd} 20.5850n {vdd} 20.6650n 0 36.2100n 0 36.2900n {vdd}
+ 51.8350n {vdd} 51.9150n 0 67.4600n 0 67.5400n {vdd} 83.0850n {vdd} 83.1650n 0 98.7100n 0
+ 98.7900n {vdd} 114.3350n {vdd} 114.4150n 0 129.9600n 0 130.0400n {vdd} 145.5850n {vdd}
+ 145.6650n 0 161.2100n 0 161.2900n {vdd} 176.8350n {vdd} 176.9150n 0 192.4600n 0
+ 192.5400n {vdd} 208.0850n {vdd} 208.1650n 0 223.7100n 0 223.7900n {vdd} 239.3350n {vdd}
+ 239.4150n 0 254.9600n 0 255.0400n {vdd} 270.5850n {vdd} 270.6650n 0)
Vdiv_source div_drive 0 PWL(
+ 0 0 7.1005n 0 7.1805n {vdd} 11.3815n {vdd} 11.4615n 0 38.3505n 0 38.4305n {vdd}
+ 42.6315n {vdd} 42.7115n 0 69.6005n 0 69.6805n {vdd} 73.8815n {vdd} 73.9615n 0 100.8505n 0
+ 100.9305n {vdd} 105.1315n {vdd} 105.2115n 0 130.6735n 0 130.7535n {vdd} 134.9545n {vdd}
+ 135.0345n 0 162.6370n 0 162.7170n {vdd} 166.9180n {vdd} 166.9980n 0 194.6005n 0
+ 194.6805n {vdd} 198.8815n {vdd} 198.9615n 0 226.5640n 0 226.6440n {vdd} 230.8450n {vdd}
+ 230.9250n 0 258.5275n 0 258.6075n {vdd} 262.8085n {vdd} 262.8885n 0)
Rref ref_drive ref 50
Rdiv div_drive div_pfd 50

* sel from a buffer of kit transistors, changed 15 ns after each of the first four pulses
Vsel_source sel_drive 0 PWL(
+ 0 {vdd} 20.000n {vdd} 20.080n 0 51.250n 0 51.330n {vdd} 82.500n {vdd} 82.580n 0
+ 113.750n 0 113.830n {vdd})
Rsel sel_drive sel_in 50
Xsel_inv1_p sel_mid sel_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsel_inv1_n sel_mid sel_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_inv2_p sel sel_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsel_inv2_n sel sel_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* iref_cp as V/R on the kit resistor, 25 uA at nominal
Vref_top ref_top 0 0.5
Xref_res ref_top ref_sense 0 sky130_fd_pr__res_high_po_0p35 l=19.2
Vref_sense ref_sense 0 0
Fref iref_cp 0 Vref_sense 1

* rst_n holds the PFD cleared until 2 ns, because its dynamic nodes start in any state
Vrst_source rst_drive 0 PWL(0 0 2n 0 2.08n {vdd})
Rrst rst_drive rst_n 50
Xpfd ref div_pfd rst_n up dn vdd 0 pfd
Xpump up dn sel high 0 0 0 0 iref_cp 0 0 0 vmid out_a out_b vdd 0 split_pump

* filter halves' C1, 80 pF each, preset to 0.9 V, through ammeters
Vsense_a out_a cap_a 0
Vsense_b out_b cap_b 0
Xcap_a cap_a 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200
Xcap_b cap_b 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200
.ic v(cap_a)=0.9 v(cap_b)=0.9 v(out_a)=0.9 v(out_b)=0.9

.options method=trap
.control
set num_threads=1
tran 2p 286.25n 0 28p
let failed = 0
let period = 3.125e-08
let first = 5e-09
let qa = vector(9)
let qb = vector(9)
let tail_a = vector(9)
let tail_b = vector(9)
let k = 0
while k <= 8
  let start = first + k * period - 2n
  let stop = start + 16n
  let charge_a = -1e9
  let charge_b = -1e9
  meas tran charge_a integ i(Vsense_a) from=$&start to=$&stop
  meas tran charge_b integ i(Vsense_b) from=$&start to=$&stop
  if charge_a = -1e9 | charge_b = -1e9
    let failed = 1
  end
  let qa[k] = charge_a * 1e15
  let qb[k] = charge_b * 1e15
  let start = stop
  let stop = first + (k + 1) * period - 2n
  let charge_a = -1e9
  let charge_b = -1e9
  meas tran charge_a integ i(Vsense_a) from=$&start to=$&stop
  meas tran charge_b integ i(Vsense_b) from=$&start to=$&stop
  if charge_a = -1e9 | charge_b = -1e9
    let failed = 1
  end
  let tail_a[k] = charge_a * 1e15
  let tail_b[k] = charge_b * 1e15
  let k = k + 1
end

* current the pump draws from vmid over cycle 2, since the DN source keeps sinking from the dump
* while the UP current goes to the half
let start = first + 2 * period - 2n
let stop = start + period
let dump = 1
let dump_peak = 1
meas tran dump avg i(Vmid) from=$&start to=$&stop
meas tran dump_peak min i(Vmid) from=$&start to=$&stop
if dump = 1 | dump_peak = 1
  let failed = 1
end

if failed = 0
  let q_a_fc = qa[2]
  let q_b_fc = qb[3]
  let leak_b_fc = qb[2]
  let leak_a_fc = qa[3]
  let ab_diff_pct = 200 * (q_a_fc - q_b_fc) / (q_a_fc + q_b_fc)
  echo "q_a_fc = $&q_a_fc"
  echo "q_b_fc = $&q_b_fc"
  echo "leak_into_b_fc = $&leak_b_fc"
  echo "leak_into_a_fc = $&leak_a_fc"
  echo "ab_diff_pct = $&ab_diff_pct"
  let vmid_draw_mean_ua = -dump * 1e6
  let vmid_draw_peak_ua = -dump_peak * 1e6
  echo "vmid_draw_mean_ua = $&vmid_draw_mean_ua"
  echo "vmid_draw_peak_ua = $&vmid_draw_peak_ua"
* charge that a sel change moves between the halves, once each way (after cycles 0 and 1)
  let sel_step_into_a_fc = tail_a[0]
  let sel_step_into_b_fc = tail_b[0]
  let sel_pair_into_a_fc = tail_a[0] + tail_a[1]
  let sel_pair_into_b_fc = tail_b[0] + tail_b[1]
  echo "sel_step_into_a_fc = $&sel_step_into_a_fc"
  echo "sel_step_into_b_fc = $&sel_step_into_b_fc"
  echo "sel_pair_into_a_fc = $&sel_pair_into_a_fc"
  echo "sel_pair_into_b_fc = $&sel_pair_into_b_fc"

* straight line through the five leads, least squares
  let e = vector(5)
  let e[0] = -1
  let e[1] = -0.5
  let e[2] = 0
  let e[3] = 0.5
  let e[4] = 1
  let q = vector(5)
  let j = 0
  while j < 5
    let q[j] = qa[4 + j]
    let j = j + 1
  end
  let q_mean = mean(q)
  let slope = mean(e * (q - q_mean)) / mean(e * e)
  let residual = q - q_mean - slope * e
  let linearity_fc = vecmax(abs(residual))
  let slope_fc_per_tvco = slope
  let q_lin_fc_em1p0 = q[0]
  echo "q_lin_fc_em1p0 = $&q_lin_fc_em1p0"
  let q_lin_fc_em0p5 = q[1]
  echo "q_lin_fc_em0p5 = $&q_lin_fc_em0p5"
  let q_lin_fc_e0p0 = q[2]
  echo "q_lin_fc_e0p0 = $&q_lin_fc_e0p0"
  let q_lin_fc_e0p5 = q[3]
  echo "q_lin_fc_e0p5 = $&q_lin_fc_e0p5"
  let q_lin_fc_e1p0 = q[4]
  echo "q_lin_fc_e1p0 = $&q_lin_fc_e1p0"
  echo "slope_fc_per_tvco = $&slope_fc_per_tvco"
  echo "linearity_fc = $&linearity_fc"
else
  echo "error: a charge_pump charge measure failed"
end
.endc
.end
