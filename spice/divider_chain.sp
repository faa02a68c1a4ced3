* Divider chain: four 2/3 cells and the retimer (included by decks, not a cell)
.subckt divider_chain vco p3 p2 p1 p0 div_pfd dac_window div_clk vdd vss
* Cell 0 and the retimer put about 70 fF of clocked gates on the VCO clock, more
* than a ring phase can drive at 800 MHz, so a kit clock buffer drives them.
* Decks that include this file also include the kit's standard cell library.
Xclock_buffer vco vss vss vdd vdd clock sky130_fd_sc_hd__clkbuf_4
Xcell0 clock p0 mod1 clk1 mod0 vdd vss div23_cell
Xcell1 clk1 p1 mod2 clk2 mod1 vdd vss div23_cell
Xcell2 clk2 p2 mod3 clk3 mod2 vdd vss div23_cell
Xcell3 clk3 p3 vdd clk4 mod3 vdd vss div23_cell
Xretime mod0 clock div_pfd dac_window div_clk vdd vss retimer

* estimated wire loads
Cw_clock clock vss 15f
Cw_clk1 clk1 vss 3f
Cw_clk2 clk2 vss 3f
Cw_clk3 clk3 vss 3f
Cw_clk4 clk4 vss 3f
Cw_mod0 mod0 vss 5f
Cw_mod1 mod1 vss 3f
Cw_mod2 mod2 vss 3f
Cw_mod3 mod3 vss 3f
Cw_p0 p0 vss 10f
Cw_p1 p1 vss 10f
Cw_p2 p2 vss 10f
Cw_p3 p3 vss 10f
.ends divider_chain
