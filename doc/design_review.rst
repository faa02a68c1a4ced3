Design review
=============

The plan was reviewed before any circuit was designed, by working concrete
cases through it (headroom, range, stability and start-up at the worst corner,
the logic's sequences, the CPU time of the longest run). The findings below
were fixed in the plan. The last column names the test or run that covers each
one, or says plainly that none does yet and which part will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Acquisition steers the pumps unevenly, so va - vb is 56 to 380 mV at
       track entry and trips the LMS at once.
     - blocks calibration
     - A tie switch under 1 kohm joins the halves from bias through cancel.
     - Logic bench cases (bench logic): the halves stay tied from bias
       through cancel and open on entering track, and the DAC 30 % weak case
       calibrates with no range trip.
   * - R2
     - At integer and near-integer channels e_cp is tiny and mostly one sign,
       so the mean of s is near -1 and the LMS has no gradient.
     - misses suppression
     - Integer mode at a zero fraction; s[n] from an LFSR bit below one LSB.
     - ``make mash-check`` prints the mean of s at N.F = 18.75, 21.9, 24.0,
       21 and 21 + 2^-20 and fails a case whose mean of s passes its limit.
       The logic bench's case integer_channel_21 covers an integer channel,
       and it passed in the .ci/run of a2b5029.
   * - R3
     - e_cp as a running sum of y - alpha drifts with the dither, clips the
       code within milliseconds and ends cancellation.
     - misses jitter
     - e_cp from the second accumulator's residue; code saturated and the
       feedback state clamped.
     - ``make mash-check``: 2^22 cycles at N.F = 18.75, 21.9 and 24.0, with
       max abs(e_cp) below 1 and no clipped code.
   * - R4
     - A pedestal scaled by the LMS turns its gradient noise into 15 ps of
       in-band phase.
     - misses jitter
     - The pedestal has its own sources on iref_dac and the trim.
     - Bench dac prints the pedestal charge over vint = vmid +/- 0.4 V. The
       cancel bench's model case comes with the model part.
   * - R5
     - The LMS range cannot correct a DAC 30 % weak.
     - misses LMS settling
     - V-to-I gain 1.6 per volt clamped to 0.3 and 1.8; comparator at
       +/- 0.40 V with persistence and retries.
     - Bench lms_vtoi prints the gain (1.58 to 1.60 per volt) and clamps.
       Bench model prints lms_settle_us from DAC gains 0.7 and 1.3 with no
       range trip (rows lms_settling and lms_range_trips), and the logic
       bench's cases dac_30_percent_weak and dac_at_half calibrate and flag.
   * - R6
     - Separate pumps for the halves bias the LMS through the pedestal.
     - misses suppression
     - One shared pair of sources with two switch sets.
     - The loop bench's block step prints the charge into out_a and out_b
       for a 1.5 T_VCO pulse at each corner (169.91 and 169.84 fC at tt,
       0.04 %; 0.08 % at ss, 0.03 % at ff); bench charge_pump prints it for
       ten mismatch seeds at ss (0.037 % sigma).
   * - R7
     - Peaking exceeds 1.5 dB at ff.
     - misses peaking
     - C1 80 pF per half; K_VCO counted over 1024 cycles.
     - Bench model prints peaking_db for every band that reaches the channel
       range at the trim the logic computes, at tt, ss and ff (row peaking).
   * - R8
     - A one-sided band search keeps a band that cannot reach the channel.
     - blocks lock
     - Count the neighbour and keep the nearer band; acquire times out.
     - Logic bench cases band_edge_channel (the far neighbour is counted and kept)
       and unreachable_channel (acquire times out with
       search_timeout).
   * - R9
     - The transistor loop bench has no margin in CPU time or lock time.
     - blocks lock rows
     - 50 steps a VCO cycle, a 1 ns start with the filter preset within 2 mV,
       a 0.3 us slice timed first, the two-run form past 25 minutes.
     - The lock measure is run on the linear model at K_VCO of 150, 250 and
       400 MHz/V and at trimmed gains of 0.8, 1.0 and 1.2 (1.2 to 2.5 us,
       tests/test_linear_loop.py); the loop bench times a 0.3 us slice (it
       projects 428 to 648 minutes for the whole run), uses the two-run form
       and prints its CPU minutes (98 at tt, 90 at ss, 116 at ff in CI).
   * - R10
     - The 6-bit requantizer sets a suppression floor near 26 dB.
     - stretch margin
     - Budgeted in the jitter table; a finer DAC is later work.
     - Bench cancel prints requantizer_floor_db (26.5 dB) beside the
       suppression after LMS (row requantizer_floor).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Three flip-flops after the chain's output cannot make a 4 T_VCO window,
       and the window width then follows the modulus through the chain's
       delay.
     - misses jitter
     - The early edge is the first cell's VCO-timed modulus output; five
       VCO-clocked flip-flops open the window, drive div_pfd from the fourth
       and close the window on the fifth.
     - Rows dac_window_width (3.95 to 4.05 T_VCO), dac_window_lead (2.9 to
       3.05 T_VCO), divider_counts and divider_window_glitches of the
       project's configuration, bench divider, at moduli 17, 27 and 17/27
       alternating from 500 to 1300 MHz, every corner.
   * - S2
     - Near an integer channel the residue stays small for a millisecond, the
       LMS integrates its own offset out of range and is shut off.
     - misses suppression
     - Hold the LMS, tie the halves and mask range trips while a running mean
       of abs(e_cp) is low.
     - Logic bench case near_integer_channel_21 (LMS held, halves tied, near_integer
       set) and ``make mash-check`` at 21 + 2^-20.
   * - S3
     - Dividing the step-response difference by the step lets a model with
       twice the bandwidth pass.
     - hides model errors
     - Divide by the RMS of the transistor response less its final mean.
     - tests/test_measure.py, the factor-of-two case.
   * - S4
     - No circuit sets vmid +/- 0.15 V on the filter for the gain count.
     - breaks the trim
     - A preset block with taps at vmid and vmid +/- 0.15 V, switched onto
       both halves by the sequencer.
     - spice/preset_block.sp and bench preset (rows preset_settle_up,
       preset_settle_down, preset_settle_return, preset_off_leakage at every
       corner); the logic bench drives preset_sel through bias, search and
       gain.
   * - S5
     - Lock stays asserted with the output 1 % off its channel, because the
       monitor flags only beyond 12 counts.
     - reports a false lock
     - Also drop lock when the running divider-minus-reference count moves by
       more than two from its value at lock.
     - Logic bench case heating_drift: 1 % drift after lock drops lock
       through the count difference and the search runs again.
   * - S6
     - The LMS integrator is never reset, so a good calibration that starts
       from a rail is flagged as failed.
     - false calibration flag
     - A reset that discharges the integrator's capacitor to vmid.
     - Bench lms_integrator prints the reset time (60 to 220 ns over the
       corners, run outside signoff). The sequencer asserts it in bias, on
       leaving integer mode and before each retry; logic bench cases
       integrator_from_upper_rail, integrator_from_lower_rail,
       integer_channel_21 and dac_at_half.

Review of the first landed loop
-------------------------------

The landed loop was read as netlists, benches and waveforms, with short block
runs at ss and at the crossings and the linear loop model for the bench cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - Both steering nodes parked on vmid between pulses, so at ss the charge
       for a 1.5 T_VCO lead ran from 235 fC at 0.45 V to 3 fC at 1.35 V.
     - misses spur, jitter and suppression
     - spice/dump_follower.sp holds the dump node at the halves' common mode,
       for the pump's and the DAC's dump switches, which are now transmission
       gates.
     - Bench pump, row pump_charge_flat at every corner, on the schematic.
       Still missed (4 to 10 % at the ends of the window against 3 %) after
       three recorded attempts, so it stands in signoff/pending with its
       figures. Bench pump run on the extracted split_pump at tt, ss and ff
       (signoff sim at commit b189a33, where sign-off simulated the
       extraction) gives -5.9 to 9.0 %, still missed. Bench split of signoff/split_pump.toml covers the charge into
       each half of one locked cycle on the extraction (0.048 % A against B at
       tt, same commit).
   * - T2
     - The UP stack had no headroom at 1.35 V at ss, so UP ran 9 % below DN.
     - misses bandwidth and suppression
     - Narrower UP cascodes and a lower source VDS.
     - Bench pump, row pump_up_down (trim 16 and 31, 0.45 and 1.35 V), met at
       tt, ss and ff on the schematic. Not met at the crossings (down to -17 %
       at ff, 125 C, 1.71 V; Design notes, Pump and PFD). On the
       extraction the runs of bench pump at tt, ss and ff (signoff sim at
       commit b189a33) miss it, up to 8.3, 8.2 and 13.5 % at 0.45 V, so
       sign-off still simulates the schematic of split_pump until the drawn
       UP and DN wiring is mended (pending under layout).
   * - T3
     - Each sel change moved up to 3 fC between the halves at ss, which
       biases beta by about 8 %.
     - misses suppression margin
     - Antiphase select dummies.
     - Bench pump, row pump_sel_kick over 10 mismatch samples at ss, on the
       schematic. Still missed (-5.4 to 2.4 fC against 0.3 fC) after three
       recorded attempts, parking the pulse node on vdump among them, and in
       signoff/pending. On the extraction, signoff extract of split_pump gives
       the select lines' wiring to out_a and out_b, about 0.6 fC more on half A
       per rising sel. Bench pump at ss with nominal devices on the extraction
       (signoff sim at commit b189a33) gives -5.9 to 3.4 fC; its mismatch
       samples have not run on the extraction.
   * - T4
     - The ring bench fed the ring from an ideal 20 uA. With bias_gen at ff,
       125 C and 1.71 V band 0 started at 714 MHz.
     - misses the ring rows at a crossing
     - The ring bench takes its bias from bias_gen, and ib_ring comes from a
       threshold-referenced source that falls with temperature.
     - Bench ring, rows ring_fmin_over_temperature,
       ring_fmax_over_temperature and band_overlap_over_temperature at -40
       and 125 C at each corner.
   * - T5
     - Bias-line noise alone gave L(1 MHz) near -89 dBc/Hz against -93.
     - misses jitter
     - A 100 kHz low-pass on the ring's bias line inside ring_vco, bypassed
       for about 1 us by a one-shot from en.
     - Bench model prints the ring's share of jitter_ps (row jitter, in
       signoff/pending while it is missed).
   * - T6
     - The ten-cycle transistor checks gated nothing, and the sign figure
       passed a dead ring.
     - the two-run form shows nothing
     - The bench fails on a count error or a wrong correction, judged on the
       pair's difference.
     - Bench loop, rows loop_check_count_errors, loop_check_cycles,
       loop_check_control and loop_check_fall; tests/test_loop_analysis.py
       shows a dead ring, a reversed ring and swapped UP and DN failing
       measure.pair_check.
   * - T7
     - The count alignment was chosen freely, and a code one cycle late still
       locked inside the 150 ps band.
     - lock rows no longer show cancellation
     - The alignment comes from the slice, and the residual rms after lock
       gets a row.
     - Bench loop, rows loop_check_better_alignments and loop_residual;
       tests/test_loop_analysis.py shows a code one cycle late failing the
       residual row (66 ps against 0.03 ps in the linear model).
   * - T8
     - The settling run started on a frequency the transistor ring does not
       make (0.7 % slow at ss).
     - lock at ss rests on the fit
     - The fit is scaled to the core ring at the preset, measured in the
       transistor slice with the pump at trim 0, and runs 265 cycles.
     - Bench loop, row loop_ring_offset (at most 0.05 %).
   * - T9
     - power_mw was partly a constant and came from a run not in lock.
     - the power row is not what it claims
     - Core power from the ten-cycle runs, which start in lock, and the
       logic's share printed as a named estimate.
     - Bench loop prints power_core_mw, power_logic_estimate_mw and power_mw.
       The logic's share from the synthesized netlist comes with the flow.
   * - T10
     - The loop bench took 90 to 116 CPU minutes a corner.
     - CI time
     - One ngspice process a sweep, the nearest band tuned, only the
       standard cells each deck uses.
     - Bench loop prints cpu_by_run and cpu_minutes, row loop_cpu (at most
       65), met on the schematic with 36.3 to 43.8 in the .ci/run of ad0d979, where make
       signoff holds sign-off's processes to the cores.
   * - T11
     - Yosys read_verilog stops at the return statement in the LFSR
       function.
     - blocks the flow rows
     - Read the RTL with read_slang.
     - ``make logic-synth`` reads it with read_slang. The flow bench is not
       built yet.

