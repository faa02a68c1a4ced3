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

Phase-domain model
------------------

The model bench (``bench/model_bench.py``) measures the blocks at the corner
and feeds the phase-domain model (``model/phase_noise.py``, ``model/lms.py``,
``model/area.py``). Its figures are model estimates on schematic block runs.
ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter comes from the ring's impulse sensitivity (24 charge
kicks of 2 fC in one transient) and from ``.noise`` at the blocks' bias points.

**Ring runs with the whole divider.** The ring tuning deck first carried the
whole divider chain on ph0, which cost about 60 s of CPU a transient at tt.
The divider's clock buffer with a load standing for cell 0 and the retimer
gave the same frequency within 0.01 % (band 2, 0.45 and 1.35 V) at a fifth of
the CPU, so the model's ring decks use that.

**Reading the standard cell library.** Including the kit's whole standard cell
SPICE cost about 20 s of CPU in every ngspice process. The decks now copy in
only the cells they use.

**Noise run of the filter with the ring at its balance point.** The AC run of
the filter half converged with the ring enabled, but the noise run's own
operating point did not. The ring is stopped for the noise run, which leaves
the half's resistors as the only sources at its output.

**Edge jitter of the clock buffer.** Read at the output of the two-stage clock
buffer held at its switching point, the noise gave 19 ps, because the small
signal gain of two stages at their switching point is far above what an edge
sees. The clock buffer's noise is now read at its input and set against the
input edge (0.18 ps at tt).

**V-to-I sweep.** A DC sweep of the V-to-I with the DAC as its load took 3.8 CPU
minutes at tt, about 2 s a point. A slow transient ramp of vint gives the same
gain and clamps in 13 s.

**LMS at an integer channel.** Band 6 reaches the range only at 800 MHz, an
integer channel (N = 25), where e_cp and the code are zero and the LMS sees no
gradient. Its settling case read 202 us because the gain only drifted with the
integrator's offset. The logic holds the LMS at integer channels, so the model
runs each band's LMS cases at N.9 of its channel's integer part.

