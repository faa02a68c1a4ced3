* Behavioural stand-ins for the analog blocks, same names and ports as spice/

.param behavioural_bit=0.9

.subckt bias_gen en ib_ring ib_ota ib_cmp ib_buf ib_dump ib_preset vdd vss
Bring vdd ib_ring I = 20u * (v(en, vss) > 0.9)
Bdump vdd ib_dump I = 10u * (v(en, vss) > 0.9)
Bpreset vdd ib_preset I = 10u * (v(en, vss) > 0.9)
Bota vdd ib_ota I = 10u * (v(en, vss) > 0.9)
Bcmp vdd ib_cmp I = 10u * (v(en, vss) > 0.9)
Bbuf vdd ib_buf I = 10u * (v(en, vss) > 0.9)
.ends bias_gen

.subckt ref_buffer en ib_buf vmid iref_cp iref_dac iref_vtoi vdd vss
Rload ib_buf vss 50k
Emid vmid_ideal vss vdd vss 0.5
Rmid vmid_ideal vmid 10
Cmid vmid vss 10p
Bcp iref_cp vss I = 25u * (v(en, vss) > 0.9)
Bdac iref_dac vss I = 25u * (v(en, vss) > 0.9)
Bvtoi iref_vtoi vss I = 25u * (v(en, vss) > 0.9)
.ends ref_buffer

.subckt ref_input_buffer ref_in ref vdd vss
Bcmp raw vss V = v(ref_in, vss) > 0.9 ? v(vdd, vss) : 0
Rout raw ref 1k
Cout ref vss 30f
.ends ref_input_buffer

* Tristate PFD with a 150 ps reset delay
.subckt pfd ref div_pfd rst_n up dn vdd vss
aref [ref div_pfd rst_n] [ref_d div_d rst_d] to_digital
apullup one high
aup one ref_d null clear up_d null dff
adn one div_d null clear dn_d null dff
aboth [up_d dn_d] both and_delay
arst [both rst_n_bar] clear or_fast
ainv rst_d rst_n_bar inverter
aout [up_d dn_d] [up dn] to_analog
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=30p t_fall=30p
.model high d_pullup
.model dff d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p
.model and_delay d_and rise_delay=150p fall_delay=1p
.model or_fast d_or rise_delay=1p fall_delay=1p
.model inverter d_inverter rise_delay=1p fall_delay=1p
.ends pfd

.subckt split_pump up dn sel trim4 trim3 trim2 trim1 trim0 iref_cp steer output_bias window vdump out_a out_b vdd vss
Rref vdd iref_cp 20k
Routput_bias output_bias vss 1meg
Btrim trim vss V = 16*(v(trim4,vss)>0.9) + 8*(v(trim3,vss)>0.9) + 4*(v(trim2,vss)>0.9) + 2*(v(trim1,vss)>0.9) + (v(trim0,vss)>0.9)
* steer carries the DAC's sink current as one volt a microampere
Bsink sink vss V = (v(window,vss)>0.9) * v(steer,vss) * 1e-6
Ba vdd out_a I = (6.25u * v(trim, vss) * ((v(up,vss)>0.9) - (v(dn,vss)>0.9)) - v(sink, vss)) * (v(sel,vss)>0.9)
Bb vdd out_b I = (6.25u * v(trim, vss) * ((v(up,vss)>0.9) - (v(dn,vss)>0.9)) - v(sink, vss)) * (v(sel,vss)<0.9)
.ends split_pump

