* Split pump: the charge pump and the DAC's output stage, drawn as one block

.subckt split_pump up dn sel trim4 trim3 trim2 trim1 trim0 iref_cp steer output_bias window
+ vdump out_a out_b vdd vss

* Charge pump

* One pair of cascoded sources is steered to half A, half B or the dump node.

* reference diode
* four UP units carry the 25 uA, gm/ID 14 at 0.39 uA/um, L 1 for gm/gds near 450
* The diode gets the same cascode as the pump sources, so its VDS matches theirs. A plain
* diode at 1.1 V against 0.2 V at the sources left I_P 5.5 % low at tt.
Xref_src ref_mid iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xref_casc iref_cp vp_casc ref_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DN cascode bias
* one unit, 6.25 uA, into a replica of one DN source
Xdnbias_feed vn_casc iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* I R sets the DN sources' VDS near 0.2 V and tracks, because iref_cp is V/R on the same resistor
Xdnbias_res vn_casc vn_replica vss sky130_fd_pr__res_high_po_0p35 l=23.2
Xdnbias_diode vn_replica vn_replica vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdnbias_dec vn_casc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* UP cascode bias
* I R of about 0.11 V keeps the UP sources' VDS low, so their cascodes have room with the half at
* 1.35 V. At 0.15 V the cascode had 80 mV left by the end of a trim 31 pulse at ss.
Xupbias_diode up_replica up_replica vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xupbias_res up_replica vp_casc vss sky130_fd_pr__res_high_po_0p35 l=16
Xupbias_sink vp_casc vn_replica vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xupbias_dec vdd vp_casc sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* DN reference
* a copy of the UP source with its cascode, so the DN side inherits the UP side's VDS error
Xfeed_src feed_mid iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xfeed_casc vn_src vp_casc feed_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdnref_casc vn_src vn_casc dnref_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 14 at 1.56 uA/um, L 1 for gm/gds near 170
Xdnref_src dnref_mid vn_src vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdnref_dec vn_src vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* trimmed sources
* Each trim bit switches the gates of its own source units, static between writes. Every unit
* has its own cascode, so the current density and the sources' VDS stay the same at any code.
* trim bit 4, 16 units
Xup_src4 up_mid4 up_gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=16 mult=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xup_casc4 up_steer vp_casc up_mid4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xup_on4 up_gate4 trim4 iref_cp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_off4 up_gate4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_src4 dn_mid4 dn_gate4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_casc4 dn_steer vn_casc dn_mid4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_on4 dn_gate4 trim4 vn_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_off4 dn_gate4 trim4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim4_inv_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim4_inv_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim bit 3, 8 units
Xup_src3 up_mid3 up_gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xup_casc3 up_steer vp_casc up_mid3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xup_on3 up_gate3 trim3 iref_cp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_off3 up_gate3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_src3 dn_mid3 dn_gate3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_casc3 dn_steer vn_casc dn_mid3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_on3 dn_gate3 trim3 vn_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_off3 dn_gate3 trim3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim3_inv_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim3_inv_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim bit 2, 4 units
Xup_src2 up_mid2 up_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xup_casc2 up_steer vp_casc up_mid2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xup_on2 up_gate2 trim2 iref_cp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_off2 up_gate2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_src2 dn_mid2 dn_gate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_casc2 dn_steer vn_casc dn_mid2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_on2 dn_gate2 trim2 vn_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_off2 dn_gate2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim2_inv_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim2_inv_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim bit 1, 2 units
Xup_src1 up_mid1 up_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xup_casc1 up_steer vp_casc up_mid1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xup_on1 up_gate1 trim1 iref_cp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_off1 up_gate1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_src1 dn_mid1 dn_gate1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_casc1 dn_steer vn_casc dn_mid1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_on1 dn_gate1 trim1 vn_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_off1 dn_gate1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim1_inv_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim1_inv_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim bit 0, 1 unit
Xup_src0 up_mid0 up_gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xup_casc0 up_steer vp_casc up_mid0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xup_on0 up_gate0 trim0 iref_cp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_off0 up_gate0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_src0 dn_mid0 dn_gate0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_casc0 dn_steer vn_casc dn_mid0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_on0 dn_gate0 trim0 vn_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_off0 dn_gate0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim0_inv_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim0_inv_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select
* sel_t and sel_b must switch together. When one led the other, the gate kicks on the pulse
* node were passed to whichever half was still connected, and each sel change moved 15 to
* 20 fC from half B to half A whatever its direction.
Xsel_inv_p sel_early_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsel_inv_n sel_early_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsel_pass_n sel_early vdd sel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_pass_p sel_early vss sel vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsel_drive_t_p sel_t sel_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsel_drive_t_n sel_t sel_early_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsel_drive_b_p sel_b sel_early vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsel_drive_b_n sel_b sel_early vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pair pulls the two crossings together
Xsel_cross_t_p sel_t sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsel_cross_t_n sel_t sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsel_cross_b_p sel_b sel_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsel_cross_b_n sel_b sel_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* UP and DN phases
* an always-on transmission gate matches the inverter delay of the other phase
Xup_inv_p up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xup_inv_n up_b up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_pass_n up_t vdd up vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_pass_p up_t vss up vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdn_inv_p dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdn_inv_n dn_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_pass_n dn_t vdd dn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_pass_p dn_t vss dn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* UP switch drivers
* pull-down twice as strong as usual, so the pulse switch turns on before the dump turns off
Xup_drive_pulse_p up_drive_pulse up_t vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xup_drive_pulse_n up_drive_pulse up_t vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xup_drive_dump_p up_drive_dump up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xup_drive_dump_n up_drive_dump up_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* DN switch drivers
* pull-up twice as strong as usual, so the pulse switch turns on before the dump turns off
Xdn_drive_pulse_p dn_drive_pulse dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_drive_pulse_n dn_drive_pulse dn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_drive_dump_p dn_drive_dump dn_t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_drive_dump_n dn_drive_dump dn_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pulse and dump switches
* The sources stay on and their current goes to vdump between pulses, so the cascode nodes never
* collapse and every pulse starts from the same state. Switching the sources themselves would
* make each edge depend on how far those nodes had drifted since the last pulse.
* One pulse node serves both halves, so a mismatch in these switches moves the A and B charge
* together. Separate switch sets for each half gave 0.49 % sigma between A and B at ss.
* Every switch is a transmission gate, because vdump follows the halves from 0.45 to 1.35 V. A
* lone NMOS dump switch left dn_steer at 0.89 V with vdump at 1.35 V (tt), and each DN pulse then
* drew charge out of the half. Each gate's second device takes the other phase's driver.
* UP pulse gate, PMOS W 24 and NMOS W 8, drops about 28 mV at 105 uA with the half near 1.4 V (ss)
Xup_switch_pulse pulse up_drive_pulse up_steer vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xup_switch_pulse_n pulse up_drive_dump up_steer vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xup_switch_dump vdump up_drive_dump up_steer vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xup_switch_dump_n vdump up_drive_pulse up_steer vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdn_switch_pulse pulse dn_drive_pulse dn_steer vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdn_switch_pulse_p pulse dn_drive_dump dn_steer vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdn_switch_dump vdump dn_drive_dump dn_steer vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdn_switch_dump_p vdump dn_drive_pulse dn_steer vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* half select
* Transmission gates, static during a pulse and in series with current sources, so their
* resistance barely touches the charge. A single PMOS or NMOS had so little overdrive at 0.9 V
* that the pulse node kept trickling charge into the half for nanoseconds. Their width sets
* the A/B spread through I R times the steering nodes' capacitance.
Xselect_a_n out_a sel_t pulse vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xselect_a_p out_a sel_b pulse vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
Xselect_b_n out_b sel_b pulse vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xselect_b_p out_b sel_t pulse vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* select dummies
* Half-width devices on each output, gated in antiphase, take back the channel charge that a
* select gate leaves on its half when it turns off and give what it draws when it turns on.
* Without them a sel change moved 15 to 17 fC between the halves at 0.45 and 1.35 V (tt).
Xdummy_a_n out_a sel_b out_a vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xdummy_a_p out_a sel_t out_a vdd sky130_fd_pr__pfet_01v8 w=34 l=0.15 ad=9.86 as=9.86 pd=68.58 ps=68.58
Xdummy_b_n out_b sel_t out_b vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xdummy_b_p out_b sel_b out_b vdd sky130_fd_pr__pfet_01v8 w=34 l=0.15 ad=9.86 as=9.86 pd=68.58 ps=68.58

