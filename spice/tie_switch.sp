* Transmission gate that ties the two filter halves
.subckt tie_switch a b tie vdd vss

* Local inverter for the PMOS gate
* minimum size, it drives one PMOS gate
Xinvn tie_b tie vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvp tie_b tie vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pass devices
* lvt, because standard devices at 0.9 V reached 10.7 kohm at ss, -40 C and 1.71 V
* 16 + 32 um keeps 0.4 kohm there, four fingers each
Xpassn a tie b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xpassp a tie_b b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

.ends tie_switch
