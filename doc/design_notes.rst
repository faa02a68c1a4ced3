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

Sequencer and registers
-----------------------

**The band search kept band 0.** The search's last count decided the band in
the same clock edge that moved the sequencer on to gain, and the state entry
branch of the register block took priority over the step updates, so the
decision was dropped. The directed Icarus run (``make logic-directed``) read
band 0 in MEASURE where band 3 was expected. The step updates now come first
and the state entry only overrides timers and windows.

**The trim was 2 where the rule gives 1.** We first took the trim from the
gain count difference after saturating it to the 10 bits of MEASURE, so a
difference above 1023 gave round(1760 / 1023) = 2. The trim is now computed
from the unsaturated 12-bit difference, and the directed run compares it with
the rule at all 4096 differences. Only MEASURE saturates.

**The long MASH run stopped building.** Adding e_cp as an output of
loop_logic, for the near-integer detector, made Verilator reject the MASH check
bench for a missing pin. Both benches that instantiate loop_logic now leave
e_cp explicitly open.

Logic bench and monitor bench
-----------------------------

The logic bench runs the RTL in Icarus under cocotb, closed around a
behavioural model of the analog side (bench/logic/analog_model.py). The model
steps once a reference cycle. Its ring is a line per band with K_VCO and a
temperature drift term, its divider counts VCO cycles with the modulus 16 + p
that the RTL sets, its common mode is the sampled filter of the linear loop
model, and its LMS integrator is a sign-error integrator on mag and the DAC
strength, with the window comparator at vmid plus or minus 0.40 V feeding
cal_high and cal_low back. The monitor bench runs the RTL's monitor, edge
counter and MASH around the ring that a short ngspice run measures at the
corner. Figures below are from the model unless a row says schematic.

**The model's cycle slip ran away.** When the phase error passed one cycle,
the model moved its divider reference the wrong way, so the error doubled on
every reference edge and the heating case never returned once the control
reached the pump's limit. The slip now moves the reference towards the
divider, and a pytest case holds an unreachable channel for 1500 cycles and
checks the error stays within one cycle.

**Every case after the first ran in no time.** cocotb runs all cases in one
simulation, and the bench timed its edges from zero, so from the second case
on every edge was already in the past. Each bench now counts its edges from
the simulation time at which it starts.

**A refused FREQ write answers with pslverr.** The bench first treated that
as a broken bus. The register block is free to flag a refused write this way,
so the refused-write case accepts pslverr there and nowhere else.

**A uniform 1 % drift cannot move a channel to the next band.** Heating moves
every band by about the same fraction, so the channel's distance to the two
bands at vmid changes by about 7 MHz, near one count of the 128-cycle search.
A channel pushed out of its band in that way would still count nearer to it,
time out in acquire and search the same band again. The heating case therefore
gives each band its own drift (band 1 falls 1 %, band 2 falls 4 % over 100 K),
so that the search after the loss of lock has a clear answer. On the ring
itself the ring row on drift over temperature (review U4) is what keeps a
locked channel inside its band.

**Icarus was too slow for the monitor-phase sweep.** One phase of the reduced
loop takes about 5400 reference cycles, 0.73 s in Icarus, so the 1024 phases
would take 12 minutes. Verilator runs the same bench (bench/logic/sweep_bench.sv)
in about 0.03 s a phase, so the sweep is built with Verilator and the cases
and the reset test stay in Icarus.

Results of one run of each bench (``signoff sim``), with the RTL of this branch:

.. list-table::
   :header-rows: 1

   * - bench and corner
     - figures
     - ring around 700.8 MHz (schematic)
     - CPU minutes
   * - logic
     - failures 0, cases 15, unknown_outputs 0
     - model bands
     - 2.0
   * - monitor, tt
     - flagged_2pct 1 and 1, flagged_half_pct 0 and 0
     - band 2, 308 MHz/V at 0.922 V
     - 1.2
   * - monitor, ss
     - flagged_2pct 1 and 1, flagged_half_pct 0 and 0
     - band 2, 234 MHz/V at 0.929 V
     - 1.1
   * - monitor, ff
     - flagged_2pct 1 and 1, flagged_half_pct 0 and 0
     - band 1, 401 MHz/V at 0.917 V
     - 1.2

At every corner the monitor counted 1044 to 1045 and 1003 to 1004 edges a
window with the output 2 % high and low, and 1029 to 1030 and 1019 with it
0.5 % high and low. The flagged windows clear the threshold of 12 by 8 to 9
counts and the silent ones stay 6 to 7 counts inside it.

With the planted fault (tests/faults/monitor_threshold_sign.patch) applied to
a copy, the logic bench printed failures = 14 of 15 cases. Every case that
reaches lock lost it one monitor window after lock was declared, and only the
timeout case, which never locks, passed.

Pump dump node, steering and select
-----------------------------------

The pump and the DAC now dump into vdump, which the dump follower holds at the
common mode of the two halves. The follower compares vdump with out_a and out_b
through two input pairs, an NMOS pair for the upper part of the 0.45 to 1.35 V
window and a PMOS pair for the lower part, and drives vdump with a class A
stage that stands at 250 uA, so it can take in the 200 uA that the UP source
pushes during a DN pulse. A 7.3 pF MIM reservoir on vdump takes the fast part
of each step, and the follower brings it back within the reference cycle. It
draws 0.30 mA with no load (0.54 mW at tt, DC sweep of the follower alone).
Figures below are from the schematic.
The pump bench (bench pump) feeds the pump from bias_gen and ref_buffer, drives
up, dn and sel through kit buffers and the PFD, and loads it with two
loop_filter_half blocks preset to 0.45, 0.9 and 1.35 V. It leaves the DAC out,
because the cancel bench is the one that measures pump and DAC together.

**Follower offset of 180 mV at the bottom of the window.** The first follower
tied both input pairs to one high-impedance node near 1.15 V, above the PMOS
pair's sources at a 0.45 V input, so that pair was cut off and vdump sat
180 mV above the halves (DC sweep of the follower alone, tt). The PMOS pair now
works into NMOS diodes, and its sensed current reaches the output through the
NMOS pair's PMOS mirror. The offset is 2.3 to 5.4 mV over the window at tt, ss
and ff, and moves by at most 2.8 mV across it.

**Steering node stuck below vdump.** With vdump at 1.35 V, the NMOS-only DN
dump switch had 0.45 V of overdrive and left dn_steer at 0.89 V (bench pump,
tt), so each DN pulse first pulled charge out of the half. Every pulse and dump
switch is now a transmission gate, with its second device driven by the other
phase's driver.

**UP charge lost to its steering node.** During a pulse the steering node rides
up with the half, about Q/C2 or 130 mV at trim 16, and what it stores there
goes back to vdump at the end of the pulse instead of into the half. The UP
side carried 31 cascode units of W 16 on up_steer against the DN side's W 4, so
UP delivered 14.5 % less than DN at 0.9 V (bench pump, tt). Cascode units of
W 8 on the UP side, its reference and the DN reference copy bring UP against DN
within 5 % at 0.45 and 1.35 V at tt, ss and ff.

**UP cascodes squeezed at 1.35 V.** With 0.15 V of I R setting the UP sources'
VDS, the cascode had 80 mV left by the end of a trim 31 pulse with the half at
1.35 V (ss). I R is now about 0.11 V, which brought UP against DN at 1.35 V and
trim 31 from -5.0 to -2.9 % and the charge shift there from -11.9 to -10.0 %
(bench pump, ss, a scratch run outside signoff).

**The sel kick.** Without dummies a sel change moved 15 to 17 fC between the
halves with both at 0.45 or 1.35 V (tt), because the select gate that turns off
leaves its channel charge on its half and the one that turns on draws from the
other. Antiphase dummies of half the select gates' width cut it to 2.7 to
5.4 fC, and dummies of 0.7 of that width to 0.1 to 4.6 fC (bench pump, ff). That
is still far above the 0.3 fC the LMS needs. The residual changes sign with the
halves' voltage and with the direction of the change, so we think the split of
the channel charge between the half and the pulse node, and the skew between
sel_t and sel_b, set it. Parking the pulse node on vdump while sel changes has
not been tried. Over 10 mismatch samples at ss the kick runs from -5.4 to
2.4 fC (bench pump, signoff sim with 10 samples, before the I R change above).

**Mismatch moves the charge and UP against DN.** In the same 10 samples UP
against DN spreads from -8.4 to 31.5 % and the charge shift from -31 to 13 %,
far wider than between corners, and those figures leave out sample 8. There
the first two pulses of the run, into half A at 0.45 V and trim 16, read 395
and -103 fC, so something in that chain had not settled, much as at ss and
-40 C below. We suspect the follower's input offset, which puts vdump some
millivolts off the halves and so changes what the steering nodes share, but
this was not checked.

**Output node charge counted late.** The charge still sitting on the output
node's own capacitance (0.31 to 0.37 pF of select gates, dummies, follower gates
and wire) when the pulse window closes had not yet reached the half. The bench
now reads that capacitance from each lead's tail, where only the relaxation
flows, and adds it back. Without it the charge at 0.45 and 1.35 V read 5 to
7 % lower at tt.

**Open: charge against the halves' voltage.** With the halves at 0.45 and
1.35 V the charge for a 1.5 T_VCO lead is 4.2 to 5.0 % below its value at
0.9 V at tt, 5.0 to 10.0 % below at ss, and 2.3 to 4.9 % above at ff, against
3 %. UP and DN lose alike, so the UP stack's headroom is not the whole story.
We suspect the steering node that does not pulse. It parks on vdump through a
transmission gate that drops up to 85 mV at 1.35 V (dn_steer, ss), vdump moves
by tens of millivolts while the other source's current is in the half, and the
half itself has moved by about Q/C2. At the reset pulse that node meets the
half some 0.2 V away and shares charge through junction capacitances that grow
at both ends of the window. Wider dump gates, less capacitance on the steering
nodes, or a reset pulse that reaches the pulse node only through the dump are
the next things to try.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - charge into A, trim 16, halves at 0.45, 0.9 and 1.35 V
     - 181.6, 191.0, 181.4 fC
     - 148.8, 157.9, 144.6 fC
     - 228.3, 223.1, 232.0 fC
   * - charge into B, same
     - 185.5, 193.6, 184.9 fC
     - 153.0, 161.1, 145.0 fC
     - 228.2, 221.6, 232.4 fC
   * - charge_shift_pct (row pump_charge_flat)
     - -5.0 to -4.2
     - -10.0 to -5.0
     - 2.3 to 4.9
   * - up_down_pct (row pump_up_down)
     - -2.0 to 2.5
     - -2.8 to 3.7
     - 0.7 to 3.6
   * - sel_kick_fc, nominal devices
     - -3.7 to 0.7
     - -4.3 to 1.9
     - -4.6 to 0.3
   * - CPU minutes of the bench
     - 2.9
     - 2.7
     - 3.2

These come from ``signoff sim signoff/simsplit.toml pump --corner C --samples 0``
on the schematic, with the design as committed.

**Crossings.** We ran the pump bench once at four crossings outside CI, from a
scratch copy of the configuration with extra corners (bench pump, schematic,
nominal devices), before the UP cascode bias change above. Each figure spans the values of its row over halves, voltages
and trims. No row holds at any crossing, and the circuit was not mended for
them.

.. list-table::
   :header-rows: 1

   * - block
     - case
     - figure
     - result
   * - charge_pump with dump_follower
     - ss, 1.71 V, -40 C, res and cap high
     - charge shift -7.8 % at half A. At trim 16 a sel change to half B put
       295 to 362 fC into both halves, and B's UP charge then read 252 to
       583 fC. UP against DN up to 101 %, kick up to 156 fC. Trim 31 reads
       normally (kick -3.3 to 3.8 fC).
     - fails, the trim 16 sel change not yet understood
   * - charge_pump with dump_follower
     - ff, 1.71 V, 125 C, res and cap low
     - charge shift -4.8 to -19.6 %, UP against DN -17.2 to 4.1 %, kick -3.9
       to 1.4 fC
     - fails, the UP stack runs out of headroom at 1.35 V
   * - charge_pump with dump_follower
     - ss, 1.71 V, 125 C, res and cap low
     - charge shift -6.2 to -19.8 %, UP against DN -14.8 to 5.4 %, kick -4.6
       to 1.7 fC
     - fails, the UP stack runs out of headroom at 1.35 V
   * - charge_pump with dump_follower
     - ff, 1.89 V, -40 C, res and cap high
     - charge shift 3.7 to 6.2 %, UP against DN 0.6 to 5.6 %, kick -4.3 to
       0.6 fC
     - fails by 3.2 % and 0.6 %

With low resistors the pump current is higher and C2 smaller, so a 1.5 T_VCO
UP pulse lifts the half by about 150 mV at trim 16 and 280 mV at trim 31. From
1.35 V on a 1.71 V supply that leaves the UP source, its cascode and two
switches under 0.25 V by the end of the pulse.

Ring and bias over temperature
------------------------------

The ring bench now takes ib_ring from bias_gen and loads the other bias
outputs with consumer diodes. It runs at each corner's own temperature and,
through the ``at`` key of the project's ring rows, at -40 and 125 C. The run at
-40 C also runs every band at va = vb = 0.9 V at 125 C and prints the drift of
each band. Figures below are from the schematic.

