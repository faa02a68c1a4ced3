Design notes
============

Each failure met while building the loop is kept here, with its cause and its
fix. Figures are from the schematic and name the bench and corner that gave
them.

Kit facts
---------

**Resistor sheet value.** We first sized res_high_po_0p35 at 2 kohm per square.
The ring bench came out five times too fast and the pump's reference four times
too strong. The kit's model gives about 1 kohm per um of length plus about
0.9 kohm of heads at w = 0.35 (about 350 ohm per square), so every resistor was
re-sized from a measured R against length.

**Device multipliers.** ``mult`` on a kit FET scales only its mismatch, not its
current, and a device with ``nf`` above one is binned by its total width but
evaluated per finger, which stopped ngspice with "Dsub negative" at W = 4,
L = 1, nf = 4. Every block uses unit devices with ``m=N mult=N``.

**A bad bin at ss.** A PMOS of W/L 0.42/20 in the bias start-up stopped ngspice
with "Pclm is not positive" at ss. Three stacked 0.42/8 devices replaced it.

Bias and references
-------------------

**Start-up leg never released.** The first sense device of bias_gen was weaker
than the start-up pull-up, so the kick device kept injecting current and set
the core current itself (ib_ring 12 uA instead of 20 uA). A stronger sense
device and a weaker pull-up fixed it; the kick current is now below 1 fA
(bench bias_gen, all corners).

**Output leakage with the bias off.** The lvt output mirrors leaked 52 nA at ff
and 125 C. Standard-threshold output switches of L = 0.5 bring it to 0.2 nA.

**No headroom for the V/R reference.** Forcing vdd/6 across R through an NMOS
follower needs a gate above what the amplifier can reach. The reference now
holds vmid_ref across 36 kohm through a PMOS pass device with a Miller
capacitor, followed by a degenerated NMOS mirror.

Pump and PFD
------------

**Pump current 5.5 % low.** The reference diode sat at 1.1 V drain-source while
the pump sources sat at 0.2 V. The diode now has the same cascode as the
sources, and the error is below 0.1 % (bench charge_pump, tt).

**A and B charge mismatch of 0.49 % sigma at ss.** With one switch set per half,
the delay mismatch of the small switch drivers set the charge difference. One
pulse switch now serves both halves and a static transmission gate picks the
half, which gives 0.037 % sigma over ten mismatch seeds at ss.

**Charge moved on every change of sel.** The complementary select signals were
15 ps apart, so 15 to 20 fC went from B to A on each change. Matched drive paths
and a cross-coupled pair bring it to 0.2 fC at tt, but up to 3 fC remains at ss.
We estimate it as about 1 % of beta in the LMS; the model will check this.

**PFD slipped a cycle with mismatch.** The dynamic TSPC nodes start in a random
state, and with rst_n tied high seven of ten seeds ran one cycle slipped. rst_n
must be low at power-up, and every bench now holds it low first.

**Reset pulse of 273 ps.** Taking reset from the buffered outputs through two
inverters was too slow. Taking it from the state nodes through a NAND gives
156 ps at tt.

Cancellation DAC
----------------

**Pedestal and bank gains that followed the output voltage.** Window switches at
the outputs swung about 100 fF between vmid and the output, so the pedestal
moved -21 % and +24 % at 0.45 and 1.35 V and the two banks differed by 19 %. All
sources now sum on one low-voltage node with one cascode that never turns off,
and only its drain is switched.

**History in the charge.** Switching below per-half cascodes let an idle
cascode's source float up, so the pedestal read 217 fC on A and 191 fC on B. The
single always-on cascode fixed it.

**Disabled source bits.** A disabled bit's drain drifted near vdd, and enabling
it dumped about 100 fC into the sum node before the window. Disabled bits now
park on a spill node held near the sum node's voltage.

**Open.** The pedestal still moves about 12 % between outputs at 0.45 and
1.35 V (only the static phase moves), the sink and source banks differ by 1 %
at tt and 3 to 4 % at ss and -40 C, and code -32 needs bias_dac under 1.4 of
nominal because the summed current must stay a sink.

