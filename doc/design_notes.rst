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
arbitrary state and puts out two or three short cycles in its first 12 ns. Had
they clocked the logic, its first modulus would have landed in a cycle that the
bench expected at the reset modulus, and the 1 ns start would have been several
nanoseconds. The bench now finds the first divider edge that is followed by a
whole reset-modulus cycle, releases the logic after that edge's div_clk and the
PFD one cycle later, and places the first comparison two reset-modulus cycles
after it. The two DAC windows before the PFD is released sink a pedestal from
the tied halves, so the filter is preset that much higher (2.1 mV at tt).

**A modulus one cycle late.** The four-cell chain takes a modulus written after
div_clk n for the cycle that ends at div_pfd n + 2, one cycle later than the
logic first assumed, so the code would have met the wrong comparison and raised
the quantization error instead of cancelling it. The loop instantiates the logic
with CODE_DELAY = 1, and the behavioural divider latches its modulus at the end
of each cycle to match.

**Code changing inside the DAC window.** The logic was first clocked from the
div_pfd edge, which lies one VCO period before the window closes, so the code
and sel changed inside the window. div_clk now comes from the fifth flip-flop,
as the window closes.

**Icarus and ngspice quirks.** A string read by $fscanf and used in a case
crashed vvp inside ngspice, so keys are read into a vector. In ngspice control
lines ``>`` is a redirection, so comparisons use ``gt`` and ``lt``. Icarus was
too slow for the 2^22-cycle run (13 minutes a case), so that run uses
Verilator, with Icarus on the first 2^16 cycles.

Closed loop
-----------

**CPU time of the transistor loop.** The kit's BSIM4 devices cost about 3 us a
device evaluation with five Newton iterations a time point, so the 23 output
buffers of the logic alone cost 2 ms a point, and the whole loop at 50 points a
VCO cycle would take over an hour a corner. The loop bench therefore times a
0.3 us slice and uses the two-run form of the plan past 25 minutes.
