* Tristate phase-frequency detector of two TSPC flip-flops with a delayed reset

.subckt pfd ref div_pfd rst_n up dn vdd vss

* UP flip-flop, clocked by ref
* The state node floats while the clock is low, so a pulse survives a clock that falls before
* the reset. It also comes up in any state, so rst_n must be held low at start-up.
* precharge stage
Xup_pre_p1 up_pre_mid ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xup_pre_p2 up_arm reset up_pre_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xup_pre_n up_arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stage, pulled high while the flip-flop is cleared
Xup_eval_p up_eval ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xup_eval_pr up_eval up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xup_eval_n1 up_eval ref up_eval_mid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xup_eval_n2 up_eval_mid up_arm vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* clocked output stage
Xup_out_p up_state up_eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xup_out_n1 up_state ref up_out_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_out_n2 up_out_mid up_eval vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clear is as wide as out_p and wins their brief fight until eval rises, being an NMOS
Xup_clear up_state reset vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* output buffer
Xup_buf1_p up_state_b up_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xup_buf1_n up_state_b up_state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_buf2_p up up_state_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xup_buf2_n up up_state_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* DN flip-flop, clocked by div_pfd
* precharge stage
Xdn_pre_p1 dn_pre_mid div_pfd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdn_pre_p2 dn_arm reset dn_pre_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdn_pre_n dn_arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stage, pulled high while the flip-flop is cleared
Xdn_eval_p dn_eval div_pfd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdn_eval_pr dn_eval dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdn_eval_n1 dn_eval div_pfd dn_eval_mid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdn_eval_n2 dn_eval_mid dn_arm vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* clocked output stage
Xdn_out_p dn_state dn_eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdn_out_n1 dn_state div_pfd dn_out_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_out_n2 dn_out_mid dn_eval vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clear is as wide as out_p and wins their brief fight until eval rises, being an NMOS
Xdn_clear dn_state reset vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* output buffer
Xdn_buf1_p dn_state_b dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdn_buf1_n dn_state_b dn_state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_buf2_p dn dn_state_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdn_buf2_n dn dn_state_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset path
* weak NMOS in the NAND stretch the reset to about 150 ps at tt with no delay chain
Xboth_p1 both_b up_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xboth_p2 both_b dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xboth_n1 both_b up_state both_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xboth_n2 both_mid dn_state vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* reset = both high, or rst_n low
Xreset_p1 reset both_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xreset_p2 reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xreset_n1 reset both_b reset_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xreset_n2 reset_mid rst_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends pfd
