tie_switch on resistance and off leakage
.include spice/tie_switch.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {vdd}

* tie from a kit buffer
Vtie tie_in 0 {vdd}
Xdrive tie_in 0 0 vdd vdd tie sky130_fd_sc_hd__buf_2

* 10 mV across the switch around the level under test
Va a 0 0.905
Vb b 0 0.895
Xswitch a b tie vdd 0 tie_switch

* Opening onto two C2-sized nodes, tie falling from a kit buffer at 1 ns
Vopen open_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Xopen_drive open_in 0 0 vdd vdd open_tie sky130_fd_sc_hd__buf_2
Xopen_switch open_a open_b open_tie vdd 0 tie_switch
Ca open_a 0 1.33p
Cb open_b 0 1.33p
Vpreset preset 0 0.9
Rpreset_a open_a preset 1g
Rpreset_b open_b preset 1g

.control
set num_threads=1

* On resistance
alter va dc = 0.455
alter vb dc = 0.445
op
let ron = 0.01/abs(i(va))
echo "ron_0p45_ohm = $&ron"

alter va dc = 0.905
alter vb dc = 0.895
op
let ron = 0.01/abs(i(va))
echo "ron_0p90_ohm = $&ron"

alter va dc = 1.355
alter vb dc = 1.345
op
let ron = 0.01/abs(i(va))
echo "ron_1p35_ohm = $&ron"

* Charge injection on opening, both sides preset to 0.9 V
tran 28p 5n 0 28p
meas tran a_before find v(open_a) at=0.9n
meas tran a_after find v(open_a) at=4.9n
meas tran b_after find v(open_b) at=4.9n
let common_step_mv = 1e3*((a_after + b_after)/2 - a_before)
let difference_step_mv = 1e3*(a_after - b_after)
echo "open_common_step_mv = $&common_step_mv"
echo "open_difference_step_mv = $&difference_step_mv"

* Off leakage at 125 C, across the full window both ways
alter vtie dc = 0
option temp=125
alter va dc = 1.35
alter vb dc = 0.45
op
let leak = 1e9*abs(i(va))
if 1e9*abs(i(vb)) > leak
  let leak = 1e9*abs(i(vb))
end
set forward = $&leak

alter va dc = 0.45
alter vb dc = 1.35
op
let leak = 1e9*abs(i(va))
if 1e9*abs(i(vb)) > leak
  let leak = 1e9*abs(i(vb))
end
if $forward > leak
  let leak = $forward
end
echo "leak_125c_na = $&leak"

alter va dc = 0.9
alter vb dc = 0.9
op
let leak_equal = 1e9*abs(i(va))
echo "leak_equal_125c_na = $&leak_equal"
.endc
.end
