* LMS V-to-I: bias_dac = 10 uA (1 + 1.6 (vint - vmid) / V), clamped to 3 and 18 uA

.subckt lms_vtoi vint vmid iref_vtoi bias_dac vdd vss

* reference, 25 uA from iref_vtoi
XMPref iref_vtoi iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 mult=25  $ 1 uA a unit, gm/ID 11
XMPfloor bias_dac iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3  $ 3 uA floor, drain near the diode's voltage
XMPtail tail_gate iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
XMNtail tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5  $ gm/ID 16, 0.1 V saturation for the low end of vint

* degenerated pair
* Split the tail 7 and 8 uA so the vint side carries 7 uA at balance. The output is 3 uA plus
* that side's current, which the pair limits to 0 and 15 uA, so the clamps need no extra devices.
XMNtail_a source_a tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7 mult=7
XMNtail_b source_b tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XMNin_a mirror_gate vint source_a vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8  $ gm/ID 22, 1/gm about 6 kohm
XMNin_b vdd vmid source_b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
* The resistor is 43.75 kohm, not 62.5 kohm less both 1/gm (50.4 kohm), because the body effect
* multiplies it by 1.15 in the pair's transconductance (gmbs/gm at tt). 50.4 kohm measured 1.43 per volt.
XRdegen source_a source_b vss sky130_fd_pr__res_high_po_0p35 l=43  $ 43.75 kohm, 1.6 per volt with the pair

* output mirror
* Use low-Vt PMOS here because a standard PMOS diode would leave the input device's drain
* below its source near vint = 1.3 V. The cascode holds the mirror's drain at the diode's voltage.
XMPmirror_d mirror_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4  $ about 0.6 V of VSG at 7 uA
XMPmirror_o mirror_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XMPcascode bias_dac cascode_gate mirror_drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

* cascode bias, two replica diodes at 7 uA
XMPreplica_a replica_mid replica_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XMPreplica_b cascode_gate cascode_gate replica_mid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XMNreplica cascode_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7 mult=7  $ mid-scale current

.ends lms_vtoi
