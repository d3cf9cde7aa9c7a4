* Vicsa bench drivers

* Drive the core's inputs from digital vectors through kit buffers, so every
* input arrives with a real cell's edge and source impedance.
.subckt vicsa_input_drivers d_clk d_cen d_wen d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_d3 d_d2 d_d1 d_d0
+ clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 vdd_bench
abridge [d_clk d_cen d_wen d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_d3 d_d2 d_d1 d_d0]
+ [s_clk s_cen s_wen s_a5 s_a4 s_a3 s_a2 s_a1 s_a0 s_d3 s_d2 s_d1 s_d0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=150p t_fall=150p)
xclk s_clk 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_4
xcen s_cen 0 0 vdd_bench vdd_bench cen sky130_fd_sc_hd__buf_2
xwen s_wen 0 0 vdd_bench vdd_bench wen sky130_fd_sc_hd__buf_2
xa5 s_a5 0 0 vdd_bench vdd_bench a5 sky130_fd_sc_hd__buf_2
xa4 s_a4 0 0 vdd_bench vdd_bench a4 sky130_fd_sc_hd__buf_2
xa3 s_a3 0 0 vdd_bench vdd_bench a3 sky130_fd_sc_hd__buf_2
xa2 s_a2 0 0 vdd_bench vdd_bench a2 sky130_fd_sc_hd__buf_2
xa1 s_a1 0 0 vdd_bench vdd_bench a1 sky130_fd_sc_hd__buf_2
xa0 s_a0 0 0 vdd_bench vdd_bench a0 sky130_fd_sc_hd__buf_2
xd3 s_d3 0 0 vdd_bench vdd_bench d3 sky130_fd_sc_hd__buf_2
xd2 s_d2 0 0 vdd_bench vdd_bench d2 sky130_fd_sc_hd__buf_2
xd1 s_d1 0 0 vdd_bench vdd_bench d1 sky130_fd_sc_hd__buf_2
xd0 s_d0 0 0 vdd_bench vdd_bench d0 sky130_fd_sc_hd__buf_2
.ends vicsa_input_drivers

* Run the calibration logic. Q enters through kit buffer inputs, which are
* the logic's real load, and the logic's outputs reach the core through kit
* buffers.
.subckt vicsa_logic d_clk d_rst_n d_req q3 q2 q1 q0 cal t0_4 t0_3 t0_2 t0_1 t0_0
+ t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 ready vdd_bench
xinputs q3 q2 q1 q0 d_q3 d_q2 d_q1 d_q0 vdd_bench vicsa_logic_inputs

acal [d_clk d_rst_n d_req d_q3 d_q2 d_q1 d_q0]
+ [o_cal o_t3_4 o_t3_3 o_t3_2 o_t3_1 o_t3_0 o_t2_4 o_t2_3 o_t2_2 o_t2_1 o_t2_0
+ o_t1_4 o_t1_3 o_t1_2 o_t1_1 o_t1_0 o_t0_4 o_t0_3 o_t0_2 o_t0_1 o_t0_0 o_ready] calibration
.model calibration d_cosim(simulation="$ROOT/build/cosim/vicsa_cal_cosim.so")

xoutputs o_cal o_t3_4 o_t3_3 o_t3_2 o_t3_1 o_t3_0 o_t2_4 o_t2_3 o_t2_2 o_t2_1 o_t2_0
+ o_t1_4 o_t1_3 o_t1_2 o_t1_1 o_t1_0 o_t0_4 o_t0_3 o_t0_2 o_t0_1 o_t0_0 o_ready
+ cal t3_4 t3_3 t3_2 t3_1 t3_0 t2_4 t2_3 t2_2 t2_1 t2_0
+ t1_4 t1_3 t1_2 t1_1 t1_0 t0_4 t0_3 t0_2 t0_1 t0_0 ready vdd_bench vicsa_logic_outputs
.ends vicsa_logic

