* Loop logic in Icarus through d_cosim, with kit buffers on every output

* d_cosim loads build/logic/logic_cosim.vvp (make -f mk/logic.mk cosim) when the
* transient starts, and the logic then reads logic_config.txt and writes
* logic_trace.txt. All three are found in ngspice's current folder, which is the
* run folder, so a deck that includes this file links the build and writes the
* configuration in .control before its tran line, for example
*   shell ln -sf $ROOT/build/logic/logic_cosim.vvp logic_cosim.vvp
*   echo n_int 21 > logic_config.txt
*   echo n_frac 943718 >> logic_config.txt
* and likewise seed, band, trim, tie, hold, lms_reset and cancel, which are all
* required. Use one instance a run, since the Icarus shim runs one vvp
* simulation in a process.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt simsplit_logic div_clk rst_n p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel
+ band2 band1 band0 trim4 trim3 trim2 trim1 trim0 tie hold lms_reset vdd vss

* inputs
xclock_input div_clk vss vss vdd vdd clock_buffered sky130_fd_sc_hd__clkbuf_1
xreset_input rst_n vss vss vdd vdd reset_buffered sky130_fd_sc_hd__buf_1
ainput [%vd(clock_buffered vss) %vd(reset_buffered vss)] [digital_div_clk digital_rst_n] logic_input
.model logic_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* logic
alogic [digital_div_clk digital_rst_n]
+ [digital_p3 digital_p2 digital_p1 digital_p0 digital_neg
+  digital_mag5 digital_mag4 digital_mag3 digital_mag2 digital_mag1 digital_mag0 digital_sel
+  digital_band2 digital_band1 digital_band0
+  digital_trim4 digital_trim3 digital_trim2 digital_trim1 digital_trim0
+  digital_tie digital_hold digital_lms_reset] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["logic_cosim.vvp"] delay=10p

* outputs
aoutput [digital_p3 digital_p2 digital_p1 digital_p0 digital_neg
+  digital_mag5 digital_mag4 digital_mag3 digital_mag2 digital_mag1 digital_mag0 digital_sel
+  digital_band2 digital_band1 digital_band0
+  digital_trim4 digital_trim3 digital_trim2 digital_trim1 digital_trim0
+  digital_tie digital_hold digital_lms_reset]
+ [drive_p3 drive_p2 drive_p1 drive_p0 drive_neg
+  drive_mag5 drive_mag4 drive_mag3 drive_mag2 drive_mag1 drive_mag0 drive_sel
+  drive_band2 drive_band1 drive_band0
+  drive_trim4 drive_trim3 drive_trim2 drive_trim1 drive_trim0
+  drive_tie drive_hold drive_lms_reset] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* kit buffers
xbuffer_p3 drive_p3 vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xbuffer_p2 drive_p2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xbuffer_p1 drive_p1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xbuffer_p0 drive_p0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xbuffer_neg drive_neg vss vss vdd vdd neg sky130_fd_sc_hd__buf_2
xbuffer_mag5 drive_mag5 vss vss vdd vdd mag5 sky130_fd_sc_hd__buf_2
xbuffer_mag4 drive_mag4 vss vss vdd vdd mag4 sky130_fd_sc_hd__buf_2
xbuffer_mag3 drive_mag3 vss vss vdd vdd mag3 sky130_fd_sc_hd__buf_2
xbuffer_mag2 drive_mag2 vss vss vdd vdd mag2 sky130_fd_sc_hd__buf_2
xbuffer_mag1 drive_mag1 vss vss vdd vdd mag1 sky130_fd_sc_hd__buf_2
xbuffer_mag0 drive_mag0 vss vss vdd vdd mag0 sky130_fd_sc_hd__buf_2
xbuffer_sel drive_sel vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
xbuffer_band2 drive_band2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuffer_band1 drive_band1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuffer_band0 drive_band0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuffer_trim4 drive_trim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuffer_trim3 drive_trim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuffer_trim2 drive_trim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffer_trim1 drive_trim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim0 drive_trim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer_tie drive_tie vss vss vdd vdd tie sky130_fd_sc_hd__buf_2
xbuffer_hold drive_hold vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbuffer_lms_reset drive_lms_reset vss vss vdd vdd lms_reset sky130_fd_sc_hd__buf_2

.ends simsplit_logic
