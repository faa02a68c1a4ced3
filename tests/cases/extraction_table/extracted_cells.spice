* a split_pump as Magic extracts it: devices and wiring capacitors
.subckt split_pump up dn vdd vss
X0 up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X1 up_b up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Cw0 up up_b 4.1e-15
.ends
