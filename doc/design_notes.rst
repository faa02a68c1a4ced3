Design notes
============

Each failure we met while building simsplit is kept here as a short note that says what
failed, why, and what we changed. Figures are from the schematic unless a note says
otherwise, and each names its bench, corner and run where it has one.

Kit and simulator
-----------------

**Resistor sheet value.** We first sized res_high_po_0p35 at 2 kohm per square, and the ring
came out five times too fast and the pump's reference four times too strong. The kit gives
about 1 kohm per um of length plus 0.9 kohm of heads at w = 0.35 (about 350 ohm per square),
so every resistor was sized again from a measured R against length.

**Device multipliers and a bad bin.** ``mult`` on a kit FET scales only its mismatch, and a
device with ``nf`` above one is binned by its total width but evaluated per finger, which
stopped ngspice with "Dsub negative". Every block uses unit devices with ``m=N mult=N``. A
PMOS of 0.42/20 stopped ngspice at ss with "Pclm is not positive", and three stacked 0.42/8
devices replaced it.

**Two subcircuits of one name.** The preset block and the DAC each defined inverter and
pass_gate, ngspice kept the first definitions in the whole core, and the loop deck stopped
with "Mismatch: 2 formal but 0 actual params". The preset block's inner cells carry a
``preset_`` prefix.

**Silent ngspice traps.** Outside signoff ngspice lacks the kit's spinit (ngbehavior=hsa),
so a ring deck ran 0.36 % faster than in its bench and the decks of two mismatch samples
simulated one circuit, and we diagnose only through ``signoff sim``. ngspice only warns when
an .ic names a missing node, and its transient fallback drops every .ic, so benches that
start from a recorded state fail on either.

**The standard cells.** An early note put reading the kit's standard-cell SPICE at 20 s of
CPU a process, where it costs well under a second (0.15 s in the loop bench's runs, 0.04 s
in Design review, Review of the second landing). Decks built in several threads once saw the
cell table half filled (CI run of 36a92ba), and runs sharing a folder read each other's
half-written standard_cells.sp. One reader fills the table under a lock, a pytest case runs
32 threads on a 3000-cell library, and each run has its own folder.

Bias, filter and LMS
--------------------

**Bias and references.** bias_gen's first sense device was weaker than the start-up pull-up,
so the kick device set ib_ring at 12 uA, and a stronger sense device leaves a kick below
1 fA. Its lvt output mirrors leaked 52 nA at ff and 125 C while off, and standard-threshold
switches leak 0.2 nA. An NMOS follower could not force vdd/6 across R, so a PMOS pass device
holds vmid_ref across 36 kohm.

**Filter switches at ss and -40 C.** Standard-threshold tie switches reached 10.7 kohm at
0.9 V, and the integrator's reset switches left 10.8 mV after 2 us. lvt devices give
0.41 kohm (L = 0.35) and a reset in 60 to 220 ns. At the ff, 125 C crossing the open tie
switch leaks 3 nA with 0.9 V across it.

**Integrator and comparator.** The integrator's folding sources had 0.15 V across them and
took 16 % of the signal current, and a larger drop and wider devices fixed the gain. Switch
kicks moved the comparator's reference gates by 15 mV at ff, and a 1 pF MIM on each cured
the chatter. The offset is still up to 6 mV with mismatch, K_I moves -24 and +29 % over the
corners, and the thresholds scale with the supply.

**lms_vtoi's resistor stays at 43.75 kohm.** The plan's 50.4 kohm gave 1.43 per volt,
because the body effect multiplies the resistor by 1.15 in the pair's transconductance. With
43.75 kohm the gain is 1.604, 1.586 and 1.584 per volt at tt, ss and ff, with clamps at
0.300 to 0.304 and 1.776 to 1.783 of nominal, and 1.74 (9 % high) at the ss, -40 C crossing.

**Preset settling and centring.** The halves first sat 1.5 mV off after 16 cycles (tt), from
a 3 kohm output switch in a loop with a gain of about 20 at 135 kHz, and a standard PMOS
switch 2.2 mV off at the ss, -40 C crossing. The taps sat 9 mV below vmid. Wider switches,
5 kohm units and the string's middle tied to vmid give 0.005 to 0.068 mV (bench preset) and
taps within 0.6 mV.

**Preset leakage.** With the half at 1.35 V the follower's pair had no drain room at 1.71 V,
so the guard node stopped following and the switch leaked 5.2 pA at ss, and at the crossings
a low-threshold PMOS switch leaked 14 pA. An NMOS switch in its own well, a pair of 16 times
the W/L and a 1 pF Miller capacitor give 0.0005 to 0.28 pA (bench preset, read through 1 ohm
with abstol at 1e-16, since the default resolved only 0.06 pA).

Pump and PFD
------------

**Pump current 5.5 % low.** The reference diode sat at 1.1 V drain-source while the pump
sources sat at 0.2 V. With the sources' cascode on the diode the error is below 0.1 % (bench
charge_pump, tt).

**A and B charge 0.49 % sigma apart at ss.** With a switch set for each half, the small
drivers' delay mismatch set the charge difference. One pulse switch serves both halves
through a static select gate, 0.037 % sigma over ten seeds at ss.

**The PFD.** With rst_n tied high the TSPC nodes started at random and seven of ten mismatch
seeds ran a cycle slipped, so rst_n must be low at power-up and every bench holds it low
first. Reset taken from the buffered outputs lasted 273 ps. Taken from the state nodes
through a NAND it lasts 156 ps at tt and 114 to 222 ps at the crossings.

**The dump node.** The follower's two input pairs first worked into one node near 1.15 V,
which cut off the PMOS pair and left vdump 180 mV above the halves at 0.45 V. The PMOS pair
now works into NMOS diodes, 2.3 to 5.4 mV off over the window. The NMOS-only DN dump switch
left dn_steer at 0.89 V with vdump at 1.35 V (bench pump, tt), so every pulse and dump
switch is a transmission gate.

**UP short of charge.** The steering node rides up with the half and gives what it stores
back to vdump, and UP's 31 cascode units of W 16 against DN's W 4 left UP 14.5 % below DN
(bench pump, tt). W 8 units bring UP against DN within 5 % at every corner. At 1.35 V and
trim 31 (ss) the cascode had 80 mV left, and lowering I R from 0.15 to 0.11 V moved UP
against DN there from -5.0 to -2.9 % (a scratch run outside signoff).