**Band 0 started at 714 MHz at ff, 125 C and 1.71 V.** The ring bench had fed
the ring an ideal 20 uA. bias_gen's beta multiplier gives a current that rises
about 52 % from -40 to 125 C (16.4 to 25.0 uA at tt, a DC sweep of bias_gen
into the ring's reference diode), and with it the frequency at 0.9 V rose 40 to
43 % over temperature (tt, and ff at 1.71 V with low resistors). We give the
ring a reference of its own inside bias_gen. A follower holds the gate-source
voltage of an lvt device, biased from the beta multiplier, across a
res_high_po resistor, so ib_ring falls by 20 to 23 % from -40 to 125 C at
every process and supply we tried. With it, bench ring covers 600 to 800 MHz
with at least 15 % overlap at every corner and at both temperatures (table
below).

**The ring runs faster hot at a fixed current.** With an ideal 20 uA the
frequency at 0.9 V rose 14.5 % (band 0) and 9.6 % (band 7) from -40 to 125 C
at tt. A few points of this come from the control legs, whose current at a
fixed va rises 13 % as their threshold falls. We added a replica leg that holds the
same device's gate-source voltage across the leg resistance, so its current
falls as the legs' current rises. A first replica with a 0.2 pF capacitor on
its gate took longer than the 60 ns runs to settle after en rose, so band 0
read faster at 0.45 V than at 0.9 V. The capacitor is gone.

**Open: the drift over temperature misses plus or minus 5 %.** The remaining
drift falls from band 0 to band 7 at every corner, by 11 points at tt, 9 at
ff and 12.5 at ss. The replica did not change that slope, so it does not come
from the legs alone. A ring current with a single temperature slope can only
centre the spread, not close it, and the spread also moves with process and
supply (band 7 drifts about 8 points more at ss and 1.71 V than at ff and
1.89 V). We think the starved stages at low current and low supply leave their
current-limited region when cold, and that the band current needs a flatter
slope than the base current. This needs a ring change, and ring_drift stays
pending.

**Bias line noise.** The mirror gates of the base, band and replica currents
now sit behind res_high_po (217 um) and 7.3 pF of MIM, a corner of 96 kHz at
tt (74 kHz at ss and 125 C, 126 kHz at ff and -40 C, the bench's AC run). The
mirrors use L = 2. The 1.6 us time constant would not settle within the
sequencer's 4 us bias state, so a bypass switch shorts the resistor until a
one-shot from en times out. The one-shot ramps a 0.5 pF MIM node down with
about 0.5 uA taken from ib_ring, so it also waits for bias_gen. A transient of
ring and bias_gen from en, run once outside CI, gives 1.05 us at tt. An earlier
sizing (reference diode 10 um wide) gave 0.91 us at ff, 125 C and 1.71 V,
1.28 us at tt and 1.77 us at ss and -40 C, with the filtered line within
0.1 mV of its final value when the bypass opened. We did not rerun the other
corners with the final sizes.

**The ring drew 118 uA while off.** The start state joins p0 and n0 of
stage 0 through the stage's shared rails, and each such path runs through one
latch device. Switches on en between each latch and its stage's rails cut
those paths while the ring is off. The ring's supply current with en low is
now 8 nA at tt, 0.19 uA at ss and 125 C and 8.0 uA at ff and 125 C, all
leakage (bench ring). A first try with weak devices holding stage 0 left p0
and n0 near mid-supply, where the phase inverters and stage 1 drew 75 uA.

The ring's figures after these changes, from ``signoff sim signoff/simsplit.toml
ring --corner C`` at each corner, are in the table. The corner's own
temperature is 27 C at tt, 125 C at ss and -40 C at ff, so those runs repeat
one of the other two. Bands are given as their range over 0.45 to 1.35 V.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - band 0
     - band 7
     - worst overlap
     - K_VCO
     - drift, band 0 to band 7
   * - tt, 1.8 V
     - -40 C
     - 438 to 755 MHz
     - 967 to 1183 MHz
     - 15.9 %
     - 239 to 352 MHz/V
     - +8.5 to -2.2 %
   * - tt, 1.8 V
     - 125 C
     - 474 to 793 MHz
     - 942 to 1145 MHz
     - 15.9 %
     - 225 to 354 MHz/V
     -
   * - ss, 1.71 V
     - -40 C
     - 353 to 611 MHz
     - 792 to 964 MHz
     - 15.7 %
     - 192 to 287 MHz/V
     - +15.2 to +2.7 %
   * - ss, 1.71 V
     - 125 C
     - 402 to 676 MHz
     - 810 to 972 MHz
     - 15.0 %
     - 181 to 304 MHz/V
     -
   * - ff, 1.89 V
     - -40 C
     - 555 to 941 MHz
     - 1187 to 1444 MHz
     - 15.5 %
     - 285 to 429 MHz/V
     - +2.8 to -6.2 %
   * - ff, 1.89 V
     - 125 C
     - 575 to 941 MHz
     - 1110 to 1347 MHz
     - 15.7 %
     - 263 to 407 MHz/V
     -

Band 0 of ff at -40 C now has 429 MHz/V, above the plan's 400 MHz/V. The trim
rule gives a trim near 9 for that gain, inside 1 to 31, but we have not run
the loop bench on it.

**Crossings.** We ran bench ring (ring, output buffer and bias_gen) and the
bias_gen bench once at the crossings, outside CI, with the kit's corner models
put together by hand so that the passives sit at the other extreme from the
transistors. ss at -40 C with high passives and ff at 125 C with low passives
at 1.89 V also run in CI through the ring rows.

.. list-table::
   :header-rows: 1

   * - block
     - case
     - figure
     - result
   * - ring_vco with bias_gen
     - ss, -40 C, 1.71 V, low passives
     - 451 to 1131 MHz, worst overlap 13.4 %, drift +13.0 to +1.1 %
     - tuning met, drift missed
   * - ring_vco with bias_gen
     - ff, 125 C, 1.71 V, low passives
     - 554 to 1286 MHz, worst overlap 15.3 %, off current 6.4 uA
     - met
   * - ring_vco with bias_gen
     - ff, 125 C, 1.71 V, high passives
     - 442 to 1086 MHz, worst overlap 18.1 %, filter corner 69 kHz
     - met
   * - bias_gen
     - ss, -40 C, 1.71 V, high passives
     - ib_ring 20.7 uA, other outputs 7.05 uA, start-up 0.44 us
     - runs
   * - bias_gen
     - ss, -40 C, 1.71 V, low passives
     - ib_ring 27.3 uA, other outputs 10.2 uA, start-up 0.42 us
     - runs
   * - bias_gen
     - ff, 125 C, 1.71 V, low passives
     - ib_ring 20.1 uA, other outputs 14.7 uA, start-up 0.17 us
     - runs
   * - bias_gen
     - ff, 125 C, 1.71 V, high passives
     - ib_ring 14.4 uA, other outputs 10.1 uA, start-up 0.17 us
     - runs

The drift at the ss crossing is listed under ring_drift in the pending list.
The other outputs of bias_gen still follow the beta multiplier, so they run
from 7.05 uA (ss, cold, high passives) to 14.7 uA (ff, hot, low passives).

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

Putting the parts together
--------------------------

The pump, ring, preset, logic, model and loop work was built side by side and
then joined. These failures came up only in the joined tree.

**Two inverters and two pass gates in one deck.** The preset block and the DAC
each defined inner subcircuits called inverter and pass_gate. In the whole core
ngspice kept the first definitions and ignored the second, so the DAC's
instances took the preset block's pass gate, which has no wn and wp parameters
("Mismatch: 2 formal but 0 actual params"), and the loop deck stopped. The
preset block's inner cells now carry a preset_ prefix.

**The model bench missed the preset block.** The model bench checks that every
block the core instantiates is in the netlist it was given, and stopped because
preset_block was not in its cell list. The model, cancel and spur benches now
list the dump follower and the preset block.

**The ring-driven divider bench was too slow for sign-off.** The divider bench
that runs the chain from the ring with the core's loads costs about an hour of
CPU a corner and had not run to the end with its final case selection. Sign-off
keeps the pulse-driven divider bench, whose four rows were met, and the
ring-driven one is ``make divider-loaded`` (listed in signoff/pending as
divider_core_load).

**The loop bench's ring fit diverged at ss.** With the new ring the fit of band 3
at ss read -0.34, +1.27 and -2.92 % off the channel in its three probe rounds,
and the bench stopped, so the CI run of commit 36a92ba measured no loop figure
at ss. Splitting each 30 ns plateau of the probe sweeps in halves shows why.
The first plateau of every sweep still settles after the ring's enable (708.8 and
then 708.3 MHz in the second probe, where the control alone would give about
706 MHz), so the probe pair read 120 MHz/V where the others read about
525 MHz/V, and the Newton step overshot. The same settling reads the core ring
0.12 % fast in the transistor slice at tt. The fix is a leading plateau that
each sweep throws away and a later window in the slice; it is not yet made, and
the loop's rows at ss stand in signoff/pending.

**The standard cell table was read half filled.** The model bench at tt stopped
in the same CI run with the kit's buf_2 and clkbuf_4 reported missing, while ss
and ff ran. Decks are built from several threads, and one of them saw the
table of the kit's cells while another was still filling it. The table is now
filled under a lock (tests/test_loop_analysis.py runs 32 threads on a
3000-cell library, which failed one run in three on the old code).

**CI time.** The cancel bench costs about 17 CPU minutes a run, and the
specification's suppression row takes ten mismatch samples at ss. In our CI
runs these samples started ahead of the loop bench, and the planted DAC slip
would rerun the cancel bench once more after every other check. We took that fault out of sign-off for now (it stays in
tests/faults and in signoff/pending as fault_circuit_model_row), so that CI
stays well inside its two hours.

Crossings
---------

Each block's shortest bench was run once outside CI at slow and cold (ss,
1.71 V, -40 C), fast and hot at low supply (ff, 1.71 V, 125 C) and with the
passives at the other extreme from the transistors. The detailed tables are in
the sections above. In short:

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - result at the crossings
   * - pfd, ref_buffer, ref_input_buffer, lms_integrator, window_comparator,
       tie_switch, loop_filter_half
     - their block benches through bench/crossings.py
     - work at every crossing
   * - lms_vtoi
     - bench lms_vtoi
     - works, gain 9 % high at ss, -40 C
   * - preset_block
     - bench preset
     - met after two repairs (14 pA leakage at ff, 125 C and 1.03 mV settling
       at ss, -40 C, both mended)
   * - ring_vco with bias_gen
     - bench ring
     - tuning and overlap met at every crossing, drift over temperature
       missed (ring_drift in signoff/pending)
   * - charge_pump, dac and dump_follower
     - bench pump
     - no row holds at any crossing (UP stack headroom at ff, 125 C, 1.71 V
       and an unexplained sel-change charge at ss, -40 C); not mended yet
   * - div23_cell and retimer
     - bench divider
     - not run at the crossings

**CI ran past its two hours.** In the CI run of commit 36a92ba the loop bench
started about 40 minutes in, behind the cancel bench's ten mismatch samples of
about 25 CPU minutes each, and its settling run alone took about 55 minutes at
tt, so the whole run went past the two hours CI may take. We raised the loop
bench's priority, and the cancel bench's surface now steps at T_VCO / 14 instead
of T_VCO / 20, about a third less CPU. Neither change has been through a whole CI
run yet. A cheaper settling run is the real fix. The loop bench now also stops as soon as the
core ring misses the fit by more than 0.05 % at the preset, instead of running
its settling and check runs for about an hour first and failing at the end; in
the CI run of 36a92ba that rule failed at tt (+0.120 %) and ff (-0.150 %).

Self-test report and IP model
-----------------------------

**The IP model's monitor window was one cycle short.** The behavioural model
(``model/simsplit_ip.sv``) restarted its monitor window on a state entry and
then advanced it in the same reference edge, so MEASURE read a monitor count of
1023 where the RTL reads 1024 in track. The window now advances before the state
update, and ``make ip-model`` reads the RTL's MEASURE word exactly.

**A lock time that depended on process order.** The model's testbench read its
cycle counter on the same rising edge that increments it, so the cold start read
3266 or 3265 cycles depending on which process Icarus ran first. It now reads the
counter on the falling edge and gives 3264 cycles, as the logic testbench does
on the RTL.

**Icarus takes no real array parameters.** Icarus 13 stops on an unpacked array
parameter, so the model's band table is given as two packed vectors of 32-bit
kHz values.

**No whole sign-off run has left a report yet.** The CI run of commit 36a92ba was
stopped after 117 minutes, before signoff wrote report.json or
spec/values.csv, so ``make report`` fails on this tree and doc/self_test.rst is
not committed. The generator's tests run on the small cases in
tests/cases/self_test.

Split pump layout
-----------------

layout/split_pump.py draws split_pump flat in one top cell with gdstk, and
``make layout`` writes build/layout/split_pump.gds. Devices stand in five rows,
each inside its own tap ring (substrate ties round the NMOS rows and the
passives, well ties round the PMOS rows). From the bottom they are the DN
sources and cascodes with the DAC's output cascode, the short NMOS (trim
switches, select and phase logic, pulse and dump switches, select gates and
window gates), the same for PMOS, the UP sources and cascodes, and the two
res_high_po_0p35 with the three MIM capacitors. Every transistor is a row of
gate fingers whose source and drain strips gather on two met2 bars below the
diffusion, with the gates joined above it. Each terminal drops on a met2 stub
into a channel of met3 tracks under its row, and nets that reach several
channels, and every port, get a vertical met4 trunk. The port labels sit on
those trunks.

The two halves are mirror images about the block's vertical axis in both short
rows. Each half's select gates are interleaved with their own dummies on its
side of the axis, and the window gates of A and B flank them. Because neither
half crosses the axis, out_a and out_b share the lowest track of each channel
as mirror images, with a supply track above them as a shield. No other stub and
no other trunk crosses that track. sel_t and sel_b take the two top tracks with
equal spans, so every output stub crosses both, and their trunks stand side by
side 10 um beyond the out_a trunk. The window-gate nets of the two halves
(gate_a and gate_b, gate_a_bar and gate_b_bar, and the NAND's inner node) share
tracks just under the select tracks as mirror images, between two tracks of
the other supply, and their trunks stand at mirror positions. Every other trunk
keeps 6 um from them, and the shared devices keep 2 um from the window gates on
both sides. The source units are spread along their rows so that each trim bit, the reference and the DN feed have their centroid near
the middle, with a shorted dummy at each end.

The picture in doc/split_pump_layout.png comes from
``klayout -b -r layout/split_pump.py -rd gds=build/layout/split_pump.gds -rd png=doc/split_pump_layout.png``.

.. list-table:: Checks of the drawn block at commit 3c8bc2c (signoff run signoff/split_pump.toml --only drc,lvs,pex)
   :header-rows: 1

   * - check
     - result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no errors
   * - LVS, Magic extraction against spice/split_pump.sp in netgen
     - circuits match uniquely
   * - size
     - 171.97 um by 122.99 um, 21151 um2
   * - wiring capacitance (pex, Magic, capacitance only)
     - 2771 fF over all nets

.. list-table:: Wiring capacitance of the outputs at commit 3c8bc2c (extracted layout, signoff extract)
   :header-rows: 1

   * - net
     - total
     - to pulse
     - to sel_t
     - to sel_b
     - to sel
   * - out_a
     - 56.5 fF
     - 16.8 fF
     - 6.29 fF
     - 5.97 fF
     - 0.78 fF
   * - out_b
     - 56.7 fF
     - 17.0 fF
     - 6.18 fF
     - 6.08 fF
     - 0.76 fF

From these couplings a rising sel puts about 1.1 fF times the swing on out_a
and 0.8 fF times the swing on out_b, so at 1.8 V about 0.6 fC more lands on A
than on B. That comes on top of the schematic's own sel kick and is an estimate
from the capacitances alone. We ran the split bench at tt with ``signoff sim``
on the extracted netlist of commit 3c8bc2c and on the schematic. Neither run
finished within the bench's 20 minutes (about 17 and 13 CPU minutes by then, on
a loaded machine), so no charge figure comes from the layout yet.

