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

Loop bench repairs
------------------

**The end-of-run control move is not a sign test.** We first judged the
ten-cycle pair by the common-mode control at the end of the ten cycles less its
value before the first comparison. In the linear loop model (nominal filter,
I_P 100 uA) the lead run less the lag run gives +1.35 mV at 250 MHz/V but
-0.96 mV at 400 MHz/V and -2.3 mV with twice the pump current, because the
control has already turned back by the tenth cycle while the phase error
difference crosses zero. A working loop at ff would fail such a rule. The bench
now takes each run's mean control over the judged cycles, which is the
frequency correction the ring has made. In the model that difference is +4.2
to +8.6 mV over 150 to 400 MHz/V and 0.6 to 3 times the pump current, and
-26 mV with UP and DN swapped.

**The count alignment was chosen freely.** The bench used to keep whichever of
25 trace shifts fitted the divider counts best, so a code or divider one cycle
off still counted clean. The slice now gives the trace line of the first
comparison, the runs are read at the line after it, and a count error there or
another shift that fits better fails the bench.

**A late code passes the lock band.** In the linear model with the logic's own
e_cp sequence at N.F = 21.9, a code applied one cycle late still locks in
1.63 us, with 66 ps rms left after lock. The residual rms over the last 64
cycles of the settling run now has its own row (at most 10 ps), and a pytest
case shows the late code failing it while the code on time leaves 0.03 ps.

**Every ring sweep point paid for its own operating point.** The ring deck with
bias_gen and the divider needs about 7000 Newton iterations for its operating
point (12 s at tt), and the old block step ran one ngspice process, and so one
operating point, for every control voltage, about 12 processes a corner. The
sweeps now step band and control as PWL plateaus in one transient (one process
for the eight bands at vmid, one for the chosen band across the window, one for
each probe round), and read each plateau's frequency from ph0's edges once the
ring has settled. Reading the kit's whole standard cell library costs only
0.15 s a run, so extracting the cells a deck uses saves little time, but the
decks now do it.

**The fit ran 0.19 % slower than the core ring.** With the core's loads and
bias_gen on the ring deck, the core ring in the transistor slice (pump and DAC
off, band 2, tt) still ran 0.19 % faster than the fit at the preset. Two things
made it. The ring's start kicks both filter nodes up by about 6 mV, which then
decay through R and R3 over some 100 ns, so the slice's control sat 1 to 2 mV
above the preset while its frequency was read. That part is a real property of
the core, so the bench now compares the core ring with the fit at the mean
control over the same edges, which leaves 0.12 %. The rest is numerical.
Trapezoidal integration at the 28.5 ps maximum step (50 points a cycle) runs
this ring slow, and the error goes with the square of the step. The same
probe at vlock gave 700.80, 702.18 and 702.47 MHz at the full, a half and a
third of the step, so the full step reads about 0.26 % slow. The whole transistor
deck has events enough to take 17.3 ps steps on average around the ring, and so
reads only about 0.1 % slow. The tuning and probe sweeps now run at 0.6 of the
step, and the slice prints its own mean step (transistor_step_ps) so that a
corner where the two differ shows up in ring_offset_pct. The band pick keeps the
full step, because it only needs 1 %.

**Loop bench at tt after the repairs (schematic).** One run of the loop bench at
tt (``signoff sim signoff/simsplit.toml loop --corner tt``) gave the figures
below. The machine was shared with other runs, so the wall time was long, and
the run was stopped after 72 minutes, near its 75-minute limit, with the
settling run at about 170 of its 265 cycles. lock_us, the residual rms and
step_agreement_pct were therefore not measured, and ss and ff were not run. The
bench's limit is now 120 minutes. The ten-cycle figures were read from that
run's folders with the bench's own functions (Run, pair_check, power_mw).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - run
   * - band, vlock, K_VCO, trim
     - 2, 0.9187 V, 302.9 MHz/V, 13
     - block step, ring with the core's loads at 17.1 ps steps
   * - filter half R, C1, C2, R3, C3 (kit, with wire loads)
     - 14.70 kohm, 80.03 pF, 1.371 pF, 10.00 kohm, 1.331 pF
     - block step, AC fit
   * - core ring against the fit at the control it saw
     - 700.923 MHz at 0.9201 V, -0.042 %
     - transistor slice, pump and DAC off
   * - count errors, cycles counted, better alignments
     - 0, 9, 0 in both ten-cycle runs
     - ten-cycle transistor runs
   * - mean control move, lead and lag
     - +17.43 and +12.37 mV, difference +5.05 mV (model +5.28 mV)
     - ten-cycle transistor runs
   * - phase-error difference at the ten comparisons
     - 600.7 ps falling to -26.9 ps, fall ratio 0.978 against the model
     - ten-cycle transistor runs
   * - power_core_mw
     - 3.30
     - ten-cycle transistor runs, mean of both
