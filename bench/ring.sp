ring tuning: every band at both ends of the control window
.include spice/ring_vco.sp
.include spice/output_buffer.sp

* supplies
Vring vdd_ring 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* control, through the output network of a filter half
Vva va_src 0 dc 0.9 ac 1
Rva va_src va 10k
Cva va 0 1.3p
Vsense_a va va_pin 0
Vvb vb_src 0 dc 0.9 ac 1
Rvb vb_src vb 10k
Cvb vb 0 1.3p
Vsense_b vb vb_pin 0

* band and enable, 50 ohm sources
Vb2 band2_src 0 dc 0
Rb2 band2_src band2 50
Vb1 band1_src 0 dc 0
Rb1 band1_src band1 50
Vb0 band0_src 0 dc 0
Rb0 band0_src band0 50
Ven en_src 0 pulse(0 {vdd} 1n 80p 80p 1 2)
Ren en_src en 50
Vbufen bufen_src 0 dc {vdd}
Rbufen bufen_src bufen 50

* ib_ring, standing for the bias_gen mirror
Iring vdd_ring ib_ring 20u

Xring va_pin vb_pin band2 band1 band0 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring_vco

* loads: divider first cell on ph0, output buffer on ph4
Cdiv ph0 0 15f
Xbuf ph4 bufen clk_out vdd_buf 0 output_buffer
Cout clk_out 0 250f

.option method=trap
.control
set num_threads=1
let vsup = @vring[dc]
let half = vsup/2
let ring_power_max = 0
let buffer_power_max = 0
let duty_min = 100
let duty_max = 0
let failures = 0
echo "# band control_v frequency_hz" > ring_freq.txt

foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
let band = 4*$b2 + 2*$b1 + $b0
alter vb2 dc = $b2*vsup
alter vb1 dc = $b1*vsup
alter vb0 dc = $b0*vsup
foreach vctl 0.45 1.35
alter vva dc = $vctl
alter vvb dc = $vctl
tran 28p 60n 0 28p

* period over 12 cycles, after start-up
let t1 = -1
let t2 = -1
meas tran t1 when v(ph0)=half rise=6
meas tran t2 when v(ph0)=half rise=18
if t1 > 0 and t2 > t1
let freq = 12/(t2 - t1)
echo $&band $vctl $&freq >> ring_freq.txt

* buffer duty cycle and supply power over the same cycles
let r1 = -1
let f1 = -1
meas tran r1 when v(clk_out)=half rise=10
meas tran f1 when v(clk_out)=half fall=1 td=r1
let ir = 1
let ib = 1
meas tran ir avg i(vring) from=t1 to=t2
meas tran ib avg i(vbuf) from=t1 to=t2
if ir > 0 or ib > 0
echo "band $&band at $vctl V: no supply current measured"
let failures = failures + 1
end
let ring_power = -1000*vsup*ir
let buffer_power = -1000*vsup*ib
if ring_power > ring_power_max
let ring_power_max = ring_power
end
if buffer_power > buffer_power_max
let buffer_power_max = buffer_power
end
if r1 > 0 and f1 > r1
let duty = 100*(f1 - r1)*freq
echo "band $&band at $vctl V: $&freq Hz, duty $&duty %, ring $&ring_power mW, buffer $&buffer_power mW"
if freq >= 6e8 and freq <= 8e8
if duty < duty_min
let duty_min = duty
end
if duty > duty_max
let duty_max = duty
end
end
else
echo "band $&band at $vctl V: no buffer output"
let failures = failures + 1
end
else
echo $&band $vctl failed >> ring_freq.txt
echo "band $&band at $vctl V: no oscillation"
let failures = failures + 1
end
destroy all
end
end
end
end

* input capacitance of va and vb at mid window, band 3
alter vb2 dc = 0
alter vb1 dc = vsup
alter vb0 dc = vsup
alter vva dc = 0.9
alter vvb dc = 0.9
alter @ven[pulse] = [ $&vsup $&vsup 0 80p 80p 1 2 ]
ac dec 1 1meg 1meg
let cin_a = 1e15*imag(i(vsense_a)/v(va_pin))/(2*pi*1e6)
let cin_b = 1e15*imag(i(vsense_b)/v(vb_pin))/(2*pi*1e6)

echo "ring_power_max_mw = $&ring_power_max"
echo "buffer_power_max_mw = $&buffer_power_max"
if duty_max > 0
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
else
echo "duty: no run between 600 and 800 MHz"
end
echo "cin_va_ff = $&cin_a"
echo "cin_vb_ff = $&cin_b"
echo "failed_runs = $&failures"
.endc
.end