* Sign and magnitude; the pedestal is not scaled by bias_dac
.subckt dac neg mag5 mag4 mag3 mag2 mag1 mag0 trim4 trim3 trim2 trim1 trim0 iref_dac bias_dac steer output_bias vdump vdd vss
Rref vdd iref_dac 20k
Rbias bias_dac vss 50k
Btrim trim vss V = 16*(v(trim4,vss)>0.9) + 8*(v(trim3,vss)>0.9) + 4*(v(trim2,vss)>0.9) + 2*(v(trim1,vss)>0.9) + (v(trim0,vss)>0.9)
Bmag mag vss V = 32*(v(mag5,vss)>0.9) + 16*(v(mag4,vss)>0.9) + 8*(v(mag3,vss)>0.9) + 4*(v(mag2,vss)>0.9) + 2*(v(mag1,vss)>0.9) + (v(mag0,vss)>0.9)
Bcode code vss V = v(mag, vss) * (1 - 2*(v(neg,vss)>0.9))
Bsteer steer vss V = 1e6 * 6.25u * v(trim,vss) * (1.5/4 + v(code,vss) / 120 * v(bias_dac,vss) / 0.5)
.ends dac

.subckt dump_follower out_a out_b ib_dump vdump vdd vss
Rload ib_dump vss 50k
Edump vdump_ideal vss vol = '(v(out_a, vss) + v(out_b, vss)) / 2'
Rdump vdump_ideal vdump 100
Cdump vdump vss 2p
.ends dump_follower

* Off in the track state, so only its load on vmid and ib_preset remains
.subckt preset_block vmid ib preset_sel1 preset_sel0 preset_en out_a out_b vdd vss
Rload ib vss 50k
.ends preset_block

.subckt loop_filter_half in ctl sense vdd vss
C2 in vss 1.33p
R1 in sense 14.7k
C1 sense vss 80p
R3 in ctl 10k
C3 ctl vss 1.3p
.ends loop_filter_half

.subckt tie_switch a b tie vdd vss
Sw a b tie vss tie_switch_model
.model tie_switch_model sw vt=0.9 vh=0.1 ron=500 roff=1e12
.ends tie_switch

* f = f0 + band step + K (vc - 0.45), vc the common mode of va and vb
.subckt ring_vco va vb band2 band1 band0 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
.param f0=480e6 band_step=45e6 kvco=250e6
Rload ib_ring vss 50k
Bx x vss V = 0.5*(v(va,vss)+v(vb,vss)) + (4*(v(band2,vss)>0.9) + 2*(v(band1,vss)>0.9) + (v(band0,vss)>0.9)) * band_step / kvco
aosc %v(x) clk oscillator
.model oscillator d_osc cntl_array=[0 2.5] freq_array=[{f0 - 0.45*kvco} {f0 + 2.05*kvco}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
ainv clk clk_bar inverter
.model inverter d_inverter rise_delay=1p fall_delay=1p
aout [clk clk clk clk clk_bar clk_bar clk_bar clk_bar] [ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=40p t_fall=40p
.ends ring_vco

.subckt output_buffer ph en clk_out vdd vss
Bbuf raw vss V = (v(ph,vss) > 0.9) * (v(en,vss) > 0.9) * v(vdd,vss)
Rout raw clk_out 200
.ends output_buffer

.subckt lms_integrator sense_a sense_b vmid hold reset ib_ota vint vdd vss
.param kp=16 ki=3.3e6
Rload ib_ota vss 50k
Gint vmid vint cur vss 1
Bcur cur vss V = (v(hold,vss) < 0.9) * v(sense_a, sense_b) * ki * 10p
Cint vint mid 10p
Rint mid vmid {kp / (ki * 10p)}
Sreset vint vmid reset vss reset_model
.model reset_model sw vt=0.9 vh=0.1 ron=1k roff=1e12
.ends lms_integrator

.subckt lms_vtoi vint vmid iref_vtoi bias_dac vdd vss
Rref vdd iref_vtoi 20k
Bout vdd bias_dac I = 10u * max(0.3, min(1.8, 1 + 1.6 * v(vint, vmid)))
.ends lms_vtoi

.subckt window_comparator vint vmid ib_cmp cal_high cal_low vdd vss
Rload ib_cmp vss 50k
Bhigh cal_high vss V = (v(vint, vmid) > 0.40) * v(vdd, vss)
Blow cal_low vss V = (v(vint, vmid) < -0.40) * v(vdd, vss)
.ends window_comparator