**First DRC run.** The first full drawing failed twelve rules. Gate contacts sat
0.19 um above the diffusion, which is legal for N+ but not for P+ (0.235 um,
licon.9 with psdm.5a), so the gate contact row moved up for every device. The
met2 bars enclosed their end vias by only 0.055 um on the long sides (m2.5), so
the bars grew to 0.32 um. Cuts snapped at their edges came out 0.175 um long,
and ring contacts snapped one by one came 0.185 um apart, so every cut is now
placed by its snapped centre at a fixed pitch. The MIM plates stood 0.7 um from
their neighbours' met3, against the 1.34 um of capm.11, and now stand 2 um apart.

**Output wiring out of balance.** In the first drawing the select gates of A
and B alternated across the axis, so out_a and out_b each ran across the whole
centre on separate tracks with different neighbours. The extracted layout gave
54.5 fF on out_a and 58.3 fF on out_b. Keeping each half on its own side lets
both outputs share one mirrored track, which brought them within 2 %, and
keeping every other trunk off the output track brought them within 0.3 %.

**Select lines coupled unevenly.** At commit 1d8922e out_a coupled 2.3 fF more
to sel_t than to sel_b, and out_b 1.4 fF more to sel_b than to sel_t, which moved
about 7 fC between the halves on a sel change. Single devices extracted in Magic
showed where it came from. The gate's riser runs beside the last strip of a
device, and with three NMOS fingers that strip is an output while with six PMOS
fingers it is the pulse node, so the NMOS select gate coupled 0.95 fF to its
output and the PMOS one, twice as wide, only 0.59 fF. The PMOS select gates now
have five fingers, which leaves about 0.1 fF between the halves' devices. Most of
the rest came from the sel_t trunk, which stood 3.2 um from the out_a trunk and
took 0.35 fF from it. Moving sel_t
and sel_b to the top tracks, the sel trunks to 10 um and every other trunk off
the output track brought the estimate to the 0.6 fC above. Swapping the order
of the two select tracks between the rows changed nothing, because each half
then loses on one row what it gains on the other.

**Window-gate wiring out of balance.** At commit d6427fb the extraction gave
gate_a_bar 25.8 fF against 21.3 fF on gate_b_bar, and gate_a_nand_mid 6.5 fF
against 4.0 fF. The trunks of the window-gate nets were placed one net at a
time near the middle of their stubs, so A's and B's trunks did not stand at
mirror positions, and the channel packing put gate_a_bar on track 2 and
gate_b_bar on track 9 of the same channel, with different neighbours and stub
lengths. The outermost window gate of A also stood 0.7 um from the gate riser
of the shared device beside it, while B's faced a source strip. Now each A and
B pair is placed together at mirror positions, the pairs take fixed tracks of
their own under the select tracks, and a 2 um gap separates the window gates
from the shared devices. That was commit 8fe9410. The split bench then read
0.671 % at tt, with B taking about 0.77 fC more than A at every code and
voltage. At commit 8fe9410 gate_a_bar still ran along sel_t, which is A's own
select line, while gate_b_bar ran along B's other one, and the pulse trunk
stood 3.5 um from the gate_b_bar trunk with nothing that switches as near A's.
So a second track of the supply now lies between the window-gate tracks and
sel_t, and every other trunk keeps 6 um from the window-gate trunks (commit
562d916). The checks below come from
``signoff run -j 2 signoff/split_pump.toml --only drc,lvs,pex`` and
``signoff extract`` at each commit.

.. list-table:: Window-gate wiring on the extracted layout (Magic, capacitance only)
   :header-rows: 1

   * - net pair
     - commit d6427fb, A and B
     - commit 8fe9410, A and B
     - commit 562d916, A and B
   * - gate_a, gate_b
     - 15.6 fF, 16.0 fF
     - 13.2 fF, 13.4 fF
     - 13.9 fF, 14.0 fF
   * - gate_a_bar, gate_b_bar
     - 25.8 fF, 21.3 fF
     - 17.5 fF, 17.7 fF
     - 18.6 fF, 18.7 fF
   * - gate_a_nand_mid, gate_b_nand_mid
     - 6.5 fF, 4.0 fF
     - 3.5 fF, 3.5 fF
     - 3.9 fF, 3.9 fF
   * - out_a, out_b
     - 56.5 fF, 56.7 fF
     - 57.9 fF, 58.2 fF
     - 59.9 fF, 60.1 fF

At commit 562d916 DRC and LVS pass, the block is 171.97 um by 128.59 um
(22114 um2), and the wiring adds up to 2871 fF. The charge figures are in the
section on the split bench.

We also tried stretching every shared track that ran under one window-gate
trunk so that it ran under the other as well. That brought out_a and out_b to
60.7 fF each, but the split bench at tt read 0.825 % at 0.45 V, so the step is
left out of the script. Equal totals alone are not what the halves need.

Loop bench ring fit
-------------------

**The ring fit diverged at ss because the ring's bias was still moving.** We
reran the loop bench at ss and got the same three fit errors as in CI (-0.34,
+1.27 and -2.92 %). The operating point with the ring off does not always put the
ring's bias line where the running ring holds it. In the tuning sweep and the
first and third probe sweeps it sat 8 mV below ib_ring (0.7066 against
0.7143 V). In the second probe sweep it sat on ib_ring. Once the ring is enabled
the bypass joins the line to ib_ring, and the two settle together with a time
constant of about 70 ns at ss.
The first probe sweep therefore read 692.4 rising to 693.7 MHz at 0.9186 V, and
the second read 709.7 falling to 708.2 MHz at 0.9232 V, so the probe pair gave
a meaningless slope and the Newton step overshot. A single 400 ns plateau at
ss (band 3, 0.855 V) rose from 675.6 to 685.3 MHz, and one at tt (band 2,
0.92 V) fell by 0.11 % with a time constant of about 45 ns.

Every ring sweep now opens with a plateau that it throws away (40 ns for the
band pick, 200 ns for the tuning sweep, 480 ns for each probe sweep). The probe
sweep holds the lock voltage through its lead and reads it at the lead's end, so
no probe reading comes from a plateau that is still settling. The bench fails a
sweep whose lead still drifts over its last 80 ns (more than 0.003 % for a
probe) or whose plateau halves differ (more than 0.01 % for a probe). The fitted
table keeps the probe points and drops the tuning points inside their span. The
fit now converges in two rounds at every corner.

**The whole bench at tt stopped at its settling run.** ``make loop`` at tt on
commit 4856354 converged in two rounds (band 1, 0.9517 V, 366.8 MHz/V, trim
11), read the core ring -0.029 and -0.046 % off the fit in the two halves of
its window, with a drift of -0.017 %, and set the preset to 0.95241 V. Its
settling run then stopped at once, because the window's drift had taken the
name of the settling core's path, and the deck included a number in place of a
file. The two ten-cycle check runs ran to the end (115.7 CPU and 84.7 wall
minutes for the bench on a machine shared with a whole sign-off run), but the
bench stopped before judging them. The drift now has a name of its own. The
whole bench has not run again since, so no lock figure comes from the settled
fit yet.

Pump flatness and sel kick attempts
-----------------------------------

We made three recorded attempts on each of the two pump rows that were still
missed, pump_charge_flat and pump_sel_kick. An attempt is one circuit change,
run with ``signoff sim signoff/simsplit.toml pump --corner C --samples 0`` at
tt, ss and ff on the schematic. Before each change we took a charge budget from
a scratch copy of the pump bench with ammeters in the steering branches (ss,
trim 16, nominal devices, run outside signoff). Its charges agreed with the
bench's within about 0.1 fC.

**Where the lead's charge goes.** At ss the UP source carries about 81 uA. At
0.9 V the charge of a 1.5 T_VCO lead is 178 fC through the UP pulse switch less
23 fC drawn by the DN reset pulse, which lasts about 0.2 ns and so should draw
about 16 fC. The rest is charge sharing. The DN steering node waits on vdump
behind its dump gate, and when the reset pulse joins it to the pulse node it
sits 100 to 260 mV below the half, because vdump sags by about 25 mV while the
UP current is away from it and the half has risen by about 80 mV. At 0.45 V the
reset pulse drew 33 fC, which is the whole 9 fC shortfall there (we think the DN
steering node's junctions, with less reverse bias, hold more charge). At 1.35 V
the reset pulse drew 22 fC as at 0.9 V, but the UP pulse delivered 165 fC
instead of 178 fC.

**Flatness attempt 1, reset pulse kept off the pulse node (reverted).** To
remove the 10 fC that the reset pulse shares at 0.45 V, we drove the pulse
switches with up and not dn, and with dn and not up. The reset pulse then runs
into vdump and never meets the pulse node. The DN charge in a lead fell from 23
to 0.6 fC at ss and the charge at 0.9 V rose by 10 fC, but the charge at 1.35 V
did not move, so the UP shortfall there stood out further. With no reset overlap
left, a lead is UP alone and a lag DN alone, and UP against DN broke at every
corner.

**Flatness attempt 2, dump gates twice as wide (reverted).** Wider dump gates
should park each steering node nearer vdump and so shrink the sharing at the
start of each pulse. At ss they helped at 1.35 V and hurt at 0.45 V, at ff they
pushed 1.35 V further up, and UP against DN broke at every corner. The wider
gates also load the switch drivers and move the make-before-break overlap, so
the change does not act on the sharing alone.

We then looked for the 1.35 V shortfall in the UP stack, with scratch runs on
top of attempt 1 (ss, trim 16). Lowering the UP sources' VDS by about 25 mV
gained 1.4 fC, sources three times as wide with a lower VDS gained nothing,
cascodes twice as wide lost 9 fC, and cascodes of L 0.15 at the same W/L gained
6 fC at 0.9 V and lost 2 fC at 1.35 V. Smaller UP pulse gates lost charge at both
voltages. Headroom and cascode capacitance are therefore not what goes missing
at 1.35 V. The UP branch delivered 70 uA during the pulse at 1.35 V against
76 uA at 0.9 V, although it carries 82 uA at both while parked.

**Flatness attempt 3, idle cascodes off (kept on the pump schematic, not yet in the drawn block).** At trim 16, fifteen of the 31
UP units are disabled. Their sources' gates go to vdd, but their cascode gates
stayed on vp_casc, so each idle unit's source node floated near vp_casc plus a
threshold. With the half at 1.35 V the UP steering node rises through that level
during the pulse, the idle cascodes conduct backwards, and the pulse charges the
idle units' source nodes instead of the half. The DN side can do the same near
0.45 V. Each trim bit now switches its cascode gates too, to the bias when
enabled and to the rail when not. The lead's charge at 1.35 V rose by 6 fC at ss
and barely moved at 0.45 and 0.9 V, which fits this cause. At ff the charge at
1.35 V rose as well, from 4.9 to 6.0 % above 0.9 V, so the worst case moved from
ss to ff.

We ran these attempts on the pump's own schematic before it moved into
split_pump. Attempt 3 adds twenty switches that the drawn block does not have,
and it leaves the row missed at ss and ff, so split_pump and its layout stay as
drawn and the sign-off figures for this row come from the block without it.
It goes into the next revision of the layout.

Monitor bench and shared bench helpers
--------------------------------------

The monitor bench measures the corner's ring, fed by bias_gen and loaded by the
output buffer and 15 fF for the divider, with its control driven through the
10 kohm and 1.3 pF output network of a filter half. It then runs the RTL's
frequency monitor, edge counter and MASH in Icarus with the divider clocked at
the frequencies it measured. It takes the band that the logic's search keeps,
the one whose frequency at vmid lies nearest the 700.8 MHz channel, and
measures that band at seven controls from 0.45 to 1.35 V. A fit through the
three of them around the channel places the four cases, and the ring is
measured at those controls. A fit over every case point places the next
round. A case counts only where the ring runs at its
offset or up to 0.05 % beyond it on the hard side, so a flag case is 1.95 to 2 %
off and a silent case 0.5 to 0.55 % off. The monitor then counts the frequency
that the ring made, not the fit's.

**The ring fit stopped at ff.** The bench took band 0, which runs at 734 MHz at
vmid, and placed three probes 0.05 V apart around a control guessed from
250 MHz/V. Band 0 tunes at about 465 MHz/V at ff, so the probes at 0.72 to
0.82 V spanned 649.0 to 695.2 MHz and missed the channel, which band 0 makes
near 0.835 V. The band was the right one and the probes were placed blind. The
bench now measures the band across the whole control window before it places a
case, and stops with the band's span when the channel lies outside it.

**The ring still settles when it is read.** Reading each run in two windows
showed band 0 at ff at 734.9 MHz over ph0 rises 6 to 16 and 732.8 MHz over
rises 16 to 26, which is where the bench used to read it. In a 300 ns run at
0.83 V the enable kicks va by 8 mV, which recovers through the output network
in about 14 ns, and ib_ring by about 1 mV, which recovers more slowly. The ring
ran 0.3 % fast at 20 ns and came within 0.01 % of its final frequency after
about 100 ns. At ss (band 3, 0.9 V) it ran 0.16 % fast at 120 ns, 0.05 % at
200 ns, and needed about 330 ns for 0.01 %. We then ran the cases as plateaus
of one transient, to pay for the settling once, but a control step kicked the
ring again: at ff a 23 mV step left it 0.07 % off 75 ns later (715.10 then
714.58 MHz). Each case now runs from its own enable and is read from 200 ns on
in two windows of 20 periods, which must agree within 0.05 %, half a count in
a 1024-cycle window. The monitor counts the mean of the two windows. The short
runs that locate the channel accept 3 % between their windows. The model
bench's ring tuning reads 4 to 14 periods after the enable and so meets the
same settling. We have not changed it here, because that moves the model's
figures.

**Readings scatter by about 0.03 %.** With each case aimed at its exact offset,
the 0.5 % cases at ff were still 0.015 to 0.027 % short after three rounds.
Neighbouring readings 7 mV apart gave slopes from 433 to 495 MHz/V, so a single
reading scatters by about 0.03 %. Each round now aims 0.025 % onto the hard
side and accepts up to 0.05 % beyond the offset, with four rounds at most.

**Three readers of the kit's standard cells.** The block measurements, the
pump bench and the loop bench each read the kit's library, and only the loop
bench's reader held a lock, added after a deck built in another thread saw
its table half filled. The block measurements' standard_cells is now the one
reader. It reads each library once under a lock into a table by name, fails on
a missing library or cell and on a .subckt that is not closed by .ends before
the next, and the pump bench takes its cells from it. Every deck that the
model and pump benches write came out byte for byte the same before and after
(their deck functions run at tt with one header and diffed).

**bias_gen was wired three ways.** The block measurements, the loop bench and
the cancel bench each had their own bias_lines. The block measurements' one now
reads bias_gen's ports from its schematic and takes the enable net, the
outputs that a block in the deck takes, whether to add the outputs' wire loads
and whether the stand-in loads are res_high_po. Called that way, the loop and
cancel benches would write their decks again with only the stand-in loads
renamed, except that the loop bench's pump deck would end the unused ib_ring
in 25 kohm, as the model bench does, instead of 50 kohm.

Results of one run of the monitor bench (``signoff sim``) on the schematic:


.. list-table::
   :header-rows: 1

   * - corner
     - band, lock voltage, K_VCO
     - fit errors by round
     - last lead drift
   * - tt
     - 1, 0.9517 V, 366.8 MHz/V
     - +0.0710 %, -0.0011 %
     - -0.00046 %
   * - ss
     - 3, 0.9131 V, 265.3 MHz/V
     - +0.0659 %, +0.0051 %
     - -0.00123 %
   * - ff
     - 0, 0.8309 V, 469.3 MHz/V
     - -0.0949 %, +0.0004 %
     - -0.00050 %

These come from the ring deck with bias_gen and the core's loads (schematic).
The tt and ff rows are from a script that ran only the fit and the transistor
slice with signoff's set-up for the corner, and the ss row from
``signoff sim signoff/simsplit.toml loop --corner ss``, which stopped at the
comparison with the ring deck described below. The ff fit ran with an
earlier form of the probe sweep, which read the lock voltage from a plateau of
its own after the lead.

**The core ring settles after its enable too.** The transistor slice read the
core ring from 30 to 93 ns. Against the settled fit at the control it saw, the
core ring ran +0.31 % at 15 ns and +0.04 % at 75 ns at tt (time constant about
35 ns), and +0.59 % at 15 ns and +0.21 % at 75 ns at ss (about 80 ns, with its
bias line falling by 1 mV over the same time). So the +0.120 % at tt in CI came
from the core ring's own start-up and not from the time step (17.4 ps in the
slice against 17.1 ps in the sweeps). At ss the slice steps 20.5 ps on average,
which by the step's square law reads the core ring about 0.04 % slower than the
fit.

