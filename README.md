# simsplit

simsplit is a fractional-N clock generator IP for SKY130. It makes 600 to 800 MHz
from a 32 MHz crystal clock at 1.8 V plus or minus 5 % and -40 to 125 C, with a
loop bandwidth of 2 MHz so that the loop suppresses the ring oscillator's own
noise. A DAC cancels the delta-sigma quantization charge before the loop
filter, and a sign-error LMS loop trims the DAC gain from the voltage
difference of the two halves of a split loop filter, so the calibration never
sees the control voltage's DC level.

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

Figures come from the schematic, from the model fed by schematic block runs, or
from the extracted layout of split_pump, the one block drawn so far, as each row
says. A run named "CI run of 36a92ba" is the whole .ci/run on a clean clone of
that commit, which was stopped after 117 minutes, so its figures are read from
the benches' logs. The run of 4856354 is a whole .ci/run on a clean clone whose
figures were read from the benches' logs before signoff had judged the run.
The .ci/run of 6f47b30 is a whole run on a clean clone that ended with exit 0. The .ci/run of 9d137fd is a whole run
on a clean clone with an empty HOME that ended with exit 0 in 108.0 wall and 776.4
CPU minutes, with the whole loop bench at every corner. The .ci/run of a2b5029 is
the same kind of run with the settling run's balanced start, the cheaper cancel
samples and the divider bench's held state, and doc/self_test.rst holds all its figures. Runs named "signoff sim" were single
benches at one corner.

### Rows of the specification

| row | limit | figure | run |
| --- | --- | --- | --- |
| ring_fmin | at most 600 MHz | 462.4 (tt), 401.6 (ss), 555.5 (ff) MHz | bench ring, schematic, CI run of 36a92ba |
| ring_fmax | at least 800 MHz | 1183.4 (tt), 972.3 (ss), 1444.1 (ff) MHz | bench ring, schematic, CI run of 36a92ba |
| band_overlap | at least 5 % | 16.3 (tt), 15.0 (ss), 15.5 (ff) % at the worst pair | bench ring, schematic, CI run of 36a92ba |
| loop_bandwidth | 1.5 to 2.5 MHz | 1.35 to 2.05 (tt), 1.71 to 1.93 (ss), 1.51 to 2.06 (ff) MHz over the bands that reach the channel range; band 4 at tt misses (pending) | bench model, model from schematic block runs |
| peaking | at most 1.5 dB | 0.81 to 1.03 (tt), 0.77 to 0.78 (ss), 0.95 to 1.14 (ff) dB | bench model, model |
| jitter | at most 15 ps, tt | 35.8 ps (pending) | bench model at tt, model estimate from .noise and simulated sensitivities |
| suppression | at least 15 dB, ss, 10 samples | 21.48 to 23.06 dB over the ten samples on the schematic, each sample from its own set of 67 surface points; not run on the extracted split_pump | bench cancel, model on the transistor transfer surface stepped under ngspice's error control (trtol 1), .ci/run of a2b5029 |
| lms_settling | at most 50 us | 15.8 to 24.8 (tt), 15.9 to 28.4 (ss), 15.1 to 21.2 (ff) us | bench model, model |
| reference_spur | at most -35 dBc | -57.36 (tt), -60.25 (ss), -49.96 (ff) dBc | bench spur, extracted split_pump with the DAC and filter schematics, signoff sim at b189a33 |
| lock_typical, lock | at most 4 us | 1.813 (tt), 1.906 (ss), 1.719 (ff) us | bench loop, settling run with the ring and divider behavioural, fitted at the corner, .ci/run of a2b5029 |
| model_agreement | at most 20 % | 14.86 (tt), 13.26 (ss), 12.43 (ff) % | bench loop, settling run against the linear model, .ci/run of a2b5029 |
| power | at most 48 mW, tt | 8.08 mW at tt (core 4.21 mW from the check runs, routed logic 3.87 mW, an estimate from make logic-power on 5a2ab73) | bench loop, .ci/run of a2b5029 |
| monitor_flags | flags 2 % off | flagged at +2 % and -2 % at tt, ss and ff in every window (1.96 to 1.99 % off) | bench monitor, RTL around the corner's schematic ring, signoff sim at each corner |
| monitor_silent | silent at 0.5 % off | silent at +0.5 % and -0.5 % at tt, ss and ff (0.50 to 0.54 % off) | bench monitor, signoff sim at each corner |
| logic_bench, logic_cases, logic_reset | 0, at least 8, 0 | 0 failures, 23 cases, 0 unknown outputs | bench logic (cocotb on Icarus, window and search sweeps on Verilator, monitor windows on Icarus), .ci/run of a2b5029 |
| flow_violations | 0 | 0 | bench flow, signoff sim flow on 217d4ad (bench flow joined sign-off after the .ci/run of a2b5029) |
| flow_setup_slack | at least 0 ns | -0.307 ns at slow, +4.521 ns at fast on the repaired RTL (pending); +0.617 ns at slow on the RTL of 00434bd | bench flow, routed logic with extracted parasitics, signoff sim on 217d4ad and flow/run.py on 00434bd |
| flow_hold_slack | at least 0 ns | +0.103 ns at fast, +0.421 ns at slow | bench flow, signoff sim on 217d4ad |
| area | reported | about 0.183 mm2 (split_pump from its layout, the rest device footprints, no logic) | model/area.py |

