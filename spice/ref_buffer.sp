* Mid-supply reference buffer and V/R reference currents

.subckt ref_buffer en ib_buf vmid iref_cp iref_dac iref_vtoi vdd vss

* enable inverter
Xeninv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeninv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode for ib_buf
* gm/ID 12 at 10 uA
Xbias_diode ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-supply divider, 10 uA, 90 kohm a side
Xdivider_top_switch divider_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdivider_upper divider_top vmid_ref vss sky130_fd_pr__res_high_po_0p35 l=89
Xdivider_lower vmid_ref divider_bottom vss sky130_fd_pr__res_high_po_0p35 l=89
Xdivider_bottom_switch divider_bottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vmid amplifier, first stage
* The right-hand load is two thirds mirror and one third diode, which holds the first-stage gain near 4 so the output pole on the decoupling capacitor stays dominant.
Xmid_tail mid_tail ib_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 16 at 10 uA, low threshold for tail headroom at ss
Xmid_in_feedback mid_left vmid mid_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmid_in_reference mid_drive vmid_ref mid_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load unit 6.5/0.5 at 3.3 uA, gm/ID 12
Xmid_load_diode mid_left mid_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.5 l=0.5 ad=5.655 as=5.655 pd=39.58 ps=39.58
Xmid_load_mirror mid_drive mid_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xmid_load_shunt mid_drive mid_drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58

* vmid amplifier, output stage
* 24 load units, 80 uA, matched by the 80 uA sink
Xmid_source vmid mid_drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=156 l=0.5 ad=45.24 as=45.24 pd=312.58 ps=312.58
Xmid_sink vmid ib_buf vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* vmid decoupling, 100 pF
Xdecap1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112
Xdecap2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112
Xdecap3 vmid vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112
Xdecap4 vmid vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112

* V/R amplifier
Xvr_tail vr_tail ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 16 at 5 uA
Xvr_in_feedback vr_left vr_sense vr_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvr_in_reference vr_gate vmid_ref vr_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvr_load_diode vr_left vr_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xvr_load_mirror vr_gate vr_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* V/R core, vmid_ref across 36 kohm of res_high_po
* gm/ID 10 at 25 uA
Xvr_pass vr_sense vr_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
Xvr_resistor vr_sense vss vss sky130_fd_pr__res_high_po_0p35 l=34.7
* Miller capacitor splits the gate and sense poles
Xvr_compensation vr_gate vr_sense sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* copy into the degenerated NMOS mirror
Xvr_copy mirror_gate vr_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* gm/ID 10 at 25 uA, with 0.2 V of degeneration for output resistance and matching
Xmirror_diode mirror_gate mirror_gate mirror_source vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmirror_resistor mirror_source vss vss sky130_fd_pr__res_high_po_0p35 l=7

* reference outputs
Xout_cp iref_cp mirror_gate source_cp vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xres_cp source_cp vss vss sky130_fd_pr__res_high_po_0p35 l=7
Xout_dac iref_dac mirror_gate source_dac vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xres_dac source_dac vss vss sky130_fd_pr__res_high_po_0p35 l=7
Xout_vtoi iref_vtoi mirror_gate source_vtoi vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xres_vtoi source_vtoi vss vss sky130_fd_pr__res_high_po_0p35 l=7

* disable clamps
Xoff_bias ib_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_mid mid_drive en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_vr vr_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_mirror mirror_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ref_buffer