We tried comparing the core ring with the ring deck over the same window after
the same start, so that a common start-up drift would cancel. It does not
cancel, because the two decks start differently. The ring deck read within
0.015 % of its settled value at tt while the core ring was still 0.1 % fast,
and at ss the two bias lines differed by 0.15 mV over the window.

The slice now runs 190 ns and reads the core ring from 125 to 188 ns against the
settled fit. Both halves of the window are judged, and the bench fails if the
offset moves by more than 0.02 % from one half to the other, which is what a
ring still settling shows. The pump run now goes alongside the two slices.

**The core ring still misses the fit at ss and ff.** The table gives the core
ring's offset from the settled fit at the control it saw, over the two halves
of the window (schematic). The tt and ff slices ran 250 ns so that we could see
where the ring goes after the window, and the ss slice ran the bench's 190 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - first half
     - second half
     - after the window
   * - tt
     - -0.030 %
     - -0.049 %
     - about -0.05 % from 155 to 245 ns, bias line still falling 0.1 mV
   * - ss
     - +0.047 %
     - -0.002 %
     - still settling, about -0.12 % by its decay
   * - ff
     - -0.120 %
     - -0.120 %
     - -0.12 %, bias line flat from 150 ns

So the bench as it stands passes the ring rows at tt, stops at ss because the
core ring still settles in its window, and stops at ff on the offset. At ff the
core ring settles 0.12 % below the fit while it takes smaller steps (15.2 ps)
than the sweeps, so the step does not explain it. At ss the slice's 20.5 ps
steps explain about 0.04 % of the 0.12 %. We have not found the rest. The ring
deck differs from the core in its control (an ideal source against the filter
halves), its band bits (kit buffers against the logic) and its divider moduli
(tied low against the logic's), and each of these is a candidate.

For the record, the earlier ways of reading the offset gave these figures (schematic, in %).

.. list-table::
   :header-rows: 1

   * - reading
     - tt
     - ss
     - ff
   * - core ring from 30 to 93 ns against the unsettled probes (CI run of 36a92ba)
     - +0.120
     - fit diverged
     - -0.150
   * - core ring from 30 to 93 ns against the settled fit
     - +0.100
     - +0.31
     - -0.041
   * - core ring against the ring deck started alike, same window
     - +0.169, +0.064
     - -0.139, -0.123
     - -0.102, -0.115

The ring fit's leads and the longer slice cost CPU. The four sweeps took 34.2
CPU minutes at tt and 36.6 at ff, against about 6 for the old block step, and
the 190 ns slice took 12.8 CPU minutes at ss against 6.1 for the 95 ns one.

   * - design
     - charge_shift_pct, tt
     - ss
     - ff
     - up_down_pct, all corners
     - kept
   * - before the attempts
     - -5.0 to -4.2
     - -10.0 to -5.0
     - 2.3 to 4.9
     - -2.8 to 3.7
     -
   * - 1, reset pulse off the pulse node
     - -8.5 to -2.2
     - -15.6 to -4.7
     - 0.6 to 1.9
     - -13.1 to 12.9
     - no
   * - 2, dump gates twice as wide
     - -4.8 to 0.7
     - -8.3 to -5.0
     - 1.3 to 7.1
     - -10.5 to 11.9
     - no
   * - 3, idle cascodes off
     - -4.7 to -2.4
     - -6.1 to -4.3
     - 2.2 to 6.0
     - -2.4 to 4.0
     - yes

**Where flatness stands.** The row is still missed. Its best figure is that of
attempt 3, -6.1 % at ss (half B at 1.35 V) and 6.0 % at ff (half B at 1.35 V),
against 3 %, which allows about 4.7 fC at ss and 6.7 fC at ff. After attempt 3
the ss budget against 0.9 V is -7 to -8 fC at 0.45 V, which matches the reset
pulse's extra sharing there, and -7 to -10 fC at 1.35 V, the part of the UP
branch's shortfall during the pulse that attempt 3 did not remove. Attempt 1
removes the first, but only together with a fix that makes UP and DN lose alike
at both ends, which we did not find. At ff the sign turns, we think because the
dump gates drop the most at 0.9 V, where the parked steering nodes then share
the most. We have not shown that the row is out of reach. We think the remaining
errors are all sharing between the steering nodes, vdump and the pulse node, and
a dump node that follows the pulsed half instead of the common mode of both
would remove most of them, which is a larger change than these attempts.

**What the sel kick is made of.** We split each kick into a part that follows
the direction of the change and a part fixed to the halves. At ss and trim 16,
with the pump of flatness attempt 3, the changes to A moved -4.0, -1.4 and -3.3
fC and the changes to B -0.9, -0.3 and 1.8 fC at 0.45, 0.9 and 1.35 V. The new
half therefore lost 2.4, 0.8 and 0.8 fC whatever the direction, and half B
gained 1.6, 0.6 and 2.6 fC whatever the direction. We think the first part is
the pulse node's memory. When sel changes, the old half's input node still sits
about 9 mV below the new half's by our estimate (its lag pulse 43 ns earlier
moved it by about 84 mV, and C2 settles with R in about 19 ns), and the pulse
node carries that voltage into the new half. With our estimate of 0.2 pF on the
pulse node, that alone moves 1.8 fC, a kick of 0.9 fC. The second part comes
from the select gates' channel charge that the dummies do not take back, which
depends on the skew between sel_t and sel_b and on which device of each gate
carries at the halves' voltage.

**Kick attempt 1, pulse node parked on vdump around the change (reverted).**
This is the parking that the review of the first landed loop (finding T3)
proposed. A gate of W 4 and 8 held the pulse node on vdump from one inverter
after sel until two L 0.5 inverters after the select drives, so the select gates
switched with the pulse node parked. We expected the memory part to fall to the
follower's offset of 2 to 5 mV. Instead the kick grew, and at 0.45 V both halves
gained up to 2.9 fC alike. The park gate overlaps the old select gate at the
start and the new one at the end, so for some tens of picoseconds each half sees
vdump, which is a few millivolts away and still sagging, through a low
resistance.

**Kick attempt 2, break-before-make select with the park in the gap
(reverted).** Each half got its own enable (A when sel and a copy delayed by
four L 0.5 inverters are both high, B when both are low), and the park gate was
on only while neither half was enabled. That stops a change from joining the
halves through the pulse node. The kick now changed sign with the direction, up
to 5.3 fC on changes to A and down to -7.1 fC on changes to B, which we think is
because the enables of A and B come from a NAND and a NOR whose edges differ, so
the two halves' gates and dummies no longer switch as mirror images.

**Kick attempt 3, select gates and dummies at half width (reverted).** If the
kick is channel charge and the pulse node's capacitance, it should scale with
the select gates' width. At ss the kick fell from -4.3 to 1.8 fC to -2.5 to 1.6
fC, so its worst case fell by about 40 %. But the select gate's drop doubled,
and at 1.35 V and trim 31 UP fell 5.3 % below DN at ss, which breaks
pump_up_down. The charge at 1.35 V also moved further off (-6.7 % at ss and 6.5 % at ff). At
tt and ff the worst kick fell by a similar share, from 3.7 to 2.3 fC and from
4.6 to 2.5 fC.

.. list-table::
   :header-rows: 1

   * - design
     - sel_kick_fc, tt
     - ss
     - ff
     - up_down_pct, all corners
     - kept
   * - flatness attempt 3
     - -3.7 to 0.7
     - -4.3 to 1.8
     - -4.6 to 0.3
     - -2.4 to 4.0
     -
   * - 1, park on vdump
     - -6.4 to 2.8
     - -6.6 to 4.9
     - -7.2 to 1.2
     - -2.4 to 3.9
     - no
   * - 2, break-before-make with park
     - -5.7 to 3.2
     - -7.1 to 3.2
     - -4.8 to 5.3
     - -2.4 to 4.5
     - no
   * - 3, select gates at half width
     - -2.3 to 0.8
     - -2.5 to 1.6
     - -2.5 to 0.1
     - -5.3 to 3.9
     - no

All figures are from the pump bench on the schematic with nominal devices. The
row itself is judged at ss over 10 mismatch samples, which we did not run,
because no attempt came near 0.3 fC with nominal devices.

**Why the kick is out of reach with one shared pulse node.** The limit of 0.3 fC
lets the new half give up at most 0.6 fC to the pulse node. The pulse node's memory alone moves
its capacitance times the halves' difference, about 9 mV here, so the pulse node
would need less than about 65 fF, against our estimate of 0.2 pF. Attempt 3
shows the kick falling with the select gates' width, at best in proportion, so
0.3 fC would need gates at least 14 times narrower than today's W 24 and 48.
Their drop at trim 31 would then grow from about 14 mV to about 200 mV with the
half at 1.35 V (ss), while the UP stack already has no millivolts to spare there
(attempt 3 broke pump_up_down with twice the drop). Parking, in either form we
tried, adds charge from vdump rather than removing the memory. A pump with one
switch set for each half has no select gate and no shared pulse node, and so no
such kick, but it gave 0.49 % sigma between A and B at ss against a 0.5 % limit
(section "Pump and PFD"). We therefore list pump_sel_kick as out of reach for
this topology, with its best figure of -4.3 to 1.8 fC at ss with nominal devices
(flatness attempt 3) and -5.4 to 2.4 fC over 10 mismatch samples before these
attempts.

Cancel and spur benches
-----------------------

This round mended the spur bench's ring tuning at ss, cut the cancel bench's
transfer surface into four ngspice runs, and put the planted DAC slip into
sign-off. Every figure here is from the schematic, run with signoff sim on a
machine shared with about eight other ngspice runs, so wall times are long
against CPU times.

**The spur bench found no period at ss.** Its sweep of the bands at vmid gave
each band a new transient of 21.8 ns and counted from the fourth rising edge of
ph0 to the eighth. At ss the ring's first edge comes 7.3 ns after its enable, the
first period runs at 370 MHz, and band 0 then runs near 525 MHz, so the eighth edge
fell after the end of the run and ngspice reported the measure out of interval.
A 400 ns run of band 0 at ss also showed why the ring creeps up by about 0.8 %
over the first 200 ns. The deck's operating point fails gmin and source stepping
and falls back to the transient one, which leaves the ring's filtered bias line
7.8 mV below ib_ring. When the enable closes the bypass, the line is pulled back
over about 200 ns. Without the divider chain as load the operating point
converges and the two nodes agree within 6 uV, so we take the chain to be what
defeats the operating point.

We first held the ring 250 ns on its first setting and stepped the bands inside
one transient. That did not hold up at tt. Ten-period averages at T_VCO / 20 in a
steady run at tt wander between 603 and 614 MHz, so a four-period check on the
settling was noise, and band 6 read 964 MHz right after a band change against
1006 MHz in a run of its own. The bench now runs each setting in its own
transient again, counts from 30 ns, and makes each run long enough to count its
periods at 300 MHz, below any band at vmid at any corner. The three points of the
K_VCO fit (vmid and vmid +- 0.15 V) are now read alike, over twenty periods at
T_VCO / 50, where before vmid came from the four-period band sweep. The 0.8 %
creep at ss remains in every point alike. A converging operating point for the
ring deck would remove it.

