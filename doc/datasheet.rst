simsplit datasheet
==================

simsplit is a fractional-N clock generator for SKY130. It makes any frequency
from 600 to 800 MHz out of a 32 MHz reference, in steps of 30.5 Hz, and runs
from 1.8 V plus or minus 5 % over -40 to 125 C. The loop keeps a bandwidth of
about 2 MHz, wide enough to clean up the ring oscillator's own noise. That
bandwidth would normally let the delta-sigma quantization noise through, so a
6-bit DAC removes the quantization charge before it reaches the loop filter.
The DAC's gain is trimmed in the background by a sign-error LMS loop, which
reads the voltage difference of a split loop filter and so never sees the
control voltage's DC level.

Block diagram
-------------

::

   ref_in, 32 MHz
      |
   ref_input_buffer
      |
     pfd <----------------------------- retimer <------ div23_cell x 4 <------+
      | up, dn                                                                |
   split_pump, dac ----- sel ---+--> loop_filter_half A -- va --+             |
      ^ bias_dac                +--> loop_filter_half B -- vb --+--> ring_vco +--> output_buffer --> clk_out
      |                              | sense_a - sense_b               ^ band
   lms_vtoi <---- lms_integrator <---+  (tie_switch joins the halves)  |
                      |                                                |
                window_comparator -- cal_high, cal_low --> logic ------+ band, trim, p, code, sel
                                                            ^  |
                                            APB, rst_n ----+  +--> locked

   bias_gen and ref_buffer: bias currents, vmid and the V/R references of pump, DAC and V-to-I

Each reference cycle the pump pulse and the DAC pulse go to the same filter
half, chosen by the sign of e_cp. The retimer's dac_window times the DAC pulse
around the divider edge, and its div_clk clocks the logic's MASH. The ring has
one control input from each half and follows their common mode. The LMS
integrator senses the difference between the halves, which grows with the
remaining DAC gain error, and moves the DAC's unit current until the difference
stops growing. A DAC pedestal of 1.5 VCO periods keeps the pump out of its dead
zone, and a tie switch joins the halves until the LMS is freed, so acquisition
leaves no difference behind.

Pins
----

The IP is the analog core (``spice/simsplit_core.sp``) with the logic
(``rtl/simsplit_logic.sv``) beside it. The system on chip sees the pins below.
The APB slave is clocked by the 32 MHz reference, so the bus must be driven in
that clock's domain.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - pin
     - direction
     - use
   * - ref_in
     - in
     - 32 MHz CMOS reference, into the IP's own input buffer
   * - rst_n
     - in
     - asynchronous reset, active low
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB slave, zero wait states
   * - prdata[31:0], pready, pslverr
     - out
     - read data, always ready, error on an unmapped address or a refused FREQ write
   * - clk_out
     - out
     - 600 to 800 MHz CMOS output, sized for a 250 fF load
   * - locked
     - out
     - high from lock until lock is lost or the channel is rewritten
   * - vdd, vss
     - supply
     - 1.8 V plus or minus 5 %

Between the logic and the core run the control signals below. They are
full-swing 1.8 V and leave the logic through kit standard cells.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - signal
     - from
     - use
   * - en (bias_en), ring_en
     - logic
     - bias and buffers on, ring started by a rising edge once its bias is up
   * - rst_n (pfd_rst_n)
     - logic
     - PFD held in reset until the loop is closed
   * - p[3:0]
     - logic
     - divider modulus 16 + p, from 17 to 27
   * - neg, mag[5:0], sel
     - logic
     - DAC code in sign and magnitude, and the half that pump and DAC drive
   * - band[2:0], trim[4:0]
     - logic
     - ring band, and pump and DAC current in steps of 6.25 uA
   * - tie, hold, lms_reset
     - logic
     - tie switch, integrator hold, integrator reset to vmid
   * - preset_en, preset_sel[1:0]
     - logic
     - preset of both halves to vmid, vmid + 0.15 V or vmid - 0.15 V
   * - div_clk
     - core
     - divider clock for the MASH and DAC code, one edge a reference cycle
   * - cal_high, cal_low
     - core
     - LMS integrator outside vmid plus or minus 0.40 V
   * - va, vb, vint
     - core
     - the two control voltages and the integrator output, brought out for the testbenches

