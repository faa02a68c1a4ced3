# Clocks, derate and port budgets of simsplit_logic

current_design simsplit_logic

# Reference clock
# The specification names a 32 MHz crystal and gives no tolerance for it. We
# time ref_clk 1 % fast (30.9 ns), far beyond a crystal's ppm-level error, so
# the margin does not rest on a figure the specification lacks.
set ref_period 30.9
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Divider clock
# div_clk is the ring over the modulus. The ring reaches 1444 MHz at ff
# (schematic), and while div_clk runs the smallest modulus is 16, because p
# resets to 0 and the four 2/3 cells read 0 as 16 until loop_logic leaves
# reset. MASH moduli alone would stop at 17. 16 / 1444 MHz is 11.08 ns.
set div_period 11.0
create_clock -name div_clk -period $div_period [get_ports div_clk]

# Crossings between ref_clk and div_clk
# The two clocks share no phase. We bound the Gray count and the configuration
# word by a delay of their own and leave the single bits into two-flop
# synchronizers and the reset releases untimed. A new crossing is then timed
# between the two clocks' nearest edges and shows up as a setup miss.
#
# OpenSTA has no -datapath_only. -ignore_clock_latency is its counterpart, and
# the hold check of a bounded crossing is cut apart, since the two clocks have
# no edge relationship for it to use.
#
# Gray count into ref_clk: one div_clk period. Each bit then lands before the
# next count's bit leaves, so ref_clk samples at most one bit in flight and
# reads one of two neighbouring counts.
set gray_first_stage [get_pins {edge_counter.gray_sync.first*/D}]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to $gray_first_stage
set_false_path -hold -from [get_clocks div_clk] -to $gray_first_stage

# Configuration word into div_clk: one div_clk period. The word leaves on the
# same ref_clk edge as the request, which passes two synchronizer flops before
# the divider side loads the word, so the word has two div_clk periods less
# setup. One period leaves the other to the request's own wire and settling.
set config_word [get_pins {loop_config.delivered*/D}]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks ref_clk] -to $config_word
set_false_path -hold -from [get_clocks ref_clk] -to $config_word

# Handshake, near-integer flag and reset releases through two flops
set_false_path -from [get_clocks ref_clk] -to [get_pins {loop_config.request_sync.first*/D}]
set_false_path -from [get_clocks div_clk] -to [get_pins {loop_config.acknowledge_sync.first*/D near_integer_sync.first*/D}]
set_false_path -from [get_clocks ref_clk] -to [get_pins {divider_reset.*/RESET_B loop_reset.*/RESET_B}]

set_clock_uncertainty 0.1 [all_clocks]

# 5 % derate, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
# The analog blocks take the logic's outputs through kit buffers, and the SoC
# drives the APB and the clocks through buffers of the same kind.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# APB on ref_clk
# The SoC's own logic and wires take 40 % of the period each way.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay [expr {0.4 * $ref_period}] -clock ref_clk $apb_inputs
set_output_delay [expr {0.4 * $ref_period}] -clock ref_clk $apb_outputs

# Static controls to the analog blocks, on ref_clk
set control_outputs [get_ports {bias_en ring_en pfd_rst_n band[*] trim[*] tie hold lms_reset preset_en preset_sel[*] locked}]
set_output_delay [expr {0.2 * $ref_period}] -clock ref_clk $control_outputs

# Modulus, code and steering on div_clk
# p, neg, mag and sel must settle before the divider loads p and the next DAC
# window opens, which is at least 12 VCO periods after div_clk at modulus 16.
# We leave 30 % of the period to the wires and the analog inputs.
set loop_outputs [get_ports {p[*] neg mag[*] sel}]
set_output_delay [expr {0.3 * $div_period}] -clock div_clk $loop_outputs

# Asynchronous inputs
# rst_n enters through reset synchronizers, cal_high and cal_low through a
# two-flop synchronizer, so no path from them is timed.
set_false_path -from [get_ports {rst_n cal_high cal_low}]