.. list-table:: Reference spur, bench spur, schematic
   :header-rows: 1

   * - corner
     - band, K_VCO, trim
     - lock lead
     - spur at f_ref
     - at 2 f_ref
     - at 3 f_ref
     - CPU, wall
   * - tt
     - 1, 362 MHz/V, 11
     - 1.577 T_VCO
     - -51.51 dBc
     - -61.29 dBc
     - -67.22 dBc
     - 14.0, 18.5 min
   * - ss
     - 3, 253 MHz/V, 18
     - 1.528 T_VCO
     - -53.79 dBc
     - -64.36 dBc
     - -70.74 dBc
     - 14.8, 16.8 min
   * - ff
     - 0, 464 MHz/V, 9
     - 1.591 T_VCO
     - -50.34 dBc
     - -58.03 dBc
     - -62.84 dBc
     - 17.7, 21.0 min

At ss the version with the 250 ns hold gave -54.75 dBc (band 3, 259 MHz/V,
trim 16, 14.8 CPU minutes). The spur bench now costs 14 to 18 CPU minutes a
corner against 11 at tt before, so its time limit in sign-off went from 30 to 45
minutes.

**A surface cycle remembers the cycle before it.** The cancel bench now runs its
surface in four ngspice processes, one run folder and one thread each. Our first
split dealt the points to the workers in turn, and each worker ordered its own
share. At ss, mismatch sample 2, and T_VCO / 20 it gave 20.64 dB against
22.21 dB from the single run of CI (commit 36a92ba) on the same sample, step and
seed. Compared point by point, the charges moved by 1.6 fC rms and up to 8.6 fC
at the largest codes, and the change followed the change in the charge of the
cycle before (correlation 0.74, about 1.6 % of it). The bench now keeps the single
run's balanced order, cuts it into four runs, and starts each run after the
first with the cycle that came before its first point. Every point then follows
the same cycle as in one run. Each run opens with the same warm-up cycles, and
the bench checks that the workers' first two warm-up cycles agree, which shows
that all four read the same mismatch sample (0.0000 fC in every run here).

The model takes each cycle's charge from the surface alone, so this memory of
about 1.6 % of the previous cycle's charge is not in the model. In the loop the
previous cycle is the previous code, so the surface run's order decides how it
enters suppression_db.

**T_VCO / 14 against T_VCO / 20.** Cut in order, with two workers, T_VCO / 14 and
sample 2 gave 21.71 dB. The first half of that order has the same history as the
single run, so its points differ by the step alone, 0.7 fC rms and at most
1.35 fC. The coarser step costs about 0.5 dB of suppression and errs low. With
the bench as it now stands (four workers, cut in order, T_VCO / 14) samples 1 and
2 gave 22.14 and 21.42 dB against 22.29 and 22.21 dB from the single run at
T_VCO / 20, in about 8 minutes of wall time each against about 30.

.. list-table:: Cancel bench at ss, schematic
   :header-rows: 1

   * - surface run
     - step
     - sample
     - LMS gain
     - suppression
     - CPU, wall
   * - one run (CI, commit 36a92ba)
     - T_VCO / 20
     - 1, 2
     - 0.966, 0.907
     - 22.29, 22.21 dB
     - 25.0, 29.6 and 25.7, 30.6 min
   * - four workers, points dealt in turn
     - T_VCO / 14
     - 1
     - 0.957
     - 20.76 dB
     - 22.5, 12.6 min
   * - four workers, points dealt in turn
     - T_VCO / 20
     - 2
     - 0.907
     - 20.64 dB
     - 30.6, 25.2 min
   * - two workers, cut in order
     - T_VCO / 14
     - 2
     - 0.923
     - 21.71 dB
     - 24.4, 33.0 min
   * - four workers, cut in order
     - T_VCO / 14
     - 1, 2
     - 0.961, 0.923
     - 22.14, 21.42 dB
     - 26.9, 7.6 and 24.0, 8.3 min
   * - four workers, cut in order, no mismatch
     - T_VCO / 14
     - none
     - 0.957
     - 19.35 dB
     - 27.7, 10.4 min

The split cuts wall time only where cores are free. Where a sign-off run already
keeps every core busy with the ten samples, it gains nothing, and the workers'
own warm-up cycles add about 10 % of CPU.

**The DAC slip in sign-off.** The slip (a 16-weight DAC cell of 20 units) is now a
fault entry held to a project row, suppression_without_mismatch, which reruns the
cancel bench once at ss without mismatch. Rerunning the ten samples of the
specification's row would cost about ten times that at the end of every sign-off
run. On a patched copy at ss without mismatch, with the surface cut into two runs,
the slip gave 9.52 dB against the row's 15 dB (LMS gain 0.883, DAC nonlinearity
5.35 LSB), where the model predicts 10.0 dB with an ideal pump. That run took
22.2 CPU minutes and 20.5 minutes of wall time on the shared machine. The clean
design meets the new row with 19.35 dB, and that run, with the four workers the
bench uses, took 10.4 minutes of wall time. This is about what the fault adds to
the end of a sign-off run. signoff has no switch that runs one fault alone, so
the fault was checked by hand and not through a sign-off run.

     - output off the channel and window counts
     - rounds, CPU minutes
   * - tt
     - band 1, 0.958 V, 362 MHz/V
     - +1.960 % 1044, -1.964 % 1004, +0.538 % 1029 to 1030, -0.537 % 1018 to 1019
     - 3, 10.1
   * - ss
     - band 3, 0.917 V, 264 MHz/V
     - +1.980 % 1044 to 1045, -1.975 % 1003 to 1004, +0.519 % 1029 to 1030, -0.527 % 1018 to 1019
     - 2, 6.6
   * - ff
     - band 0, 0.836 V, 465 MHz/V
     - +1.987 % 1044 to 1045, -1.976 % 1003 to 1004, +0.503 % 1029 to 1030, -0.542 % 1018 to 1019
     - 2, 7.7

flagged_2pct is now 1 only when all three windows flag, and flagged_half_pct
is 1 when any window does. Every window flagged at both 2 % cases and none at
the 0.5 % cases, so flagged_2pct is 1 and flagged_half_pct is 0 at all three
corners. The flagged windows clear the threshold of 12 by 8 to 9 counts and
the silent ones stay 6 to 7 counts inside it.

Split pump
----------

The pump and the DAC's output stage are now one subcircuit, split_pump in
spice/split_pump.sp, because they are drawn as one block. It holds the pump's
reference and cascode bias legs, its trimmed UP and DN sources, the phase
drivers, the pulse and dump switches, the select gates with their dummies, and
from the DAC the output cascode, the window gates and the three steering gates
to out_a, out_b and vdump. The rest of the DAC (reference legs, pedestal, code
banks, decode and spill) stays in dac and hands its summed current to the block
on steer, with the output cascode's gate on output_bias. The bias leg and the
bypass capacitor of output_bias stay in dac.

.. list-table:: Ports of split_pump
   :header-rows: 1

   * - port
     - from or to
     - use
   * - up, dn
     - pfd
     - pump phases
   * - sel
     - logic
     - half select of the pump and of the DAC's window gates
   * - trim4 to trim0
     - logic
     - pump current in 6.25 uA units, the same lines as the DAC's trim
   * - iref_cp
     - ref_buffer
     - pump reference, 25 uA sunk
   * - steer
     - dac
     - summed current of the DAC's sources into the output cascode
   * - output_bias
     - dac
     - gate of the output cascode
   * - window
     - retimer (dac_window)
     - DAC window, high for 4 T_VCO
   * - vdump
     - dump_follower
     - dump node of pump and DAC
   * - out_a, out_b
     - loop_filter_half A and B
     - the halves

Every device, size, junction area and comment moved unchanged. The window
gates were instances of the DAC's parameterised inverter, nand2 and pass_gate
subcircuits, and are now written out device by device with the same sizes, so
that netgen compares plain devices. The inverter that makes sel_bar for the B
window gate moved with them, so dac no longer takes sel, window, out_a or
out_b. We checked the split by flattening charge_pump with dac before it and
split_pump with dac after it: both give the same 312 devices with the same
sizes and connections. In the core the new nets dac_steer and dac_output_bias
get estimated wire loads of 20 fF and 10 fF.

The model takes split_pump's area from the bounding box of
build/layout/split_pump.gds and fails when that file is missing, so a block that
was never drawn cannot pass for one that was. At commit d6427fb the drawn block
is 21151 um2 against 3449 um2 of device footprints, which raises the core's
estimate from 0.165 to 0.182 mm2 (model/area.py on the netlists, without a run
of the model bench).