Lesser findings. lms_vtoi's resistor stays at 43.75 kohm, because bench
lms_vtoi measures 1.58 to 1.60 per volt with it (body effect multiplies the
resistor by 1.15) and 1.43 per volt with 50.4 kohm. The ring now draws 8 uA
while off at ff, 125 C (118 uA before). The three size comments are mended.
The divider bench with the core's loads is bench/divider_loaded.sp, which has
not yet run to the end (signoff/pending, divider_core_load).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - The ten-cycle sign rule read from an assumed lock phase fails a
       working loop.
     - false failure
     - Judge the pair by its difference.
     - measure.pair_check in bench loop and tests/test_loop_analysis.py.
   * - U2
     - The 45 CPU-minute cap could not hold the planned runs.
     - CI time
     - At most 65 CPU minutes a corner, each run's CPU printed.
     - Bench loop prints cpu_by_run; .ci/run prints its CPU and wall minutes.
       Row loop_cpu holds the aim (schematic, .ci/run of ad0d979).
   * - U3
     - A free-running monitor window can hold gain-state counts and drop a
       fresh lock.
     - holding lock
     - The monitor window restarts at lock and at every state change.
     - Bench logic, the sweep of all 1024 window phases at lock (lock held at
       every phase).
   * - U4
     - A channel locked cold loses lock as the chip heats.
     - holding lock in use
     - A band's frequency at fixed control must move less than 5 % from -40
       to 125 C.
     - Bench ring, row ring_drift, and bench model, rows drift_lock_held,
       drift_gain_min and drift_gain_max. Still missed (the ring moves up to
       15 %), in signoff/pending.
   * - U5
     - The example planted DAC fault is absorbed by the LMS.
     - the fault would not be caught
     - Plant a 16-weight cell of 20 units.
     - tests/faults/dac_sixteen_cell_twenty_units.patch, planted by sign-off
       on row suppression_without_mismatch (the model predicts 10.0 dB
       against 15, and a patched copy gave 9.76 dB under signoff sim at ss on
       8bbb5b6).