Registers
---------

All registers are 32 bits wide. Unlisted bits read as zero.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 60

   * - offset
     - name
     - reset
     - fields
   * - 0x00
     - CTRL
     - 0x00000000
     - enable (0), cancel_enable (1), lms_enable (2), band_override (3), trim_override (4)
   * - 0x04
     - FREQ
     - 0x015E6666
     - n_frac (19:0), n_int (24:20). A write outside 18.75 to 25 is refused.
   * - 0x08
     - OVERRIDE
     - 0x00000000
     - band (2:0), trim (7:3), used when band_override or trim_override is set
   * - 0x0C
     - STATUS
     - 0x00000000
     - state (2:0), locked (3), loss_of_lock (4), cal_out_of_range (5),
       search_timeout (6), bad_write (7), near_integer (8)
   * - 0x10
     - MEASURE
     - 0x00000080
     - band (2:0), trim (7:3), last monitor count (18:8), gain count difference (28:19)
   * - 0x14
     - SEED
     - 0x00000001
     - dither seed, taken when the loop logic next leaves reset

loss_of_lock, search_timeout and bad_write are sticky, and writing 1 to the bit
clears it. A refused FREQ write answers with pslverr, sets bad_write and leaves
the running channel alone. An accepted FREQ write while the loop runs restarts
it at the band search. The state field counts 0 (reset), 1 (bias), 2 (search),
3 (gain), 4 (acquire), 5 (cancel) and 6 (track).

Programming a channel
---------------------

The output is N.F times the reference. We write the integer part of N.F into
n_int and the fraction times 2^20, rounded, into n_frac. N.F must lie between
18.75 and 25. Then we set enable, cancel_enable and lms_enable in CTRL and wait
for STATUS to read track and locked (0x0E).

For 700.8 MHz, N.F is 700.8 / 32 = 21.9.

.. list-table::
   :header-rows: 1

   * - step
     - value
   * - n_int
     - 21 (0x15)
   * - n_frac
     - round(0.9 x 1048576) = 943718 (0xE6666)
   * - FREQ
     - (21 << 20) + 943718 = 0x015E6666
   * - output
     - (21 + 943718 / 1048576) x 32 MHz = 700.7999878 MHz, 12 Hz below the request
   * - CTRL
     - 0x00000007
   * - STATUS once locked
     - 0x0000000E

A write of SEED before CTRL changes the dither sequence. A channel with a zero
fraction runs in integer mode, with the MASH, the DAC and the LMS held. Close
to an integer the logic sets near_integer and holds the LMS with the halves
tied, because e_cp is then too small to steer it. In the logic's golden model
at seed 1 that happens within about 6 LSBs of n_frac (about 180 Hz) of an
integer channel. band_override and trim_override skip the band search and the
gain measurement and take band and trim from OVERRIDE. A new channel written
while the loop runs goes through search, gain and acquire again, which by the
sequencer's counts takes about 3136 reference cycles (98 us).

Start-up
--------

The sequencer runs on the reference and holds each state for a count of
reference cycles. The times below are at 32 MHz. The cold start at N.F = 21.9
in the logic testbench (RTL in Icarus around the behavioural analog model of
``bench/logic/analog_model.py``, run by ``make ip-model-reference``) locked
3264 reference cycles (102.0 us) after the CTRL write.

.. list-table::
   :header-rows: 1
   :widths: 15 50 15 20

   * - state
     - what happens
     - cycles
     - time
   * - bias
     - bias, buffers and ring on, both halves preset to vmid, integrator reset
     - 128
     - 4.0 us
   * - search
     - loop open, binary search of the band over 128-cycle counts, then the far neighbour
     - 4 x (4 + 128)
     - 16.5 us
   * - gain
     - halves at vmid + 0.15 V and then vmid - 0.15 V, counted over 1024 cycles
       each, trim = round(16 x 110 / difference)
     - 2096
     - 65.5 us
   * - acquire
     - loop closed, DAC off, LMS held, lock after two good 256-cycle windows
     - 512 (1024 at most)
     - 16.0 us
   * - cancel
     - DAC on, halves still tied
     - 64
     - 2.0 us
   * - track
     - tie open, LMS free
     - until a change
     -