Benches that load the pump without a DAC (bench pump, the loop bench's block
step, the model bench's pump deck, and the old decks in bench/) tie steer,
output_bias and window low, so the output stage idles with its cascode off and
its top node on vdump. Benches that need the DAC without the pump (bench/dac.sp
and the model bench's V-to-I deck) take split_pump too, with the pump fed as in
the core or switched off at trim 0.

.. list-table:: Bench pump at tt before and after the split (schematic, signoff sim --samples 0)
   :header-rows: 1

   * - figure
     - before
     - after
   * - charge_shift_pct, four values
     - -5.011 to -4.172 %
     - -4.973 to -4.149 %
   * - up_down_pct, eight values
     - -1.993 to 2.459 %
     - -1.943 to 2.488 %
   * - output_side_pf, twelve values
     - 0.3126 to 0.3713 pF
     - 0.3191 to 0.3782 pF
   * - sel_kick_fc, twelve values
     - -3.714 to 0.725 fC
     - -3.266 to 0.739 fC

The figures move a little because the pump bench now carries the output
stage's idle window gates, which add 6.5 to 7.8 fF to each output and load
sel. They were always there in the core. Charges moved by at most 0.26 fC
(0.14 %), and no row changed its verdict.

Split bench
~~~~~~~~~~~

bench/split_bench.py measures the figure of the charge_match row in
signoff/split_pump.toml. For each of 0.45, 0.9 and 1.35 V it builds two chains,
one with sel held on half A and one with sel held on half B. Each chain has
bias_gen, ref_buffer, the PFD, split_pump, the rest of the DAC, lms_vtoi with
vint at vmid and the dump follower. Every logic input comes from a 50 ohm
source with 80 ps edges through a kit buf_2, one for each chain on ref, div,
rst and window, and one for all chains on each code and trim line, which settle
long before the window. Both halves are held at the
voltage by a source that stands for the filter, so the current through it is
the charge into the half. Each reference cycle leads the divider by
1.5 T_VCO at N = 21.9 and trim 16, with the window 4 T_VCO wide from 3 T_VCO
before div_pfd. After a warm-up cycle at code 0 come one cycle at code +31 and
one at code -32. ab_mismatch_pct is the difference of the two halves' charges
in the same cycle as a share of their mean magnitude, the larger over the two
codes, and the worst over the three voltages is judged. The bench runs
split_pump from $SIGNOFF_NETLIST, which is the extracted layout once it exists,
says which it ran, and takes the blocks around it from their schematics.

**A/B mismatch that was code history.** The first bench sent every cycle
through one chain per voltage, +31 into A, +31 into B, then -32 into B and -32
into A. It read 1.11 % at 0.45 V (tt, schematic), although the schematic is
symmetric. Code -32 into B came right after the change from +31 and gave
149.3 fC, the next -32 cycle into A gave 151.0 fC, while +31 agreed within
0.3 fC. With one chain for each half, so that both halves see the same code
history, the schematic gives 149.41 fC into either half for the first -32 cycle
and 0.0001 % at every voltage. So the -32 cycle that followed another -32
cycle and a sel change took 1.6 fC (1.1 %) more than the one that followed +31.
That memory from cycle to cycle has not been traced to the pump or the DAC, and
we have not checked whether the cancel bench's transfer surface sees it.

**Split bench past its time limit.** The first whole run of
signoff/split_pump.toml stopped the split bench at tt after its 20 minutes, with
the transient of the extracted block still running (14 CPU minutes on a loaded
machine, about 900 wiring capacitors per chain, 20 ps steps). The bench now
steps at 50 ps, shares the code and trim buffers between the six chains, and
may take an hour.

**A/B mismatch on the extracted layout.** On the extracted block at commit
d6427fb the split bench gives 1.16 % at tt against the 0.5 % of the
specification's row, all of it drawn wiring, since the schematic gives
0.0001 %. The table below has each corner and voltage. At 0.45 V and tt, half A
sinks 1.38 fC more than half B at code +31 but takes only 0.12 fC less at code
-32.
The difference follows the DAC's net current during the window, about 63 uA
sunk at +31 and 11 uA at -32, so it looks like a difference of about 20 ps in
how long each half's window gates stay on, rather than a fixed charge. The
extraction fits that. gate_a_bar carries 25.8 fF of wiring against 21.3 fF on
gate_b_bar, and gate_a 15.6 fF against 16.0 fF on gate_b, while the couplings
from top, window and the pulse node to out_a and out_b differ by under 0.3 fF.
Coupling alone moves no net charge over a whole window into a held half, so we
take the unequal gate loads as the lead. The layout has not been changed for
it yet.

.. list-table:: ab_mismatch_pct on the extracted split_pump at commit d6427fb (signoff run -j 1 signoff/split_pump.toml), the larger of codes +31 and -32
   :header-rows: 1

   * - corner
     - 0.45 V
     - 0.9 V
     - 1.35 V
   * - tt
     - 1.164 %
     - 0.572 %
     - 0.233 %
   * - ss
     - 1.490 %
     - 0.679 %
     - 0.636 %
   * - ff
     - 0.995 %
     - 0.564 %
     - 0.235 %

In the same run DRC, LVS, extraction and the planted MIM via fault passed, and
the spec check failed on charge_match alone, so the run ended SIGNOFF FAIL with
no pending row for it. On the schematic the bench gave 0.0001 % at tt and every
voltage, both at commit 364bc79 (20 ps steps) and at d6427fb, and we did not run
the schematic at ss or ff. The bench took 12.5, 12.2 and 14.0 CPU minutes at tt,
ss and ff on the extracted block and 7.8 at tt on the schematic.

The drawn wiring also moves the charge of the locked cycle itself. At 0.45 V and
tt, half A takes -136.1 fC at code +31 and 150.4 fC at code -32 on the
schematic, against -119.2 fC and 172.6 fC on the extracted block, so the net
charge of the cycle moves by 12 to 15 %. The cancel and spur benches still run
the schematic, so the model's charges do not carry this yet.

**A/B mismatch after balancing the window gates.** Drawing the window-gate
nets of A and B as mirror images (section on the split pump layout) brought the
extracted block within charge_match at tt. The first step, commit 8fe9410,
removed the part that followed the DAC current, but half B still took about
0.77 fC more than half A at every code and voltage (0.55 fC at ss). The guard
track and the wider trunk spacing of commit 562d916 took that fixed part down
to 0.08 fC or less. The table gives ab_mismatch_pct from
``signoff sim signoff/split_pump.toml split`` at one corner a run.

.. list-table:: ab_mismatch_pct on the extracted split_pump, the larger of codes +31 and -32
   :header-rows: 1

   * - commit and corner
     - 0.45 V
     - 0.9 V
     - 1.35 V
   * - 8fe9410, tt
     - 0.636 %
     - 0.540 %
     - 0.671 %
   * - 8fe9410, ss
     - 0.557 %
     - 0.495 %
     - 0.664 %
   * - 8fe9410, ff
     - 0.685 %
     - 0.642 %
     - 0.533 %
   * - 562d916, tt
     - 0.051 %
     - 0.039 %
     - 0.037 %
   * - 562d916, ss
     - 0.038 %
     - 0.034 %
     - 0.020 %
   * - 562d916, ff
     - 0.050 %
     - 0.031 %
     - 0.014 %

We did not find which coupling carried the fixed 0.77 fC. It stayed the same
over both codes and all three voltages, so it was not gating time. Making
out_a and out_b equal to 0.01 fF on top of commit 8fe9410 raised it to
0.99 fC, while the guard track and trunk spacing removed it. At commit 562d916 the bench took 12.6, 12.2
and 14.0 CPU minutes at tt, ss and ff. We have not run the whole
``signoff run`` of the block on this commit.

Logic through the stock flow
----------------------------

The logic goes through the stock OpenROAD flow on sky130hd with one script
(``make flow``, bench flow). Yosys reads the RTL with read_slang, because its own
reader stops at the return statement in the LFSR function (review T11). The flow
repairs both corners in one session, slow on ``ss_100C_1v60`` and fast on
``ff_n40C_1v95``, with a 5 % derate both ways, a hold margin of 0.1 ns and
0.1 ns of clock uncertainty.

.. list-table:: Clocks of the flow
   :header-rows: 1

   * - clock
     - period
     - reason
   * - ref_clk
     - 30.9 ns
     - 32 MHz timed 1 % fast, because the specification gives the crystal no
       tolerance
   * - div_clk
     - 11.0 ns
     - the ring's 1444 MHz at ff over modulus 16, which the divider runs at
       while loop_logic is in reset and p reads 0

The APB bus runs on ref_clk, so it needs no clock of its own. rst_n, cal_high
and cal_low enter through synchronizers and are not timed.

.. list-table:: Flow figures (routed block with extracted parasitics, the make command of flow/run.py run by hand)
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack
     - -12.94 ns
     - +3.27 ns
   * - worst hold slack
     - +0.452 ns
     - +0.094 ns
   * - routing violations
     - 0
     -

The block holds 608 flip-flops and 12,778 cells with fill and taps, at 53 %
utilization. That run took 51.7 minutes of wall time and 59.5 CPU minutes on a
machine shared with other jobs. Global routing took 11 minutes and detailed
routing 18, most of it in pin access and in repair_timing, which keeps trying on
a path it cannot mend.

**The flow bench ran past its time.** Under ``signoff sim`` with 45 minutes the
flow was stopped in detailed routing after 45 minutes, so signoff recorded no
flow figure. It has not been rerun under signoff, and the figures above come
from the same make command run by hand. The flow alone is longer than CI's aim
of 30 minutes. Most of it is repair on the divider-rate path below, which
should shrink once that path is pipelined. Beside the analog benches the whole
sign-off run would pass CI's two hours, so signoff/simsplit.toml does not run
the flow bench yet and the flow rows stay pending.

**The divider-rate path did not fit 11 ns.** In the first run the worst path
at the slow corner ran from the delivered seed through the LFSR's sixteen steps,
the MASH's two accumulators, e_cp, its magnitude and the near-integer sum, and
arrived after 24.7 ns. The flow's repair took it from -18.1 ns to -12.9 ns and
no further, and that repair took most of the run's hour. The cause was the RTL,
which put the whole divider-rate datapath in one cycle.

We pipelined loop_logic without moving any output by a cycle. The LFSR register
now runs one step ahead, so the dither bits come from flip-flops. The CODE_DELAY
stage that held code and sel back behind the requantizer now registers e_cp, the
requantizer's dither byte, the random steering bit and the cancel enable ahead
of it. The residue then updates one cycle later as well, so code and sel reach
the outputs on the same edge with the same value. With CODE_DELAY = 0, as the
MASH check and the monitor bench use it, the requantizer still takes e_cp
directly, and the e_cp port keeps its old timing in both cases, because the
loop bench traces it beside y.

**Pipelining alone left the path 6.7 ns short.** We timed the flow's synthesized
netlist at the slow corner in OpenSTA before placement, with ideal clocks. The
requantizer missed by 6.66 ns and p by 5.83 ns. The platform maps every adder
onto a ripple of full-adder cells, whose carry takes about 1 ns a bit there, and
the requantizer chained three adders behind its residue. The p path also
started at the delivered seed, whose sixteen LFSR steps fed the MASH's carry in
the first cycle after reset. We made four changes.

* The flow configuration clears ADDER_MAP_FILE, so Yosys and ABC build the
  adders for delay.
* Both accumulators are zero in the first cycle, so its two sums are n_frac plus
  the seed's dither bit. We compute that apart and select it after the adders.
* The dither byte reaches the code only through the carry it adds at bit 20. We
  take that carry from an 8-bit sum, and outside saturation the residue is the
  low 20 bits of total with that carry as its sign. The residue loop now holds
  one wide adder.
* n_int less the last carry is ready early, so the modulus is one of three sums
  picked by the two new carries.

We also write e_cp as carry2 x 2^20 - acc1_next, which equals acc2 - acc2_next
without a third carry chain.

.. list-table:: Worst setup slack at ss_100C_1v60 of the synthesized netlist before placement (OpenSTA, ideal clocks)
   :header-rows: 1

   * - RTL
     - p
     - code and sel
   * - pipelined only
     - -5.83 ns
     - -6.66 ns
   * - with the four changes
     - -0.78 ns
     - -0.26 ns

**The routed logic still misses by a little.** We reran the flow on this RTL
(commit "the first cycle's second sum bypasses its adder too") with flow/run.py
run by hand. Its repair met setup after floorplan with
+0.128 ns, and its worst slack fell to -0.31 ns after clock tree synthesis and
to -0.83 ns after global routing, each time on the code register. The repair
after global routing took 85 s. The run took 24.8 minutes of wall time and 40.7
CPU minutes, against 51.7 and 59.5 before, and detailed routing took most of it
on a loaded machine.

.. list-table:: Flow figures on the pipelined RTL (routed block with extracted parasitics)
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack
     - -0.407 ns
     - +4.620 ns
   * - worst hold slack
     - +0.309 ns
     - +0.089 ns
   * - routing violations
     - 0
     -

``make logic-power`` on that netlist gives 3.56 mW at tt (flip-flops 1.56 mW,
clock tree 1.50 mW, other gates 0.50 mW), still above the plan's 3 mW. We did
not rerun ``make gate-level`` on it.

A further change forms -30 acc1_next in the MASH cycle beside the second
accumulator and registers it with carry2, so the requantizer adds only the
residue and one constant. It is bit-exact in the side-by-side run and in the
CODE_DELAY test. In the synthesized netlist it takes the code register off the
eight worst endpoints, which all lie above -0.64 ns, and the new register's own
input becomes the worst at -0.64 ns. The flow has not run on it, so it is not in
the RTL.

**A new port broke a bench build.** We first gave loop_logic a port for the
registered e_cp. Verilator stops on the unconnected port in the MASH check's
testbench, whose instance leaves it out. The near-integer
detector now takes e_cp through a register in simsplit_logic, which synthesis
merges with the requantizer's own.

near_integer_detector now sees e_cp a cycle late, so each block of 1024 sums
the cycle before its first and leaves out its last. The flag still changes on
the same edge. A single term is below 2^20 against a threshold of 2^26, so this
can only flip a block whose mean lies within 1/64 of the threshold.

.. list-table:: Checks of the pipelined loop logic
   :header-rows: 1

   * - check
     - result
   * - ``python3 -m pytest -q tests``
     - 466 passed
   * - ``make mash-check``
     - 6 cases passed, 4194304 cycles each against the golden model
   * - ``make logic-directed``
     - 0 failures
   * - old and new loop_logic side by side, CODE_DELAY = 1
     - 0 mismatches in p, neg, mag, sel and e_cp over 10 runs of 20000 cycles

The side-by-side run was a testbench in build/ run once, with random seeds
(zero among them), moduli, channels, integer channels and cancel toggles. In
the same run the requantizer's registered e_cp equalled the old e_cp a cycle
later on every cycle. It needs the old RTL, so we keep a check of the same kind that needs only the
new one. tests/test_code_delay.py runs loop_logic with CODE_DELAY of 0, 1 and 2
side by side for 48,000 cycles and requires the delayed code to be the
undelayed one held back by hand. A copy of the first pipelined RTL that dropped
the integer-channel gate from the registered enable failed it with 669
mismatches.

We built those changes, with the first cycle's sums selected after their
adders, a single wide adder for the requantizer's residue and the modulus
picked by the late carries, in a tree apart from this one. They passed
pytest, ``make mash-check``, ``make logic-directed``, the logic bench at tt and
a side-by-side run against the present loop_logic (ten runs of 20,000 cycles,
no mismatch), and the routed logic then missed setup at the slow corner by
0.407 ns instead of 12.94 ns, in 24.8 wall minutes of flow. They are not in
rtl/ yet, because the loop bench, whose co-simulation traces e_cp against the
divider cycle by cycle, has not run on them.

**cocotb silences the power run's VCD.** The Icarus runner passes ``-none`` to
vvp unless it dumps the whole run itself, and that makes every ``$dumpvars`` a
no-op. The power step now runs through a small runner that drops the flag, so
only the window in track is dumped.

**Gate-level run.** ``make gate-level`` runs the logic bench's fourteen cases
and its reset test on the routed netlist in Icarus, with the kit's functional
cell models and 1 ns on every flip-flop, and compares each verdict and each
check's printout with the same cases on the RTL. On the netlist of the run above
every case and the reset test pass, as on the RTL, and one printout differs. In
the heating case lock falls at reference cycle 4715 on the gates and at 4720 on
the RTL, and the rest of the case is the same. We think this is the divider
count crossing to ref_clk through its synchronizer. A divider edge that lands
less than the flip-flops' 1 ns before a reference edge is taken one reference
cycle later on the gates, and with the ring drifting the edges slide through
that window for a few cycles. We have not traced it, so the run still counts it
as a difference and fails. It took 15.2 minutes of wall time and 10.3 CPU
minutes with the RTL and gate runs one after the other.

**Logic power.** ``make logic-power`` reruns the cold start at N.F = 21.9 on the
routed netlist, dumps 1024 reference cycles (32 us) in track after lock, and
reads them into OpenSTA's report_power with the tt Liberty and the extracted
parasitics. It gives 3.55 mW, against 3 mW in the plan's budget.

.. list-table:: Logic power at tt (routed netlist, estimate)
   :header-rows: 1

   * - group
     - mW
   * - flip-flops
     - 1.46
   * - clock tree
     - 1.38
   * - other gates
     - 0.70
   * - total
     - 3.55

Both clocks run at 32 MHz in lock, so a flip-flop's clock pin sets most of
it. The bench also reads STATUS over APB every 16 reference cycles, which adds
a little bus activity that a system need not have. The two antenna diodes are
physical cells that the netlist leaves out, so their pin capacitance is
missing from the estimate.

Logic timing closed
-------------------

The routed logic now meets setup at both corners with the clocks, the derate
and the hold margin of the flow unchanged. Three changes to loop_logic and one
to the flow's repair target closed the last 0.41 ns.

**Second carry beside the first.** The MASH took its second carry from
acc2 plus the first sum, so two 20-bit carry chains ran in series ahead of the
modulus. We now add acc1, n_frac, acc2 and the dither bit in one sum. Its two
top bits less the first carry give the second carry, so both chains run side by
side. Those two bits are also carry1 plus carry2, which is what the modulus adds.

**e_cp from inverted operands.** The low 20 bits of e_cp are -acc1_next, which
was a negation behind the first sum. We add them up directly as ~acc1 + ~n_frac
+ 2 - dither, beside the first sum, and the sign bit is carry2 XOR (low bits not
zero). That also equals the old e_cp when carry2 is set and acc1_next is zero,
a state that cannot occur.

**Requantizer code straight from its dithered sum.** The old requantizer added
the dither carry to the top of total, compared the result, subtracted 31 or 32
LSB and compared again for the clamp, all inside the residue loop. We add the
dither byte at bits 12 to 19 in a second sum beside total, as the golden model
writes it, so the code comes straight out of an adder. The residue is the low
20 bits of total, signed by the carry that the dither added at bit 20, and the
saturated cases pick the clamp from the top bits of total. From the ranges of
e_cp and the residue, total stays within 31 LSB either side, so the code never
saturates in use, but the saturated cases are kept and give the old values.

**Setup repair aims 0.5 ns past zero.** The last run's repair stopped at its
0.1 ns margin after floorplan, and the clock tree and the global routes then
took about 0.9 ns back. With SETUP_SLACK_MARGIN at 0.5 ns the repair holds
that margin through each step. The hold margin stays at 0.1 ns.

.. list-table:: Worst setup slack of the flow's repair at ss_100C_1v60, flow bench on commit 5a2ab73
   :header-rows: 1

   * - step
     - worst slack
     - endpoint
   * - synthesized netlist
     - -0.444 ns
     - p[1]
   * - repair after floorplan
     - +0.547 ns
     - near-integer sum
   * - repair after clock tree
     - +0.475 ns
     - code register
   * - repair after global routing
     - +0.353 ns
     - near-integer sum

.. list-table:: Flow figures (routed block with extracted parasitics, ``signoff sim signoff/simsplit.toml flow`` on commit 5a2ab73)
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack
     - +0.671 ns
     - +4.541 ns
   * - worst hold slack
     - +0.446 ns
     - +0.094 ns
   * - routing violations
     - 0
     -

The block holds 620 flip-flops and 5,994 cells besides fill, of which 1,276
are taps and 470 are repair buffers. The run took 31.0 wall minutes and 54.9 CPU minutes, of which
detailed routing took 21 minutes and global routing with its repair about 6.

**The synthesized netlist's slack moves with small edits.** Before the flow
run we timed the flow's synthesized netlist in OpenSTA at ss_100C_1v60 with
ideal clocks after each change. ABC's mapping moved the worst slack by up to
0.5 ns between edits that left the logic's depth alone, so those figures only
showed which paths were long. A rename of one signal in the requantizer,
meant to quiet an Icarus message, gave a different netlist, so we left it out
and rtl/ stays as the flow ran it. Icarus still prints a harmless "constant
selects in always_* processes" message for code_raw in loop_logic.

.. list-table:: Checks of the closed loop logic
   :header-rows: 1

   * - check
     - result
   * - new loop_logic beside the one of branch flow, CODE_DELAY 0 and 1
     - 0 mismatches in every output and e_cp over 12 runs of 20,000 cycles
   * - ``python3 -m pytest -q tests/test_code_delay.py``
     - 5 passed
   * - ``make mash-check``
     - 6 cases passed, 4,194,304 cycles each against the golden model
   * - ``signoff sim signoff/simsplit.toml logic``
     - 15 cases, 0 failures, 0 unknown outputs after reset
   * - ``make ip-model``
     - agrees with the RTL's cold start
   * - ``signoff sim signoff/simsplit.toml loop --corner tt``
     - ring offset -0.0291 % and -0.0457 % (schematic), preset_cpu_minutes 44.9
   * - ``make gate-level``
     - 15 cases pass on the gates, one printout differs (below)

The side-by-side run was a testbench in build/ with random seeds (zero among
them), moduli, channels (integer, 2^-20, 1 - 2^-20, near one half and random),
cancel toggles and static controls. It needs the previous RTL, so it is not
kept, and tests/test_code_delay.py with mash-check stands in for it.

**Gate-level heating case traced.** We reran the heating case alone on the RTL
and on the routed netlist and logged the sequencer's divider count, reference
count, drift reference and state at every reference edge. Both runs capture the
same drift reference at lock (cycle 3280). After heating the drift sits at -2,
one inside its limit. At cycle 4715 a divider edge lands less than the
flip-flops' 1 ns before the reference edge, so the gates count it one cycle
later and read a drift of -3 while the RTL reads -2. Lock falls there on the
gates and five cycles later on the RTL, when the count falls behind for good.
Before that, the gates' divider count lags the RTL's by one on 84 other
cycles, in stretches of one or two, and nothing else differs. Both outcomes are correct for
an asynchronous count, so this is not a fault of the logic. ``make
gate-level`` compares reference cycles exactly and still fails on it.

**Logic power.** ``make logic-power`` on the routed netlist of this run gives
3.87 mW at tt, against 3.55 mW before and 3 mW in the plan's budget. The
activity comes from the logic bench's cold start at N.F = 21.9, run in Icarus
on the routed netlist with the kit's functional cell models, from which 1024
reference cycles (32 us) in track after lock are dumped and read into
report_power with the tt Liberty and the extracted parasitics. Both clocks run
at 32 MHz there, and the bench reads STATUS over APB every 16 reference cycles.

.. list-table:: Logic power at tt (routed netlist of 5a2ab73, estimate)
   :header-rows: 1

   * - group
     - mW
   * - flip-flops
     - 1.55
   * - clock tree
     - 1.68
   * - other gates
     - 0.63
   * - total
     - 3.87

The repair's 0.5 ns target added gates and buffers, and the clock tree grew,
which accounts for most of the rise. The figure goes to flow/logic_power.txt,
which make logic-power writes and which names the commit whose RTL and flow
configuration it comes from. The loop bench reads its power_logic_estimate_mw
from that file and fails if the file is missing or garbled, in place of the
3 mW constant it printed before.

**Flow bench in sign-off.** The flow bench is back in signoff/simsplit.toml
with no corners and 90 minutes. It adds about 31 wall minutes and 55 CPU
minutes on two cores to a sign-off run, so it is the longest chain after the
loop bench, and CI's 30-minute aim is not met with it.

Benches on the extracted split pump
-----------------------------------

At commit b189a33 signoff/simsplit.toml gave split_pump its layout, so the
pump, cancel, spur and loop benches simulated Magic's extraction of the drawn
block (capacitance only, 929 wiring capacitors) with every other block from its
schematic. The runs below come from that state. Sign-off has since gone back to
the schematic of split_pump (see the last paragraph of this section). We read each run's netlist to confirm it: the split_pump that the
pump, cancel and spur runs below included holds the extraction's capacitors,
and so does the one that a loop run at tt was given before we stopped it at its
start. The split bench of signoff/split_pump.toml already ran on the
extraction.

**Wire estimates that the extraction replaced.** up, dn, dac_window, dac_steer
and dac_output_bias load no gate outside split_pump, so their estimates (5 to
20 fF) stood for the fan-out to its gates. The extraction carries that wiring,
12 to 61 fF a net with its coupling, so those estimates are gone from the core
and from the benches that copy its loads, and sel's 10 fF is gone from the
pump and split benches. iref_cp, vdump, out_a and out_b keep theirs, since they
also stand for the run from another block to the pump. The schematic runs we
compare against are of commit 491c32e, before this change, so they still carry
the old estimates.

**Drawn checks in the models configuration.** signoff has no drc, lvs or pex
group for a configuration of kind models, so ``signoff run
signoff/simsplit.toml --only drc,lvs,pex`` is refused. Those checks stay with
signoff/split_pump.toml, where ``--only drc,lvs,pex`` passed on this layout.

**UP against DN on the extraction.** Bench pump on the extraction misses
pump_up_down, which the schematic meets. At 0.45 V and trim 16 UP pumps
8.3 % more charge than DN at tt, 8.2 % at ss and 13.5 % at ff, against 5 %,
and at ss and 1.35 V with trim 31 DN pumps 5.4 % more than UP.
At tt the UP pulse into half A at 0.45 V grows from 181.9 to 219.4 fC and the
DN pulse only from 185.5 to 203.2 fC, and the charge the output side gives
back after a pulse rises from 0.33 to 0.47 pF. The same wiring turns the
charge's fall at the ends of the window into a rise at 0.45 V (+4.4 and +5.1 %
at tt), so pump_charge_flat is still missed, now with the other sign at the
low end. We have not traced which nets give UP its extra charge and have not
changed the layout.

**A larger sel kick.** With nominal devices the kick is -7.5 to 3.1 fC at tt
on the extraction against -3.3 to 0.7 fC on the schematic, and -5.9 to 3.4 fC
at ss against -4.5 to 1.8 fC. The largest at tt comes at 0.9 V, when sel turns
to half A.

**Suppression falls to the row's limit.** Bench cancel at ss without mismatch
gives 15.00 dB on the extraction against 20.74 dB on the schematic, so
suppression_without_mismatch is met with nothing to spare. The surface shows
the halves parting: pump_ab_ratio is 1.008 against 0.9988, and half B's DAC
step is 2.3 % above half A's (3.320 against 3.246 fC) against 1.1 %, while the
split bench puts A against B within 0.05 % for one locked cycle with both
halves held. The cancel surface changes sel from cycle to cycle, and the sel
kick on the extraction is larger than the schematic's (above), so we take the
kick as the lead. We have not traced it and have not run the ten mismatch
samples of the suppression row on the extraction, at about 30 CPU minutes
each.

**The spur falls at tt and ss.** ref_spur_dbc moves from -51.51 to -57.36 dBc
at tt and from -53.80 to -60.25 dBc at ss, and stays near -50 dBc at ff (-50.17
against -49.96). The first harmonic of the ripple halves at tt (469 to
239 uV), with the lock lead moving from 1.577 to 1.603 T_VCO. We have not split
that into the pulse's shape and its timing.

**CPU time.** The extraction costs more CPU in every bench, about 2.5 times in
the short pump bench and about 1.5 times in the cancel bench (30.6 against
20.2 CPU minutes for one surface at ss). A sign-off run holds eleven cancel
runs, so at that ratio they would take about 340 CPU minutes against about
220, if every sample costs what the nominal one does. The spur bench spends
most of its time on the ring, and rises by 1 to 3 CPU minutes a corner. We did
not run the loop bench for its CPU time.

**Back to the schematic in sign-off.** The extraction misses pump_up_down,
leaves suppression without margin, and adds about 120 CPU minutes in the cancel
runs and 60 in the pump runs to a sign-off run that already takes about 100 of
CI's 120 minutes. So signoff/simsplit.toml simulates the schematic of
split_pump again, with the wire estimates on up, dn, sel, dac_window, dac_steer
and dac_output_bias back in the core and the benches, and the row layout in
signoff/pending says what is missing. The drawn UP and DN wiring is the first
thing to trace. The split bench of signoff/split_pump.toml stays on the
extraction without those estimates.

Core ring offset at ss and ff
-----------------------------

**The offset at ff came from the time step.** We ran the loop bench's ring deck
and its transistor slice side by side at ff (band 0, 0.8309 V, pump at trim 0,
schematic), one ngspice process each, and read both from 125 to 188 ns. The
slice reproduced the bench's figure. Its control sat at 0.83115 V, and the ring
deck at that control makes about 700.94 MHz at the deck's 17.1 ps step.

.. list-table:: Ring deck and core slice at ff, read from 125 to 188 ns (schematic)
   :header-rows: 1

   * - run
     - maximum step
     - steps taken in the window (mean, rms)
     - ring
   * - ring deck at 0.8309 V
     - 17.1 ps
     - 16.8, 16.8 ps
     - 700.822 MHz
   * - ring deck at 0.8309 V
     - 11.4 ps
     - 11.3, 11.4 ps
     - 701.330 MHz
   * - ring deck at 0.8309 V
     - 8.6 ps
     - 8.6, 8.6 ps
     - 701.504 MHz
   * - ring deck with a 32 MHz pulse source beside it
     - 17.1 ps
     - 16.6, 16.8 ps
     - 700.827 MHz
   * - core slice at 0.83115 V
     - 28.5 ps
     - 15.2, 17.3 ps
     - 700.071 MHz, -0.124 % from the ring deck
   * - core slice at 0.83115 V
     - 17.1 ps
     - 13.2, 14.0 ps
     - 701.359 MHz, +0.060 % from the ring deck

The ring deck gains about 4.7e-6 of its frequency for every ps squared that
its step loses, so the trapezoidal error goes with the square of the step as
noted in "Loop bench repairs". The ring deck runs at its maximum step almost
everywhere. The core takes more small steps around the logic's and the
divider's events, but at the 28.5 ps maximum it also takes long steps through
the ring's edges, so it read 0.12 % slower than the fit. At the ring deck's own
17.1 ps maximum the core read 0.06 % faster, because its many short steps make
its rms step 14.0 ps. Against the ring deck at that rms step, the core sits
within about 0.02 %.

The other candidates did not show. The two bias lines sat 0.03 mV apart over
the window (0.77734 V in the ring deck and 0.77731 V in the core), which is
worth about 0.01 %. The ring deck's operating point still comes from ngspice's
transient fallback and starts its bias line 0.1 to 0.4 mV from where the core
starts it, but both have settled within 0.03 mV by 125 ns at ff. A reference
pulse source added to the ring deck, which gives it the core's breakpoints,
moved it by 0.001 %. At ff the band bits are all low in both decks.

**The window at ss fell inside the bias line's settling.** When the ring is
enabled, the bias line takes a kick of 1 to 2 mV at ss, and the ring follows at
about 0.28 % per mV. In the ring deck's probe sweeps at ss (the CI run of
4856354) the ring's offset from its settled frequency fell by a factor of 0.66
every 31.5 ns, a time constant of about 76 ns, from +0.51 % or -0.96 %
(depending on where the operating point left the line) at 31.5 ns. Read from
125 ns, such a ring still moves by 0.03 to 0.05 % between the window's halves,
which is what the core ring showed at ss. Read from 250 ns, it moves by under
0.01 %.

