* Vicsa reset benches' circuit

.include $ROOT/spice/vicsa_core.sp
.include $ROOT/spice/vicsa_group.sp
.include $ROOT/spice/vicsa_slice.sp
.include $ROOT/spice/vicsa_column.sp
.include $ROOT/spice/vicsa_rowdec.sp
.include $ROOT/spice/vicsa_coldec.sp
.include $ROOT/spice/vicsa_timing.sp
.include $ROOT/benches/include/vicsa_drivers.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
* Every domain ramps from 0 in 20 ns with reset held, as in the macro bench
vbias vdd_bias 0 pwl(0 0 20n {vdd})
vamp vdd_amp 0 pwl(0 0 20n {vdd})
varray vdd_array 0 pwl(0 0 20n {vdd})
vdecode vdd_decode 0 pwl(0 0 20n {vdd})
vclock vdd_clock 0 pwl(0 0 20n {vdd})
vbench vdd_bench 0 pwl(0 0 20n {vdd})

* Pattern vectors, clock and reset included
avectors [d_clk d_rst_n d_req d_cen d_wen d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_d3 d_d2 d_d1 d_d0] vectors

xdrivers d_clk d_cen d_wen d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_d3 d_d2 d_d1 d_d0
+ clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 vdd_bench vicsa_input_drivers

* Calibration logic
xlogic d_clk d_rst_n d_req q3 q2 q1 q0 cal t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 ready vdd_bench vicsa_logic

* Core
xcore vdd_bias vdd_amp vdd_array vdd_decode vdd_clock 0 clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 cal
+ t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0
+ q3 q2 q1 q0 vicsa_core