### The drawn split pump

split_pump holds the charge pump with its sources, pulse, dump and select
switches and the DAC's output stage. layout/split_pump.py draws it with gdstk,
and signoff/split_pump.toml checks it.

| figure | result | run |
| --- | --- | --- |
| DRC, KLayout deck and Magic full rules | 0 errors | signoff run signoff/split_pump.toml --only drc |
| LVS in netgen | match | signoff run signoff/split_pump.toml --only lvs |
| size | 171.97 by 128.59 um, 22114 um2 | layout/split_pump.py at commit 562d916 |
| wiring capacitance | 2871 fF, out_a 59.9 fF and out_b 60.1 fF | pex, Magic, capacitance only, commit 562d916 |
| planted layout fault (a missing via under the MIM bottom plates) | caught by LVS | faults check of signoff/split_pump.toml |
| ab_mismatch_pct at 0.45, 0.9 and 1.35 V, tt | 0.0476, 0.0389, 0.0445 % | bench split, extracted layout, .ci/run of 6f47b30 |
| the same, ss | 0.0439, 0.0386, 0.0224 % | bench split, extracted layout, .ci/run of 6f47b30 |
| the same, ff | 0.0367, 0.0356, 0.0197 % | bench split, extracted layout, .ci/run of 6f47b30 |
| the same on the schematic, tt | 0.0000 to 0.0001 % | bench split, schematic |

The first drawing gave 1.16 to 1.49 % at 0.45 V, all of it drawn wiring, since
half A's window gates carried 25.8 fF against 21.3 fF on half B's. With the
window-gate nets drawn as mirror images between supply tracks the row is met at
every corner (Design notes, Split pump layout). Since commit b189a33 the split
bench leaves out the wire estimates on up, dn, sel, window, steer and
output_bias, whose wiring the extraction carries, which moved the figures by at
most 0.02 %. signoff/split_pump.toml ended SIGNOFF PASS in the .ci/run of
6f47b30 (DRC, LVS, pex, charge_match at tt, ss and ff, and the layout fault).

### Schematic against extraction

We ran the pump, cancel and spur benches on Magic's extraction of split_pump
(capacitance only), with every other block from its schematic, and compare them
here with the schematic. Each figure comes from `signoff sim` of the bench at the
corner named, without mismatch samples (bench split from signoff/split_pump.toml,
the others from signoff/simsplit.toml). A range runs over the voltages, halves
and trims that the bench prints. The schematic column ran commit 491c32e. The
extracted column ran commit b189a33, where signoff/simsplit.toml gave split_pump
its layout and the wire estimates on up, dn, sel, dac_window, dac_steer and
dac_output_bias were taken out, since the extraction carries that wiring.
`make extraction-table` prints the table from the runs' folders.

