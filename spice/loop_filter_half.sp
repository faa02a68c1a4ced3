* One half of the split loop filter
.subckt loop_filter_half in ctl sense vdd vss

* C2 at the pump node, 1.33 pF
Xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=25.64 l=25.64

* Zero, R 14.7 kohm and C1 80 pF
* 995 ohm/um plus 963 ohm of heads at tt, 27 C
Xr in sense vss sky130_fd_pr__res_high_po_0p35 l=13.81
* 44 plates of 30 x 30 um, 1.818 pF each
Xc1 sense vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44

* Third pole, R3 10 kohm and C3 1.3 pF
Xr3 in ctl vss sky130_fd_pr__res_high_po_0p35 l=9.08
Xc3 ctl vss sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35

.ends loop_filter_half
