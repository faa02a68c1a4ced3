# simsplit

simsplit is a fractional-N clock generator IP for SKY130. It makes 600 to 800 MHz
from a 32 MHz crystal clock at 1.8 V plus or minus 5 % and -40 to 125 C, with a
loop bandwidth of 2 MHz so that the loop suppresses the ring oscillator's own
noise.

A dithered MASH 1-1 in the loop logic sets the divider's modulus every reference
cycle, and its residue tells how much quantization charge the pump will deliver.
A 6-bit DAC sinks that charge in a window around the comparison, before the loop
filter sees it. The filter is split into two halves
that both tune the ring, and sel steers the pump and the DAC into one half by
the sign of the error, so a DAC gain that is off shows up as a voltage
difference between the halves. A sign-error LMS loop integrates that difference
and trims the DAC's gain, so the calibration never sees the control voltage's DC
level. A sequencer brings the loop up through band search, gain measurement and
acquisition, and a frequency monitor watches it in track.

## Block diagram

```
 ref_in ─► ref_input_buffer ─► pfd ─up/dn─► split_pump ──┐ sel = s[n] ┌─► loop_filter_half A ─ va ─┐
 32 MHz                        ▲            (one pair of   ├───────────┤      │ tie_switch (x2)        ├─► ring_vco ─► output_buffer ─► clk_out
                               │ div_pfd     sources)  dac ┘           └─► loop_filter_half B ─ vb ─┘          │
                               │                        ▲ bias_dac        sense_a - sense_b                  │ ph0
                               │                        └─ lms_vtoi ◄─ lms_integrator ─► window_comparator   │
                               └─ retimer ◄─ four div23_cell ◄────────────────────────────────────────────────┘
                                    │ dac_window, div_clk      ▲ P[3:0]
                                    ▼                          │
                           loop logic (rtl/): dithered MASH 1-1, e_cp, requantizer ─► code, sel
 bias_gen ─► bias currents;  ref_buffer ─► vmid and the V/R references of pump, DAC and V-to-I
```

## Results

Each figure names its source (schematic, model fed by schematic block runs, or
the extraction of split_pump, the one block drawn so far) and its run. A .ci/run
is the whole CI on a clean clone. The one of ad0d979 ended SIGNOFF OPEN for
simsplit (47 of 53 spec items met, every other one pending) and SIGNOFF PASS for
split_pump in 48.3 wall and 265.9 CPU minutes on 8 cores, and the self-test
report holds all its figures. Its lock check was N/A, because the clone had no
locked files beside it. Every row figure of that run equals the one of 746fdcc
but jitter (24.086 ps against 24.042) and loop_cpu, so the rows below still name
the run of 746fdcc. `signoff sim` runs one bench at one corner.

