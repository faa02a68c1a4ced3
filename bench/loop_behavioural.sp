simsplit behavioural loop
.include bench/behavioural/blocks.sp
.include bench/behavioural/divider_chain.sp
.include spice/simsplit_core.sp
.include bench/logic_cosim.sp

.param vlock=0.793

Vdd vdd 0 {vdd}
* first edge 1.5 T_VCO + 1 ns ahead of the first divider edge (36.29 ns)
Vref ref_src 0 pulse(0 {vdd} 33.145n 100p 100p 15.525n 31.25n)
Rref ref_src ref_in 50
Cref ref_in 0 1p
Cload clk_out 0 250f

Ven en 0 {vdd}
Vring_en ring_en 0 pwl(0 0 0.5n 0 0.6n {vdd})
* a falling edge resets the logic, which then runs before the first divider edge
Vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 10n 0 10.1n {vdd})
Xlogic div_clk rst_n p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 tie hold lms_reset vdd 0 simsplit_logic

Xcore ref_in en ring_en rst_n p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 tie hold lms_reset div_clk clk_out cal_high cal_low va vb vint vdd 0
+ simsplit_core

.ic v(xcore.out_a)={vlock} v(xcore.out_b)={vlock} v(xcore.sense_a)={vlock} v(xcore.sense_b)={vlock} v(va)={vlock} v(vb)={vlock}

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
wrdata loop_waves.txt v(xcore.ref) v(xcore.div_pfd) v(va) v(vb) v(vint)
meas tran va_end find v(va) at=7.9u
echo "va_end = $&va_end"
.endc
.end
