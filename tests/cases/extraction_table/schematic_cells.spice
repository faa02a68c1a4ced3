* a split_pump as its schematic: devices only
.subckt split_pump up dn vdd vss
Xup_inv_p up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
Xup_inv_n up_b up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