| row | limit | figure | run |
| --- | --- | --- | --- |
| ring_fmin | at most 600 MHz | 462.4 (tt), 401.6 (ss), 555.5 (ff) MHz | bench ring, schematic, .ci/run of 746fdcc |
| ring_fmax | at least 800 MHz | 1183.4 (tt), 972.3 (ss), 1444.1 (ff) MHz | bench ring, schematic, .ci/run of 746fdcc |
| band_overlap | at least 5 % | 16.3 (tt), 15.0 (ss), 15.5 (ff) % at the worst pair | bench ring, schematic, .ci/run of 746fdcc |
| loop_bandwidth | 1.5 to 2.5 MHz | 1.872 to 2.128 (tt), 1.891 to 2.047 (ss), 1.475 to 2.089 (ff) MHz over 600 to 800 MHz in 5 MHz steps, each channel in the band and trim the logic sets; 600 and 605 MHz at ff miss (pending) | bench model, model from schematic block runs, .ci/run of 746fdcc |
| peaking | at most 1.5 dB | 0.85 (tt), 0.79 (ss), 1.16 (ff) dB at the worst channel of the same sweep | bench model, model, .ci/run of 746fdcc |
| jitter | at most 15 ps, tt | 24.0 ps (pending), of which the ring 23.3 ps with L(1 MHz) -85.5 dBc/Hz | bench model at tt, model estimate from device noise and measured sensitivities, .ci/run of 746fdcc |
| suppression | at least 15 dB, ss, 10 samples | 21.48 to 23.06 dB over the ten samples on the schematic, each sample from its own set of 67 surface points; not run on the extracted split_pump | bench cancel, model on the transistor transfer surface stepped under ngspice's error control (trtol 1), .ci/run of 746fdcc |
| lms_settling | at most 50 us | 16.3 to 25.3 (tt), 16.3 to 27.4 (ss), 15.7 to 21.3 (ff) us | bench model, model, .ci/run of 746fdcc |
| reference_spur | at most -35 dBc | -51.52 (tt), -57.30 (ss), -50.20 (ff) dBc on the schematic; -57.36, -60.25 and -49.96 dBc on the extracted split_pump | bench spur, .ci/run of 746fdcc; the extraction under signoff sim at b189a33 |
| lock_typical, lock | at most 4 us | 1.813 (tt), 1.906 (ss), 1.719 (ff) us | bench loop, settling run with the ring and divider behavioural, fitted at the corner, .ci/run of 746fdcc |
| model_agreement | at most 20 % | 14.86 (tt), 13.26 (ss), 12.43 (ff) % | bench loop, settling run against the linear model, .ci/run of 746fdcc |
| power | at most 48 mW, tt | 7.95 mW at tt (core 4.21 mW from the check runs, routed logic 3.74 mW, an estimate from make logic-power on e45330b) | bench loop, .ci/run of 746fdcc |
| monitor_flags | flags 2 % off | flagged at +2 % and -2 % at tt, ss and ff in every window (1.96 to 1.99 % off) | bench monitor, RTL around the corner's schematic ring, signoff sim at each corner |
| monitor_silent | silent at 0.5 % off | silent at +0.5 % and -0.5 % at tt, ss and ff (0.50 to 0.54 % off) | bench monitor, signoff sim at each corner |
| logic_bench, logic_cases, logic_reset | 0, at least 8, 0 | 0 failures, 23 cases, 0 unknown outputs | bench logic (cocotb on Icarus, window and search sweeps on Verilator, monitor windows on Icarus), .ci/run of 746fdcc |
| flow_violations | 0 | 0 | bench flow, routed logic, .ci/run of 746fdcc |
| flow_setup_slack | at least 0 ns | +0.721 ns at slow, +4.289 ns at fast | bench flow, routed logic with extracted parasitics, .ci/run of 746fdcc |
| flow_hold_slack | at least 0 ns | +0.078 ns at fast, +0.303 ns at slow | bench flow, .ci/run of 746fdcc |
| area | reported | about 0.183 mm2 (split_pump from its layout, the rest device footprints, no logic) | model/area.py |
| split_pump charge_match at 0.45, 0.9 and 1.35 V | within 0.5 % | 0.0476, 0.0389, 0.0445 (tt), 0.0439, 0.0386, 0.0224 (ss), 0.0367, 0.0356, 0.0197 (ff) % | bench split, extracted layout, .ci/run of 6f47b30 |
| ring_drift | within 5 % | up to +8.5 (tt), +15.2 (ss), -6.2 (ff) % (pending) | bench ring, .ci/run of 746fdcc |
| pump_charge_flat | within 3 % | -3.7 to 5.1 (tt), -5.9 to 6.3 (ss), -0.2 to 9.0 (ff) % (pending, three recorded attempts on the schematic) | bench pump, extracted split_pump, signoff sim at b189a33 |
| pump_up_down | within 5 % | -0.4 to 8.3 (tt), -5.4 to 8.2 (ss), -0.6 to 13.5 (ff) % (pending) | bench pump, extracted split_pump, signoff sim at b189a33 |
| pump_sel_kick | within 0.3 fC, 10 samples at ss | -5.9 to 3.4 fC at ss without mismatch on the extraction; -4.5 to 1.8 fC on the schematic (signoff sim at 491c32e) and -5.4 to 2.4 fC over the samples (pending, three recorded attempts) | bench pump, extraction at b189a33, schematic before |
| drift_gain_min, drift_gain_max | 0.80 to 1.20 | 0.87 and 1.00 (tt), 0.74 and 0.90 (ss, min pending), 0.94 and 1.12 (ff) | bench model, .ci/run of 746fdcc |
| suppression_without_mismatch | at least 15 dB, ss | 22.87 dB on the schematic (.ci/run of 746fdcc); 15.00 dB on the extracted split_pump at T_VCO/14 (signoff sim at b189a33) | bench cancel at ss without mismatch |
| loop_cpu | at most 65 min | 39.3 (tt), 36.3 (ss), 43.8 (ff) | bench loop, schematic, .ci/run of ad0d979 |

The project's other rows are met in the .ci/run of 746fdcc. Suppression after
LMS reads 21.5 to 23.1 dB over the ten samples, against the 26.47 dB that the
6-bit requantizer alone leaves. Nearly all of the 24.0 ps of jitter comes from
the ring, 20.9 ps of it from its pbias and nbias lines. All five planted faults
were caught, the four of simsplit in 234 s. `make gate-level` on the routed
netlist of e45330b passes its 17 tests with 0 differences. The datasheet holds the electrical characteristics.

### Schematic against extraction

split_pump passes DRC and LVS, and LVS catches its planted via fault
(signoff/split_pump.toml, .ci/run of 6f47b30). Sign-off still simulates its
schematic in the pump, cancel, spur and loop benches, since on the extraction
pump_up_down misses, suppression without mismatch falls to 15.00 dB and the runs
would add some 180 CPU minutes (pending under layout). The design notes
(Benches on the extracted split pump) hold the comparison that
`make extraction-table` prints.

## Use

| command | what it does |
| --- | --- |
| `make test` | builds everything, runs the pytest tests and then `signoff run` on every configuration in signoff/ |
| `make loop` | the whole loop bench at tt (CORNER=ss or ff for another corner), as sign-off runs it at every corner |
| `make flow` | the stock OpenROAD flow on the logic, about 17 wall and 30 CPU minutes on two cores (signoff sim flow on e4f6f8c) |

The Makefile and mk/ describe the other targets, among them `make report` (the
self-test report from the last whole sign-off run), `make gate-level` (the
logic bench's cases on the routed netlist), `make layout` and the bit-exact MASH
check.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13,
Verilator, Yosys, Magic, netgen and KLayout (for signoff's checks of the drawn
block), OpenROAD with the stock flow under `$FLOW_HOME` (make flow), the SKY130
PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest, matplotlib, cocotb
(the logic bench) and gdstk (the layout), and `signoff`, the sign-off command
installed on this machine. `signoff run` prints one verdict on its last line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending with its reason.

## Layout of the repository

| folder | holds |
| --- | --- |
| spice/ | the analog blocks, one a file, and the decks that wire them |
| rtl/ | the logic in SystemVerilog |
| bench/ | the benches, their decks and measurements, the behavioural blocks |
| model/ | the loop, noise, LMS and cancellation models and the IP's behavioural model |
| layout/ | the script that draws split_pump |
| flow/ | the stock OpenROAD flow's configuration for the logic |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tables/ | gm/ID and inverter delay tables of the kit devices |
| tests/ | pytest tests, their inputs and the planted faults |
| doc/ | datasheet, self-test report, block ports, design review, design notes and plots |
