* ring_vco: four-stage pseudo-differential current-starved ring with a 3-bit band

* Each stage holds two starved inverters and a weaker cross-coupled pair that
* keeps its two outputs in antiphase. The starvers mirror pbias, which sums a
* base current and the band current taken from ib_ring behind a 100 kHz
* filter, the current of a replica leg, and the current of two degenerated
* legs on va and vb, so the frequency rises with (va + vb)/2.
* Every ring node drives one small inverter to a phase output.

.subckt ring_vco va vb band2 band1 band0 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* enable
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band reference
* 20 uA at 2.5 uA/um, L 2 for mirror accuracy and low flicker
XMref ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias line filter
* The line's own noise reaches the output at about 11 MHz per uA (11.3 measured), so the
* mirror gates sit behind a 100 kHz low-pass. Its 1.6 us time constant would
* outlast the 4 us bias state, so a one-shot from en closes a bypass across the
* resistor for about 1 us after the ring is enabled.
XRline ib_ring bias_line vss sky130_fd_pr__res_high_po_0p35 l=217
XCline bias_line vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XMbypass ib_ring precharge bias_line vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pre-charge one-shot
* 0.4 uA from the unfiltered line ramps timer down from vdd, so the bypass
* waits for bias_gen and opens about 1 us after en rises
XMtimer_src timer_tail ib_ring vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtimer_run timer en timer_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtimer_set timer en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* long devices limit the crossbar current while timer ramps
XMtimer_invp timer_b timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtimer_invn timer_b timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpre_p1 pre_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpre_p2 precharge timer_b pre_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpre_n1 precharge en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpre_n2 precharge timer_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* control leg replica
* A control leg's current at fixed va rises hot as its threshold falls. The
* replica holds the same device's gate-source voltage across the leg
* resistance, so its current falls by about what one leg gains. comp_sense
* runs near the legs' 6 uA at 0.9 V.
XMcomp_ref comp_ref bias_line vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMcomp_run comp_diode en comp_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcomp_pd comp_diode comp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcomp_ps comp_gate comp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcomp_sense comp_gate comp_set vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcomp_follow sink comp_gate comp_set vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRcomp comp_set vss vss sky130_fd_pr__res_high_po_0p35 l=43.5 mult=1
XMcomp_off comp_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* base and band legs
* base 12.5 uA and about 13 uA from the replica keep band 0 under 600 MHz at ff and 125 C
XMbase sink bias_line vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* band unit 6.25 uA, binary-weighted
XMb0 b0 bias_line vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMb0s sink band0 b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1 b1 bias_line vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=2 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMb1s sink band1 b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 b2 bias_line vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=2 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMb2s sink band2 b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control legs
* We use lvt devices so that each leg still conducts at 0.45 V. The source
* resistor bootstraps the gate, so va and vb each load C3 with about 8 fF.
XMva sink va sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* res_high_po runs near 1 kohm per um at w 0.35, so 43.5 um is about 44 kohm
XRva sa vss vss sky130_fd_pr__res_high_po_0p35 l=43.5 mult=1
XMvb sink vb sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRvb sb vss vss sky130_fd_pr__res_high_po_0p35 l=43.5 mult=1

* bias mirror
XMsink pbias en sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, 6 uA/um at the top current, so pbias keeps the legs saturated
XMpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMnd nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMnoff nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The stage's starvers are twice the diodes at L 0.5, since their flicker
* sets the ring's. Both outputs of a stage share them. A variant with
* separate starvers for each output ran at about half the frequency.
* The ring inverters use the minimum length, because with 0.3 um inverters
* the first sizing reached only about 540 MHz at ss.
* Each latch inverter is half its main inverter. The common mode sees an even
* number of inversions, so the ring also has a stable common-mode state. The
* start state below avoids it, and a variant whose latch had its own weaker
* starvers fell into it at tt. Each latch reaches the stage's rails through
* a switch that is on while en is high, twice the latch device's width.

* stage 0
XMs0p top0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMs0n bot0 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMl0p ltop0 en_b top0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMl0n lbot0 en bot0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp0p p0 n3 top0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp0n p0 n3 bot0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0p n0 p3 top0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn0n n0 p3 bot0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp0lp p0 n0 ltop0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp0ln p0 n0 lbot0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn0lp n0 p0 ltop0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0ln n0 p0 lbot0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1
XMs1p top1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMs1n bot1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMl1p ltop1 en_b top1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMl1n lbot1 en bot1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1p p1 p0 top1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp1n p1 p0 bot1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1p n1 n0 top1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn1n n1 n0 bot1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1lp p1 n1 ltop1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp1ln p1 n1 lbot1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1lp n1 p1 ltop1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1ln n1 p1 lbot1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2
XMs2p top2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMs2n bot2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMl2p ltop2 en_b top2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMl2n lbot2 en bot2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2p p2 p1 top2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp2n p2 p1 bot2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2p n2 n1 top2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn2n n2 n1 bot2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2lp p2 n2 ltop2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp2ln p2 n2 lbot2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2lp n2 p2 ltop2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2ln n2 p2 lbot2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 3
XMs3p top3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMs3n bot3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMl3p ltop3 en_b top3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMl3n lbot3 en bot3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3p p3 p2 top3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp3n p3 p2 bot3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3p n3 n2 top3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn3n n3 n2 bot3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3lp p3 n3 ltop3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp3ln p3 n3 lbot3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3lp n3 p3 ltop3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn3ln n3 p3 lbot3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase outputs
* ph0 to ph7 step by one eighth of a period
XMph0p ph0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMph0n ph0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMph1p ph1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMph1n ph1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMph2p ph2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMph2n ph2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMph3p ph3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMph3n ph3 p3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMph4p ph4 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMph4n ph4 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMph5p ph5 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMph5n ph5 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMph6p ph6 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMph6n ph6 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMph7p ph7 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMph7n ph7 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start state
* With en low the starvers are off and these set a state with one error,
* at stage 0, so the ring starts on the rising edge of en. Each path that
* joins p0 and n0 through the stage's shared rails runs through one latch
* device, so the latch switches above cut that current while the ring is off.
XMrp0 p0 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrn1 n1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp2 p2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrn3 n3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrn0 n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp1 p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrn2 n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp3 p3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ring_vco