**Charge counted late.** The charge still on the output node's 0.31 to 0.37 pF when the
window closed had not reached the half, so the charge at 0.45 and 1.35 V read 5 to 7 % low
at tt. The bench reads that capacitance from each lead's tail and adds the charge back.

**The sel kick.** With the selects 15 ps apart a sel change moved 15 to 20 fC from B to A.
Matched drive paths and a cross-coupled pair left 0.2 fC at tt and 3 fC at ss, and antiphase
dummies of 0.7 of the select gates' width cut their channel charge from 15 to 17 fC to
0.1 to 4.6 fC (ff). Over 10 mismatch samples at ss the kick runs from -5.4 to 2.4 fC,
against 0.3 fC, and UP against DN spreads from -8.4 to 31.5 % and the charge shift from
-31 to 13 %, which we have not traced.

**The pump at the crossings.** At ss, 1.71 V and -40 C with high passives, a sel change to B
at trim 16 put 295 to 362 fC into both halves, which we have not explained. At 125 C and
1.71 V with low passives a trim 31 pulse lifts the half by about 280 mV and the UP stack
runs out of headroom at 1.35 V (charge shift down to -19.8 %, UP against DN down to
-17.2 %). At ff, 1.89 V and -40 C the rows miss by 3.2 and 0.6 %.

Pump flatness and sel kick attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The charge of a 1.5 T_VCO lead at 0.45 and 1.35 V missed its value at 0.9 V by more than 3 %
at every corner, and the sel kick reached -4.3 to 1.9 fC at ss. We made three recorded
attempts on each row, each one circuit change run with ``signoff sim signoff/simsplit.toml
pump --corner C --samples 0`` at tt, ss and ff on the pump's schematic, before the pump
moved into split_pump.

**Where the lead's charge goes.** With ammeters in a copy of the pump bench (ss, trim 16)
the DN reset pulse drew 23 fC of a lead's 178 fC at 0.9 V and 33 fC at 0.45 V, shared with
the DN steering node parked 100 to 260 mV below the half, and at 1.35 V the UP pulse gave
165 fC.

**Flatness attempt 1, reset pulse kept off the pulse node (reverted).** Driving the pulse
switches with up and not dn, and dn and not up, sent the reset pulse into vdump. The DN
charge in a lead fell from 23 to 0.6 fC at ss and 0.9 V gained 10 fC, but 1.35 V did not
move, and with no reset overlap UP against DN broke at every corner.

**Flatness attempt 2, dump gates twice as wide (reverted).** They helped at 1.35 V and hurt
at 0.45 V at ss, pushed 1.35 V further up at ff, and broke UP against DN at every corner,
since they also load the drivers and move the switches' overlap.

**Flatness attempt 3, idle cascodes off (kept on the pump schematic, not in the drawn
block).** Scratch runs first showed the UP branch giving 70 uA in the pulse at 1.35 V
against 76 uA at 0.9 V, so headroom was not the cause. The fifteen idle UP units' cascodes
stayed biased, so at 1.35 V the pulse charged their sources backwards through them. Each
trim bit now also switches its cascode gates to the rail. The charge at 1.35 V rose 6 fC at
ss, but at ff it went from 4.9 to 6.0 % above 0.9 V.

.. table:: Charge at 0.45 and 1.35 V against 0.9 V, % (bench pump, schematic, nominal devices)

   =================================  ============  =============  ==========  ==========================  ====
   design                             tt            ss             ff          UP against DN, all corners  kept
   =================================  ============  =============  ==========  ==========================  ====
   before the attempts                -5.0 to -4.2  -10.0 to -5.0  2.3 to 4.9  -2.8 to 3.7
   1, reset pulse off the pulse node  -8.5 to -2.2  -15.6 to -4.7  0.6 to 1.9  -13.1 to 12.9               no
   2, dump gates twice as wide        -4.8 to 0.7   -8.3 to -5.0   1.3 to 7.1  -10.5 to 11.9               no
   3, idle cascodes off               -4.7 to -2.4  -6.1 to -4.3   2.2 to 6.0  -2.4 to 4.0                 yes
   =================================  ============  =============  ==========  ==========================  ====

**Where flatness stands.** Attempt 3's -6.1 % at ss and 6.0 % at ff are the best figures. At
ss -7 to -8 fC remain at 0.45 V from the reset pulse's sharing and -7 to -10 fC at 1.35 V
from the UP branch. We think all of it is sharing between the steering nodes, vdump and the
pulse node, which a dump node that follows the pulsed half would remove (Design review,
Review of the second landing, V2).

**What the sel kick is made of.** With attempt 3 at ss the new half lost 0.8 to 2.4 fC
whatever the direction, which we take as the pulse node's memory of the old half about 9 mV
away, and half B gained 0.6 to 2.6 fC of channel charge that the dummies miss.

**Kick attempt 1, pulse node parked on vdump around the change (reverted).** A park gate
held the pulse node on vdump while the select gates switched (Design review, Review of the
first landed loop, T3). The kick grew, with both halves gaining up to 2.9 fC at 0.45 V,
since the park gate overlaps both select gates and each half briefly sees a sagging vdump.

**Kick attempt 2, break-before-make select with the park in the gap (reverted).** Each half
got its own enable, and the park gate was on only while neither was. The kick changed sign
with the direction, up to 5.3 fC into A and -7.1 fC into B, as the NAND and NOR enables no
longer switch the halves as mirror images.

**Kick attempt 3, select gates and dummies at half width (reverted).** The worst kick fell
by about 40 % at every corner, but the select gates' drop doubled, and at ss, 1.35 V and
trim 31 UP fell 5.3 % below DN, which breaks pump_up_down.

.. table:: Sel kick, fC, and UP against DN, % (bench pump, schematic, nominal devices)

   ==============================  ===========  ===========  ===========  ==========================  ====
   design                          tt           ss           ff           UP against DN, all corners  kept
   ==============================  ===========  ===========  ===========  ==========================  ====
   flatness attempt 3              -3.7 to 0.7  -4.3 to 1.8  -4.6 to 0.3  -2.4 to 4.0
   1, park on vdump                -6.4 to 2.8  -6.6 to 4.9  -7.2 to 1.2  -2.4 to 3.9                 no
   2, break-before-make with park  -5.7 to 3.2  -7.1 to 3.2  -4.8 to 5.3  -2.4 to 4.5                 no
   3, select gates at half width   -2.3 to 0.8  -2.5 to 1.6  -2.5 to 0.1  -5.3 to 3.9                 no
   ==============================  ===========  ===========  ===========  ==========================  ====

