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
 ref_in ─► ref_input_buffer ─► pfd ─up/dn─► charge_pump ─┐ sel = s[n] ┌─► loop_filter_half A ─ va ─┐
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

Figures come from the schematic (no block is drawn yet) or from the model fed
by schematic block runs, as each row says. Unless a row names another run, the
figures are from one whole .ci/run on a clean clone of commit 36a92ba, in which
signoff ran every bench side by side (called "the CI run" below). Runs named
"signoff sim" were single benches at one corner.

### Rows of the specification

| row | limit | figure | run |
| --- | --- | --- | --- |
| ring_fmin | at most 600 MHz | 462.4 (tt), 401.6 (ss), 555.5 (ff) MHz | bench ring, schematic, CI run |
| ring_fmax | at least 800 MHz | 1183.4 (tt), 972.3 (ss), 1444.1 (ff) MHz | bench ring, schematic, CI run |
| band_overlap | at least 5 % | 16.3 (tt), 15.0 (ss), 15.5 (ff) % at the worst pair | bench ring, schematic, CI run |
| loop_bandwidth | 1.5 to 2.5 MHz | 1.35 to 2.05 (tt), 1.71 to 1.93 (ss), 1.51 to 2.06 (ff) MHz over the bands that reach the channel range; band 4 at tt misses (pending) | bench model, model from schematic block runs |
| peaking | at most 1.5 dB | 0.81 to 1.03 (tt), 0.77 to 0.78 (ss), 0.95 to 1.14 (ff) dB | bench model, model |
| jitter | at most 15 ps, tt | 35.8 ps (pending) | bench model at tt, model estimate from .noise and simulated sensitivities |
| suppression | at least 15 dB, ss, 10 samples | 20.1 to 24.1 dB over the ten samples | bench cancel, model on the transistor transfer surface, CI run |
| lms_settling | at most 50 us | 15.8 to 24.8 (tt), 15.9 to 28.4 (ss), 15.1 to 21.2 (ff) us | bench model, model |
| reference_spur | at most -35 dBc | -50.7 (tt), -50.9 (ff) dBc; not measured at ss, where the bench's band sweep stopped on the new ring (pending) | bench spur, schematic pump, DAC and filter, CI run |
| lock_typical, lock | at most 4 us | 1.563 us printed at tt, but the bench then exits on the ring offset, so no row is met (pending); ss not measured | bench loop, settling run (ring and divider behavioural, fitted at the corner), CI run |
| model_agreement | at most 20 % | 38.1 % printed at tt (pending) | bench loop, settling run against the linear model with the corner's measured K_VCO, pump charge, filter and N, CI run |
| power | at most 48 mW, tt | 7.20 mW printed at tt (4.20 core, 3.00 logic estimate), not recorded because the bench exits on the ring offset (pending) | bench loop, ten-cycle transistor runs (core) and the plan's budget (logic, an estimate until the flow gives it), CI run |
| monitor_flags | flags 2 % off | flagged at +2 % and -2 % at tt and ss; not measured at ff, where the bench's ring fit misses the channel (pending) | bench monitor, RTL around the model with the corner's ring gain, CI run |
| monitor_silent | silent at 0.5 % off | silent at +0.5 % and -0.5 % at tt and ss; not measured at ff (pending) | bench monitor, CI run |
| logic_bench, logic_cases, logic_reset | 0, at least 8, 0 | 0 failures, 15 cases, 0 unknown outputs | bench logic (cocotb on Icarus, window sweep on Verilator), CI run |
| area | reported | 0.165 mm2 (device footprint, no logic, no wiring) | bench model |

The flow rows wait for the flow bench and stand in signoff/pending.

### Rows of the project's own

| row | limit | figure | run |
| --- | --- | --- | --- |
| dac_window_width | 3.95 to 4.05 T_VCO | 4.005 to 4.019 | bench divider, tt, ss, ff, schematic |
| dac_window_lead | 2.9 to 3.05 T_VCO | 2.925 to 2.984 | bench divider, tt, ss, ff, schematic |
| divider_counts | 0 | 0 | bench divider, moduli 17, 27 and 17/27 alternating, 500 to 1300 MHz |
| divider_window_glitches | 0 | 0 | bench divider |
| ring rows at -40 and 125 C | as the specification's ring rows | met at every corner and both temperatures | bench ring, CI run |
| ring_drift | within 5 % | up to +8.5 (tt), +15.2 (ss), -6.2 (ff) % (pending) | bench ring, CI run |
| pump_charge_flat | within 3 % | -5.0 to -4.2 (tt), -10.0 to -5.0 (ss), +2.3 to +4.9 (ff) % (pending) | bench pump, CI run |
| pump_up_down | within 5 % | -2.0 to 2.5 (tt), -2.8 to 3.7 (ss), 0.7 to 3.6 (ff) % | bench pump, CI run |
| pump_sel_kick | within 0.3 fC, 10 samples at ss | -4.3 to 1.9 fC at ss without mismatch, -5.4 to 2.4 fC over the samples in the pump work's run (pending) | bench pump |
| preset settling, three steps | at most 0.5 mV | 0.005 to 0.068 mV | bench preset, tt, ss, ff |
| preset_off_leakage | at most 1 pA | 0.0005 to 0.28 pA | bench preset |
| lms_range_trips | 0 | 0 at tt, ss, ff | bench model |
| drift_lock_held | 1 | 1 at tt, ss, ff | bench model, -40 C tables then 125 C tables |
| drift_gain_min, drift_gain_max | 0.80 to 1.20 | 0.87 and 1.00 (tt), 0.69 and 0.84 (ss, min pending), 0.94 and 1.12 (ff) | bench model |
| requantizer_floor | at least 25 dB | 26.47 dB | bench cancel, ideal DAC beside the logic's sequence |
| reference_spur_schematic | at most -35 dBc | as reference_spur | bench spur, CI run |
| loop check rows (count errors, better alignments, cycles counted, control difference, fall ratio, residual, ring offset, CPU) | see the closed-loop table | not measured at ss (pending); ring offset 0.120 % at tt and -0.150 % at ff against 0.05 % (pending) | bench loop, CI run |

