* Reference clock input buffer, Schmitt trigger then inverter

.subckt ref_input_buffer ref_in ref vdd vss

* Schmitt trigger
Xpull_up_outer upper ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xpull_up_inner trigger ref_in upper vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xpull_down_inner trigger ref_in lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_down_outer lower ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis feedback
* half the stack width puts the thresholds near 1.1 V and 0.7 V at tt
Xfeedback_p upper trigger vss vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfeedback_n lower trigger vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverter
Xdrive_p ref trigger vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrive_n ref trigger vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ref_input_buffer