**Why the kick is out of reach with one shared pulse node.** 0.3 fC lets the new half give
the pulse node at most 0.6 fC, so its memory alone would need under about 65 fF against our
estimate of 0.2 pF. The kick falls at best in proportion to the select gates' width, so
0.3 fC needs gates 14 times narrower, whose drop at trim 31 and 1.35 V would grow from about
14 to 200 mV (ss). No attempt came near, so the ten samples were not run.

Split pump layout
~~~~~~~~~~~~~~~~~

split_pump holds the pump and the DAC's output stage as one subcircuit, moved unchanged from
charge_pump and dac (the same 312 devices when flattened). layout/split_pump.py draws it
with gdstk in five rows, with the halves as mirror images about the vertical axis. At commit
562d916 DRC (the kit's KLayout deck and Magic's full rules) and LVS in netgen pass, and the
block is 171.97 by 128.59 um (22114 um2) with 2871 fF of wiring.

**First DRC run.** The first drawing failed twelve rules. P+ gate contacts sat 0.19 um above
the diffusion (licon.9 with psdm.5a), met2 bars enclosed their end vias by 0.055 um (m2.5),
cuts snapped one by one came out 0.175 um long or 0.185 um apart, and MIM plates stood
0.7 um from met3 (capm.11). Contacts, bars, cut placement and plate spacing were redrawn to
the rules.

**Output wiring out of balance.** With A's and B's select gates alternating across the axis,
the extraction gave 54.5 fF on out_a and 58.3 fF on out_b. Each half on its own side, with
both outputs on one mirrored, shielded track, brought them within 0.3 %.

**Select lines coupled unevenly.** At commit 1d8922e out_a coupled 2.3 fF more to sel_t than
to sel_b, and out_b 1.4 fF more to sel_b, about 7 fC between halves a sel change.
Five-finger PMOS select gates, the sel tracks on top and their trunks 10 um away leave an
estimated 0.6 fC at 1.8 V.

**Window-gate wiring out of balance.** At commit d6427fb gate_a_bar carried 25.8 fF against
21.3 fF on gate_b_bar, and the split bench read 0.233 to 1.490 % against 0.5 %. Mirror pairs
on fixed tracks (8fe9410) left B taking about 0.77 fC more at every code and voltage
(0.495 to 0.685 %). A supply track beside sel_t and 6 um to every other trunk (562d916) gave
0.014 to 0.051 % at tt, ss and ff. Equal totals alone do not help, since making out_a and
out_b 60.7 fF each read 0.825 %.

**A/B mismatch that was code history.** The split bench first sent every cycle through one
chain and read 1.11 % at 0.45 V on the symmetric schematic (tt), because a -32 cycle after
another -32 and a sel change took 1.6 fC more than one after +31. With a chain for each half
the schematic gives 0.0001 %. That memory has not been traced.

**Split bench past its time limit.** On the extraction (about 900 capacitors a chain at
20 ps steps) the bench stopped at its 20 minutes. It steps at 50 ps, shares the code and
trim buffers between its six chains and may take an hour.

Benches on the extracted split pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At commit b189a33 signoff/simsplit.toml gave split_pump its layout, so the pump, cancel,
spur and loop benches ran Magic's extraction (capacitance only, 929 wiring capacitors) with
every other block from its schematic. The table sets these runs against the schematic's,
each from ``signoff sim`` at one corner without mismatch samples. ``make extraction-table``
prints it from the runs' folders.

.. table:: Schematic against extraction of split_pump (signoff sim, no mismatch samples)

   ===================================================  =============  ====================  ====================
   figure                                               bench, corner  schematic (491c32e)   extracted (b189a33)
   ===================================================  =============  ====================  ====================
   UP charge, 1.5 T_VCO lead, half A at 0.9 V, trim 16  pump, tt       191.045 fC            210.117 fC
   pump charge at 0.45 and 1.35 V against 0.9 V         pump, tt       -4.973 to -4.149 %    -3.712 to 5.077 %
   pump charge at 0.45 and 1.35 V against 0.9 V         pump, ss       -9.932 to -5.000 %    -5.910 to 6.305 %
   pump charge at 0.45 and 1.35 V against 0.9 V         pump, ff       2.292 to 4.902 %      -0.228 to 8.965 %
   UP against DN                                        pump, tt       -1.943 to 2.488 %     -0.411 to 8.272 %
   UP against DN                                        pump, ss       -2.774 to 3.657 %     -5.406 to 8.224 %
   UP against DN                                        pump, ff       0.985 to 3.565 %      -0.603 to 13.474 %
   sel kick, nominal devices                            pump, tt       -3.2664 to 0.7392 fC  -7.5461 to 3.1236 fC
   sel kick, nominal devices                            pump, ss       -4.5036 to 1.7761 fC  -5.9476 to 3.3682 fC
   sel kick, nominal devices                            pump, ff       -4.7420 to 0.3068 fC  -6.4041 to 2.7683 fC
   A/B mismatch, worst voltage                          split, tt      0.0001 %              0.0476 %
   suppression without mismatch                         cancel, ss     20.74 dB              15.00 dB
   LMS gain                                             cancel, ss     0.9634                0.9467
   reference spur                                       spur, tt       -51.51 dBc            -57.36 dBc
   reference spur                                       spur, ss       -53.80 dBc            -60.25 dBc
   reference spur                                       spur, ff       -50.17 dBc            -49.96 dBc
   CPU minutes, tt, ss and ff                           pump           3.21, 2.68, 3.42      8.01, 6.65, 7.77
   CPU minutes                                          split, tt      7.28                  11.70
   CPU minutes                                          cancel, ss     20.15                 30.59
   CPU minutes, tt, ss and ff                           spur           11.38, 12.35, 15.83   14.00, 13.86, 17.11
   ===================================================  =============  ====================  ====================

**Wire estimates that the extraction replaced.** up, dn, dac_window, dac_steer and
dac_output_bias load no gate outside split_pump, so their 5 to 20 fF estimates stood for
wiring the extraction carries (12 to 61 fF a net). They left the core and benches with the
layout. signoff has no drc, lvs or pex group for a configuration of kind models, so those
checks stay with signoff/split_pump.toml.