| figure | bench, corner | schematic (commit 491c32e) | extracted (commit b189a33) |
| --- | --- | --- | --- |
| UP charge, 1.5 T_VCO lead, half A at 0.9 V, trim 16 | pump, tt | 191.045 fC | 210.117 fC |
| pump charge at 0.45 and 1.35 V against 0.9 V | pump, tt | -4.973 to -4.149 % | -3.712 to 5.077 % |
| pump charge at 0.45 and 1.35 V against 0.9 V | pump, ss | -9.932 to -5.000 % | -5.910 to 6.305 % |
| pump charge at 0.45 and 1.35 V against 0.9 V | pump, ff | 2.292 to 4.902 % | -0.228 to 8.965 % |
| UP against DN | pump, tt | -1.943 to 2.488 % | -0.411 to 8.272 % |
| UP against DN | pump, ss | -2.774 to 3.657 % | -5.406 to 8.224 % |
| UP against DN | pump, ff | 0.985 to 3.565 % | -0.603 to 13.474 % |
| sel kick, nominal devices | pump, tt | -3.2664 to 0.7392 fC | -7.5461 to 3.1236 fC |
| sel kick, nominal devices | pump, ss | -4.5036 to 1.7761 fC | -5.9476 to 3.3682 fC |
| sel kick, nominal devices | pump, ff | -4.7420 to 0.3068 fC | -6.4041 to 2.7683 fC |
| A/B mismatch, worst voltage | split, tt | 0.0001 % | 0.0476 % |
| suppression without mismatch | cancel, ss | 20.74 dB | 15.00 dB |
| LMS gain | cancel, ss | 0.9634 | 0.9467 |
| reference spur | spur, tt | -51.51 dBc | -57.36 dBc |
| reference spur | spur, ss | -53.80 dBc | -60.25 dBc |
| reference spur | spur, ff | -50.17 dBc | -49.96 dBc |
| CPU minutes | pump, tt | 3.21 | 8.01 |
| CPU minutes | pump, ss | 2.68 | 6.65 |
| CPU minutes | pump, ff | 3.42 | 7.77 |
| CPU minutes | split, tt | 7.28 | 11.70 |
| CPU minutes | cancel, ss | 20.15 | 30.59 |
| CPU minutes | spur, tt | 11.38 | 14.00 |
| CPU minutes | spur, ss | 12.35 | 13.86 |
| CPU minutes | spur, ff | 15.83 | 17.11 |

lock_us comes from the whole loop bench at tt (`make loop`), 1.531 us on the
schematic (commit 491c32e). Its run on the extraction (commit 21cbf97) reached
the settling run, read the core ring -0.031 and -0.046 % off the fit, and was
stopped by the bench's 120-minute time-out while it shared the machine with a
whole CI run, so the extraction has no lock_us yet.
Neither form ran the ten mismatch samples of the suppression row or of
pump_sel_kick here, at about 30 CPU minutes a cancel sample on the extraction.

The extraction adds about 10 % to each pump pulse's charge, more to UP than to
DN, so UP against DN reaches 8.3 % at 0.45 V at tt and pump_up_down, met on the
schematic, is now missed. The sel kick grows, to about twice the schematic's at tt, and suppression at ss
without mismatch falls from 20.74 to 15.00 dB, just on the row's limit, while
the reference spur falls by about 6 dB at tt and ss (Design notes, Benches on
the extracted split pump).

Sign-off therefore still simulates the schematic of split_pump in the pump,
cancel, spur and loop benches. The extraction misses pump_up_down, leaves
suppression without margin, and adds some 180 CPU minutes to a sign-off run that
CI's two hours cannot hold, so the drawn UP and DN wiring is to be traced and
mended first (pending under layout).

### Rows of the project's own

