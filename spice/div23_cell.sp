* Divide-by-2/3 cell of the modulus chain, three TSPC flip-flops

.subckt div23_cell clk_in p mod_in clk_out mod_out vdd vss

* Each flop samples a one-stage gate of its inputs on the rising clk_in and
* gives out the gate's value, so the cell stores toggle_bar, swallow_bar and
* end_bar. With mod_in high while clk_out is high, end_bar falls for one output
* period and, if p is high, swallow_bar holds clk_out low one extra input period.

* toggle flop, next toggle_bar = nand(toggle_bar, swallow_bar)
* input stage must rise in the 385 ps low half of 1.3 GHz at ss, so PMOS 1.5 um
Xtoggle_p1 toggle_top toggle_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtoggle_p2 toggle_top swallow_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtoggle_p3 toggle_in clk_in toggle_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtoggle_n1 toggle_in toggle_bar toggle_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtoggle_n2 toggle_stack swallow_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtoggle_p4 toggle_mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtoggle_n3 toggle_mid toggle_in toggle_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtoggle_n4 toggle_foot clk_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* We hold the second stage with a pull-up gated by the output, and the output
* with a weak inverter, because at ff and 125 C a bare TSPC node does not hold
* through the tens of nanoseconds that the last cell's clock can sit in one
* phase. Each keeper is L = 1 um, about a tenth of the stack it fights.
Xtoggle_p5 toggle_mid toggle_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtoggle_p6 toggle_bar toggle_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtoggle_n5 toggle_bar toggle_mid toggle_out_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtoggle_n6 toggle_out_stack clk_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtoggle_p7 toggle_bar clk_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtoggle_n7 toggle_bar clk_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock to the next cell, 12 clock gates there and two input stages here, 30 fF
Xclock_p clk_out toggle_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xclock_n clk_out toggle_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swallow flop, next swallow_bar = nand(clk_out, mod_in, p)
Xswallow_p1 swallow_top clk_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswallow_p2 swallow_top mod_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswallow_p3 swallow_top p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswallow_p4 swallow_in clk_in swallow_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* mod_in arrives last, so it sits next to the output, and p, quasi-static, at the foot
Xswallow_n1 swallow_in mod_in swallow_stack1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xswallow_n2 swallow_stack1 clk_out swallow_stack2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xswallow_n3 swallow_stack2 p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xswallow_p5 swallow_mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswallow_n4 swallow_mid swallow_in swallow_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswallow_n5 swallow_foot clk_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswallow_p6 swallow_mid swallow_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswallow_p7 swallow_bar swallow_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswallow_n6 swallow_bar swallow_mid swallow_out_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xswallow_n7 swallow_out_stack clk_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* swallow output keeper
Xswallow_p8 swallow swallow_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswallow_n8 swallow swallow_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswallow_p9 swallow_bar swallow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswallow_n9 swallow_bar swallow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* end flop, next end_bar = nand(clk_out, mod_in)
Xend_p1 end_top clk_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xend_p2 end_top mod_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xend_p3 end_in clk_in end_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xend_n1 end_in mod_in end_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xend_n2 end_stack clk_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xend_p4 end_mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xend_n3 end_mid end_in end_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xend_n4 end_foot clk_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xend_p5 end_mid end_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xend_p6 end_bar end_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xend_n5 end_bar end_mid end_out_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xend_n6 end_out_stack clk_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xend_p7 end_bar mod_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xend_n7 end_bar mod_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* modulus output, the previous cell's two input stages or the retimer, 10 fF
Xmod_p mod_out end_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmod_n mod_out end_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends div23_cell