**UP against DN on the extraction.** UP pumps up to 8.3 % more than DN at tt, 8.2 % at ss
and 13.5 % at ff, and at tt the UP pulse into A at 0.45 V grows from 181.9 to 219.4 fC while
DN grows only from 185.5 to 203.2 fC. The PFD's reset overlap dies in the drawn phase
splitter, so no DN overlap reaches the switches (Design review, Review of the second
landing, V1).

**Suppression falls to the row's limit.** At ss without mismatch the cancel bench gives
15.00 dB against 20.74 dB, with pump_ab_ratio 1.008 against 0.9988, while the split bench
holds A and B within 0.05 % with both halves held. The surface changes sel every cycle, and
the sel kick on the extraction is about twice the schematic's at tt, so we take it as the
lead.

**The spur falls at tt and ss.** The ripple's first harmonic halves at tt (469 to 239 uV).
This comes from the overlap pulses the extraction loses (V1), not from a better layout.

**Back to the schematic in sign-off.** The extraction misses pump_up_down, leaves
suppression without margin and would add some 180 CPU minutes a sign-off run, and ``make
loop`` on it at tt (21cbf97) hit the bench's 120-minute time-out while sharing the machine
with a CI run. Sign-off simulates split_pump's schematic with the wire estimates back, and
the split bench stays on the extraction.

Cancellation DAC and its benches
--------------------------------

**Pedestal and bank gains followed the output voltage.** Window switches at the outputs
swung about 100 fF, so the pedestal moved -21 and +24 % at 0.45 and 1.35 V, and per-half
cascodes let an idle source float up (217 fC on A, 191 fC on B). All sources sum on one
low-voltage node with one always-on cascode whose drain alone is switched. Disabled bits,
whose drains drifted near vdd and dumped 100 fC when enabled, park on a spill node. The
pedestal still moves about 12 %, and the banks differ by 1 % at tt and 3 to 4 % at ss and
-40 C.

**Codes landed a cycle late.** The first surface deck changed each code after its own
cycle's divider edge, so at tt a code of 15 left 60 fC where almost none was expected. Codes
change three VCO periods after the previous divider edge, and a test checks the timing.

**The DAC's bits do not add up.** At tt code 31 sank 144 fC against 112 fC for the sum of
its bits, 2.6 LSB of nonlinearity in a surface built from bits. Half A gets every code and
half B eight. Under mismatch, codes rebuilt from bits read suppression 0.9 to 1.6 dB high,
so a sample measures every fifth code of half A beside its bits (every sixth missed by up to
0.57 dB).

**The surface's time step.** At T_VCO / 7 the charges moved up to 3 fC cycle to cycle, and
T_VCO / 14 read about 0.5 dB below T_VCO / 20 and still moved them 0.44 fC rms between two
orders (2.0 dB at ss). T_VCO / 28 raised suppression_without_mismatch at ss from 20.79 to
23.06 dB. ngspice's error control at trtol 1, steps at most T_VCO / 2 apart, now reads
0.05 fC rms off a trtol 0.5 reference at half the CPU.

**A surface cycle remembers the one before.** Dealing the points to four workers in turn
gave 20.64 dB against 22.21 dB from one run (ss, sample 2), the charges moving 1.6 fC rms
with the previous cycle's charge. The runs cut the single run's order and start with the
cycle before their first point. The model still lacks this memory (Design review, Review of
the second landing, V10).

**The surface run is slow.** About 670 devices cost 13 ms a time point, 17 CPU minutes a
sample at ss against the plan's 3. A sample measures only what mismatch changes, 73 of the
101 points, and gave 22.97 and 22.96 dB against 22.77 and 23.12 dB on the whole surface
(``make cancel-compare`` at e484147), at 7.2 CPU minutes.

**The DAC slip as a planted fault.** A 16-weight cell of 20 units is held to
suppression_without_mismatch, one cancel run at ss without mismatch, since the ten samples
again would cost ten times that. A patched copy gives 9.79 dB against 15 (signoff sim at
e484147, 11.6 CPU minutes), where the model predicts 10.0 dB.

**The spur bench found no period at ss.** At ss the ring's first edge comes 7.3 ns after
enable, so the eighth edge of a 21.8 ns run fell past its end, and bands stepped in one
transient then misread at tt (band 6 at 964 against 1006 MHz). Each setting runs its own
transient counted from 30 ns, and the band is found by bisection (-51.52 dBc at tt, signoff
sim at 0a300d9).

Ring and divider
----------------

**Ring speed and start.** With L = 0.3 inverters band 7 reached only 543 MHz at ss, and
minimum-length inverters with L = 0.5 starvers reach the range at every corner. Four
pseudo-differential stages can latch in the common mode, so the core has a ring enable of
its own whose rising edge starts the ring from a known state.

**The ring drew current while off.** The start state joins p0 and n0 of stage 0 through its
shared rails, 118 uA at ff and 125 C. Switches on en between each latch and its stage's
rails leave 8 nA at tt, 0.19 uA at ss and 8.0 uA at ff at 125 C, all leakage (bench ring).

**Ring deck with the whole divider.** The chain on ph0 cost about 60 s of CPU a transient at
tt. Its clock buffer with loads for cell 0 and the retimer gives the same frequency within
0.01 % at a fifth of the CPU, so the model's ring decks use that.

**The divider bench's case test never held.** The ring-driven divider bench compared strings
with ngspice's ``if``, which compares numbers only, so every run had band 0 at 0.45 V. It
picks by band number, and at about an hour of CPU a corner it runs as ``make
divider-loaded`` outside sign-off (divider_core_load, pending).

**The divider bench cost 20 CPU minutes.** Each of its nine runs reloaded the kit and
stepped its operating point, and 45 % of its periods were margin. It starts from a recorded
state by .ic, changes sources by alter and stops after the last div_clk, 13.9 CPU minutes at
tt against 20.1 (signoff sim at 92df266). The step stays at T_VCO / 50, since
T_VCO / 20 moved the window by up to 0.009 T_VCO.

