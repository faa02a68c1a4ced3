* simsplit: the analog core, wired from the blocks of spice/

.subckt simsplit_core ref_in en ring_en rst_n
+ p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 tie hold lms_reset preset_en preset_sel1 preset_sel0
+ div_clk clk_out cal_high cal_low va vb vint vdd vss

* bias and references
Xbias en ib_ring ib_ota ib_cmp ib_buf ib_dump ib_preset vdd vss bias_gen
Xref en ib_buf vmid iref_cp iref_dac iref_vtoi vdd vss ref_buffer
Xrefin ref_in ref vdd vss ref_input_buffer

* phase detector, pumps and cancellation DAC
Xpfd ref div_pfd rst_n up dn vdd vss pfd
Xpump up dn sel trim4 trim3 trim2 trim1 trim0 iref_cp dac_steer dac_output_bias dac_window
+ vdump out_a out_b vdd vss split_pump
Xdac neg mag5 mag4 mag3 mag2 mag1 mag0 trim4 trim3 trim2 trim1 trim0
+ iref_dac bias_dac dac_steer dac_output_bias vdump vdd vss dac
Xdump out_a out_b ib_dump vdump vdd vss dump_follower

* split loop filter
Xhalf_a out_a va sense_a vdd vss loop_filter_half
Xhalf_b out_b vb sense_b vdd vss loop_filter_half
Xtie_in out_a out_b tie vdd vss tie_switch
Xtie_sense sense_a sense_b tie vdd vss tie_switch
Xpreset vmid ib_preset preset_sel1 preset_sel0 preset_en out_a out_b vdd vss preset_block

* oscillator, output and divider
Xring va vb band2 band1 band0 ib_ring ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring_vco
Xout ph4 ring_en clk_out vdd vss output_buffer
Xdivider ph0 p3 p2 p1 p0 div_pfd dac_window div_clk vdd vss divider_chain

* LMS
Xint sense_a sense_b vmid hold lms_reset ib_ota vint vdd vss lms_integrator
Xvtoi vint vmid iref_vtoi bias_dac vdd vss lms_vtoi
Xcmp vint vmid ib_cmp cal_high cal_low vdd vss window_comparator

* estimated wire loads between blocks
* up, dn, dac_window, dac_steer and dac_output_bias load no gate outside split_pump. Their
* estimates stood for the fan-out to its gates, which the drawn block's extraction now
* carries (12 to 61 fF a net), so they are gone. Nets that reach other blocks keep theirs.
Cw_ib_ring ib_ring vss 20f
Cw_ib_ota ib_ota vss 20f
Cw_ib_cmp ib_cmp vss 20f
Cw_ib_buf ib_buf vss 10f
Cw_ib_dump ib_dump vss 20f
Cw_vmid vmid vss 60f
Cw_vdump vdump vss 40f
Cw_iref_cp iref_cp vss 20f
Cw_iref_dac iref_dac vss 20f
Cw_iref_vtoi iref_vtoi vss 20f
Cw_ref ref vss 10f
Cw_out_a out_a vss 40f
Cw_out_b out_b vss 40f
Cw_sense_a sense_a vss 30f
Cw_sense_b sense_b vss 30f
Cw_va va vss 30f
Cw_vb vb vss 30f
Cw_ph0 ph0 vss 10f
Cw_ph4 ph4 vss 10f
Cw_div_pfd div_pfd vss 10f
Cw_bias_dac bias_dac vss 20f
Cw_vint vint vss 20f
Cw_ib_preset ib_preset vss 20f
Cw_preset_en preset_en vss 5f
Cw_preset_sel1 preset_sel1 vss 5f
Cw_preset_sel0 preset_sel0 vss 5f
.ends simsplit_core
