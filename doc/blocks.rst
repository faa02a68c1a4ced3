Blocks and their ports
======================

Every analog block is one subcircuit in ``spice/NAME.sp`` and ends its port list
with ``vdd vss``. Buses are split into single ports, most significant bit first
(``trim4 trim3 trim2 trim1 trim0``). Logic inputs are full-swing 1.8 V CMOS from
sky130_fd_sc_hd buffers. Every device is a kit device with its junction areas
(``ad as pd ps``), and every net that leaves a block gets an estimated wire load
in ``spice/simsplit_core.sp``, not inside the block. A net whose every load lies
inside a drawn block (split_pump's up, dn, dac_window, dac_steer and
dac_output_bias) takes its wiring from that block's extraction instead.

Bias currents
-------------

A bias output of ``bias_gen`` is the drain of a PMOS mirror that sources its
current into the consumer, which ends it in a diode-connected NMOS to ``vss``.
A reference output of ``ref_buffer`` (``iref_*``) is the drain of an NMOS that
sinks its current from the consumer, which ends it in a diode-connected PMOS to
``vdd``. The ``iref_*`` currents are V/R on res_high_po, so the pump current
times the loop filter's resistor holds over corners.

.. list-table::
   :header-rows: 1

   * - net
     - from
     - to
     - nominal
   * - ib_ring
     - bias_gen
     - ring_vco
     - 20 uA sourced
   * - ib_ota
     - bias_gen
     - lms_integrator
     - 10 uA sourced
   * - ib_cmp
     - bias_gen
     - window_comparator
     - 10 uA sourced
   * - ib_buf
     - bias_gen
     - ref_buffer
     - 10 uA sourced
   * - ib_dump
     - bias_gen
     - dump_follower
     - 10 uA sourced
   * - ib_preset
     - bias_gen
     - preset_block
     - 10 uA sourced
   * - iref_cp
     - ref_buffer
     - split_pump
     - 25 uA sunk
   * - iref_dac
     - ref_buffer
     - dac
     - 25 uA sunk
   * - iref_vtoi
     - ref_buffer
     - lms_vtoi
     - 25 uA sunk
   * - bias_dac
     - lms_vtoi
     - dac
     - 10 uA sourced at vint = vmid
   * - dac_steer
     - dac
     - split_pump
     - the DAC's summed current, into the output cascode
   * - dac_output_bias
     - dac
     - split_pump
     - gate bias of the output cascode

Ports
-----

.. list-table::
   :header-rows: 1

   * - block
     - ports, in order
   * - bias_gen
     - en ib_ring ib_ota ib_cmp ib_buf ib_dump ib_preset vdd vss
   * - ref_buffer
     - en ib_buf vmid iref_cp iref_dac iref_vtoi vdd vss
   * - ref_input_buffer
     - ref_in ref vdd vss
   * - pfd
     - ref div_pfd rst_n up dn vdd vss
   * - split_pump
     - up dn sel trim4 trim3 trim2 trim1 trim0 iref_cp steer output_bias window
       vdump out_a out_b vdd vss
   * - dac
     - neg mag5 mag4 mag3 mag2 mag1 mag0 trim4 trim3 trim2 trim1 trim0
       iref_dac bias_dac steer output_bias vdump vdd vss
   * - dump_follower
     - out_a out_b ib_dump vdump vdd vss
   * - preset_block
     - vmid ib preset_sel1 preset_sel0 preset_en out_a out_b vdd vss
   * - loop_filter_half
     - in ctl sense vdd vss
   * - tie_switch
     - a b tie vdd vss
   * - ring_vco
     - va vb band2 band1 band0 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
   * - output_buffer
     - ph en clk_out vdd vss
   * - div23_cell
     - clk_in p mod_in clk_out mod_out vdd vss
   * - retimer
     - div_early vco div_pfd dac_window div_clk vdd vss
   * - lms_integrator
     - sense_a sense_b vmid hold reset ib_ota vint vdd vss
   * - lms_vtoi
     - vint vmid iref_vtoi bias_dac vdd vss
   * - window_comparator
     - vint vmid ib_cmp cal_high cal_low vdd vss

Transfer functions
------------------

The trim code sets the pump current, I_P = 6.25 uA times trim (100 uA at
trim = 16). ``sel`` high steers the pump and the DAC to half A (``out_a``), low
to half B. The DAC code is sign and magnitude: ``neg`` low sinks
mag times I_LSB from the selected half while ``window`` is high, ``neg`` high
sources it. I_LSB is (I_P / 120) times bias_dac / 10 uA, so one VCO period of
e_cp is 30 LSB over the 4 T_VCO window. The pedestal sinks 1.5 I_P / 4 from the
selected half during the same window from its own sources on ``iref_dac`` and
the trim, and bias_dac does not scale it. Outside the window every DAC source
is steered into the ``vdump`` node, which the dump follower holds at the
halves' common mode, so a steering node that moves from the dump to a half
carries no charge whatever the control voltage. ``preset_block`` forces both
halves to vmid (``preset_sel`` 0), vmid + 0.15 V (1) or vmid - 0.15 V (2) while
``preset_en`` is high, and leaks under 1 pA into a half while it is low.