Filter, LMS and comparator
--------------------------

**Tie switch at ss and -40 C.** Standard-threshold pass devices reached
10.7 kohm at 0.9 V. lvt devices at L = 0.35 give 0.41 kohm there.

**Integrator reset at ss and -40 C.** 10.8 mV remained after 2 us through
standard-threshold switches near vmid. lvt switches fixed it (60 to 220 ns).

**Integrator gain 10 % low.** The folding sources had 0.15 V across them and
took 16 % of the signal current. A larger drop and wider devices fixed it.

**Comparator chatter at ff.** Switch kicks moved the reference gates by 15 mV.
A 1 pF MIM on each reference node cured it.

**Open.** The integrator's offset is up to 6 mV with mismatch, and K_I moves
-24 % and +29 % over the corners with the fixed bias. The comparator thresholds
scale with the supply (plus or minus 0.39 V at 1.71 V, 0.43 V at 1.89 V).

Ring and divider
----------------

**Twice the minimum length was too slow.** With L = 0.3 inverters, band 7
reached only 543 MHz at ss. Minimum-length inverters with L = 0.5 starving
devices reach the range at every corner with 5 to 8 % of margin at the worst
crossings.

**The ring draws current while off.** The start state joins two nodes of stage
0 through its shared rails, which costs about 65 uA with ring_en low. Separate
starving devices halve the frequency, so the shared rails stay for now.

**The ring has a latched common-mode state.** Four pseudo-differential stages
have an even number of inversions in the common mode. A rising ring_en starts
the ring from a known state, so the core has a ring enable of its own and the
loop decks start the ring with it.

Logic and co-simulation
-----------------------

**One d_cosim instance a run.** A behavioural divider in Verilog beside the
logic crashed ngspice (two d_cosim instances). The behavioural divider is built
from XSPICE gates instead.

**Logic that never left reset.** With rst_n low from time zero and no divider
edge before its release, the logic's registers stayed unknown. The loop decks now
give rst_n a falling edge after the start.

**Start-up edges of the divider.** The chain leaves the operating point in an
arbitrary state and puts out two or three short cycles in its first 12 ns, and
the logic's reset values (band 0, trim 0, modulus 16) hold until its first
div_clk. A bench that predicted the first comparison from the ring alone placed
the reference several nanoseconds off. The loop bench now runs a short slice of
the settling deck with the PFD held in reset, takes the third divider edge as the
first comparison, and places the reference grid from it and from the e_cp that
the logic's trace gives for that edge. The DAC window of the cycle before the
PFD is released still sinks a pedestal from one half. It lands on C2 and shows
as a ripple of about 35 mV on that half's control voltage, which decays through
R and R3 in some 20 ns. An earlier version of this note gave 2 mV, the pedestal
spread over C1, which is where the charge ends up but not what the ring sees
at first.

**Ripple read as droop.** A first version of that slice also preset each half
by the voltage it had lost by the comparison, read 4 ns after the last window.
It read 52 mV on half A, because va and vb still carried the window's ripple
through R3 and C3, and the run then started far off its frequency. The preset is
now the lock voltage itself.

Closed loop
-----------

**CPU time of the transistor loop.** The kit's BSIM4 devices cost about 3 us a
device evaluation with five Newton iterations a time point, so the 23 output
buffers of the logic alone cost 2 ms a point, and the whole loop at 50 points a
VCO cycle would take over an hour a corner. The loop bench therefore times a
0.3 us slice and uses the two-run form of the plan past 25 minutes.