| row | limit | figure | run |
| --- | --- | --- | --- |
| dac_window_width | 3.95 to 4.05 T_VCO | 4.005 to 4.019 | bench divider, tt, ss, ff, schematic, .ci/run of a2b5029 |
| dac_window_lead | 2.9 to 3.05 T_VCO | 2.925 to 2.984 | bench divider, tt, ss, ff, schematic, .ci/run of a2b5029 |
| divider_counts | 0 | 0 | bench divider, moduli 17, 27 and 17/27 alternating, 500 to 1300 MHz |
| divider_window_glitches | 0 | 0 | bench divider |
| ring rows at -40 and 125 C | as the specification's ring rows | met at every corner and both temperatures | bench ring, CI run of 36a92ba |
| ring_drift | within 5 % | up to +8.5 (tt), +15.2 (ss), -6.2 (ff) % (pending) | bench ring, CI run of 36a92ba |
| pump_charge_flat | within 3 % | -3.7 to 5.1 (tt), -5.9 to 6.3 (ss), -0.2 to 9.0 (ff) % (pending, three recorded attempts on the schematic) | bench pump, extracted split_pump, signoff sim at b189a33 |
| pump_up_down | within 5 % | -0.4 to 8.3 (tt), -5.4 to 8.2 (ss), -0.6 to 13.5 (ff) % (pending) | bench pump, extracted split_pump, signoff sim at b189a33 |
| pump_sel_kick | within 0.3 fC, 10 samples at ss | -5.9 to 3.4 fC at ss without mismatch on the extracted split_pump; on the schematic -4.5 to 1.8 fC without mismatch (signoff sim at 491c32e) and -5.4 to 2.4 fC over the samples (pending, three recorded attempts) | bench pump, extraction at b189a33, schematic before |
| preset settling, three steps | at most 0.5 mV | 0.005 to 0.068 mV | bench preset, tt, ss, ff |
| preset_off_leakage | at most 1 pA | 0.0005 to 0.28 pA | bench preset |
| lms_range_trips | 0 | 0 at tt, ss, ff | bench model |
| drift_lock_held | 1 | 1 at tt, ss, ff | bench model, -40 C tables then 125 C tables |
| drift_gain_min, drift_gain_max | 0.80 to 1.20 | 0.87 and 1.00 (tt), 0.69 and 0.84 (ss, min pending), 0.94 and 1.12 (ff) | bench model |
| requantizer_floor | at least 25 dB | 26.47 dB | bench cancel, ideal DAC beside the logic's sequence |
| suppression_without_mismatch | at least 15 dB, ss | 22.87 dB on the schematic (.ci/run of a2b5029); 15.00 dB on the extracted split_pump at T_VCO/14 (signoff sim at b189a33) | bench cancel at ss without mismatch |
| reference_spur_schematic | at most -35 dBc | as reference_spur, now on the extracted split_pump | bench spur |
| loop_ring_offset | within 0.05 % | +0.0014 and +0.0020 (tt), +0.0143 and +0.0094 (ss), +0.0100 and +0.0104 (ff) % | bench loop, transistor slice against the fit, .ci/run of a2b5029 |
| loop check rows (count errors, better alignments, cycles counted, control difference, fall ratio) | see the closed-loop section | met at every corner | bench loop, .ci/run of a2b5029 |
| loop_settling_count_errors, loop_residual | 0, at most 10 ps | 0 over 256 cycles; 2.99 (tt), 2.77 (ss), 3.06 (ff) ps | bench loop, settling run, .ci/run of a2b5029 |
| loop_cpu | at most 65 min | 95.1 (tt), 86.0 (ss), 104.3 (ff) (pending) | bench loop, .ci/run of a2b5029 |

### Closed loop

