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