**No operating point for the whole transistor deck.** With the ring, the
divider chain and the co-simulated logic all on transistors, gmin and source
stepping both failed at every corner and ngspice fell back to its transient
operating point. That fallback drops the .ic presets, so the ten-cycle runs
started with the filter at 0.13 V at tt and pumped up instead of starting in
lock. The XSPICE iteration with the logic's outputs also ran the failing
operating point again, twice at tt and six or seven times at ss and ff in CI.
Decks with parts taken out showed no single culprit. The divider chain alone
failed the same way, the core without ring and divider failed too, and the core
with the ring but no divider converged. A shunt of 1 Gohm from every node to
ground (``.option rshunt=1e9``) lets the operating point converge in one round
with the presets held, by dynamic gmin stepping at tt and ss and by source
stepping at ff, in op-only runs of the check deck at each corner. A shunt of
10 Gohm still failed at ss. The shunt draws about 1 nA from each filter node,
which moves both halves alike by about 0.03 mV/us. The loop decks carry it, and
the loop bench now stops a loop run as soon as its output shows the transient
fallback.

**A round count that stopped the wrong decks.** A first guard stopped any run
whose output showed more than three transient operating points. The ring decks
of the block step run one transient for each of five control voltages, each
with its own operating point, so the guard stopped them at every corner and the
loop bench failed in CI before its loop runs. The guard now looks only at loop
decks, which run one transient, and stops them at the first fallback.

**Transistor checks timed from the behavioural divider.** The ten-cycle
transistor runs first took their comparison edge from the settling slice. The
transistor divider leaves its operating point in another state and puts out its
first edge at 8.7 ns instead of 29.3 ns, so its third edge came 8 ns before
the reference. The PFD pumped down for 8 ns, va fell by 180 mV, and the counts
then read 4 of 9 cycles off at tt and ff because the ring ran 3 to 6 % slow.
The bench now runs a 130 ns slice of the transistor deck as well, with the PFD
held in reset, and times the transistor runs from it.

**A start-up div_clk that shifted e_cp by one line.** With their own slice the
checks counted every cycle right, but they started about 1.6 ns off the phase
that the bench meant to give them. The transistor divider leaves its operating
point with div_pfd high and puts out a div_clk at 5.5 ns with no divider edge
before it, so the logic writes one more trace line before the comparison than
with the behavioural divider, and the bench took e_cp from the wrong line
(-0.9 instead of 0.2, 1.1 VCO periods apart). The slices now save div_clk, and
the bench takes the line written at the div_clk that follows the divider edge
two before the comparison.

**Co-simulation time reversal at ss.** Both transistor checks at ss printed
"time reversal" from the Icarus shim at 1.13 ns, where the logic's reset falls,
and the bench stopped on the word Error although the runs went on to their end.
d_cosim cannot take the logic back when ngspice rejects a time step, so the
logic had run 6.7 ps ahead of ngspice. The logic then takes a divider edge at
most that late, against nanoseconds between div_clk and the next DAC window.
The bench now reads each report, prints the largest skew as cosim_skew_ps and
fails a run whose logic ran more than 20 ps ahead or whose report it cannot
parse.

**Swapping blocks into the behavioural loop.** Each block group was swapped for
its transistors alone in the behavioural loop at tt, in runs side by side
(``bench/loop_swap.py GROUP``, 224 reference cycles, N.F = 21.9, schematic).
The first six rows ran with an earlier start-up, in which the logic and the
PFD left reset together at 10 ns and the behavioural divider took its modulus
at once with the code undelayed. The divider row and the behavioural row ran
with the final start-up, the divider row with the comparison's trace line taken
from div_clk as in the loop bench.

.. list-table::
   :header-rows: 1

   * - on transistors
     - lock_us
     - phase error rms after lock, ps
     - count errors
   * - bias_gen, ref_buffer, ref_input_buffer
     - 1.875
     - 2.96
     - 0 of 224
   * - pfd, charge_pump
     - 2.156
     - 2.43
     - 0 of 224
   * - dac, lms_vtoi
     - 2.062
     - 2.55
     - 0 of 224
   * - loop_filter_half, tie_switch
     - 1.969
     - 2.73
     - 0 of 224
   * - lms_integrator, window_comparator
     - 1.906
     - 2.58
     - 0 of 224
   * - ring_vco, output_buffer (band 2 at 0.923 V)
     - 1.781
     - 5.10
     - 0 of 224
   * - div23_cell, retimer (final start-up, 0.97 ns start)
     - 1.562
     - 3.23
     - 0 of 224
   * - none (behavioural loop, final start-up, 2.1 ns start)
     - 2.219
     - 2.92
     - 0 of 224

