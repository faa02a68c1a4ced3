* output_buffer: one ring phase to clk_out, held low while en is low

.subckt output_buffer ph en clk_out vdd vss

* gate, NAND of ph and en
* two 1 um NMOS in series pull down about as hard as one 1.2 um PMOS pulls up
XMg1p x1 ph vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMg2p x1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMg1n x1 ph g1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2n g1 en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* taper of about 3.5 a stage into 250 fF
XMi1p x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1n x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMi2n x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMi3p clk_out x3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMi3n clk_out x3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends output_buffer
