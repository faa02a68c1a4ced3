ring tuning: every band at both ends of the control window, fed by bias_gen
.include spice/bias_gen.sp
.include spice/ring_vco.sp
.include spice/output_buffer.sp

* supplies
Vring vdd_ring 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vbias vdd_bias 0 {vdd}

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

* bias, on from the operating point, the other outputs in consumer diodes
Xbias vdd_bias ib_ring ib_ota ib_cmp ib_buf ib_dump ib_preset vdd_bias 0 bias_gen
Cw_ib_ring ib_ring 0 20f
Xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_dump ib_dump ib_dump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_preset ib_preset ib_preset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias line probe, for the AC run only
Iline_probe 0 ib_ring dc 0 ac 0

* temperature of the run, read back by the drift runs
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1meg

Xring va_pin vb_pin band2 band1 band0 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring_vco

* loads: divider first cell on ph0, output buffer on ph4
Cdiv ph0 0 15f
Xbuf ph4 bufen clk_out vdd_buf 0 output_buffer
Cout clk_out 0 250f

.option method=trap
.options klu
.control
set num_threads=1
let vsup = @vring[dc]
let half = vsup/2
let ring_power_max = 0
let buffer_power_max = 0
let duty_min = 100
let duty_max = 0
let failures = 0
let ring_off = 1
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

* supply current before en rises
let off_now = 1
meas tran off_now avg i(vring) from=0.2n to=0.9n
if off_now > 0
echo "band $&band at $vctl V: no off current measured"
let failures = failures + 1
else
if -off_now < ring_off
let ring_off = -off_now
end
end

* period over 10 cycles, after start-up
let t1 = -1
let t2 = -1
meas tran t1 when v(ph0)=half rise=5
meas tran t2 when v(ph0)=half rise=15
if t1 > 0 and t2 > t1
let freq = 10/(t2 - t1)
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
echo "cin_va_ff = $&cin_a"
echo "cin_vb_ff = $&cin_b"

* bias line filter, from ib_ring to the mirror gates
alter @vva[acmag] = 0
alter @vvb[acmag] = 0
alter @iline_probe[acmag] = 1
ac dec 20 1k 10meg
let line_gain = vdb(xring.bias_line) - vdb(ib_ring)
let line_corner = -1
meas ac line_corner when line_gain=-3 fall=1
if line_corner > 0
let line_corner_khz = line_corner/1e3
echo "bias_line_corner_khz = $&line_corner_khz"
else
echo "bias line filter: no -3 dB point between 1 kHz and 10 MHz"
let failures = failures + 1
end

echo "ring_power_max_mw = $&ring_power_max"
echo "buffer_power_max_mw = $&buffer_power_max"
if duty_max > 0
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
else
echo "duty: no run between 600 and 800 MHz"
end
if ring_off < 1
let ring_off_ua = ring_off*1e6
echo "ring_off_ua = $&ring_off_ua"
end

* every band at 0.9 V, cold and hot
* The run at -40 C also runs 125 C, so that one run gives the drift. These
* runs come last because they leave the temperature at 125 C.
op
let run_temperature = v(temperature)
if run_temperature < -39.5 and run_temperature > -40.5
alter @vva[acmag] = 0
alter @iline_probe[acmag] = 0
alter @ven[pulse] = [ 0 $&vsup 1n 80p 80p 1 2 ]
alter vva dc = 0.9
alter vvb dc = 0.9
echo "# band temp_c frequency_hz" > ring_drift.txt
foreach tdrift -40 125
option temp=$tdrift
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
let band = 4*$b2 + 2*$b1 + $b0
alter vb2 dc = $b2*vsup
alter vb1 dc = $b1*vsup
alter vb0 dc = $b0*vsup
tran 28p 45n 0 28p
let t1 = -1
let t2 = -1
meas tran t1 when v(ph0)=half rise=4
meas tran t2 when v(ph0)=half rise=12
if t1 > 0 and t2 > t1
let freq = 8/(t2 - t1)
echo $&band $tdrift $&freq >> ring_drift.txt
else
echo $&band $tdrift failed >> ring_drift.txt
echo "band $&band at 0.9 V and $tdrift C: no oscillation"
let failures = failures + 1
end
destroy all
end
end
end
end
end
echo "failed_runs = $&failures"
.endc
.end