The rms column is the phase error less e_cp T_VCO over the last 64 cycles of a
noiseless run. It shows how well the code meets its comparison, not random
jitter.

**Loop bench at the three corners (CI, schematic).** The loop bench now gives
lock_us at every corner, and the row lock is met. The figures below come from
one whole CI run on a clean clone. The rms column is taken over the last 64
cycles of the noiseless settling run.

.. list-table::
   :header-rows: 1

   * - corner
     - band, trim
     - lock_us
     - start error, ps
     - rms after lock, ps
     - count errors, ten-cycle runs
     - power_mw
   * - tt
     - 2, 13
     - 1.250
     - 939
     - 2.64
     - 0 of 9, both
     - 6.31
   * - ss
     - 2, 17
     - 1.219
     - 826
     - 1.75
     - 0 of 9, both
     - 6.06
   * - ff
     - 1, 10
     - 1.344
     - 1076
     - 2.66
     - 0 of 9, both
     - 6.63

lock_us at tt reads 1.25 us against 1.19 us in the CI run before. The settling
deck changed only by the 1 Gohm shunt and the saved div_clk, and we have not
traced which of the two moved the tail of the settling.

**Open: the ten-cycle runs start away from the transistor loop's lock point.**
Two things put them there, and neither is understood yet. At the preset the
transistor ring ran slow by up to 0.7 % at ss (up to 0.2 % at tt and ff), read from
the divider counts of the first cycles. The block step reads the lock voltage
by interpolating five control voltages 0.15 V apart, which we suspect first.
Over the ten cycles the transistor loop also settles with the reference 550 ps
(tt), 400 ps (ff) and about 150 ps (ss, not yet settled) less ahead than the
settling run, whose ring and divider are behavioural. A smaller lead shortens
the pump pulse at one end of the e_cp range, where the plan wants it to stay
inside the pump's linear region, so the whole transistor run (``make loop-full``) and the spur and jitter benches
have to show where the transistor loop really settles.

Preset, divider load and crossings
----------------------------------

**How the preset block works.** Each filter half has its own two-stage amplifier that forces
the half's ``in`` node to the tap that preset_sel picks (0 for vmid, 1 for vmid + 0.15 V, 2 for
vmid - 0.15 V). The output switch sits inside the loop, since the amplifier senses the half at
its input gate. The taps come from twelve equal res_high_po units between the supply rails with
the middle tied to vmid, so the 0.3 V span follows vdd as I_P R does and the gain count's trim
holds the loop gain over supply. With preset_en low a second input pair turns each amplifier
into a follower of its half. It holds the switch's far side and its well at the half's voltage,
so the open switch has almost nothing across its junctions. The switch is a low-threshold NMOS
in an isolated p-well over deep n-well, with the well on that guard node, which the layout must
provide. The block adds 51 to 56 fF to each half's C2 node while off (bench preset, schematic).

The C1 top cannot follow a step within 16 cycles, because it charges through R with
R C1 = 1.18 us. At 500 ns it still lags by 90 to 200 mV (sense_lag figures of bench preset).
The ring sees va and vb, which hold the tap, and the amplifier carries the C1 current meanwhile.

.. list-table:: Bench preset, schematic, signoff sim at each corner
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - settling after 16 cycles, vmid to +0.15 V
     - 0.051 mV
     - 0.068 mV
     - 0.014 mV
     - 0.5 mV
   * - settling after 16 cycles, +0.15 V to -0.15 V
     - 0.026 mV
     - 0.013 mV
     - 0.028 mV
     - 0.5 mV
   * - settling after 16 cycles, -0.15 V to vmid
     - 0.013 mV
     - 0.006 mV
     - 0.005 mV
     - 0.5 mV
   * - leakage into a half while off, worst of 0.45, 0.9, 1.35 V
     - 0.0009 pA
     - 0.28 pA
     - 0.0005 pA
     - 1 pA
   * - taps from vmid
     - +0.149, -0.150 V
     - +0.141, -0.142 V
     - +0.156, -0.157 V
     -

