pfd bench: delays, reset pulse and dead zone, driving the charge pump
.include spice/pfd.sp
.include spice/split_pump.sp

Vdd vdd 0 {vdd}
Vmid vmid 0 0.9
Vhold hold 0 0.9

* ref and div_pfd from 50 ohm sources with 80 ps edges, 32 MHz
* cycle 0 warms up, cycles 1 to 9 step the lead by 0, +-1, +-2, +-5 and +-10 ps,
* cycle 10 has the nominal 1.5 T_VCO lead and cycle 11 repeats it with rst_n low
Vref_source ref_drive 0 PWL(
+ 0 0 4.9600n 0 5.0400n {vdd} 20.5850n {vdd} 20.6650n 0 36.2100n 0 36.2900n {vdd}
+ 51.8350n {vdd} 51.9150n 0 67.4600n 0 67.5400n {vdd} 83.0850n {vdd} 83.1650n 0 98.7100n 0
+ 98.7900n {vdd} 114.3350n {vdd} 114.4150n 0 129.9600n 0 130.0400n {vdd} 145.5850n {vdd}
+ 145.6650n 0 161.2100n 0 161.2900n {vdd} 176.8350n {vdd} 176.9150n 0 192.4600n 0
+ 192.5400n {vdd} 208.0850n {vdd} 208.1650n 0 223.7100n 0 223.7900n {vdd} 239.3350n {vdd}
+ 239.4150n 0 254.9600n 0 255.0400n {vdd} 270.5850n {vdd} 270.6650n 0 286.2100n 0
+ 286.2900n {vdd} 301.8350n {vdd} 301.9150n 0 317.4600n 0 317.5400n {vdd} 333.0850n {vdd}
+ 333.1650n 0 348.7100n 0 348.7900n {vdd} 364.3350n {vdd} 364.4150n 0)
Vdiv_source div_drive 0 PWL(
+ 0 0 7.1005n 0 7.1805n {vdd} 11.3815n {vdd} 11.4615n 0 36.2100n 0 36.2900n {vdd}
+ 40.4910n {vdd} 40.5710n 0 67.4610n 0 67.5410n {vdd} 71.7420n {vdd} 71.8220n 0 98.7090n 0
+ 98.7890n {vdd} 102.9900n {vdd} 103.0700n 0 129.9620n 0 130.0420n {vdd} 134.2430n {vdd}
+ 134.3230n 0 161.2080n 0 161.2880n {vdd} 165.4890n {vdd} 165.5690n 0 192.4650n 0
+ 192.5450n {vdd} 196.7460n {vdd} 196.8260n 0 223.7050n 0 223.7850n {vdd} 227.9860n {vdd}
+ 228.0660n 0 254.9700n 0 255.0500n {vdd} 259.2510n {vdd} 259.3310n 0 286.2000n 0
+ 286.2800n {vdd} 290.4810n {vdd} 290.5610n 0 319.6005n 0 319.6805n {vdd} 323.8815n {vdd}
+ 323.9615n 0 350.8505n 0 350.9305n {vdd} 355.1315n {vdd} 355.2115n 0)
Rref ref_drive ref 50
Rdiv div_drive div_pfd 50
Vrst_source rst_drive 0 PWL(0 0 1n 0 1.08n {vdd} 338.750n {vdd} 338.830n 0)
Rrst rst_drive rst_n 50

Xdut ref div_pfd rst_n up dn vdd 0 pfd

* load, the pump at trim 16 into both halves held at 0.9 V
Vref_top ref_top 0 0.5
Xref_res ref_top ref_sense 0 sky130_fd_pr__res_high_po_0p35 l=19.2
Vref_sense ref_sense 0 0
Fref iref_cp 0 Vref_sense 1
Xpump up dn vdd vdd 0 0 0 0 iref_cp 0 0 0 vmid hold hold vdd 0 split_pump