Ring and bias over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Band 0 started at 714 MHz at ff, 125 C and 1.71 V.** The ring bench had fed the ring an
ideal 20 uA, while bias_gen's beta multiplier rises about 52 % from -40 to 125 C. The ring
has its own reference in bias_gen, an lvt gate-source voltage across res_high_po, so ib_ring
falls 20 to 23 % over temperature, and the ring covers 600 to 800 MHz with at least 15 %
overlap at every corner and both temperatures.

**The ring runs faster hot at a fixed current.** With an ideal 20 uA the frequency at 0.9 V
rose 14.5 % (band 0) and 9.6 % (band 7) at tt. A replica leg holds the control device's
gate-source voltage across the leg resistance. Its first form, with 0.2 pF on the gate, did
not settle within the 60 ns runs, and the capacitor is gone.

**Open: the drift misses plus or minus 5 %.** From -40 to 125 C the drift runs from +8.5 to
-2.2 % at tt, +15.2 to +2.7 % at ss and +2.8 to -6.2 % at ff, falling from band 0 to band
7 at every corner, and +13.0 to +1.1 % at the ss, -40 C crossing with low passives. One
temperature slope can only centre that spread, so ring_drift stays pending for a slope that
depends on the band (Design review, Review of the second landing, V6).

**Bias line noise.** The ring's mirror gates sit behind 217 um of res_high_po and 7.3 pF of
MIM, 96 kHz at tt (74 to 126 kHz over the corners). That time constant cannot settle in the
sequencer's 4 us bias state, so a bypass shorts the resistor until a one-shot from en times
out (1.05 us at tt, run once outside CI).

Loop bench
----------

**Co-simulation.** A Verilog divider beside the logic crashed ngspice, which takes one
d_cosim instance, so it is built from XSPICE gates. The logic stayed unknown without a
divider edge before its reset ended, so rst_n falls after the start. At ss the shim printed
"time reversal" with the logic 6.7 ps ahead, so the bench prints cosim_skew_ps and fails
above 20 ps.

**CPU time of the transistor loop.** The kit's BSIM4 devices cost about 3 us an evaluation,
so the logic's 23 output buffers alone cost 2 ms a time point, and the whole loop on
transistors would take over an hour a corner. The bench uses the plan's two-run form,
ten-cycle check runs on the whole deck beside a settling run with the ring and divider
behavioural.

**No operating point for the whole transistor deck.** Gmin and source stepping failed at
every corner, and the transient fallback dropped the .ic presets, so the check runs started
with the filter at 0.13 V. A 1 Gohm shunt on every node (``.option rshunt=1e9``) converges
with the presets held and moves both halves alike by about 0.03 mV/us. A first guard against
the fallback also stopped the ring decks, so it watches loop decks alone.

**Start-up edges of the divider.** The transistor divider's first edge comes at 8.7 ns where
the behavioural one's comes at 29.3 ns, so check runs timed from the behavioural slice
started 8 ns off, and its start-up div_clk at 5.5 ns wrote an extra trace line. Each form
has its own slice with the PFD held in reset, whose third divider edge is the first
comparison. A preset read 4 ns after a DAC window took 52 mV of ripple for droop, so the
preset is the lock voltage.

**The end-of-run control move is not a sign test.** A working loop in the linear model gave
+1.35 mV at 250 MHz/V and -0.96 mV at 400 MHz/V, since the control turns back by the tenth
cycle. Each run's mean control gives +4.2 to +8.6 mV over 150 to 400 MHz/V and 0.6 to
3 times the pump current, and -26 mV with UP and DN swapped.

**What the checks could miss.** The bench kept the best of 25 trace shifts, so a code or
divider a cycle off still counted clean, and in the linear model a code a cycle late still
locks in 1.63 us with 66 ps rms left. Now the slice names the first comparison's trace line
and a better shift fails, and the residual over the last 64 settling cycles has a 10 ps row
(0.03 ps with the code on time).

**The ten-cycle runs started away from the lock point.** At the preset the transistor ring
ran up to 0.7 % slow at ss, and the loop settled with the reference 150 to 550 ps less ahead
than the settling run. The slice measures the core ring and the fit is scaled to it, and the
pair is judged by its difference (Design review, Review of the first landed loop, T8, and
Review of the revised plan, U1).

**Every ring sweep point paid for its own operating point.** The ring deck's operating point
takes about 7000 Newton iterations (12 s at tt), and the block step ran a process a control.
The sweeps step band and control as PWL plateaus in one transient.

**The fit ran 0.19 % slow against the core ring.** The ring's start kicks both filter nodes
up about 6 mV, so the bench compares at the mean control over the same edges, which left
0.12 %. The rest was trapezoidal step error, so the sweeps run at 0.6 of the step and the
slice prints its mean step as transistor_step_ps.

**The ring fit diverged at ss.** The bias line was still settling when a plateau was read,
so the probe pair gave 120 against 525 MHz/V and fit errors of -0.34, +1.27 and -2.92 % (CI
run of 36a92ba). Every sweep opens with a plateau it throws away and fails if its lead still
drifts, and the fit converges in two rounds.

**A drift that took the core's path name.** ``make loop`` at tt on commit 4856354 fitted
(band 1, 0.9517 V, 366.8 MHz/V, trim 11), and its settling run stopped at once because the
window's drift had taken the settling core's path name. The drift has a name of its own.

**The core offset at ff was the time step.** Trapezoidal integration runs the ring slow by
about 4.7e-6 of its frequency per ps squared of step. At the 28.5 ps maximum the core takes
long steps through the ring's edges and read 0.12 % below the fit, at 17.1 ps its many short
steps read 0.06 % above, and at equal rms steps core and ring deck agree within about
0.02 %.

**The core ring settles after its enable.** Against the settled fit the core ring ran
+0.31 % at 15 ns and +0.04 % at 75 ns at tt, so the +0.120 % in the CI run of 36a92ba was
its start-up, and at ss the bias line's kick decays in about 76 ns. The band write at about
5 ns kicks it again by 0.09 %. The slice runs 315 ns at an 11.4 ps maximum step and reads
from 250 to 313 ns in two halves that must agree within 0.02 %, which gave +0.0402 and
+0.0310 % at ss.

**The check runs counted one trace line early.** With the ring running from time zero, a
div_clk before the logic's reset writes an unknown trace line. Skipping a divider edge gave
6 count errors and 7 better alignments in every check run, and counting that line gives
0 and 0 at every corner.

