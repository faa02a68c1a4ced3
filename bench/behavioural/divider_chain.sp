* Behavioural divider chain (four 2/3 cells and the retimer), in XSPICE gates.
* The logic holds ngspice's one d_cosim instance, so this model uses none.
.subckt divider_chain vco p3 p2 p1 p0 div_pfd dac_window div_clk vdd vss
ain [vco p3 p2 p1 p0] [clk m3 m2 m1 m0] to_digital
Xgates clk m3 m2 m1 m0 pfd window logic_clock divider_gates
aout [pfd window logic_clock] [div_pfd dac_window div_clk] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends divider_chain

* digital part, shared with the fitted oscillator of the settling run
.subckt divider_gates clk m3 m2 m1 m0 pfd window logic_clock
* P is taken at the end of each cycle for the next one, one cycle of latency like the four cells
anwrap_load wrap nwrap_load inverter
alatch_new3 [wrap m3] n3 and
alatch_new2 [wrap m2] n2 and
alatch_new1 [wrap m1] n1 and
alatch_new0 [wrap m0] n0 and
alatch_old3 [nwrap_load l3] o3 and
alatch_old2 [nwrap_load l2] o2 and
alatch_old1 [nwrap_load l1] o1 and
alatch_old0 [nwrap_load l0] o0 and
alatch_d3 [n3 o3] d_l3 or
alatch_d2 [n2 o2] d_l2 or
alatch_d1 [n1 o1] d_l1 or
alatch_d0 [n0 o0] d_l0 or
al3 d_l3 clk null null l3 null dff
al2 d_l2 clk null null l2 null dff
al1 d_l1 clk null null l1 null dff
al0 d_l0 clk null null l0 null dff

* counter from 1 to the modulus 16 + P
acmp3 [q3 l3] x3 xnor
acmp2 [q2 l2] x2 xnor
acmp1 [q1 l1] x1 xnor
acmp0 [q0 l0] x0 xnor
awrap [q4 x3 x2 x1 x0] wrap and
anwrap wrap nwrap inverter
acarry2 [q0 q1] c2 and
acarry3 [c2 q2] c3 and
acarry4 [c3 q3] c4 and
asum1 [q1 q0] s1 xor
asum2 [q2 c2] s2 xor
asum3 [q3 c3] s3 xor
asum4 [q4 c4] s4 xor
anq0 q0 nq0 inverter
ad0 [wrap nq0] d0 or
ad1 [nwrap s1] d1 and
ad2 [nwrap s2] d2 and
ad3 [nwrap s3] d3 and
ad4 [nwrap s4] d4 and
aq0 d0 clk null null q0 null dff
aq1 d1 clk null null q1 null dff
aq2 d2 clk null null q2 null dff
aq3 d3 clk null null q3 null dff
aq4 d4 clk null null q4 null dff

* retimer: the early edge, then the window over four periods, div_pfd three periods in
* and div_clk as the window closes, so that code and sel change outside the window
ar1 wrap clk null null r1 null dff
ar2 r1 clk null null r2 null dff
ar3 r2 clk null null r3 null dff
ar4 r3 clk null null r4 null dff
ar5 r4 clk null null r5 null dff
ar6 r5 clk null null r6 null dff
ar7 r6 clk null null r7 null dff
ar8 r7 clk null null r8 null dff
anr5 r5 nr5 inverter
anr8 r8 nr8 inverter
awo [r1 window] wo or
awd [wo nr5] wd and
aw wd clk null null window null dff
apo [r4 pfd] po or
apd [po nr8] pd and
ap pd clk null null pfd null dff
ar9 r8 clk null null r9 null dff
anr9 r9 nr9 inverter
aco [r5 logic_clock] co or
acd [co nr9] cd and
ac cd clk null null logic_clock null dff
.model dff d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0
.model and d_and rise_delay=1p fall_delay=1p
.model or d_or rise_delay=1p fall_delay=1p
.model xor d_xor rise_delay=1p fall_delay=1p
.model xnor d_xnor rise_delay=1p fall_delay=1p
.model inverter d_inverter rise_delay=1p fall_delay=1p
.ends divider_gates
