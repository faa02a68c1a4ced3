* Cancellation DAC, sign and magnitude, return to zero, with its own pedestal

.subckt dac neg mag5 mag4 mag3 mag2 mag1 mag0 trim4 trim3 trim2 trim1 trim0
+ iref_dac bias_dac steer output_bias vdump vdd vss

.subckt inverter a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends inverter

.subckt nand2 a b y vdd vss wn=0.42 wp=0.84
Xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends nand2

* pedestal reference, 25 uA from iref_dac
XMPref iref_dac iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4  $ gm/ID 10, 1.25 uA/um
XMPped pedestal_gate iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 mult=3  $ 18.75 uA, eight pedestal units
XMPcas cascode_bias iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ 1.56 uA
XMNcas cascode_bias cascode_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 1 V, 0.3 V under the cascodes
* Give the output cascode its own bias and a bypass capacitor, because its drain swings with
* out_a and the window and would otherwise kick the reference legs that share cascode_bias.
XMPcas_out output_bias iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMNcas_out output_bias output_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbypass output_bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, 15 fF of Cgd kicks it under 4 mV
XMNpedc pedestal_gate cascode_bias pedestal_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9 mult=9  $ density of the output cascodes
XMNpeds pedestal_mid pedestal_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 2.34 uA a unit, gm/ID 13
XMNpcas pcascode_bias pedestal_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPpcas pcascode_bias pcascode_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.45 V, 0.4 V across the PMOS sources

* pedestal, 1.5 I_P / 4 = 2.34 uA times trim
Xtrim_inv4 trim4 trim_bar4 vdd vss inverter
Xtrim_inv3 trim3 trim_bar3 vdd vss inverter
Xtrim_inv2 trim2 trim_bar2 vdd vss inverter
Xtrim_inv1 trim1 trim_bar1 vdd vss inverter
Xtrim_inv0 trim0 trim_bar0 vdd vss inverter
XSped_on4 pedestal_gate trim4 pedestal_gate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSped_off4 pedestal_gate4 trim_bar4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNpeds4 steer pedestal_gate4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XSped_on3 pedestal_gate trim3 pedestal_gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSped_off3 pedestal_gate3 trim_bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNpeds3 steer pedestal_gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XSped_on2 pedestal_gate trim2 pedestal_gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSped_off2 pedestal_gate2 trim_bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNpeds2 steer pedestal_gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XSped_on1 pedestal_gate trim1 pedestal_gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSped_off1 pedestal_gate1 trim_bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNpeds1 steer pedestal_gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XSped_on0 pedestal_gate trim0 pedestal_gate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSped_off0 pedestal_gate0 trim_bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNpeds0 steer pedestal_gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LSB reference, bias_dac times trim / 16
XMNbias bias_dac bias_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16  $ 0.625 uA a unit at 10 uA, gm/ID 13
XScode_on4 bias_dac trim4 code_gate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XScode_off4 code_gate4 trim_bar4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNtrim4 source_gate code_gate4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
XScode_on3 bias_dac trim3 code_gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XScode_off3 code_gate3 trim_bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNtrim3 source_gate code_gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
XScode_on2 bias_dac trim2 code_gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XScode_off2 code_gate2 trim_bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNtrim2 source_gate code_gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XScode_on1 bias_dac trim1 code_gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XScode_off1 code_gate1 trim_bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNtrim1 source_gate code_gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
XScode_on0 bias_dac trim0 code_gate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XScode_off0 code_gate0 trim_bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNtrim0 source_gate code_gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Take both PMOS references through cascodes so the bank's sources see the same VDS.
XMPcodec source_gate pcascode_bias code_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
XMPcodes code_mid source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12  $ 12 LSB, gm/ID 13 at 0.83 uA a unit
XMPsinkc sink_gate pcascode_bias sink_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
XMPsinks sink_top source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
XMNsinkc sink_gate cascode_bias sink_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5  $ density of the output cascodes
XMNsinks sink_mid sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12  $ L 4 for matching, gm/ID 12

