simsplit loop logic co-simulated at N.F = 21.9
.include bench/logic_cosim.sp

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 32 MHz clock and reset from 50 ohm sources
* Reset is released three quarters into the third cycle, clear of both edges.
.param tref=31.25n tedge=75p tstart=10n
Vclock clock_source 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
Rclock clock_source div_clk 50
Vreset reset_source 0 pwl(0 0 {tstart+2.75*tref} 0 {tstart+2.75*tref+tedge} {vdd})
Rreset reset_source rst_n 50

xlogic div_clk rst_n p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel
+ band2 band1 band0 trim4 trim3 trim2 trim1 trim0 tie hold lms_reset vdd vss simsplit_logic

* next-stage loads
* Each output sees about 5 fF, the input of a few gates and a short wire.
xload_p3 p3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_p2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_p1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_p0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_neg neg vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_mag5 mag5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_mag4 mag4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_mag3 mag3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_mag2 mag2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_mag1 mag1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_mag0 mag0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_sel sel vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_band2 band2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_band1 band1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_band0 band0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_trim4 trim4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_trim3 trim3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_trim2 trim2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_trim1 trim1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_trim0 trim0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_tie tie vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_hold hold vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xload_lms_reset lms_reset vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2

.option method=trap

.control
set num_threads=1

* logic and its configuration in the run folder
shell ln -sf $ROOT/build/logic/logic_cosim.vvp logic_cosim.vvp
echo n_int 21 > logic_config.txt
echo n_frac 943718 >> logic_config.txt
echo seed 1 >> logic_config.txt
echo band 5 >> logic_config.txt
echo trim 16 >> logic_config.txt
echo tie 0 >> logic_config.txt
echo hold 0 >> logic_config.txt
echo lms_reset 0 >> logic_config.txt
echo cancel 1 >> logic_config.txt

* 200 cycles after reset at 28 ps maximum step
tran 312.5p 6.45u 0 28p

* clock to output at cycle 4, where p0 rises
let clock_to_output = -1
meas tran clock_to_output trig v(div_clk) val=0.9 td=225n rise=1 targ v(p0) val=0.9 td=225n rise=1
* Plain variables outlive the plot that linearize leaves behind.
set clock_to_output_value = "$&clock_to_output"

* outputs sampled a quarter cycle after each rising edge
linearize v(p3) v(p2) v(p1) v(p0) v(neg) v(mag5) v(mag4) v(mag3) v(mag2) v(mag1) v(mag0) v(sel) v(band2) v(band1) v(band0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(tie) v(hold) v(vdd)
let threshold = 0.5*v(vdd)[0]
let tref = 31.25e-9
let grid = 312.5e-12
let first = 10e-9 + 3.25*tref
let cycles = 200
let alpha = 943718/1048576
let modulus = vector(cycles)
let code = vector(cycles)
let steer = vector(cycles)
let k = 0
while k lt cycles
  let index = floor((first + k*tref)/grid + 0.5)
  let modulus[k] = 16 + 8*(v(p3)[index] gt threshold) + 4*(v(p2)[index] gt threshold) + 2*(v(p1)[index] gt threshold) + (v(p0)[index] gt threshold)
  let magnitude = 32*(v(mag5)[index] gt threshold) + 16*(v(mag4)[index] gt threshold) + 8*(v(mag3)[index] gt threshold) + 4*(v(mag2)[index] gt threshold) + 2*(v(mag1)[index] gt threshold) + (v(mag0)[index] gt threshold)
  let code[k] = magnitude*(1 - 2*(v(neg)[index] gt threshold))
  let steer[k] = (v(sel)[index] gt threshold)
  let k = k + 1
end

* figures
* e_cp is rebuilt as the running sum of y - alpha. It leaves out the MASH
* dither, which adds at most 200 LSB of 2^-20 over the run. The requantizer
* keeps the code within two DAC LSB of 30 e_cp because its residue stays under
* one LSB. The steering check skips cycles within 1 % of the one-LSB threshold,
* where the dither left out could decide the rule.
let modulus_mean = mean(modulus)
let e_cp = 0
let code_error_max = 0
let code_error_sum = 0
let steer_errors = 0
let k = 0
while k lt cycles
  let e_cp = e_cp + modulus[k] - 21 - alpha
  let code_error = code[k] - 30*e_cp
  let code_error_sum = code_error_sum + code_error
  if abs(code_error) gt code_error_max
    let code_error_max = abs(code_error)
  end
  let positive = (e_cp gt 0)
  if abs(30*e_cp) gt 1.01
    if steer[k] ne positive
      let steer_errors = steer_errors + 1
    end
  end
  let k = k + 1
end
let code_error_mean = code_error_sum/cycles
let index = floor((first + 100*tref)/grid + 0.5)
let band_read = 4*(v(band2)[index] gt threshold) + 2*(v(band1)[index] gt threshold) + (v(band0)[index] gt threshold)
let trim_read = 16*(v(trim4)[index] gt threshold) + 8*(v(trim3)[index] gt threshold) + 4*(v(trim2)[index] gt threshold) + 2*(v(trim1)[index] gt threshold) + (v(trim0)[index] gt threshold)
let clock_to_output = $clock_to_output_value
let pass = clock_to_output gt 0 and clock_to_output lt 2e-9 and abs(modulus_mean - 21.9) lt 0.01 and code_error_max lt 2 and abs(code_error_mean) lt 0.05 and steer_errors eq 0 and band_read eq 5 and trim_read eq 16
let clock_to_output_ps = clock_to_output*1e12
echo "clock_to_output_ps = $&clock_to_output_ps"
echo "modulus_mean = $&modulus_mean"
echo "code_error_max_lsb = $&code_error_max"
echo "code_error_mean_lsb = $&code_error_mean"
echo "steer_errors = $&steer_errors"
echo "band_read = $&band_read"
echo "trim_read = $&trim_read"
echo "logic_demo_pass = $&pass"
.endc
.end