If the loop does not lock within 1024 cycles of acquire, the sequencer sets
search_timeout and searches again. In track, a frequency monitor flag or a
drift of more than two counts between divider and reference drops lock and
restarts at search with loss_of_lock set. When the LMS integrator stays outside
its window for 64 cycles, the logic ties the halves, resets the integrator and
retries after 1024 cycles. The third such trip sets cal_out_of_range and holds
the LMS.

Electrical characteristics
--------------------------

The figures come from the schematic, split_pump's included, or from the model
fed by schematic block runs, as the last column says. The drawn split_pump is
not yet for use, because on its extraction suppression without mismatch at ss
is 15.00 dB and UP against DN reaches 13.5 % (signoff sim at b189a33, pending).
Min and max are over the tt, ss (1.71 V, 125 C) and ff (1.89 V, -40 C) corners,
and typical is tt. Unless the row says otherwise, the run is the CI run of
commit 746fdcc, in which signoff ran the benches side by side. Rows marked
pending are not met or not measured at every corner, and stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 25 8 10 8 8 8 33

   * - parameter
     - limit
     - min
     - typ
     - max
     - unit
     - run and source
   * - ring, bottom of band 0
     - <= 600
     - 401.6
     - 462.4
     - 555.5
     - MHz
     - bench ring, schematic
   * - ring, top of band 7
     - >= 800
     - 972.3
     - 1183.4
     - 1444.1
     - MHz
     - bench ring, schematic
   * - overlap of adjacent bands, worst pair
     - >= 5
     - 15.0
     - 16.3
     - 16.3
     - %
     - bench ring, schematic
   * - band drift from -40 to 125 C at 0.9 V (pending)
     - -5 to 5
     - -6.2
     - up to +8.5
     - +15.2
     - %
     - bench ring, schematic
   * - closed-loop bandwidth, 600 to 800 MHz in 5 MHz steps, band and trim as the logic sets them at the operating temperature (pending, 600 and 605 MHz at ff)
     - 1.5 to 2.5
     - 1.475
     - 1.872 to 2.128
     - 2.128
     - MHz
     - bench model, model
   * - closed-loop peaking, worst channel of the same sweep
     - <= 1.5
     - 0.79
     - 0.85
     - 1.16
     - dB
     - bench model, model
   * - integrated jitter, 10 kHz to 16 MHz, N.F = 21.9 (pending)
     - <= 15
     -
     - 24.0
     -
     - ps rms
     - bench model at tt, model estimate from device noise and measured sensitivities
   * - quantization jitter suppression, ss, 10 mismatch samples
     - >= 15
     - 21.48
     -
     - 23.06
     - dB
     - bench cancel, model on the transistor transfer surface of the schematic
       split_pump, .ci/run of 746fdcc
   * - suppression left by the 6-bit requantizer alone
     - >= 25
     -
     -
     - 26.47
     - dB
     - bench cancel, model
   * - LMS settling from a DAC gain 30 % off
     - <= 50
     - 15.7
     - 16.3 to 25.3
     - 27.4
     - us
     - bench model, model
   * - reference spur
     - <= -35
     - -57.30
     - -51.52
     - -50.20
     - dBc
     - bench spur, schematic pump, DAC and filter
   * - lock time from a 1 ns phase error
     - <= 4
     - 1.719
     - 1.813
     - 1.906
     - us
     - bench loop, settling run with the ring and divider behavioural, fitted at the corner, .ci/run of 746fdcc
   * - model against transistor loop, phase step
     - <= 20
     - 12.43
     - 14.86
     - 14.86
     - %
     - bench loop, settling run against the linear model, .ci/run of 746fdcc
   * - power at tt
     - <= 48
     -
     - 7.95
     -
     - mW
     - bench loop at tt, 4.21 core from the ten-cycle transistor runs (schematic, .ci/run of
       746fdcc), and 3.74 for the routed logic (make logic-power on e45330b, an estimate)
   * - frequency monitor at 2 % and 0.5 % off
     - flags, silent
     - flags, silent
     - flags, silent
     - flags, silent
     -
     - bench monitor at tt, ss and ff, RTL around the corner's schematic ring, signoff sim
   * - cold start to lock, N.F = 21.9
     -
     -
     - 102.0
     -
     - us
     - logic testbench, model (RTL in Icarus around the behavioural analog model, ``make ip-model-reference``)