* code decode
Xpositive neg positive vdd vss inverter
Xsink_nand5 mag5 positive sink_off5 vdd vss nand2
Xsink_inv5 sink_off5 sink_on5 vdd vss inverter
Xsource_nand5 mag5 neg source_off5 vdd vss nand2
Xsource_inv5 source_off5 source_on5 vdd vss inverter
Xsink_nand4 mag4 positive sink_off4 vdd vss nand2
Xsink_inv4 sink_off4 sink_on4 vdd vss inverter
Xsource_nand4 mag4 neg source_off4 vdd vss nand2
Xsource_inv4 source_off4 source_on4 vdd vss inverter
Xsink_nand3 mag3 positive sink_off3 vdd vss nand2
Xsink_inv3 sink_off3 sink_on3 vdd vss inverter
Xsource_nand3 mag3 neg source_off3 vdd vss nand2
Xsource_inv3 source_off3 source_on3 vdd vss inverter
Xsink_nand2 mag2 positive sink_off2 vdd vss nand2
Xsink_inv2 sink_off2 sink_on2 vdd vss inverter
Xsource_nand2 mag2 neg source_off2 vdd vss nand2
Xsource_inv2 source_off2 source_on2 vdd vss inverter
Xsink_nand1 mag1 positive sink_off1 vdd vss nand2
Xsink_inv1 sink_off1 sink_on1 vdd vss inverter
Xsource_nand1 mag1 neg source_off1 vdd vss nand2
Xsource_inv1 source_off1 source_on1 vdd vss inverter
Xsink_nand0 mag0 positive sink_off0 vdd vss nand2
Xsink_inv0 sink_off0 sink_on0 vdd vss inverter
Xsource_nand0 mag0 neg source_off0 vdd vss nand2
Xsource_inv0 source_off0 source_on0 vdd vss inverter

* sink bank, I_LSB times mag
XMNsinks5 sink_drain5 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XSsink_on5 steer sink_on5 sink_drain5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSsink_off5 spill sink_off5 sink_drain5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNsinks4 sink_drain4 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XSsink_on4 steer sink_on4 sink_drain4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSsink_off4 spill sink_off4 sink_drain4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNsinks3 sink_drain3 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XSsink_on3 steer sink_on3 sink_drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsink_off3 spill sink_off3 sink_drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNsinks2 sink_drain2 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XSsink_on2 steer sink_on2 sink_drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsink_off2 spill sink_off2 sink_drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNsinks1 sink_drain1 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XSsink_on1 steer sink_on1 sink_drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsink_off1 spill sink_off1 sink_drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNsinks0 sink_drain0 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSsink_on0 steer sink_on0 sink_drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsink_off0 spill sink_off0 sink_drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source bank, I_LSB times mag
XMPsources5 source_mid5 source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
XMPsourcec5 source_drain5 pcascode_bias source_mid5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
XSsource_on5 steer source_on5 source_drain5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSsource_off5 spill source_off5 source_drain5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPsources4 source_mid4 source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XMPsourcec4 source_drain4 pcascode_bias source_mid4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XSsource_on4 steer source_on4 source_drain4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSsource_off4 spill source_off4 source_drain4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPsources3 source_mid3 source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XMPsourcec3 source_drain3 pcascode_bias source_mid3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XSsource_on3 steer source_on3 source_drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsource_off3 spill source_off3 source_drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPsources2 source_mid2 source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMPsourcec2 source_drain2 pcascode_bias source_mid2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XSsource_on2 steer source_on2 source_drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsource_off2 spill source_off2 source_drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPsources1 source_mid1 source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMPsourcec1 source_drain1 pcascode_bias source_mid1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XSsource_on1 steer source_on1 source_drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsource_off1 spill source_off1 source_drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPsources0 source_mid0 source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPsourcec0 source_drain0 pcascode_bias source_mid0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSsource_on0 steer source_on0 source_drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSsource_off0 spill source_off0 source_drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* spill
* Park the bits that are off on a node held near the steer node's voltage, so a bit that turns
* on moves little charge. The 40 LSB sink keeps the spill cascode on when every source bit is off.
XMNkeep spill sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
XMNspill vdump cascode_bias spill vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24 mult=24

.ends dac
