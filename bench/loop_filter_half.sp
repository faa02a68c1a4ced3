loop_filter_half impedance against the ideal network
.include spice/loop_filter_half.sp

Vdd vdd 0 {vdd}

* Pump current into the kit network
Iin 0 in dc 0 ac 1
Rbias in bias 1g
Vbias bias 0 0.9
Xhalf in ctl sense vdd 0 loop_filter_half
* ring control input, and the tie switch and integrator inputs on sense
Cring ctl 0 100f
Csense sense 0 150f

* Ideal network with the same loads
Iideal 0 in_i dc 0 ac 1
Rbias_i in_i bias 1g
C2_i in_i 0 1.33p
R_i in_i sense_i 14.7k
C1_i sense_i 0 80p
R3_i in_i ctl_i 10k
C3_i ctl_i 0 1.3p
Cring_i ctl_i 0 100f
Csense_i sense_i 0 150f

.control
set num_threads=1
op

* Impedance magnitudes in kohm
ac lin 1 10e3 10e3
let z = mag(v(in))/1e3
let zi = mag(v(in_i))/1e3
echo "z_10khz_kohm = $&z"
echo "z_10khz_ideal_kohm = $&zi"

ac lin 1 1e6 1e6
let z = mag(v(in))/1e3
let zi = mag(v(in_i))/1e3
echo "z_1mhz_kohm = $&z"
echo "z_1mhz_ideal_kohm = $&zi"

ac lin 1 10e6 10e6
let z = mag(v(in))/1e3
let zi = mag(v(in_i))/1e3
echo "z_10mhz_kohm = $&z"
echo "z_10mhz_ideal_kohm = $&zi"

* Total capacitance at 1 kHz, then the zero and third-pole time constants at 100 kHz
ac lin 1 1e3 1e3
let w = 2*pi*1e3
let ctot = imag(1/v(in))/w
let ctot_i = imag(1/v(in_i))/w
set ctot = $&ctot
set ctot_i = $&ctot_i

ac lin 1 100e3 100e3
let w = 2*pi*100e3
let tz = imag(v(in)/v(sense))/w
let tz_i = imag(v(in_i)/v(sense_i))/w
let t3 = imag(v(in)/v(ctl))/w
let t3_i = imag(v(in_i)/v(ctl_i))/w
set tz = $&tz
set tz_i = $&tz_i
set t3 = $&t3
set t3_i = $&t3_i

* Poles of ctl per current from the quadratic that is left at 2 MHz
ac lin 1 2e6 2e6
let w = 2*pi*2e6
let ctot = $ctot
let ctot_i = $ctot_i
let tz = $tz
let tz_i = $tz_i
let t3 = $t3
let t3_i = $t3_i
let b = v(in)/v(sense)/(w*v(ctl))
let b_i = v(in_i)/v(sense_i)/(w*v(ctl_i))
let a1 = -real(b)/w
let a1_i = -real(b_i)/w
let a2 = (ctot - imag(b))/(w*w)
let a2_i = (ctot_i - imag(b_i))/(w*w)

let disc = a1*a1 - 4*a2*ctot
let disc_i = a1_i*a1_i - 4*a2_i*ctot_i
if disc < 0
  echo "error: complex poles in the kit network"
end
if disc_i < 0
  echo "error: complex poles in the ideal network"
end
if tz <= 0
  echo "error: no zero time constant"
end
if t3 <= 0
  echo "error: no third-pole time constant"
end

let fz_khz = 1e-3/(2*pi*tz)
let fz_ideal_khz = 1e-3/(2*pi*tz_i)
let f3_mhz = 1e-6/(2*pi*t3)
let f3_ideal_mhz = 1e-6/(2*pi*t3_i)
let fp2_mhz = 1e-6*(a1 - sqrt(disc))/(2*a2)/(2*pi)
let fp2_ideal_mhz = 1e-6*(a1_i - sqrt(disc_i))/(2*a2_i)/(2*pi)
let fp3_mhz = 1e-6*(a1 + sqrt(disc))/(2*a2)/(2*pi)
let fp3_ideal_mhz = 1e-6*(a1_i + sqrt(disc_i))/(2*a2_i)/(2*pi)
let ctot_pf = ctot*1e12
let ctot_ideal_pf = ctot_i*1e12

echo "ctot_pf = $&ctot_pf"
echo "ctot_ideal_pf = $&ctot_ideal_pf"
echo "zero_khz = $&fz_khz"
echo "zero_ideal_khz = $&fz_ideal_khz"
echo "r3c3_pole_mhz = $&f3_mhz"
echo "r3c3_pole_ideal_mhz = $&f3_ideal_mhz"
echo "pole2_mhz = $&fp2_mhz"
echo "pole2_ideal_mhz = $&fp2_ideal_mhz"
echo "pole3_mhz = $&fp3_mhz"
echo "pole3_ideal_mhz = $&fp3_ideal_mhz"
.endc
.end