The logic keeps band and trim through track, so after a change from -40 to
125 C in track the loop gain at ss falls to 0.74 of nominal (bench model, model
fed by schematic block runs, .ci/run of 746fdcc), which fails the bandwidth row
and is pending.

Sign-off runs the whole loop bench at tt, ss and ff. The loop locks from a 1 ns
phase step within 1.72 to 1.91 us, the residual after lock is 2.8 to 3.1 ps rms
in a noiseless run, and the core ring meets its fit within 0.015 % at every
corner (.ci/run of 746fdcc). The routed logic has no routing violation, meets
setup with +0.721 ns at the slow corner and hold with +0.078 ns at the fast
corner (bench flow in the same run).

Plots
-----

.. figure:: ring_tuning_tt.png

   Ring tuning of every band against the control voltage with va = vb, fed by
   bias_gen (``make ring-plot``, tt, 27 C, schematic).

.. figure:: lock_transient_tt.png

   Phase error and control voltages after a 1 ns phase step at N.F = 21.9,
   with the linear model's response beside the run's (bench loop at tt,
   settling run with the ring and divider behavioural, schematic, signoff sim
   on ee65c05).

.. figure:: phase_noise_tt.png

   Output phase noise by source at N.F = 21.9 (bench model at tt, model
   estimate from schematic block runs, commit 27c7d7b).

.. figure:: split_pump_layout.png

   The split charge pump with the DAC's output stage, 172 by 129 um, drawn by
   layout/split_pump.py and rendered by KLayout. It has no DRC error in the
   kit's KLayout deck or Magic's full rules and matches its schematic in netgen
   (signoff/split_pump.toml). The drawing is not yet for use, since its
   extraction misses UP against DN and cuts suppression to the limit
   (Electrical characteristics).

Area and power
--------------

The analog blocks take about 0.183 mm2 (model/area.py), with split_pump from the
bounding box of its layout, 22114 um2, and the other blocks from the schematic's
device areas. It leaves out the logic and the other blocks' wiring and spacing,
so the drawn IP will be larger. Power at tt is
7.95 mW, of which 4.21 mW is the core's supply power in the ten-cycle
transistor runs of the loop bench (.ci/run of 746fdcc) and 3.74 mW the
routed logic (make logic-power on e45330b, OpenSTA on the routed netlist with
the activity of the cold start's track state, an estimate).

Model for system simulation
---------------------------

``model/simsplit_ip.sv`` is a behavioural model of the whole IP for system-on-
chip simulation. It has been run in Icarus 13 only. It has the pins of the
table above less the supplies, the same registers, and the sequencer's states
with the RTL's cycle counts, and it drives clk_out at N.F times the measured
ref_in frequency once locked. Band, gain count and trim come from a band table
given as parameters, which defaults to the logic testbench's table and not to
the transistor ring. The model has no noise, no LMS, no calibration failure and
no loss of lock, and it approximates near_integer by the distance of the
fraction from an integer. ``make ip-model`` runs its cold start at N.F = 21.9
on Icarus and holds it to the RTL's. It reads the same STATUS (0x0E) and
MEASURE (band 2, trim 15, monitor count 1024, gain difference 118) and locks
3264 reference cycles after the CTRL write, exactly as the RTL did, against a
tolerance of 32 cycles. Its clk_out is within 0.1 ppm of the channel.

The self-test report ``doc/self_test.rst`` lists every figure of the last
whole sign-off run with its limit, margin and source, the planted faults, the
crossings and the pending rows. ``make report`` writes it from
``build/signoff/simsplit`` and fails when that run left no report.json or
spec/values.csv. No whole run has left them yet, so the report is not in the
tree.