### Closed loop

| figure | tt | ss | ff | run |
| --- | --- | --- | --- | --- |
| band, lock voltage, K_VCO, trim | 1, 0.952 V, 367 MHz/V, 11 | not measured | 0, 0.829 V, 379 MHz/V, 11 | bench loop, block step, CI run |
| core ring against the fit at the preset | +0.120 % | not measured | -0.150 % | bench loop, transistor slice, CI run |
| pump charge into out_a and out_b, 1.5 T_VCO lead | | | 176.82 and 176.70 fC | bench loop, block step, CI run |

The whole loop on transistors at 50 points a VCO cycle would take far longer
than the plan's 25 minutes a corner, so the bench uses the specification's
two-run form. The settling run has the ring and divider behavioural, fitted on
the ring with the core's loads and bias_gen and scaled to the core ring's own
frequency at the preset, which a transistor slice with the pump at trim 0
measures. Two runs of ten reference cycles on the whole transistor deck start at
that preset, one with the reference 300 ps ahead and one 300 ps behind. The
bench judges the pair by its difference, so any offset the two runs share
cancels. ``make loop-full`` runs the whole loop on transistors; it was not run to
the end in this work.

### Noise, cancellation and the logic

At tt the model puts the integrated jitter at 35.8 ps, most of it from the ring
and its bias line even with the 100 kHz low-pass on that line. The table by
source and the plot doc/phase_noise_tt.png (phase noise by source) come from
``signoff sim signoff/simsplit.toml model --corner tt`` at commit 27c7d7b with
MODEL_PLOT set, drawn by model/phase_noise_plot.py. Suppression after LMS
reads 20 to 24 dB over the ten mismatch samples at ss, against the 26.5 dB that
the 6-bit requantizer alone leaves. The logic bench runs 15 cases around a
behavioural model of the analog, among them cold starts at N.F = 18.75, 21.9
and 25, a DAC 30 % weak that calibrates, a DAC at half its gain that sets the
out-of-range flag, a drift after heating that drops lock and searches again, a
refused N.F write and lock held at all 1024 phases of the monitor window.

The CI run of commit 36a92ba took over 110 minutes, against the plan's aim of 30 minutes and its limit of 45.
The cancel bench (about 25 CPU minutes a mismatch sample) and the loop bench
(about 110 CPU minutes a corner, against an aim of 65) set it. The aim is missed
and stands in signoff/pending as loop_cpu.

Plots: doc/ring_tuning_tt.png (bench ring sweep, tt, schematic),
doc/lock_transient_tt.png (bench loop at tt, settling run, schematic, from the
earlier loop bench) and doc/phase_noise_tt.png (bench model at tt, model).


## Use

Two commands do all the set-up and use:

| command | what it does |
| --- | --- |
| `make loop` | builds the logic and runs the closed transistor loop at tt (`signoff sim signoff/simsplit.toml loop --corner tt`), printing its lock figures |
| `make test` | builds everything, runs the pytest tests and then `signoff run` on every configuration in signoff/ |

Other targets: `make loop-behavioural` (the loop on behavioural blocks with the
logic co-simulated), `make mash-check` (the long bit-exact run of the logic),
`make logic-top` (the top-level logic in Icarus), `make logic-directed` (a
directed Icarus run of the sequencer), `make logic-synth` (Yosys with
read_slang, printing the cell count), `make divider-loaded` (the divider chain
run from the ring with the core's loads, about an hour of CPU a corner),
`make ring-plot`, `make tables` (the gm/ID and delay tables in tables/),
`make loop-full` (the whole loop on transistors at 50 points a VCO cycle, without
the two-run form).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13,
Verilator, Yosys, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy,
scipy, pytest, matplotlib and cocotb (the logic bench), and `signoff`, the sign-off command installed on
this machine. `signoff run` prints one verdict on its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason.

## Layout of the repository

| folder | holds |
| --- | --- |
| spice/ | one analog block a file, simsplit_core.sp and divider_chain.sp that wire them |
| rtl/ | the logic in SystemVerilog: sequencer, frequency monitor, APB registers, clock crossings and the loop datapath |
| bench/ | ngspice decks, the command benches (loop, model, cancel, spur, pump), the logic and monitor benches, the measurements, the behavioural blocks |
| model/ | the linear loop model, the phase-domain noise model, the LMS and cancellation models and the logic's golden model |
| signoff/ | the configuration, the locked limits and the pending list |
| tables/ | gm/ID and inverter delay tables of the kit devices, with their generator |
| tests/ | pytest tests, with tests/cases for inputs written here and tests/faults for the planted faults |
| doc/ | block ports, design review, design notes and plots |
