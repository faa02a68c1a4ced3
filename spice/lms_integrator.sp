* LMS integrator
* A rail-to-rail folded-cascode OTA drives 530 kohm and 9.3 pF in series to vmid,
* so vint - vmid is K_P vd plus K_I times the integral of vd. A PMOS pair and an
* NMOS pair cover the control window, and a steering device on vmid hands the tail
* current from one pair to the other so that gm holds across the handover. hold and
* reset disconnect the output, and reset also shorts the capacitor.
.subckt lms_integrator sense_a sense_b vmid hold reset ib_ota vint vdd vss

* Bias diode, 10 uA in eight 2/2 units, so each mirror unit carries 1.25 uA
Xbias_diode ib_ota ib_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* PMOS bias with the cascode gate 210 mV below it
* one unit, 1.25 uA down the PMOS bias string
Xpbias_sink vcp ib_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 170 kohm, 0.21 V at 1.25 uA keeps the folding sources just saturated
Xpbias_res pgate vcp vss sky130_fd_pr__res_high_po_0p35 l=170
* unit PMOS source, 1.25 uA, L 2 for matching and output resistance
Xpbias_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode gate 250 mV above the mirror diode
Xnbias_source vcn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 200 kohm, 0.25 V for the bottom mirror's drain
Xnbias_res vcn ngate vss sky130_fd_pr__res_high_po_0p35 l=200
* one unit, the same density as the bottom mirror
Xnbias_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS input pair and its 3.75 uA tail
Xptail ptail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
* lvt, 40 um for gm/ID near 17 at 1.9 uA, the kit's PMOS falls short of weak inversion
Xpin_a fold_a sense_a ptail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xpin_b fold_b sense_b ptail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Steering device, as wide as both pair devices, so the pairs share the tail at vmid
Xsteer steer vmid ptail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* three units, mirrored two to the NMOS tail
Xsteer_diode steer steer vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* NMOS input pair, tail mirrored from the steered current
* The tail takes two thirds of the steered current because the NMOS pair has about
* 1.5 times the gm/ID of the PMOS pair, so gm stays level across the handover.
* two units, two thirds of the steered current
Xntail ntail steer vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* lvt, 1.25 uA in 20 um, gm/ID near 26
Xnin_a top_a sense_a ntail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xnin_b top_b sense_b ntail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Folding sources, 3.75 uA a side
* three units, half again the NMOS tail, so the cascodes never starve
Xtop_a top_a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
Xtop_b top_b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
* 8/1 for a low saturation voltage at the top of the vint range
Xpcas_a mirror vcp top_a vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpcas_b out vcp top_b vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Low-voltage cascode mirror to a single output
* 4/1, gm near 50 uS against the bottom mirror's 1 uS of gds
Xncas_a mirror vcn fold_a vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xncas_b out vcn fold_b vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* three units at the diode's density
Xbottom_a fold_a mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
Xbottom_b fold_b mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* Control, run = not (hold or reset)
* minimum logic, it only drives switch gates
Xnor_na run hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnor_nb run reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnor_pa nor_mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_pb run reset nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrun_inv_n stop run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrun_inv_p stop run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_inv_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreset_inv_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output switch, and a park switch that holds the OTA output at vmid
* In hold the OTA output is parked on vmid rather than left to rail, so vint
* takes a step of a few mV, not a rail's worth of charge, when hold falls.
* lvt, since standard devices barely conduct near vmid at ss and -40 C
* L 0.5 so the off switch leaks little in hold at 125 C
Xout_n out run vint vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_p out stop vint vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpark_n out stop vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_p out run vmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Zero and integrating capacitor, 530 kohm and 9.3 pF
* gm reaches about 30 uS of the 33 planned, so R and C are scaled to keep K_P 16 and K_I 3.3e6 per s
* 531.7 um at 995 ohm/um
Xzero vint cap_top vss sky130_fd_pr__res_high_po_0p35 l=531.7
* six plates of 27.7 um, 1.55 pF each
Xcap cap_top vmid sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 m=6

* Reset switches across the capacitor and from vint to vmid
* The second switch saves waiting on 530 kohm into the vint wiring.
* 2 + 4 um, about 3 kohm on 9.3 pF at tt
Xreset_n cap_top reset vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_p cap_top reset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xclear_n vint reset vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclear_p vint reset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lms_integrator
