* cal_ctrl in Icarus through d_cosim, between analog nodes
*
* make builds the image into build/rtl. Its path is written from $ROOT, which signoff
* replaces with the project root, because libvvp opens it relative to the run folder
* and ngspice's sourcepath does not reach it. A plain ngspice run must replace it too, with a
* lowercase path (a link in the run folder), because ngspice lowercases the whole line.
*
* XSPICE bridges and d_cosim default to 1 ns of delay, so every delay is set to 1 ps.
* The outputs then ramp in 1 ns, and the kit buffers of the top level take it from there.

.model cal_ctrl_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/cal_ctrl_cosim.vvp"] delay=1e-12
.model cal_ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1e-12 fall_delay=1e-12
.model cal_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=1e-9 t_fall=1e-9

* inputs, most significant first: din = {gain_low, comp_out, rst_n, clk}
* The radio's gain request comes in on radio_gain_low, and core_gain_low drives gain_low, the
* top level's GAIN_LOW pin.
acal_ctrl_in [radio_gain_low comp_out rst_n clk]
+ [cal_gain_low_d cal_comp_out_d cal_rst_n_d cal_clk_d] cal_ctrl_adc

acal_ctrl [cal_gain_low_d cal_comp_out_d cal_rst_n_d cal_clk_d]
+ [cal_core_gain_low_d cal_b3_d cal_b2_d cal_b1_d cal_b0_d cal_bh_d cal_det_en_d cal_det_rst_d cal_smp_a_d
+  cal_smp_b_d cal_comp_clk_d cal_tone_req_d cal_tone_hi_d cal_done_d] cal_ctrl_logic

* outputs, most significant first: dout = {core_gain_low, bank[3:0], bank_half, det_en, det_rst, smp_a, smp_b, comp_clk, tone_req, tone_hi, cal_done}
acal_ctrl_out [cal_core_gain_low_d cal_b3_d cal_b2_d cal_b1_d cal_b0_d cal_bh_d cal_det_en_d cal_det_rst_d cal_smp_a_d
+  cal_smp_b_d cal_comp_clk_d cal_tone_req_d cal_tone_hi_d cal_done_d]
+ [gain_low b3 b2 b1 b0 bh det_en det_rst smp_a smp_b comp_clk tone_req tone_hi cal_done] cal_ctrl_dac
