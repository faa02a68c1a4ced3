* Filter preset: vmid or vmid +- 0.15 V onto both halves for bias, search and gain

* Each half has its own two-stage amplifier that forces the half's in node to the tap that
* preset_sel picks, through a switch inside the loop, since the amplifier senses the half at
* its input gate. With preset_en low a second input pair turns the amplifier into a
* follower of the half, which holds the switch's far side and its well at the half's voltage,
* so the open switch has almost no voltage across any of its junctions and leaks next to
* nothing into the half.

.subckt preset_block vmid ib preset_sel1 preset_sel0 preset_en out_a out_b vdd vss

.subckt preset_inverter a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends preset_inverter

.subckt preset_nor2 a b y vdd vss wn=0.42 wp=1.68
Xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends preset_nor2

.subckt preset_pass_gate a b on on_bar vdd vss
Xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp a on_bar b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends preset_pass_gate

.subckt preset_driver target half enable enable_bar bias vdd vss
* tail, steered to the force pair or the follower pair
Xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA at gm/ID 20, 0.1 V of headroom for a half at 0.45 V
Xsteer_force force_source enable tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsteer_follow follow_source enable_bar tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* force pair, the tap against the half
Xforce_minus left half force_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 22 at 5 uA, 2 mV sigma of offset
Xforce_plus right target force_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* follower pair, the half against the switch's far side
* 16 times the force pair's W/L, so the tail keeps some drain room with the half at 0.45 V
Xfollow_minus left guard follow_source vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xfollow_plus right half follow_source vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror load
* Low-threshold loads leave the follower pair 0.3 V of drain room with the half at 1.35 V and vdd at 1.71 V.
Xload_diode left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_mirror right left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* 20 load units at 100 uA, so right sits at left's voltage with no systematic offset
Xout_source guard right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20  $ gm 1 mS sets the loop's output impedance
Xout_sink guard bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40  $ 100 uA, five times what a 0.3 V step first draws through R into C1

* Miller compensation, about 10 MHz of unity gain with 1 pF
Xzero guard compensation vss sky130_fd_pr__res_high_po_0p35 l=1.5  $ 2.4 kohm, past 1/gm of the output stage
Xmiller compensation right sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output switch, inside the loop
* An NMOS in an isolated p-well over deep n-well, with the well on the guard node. Its drain
* junction then sits at the follower's error, a few mV at most, and leaks well under 1 pA at
* 125 C. A low-threshold PMOS here leaked 14 pA at ff, 125 C and 1.71 V with the half at
* 1.35 V, where its gate is only 0.36 V above its source, and a standard PMOS was too weak at
* ss, -40 C for the low tap.
Xswitch half enable guard guard sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ about 0.4 kohm at 0.7 V of gate drive, the half on the one inner drain
.ends preset_driver

* bias
Xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 20 at 10 uA, like the tails

* enable and select decode
Xenable_inv preset_en enable_bar vdd vss preset_inverter wn=0.84 wp=1.68
Xsel1_inv preset_sel1 sel1_bar vdd vss preset_inverter
Xsel0_inv preset_sel0 sel0_bar vdd vss preset_inverter
Xhigh_decode preset_sel1 sel0_bar high_on vdd vss preset_nor2
Xlow_decode sel1_bar preset_sel0 low_on vdd vss preset_nor2
Xmid_decode high_on low_on mid_on vdd vss preset_nor2
Xhigh_inv high_on high_off vdd vss preset_inverter
Xlow_inv low_on low_off vdd vss preset_inverter
Xmid_inv mid_on mid_off vdd vss preset_inverter

* taps, twelve 5 kohm units from vdd to vss with the middle on vmid
* The taps follow vdd, as I_P R does, so the gain count's trim holds the loop gain over supply.
* Tying the middle to vmid centres them on it, and vmid only takes the two halves' difference.
Xstring_top string_top enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xunit1 string_top unit12 vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit2 unit12 unit23 vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit3 unit23 unit34 vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit4 unit34 unit45 vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit5 unit45 tap_high vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit6 tap_high vmid vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit7 vmid tap_low vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit8 tap_low unit89 vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit9 unit89 unit910 vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit10 unit910 unit1011 vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit11 unit1011 unit1112 vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xunit12 unit1112 string_bottom vss sky130_fd_pr__res_high_po_0p35 l=4.06
Xstring_bottom string_bottom preset_en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tap select
Xpick_mid vmid target mid_on mid_off vdd vss preset_pass_gate
Xpick_high tap_high target high_on high_off vdd vss preset_pass_gate
Xpick_low tap_low target low_on low_off vdd vss preset_pass_gate

* one driver a half
Xdriver_a target out_a preset_en enable_bar ib vdd vss preset_driver
Xdriver_b target out_b preset_en enable_bar ib vdd vss preset_driver

.ends preset_block