Review of the second landing
----------------------------

The landing with the logic, the model, the drawn split pump and the flow was
read as netlists, benches, model code and waveforms, with pump runs on the
extraction, .noise and gate-offset runs of the ring, the model on the seed
paper's loop, KLU against SPARSE side by side, and logic cases in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The PFD's reset overlap, about 150 ps with no delay, dies in 13 to
       23 fF of drawn wiring, so the extracted pump has a dead zone.
     - blocks pump_up_down on the layout
     - A delay of inverters in the reset, wider splitter and pass gate, a
       stronger PFD buffer, splitter and drivers beside the switches.
     - Not yet. The redrawn split pump will bring the pump bench row
       reset_overlap_ps and pump_up_down on the extraction.
   * - V2
     - Charge against voltage comes from the steering node meeting a half
       0.1 to 0.26 V away, since the one follower tracks the halves' mean.
     - blocks pump_charge_flat
     - A follower for each half, idle cascode gates to the rail.
     - Not yet (the redrawn split pump, row pump_charge_flat on the
       extraction).
   * - V3
     - Select gates in the charge path move 20 to 50 fC, so the sel kick is
       -5.9 to +3.4 fC at ss on the extraction.
     - blocks pump_sel_kick
     - A pulse and dump switch set for each half, sel changed while parked.
     - Not yet (the redrawn split pump, row pump_sel_kick over 10 samples on
       the extraction).
   * - V4
     - The schematic was tuned against loads the drawing does not have.
     - every race in the pump
     - Tune against the extraction and simulate it in every bench.
     - Not yet (the schematic-against-extraction table once every bench runs
       the extraction).
   * - V5
     - The ring's noise estimate reads a latch at its unstable midpoint and
       leaves out the nbias mirror, and corrected it still misses.
     - blocks jitter
     - A lightly starved ring on quiet lines, about four times the current,
       noise taken per device.
     - The estimate is mended, the ring is not yet redesigned. The model
       bench now takes each stage transistor's flicker from its measured
       gate-offset sensitivity, white noise from .noise at 16 held instants
       weighted by the impulse sensitivity, and the pbias and nbias lines
       through their measured sensitivities in one .noise. In the .ci/run of
       746fdcc the old ring gives 23.3 ps at tt (lines 20.9, control legs
       2.8, stage devices 10.0 ps), L(1 MHz) -85.5 dBc/Hz and 24.0 ps in
       all, so jitter stays pending for the quiet ring.
   * - V6
     - One temperature slope cannot hold every band.
     - blocks ring_drift
     - A band-dependent slope and saturated starvers.
     - Not yet (the quiet ring, rows ring_drift and drift_gain_min).
   * - V7
     - Sign-off could not hold the loop in CI's time, so the loop's rows
       stood outside it.
     - lock rows unjudged
     - KLU on every transient deck, the loop's rows first, a ring fit from
       short runs started at their own operating points, the check pair and
       the settling run side by side, 160 settling cycles, one worker a
       cancel sample and a cheaper sample surface.
     - The loop bench whole at tt, ss and ff in signoff run (rows lock,
       lock_typical, power, model_agreement and the loop's own rows), with
       its CPU and wall minutes a corner and the CI's printed. In the .ci/run
       of a2b5029 it took 86 to 104 CPU and 48 to 52 wall minutes a corner,
       every loop row but loop_cpu was met, and the whole run took 76.6 wall
       and 581.2 CPU minutes.
   * - V8
     - The settling run starts off its preset, since the PFD is released
       after a DAC window that sinks a pedestal into one half.
     - blocks model_agreement
     - Release the PFD before the first window, the step as a reference
       phase jump, the halves checked against the preset, I_P from the slope
       between two leads, the table from one probe round.
     - Bench loop, step_agreement_pct at every corner, and its check that the
       halves' C1 nodes sit within 1 mV of the preset in common mode before
       the first comparison. Under signoff sim on ee65c05 the start read
       -0.05 (tt), -0.12 (ss) and -0.05 (ff) mV, the loop locked at 1.813,
       1.906 and 1.719 us, and step_agreement_pct read 14.86, 13.26 and
       12.43 %, met (Design notes, Settling run start).
   * - V9
     - The bandwidth rows use a trim the logic would not compute.
     - may flip loop_bandwidth at ff
     - The logic's trim at the real taps over channels 600 to 800 MHz.
     - The model bench judges 600 to 800 MHz in 5 MHz steps, each channel
       in the band the logic's golden search keeps and trimmed by its golden
       rule from counts at the preset taps, with K_VCO and I_P at its lock
       voltage (rows loop_bandwidth, peaking and band_search_unreachable).
       In the .ci/run of 746fdcc tt and ss hold 1.872 to 2.128 MHz, ff
       misses at 600 and 605 MHz (1.475 and 1.496 MHz), peaking is at most
       1.16 dB and no channel is placed out of reach.
   * - V10
     - The suppression model counts only each cycle's own charge.
     - suppression is an upper bound
     - The previous cycle's charge in the surface, and the settling run's
       residual predicted.
     - Not yet (the quiet ring, a loop bench row on predicted against
       measured residual).
   * - V11
     - Typed typical values feed the cancel and spur benches at other
       corners.
     - margin
     - Trim, K_VCO, filter and vmid from the corner's own runs.
     - Not yet.
   * - V12
     - The logic bench cannot see the monitor's threshold.
     - monitor rows prove less
     - Boundary cases, the channel sweep, the off-by-one as a planted fault.
     - The logic bench's boundary cases run the monitor and its Gray edge
       counter alone in Icarus at 1011, 1012, 1036 and 1037 divider edges in
       1024 reference cycles: "monitor window of 1011 divider edges is
       flagged", "monitor window of 1012 divider edges is not flagged",
       "monitor window of 1036 divider edges is not flagged" and "monitor
       window of 1037 divider edges is flagged". The planted fault
       tests/faults/monitor_threshold_inclusive.patch, which flags at
       exactly 12 off, must fail the logic bench through them. The bench's
       band search covers 600 to 800 MHz in 2 MHz steps on the nominal and
       slow tables. In the .ci/run of a2b5029 all four cases passed and the
       fault was caught with 2 failures.
   * - V13
     - make gate-level fails on a legitimate one-count difference.
     - a real difference could hide
     - Verdicts exact, event cycles after a divider count within 8 cycles.
     - ``make gate-level`` runs the logic bench's cases on the routed
       netlist and on the RTL and compares each case's verdict and check
       names exactly, and the reference cycle of each event that follows a
       divider count within plus or minus 8 cycles. On the routed netlist of
       e45330b all 17 tests pass with 0 differences. The heating case's lock
       fall comes at 4715 on the gates and 4720 on the RTL, inside the
       tolerance. tests/test_gate_level_compare.py holds a 9-cycle shift,
       a shifted value and a changed verdict, each of which fails.
   * - V14
     - OVERRIDE's trim resets to 0, and cancel_enable low leaves the LMS
       running.
     - reliability in use
     - Trim resets to 16 and is clamped, the LMS held with cancel off.
     - Two logic bench cases. override_trim_reset_and_clamp checks that
       OVERRIDE's trim reads 16 after reset and locks on it, and that a
       written 0 reads back and acts as 1. cancel_enable_low checks that
       with cancel_enable low the loop still locks while the LMS stays held,
       the halves stay tied in every state and the integrator stays at
       vmid. Both passed in the .ci/run of a2b5029.
   * - V15
     - The layout script carries a device generator and a router.
     - against a short script
     - Explicit placement and wires for this block alone.
     - Not yet (the redrawn split pump).

Lesser findings. The model's own split of the ring's jitter at tt gives its
nodes 30.4 ps and its bias line 18.1 ps, so the bias line does not set most of
it, and the README no longer says so. Reading the kit's standard cells takes
0.04 s, not the 20 s an early design note gave. The extraction's 6 dB lower
spur comes from the overlap pulses it loses (V1), not from the layout. The
flow bounds the Gray bus and the configuration word with set_max_delay
(Design notes, Logic and flow), and loop_logic.sv's header is cut to its
purpose. ring_vco.sp still states 20 MHz per uA where 11.3 is measured, and
Surface.charge indexes its table by code + 32 behind a check of the code's
range.

Review of the plan revised for the second landing
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - The loop bench and CI caps could not hold as planned (97 to 107 CPU
       and 55 to 61 wall minutes a loop corner).
     - the loop could not come back
     - The fit split by band, the check pair started once the preset is
       known, 110 CPU and 45 wall minutes a loop corner, cheaper cancel
       samples checked against the whole surface at two samples.
     - The loop bench's CPU and wall minutes a corner (86 to 104 CPU, met,
       and 48 to 52 wall, over the 45, in the .ci/run of a2b5029), the CI's
       CPU and wall minutes (76.6 wall and 581.2 CPU in that run, within the
       100-minute aim), and ``make cancel-compare``, whose two halves gave
       22.97 and 22.96 dB on the sample set against 22.77 and 23.12 dB on the
       whole surface at ss samples 1 and 2 (e484147).
   * - W2
     - A follower switched between the halves brings the sel kick back.
     - blocks pump_sel_kick
     - Two followers, each always on its own half.
     - Not yet (the redrawn split pump).
   * - W3
     - Band switching kicks the quiet lines for 20 us.
     - loses bandwidth margin
     - Band fingers steered at their drains, the bypass held closed through
       gain.
     - Not yet (the quiet ring, a ring row on settling after a band change).
   * - W4
     - K_VCO's shape leaves the trimmed gain outside its window.
     - blocks loop_bandwidth
     - A linear V-to-I into the control starvers.
     - Not yet (the quiet ring, a ring row on local K_VCO against the
       secant).
   * - W5
     - Saturated L = 1 starvers on both sides leave no headroom at ss, cold
       and 1.71 V.
     - blocks ring_fmax at a crossing
     - 150 mV margin on the PMOS starvers, 50 mV on the NMOS.
     - Not yet (the quiet ring's bench prints each starver's margin).