**Loop runs past their time.** A run at tt on a shared machine was stopped after 72 minutes,
so the bench's limit is 120 minutes. In the CI run of 36a92ba the loop bench started 40
minutes in, behind the cancel samples, so the loop's rows stand first in the locked limits,
and the bench stops at once when the core ring misses the fit by over 0.05 %.

Loop bench back in sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sign-off runs the whole loop bench at tt, ss and ff. loop_cpu asks at most 65 CPU minutes a
corner. Three recorded attempts brought the bench to 94.3, 86.2 and 101.4 CPU minutes at tt,
ss and ff side by side on cb94141, and to 95.1, 86.0 and 104.3 in the .ci/run of a2b5029,
where the settling run took about 33.5, the slice 14.5 to 17.7 and each check run 12.7 to
19.0. No run was cut to meet the aim.

**The CPU figure followed the machine's load.** Sign-off ran both configurations with a job
for each core, and each loop corner with up to five ngspice runs, so 9 to 15 processes shared
8 cores. On the schematic, alone under ``signoff sim`` on 5ecc4f7, the bench took 32.5 CPU
minutes at tt (10.6 in the settling run, 5.9 in the slice), against 89.2 in the .ci/run of
746fdcc. A 0.4 us cut
of the tt settling deck from that run took 30.0 and 37.4 CPU seconds alone in two runs, and
means of 35.9, 42.8 and 52.7 in 8, 12 and 16 copies side by side. Other machines met the row
on the same commit, so the row's pending entry failed sign-off there. make signoff now gives
the IP's configuration the cores less three, the drawn block two, and the loop's three
corners three shared ngspice slots. In the .ci/run of ad0d979 the bench took 39.3, 36.3 and
43.8 CPU minutes at tt, ss and ff at loads of about 5, and the whole run 48.3 wall minutes.

**CPU attempt 1, KLU on every transient deck.** KLU took 0.72 to 0.80 of SPARSE's CPU with
equal figures (Design review, Review of the second landing, V7), so every transient deck
sets it and the .noise decks keep SPARSE.

**CPU attempt 2, the ring fit from short runs.** Each ring sweep enabled the ring at 0.5 ns,
which kicked the bias line, and the four sweeps took 34.2 CPU minutes at tt. The ring starts
from its operating point with the one-shot timer high, within 0.0005 % from 10 ns, and the
fit takes short runs, each its own process, 11.4 CPU minutes at tt on cb94141.

**CPU attempt 3, the check runs at 50 steps a VCO cycle.** The check runs shared the fit's
11.4 ps step. Judged by their difference, they need only the 28.5 ps step, 13.3 CPU minutes
a run against 19.6 at tt, with the control difference at 4.433 against 4.411 mV (model
4.407) and 0 count errors (Settling run start).

**Three attempts on model_agreement.** On cb94141 step_agreement_pct read 38.24, 51.11 and
31.72 % at tt, ss and ff against 20. I_P from the slope between leads of 1.0 and 2.0 T_VCO
moved tt from 37.90 to 38.24 %. Starting the model at the nominal 1 ns gave 29.8, 46.8 and
24.5 % at tt, ss and ff, with no single loop-gain scale to fit. Balanced presets gave
98.26 % at tt. The unbalanced start remained the cause (Settling run start).

Settling run start
~~~~~~~~~~~~~~~~~~

The settling run starts from a balanced loop. The logic's wrapper drives band and trim from
time zero, the behavioural ring starts 60 ns in, the PFD is released before the first DAC
window with a reference edge that balances each window before the first comparison, and both
slices run at trim 0. Under ``signoff sim`` on ee65c05 the loop locks at 1.813 us at tt and
1.906 us at ss, with step_agreement_pct at 14.86 and 13.26 % and the start's common mode at
-0.05 and -0.12 mV.

**The settling run did not lock.** With the PFD held, the window before the first comparison
left half B 28 to 33 mV low at tt, which we first read as 2 pC in C1, and balanced presets
left the halves 30 mV apart and no lock within 200 cycles. C1 in fact sat within 0.2 mV, and
the drop was ripple on C2 and C3 from the window's 143 fC pedestal, so the start is judged
on the C1 nodes.

**The first window's UP pulse came short.** The logic drives trim from its first div_clk,
about 31 ns in, and the pump's trimmed sources take 30 to 45 ns more to come up. In the
product the sequencer writes trim long before the loop tracks, so the wrapper drives the
configured band and trim until the logic's registers take them.

**The slice's edges came late.** The settling slice held the PFD at the configured trim, so
its windows sank pedestals without UP pulses and the 1 ns step read as 0.41 ns. At trim 0 it
reads 0.86 ns at tt and 0.95 ns at ss.

**The run's length.** lock_us needs two 32-cycle windows and 64 cycles after a lock, so 160
cycles could place a lock no later than cycle 33. 256 cycles place it as late as the 4 us
limit, at about 38 CPU minutes at tt.

Phase-domain model
------------------

**The model bench missed the preset block.** It checks that every block the core
instantiates is in its netlist, and stopped because preset_block was not in its cell list.
The model, cancel and spur benches list the dump follower and the preset block.

**Model bench runs.** The filter's noise run did not converge with the ring enabled, so the
ring is stopped for it. The clock buffer read at its output at the switching point gave
19 ps from a small-signal gain far above what an edge sees, so it is read at the input
against the input edge (0.18 ps at tt). A DC sweep of the V-to-I took 3.8 CPU minutes, and a
slow ramp of vint gives the same gain and clamps in 13 s.

**LMS at an integer channel.** Band 6 reaches the range only at 800 MHz, an integer channel
where e_cp is zero, so its settling case read 202 us from the integrator's offset alone. The
logic holds the LMS there, so the model runs each band's LMS cases at N.9.

**Jitter far above 15 ps.** The first estimate gave 73.0 ps at tt, nearly all from the
ring's bias line. With the 100 kHz low-pass on the line the model gives 35.8 ps, 35.3 ps of
it from the ring (.ci/run of a2b5029), whose nodes give 30.4 ps and its bias line 18.1 ps in
the model's own split. The node term is read at an unstable midpoint and the nbias mirror is
left out (Design review, Review of the second landing, V5).

**The drift case lost lock at every corner.** Locked on the -40 C tables, the channel lay
outside its band on the 125 C tables, 42 % faster at vmid at tt. With the ring's own
reference drift_lock_held is 1 at every corner, and drift_gain_min at ss (0.69) stays
pending.

