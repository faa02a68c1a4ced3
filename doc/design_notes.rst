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