**First cut settled 1.5 mV off.** On the step from +0.15 V to -0.15 V the halves were still
1.5 mV away from their final value after 16 cycles (tt). A 3 kohm PMOS output switch sat in the
loop's output impedance, and the loop gain at the C1 current's 135 kHz was only about 20. The
tap node also took 2 us to recover from the charge that the input pairs' gates took from a
string of 15 kohm units. A smaller Miller capacitor, a wider switch and 5 kohm units brought it
to 0.34 mV.

**Taps 9 mV off centre.** The string's enable switches dropped 25 and 12 mV, so the taps sat
about 9 mV below vmid. Wider switches and the middle of the string tied to vmid centre them
on vmid within 0.6 mV at every corner.

**Leakage of 5.2 pA at ss with the half at 1.35 V.** The follower's NMOS pair had no drain room
under standard-threshold PMOS loads at 1.71 V, so the guard node stopped following the half
and the switch's drain junction saw the whole difference. Low-threshold loads fixed it at the
corners.

**Crossings broke the PMOS switch both ways.** A low-threshold PMOS switch leaked 14 pA at ff,
125 C and 1.71 V with the half at 1.35 V, where its gate is only 0.36 V above its source and
0.37 mV of follower error drove 14 pA through it. A standard PMOS was too weak for the low tap
at ss and -40 C (2.2 mV of settling error). The NMOS switch in its own well has at least 1.35 V
of gate drive off and 0.7 V on. It then leaked 1.9 pA with the half at 0.45 V, where the
follower's pair left its tail 50 mV of drain room and the guard node lagged by 1.5 mV. A pair of
16 times the W/L, a switch with one small inner drain and a 1 pF Miller capacitor give the
figures above and the crossing rows below.

**ngspice hides sub-pA currents.** With the default abstol and the halves held through 1 mohm,
the first leakage runs resolved currents only in steps of about 0.06 pA. The bench holds the
halves through 1 ohm and lowers gmin to 1e-15 and abstol to 1e-16, for the off run only.

**lms_vtoi's resistor stays at 43.75 kohm.** The plan's 50.4 kohm is 62.5 kohm (1.6 per volt of
10 uA) less both input devices' 1/gm, but the body effect multiplies the resistor by 1.15 in the
pair's transconductance (gmbs/gm of 0.155 at tt). With 50.4 kohm the bench measured 1.43 per
volt. The resistor keeps its value and its comment now says why. The bench now takes iref_vtoi
and vmid from ref_buffer and bias_gen.

.. list-table:: Bench lms_vtoi, schematic, run through bench/run_deck.py
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - gain, per volt of the corner's own nominal current
     - 1.604
     - 1.586
     - 1.584
   * - low clamp, of nominal
     - 0.301
     - 0.304
     - 0.300
   * - high clamp, of nominal
     - 1.783
     - 1.776
     - 1.783

**Divider bench loaded as in the core.** The chain now runs from the ring's ph0 through the
core's clock buffer (spice/divider_chain.sp), with the PFD held in reset on div_pfd, the DAC at
code 0 on dac_window and a kit clock buffer on div_clk. Bias comes from bias_gen and ref_buffer
and the modulus bits from kit buffers. The ring runs at band 0 with 0.45 V, band 3 with 0.9 V
and band 7 with its control at vdd, so the bench covers the ring's own range at each corner in
place of the earlier 500 to 1300 MHz pulse source. A shunt of 1 Gohm on every node lets the
operating point converge by dynamic gmin stepping, where gmin and source stepping failed before.
The bench now costs about an hour of CPU a corner, far more than the earlier one.

.. list-table:: Bench divider, ss, schematic, the runs finished by the end of this work
   :header-rows: 1

   * - ring
     - moduli
     - count errors
     - window width
     - window lead
   * - band 0 at 0.45 V, 497 MHz
     - 17
     - 0
     - 4.010 to 4.011 T_VCO
     - 2.977 to 2.979 T_VCO
   * - band 0 at 0.45 V, 497 MHz
     - 17 and 27 alternating
     - 0
     - 4.011 to 4.012 T_VCO
     - 2.978 to 2.979 T_VCO