**Open: the ring's bias line sets the jitter.** The model gives 73.0 ps at tt
against the specification's 15 ps. The ring term is 72.8 ps and everything else
together is under 6 ps. The ring's own estimate is -75.1 dBc/Hz at 1 MHz, and
nearly all of it is the bias line: the noise voltage at the ring's pbias node is
58 nV/rtHz at 1 MHz, and a current into pbias moves the ring by -9.3 MHz/uA
(-4.0 GHz/V through the node's 2.3 kohm). The ring nodes alone give
-88 dBc/Hz. The estimate takes each node's noise current at the stage's
switching point over the whole cycle, which overstates it, but the bias line
term does not depend on that. The ring part's RC low-pass on the bias line is
what should take this down, and the model bench will show by how much.

**Open: the drift case loses lock at every corner.** Locked on the -40 C
tables at N.F = 21.9 in band 5 (0.93 V) at tt, the channel lies outside band 5
on the 125 C tables, whose frequency at vmid is 42 % above the cold one (50 % at
ss, 34 % at ff). The plan asks for less than 5 %, which is the ring's
temperature flattening still to come. At ff the cold lock alone already puts
the loop gain at 1.225 of nominal, above the 1.20 the case allows.

The table gives the model bench's figures from ``signoff sim`` at each corner
(schematic blocks). The tt and ff columns come from the bench as committed, the
ss column from a run before the last change to the DC sweep steps.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - bandwidth_mhz, lowest to highest band
     - 1.546 to 2.088
     - 1.541 to 1.960
     - 1.550 to 2.064
   * - peaking_db, worst band
     - 0.951
     - 0.819
     - 1.124
   * - jitter_ps at N.F = 21.9
     - 73.0
     - 70.1
     - 66.4
   * - ring L(1 MHz), dBc/Hz
     - -75.1
     - -76.1
     - -75.4
   * - lms_settle_us, worst of four cases
     - 22.8
     - 26.7
     - 19.6
   * - lms_range_trips
     - 0
     - 0
     - 0
   * - drift gain, drift_lock_held
     - 1.029, 0
     - 0.827, 0
     - 1.225, 0
   * - area_mm2 (device footprints)
     - 0.1535
     - 0.1535
     - 0.1535
   * - cpu_minutes
     - 10.3
     - 9.8
     - 13.7

The jitter at tt splits by source as follows (model estimate, bench model).

.. list-table::
   :header-rows: 1

   * - source
     - ps rms
   * - ring, with its bias line
     - 72.76
   * - pumps
     - 2.85
   * - DAC and pedestal
     - 3.99
   * - loop filter resistors
     - 1.14
   * - reference input buffer
     - 0.08
   * - divider clock buffer
     - 0.07
   * - quantization after cancellation (56.83 without)
     - 2.64
   * - total, root sum of squares
     - 72.98

Cancel and spur benches
-----------------------

The cancel bench drives the schematic PFD, pump, DAC and both filter halves
through one transient, fed from bias_gen and ref_buffer, with the DAC's bias
from lms_vtoi at vint = vmid (the integrator held in reset). Each reference
cycle gets its own lead and code through kit buffers, and a 0 V meter in front
of each half gives the charge of every cycle. A pump sweep at code 0, every DAC
code into half A, eight codes into half B and a 4 x 4 grid of leads and codes
make the transfer surface, which model/cancellation.py reads. The logic's
bit-exact sequence at N.F = 21.9 (65536 cycles) runs through it, the LMS gain is
taken where the mean of sel times the residual charge is zero, and the residual
is shaped by the nominal closed loop and integrated from 10 kHz to 16 MHz. The
spur bench tunes the ring through bias_gen, finds the lead at which pump and
pedestal balance, and takes the first three harmonics of one locked cycle's
current through the halves' transimpedance, read in an AC run with the running
ring as their load.

**Codes landed a cycle late.** The first surface deck changed each cycle's code
after that cycle's own divider edge, so every code acted one cycle later than
meant. At tt a code of 15 at half a period of lead left 60 fC where almost
no charge was expected. Codes now change three VCO periods after the previous
divider edge, and a test checks the timing.

**The DAC's bits do not add up.** To save CPU we first measured the eleven
single-bit codes and summed them. At tt, code 31 sank 144 fC against 112 fC for
the sum of its bits, and code 21 sank 101 fC against 77 fC, so the model saw
2.6 LSB of nonlinearity and, with the coarse step below, 13.4 dB of suppression. Half A now gets every code.
Half B gets eight, and the model corrects A's curve by their difference.

**A coarse time step looked like a nonlinear pump.** At T_VCO / 7 the charges
moved by up to 3 fC from cycle to cycle against a run at T_VCO / 50, which is as
large as the residual the bench must show. The surface now steps at
T_VCO / 20. We have not compared T_VCO / 20 with T_VCO / 50 on a whole surface.

**The surface run is slow.** With about 670 devices a time point costs about
13 ms, and the 104-cycle run takes 17 CPU minutes a sample at ss against the
plan's 3. The ring tuning of the spur bench spends most of its time in the
operating point that every alter recomputes.

Results at ss, from the schematic (bench cancel, mismatch samples 1 and 2, run
with signoff sim):

.. list-table::
   :header-rows: 1

   * - sample
     - LMS gain
     - jitter, DAC off
     - jitter after LMS
     - suppression
     - requantizer floor
   * - 1
     - 1.017
     - 57.1 ps
     - 5.13 ps
     - 20.93 dB
     - 26.47 dB
   * - 2
     - 0.977
     - 56.7 ps
     - 5.25 ps
     - 20.66 dB
     - 26.47 dB

The jitter figures are the model's quantization jitter alone, not a random
jitter estimate. Samples 3 to 10 were not run in this work. Without mismatch the
bench gave 22.35 dB at ss (LMS gain 0.973) and 18.04 dB at tt (LMS gain 1.006).

The reference spur from the schematic, bench spur (tt and ss run with signoff
sim; the tt run picked its band from twenty periods at T_VCO / 50, the ss and ff
runs from four at T_VCO / 20):

.. list-table::
   :header-rows: 1

   * - corner
     - band, K_VCO, trim
     - lock lead
     - spur at f_ref
     - at 2 f_ref
     - at 3 f_ref
   * - tt
     - 2, 306 MHz/V, 13
     - 1.654 T_VCO
     - -51.9 dBc
     - -61.2 dBc
     - -66.9 dBc
   * - ss
     - 2, 253 MHz/V, 17
     - 1.824 T_VCO
     - -54.3 dBc
     - -64.5 dBc
     - -70.6 dBc
   * - ff
     - 1, 437 MHz/V, 10
     - 1.614 T_VCO
     - -48.8 dBc
     - -56.7 dBc
     - -61.7 dBc

The planted slip that the LMS cannot absorb (a 16-weight DAC cell of 20 units,
in tests/faults) gave 9.07 dB of suppression with the LMS at 0.895, on a patched
copy at ss without mismatch (bench cancel, schematic). The model predicts
10.0 dB with an ideal pump and 8.7 and 9.2 dB on the surfaces of ss samples 1
and 2 with the slip added.