* DAC output stage

* The gates below are written out device by device with the sizes of the DAC's gate
* subcircuits, so netgen compares plain devices and no parameter expressions.

* output cascode
* Every source sums on steer and leaves through one cascode that never turns off, so the sink bank,
* the source bank and the pedestal see the same window edges. The pedestal keeps the sum a sink for
* any code while bias_dac stays under 1.4 times nominal.
XMNout top output_bias steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24 mult=24  $ gm/ID 16 at 50 uA

* window gates
Xwindow_sel_inv_n sel_bar sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow_sel_inv_p sel_bar sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgate_a_nand_na gate_a_bar window gate_a_nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_a_nand_nb gate_a_nand_mid sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_a_nand_pa gate_a_bar window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_a_nand_pb gate_a_bar sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_a_inv_n gate_a gate_a_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_a_inv_p gate_a gate_a_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate_b_nand_na gate_b_bar window gate_b_nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_b_nand_nb gate_b_nand_mid sel_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_b_nand_pa gate_b_bar window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_b_nand_pb gate_b_bar sel_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_b_inv_n gate_b gate_b_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_b_inv_p gate_b gate_b_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdump_nand_na gate_dump window dump_nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_nand_nb dump_nand_mid vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_nand_pa gate_dump window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_nand_pb gate_dump vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_inv_n gate_dump_bar gate_dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_inv_p gate_dump_bar gate_dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window steering
Xwindow_a_n top gate_a out_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xwindow_a_p top gate_a_bar out_a vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xwindow_b_n top gate_b out_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xwindow_b_p top gate_b_bar out_b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xwindow_dump_n top gate_dump vdump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xwindow_dump_p top gate_dump_bar vdump vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends split_pump