These runs, and a tt run that was stopped after 66 CPU minutes, had all three ring cases at
band 0 and 0.45 V. The case test compared strings with ngspice's ``if``, which compares numbers
only, so it never held. The bench now picks its cases by band number, and this corrected
version has not been run at any corner yet. ff and the divider's crossings were not run.

**Crossings.** We ran each block's bench once at four crossings of the specification's ranges
with ``bench/crossings.py`` (schematic, outside CI): ss at 1.71 V and -40 C with the ss corner's
passives, ff at 1.71 V and 125 C with the ff corner's passives, and each process with the
passives at the other extreme. Every block kept working there. The lms_vtoi gain reads 9 % high
at ss and -40 C, which the LMS model must take from this bench. The tie switch leaks 3 nA at ff
and 125 C with the full 0.9 V across it, against 0.05 nA with equal sides. The
preset block's rows are from its final version. The divider's crossings were not run, as the
divider section above says.

.. list-table::
   :header-rows: 1

   * - block
     - case
     - figure
     - result
   * - pfd
     - ss, 1.71 V, -40 C
     - reset pulse 192 ps, dead zone 1 ps, gain at 10 ps 1.08
     - works, both outputs pulse
   * - pfd
     - ff, 1.71 V, 125 C
     - reset pulse 153 ps, dead zone 1 ps, gain at 10 ps 1.09
     - works, both outputs pulse
   * - pfd
     - ss, 1.71 V, 125 C, R and C low
     - reset pulse 222 ps, dead zone 1 ps, gain at 10 ps 1.06
     - works, both outputs pulse
   * - pfd
     - ff, 1.89 V, -40 C, R and C high
     - reset pulse 114 ps, dead zone 1 ps, gain at 10 ps 1.08
     - works, both outputs pulse
   * - ref_buffer
     - ss, 1.71 V, -40 C
     - vmid -1.6 mV from vdd/2, I R / vdd 0.984 of tt, vmid settles in 0.69 us
     - works
   * - ref_buffer
     - ff, 1.71 V, 125 C
     - vmid +7.8 mV from vdd/2, I R / vdd 1.004 of tt, vmid settles in 0.87 us
     - works
   * - ref_buffer
     - ss, 1.71 V, 125 C, R and C low
     - vmid +1.3 mV from vdd/2, I R / vdd 0.998 of tt, vmid settles in 0.89 us
     - works
   * - ref_buffer
     - ff, 1.89 V, -40 C, R and C high
     - vmid +2.7 mV from vdd/2, I R / vdd 1.005 of tt, vmid settles in 1.96 us
     - works
   * - ref_input_buffer
     - ss, 1.71 V, -40 C
     - delay 328 ps, duty 50.1 %, hysteresis 560 mV
     - works
   * - ref_input_buffer
     - ff, 1.71 V, 125 C
     - delay 253 ps, duty 50.0 %, hysteresis 309 mV
     - works
   * - ref_input_buffer
     - ss, 1.71 V, 125 C, R and C low
     - delay 299 ps, duty 50.0 %, hysteresis 353 mV
     - works
   * - ref_input_buffer
     - ff, 1.89 V, -40 C, R and C high
     - delay 245 ps, duty 50.1 %, hysteresis 451 mV
     - works
   * - lms_integrator
     - ss, 1.71 V, -40 C
     - K_I 3.20/us, swing -0.59 to +0.60 V, DC gain 3841
     - works, swing beyond the comparator's 0.43 V
   * - lms_integrator
     - ff, 1.71 V, 125 C
     - K_I 3.18/us, swing -0.54 to +0.53 V, DC gain 1513
     - works, swing beyond the comparator's 0.43 V
   * - lms_integrator
     - ss, 1.71 V, 125 C, R and C low
     - K_I 3.10/us, swing -0.54 to +0.53 V, DC gain 1185
     - works, swing beyond the comparator's 0.43 V
   * - lms_integrator
     - ff, 1.89 V, -40 C, R and C high
     - K_I 3.41/us, swing -0.66 to +0.68 V, DC gain 4661
     - works, swing beyond the comparator's 0.43 V
   * - lms_vtoi
     - ss, 1.71 V, -40 C
     - gain 1.74 per volt of nominal, clamps 0.30 and 1.77
     - works, gain 9 % high
   * - lms_vtoi
     - ff, 1.71 V, 125 C
     - gain 1.55 per volt of nominal, clamps 0.31 and 1.73
     - works
   * - lms_vtoi
     - ss, 1.71 V, 125 C, R and C low
     - gain 1.58 per volt of nominal, clamps 0.30 and 1.77
     - works
   * - lms_vtoi
     - ff, 1.89 V, -40 C, R and C high
     - gain 1.59 per volt of nominal, clamps 0.30 and 1.79
     - works
   * - window_comparator
     - ss, 1.71 V, -40 C
     - trips at +0.388 and -0.391 V, hysteresis 19 and 21 mV
     - works
   * - window_comparator
     - ff, 1.71 V, 125 C
     - trips at +0.390 and -0.390 V, hysteresis 21 and 21 mV
     - works
   * - window_comparator
     - ss, 1.71 V, 125 C, R and C low
     - trips at +0.390 and -0.391 V, hysteresis 21 and 22 mV
     - works
   * - window_comparator
     - ff, 1.89 V, -40 C, R and C high
     - trips at +0.431 and -0.432 V, hysteresis 22 and 23 mV
     - works
   * - tie_switch
     - ss, 1.71 V, -40 C
     - on resistance at most 407 ohm, off leakage at 125 C with 0.9 V across 0.12 nA
     - works, under 1 kohm
   * - tie_switch
     - ff, 1.71 V, 125 C
     - on resistance at most 215 ohm, off leakage at 125 C with 0.9 V across 3.04 nA
     - works, under 1 kohm
   * - tie_switch
     - ss, 1.71 V, 125 C, R and C low
     - on resistance at most 308 ohm, off leakage at 125 C with 0.9 V across 0.12 nA
     - works, under 1 kohm
   * - tie_switch
     - ff, 1.89 V, -40 C, R and C high
     - on resistance at most 141 ohm, off leakage at 125 C with 0.9 V across 0.12 nA
     - works, under 1 kohm
   * - loop_filter_half
     - ss, 1.71 V, -40 C
     - C 93.0 pF, zero 112 kHz, R3 C3 pole 9.5 MHz (ideal 82.9 pF, 135 kHz, 11.4 MHz)
     - works, values as the kit's passives give
   * - loop_filter_half
     - ff, 1.71 V, 125 C
     - C 73.3 pF, zero 163 kHz, R3 C3 pole 13.7 MHz (ideal 82.9 pF, 135 kHz, 11.4 MHz)
     - works, values as the kit's passives give
   * - loop_filter_half
     - ss, 1.71 V, 125 C, R and C low
     - C 73.3 pF, zero 175 kHz, R3 C3 pole 14.6 MHz (ideal 82.9 pF, 135 kHz, 11.4 MHz)
     - works, values as the kit's passives give
   * - loop_filter_half
     - ff, 1.89 V, -40 C, R and C high
     - C 93.0 pF, zero 105 kHz, R3 C3 pole 8.9 MHz (ideal 82.9 pF, 135 kHz, 11.4 MHz)
     - works, values as the kit's passives give
   * - preset_block
     - ss, 1.71 V, -40 C
     - worst settling 0.445 mV, leakage under 0.001 pA
     - met
   * - preset_block
     - ff, 1.71 V, 125 C
     - worst settling 0.165 mV, leakage 0.23 pA
     - met
   * - preset_block
     - ss, 1.71 V, 125 C, R and C low
     - worst settling 0.091 mV, leakage 0.58 pA
     - met
   * - preset_block
     - ff, 1.89 V, -40 C, R and C high
     - worst settling 0.017 mV, leakage under 0.001 pA
     - met