**Fix.** On branch ringoff (commit 0f06a04), the ring sweeps, the transistor
slice and the two check runs run at one maximum step of 11.4 ps (0.4 of the
50-point step), and the slice runs 315 ns and reads the core ring from 250 to
313 ns. The band pick keeps the
coarse step and the settling run its own. The bench's limits (0.05 % offset,
0.02 % between the halves) are unchanged.

**Diagnosis runs need the kit's ngspice set-up.** Our first side-by-side runs
were started outside signoff without the kit's spinit (ngbehavior=hsa), and
there the same ring deck ran 0.36 % faster than in the bench. Every figure in
this section comes from runs with that set-up.

**Loop bench after the fix (schematic).** We ran ``signoff sim signoff/simsplit.toml
loop --corner ss`` on the bench as it stands, and the same bench at tt and ff
from byte-equal copies of that configuration under build/, so that the three
runs could go side by side.

.. list-table::
   :header-rows: 1

   * - corner
     - band, lock voltage, K_VCO
     - core ring against the fit, two halves
     - drift between the halves
     - preset_cpu_minutes
   * - ss
     - 3, 0.9118 V, 266.0 MHz/V
     - +0.0402 %, +0.0310 %
     - -0.0092 %
     - 62.7
   * - tt
     - 1, 0.9507 V, 367.1 MHz/V
     - +0.0196 %, +0.0189 %
     - -0.0007 %
     - 65.6
   * - ff
     - 0, 0.8298 V, 470.4 MHz/V
     - not finished by the time of writing
     -
     -