* Take Q into the logic through kit buffer inputs
.subckt vicsa_logic_inputs q3 q2 q1 q0 d_q3 d_q2 d_q1 d_q0 vdd_bench
xq3 q3 0 0 vdd_bench vdd_bench b_q3 sky130_fd_sc_hd__buf_1
xq2 q2 0 0 vdd_bench vdd_bench b_q2 sky130_fd_sc_hd__buf_1
xq1 q1 0 0 vdd_bench vdd_bench b_q1 sky130_fd_sc_hd__buf_1
xq0 q0 0 0 vdd_bench vdd_bench b_q0 sky130_fd_sc_hd__buf_1
asense [b_q3 b_q2 b_q1 b_q0] [d_q3 d_q2 d_q1 d_q0] to_digital
.model to_digital adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.ends vicsa_logic_inputs

* Drive the logic's outputs through kit buffers
.subckt vicsa_logic_outputs o_cal o_t3_4 o_t3_3 o_t3_2 o_t3_1 o_t3_0 o_t2_4 o_t2_3 o_t2_2 o_t2_1 o_t2_0
+ o_t1_4 o_t1_3 o_t1_2 o_t1_1 o_t1_0 o_t0_4 o_t0_3 o_t0_2 o_t0_1 o_t0_0 o_ready
+ cal t3_4 t3_3 t3_2 t3_1 t3_0 t2_4 t2_3 t2_2 t2_1 t2_0
+ t1_4 t1_3 t1_2 t1_1 t1_0 t0_4 t0_3 t0_2 t0_1 t0_0 ready vdd_bench
abridge [o_cal o_t3_4 o_t3_3 o_t3_2 o_t3_1 o_t3_0 o_t2_4 o_t2_3 o_t2_2 o_t2_1 o_t2_0
+ o_t1_4 o_t1_3 o_t1_2 o_t1_1 o_t1_0 o_t0_4 o_t0_3 o_t0_2 o_t0_1 o_t0_0 o_ready]
+ [s_cal s_t3_4 s_t3_3 s_t3_2 s_t3_1 s_t3_0 s_t2_4 s_t2_3 s_t2_2 s_t2_1 s_t2_0
+ s_t1_4 s_t1_3 s_t1_2 s_t1_1 s_t1_0 s_t0_4 s_t0_3 s_t0_2 s_t0_1 s_t0_0 s_ready] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=150p t_fall=150p)
xcal s_cal 0 0 vdd_bench vdd_bench cal sky130_fd_sc_hd__buf_1
xt3_4 s_t3_4 0 0 vdd_bench vdd_bench t3_4 sky130_fd_sc_hd__buf_1
xt3_3 s_t3_3 0 0 vdd_bench vdd_bench t3_3 sky130_fd_sc_hd__buf_1
xt3_2 s_t3_2 0 0 vdd_bench vdd_bench t3_2 sky130_fd_sc_hd__buf_1
xt3_1 s_t3_1 0 0 vdd_bench vdd_bench t3_1 sky130_fd_sc_hd__buf_1
xt3_0 s_t3_0 0 0 vdd_bench vdd_bench t3_0 sky130_fd_sc_hd__buf_1
xt2_4 s_t2_4 0 0 vdd_bench vdd_bench t2_4 sky130_fd_sc_hd__buf_1
xt2_3 s_t2_3 0 0 vdd_bench vdd_bench t2_3 sky130_fd_sc_hd__buf_1
xt2_2 s_t2_2 0 0 vdd_bench vdd_bench t2_2 sky130_fd_sc_hd__buf_1
xt2_1 s_t2_1 0 0 vdd_bench vdd_bench t2_1 sky130_fd_sc_hd__buf_1
xt2_0 s_t2_0 0 0 vdd_bench vdd_bench t2_0 sky130_fd_sc_hd__buf_1
xt1_4 s_t1_4 0 0 vdd_bench vdd_bench t1_4 sky130_fd_sc_hd__buf_1
xt1_3 s_t1_3 0 0 vdd_bench vdd_bench t1_3 sky130_fd_sc_hd__buf_1
xt1_2 s_t1_2 0 0 vdd_bench vdd_bench t1_2 sky130_fd_sc_hd__buf_1
xt1_1 s_t1_1 0 0 vdd_bench vdd_bench t1_1 sky130_fd_sc_hd__buf_1
xt1_0 s_t1_0 0 0 vdd_bench vdd_bench t1_0 sky130_fd_sc_hd__buf_1
xt0_4 s_t0_4 0 0 vdd_bench vdd_bench t0_4 sky130_fd_sc_hd__buf_1
xt0_3 s_t0_3 0 0 vdd_bench vdd_bench t0_3 sky130_fd_sc_hd__buf_1
xt0_2 s_t0_2 0 0 vdd_bench vdd_bench t0_2 sky130_fd_sc_hd__buf_1
xt0_1 s_t0_1 0 0 vdd_bench vdd_bench t0_1 sky130_fd_sc_hd__buf_1
xt0_0 s_t0_0 0 0 vdd_bench vdd_bench t0_0 sky130_fd_sc_hd__buf_1
xready s_ready 0 0 vdd_bench vdd_bench ready sky130_fd_sc_hd__buf_1
cready ready 0 5f
.ends vicsa_logic_outputs