The loop bench fits the ring with the core's loads and bias_gen from short runs,
each started at its own operating point in its own ngspice process, and then
measures the core ring in a transistor slice of the whole deck with the pump at
trim 0. Two runs of ten reference cycles on the whole transistor deck start at
the preset, one with the reference 300 ps ahead and one 300 ps behind, and the
bench judges the pair by its difference. The settling run has the ring and
divider behavioural and runs 256 reference cycles from a balanced start: the PFD
is released before the first DAC window, every window before the first
comparison gets the reference edge that balances it, and the 1 ns step is a jump
of the reference's phase. Sign-off runs the whole bench at tt, ss and ff. The
figures below come from the .ci/run of a2b5029 (schematic).

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| band, lock voltage, K_VCO, trim | 1, 0.950 V, 367 MHz/V, 11 | 3, 0.912 V, 266 MHz/V, 15 | 0, 0.830 V, 471 MHz/V, 8 |
| core ring against the fit, two halves | +0.0014, +0.0020 % | +0.0143, +0.0094 % | +0.0100, +0.0104 % |
| check runs, count errors and better alignments | 0 and 0 | 0 and 0 | 0 and 0 |
| check pair control difference (model) | 4.451 (4.407) mV | 5.656 (5.995) mV | 3.313 (3.407) mV |
| check pair fall ratio | 0.990 | 0.935 | 0.989 |
| settling run, halves' C1 common mode before the first comparison | -0.05 mV | -0.12 mV | -0.05 mV |
| settling run, step seen, final phase error | 862 ps, 2.236 ns | 948 ps, 2.183 ns | 872 ps, 2.248 ns |
| lock_us, residual after lock | 1.813 us, 2.99 ps | 1.906 us, 2.77 ps | 1.719 us, 3.06 ps |
| step_agreement_pct | 14.86 | 13.26 | 12.43 |
| power, core and logic | 4.21 + 3.87 mW | 3.98 + 3.87 mW | 4.55 + 3.87 mW |
| CPU and wall minutes of the bench | 95.1, 48.7 | 86.0, 47.9 | 104.3, 51.9 |

The loads at the end of the settling runs were 10 to 14 on 8 cores. The settling
run took about 33.5 CPU minutes a corner, the transistor slice 14.5 to 17.7 and
each check run 12.7 to 19.0.

### Noise, cancellation and the logic

At tt the model puts the integrated jitter at 35.8 ps, most of it from the ring
and its bias line even with the 100 kHz low-pass on that line. The table by
source and the plot doc/phase_noise_tt.png (phase noise by source) come from
``signoff sim signoff/simsplit.toml model --corner tt`` at commit 27c7d7b with
MODEL_PLOT set, drawn by model/phase_noise_plot.py. Suppression after LMS
reads 21.5 to 23.1 dB over the ten mismatch samples at ss (.ci/run of a2b5029), against the 26.5 dB that
the 6-bit requantizer alone leaves. The logic bench runs 23 cases around a
behavioural model of the analog, among them cold starts at N.F = 18.75, 21.9
and 25, a DAC 30 % weak that calibrates, a DAC at half its gain that sets the
out-of-range flag, a drift after heating that drops lock and searches again, a
refused N.F write, lock held at all 1024 phases of the monitor window, the
monitor's windows at 1011, 1012, 1036 and 1037 edges, the band search over
channels from 600 to 800 MHz in 2 MHz steps on the nominal and slow tables,
OVERRIDE's trim after reset and after a write of 0, and cancel_enable low.

The planted faults in sign-off each fail their row: a DN trim bit of four units
in place of eight (pump_up_down), a flipped monitor threshold and a monitor that
flags at exactly 12 off (logic bench), a missing via under the MIM bottom plates
of split_pump (LVS) and a 16-weight DAC cell of 20 units
(suppression_without_mismatch). In the .ci/run of a2b5029 all five were caught,
the four of simsplit in 238 s. On a patched copy the cancel bench at ss gave
9.79 dB against 15 (schematic, signoff sim at e484147, 11.6 CPU and 5.0 wall
minutes), where the model predicts 10.0 dB.

A whole sign-off run takes longer than the plan's aim of 30 minutes and its
limit of 45. The .ci/run of a2b5029 took 76.6 wall and 581.2 CPU minutes on 8
cores, within the 100 minutes we aim for (the run of 9d137fd took 108.0 and
776.4). The spec check took 4303 s and the faults 238 s. The loop bench took 86
to 104 CPU and 48 to 52 wall minutes a corner against its aim of 65 (pending as
loop_cpu), the cancel bench about 7 CPU minutes a mismatch sample and 11 without
mismatch, and the divider bench about 15 a corner in two processes.

