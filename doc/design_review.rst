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
     - Not covered yet. The tie switch is built (bench tie_switch); the
       logic bench with the sequencer comes with the logic part.
   * - R2
     - At integer and near-integer channels e_cp is tiny and mostly one sign,
       so the mean of s is near -1 and the LMS has no gradient.
     - misses suppression
     - Integer mode at a zero fraction; s[n] from an LFSR bit below one LSB.
     - ``make mash-check`` prints the mean of s at N.F = 18.75, 21.9, 24.0,
       21 and 21 + 2^-20 (results in doc/design_notes.rst). The logic bench
       case at an integer channel comes with the logic part.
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
     - Bench lms_vtoi prints the gain and clamps. The model's settling rows
       and the logic bench cases come with the model and logic parts.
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
     - Not covered yet. The model part computes peaking from the real network
       at every band and corner.
   * - R8
     - A one-sided band search keeps a band that cannot reach the channel.
     - blocks lock
     - Count the neighbour and keep the nearer band; acquire times out.
     - Not covered yet. It comes with the sequencer in the logic part.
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
     - Not covered yet. The cancel bench prints the floor with the model part.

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
     - Not covered yet. It comes with the sequencer; ``make mash-check``
       already runs the near-integer channel.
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
     - Not covered yet. It comes with the sequencer.
   * - S5
     - Lock stays asserted with the output 1 % off its channel, because the
       monitor flags only beyond 12 counts.
     - reports a false lock
     - Also drop lock when the running divider-minus-reference count moves by
       more than two from its value at lock.
     - Not covered yet. It comes with lock detection in the logic part.
   * - S6
     - The LMS integrator is never reset, so a good calibration that starts
       from a rail is flagged as failed.
     - false calibration flag
     - A reset that discharges the integrator's capacitor to vmid.
     - Bench lms_integrator prints the reset time (60 to 220 ns over the
       corners, run outside signoff). Asserting it in bias, on leaving integer
       mode and before each retry comes with the sequencer.
