* Ring, output buffer and divider chain in one behavioural block, for the settling run.
* The VCO is digital and drives the divider's gates directly, so the run has no
* 700 MHz analog edges. loop.py writes the tuning table fitted at the corner.
* ring_en gates the VCO's edges into the divider, as enabling the ring would.
.subckt oscillator_divider va vb p3 p2 p1 p0 div_pfd dac_window div_clk ring_en vdd vss
Cva va vss 8f
Cvb vb vss 8f
Bcommon common vss V = 0.5 * (v(va, vss) + v(vb, vss))
aosc %v(common) vco fitted_ring
ain [p3 p2 p1 p0 ring_en] [m3 m2 m1 m0 enabled] to_digital
agate [vco enabled] clk enable_gate
Xgates clk m3 m2 m1 m0 pfd window logic_clock divider_gates
aout [pfd window logic_clock] [div_pfd dac_window div_clk] to_analog
.model enable_gate d_and rise_delay=1p fall_delay=1p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends oscillator_divider