**The ring's noise read the wrong node and missed a line.** The model bench gave 35.8 ps at
tt, 35.3 ps of it from the ring, with its node term read while stage 1's latch sat at its
unstable midpoint and without the nbias mirror (Design review, Review of the second landing,
V5). We now take the ring device by device. Flicker comes from each stage transistor's
measured gate-offset sensitivity times its gate-referred flicker from .noise, white noise from
.noise with the 24 stage nodes held at 16 instants of the cycle weighted by the impulse
sensitivity at each device's drain and source, and the pbias and nbias lines from one .noise
through their own measured sensitivities. On the same ring at tt the ring gives 23.3 ps
(lines 20.9, control legs 2.8, stage devices 10.0) and L(1 MHz) -85.5 dBc/Hz, 24.0 ps in all.

**One-sided gate offsets read a starver's bend as slope.** A PMOS starver read -1646 MHz/V
from +5 mV and +416 MHz/V from -5 mV, because at 5 mV its curvature (about -0.21 MHz/mV2)
moves the frequency as much as its slope. The slope now comes from the +5 and -5 mV runs
from one settled state, and the four starvers sum to within 8 % of pbias and 14 % of nbias.

**Noise generators the reader skipped.** The lines' device shares first summed to 69 % of
the total, because ngspice names resistor noise onoise_r.PATH with its own generators and the
reader skipped that form. The reader takes both forms and the bench refuses shares more than
2 % off the total. At ff the kit gives the output buffer's nfet a channel-noise generator of
nan, so the reader keeps such values and the ring refuses a nan only in its own devices.

**Bandwidth judged on rules the logic does not follow.** The model bench judged each band at
the channel nearest vmid, counted at vmid plus and minus a fixed 0.15 V and rounded the trim
as Python does, so at tt it reported 1.35 MHz for band 4 at 800 MHz, a channel the logic's
search gives to band 3. The preset taps sit one unit of a twelve-unit string either side of
vmid and follow the supply, the RTL rounds halves up, and the search keeps the band whose
floored 128-cycle count lies nearest 128. The bench now sweeps 600 to 800 MHz in 5 MHz
steps, each channel in the band the logic's golden search keeps and trimmed by its golden
rule from counts at the taps, with K_VCO and I_P at its lock voltage. tt and ss then hold
1.87 to 2.13 MHz with at most 0.85 dB of peaking, and drift_gain_min at ss reads 0.74.

**Bandwidth at ff, 600 and 605 MHz.** At ff band 0 serves 600 to 790 MHz, so 600 MHz locks
at 0.589 V where K_VCO is 361 MHz/V against the 476 MHz/V secant between the taps, and trim
7 gives 1.475 MHz against 1.5. The cure is the ring's linear control path (Design review,
W4), so loop_bandwidth stays pending.

Logic and flow
--------------

**The band search kept band 0.** The register block's state entry took priority over the
step updates, so the search's last decision was dropped and ``make logic-directed`` read
band 0 where band 3 was expected. Step updates come first, and the state entry overrides
only timers and windows.

**The trim was 2 where the rule gives 1.** The trim came from the gain count difference
after saturating it to MEASURE's 10 bits, so 1760 gave round(1760 / 1023) = 2. It uses the
unsaturated 12-bit difference, and the directed run checks all 4096 differences.

**A new port broke a bench build.** Verilator rejects a loop_logic instance that leaves a
port out, which stopped the MASH check when e_cp became an output and again when a
registered e_cp got a port. Both testbenches leave e_cp open explicitly, and the
near-integer detector takes e_cp through a register in simsplit_logic, which shifts its
1024-cycle blocks by one cycle and can flip only a block within 1/64 of the threshold.

**The logic bench's own faults.** Its analog model moved the divider reference the wrong way
on a cycle slip, so the error doubled every edge. Every case after the first ran in no time,
since cases share one simulation and edges were timed from zero. A refused FREQ write's
pslverr was taken for a broken bus, and a uniform drift could not move a channel to the next
band, so the heating case gives each band its own drift.

**Icarus was too slow for the monitor-phase sweep.** The 1024 phases at 0.73 s each would
take 12 minutes. Verilator runs the sweep at about 0.03 s a phase, and the cases and reset
test stay in Icarus.

**The monitor bench's ring fit stopped at ff.** Probes placed from a guessed 250 MHz/V
spanned 649.0 to 695.2 MHz, while band 0 tunes at about 465 MHz/V and makes the channel near
0.835 V. The bench measures the band across the whole window first and stops with its span
when the channel lies outside it.

**The monitor bench read a ring still settling.** After its enable the ring ran 0.3 % fast
at 20 ns at ff and readings scattered by about 0.03 %. Each case runs from its own enable,
is read from 200 ns in two windows that must agree within 0.05 %, and aims 0.025 % onto the
hard side, so the flagged windows clear the threshold of 12 by 8 to 9 counts and the silent
ones stay 6 to 7 inside.

**The IP model's monitor window and lock time.** The behavioural model advanced its monitor
window in the edge that restarted it, reading 1023 where the RTL reads 1024, and its
testbench read the cycle counter on the edge that increments it (3266 or 3265 cycles by
process order). The window advances before the state update and the counter is read on the
falling edge, 3264 cycles as on the RTL. Icarus 13 takes no unpacked array parameter, so the
band table is two packed vectors.

**No whole run left a report.** The CI run of 36a92ba was stopped after 117 minutes, before
signoff wrote report.json, so ``make report`` failed. The .ci/run of a2b5029 left one, and
the self-test report comes from it.

**cocotb silences the power run's VCD.** The Icarus runner passes ``-none`` to vvp unless it
dumps the whole run itself, which makes every ``$dumpvars`` a no-op. The power step runs
through a small runner without the flag.

**Logic power above the plan's 3 mW.** ``make logic-power`` reads 1024 cycles in track on
the routed netlist into OpenSTA. It gave 3.55 mW, and 3.87 mW on 5a2ab73 (flip-flops 1.55,
clock tree 1.68, other gates 0.63 mW) after the repair target added buffers. The loop bench
reads this estimate from the target's file in place of a 3 mW constant and fails if the file
is missing or garbled.

**Yosys's reader stops on the LFSR function.** read_verilog -sv stops at its return
statement (Design review, Review of the first landed loop, T11), so the flow reads the RTL
with read_slang.

