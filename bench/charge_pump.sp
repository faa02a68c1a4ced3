charge_pump DC bench: UP and DN current against output voltage, trim and half
.include spice/split_pump.sp

Vdd vdd 0 {vdd}
Vmid vmid 0 0.9
Vout vout 0 0.9
Vhigh high 0 {vdd}

* up, dn and sel, altered between sweeps so that every figure of one trim comes from one pump
Vup up 0 {vdd}
Vdn dn 0 0
Vsel sel 0 {vdd}

* iref_cp as V/R on the kit resistor, 25 uA at nominal, copied into every pump
Vref_source ref_top 0 0.5
Xref_res ref_top ref_sense 0 sky130_fd_pr__res_high_po_0p35 l=19.2
Vref_sense ref_sense 0 0

* trim 8
Fref_t8 iref_t8 0 Vref_sense 1
Xpump_t8 up dn sel 0 high 0 0 0 iref_t8 0 0 0 vmid oa_t8 ob_t8 vdd 0 split_pump
Vma_t8 vout oa_t8 0
Vmb_t8 vout ob_t8 0
* trim 16
Fref_t16 iref_t16 0 Vref_sense 1
Xpump_t16 up dn sel high 0 0 0 0 iref_t16 0 0 0 vmid oa_t16 ob_t16 vdd 0 split_pump
Vma_t16 vout oa_t16 0
Vmb_t16 vout ob_t16 0
* trim 31
Fref_t31 iref_t31 0 Vref_sense 1
Xpump_t31 up dn sel high high high high high iref_t31 0 0 0 vmid oa_t31 ob_t31 vdd 0 split_pump
Vma_t31 vout oa_t31 0
Vmb_t31 vout ob_t31 0

.control
set num_threads=1
op
let supply = v(vdd)
set vhigh = "$&supply"

* UP into A, DN from A, UP into B, DN from B
dc Vout 0.45 1.35 0.45
alter Vup dc = 0
alter Vdn dc = $vhigh
dc Vout 0.45 1.35 0.45
alter Vsel dc = 0
dc Vout 0.45 1.35 0.45
alter Vup dc = $vhigh
alter Vdn dc = 0
dc Vout 0.45 1.35 0.45

let failed = 0
if length(dc1.v(vout)) <> 3 | length(dc2.v(vout)) <> 3 | length(dc3.v(vout)) <> 3 | length(dc4.v(vout)) <> 3
  let failed = 1