``lms_vtoi`` gives bias_dac = 10 uA times (1 + 1.6 (vint - vmid) / 1 V),
clamped to 0.3 and 1.8 of nominal. ``window_comparator`` raises ``cal_high``
above vmid + 0.40 V and ``cal_low`` below vmid - 0.40 V, with 20 mV of
hysteresis. ``hold`` opens the integrator's output and parks the OTA on vmid, so vint stays
on its capacitor and the OTA's offset is not integrated, and ``reset``
discharges its feedback capacitor so that vint returns to vmid.

The divider's modulus is 16 + P, with P = N + y - 16 from 1 to 11 on the four
cells' ``p`` inputs. ``div_early`` is taken from the first cell's VCO-timed
modulus output. The retimer's five VCO-clocked flip-flops open the DAC window on
the first, drive ``div_pfd`` from the fourth and close the window on the fifth,
so the window is exactly 4 T_VCO and starts 3 T_VCO before the PFD edge.
``div_clk`` is taken from the fifth flip-flop, so it rises as the window closes
and the code and sel that the logic writes after it never change inside a
window. A modulus written after ``div_clk`` sets the next full division cycle,
and may change until about N - 11 VCO periods after ``div_clk``. A kit clock
buffer (sky130_fd_sc_hd__clkbuf_4) drives cell 0 and the retimer from ``ph0``.

Core
----

``spice/simsplit_core.sp`` wires the blocks and ``spice/divider_chain.sp`` the
four cells and the retimer; decks include both, and neither is a cell. The core
has a ring enable of its own (``ring_en``) besides ``en``, because the ring must
be started by a rising enable once its bias is up.

.. list-table::
   :header-rows: 1

   * - subcircuit
     - ports, in order
   * - simsplit_core
     - ref_in en ring_en rst_n p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel
       band2 band1 band0 trim4 trim3 trim2 trim1 trim0 tie hold lms_reset
       preset_en preset_sel1 preset_sel0 div_clk clk_out cal_high cal_low va vb vint vdd vss
   * - divider_chain
     - vco p3 p2 p1 p0 div_pfd dac_window div_clk vdd vss
   * - simsplit_logic (bench/logic_cosim.sp)
     - div_clk rst_n p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel band2 band1
       band0 trim4 trim3 trim2 trim1 trim0 tie hold lms_reset vdd vss

Logic
-----

``rtl/simsplit_logic.sv`` is the synthesizable top of the logic. The
sequencer, the frequency monitor and the registers run on ``ref_clk``, and the
MASH, e_cp, the requantizer and ``sel`` run on ``div_clk``. Counts cross from
``div_clk`` through a Gray-coded counter and a two-flop synchronizer, and the
configuration crosses the other way through a toggle handshake.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - ref_clk, rst_n, div_clk
     - in
     - 32 MHz reference, asynchronous reset (active low), divider clock
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB slave on ref_clk, zero wait states
   * - prdata[31:0], pready, pslverr
     - out
     - APB read data; pslverr on a refused FREQ write or an unmapped address
   * - cal_high, cal_low
     - in
     - window comparator, synchronized inside
   * - bias_en, ring_en, pfd_rst_n
     - out
     - bias and buffers on, ring on, PFD out of reset
   * - p[3:0], neg, mag[5:0], sel
     - out
     - divider modulus, DAC code and steering
   * - band[2:0], trim[4:0], tie, hold, lms_reset
     - out
     - ring band, pump trim, tie switch, LMS hold and integrator reset
   * - preset_en, preset_sel[1:0], locked
     - out
     - preset block control, lock

.. list-table::
   :header-rows: 1

   * - offset
     - register
     - fields
   * - 0x00
     - CTRL
     - enable (0), cancel_enable (1), lms_enable (2), band_override (3),
       trim_override (4)
   * - 0x04
     - FREQ
     - n_frac (19:0), n_int (24:20); a value outside 18.75 to 25 is refused
   * - 0x08
     - OVERRIDE
     - band (2:0), trim (7:3)
   * - 0x0C
     - STATUS
     - state (2:0), locked (3), loss_of_lock (4, sticky), cal_out_of_range
       (5), search_timeout (6, sticky), bad_write (7, sticky), near_integer
       (8); writing 1 clears a sticky bit
   * - 0x10
     - MEASURE
     - band (2:0), trim (7:3), last monitor count (18:8), gain count
       difference (28:19)
   * - 0x14
     - SEED
     - dither seed (31:0), taken when the loop logic next leaves reset

.. list-table::
   :header-rows: 1

   * - state
     - what the logic does
     - how long, in reference cycles
   * - bias (1)
     - bias and ring on, preset at vmid, halves tied, integrator reset
     - 128
   * - search (2)
     - PFD in reset, binary search of the band on 128-cycle counts, then the
       far neighbour
     - 4 settle + 128 count, four times
   * - gain (3)
     - preset at vmid + 0.15 V and vmid - 0.15 V, trim = round(16 x 110 / delta),
       clamped to 1 to 31
     - 16 + 1024 at each tap, 16 back at vmid
   * - acquire (4)
     - loop closed, halves tied, DAC off, LMS held
     - lock after two 256-cycle windows within one of 256, or a time-out at 1024
   * - cancel (5)
     - DAC on, halves tied, LMS held
     - 64
   * - track (6)
     - tie open, LMS free; range trips, near-integer hold, integer mode, loss of lock
     - until a trip, a loss of lock or a FREQ write