At ss the slice took 11.1 ps steps on average in its window against the fit's
11.4 ps, and the two bias lines sat 0.04 mV apart (0.71456 V in the core, 0.71452 V
in the ring deck). The offset at ss passes with only 0.01 % to spare, so the
smaller step and the later window have not removed every difference. The
stage through the preset now costs 62.7 CPU minutes at ss (ring sweeps 36.5, the
315 ns slice 24.5), against about 48 before.

**Not in sign-off yet.** Sign-off starts the loop bench after the cancel
bench's mismatch samples and the spur bench, about an hour into a run, and its
stage through the preset runs almost wholly in series. At 63 to 66 CPU minutes
a corner it would end past CI's two hours, where the old stage of about 45
minutes ends at about 105. So bench/loop.py in the tree keeps the old step and
window, and loop_ring_offset stays pending with the figures above. The ring fit
needs a cheaper form first, for example ring sweeps that share one ngspice
process with the slice.

Loop bench back in sign-off
---------------------------

Sign-off now runs the whole loop bench at tt, ss and ff. Every transient deck of
the benches sets KLU (the .noise decks keep SPARSE), the benches share one module
for their decks, ngspice runs and figures, and the loop's rows stand first in the
locked limits, so the loop bench starts first. The figures below come from the
whole loop bench under ``signoff sim`` at tt, ss and ff side by side on cb94141
(schematic), at loads of 6 to 10.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - core ring against the fit, two halves
     - +0.0019, +0.0024 %
     - +0.0146, +0.0095 %
     - +0.0100, +0.0104 %
   * - check pair control difference, fall ratio
     - 4.370 mV, 0.994
     - 5.906 mV, 0.986
     - 3.330 mV, 0.976
   * - step_agreement_pct
     - 38.24
     - 51.11
     - 31.72
   * - CPU and wall minutes
     - 94.3, 54.1
     - 86.2, 67.9
     - 101.4, 54.7

At tt the fit took 11.4 CPU minutes, the transistor slice 17.4, the check runs
20.5 and 20.6 and the settling run 23.0.

**The fit waited for the bias line.** Each ring sweep enabled the ring at 0.5 ns,
which closed the bias line's bypass and kicked the line, and without a shunt the
deck's operating point came from the transient fallback. We now start the ring
from its operating point in every deck that holds it, with the one-shot timer
high so the bypass is closed, and fit from short runs, each its own ngspice
process. Started that way the ring is within 0.0005 % from 10 ns on.

**The band switch kicks the core slice.** The logic sets the band at its first
div_clk, about 5 ns in, which moves the bias line by +0.33 mV and the ring by
+0.09 %, decaying with about 50 ns. The slice therefore stays at 315 ns and
reads the ring from 250 to 313 ns.

**Runs side by side read each other's cells.** Each run writes standard_cells.sp
into its folder, and two runs sharing one folder read each other's half-written
file ("unknown subckt sky130_fd_sc_hd__buf_2"). Each run now has a folder of its
own.

**The check runs counted one trace line early.** With the ring running from time
zero, a div_clk at about 0.6 ns, before the logic's reset, writes an unknown
trace line. Skipping a divider edge was the wrong mend and gave 6 count errors
and 7 better alignments in every check run. Counting that line mends it, and the
same check runs re-scored offline give 0 errors and 0 better alignments at every
corner.

**The settling run does not lock.** With the PFD held, the DAC window before the
first comparison pulls half B down 28 to 33 mV at tt, about 2 pC, some fifteen
times the 143 fC of an UP pulse, so an UP pulse cannot balance it. We suspect
the trim and the DAC's bias starting at the logic's first div_clk, but have not
traced it. Offsetting half B's preset by that much balances the common mode
(+0.48 mV at the first comparison) but leaves the halves 30 mV apart, and the
phase error then falls from 2.36 to 1.03 ns in nine cycles and creeps to its
final 2.23 ns over about 100 more, so lock_us places no lock within 200 cycles.
Next we will let the first window happen before the run's start state is taken,
or hold the DAC window off until the PFD's release.

**Three attempts on model_agreement.** I_P from the slope between leads of 1.0
and 2.0 T_VCO in place of the pedestal charge moved tt from 37.90 to 38.24 % and
ff from 31.75 to 31.71 %, since the two I_P differ by about 1 %. Starting the
model at the nominal 1 ns gave 29.8 % (tt), 46.8 % (ss) and 24.5 % (ff), and no
single loop-gain scale fits (best 33.9 % at tt with 0.78). Balanced presets gave
98.26 % at tt. What remains is the unbalanced start, which makes the error grow
before it falls (834 to 1054 ps at tt).

**The settling run's length.** At 160 cycles lock_us can place a lock no later
than cycle 33, because it needs 64 cycles after two windows of 32. The run now
takes 200 cycles, for a lock up to cycle 72.

Cancel bench samples
--------------------

The cancel bench measures the whole transfer surface without mismatch, over
three ngspice processes, and under each mismatch seed 73 of its 101 points in one
process, building the DAC's other codes from its bits and the codes beside them.
At ss samples 1 and 2 the sample set gave 23.19 and 23.28 dB against 23.21 and
23.13 dB on the whole surface (``signoff sim`` at 8bbb5b6, schematic, model). A
sample costs about 13 CPU minutes and the run without mismatch about 22, against
about 24 a run before.

**The surface's step was too coarse.** At T_VCO / 14 the same cycle after the
same previous cycle moved 0.44 fC rms (up to 1.6 fC) between two orders at ss
sample 1, and suppression moved by 2.0 dB. The cause is step error in the charge
integrals. At T_VCO / 28 a T_VCO / 56 run moved the charges by only a common
0.65 fC, which the lock lead absorbs, so the surface now steps at T_VCO / 28. That
moved suppression_without_mismatch at ss from 20.79 to 23.06 dB, at about 1.5
times the CPU.

**The DAC's bits do not add up.** Half A's codes rebuilt from single-bit codes
missed the others by 0.3 to 0.4 fC rms at ss, with a miss that correlated 0.64
between two samples, and suppression read 0.9 to 1.6 dB high. Samples now also
measure every third code.

**Hand ngspice runs do not draw a sample's mismatch.** Outside signoff its
start-up file is missing, and the decks of two samples simulated one circuit.
We compare samples only through ``signoff sim``.

**The DAC slip is a planted fault.** With KLU and the finer step a patched copy
gave 9.76 dB at ss against 15 (``signoff sim`` at 8bbb5b6, 21.7 CPU and 7.5 wall
minutes), where the model predicts 10.0 dB. The patch's line numbers were
refreshed, since it applied only with an offset.

**The surface's step is now ngspice's own.** A fixed T_VCO / 28 spent most of a
cycle's steps where nothing switches and still read the charges of 14 cycles at
ss 0.16 fC rms off a trtol 0.5 reference (0.4 fC low at positive codes). Error
control at trtol 1 with steps at most T_VCO / 2 apart read them 0.05 fC rms off
at half the CPU. trtol 2 to 4 moved the charges by 0.6 to 1.1 fC and device
bypass by several fC, so neither is used. A sample now measures every fifth code
of half A beside its bits, since picking every sixth from whole surfaces missed
by up to 0.57 dB. At ss samples 1 and 2 the sample set gave 22.97 and 22.96 dB
against 22.77 and 23.12 dB on the whole surface (``make cancel-compare`` at
e484147, schematic, model). A sample costs about 7.2 CPU minutes and the run
without mismatch about 11.2, against 13 and 22 before.
suppression_without_mismatch reads 23.06, 22.87 and 23.19 dB at T_VCO / 28,
trtol 1 and trtol 0.5, so the step alone leaves it uncertain by about 0.3 dB. The
DAC slip on a patched copy gives 9.79 dB against 15 in 11.6 CPU minutes.

**The spur bench swept all eight bands.** Its ring set-up now finds the band by
bisection, three to five ring runs, with the same band, lock voltage, K_VCO and
ref_spur_dbc (-51.52 dBc) at tt as the sweep (``signoff sim`` at 0a300d9).

Divider bench
-------------

**The divider bench cost 20 CPU minutes for about 250 transistors.** Every one
of its nine runs reloaded the kit's models, its operating point needed source
stepping (4593 iterations, since with the clock at rest the TSPC nodes float),
and 45 % of the simulated VCO periods went to start-up and end margin. The chain
and retimer now start from a recorded state held by .ic, the sources change by
alter, counting starts at the first div_pfd edge and each run stops right after
the last div_clk it needs. The frequencies run in two ngspice processes. At tt it
costs 13.9 CPU and 9.1 wall minutes against 20.1 and 21.6, with every figure
within 0.0003 T_VCO of the old deck at tt and 0.0001 at ss (``signoff sim`` at
92df266, schematic). The step stays at T_VCO / 50, because T_VCO / 20 moved the
window width by up to 0.009 T_VCO.

**An .ic can be lost without an error.** ngspice only warns when an .ic names a
node the netlist lacks, and its transient fallback drops every .ic. The bench
fails on either, so the extracted cells must keep the internal net names.

Settling run start
------------------

The settling run now starts from a balanced loop. The logic's wrapper drives
band and trim from time zero, the behavioural ring is enabled 60 ns in, the PFD
is released before the first DAC window with a reference edge that balances each
window before the first comparison, and both slices run at trim 0. The start is
judged on the halves' C1 nodes just before the comparison's own window opens.
Under ``signoff sim`` on ee65c05 (schematic) the loop locks at 1.813 us at tt and
1.906 us at ss, with step_agreement_pct 14.86 and 13.26 % and the start's common
mode -0.05 and -0.12 mV.

**The 2 pC was a misreading.** The last note read half B 28 to 33 mV low at the
first comparison as about 2 pC in C1. Saving every node of the halves showed C1
within 0.2 mV and the drop on C2 (out) and C3 (ctl) alone. A window sinks its
143 fC pedestal through the 1.37 pF of C2 in 5.7 ns, and the ripple decays
through R C2 in about 100 ns, so ctl still reads tens of millivolts low 30 ns
later. The balanced presets therefore put a real 30 mV difference into C1, which
the LMS took up slowly while the phase error crept for about 100 cycles.

**The first window's UP pulse came short.** Released before the first window,
the reference edge's UP pulse moved almost no charge. The logic drives trim only
from its first div_clk, about 31 ns in, and the pump's trimmed sources then take
30 to 45 ns to come up, where the DAC's are up within 17 ns. In the product the
sequencer has written trim long before the loop tracks, so the wrapper now drives
the configured band and trim until the logic's registers take them, and the
behavioural ring starts at 60 ns, when the pump is up.

**The slice's edges came late.** The settling slice held the PFD at the
configured trim, so its windows sank their pedestals without UP pulses and the
ring ran slow by the halves' sag. Its first comparison came 0.45 ns late and the
1 ns step read as 0.41 ns. The slice now runs at trim 0, as the transistor slice
does, and the step reads 0.86 ns at tt and 0.95 ns at ss.

**The halves are judged on C1.** ctl carries the last window's ripple even in
lock, 2 to 3 mV on the half that took it, so the check reads the C1 nodes, which
hold 97 % of a half's capacitance.

**The run has 256 cycles.** lock_us needs two 32-cycle windows and 64 final
cycles after a lock, so 256 cycles can place a lock as late as the 4 us limit.
The settling run costs about 38 CPU minutes at tt on a loaded machine.

**The check runs take 50 steps a VCO cycle.** They shared the fit's 11.4 ps step,
which the pair does not need, since it is judged by its difference and the ring's
shift with the step is common to both runs. At the 28.5 ps step each check run
cost 13.3 CPU minutes against 19.6, and at tt the control difference read 4.433
against 4.411 mV (model 4.407), the fall ratio 0.993 against 1.001, with 0 count
errors and 9 cycles counted in each run (our driver of the bench's check stage on
ee65c05, schematic).

Logic repairs
-------------

OVERRIDE's trim field now resets to 16 and keeps a written 0 as 1, and with
cancel_enable low the sequencer keeps the LMS held and the halves tied in every
state. The logic bench gained the monitor's boundary windows (1011, 1012, 1036
and 1037 divider edges in 1024 reference cycles) and the band search over
channels from 600 to 800 MHz in 2 MHz steps on the nominal and slow tables, 23
cases against 15, in 2.2 CPU minutes. The monitor flagging at exactly 12 off is a
second planted logic fault, which only the boundary windows catch.

**The monitor can only be tested alone.** In the whole loop the drift check
drops lock long before a monitor window closes, so the boundary windows run the
monitor and its Gray edge counter by themselves in Icarus.

**The search sweep ran the wrong channels.** The bench built FREQ's fraction as
(kHz mod 32000) shifted by 20 in 32 bits, which wraps past 4 MHz, and most
channels still passed at the wrong N.F. The shift is now 64 bits wide and the
bench reads FREQ back for every channel.

**The repairs cost the slow corner its setup margin.** With the same flow
settings, the RTL of 00434bd closed at +0.617 ns setup at slow and the repaired
RTL at -0.307 ns (signoff sim flow on 217d4ad, with the bench entry enabled in a
copy), with hold still met at +0.103 ns at fast. Setup repair has not yet closed
the new path, so flow_setup_slack stands pending. Bench flow now runs in
sign-off, where it adds about 28 CPU minutes.

Flow bench time
---------------

The flow took 31.0 wall and 54.9 CPU minutes for about 680 cells. Pin access
runs three times a flow (global route, detailed route and the antenna pass) and
took 8 of the baseline's minutes, and the detailed router's first pass left 2115
violations, 1131 of them met1 shorts. One site of cell padding in global and
detailed placement left 1621 and cleared them in five passes. We also dropped the
IR drop analysis and the GDS merge, which nothing reads, and run.py now prints
each step's wall and CPU minutes. The flow then took 18.5 wall and 31.8 CPU
minutes on two cores and 12.1 wall on four, with 0 violations, +0.617 ns setup at
slow and +0.066 ns hold at fast on the RTL of 00434bd (flow/run.py at 6ccc8f5).

**The crossings are bounded, not cut.** The Gray count and the configuration
word each get a maximum delay of one div_clk period with the clock latency left
out, and the other crossings are named false paths in place of set_clock_groups,
so a new crossing is timed and shows up as a setup miss. OpenSTA's set_max_delay
has no -datapath_only, so we use -ignore_clock_latency and cut the hold check of
the bounded crossings.