Plots: doc/ring_tuning_tt.png (bench ring sweep, tt, schematic),
doc/lock_transient_tt.png (bench loop at tt, settling run against the linear
model, schematic, signoff sim on ee65c05), doc/phase_noise_tt.png (bench model
at tt, model) and
doc/split_pump_layout.png (layout/split_pump.py, drawn by KLayout).

The datasheet for an SoC team is doc/datasheet.rst. ``make report`` writes
doc/self_test.rst from the last whole sign-off run. The committed report comes
from the .ci/run of a2b5029 on a clean clone, which ended SIGNOFF OPEN for
simsplit and SIGNOFF PASS for split_pump in 76.6 wall minutes.


## Use

Two commands do all the set-up and use:

| command | what it does |
| --- | --- |
| `make loop` | builds the logic and runs the whole loop bench at tt (CORNER=ss or ff for another corner), printing its lock figures, as sign-off runs it at every corner |
| `make test` | builds everything, runs the pytest tests and then `signoff run` on every configuration in signoff/ |

Other targets: `make loop-behavioural` (the loop on behavioural blocks with the
logic co-simulated), `make mash-check` (the long bit-exact run of the logic),
`make logic-top` (the top-level logic in Icarus), `make logic-directed` (a
directed Icarus run of the sequencer), `make logic-synth` (Yosys with
read_slang, printing the cell count), `make divider-loaded` (the divider chain
run from the ring with the core's loads, about an hour of CPU a corner),
`make ring-plot`, `make tables` (the gm/ID and delay tables in tables/),
`make loop-full` (the whole loop on transistors at 50 points a VCO cycle, without
the two-run form), `make layout` (build/layout/split_pump.gds from
layout/split_pump.py), `make flow` (the stock OpenROAD flow on the logic, about 31
wall and 55 CPU minutes), `make gate-level` (the logic bench's cases on the routed netlist
against the RTL), `make logic-power` (OpenSTA's power of the routed logic at tt),
`make report` (doc/self_test.rst from the last whole sign-off run), `make ip-model`
(the behavioural IP model's cold start on Icarus, held to the RTL's) and
`make ip-model-reference` (rerecords the RTL's cold start for that check),
`make extraction-table` (the table of split_pump's schematic against its
extraction, from the benches' run folders).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13,
Verilator, Yosys, Magic, netgen and KLayout (for signoff's checks of the drawn
block), OpenROAD with the stock flow under `$FLOW_HOME` (make flow), the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy,
scipy, pytest, matplotlib, cocotb (the logic bench) and gdstk (the layout), and `signoff`, the sign-off command installed on
this machine. `signoff run` prints one verdict on its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason.

## Layout of the repository

| folder | holds |
| --- | --- |
| spice/ | one analog block a file, simsplit_core.sp and divider_chain.sp that wire them |
| rtl/ | the logic in SystemVerilog: sequencer, frequency monitor, APB registers, clock crossings and the loop datapath |
| bench/ | ngspice decks, the command benches (loop, model, cancel, spur, pump), the logic and monitor benches, the measurements, the behavioural blocks |
| model/ | the linear loop model, the phase-domain noise model, the LMS and cancellation models, the logic's golden model and the behavioural SystemVerilog model of the IP |
| layout/ | the gdstk script that draws split_pump |
| flow/ | the stock OpenROAD flow's configuration for the logic, its constraints, run script and figure readers |
| signoff/ | the configurations of the IP and of the drawn split pump, the locked limits and the pending list |
| tables/ | gm/ID and inverter delay tables of the kit devices, with their generator |
| tests/ | pytest tests, with tests/cases for inputs written here and tests/faults for the planted faults |
| doc/ | datasheet, self-test report generator, block ports, design review, design notes and plots |