**The divider-rate path did not fit 11 ns.** div_clk is timed at 11.0 ns, the ring's
1444 MHz at ff over modulus 16, and the whole divider-rate datapath sat in one cycle,
arriving after 24.7 ns at the slow corner. We pipelined loop_logic without moving an output
by a cycle, with the LFSR a step ahead and the CODE_DELAY stage registering e_cp and the
requantizer's inputs.

**Pipelining alone left the path 6.7 ns short.** The platform maps adders to ripple chains
of about 1 ns a bit at the slow corner. Adders built for delay, the first cycle's sums
selected after the adders, one wide adder in the residue loop and a modulus picked by the
late carries left -0.407 ns at slow on the routed block. tests/test_code_delay.py holds the
delayed code to the undelayed one, and failed a copy that dropped the integer-channel gate.

**The flow bench ran past its time.** The first flow took 51.7 wall minutes and was stopped
under signoff sim at 45. Later it took 31.0 wall and 54.9 CPU minutes with 2115 violations
after the router's first pass. One site of cell padding in placement and no IR drop analysis
or GDS merge gave 18.5 wall and 31.8 CPU minutes on two cores (flow/run.py at 6ccc8f5), and
the flow bench now takes about 17 wall and 30 CPU minutes on two cores (signoff sim flow on
e4f6f8c).

**Crossings cut, not bounded.** set_clock_groups left the Gray count and the configuration
word untimed. Each has a maximum delay of one div_clk period with the clock latency ignored
and its hold check cut, and the other crossings are named false paths, so a new crossing
shows up as a setup miss.

Logic timing closed
~~~~~~~~~~~~~~~~~~~

Three changes to loop_logic and one to the repair target closed the last 0.41 ns with the
clocks, derate and hold margin unchanged. On commit 5a2ab73 the routed block met setup with
+0.671 ns at slow and +4.541 ns at fast and hold with +0.446 and +0.094 ns, with 0 routing
violations (signoff sim flow, 31.0 wall and 54.9 CPU minutes).

**Adder chains in series.** The MASH took its second carry from acc2 plus the first sum,
e_cp was a negation behind the first sum, and the requantizer compared, subtracted and
compared again inside its residue loop. One sum now gives both carries, e_cp's low bits are
summed directly from inverted operands, and the dither byte goes into a second sum beside
total, so the code comes straight from an adder.

**Repair gave back its margin.** The repair stopped at 0.1 ns after floorplan, and the clock
tree and global routes took about 0.9 ns back. SETUP_SLACK_MARGIN at 0.5 ns holds +0.547,
+0.475 and +0.353 ns after floorplan, clock tree and global routing.

**Synthesized slack moves with small edits.** ABC's mapping moved the worst slack by up to
0.5 ns between edits that left the depth alone. A signal rename in the requantizer gave a
different netlist and was left out, so Icarus still prints a harmless constant-select
message for code_raw.

**Gate-level heating case.** ``make gate-level`` on the routed netlist of 5a2ab73 put lock's
fall in the heating case at reference cycle 4715 against 4720 on the RTL. A divider edge
less than the flip-flops' 1 ns before a reference edge is counted a cycle later on the
gates, so the drift reads -3 where the RTL reads -2. Both are right for an asynchronous
count, so the comparison must allow it (Design review, Review of the second landing, V13).

Logic repairs
~~~~~~~~~~~~~

OVERRIDE's trim field resets to 16 and keeps a written 0 as 1, and with cancel_enable low
the sequencer holds the LMS and ties the halves in every state (Design review, Review of the
second landing, V14). The logic bench gained the monitor's boundary windows (1011, 1012,
1036 and 1037 divider edges in 1024 reference cycles) and the band search over 600 to
800 MHz in 2 MHz steps on the nominal and slow tables, 23 cases against 15 in 2.2 CPU
minutes.

**The logic bench could not see the monitor's threshold.** The planted sign fault failed
14 of 15 cases, but a monitor flagging at exactly 12 off passed, since no case sat near the
threshold (V12). That off-by-one is a second planted logic fault, which only the boundary
windows catch.

**The monitor can only be tested alone.** In the whole loop the drift check drops lock long
before a monitor window closes, so the boundary windows run the monitor and its Gray edge
counter by themselves in Icarus.

**The search sweep ran the wrong channels.** The bench shifted FREQ's fraction by 20 in
32 bits, which wraps past 4 MHz, and most channels passed at the wrong N.F. The shift is
64 bits wide, and the bench reads FREQ back for every channel.

**The repairs cost the slow corner its setup margin.** With the same flow settings the RTL
of 00434bd closed at +0.617 ns setup at slow and the repaired RTL at -0.307 ns (signoff sim
flow on 217d4ad), with hold met at +0.103 ns at fast. The repairs touch only ref_clk logic.
The failing paths were on div_clk (the requantizer's code, the modulus and the near-integer
sum), which sat within half a nanosecond of the period after synthesis either way, so any
edit moved them. Each requantizer sum now takes its operands directly, a negative code's
magnitude has a sum of its own, and the near-integer detector forms its sum for both signs
of e_cp so the late sign only picks one. A yosys equivalence proof against the previous RTL
shows the same function. Bench flow under signoff sim on e45330b gave +0.721 ns setup at
slow, +0.078 ns hold at fast and 0 routing violations. A split of the requantizer at bit 20
with four candidate codes was worse after synthesis (-0.62 ns) and was dropped.

**A size cast widened before it inverted.** A first draft of the detector wrote
``31'(~e_cp[19:0])``, which widened the part-select to 31 bits before inverting it and set
bits 20 to 30. A 3000-cycle simulation missed it and the equivalence proof caught it. The
detector now inverts into a 20-bit net first.

**Gate-level comparison on a legitimate one-cycle difference.** The logic bench now records
the events that follow a divider count (lock falls and rises, integrator resets, the first
untied cycle, a case's end) apart from what each check saw, and make gate-level holds those
within 8 reference cycles and everything else exactly. On the routed netlist of e45330b it
finds 0 differences in 17 tests.

Crossings
---------

Each block's shortest bench ran once outside CI at ss, 1.71 V, -40 C and ff, 1.71 V, 125 C,
each also with the passives at the other extreme (``bench/crossings.py``, schematic).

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
