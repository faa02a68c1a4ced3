* Dump node follower: holds vdump at the common mode of the two filter halves

.subckt dump_follower out_a out_b ib_dump vdump vdd vss

* bias, 10 uA from bias_gen
* gm/ID 12 at 2.5 uA/um, L 1 as in ref_buffer
Xbias_diode ib_dump ib_dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xntail_src ntail ib_dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xptail_feed ptail_gate ib_dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 10 at 0.6 uA/um
Xptail_diode ptail_gate ptail_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xptail_src ptail ptail_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS pair, carries the upper part of the 0.45 to 1.35 V range
* The sensed side is split between out_a and out_b, so the pair compares vdump with their mean.
* lvt at gm/ID 16, 0.3 uA/um
Xnin_dump nload vdump ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xnin_a amp out_a ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnin_b amp out_b ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt loads keep the pair's drains near 1.15 V at ss, above its sources at a 1.35 V input
Xnload_diode nload nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnload_mirror amp nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS pair, carries the lower part of the range
* Its drains sit on NMOS diodes, because amp rests near 1.15 V, above the pair's sources at a
* 0.45 V input. The sensed side's current reaches amp through the NMOS pair's PMOS mirror.
* lvt at gm/ID 14, 0.3 uA/um
Xpin_dump pload vdump ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpin_a psense out_a ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpin_b psense out_b ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpload_diode pload pload vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpload_mirror amp pload vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpsense_diode psense psense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpsense_mirror nload psense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 250 uA standing
* The sink sets how much the node can take in. Pump and DAC push at most about 200 uA into it
* (the UP source during a DN pulse, with the DAC window open), so it runs class A at 250 uA.
Xout_source vdump amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=20 mult=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xout_sink vdump ib_dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=25 mult=25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation, about 1 pF
Xcompensation amp vdump sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reservoir, 7.3 pF, takes the fast part of each dump step
Xreservoir vdump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

.ends dump_follower
