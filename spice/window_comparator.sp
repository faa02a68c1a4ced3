* Window comparator on vint
* Two comparators check vint against taps of a res_high_po ladder that runs from
* vdd through vmid to vss. Each output picks the tap for its own release, so the
* hysteresis is a ladder step and holds over the corners.
.subckt window_comparator vint vmid ib_cmp cal_high cal_low vdd vss

* Bias diode, 10 uA in eight 2/2 units, 1.25 uA a unit
Xbias_diode ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
Xpbias_sink pgate ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one PMOS unit at 1.25 uA for the low side's sources
Xpbias_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Threshold ladder, 2 uA, taps at vmid +-0.39 V and +-0.41 V at 1.8 V
* The ladder's middle sits on vmid, so only the mismatch of its halves flows into vmid.
* The taps are fixed fractions of the supply, like vmid itself, so the thresholds
* move by about 20 mV with a 5 % supply step.
* 245 kohm of the 900 kohm string
Xladder_top vdd high_trip vss sky130_fd_pr__res_high_po_0p35 l=245.3
* 10 kohm, the 20 mV hysteresis step
Xladder_high_step high_trip high_release vss sky130_fd_pr__res_high_po_0p35 l=9.08
* 195 kohm
Xladder_high high_release vmid vss sky130_fd_pr__res_high_po_0p35 l=195
Xladder_low vmid low_release vss sky130_fd_pr__res_high_po_0p35 l=195
Xladder_low_step low_release low_trip vss sky130_fd_pr__res_high_po_0p35 l=9.08
Xladder_bottom low_trip vss vss sky130_fd_pr__res_high_po_0p35 l=245.3

* High side, NMOS pair near 1.3 V
* two units, 2.5 uA
Xhigh_tail high_tail ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* W L of 4 um2 for a few mV of offset
Xhigh_in high_diode vint high_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhigh_ref high_first high_ref high_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/1, moderate inversion, and its drain sits well above the input
Xhigh_load_diode high_diode high_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh_load high_first high_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the load, so its current matches the 2.5 uA sink at balance
Xhigh_gain high_second high_first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* two units, 2.5 uA
Xhigh_sink high_second ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* minimum inverters, each drives one kit cell input and two switch gates
Xhigh_inv_n cal_high high_second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_inv_p cal_high high_second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh_bar_n high_bar cal_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_bar_p high_bar cal_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* High reference, trip tap while cal_high is low
* 1 pF holds the reference against switching kicks, which at ff were 15 mV on the
* bare gate and made the flag chatter. It settles on the 180 kohm ladder in 0.2 us.
Xhigh_hold high_ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* minimum switches, they carry no DC current
Xhigh_trip_n high_trip high_bar high_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_trip_p high_trip cal_high high_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_release_n high_release cal_high high_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_release_p high_release high_bar high_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Low side, PMOS pair near 0.5 V
* two PMOS units, 2.5 uA
Xlow_tail low_tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* lvt keeps the tail in saturation with the gates at 0.5 V and 1.71 V
Xlow_ref low_diode low_ref low_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlow_in low_first vint low_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/1 NMOS load, the mirror of the high side
Xlow_load_diode low_diode low_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow_load low_first low_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the load, matched to the 2.5 uA source at balance
Xlow_gain low_second low_first vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* two PMOS units, 2.5 uA
Xlow_source low_second pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Xlow_inv_n cal_low low_second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_inv_p cal_low low_second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow_bar_n low_bar cal_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_bar_p low_bar cal_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Low reference, trip tap while cal_low is low
Xlow_hold low_ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xlow_trip_n low_trip low_bar low_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_trip_p low_trip cal_low low_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_release_n low_release cal_low low_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_release_p low_release low_bar low_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends window_comparator
