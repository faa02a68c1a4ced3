simsplit behavioural loop
.include bench/behavioural/blocks.sp
.include bench/behavioural/divider_chain.sp
.include spice/simsplit_core.sp
.include bench/logic_cosim.sp

.param vlock=0.793
* the two pedestals sunk from the tied halves before the PFD is released
.param vpreset={vlock + 214f / 82.6p}

Vdd vdd 0 {vdd}
* The first divider edge is at 36.29 ns and two cycles at the reset modulus of 16 follow,
* so the first comparison is at 81.95 ns; the reference leads it by 1.5 T_VCO + 1 ns.
Vref ref_src 0 pulse(0 {vdd} 78.81n 100p 100p 15.525n 31.25n)
Rref ref_src ref_in 50
Cref ref_in 0 1p
Cload clk_out 0 250f

Ven en 0 {vdd}
Vring_en ring_en 0 pwl(0 0 0.5n 0 0.6n {vdd})
* The logic leaves reset after the first divider edge's div_clk, the PFD after the second
* cycle's DAC window.
Vrst logic_rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 39.1n 0 39.2n {vdd})
Vpfd_rst pfd_rst_n 0 pwl(0 0 64.1n 0 64.2n {vdd})
Xlogic div_clk logic_rst_n p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 tie hold lms_reset vdd 0 simsplit_logic

Xcore ref_in en ring_en pfd_rst_n p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 tie hold lms_reset div_clk clk_out cal_high cal_low va vb vint vdd 0
+ simsplit_core

.ic v(xcore.out_a)={vpreset} v(xcore.out_b)={vpreset} v(xcore.sense_a)={vpreset} v(xcore.sense_b)={vpreset} v(va)={vpreset} v(vb)={vpreset}

.control
set num_threads=1
shell ln -sf $ROOT/build/logic/logic_cosim.vvp logic_cosim.vvp
echo n_int 21 > logic_config.txt
echo n_frac 943718 >> logic_config.txt
echo seed 1 >> logic_config.txt
echo band 3 >> logic_config.txt
echo trim 16 >> logic_config.txt
echo tie 0 >> logic_config.txt
echo hold 0 >> logic_config.txt
echo lms_reset 0 >> logic_config.txt
echo cancel 1 >> logic_config.txt
tran 28p 8u 0 100p
wrdata loop_waves.txt v(xcore.ref) v(xcore.div_pfd) v(va) v(vb) v(vint) i(Vdd)
meas tran va_end find v(va) at=7.9u
echo "va_end = $&va_end"
.endc
.end
