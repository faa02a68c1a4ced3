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

Figures come from the schematic (no block is drawn yet). Each names the bench
and corner that made it.

### Rows of the specification

| row | limit | figure | run |
| --- | --- | --- | --- |
| ring_fmin | at most 600 MHz | 468.9 (tt), 467.9 (ss), 495.4 (ff) MHz | bench ring, schematic |
| ring_fmax | at least 800 MHz | 1030.5 (tt), 936.2 (ss), 1143.8 (ff) MHz | bench ring, schematic |
| band_overlap | at least 5 % | 20.3 (tt), 14.8 (ss), 24.3 (ff) % at the worst pair | bench ring, schematic |
| lock_typical | at most 4 us | 1.25 us | bench loop at tt in CI, settling run (ring and divider behavioural, fitted at tt), schematic |
| power | at most 48 mW | 6.31 mW (3.31 mW measured on the core in lock, 3 mW estimate for the logic from the plan's budget) | bench loop at tt in CI, ten-cycle transistor run, schematic |
| lock | at most 4 us, every corner | 1.25 (tt), 1.22 (ss), 1.34 (ff) us | bench loop in CI, settling runs, schematic |

Every other row of the specification (bandwidth, peaking, jitter, suppression,
LMS settling, spur, model agreement, monitor, logic and flow) waits for the
model, cancel, spur, monitor, logic and flow benches and stands in
signoff/pending with its reason.

### Rows of the project's own

| row | limit | figure | run |
| --- | --- | --- | --- |
| dac_window_width | 3.95 to 4.05 T_VCO | 4.005 to 4.019 | bench divider, tt, ss, ff, schematic |
| dac_window_lead | 2.9 to 3.05 T_VCO | 2.925 to 2.984 | bench divider, tt, ss, ff, schematic |
| divider_counts | 0 | 0 | bench divider, moduli 17, 27 and 17/27 alternating, 500 to 1300 MHz |
| divider_window_glitches | 0 | 0 | bench divider |

### Closed loop

| figure | tt | ss | ff | run |
| --- | --- | --- | --- | --- |
| band, lock voltage, K_VCO, trim | 2, 0.928 V, 307 MHz/V, 13 | 2, 0.935 V, 230 MHz/V, 17 | 1, 0.922 V, 391 MHz/V, 10 | bench loop, block step (ring with its loads), schematic |
| pump charge into out_a and out_b for a 1.5 T_VCO lead | 169.91 and 169.84 fC | 171.45 and 171.32 fC | 166.95 and 166.91 fC | bench loop, block step, schematic |
| lock_us | 1.250 | 1.219 | 1.344 | bench loop, settling run |
| phase error less e_cp T_VCO after lock, rms | 2.64 ps | 1.75 ps | 2.66 ps | bench loop, settling run (noiseless, not random jitter) |
| divider count errors in the ten-cycle runs | 0 of 9, both runs | 0 of 9, both runs | 0 of 9, both runs | bench loop, transistor runs |
| control move in the ten-cycle runs, reference 300 ps ahead and behind | +4.5 and +3.1 mV | +16.7 and +11.9 mV | +6.0 and +5.3 mV | bench loop, transistor runs |
| power_mw | 6.31 | 6.06 | 6.63 | bench loop, ten-cycle transistor run |
| CPU minutes of the bench (wall minutes) | 98 (52) | 90 (51) | 116 (58) | bench loop in CI, three corners side by side |

These figures come from one whole CI run (.ci/run on a clean clone), in which
signoff ran the ring, divider and loop benches side by side and ended SIGNOFF
OPEN. The ten-cycle runs counted every cycle right at each corner, and the run
with the reference ahead moved the control voltage up more than the run with it
behind, as it should. Both runs rose, because neither starts at the transistor
loop's own lock point. At the preset the transistor ring ran up to 0.7 % slow
(ss), and the transistor loop settles with the reference up to 550 ps less
ahead than the settling run does (tt). Both are open items in doc/design_notes.rst.

The whole loop on transistors at 50 points a VCO cycle would take far longer
than the plan's 25 minutes a corner (the 0.3 us slice projects 428 to 648
minutes), so the bench uses the plan's two-run form. The settling run has the
ring and divider behavioural and fitted to the ring's tuning at the corner and
gives lock_us. Two runs of ten reference cycles on transistors alone, started
in lock with the reference 300 ps ahead and 300 ps behind, show the divider's
counts, the sign of the correction and the power. Each form takes its timing
from a short slice of its own deck with the PFD held in reset. The loop decks
put 1 Gohm from every node to ground so that ngspice's operating point
converges with the filter and integrator presets held, and the bench stops a
loop run whose operating point falls back to the transient one.
``make loop-full`` runs the whole loop on transistors; it was not run to the
end in this work.

The linear model of the loop (model/linear_loop.py) locks from a 1 ns start in
1.2 to 2.5 us over K_VCO of 150 to 400 MHz/V and trimmed gains of 0.8 to 1.2,
with a bandwidth of 2.0 MHz and 0.81 dB of peaking at nominal. The long
bit-exact run of the logic (``make mash-check``, 2^22 cycles a channel) keeps
abs(e_cp) below 1 with no clipped code at N.F = 18.75, 21.9, 24.0, 21 and
21 + 2^-20.

Plots: doc/ring_tuning_tt.png (bench ring sweep, tt, schematic) and
doc/lock_transient_tt.png (bench loop at tt, settling run, schematic).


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