* Hold CAL low and every trim bit at 0 through the kit buffers that carry
* the logic's outputs, and load Q with the logic's input buffers
.subckt vicsa_trim_hold q3 q2 q1 q0 cal t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 vdd_bench
xinputs q3 q2 q1 q0 d_q3 d_q2 d_q1 d_q0 vdd_bench vicsa_logic_inputs
xcal 0 0 0 vdd_bench vdd_bench cal sky130_fd_sc_hd__buf_1
xt3_4 0 0 0 vdd_bench vdd_bench t3_4 sky130_fd_sc_hd__buf_1
xt3_3 0 0 0 vdd_bench vdd_bench t3_3 sky130_fd_sc_hd__buf_1
xt3_2 0 0 0 vdd_bench vdd_bench t3_2 sky130_fd_sc_hd__buf_1
xt3_1 0 0 0 vdd_bench vdd_bench t3_1 sky130_fd_sc_hd__buf_1
xt3_0 0 0 0 vdd_bench vdd_bench t3_0 sky130_fd_sc_hd__buf_1
xt2_4 0 0 0 vdd_bench vdd_bench t2_4 sky130_fd_sc_hd__buf_1
xt2_3 0 0 0 vdd_bench vdd_bench t2_3 sky130_fd_sc_hd__buf_1
xt2_2 0 0 0 vdd_bench vdd_bench t2_2 sky130_fd_sc_hd__buf_1
xt2_1 0 0 0 vdd_bench vdd_bench t2_1 sky130_fd_sc_hd__buf_1
xt2_0 0 0 0 vdd_bench vdd_bench t2_0 sky130_fd_sc_hd__buf_1
xt1_4 0 0 0 vdd_bench vdd_bench t1_4 sky130_fd_sc_hd__buf_1
xt1_3 0 0 0 vdd_bench vdd_bench t1_3 sky130_fd_sc_hd__buf_1
xt1_2 0 0 0 vdd_bench vdd_bench t1_2 sky130_fd_sc_hd__buf_1
xt1_1 0 0 0 vdd_bench vdd_bench t1_1 sky130_fd_sc_hd__buf_1
xt1_0 0 0 0 vdd_bench vdd_bench t1_0 sky130_fd_sc_hd__buf_1
xt0_4 0 0 0 vdd_bench vdd_bench t0_4 sky130_fd_sc_hd__buf_1
xt0_3 0 0 0 vdd_bench vdd_bench t0_3 sky130_fd_sc_hd__buf_1
xt0_2 0 0 0 vdd_bench vdd_bench t0_2 sky130_fd_sc_hd__buf_1
xt0_1 0 0 0 vdd_bench vdd_bench t0_1 sky130_fd_sc_hd__buf_1
xt0_0 0 0 0 vdd_bench vdd_bench t0_0 sky130_fd_sc_hd__buf_1
.ends vicsa_trim_hold