end
let worst_pct = 0
let leak_na = 0
if failed = 0
  let iu = -dc1.i(Vma_t8)[0] * 1e6
  let idn = dc2.i(Vma_t8)[0] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc1.i(Vmb_t8)[0]), abs(dc2.i(Vmb_t8)[0])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t8_a_0v45 = $&iu"
  echo "i_dn_ua_t8_a_0v45 = $&idn"
  echo "mismatch_pct_t8_a_0v45 = $&mis"
  let iu = -dc1.i(Vma_t8)[1] * 1e6
  let idn = dc2.i(Vma_t8)[1] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc1.i(Vmb_t8)[1]), abs(dc2.i(Vmb_t8)[1])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t8_a_0v90 = $&iu"
  echo "i_dn_ua_t8_a_0v90 = $&idn"
  echo "mismatch_pct_t8_a_0v90 = $&mis"
  let iu = -dc1.i(Vma_t8)[2] * 1e6
  let idn = dc2.i(Vma_t8)[2] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc1.i(Vmb_t8)[2]), abs(dc2.i(Vmb_t8)[2])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t8_a_1v35 = $&iu"
  echo "i_dn_ua_t8_a_1v35 = $&idn"
  echo "mismatch_pct_t8_a_1v35 = $&mis"
  let iu = -dc4.i(Vmb_t8)[0] * 1e6
  let idn = dc3.i(Vmb_t8)[0] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc4.i(Vma_t8)[0]), abs(dc3.i(Vma_t8)[0])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t8_b_0v45 = $&iu"
  echo "i_dn_ua_t8_b_0v45 = $&idn"
  echo "mismatch_pct_t8_b_0v45 = $&mis"
  let iu = -dc4.i(Vmb_t8)[1] * 1e6
  let idn = dc3.i(Vmb_t8)[1] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc4.i(Vma_t8)[1]), abs(dc3.i(Vma_t8)[1])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t8_b_0v90 = $&iu"
  echo "i_dn_ua_t8_b_0v90 = $&idn"
  echo "mismatch_pct_t8_b_0v90 = $&mis"
  let iu = -dc4.i(Vmb_t8)[2] * 1e6
  let idn = dc3.i(Vmb_t8)[2] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc4.i(Vma_t8)[2]), abs(dc3.i(Vma_t8)[2])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t8_b_1v35 = $&iu"
  echo "i_dn_ua_t8_b_1v35 = $&idn"
  echo "mismatch_pct_t8_b_1v35 = $&mis"
  let iu = -dc1.i(Vma_t16)[0] * 1e6
  let idn = dc2.i(Vma_t16)[0] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc1.i(Vmb_t16)[0]), abs(dc2.i(Vmb_t16)[0])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t16_a_0v45 = $&iu"
  echo "i_dn_ua_t16_a_0v45 = $&idn"
  echo "mismatch_pct_t16_a_0v45 = $&mis"
  let iu = -dc1.i(Vma_t16)[1] * 1e6
  let idn = dc2.i(Vma_t16)[1] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc1.i(Vmb_t16)[1]), abs(dc2.i(Vmb_t16)[1])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t16_a_0v90 = $&iu"
  echo "i_dn_ua_t16_a_0v90 = $&idn"
  echo "mismatch_pct_t16_a_0v90 = $&mis"
  let iu = -dc1.i(Vma_t16)[2] * 1e6
  let idn = dc2.i(Vma_t16)[2] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc1.i(Vmb_t16)[2]), abs(dc2.i(Vmb_t16)[2])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t16_a_1v35 = $&iu"
  echo "i_dn_ua_t16_a_1v35 = $&idn"
  echo "mismatch_pct_t16_a_1v35 = $&mis"
  let iu = -dc4.i(Vmb_t16)[0] * 1e6
  let idn = dc3.i(Vmb_t16)[0] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc4.i(Vma_t16)[0]), abs(dc3.i(Vma_t16)[0])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t16_b_0v45 = $&iu"
  echo "i_dn_ua_t16_b_0v45 = $&idn"
  echo "mismatch_pct_t16_b_0v45 = $&mis"
  let iu = -dc4.i(Vmb_t16)[1] * 1e6
  let idn = dc3.i(Vmb_t16)[1] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc4.i(Vma_t16)[1]), abs(dc3.i(Vma_t16)[1])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t16_b_0v90 = $&iu"
  echo "i_dn_ua_t16_b_0v90 = $&idn"
  echo "mismatch_pct_t16_b_0v90 = $&mis"
  let iu = -dc4.i(Vmb_t16)[2] * 1e6
  let idn = dc3.i(Vmb_t16)[2] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc4.i(Vma_t16)[2]), abs(dc3.i(Vma_t16)[2])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t16_b_1v35 = $&iu"
  echo "i_dn_ua_t16_b_1v35 = $&idn"
  echo "mismatch_pct_t16_b_1v35 = $&mis"
  let iu = -dc1.i(Vma_t31)[0] * 1e6
  let idn = dc2.i(Vma_t31)[0] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc1.i(Vmb_t31)[0]), abs(dc2.i(Vmb_t31)[0])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t31_a_0v45 = $&iu"
  echo "i_dn_ua_t31_a_0v45 = $&idn"
  echo "mismatch_pct_t31_a_0v45 = $&mis"
  let iu = -dc1.i(Vma_t31)[1] * 1e6
  let idn = dc2.i(Vma_t31)[1] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc1.i(Vmb_t31)[1]), abs(dc2.i(Vmb_t31)[1])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t31_a_0v90 = $&iu"
  echo "i_dn_ua_t31_a_0v90 = $&idn"
  echo "mismatch_pct_t31_a_0v90 = $&mis"
  let iu = -dc1.i(Vma_t31)[2] * 1e6
  let idn = dc2.i(Vma_t31)[2] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc1.i(Vmb_t31)[2]), abs(dc2.i(Vmb_t31)[2])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t31_a_1v35 = $&iu"
  echo "i_dn_ua_t31_a_1v35 = $&idn"
  echo "mismatch_pct_t31_a_1v35 = $&mis"
  let iu = -dc4.i(Vmb_t31)[0] * 1e6
  let idn = dc3.i(Vmb_t31)[0] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc4.i(Vma_t31)[0]), abs(dc3.i(Vma_t31)[0])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t31_b_0v45 = $&iu"
  echo "i_dn_ua_t31_b_0v45 = $&idn"
  echo "mismatch_pct_t31_b_0v45 = $&mis"
  let iu = -dc4.i(Vmb_t31)[1] * 1e6
  let idn = dc3.i(Vmb_t31)[1] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc4.i(Vma_t31)[1]), abs(dc3.i(Vma_t31)[1])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t31_b_0v90 = $&iu"
  echo "i_dn_ua_t31_b_0v90 = $&idn"
  echo "mismatch_pct_t31_b_0v90 = $&mis"
  let iu = -dc4.i(Vmb_t31)[2] * 1e6
  let idn = dc3.i(Vmb_t31)[2] * 1e6
  let mis = 200 * (iu - idn) / (iu + idn)
  let leak_now = max(abs(dc4.i(Vma_t31)[2]), abs(dc3.i(Vma_t31)[2])) * 1e9
  if abs(mis) > worst_pct
    let worst_pct = abs(mis)
  end
  if leak_now > leak_na
    let leak_na = leak_now
  end
  echo "i_up_ua_t31_b_1v35 = $&iu"
  echo "i_dn_ua_t31_b_1v35 = $&idn"
  echo "mismatch_pct_t31_b_1v35 = $&mis"
  let iref_ua = op1.i(Vref_sense) * 1e6
  let iref_cp_v = op1.v(iref_t16)
  let gain_error_pct = 100 * (-dc1.i(Vma_t16)[1] * 1e6 / (4 * iref_ua) - 1)
  echo "iref_ua = $&iref_ua"
  echo "iref_cp_v = $&iref_cp_v"
  echo "ip_gain_error_pct = $&gain_error_pct"
  echo "mismatch_worst_pct = $&worst_pct"
  echo "unselected_leak_worst_na = $&leak_na"
else
  echo "error: a charge_pump DC sweep did not give three points"
end
.endc
.end