.options method=trap
.control
set num_threads=1
tran 2p 380.00n 0 5p
let failed = 0
let half = 0.5 * v(vdd)[0]
let period = 3.125e-08
let first = 5e-09

* edge times of cycles 1 to 10
let width_diff = vector(11)
let k = 1
while k <= 10
  let start = first + k * period - 1n
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  meas tran ur when v(up)=$&half rise=1 td=$&start
  meas tran uf when v(up)=$&half fall=1 td=$&start
  meas tran dr when v(dn)=$&half rise=1 td=$&start
  meas tran df when v(dn)=$&half fall=1 td=$&start
  if ur = -1 | uf = -1 | dr = -1 | df = -1
    let failed = 1
  end
  if ur > start + 10n | dr > start + 10n
    let failed = 1
  end
  let width_diff[k] = (uf - ur) - (df - dr)
  let k = k + 1
end

* input to output delays and reset pulse, cycle 10
let ref_edge = -1
let div_edge = -1
let start = first + 10 * period - 1n
meas tran ref_edge when v(ref)=$&half rise=1 td=$&start
meas tran div_edge when v(div_pfd)=$&half rise=1 td=$&start
if ref_edge = -1 | div_edge = -1
  let failed = 1
end

* rst_n low, cycle 11
let held_max = -1
let start = first + 11 * period - 1n
let stop = start + 10n
meas tran held_max max v(up) from=$&start to=$&stop
let held_dn = -1
meas tran held_dn max v(dn) from=$&start to=$&stop
if held_max = -1 | held_dn = -1
  let failed = 1
end

if failed = 0
  let up_delay_ps = (ur - ref_edge) * 1e12
  let dn_delay_ps = (dr - div_edge) * 1e12
  let reset_pulse_ps = (df - dr) * 1e12
  let up_pulse_ps = (uf - ur) * 1e12
  let offset_ps = width_diff[1] * 1e12
* dead zone: the smallest tested lead whose +- pair, and every larger pair, shows a gain of 0.75 to 1.25
  let dead_zone_ps = -1
  let gain_1ps = (width_diff[2] - width_diff[3]) / 2e-12
  let gain_2ps = (width_diff[4] - width_diff[5]) / 4e-12
  let gain_5ps = (width_diff[6] - width_diff[7]) / 10e-12
  let gain_10ps = (width_diff[8] - width_diff[9]) / 20e-12
  let resolved = 1
  if gain_10ps < 0.75 | gain_10ps > 1.25
    let resolved = 0
  end
  if resolved = 1
    let dead_zone_ps = 10
  end
  if gain_5ps < 0.75 | gain_5ps > 1.25
    let resolved = 0
  end
  if resolved = 1
    let dead_zone_ps = 5
  end
  if gain_2ps < 0.75 | gain_2ps > 1.25
    let resolved = 0
  end
  if resolved = 1
    let dead_zone_ps = 2
  end
  if gain_1ps < 0.75 | gain_1ps > 1.25
    let resolved = 0
  end
  if resolved = 1
    let dead_zone_ps = 1
  end
  echo "pfd_gain_1ps = $&gain_1ps"
  echo "pfd_gain_2ps = $&gain_2ps"
  echo "pfd_gain_5ps = $&gain_5ps"
  echo "pfd_gain_10ps = $&gain_10ps"
  echo "reset_pulse_ps = $&reset_pulse_ps"
  echo "up_pulse_ps = $&up_pulse_ps"
  echo "up_delay_ps = $&up_delay_ps"
  echo "dn_delay_ps = $&dn_delay_ps"
  echo "width_offset_ps = $&offset_ps"
  if dead_zone_ps > 0
    echo "dead_zone_ps = $&dead_zone_ps"
  else
    echo "error: pfd does not resolve a 10 ps lead"
  end
  echo "held_up_max_v = $&held_max"
  echo "held_dn_max_v = $&held_dn"
else
  echo "error: a pfd measure failed"
end
.endc
.end
