vicsa recalibration bench: calibrate, write, step the supply, request, read back
.include $ROOT/spice/vicsa_core.sp
.include $ROOT/spice/vicsa_group.sp
.include $ROOT/spice/vicsa_slice.sp
.include $ROOT/spice/vicsa_column.sp
.include $ROOT/spice/vicsa_rowdec.sp
.include $ROOT/spice/vicsa_coldec.sp
.include $ROOT/spice/vicsa_timing.sp
.include $ROOT/benches/include/vicsa_drivers.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supply ends
* The corner's vdd sets only the levels of the digital bridges, 1.8 V at tt,
* which lies inside the step, so no bench buffer sees an input well below its
* own supply. Run the opposite step with --at vdd_start=1.95 --at vdd_end=1.3.
.param vdd_start = 1.3
.param vdd_end = 1.95

* Supplies
* Every source ramps from 0 in 20 ns with reset held, as in the macro bench,
* then steps together after the writes.
vbias vdd_bias 0 pwl(0 0 20n {vdd_start} 740n {vdd_start} 940n {vdd_end})
vamp vdd_amp 0 pwl(0 0 20n {vdd_start} 740n {vdd_start} 940n {vdd_end})
varray vdd_array 0 pwl(0 0 20n {vdd_start} 740n {vdd_start} 940n {vdd_end})
vdecode vdd_decode 0 pwl(0 0 20n {vdd_start} 740n {vdd_start} 940n {vdd_end})
vclock vdd_clock 0 pwl(0 0 20n {vdd_start} 740n {vdd_start} 940n {vdd_end})
vbench vdd_bench 0 pwl(0 0 20n {vdd_start} 740n {vdd_start} 940n {vdd_end})

* Pattern vectors, clock and request included
avectors [d_clk d_rst_n d_req d_cen d_wen d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_d3 d_d2 d_d1 d_d0] vectors
.model vectors d_source(input_file="$ROOT/build/bench/recal_vectors.txt")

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

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ready) v(cal) v(q3) v(q2) v(q1) v(q0)
+ v(vdd_bias) v(vdd_amp) v(vdd_array) v(vdd_decode) v(vdd_clock)
+ i(vbias) i(vamp) i(varray) i(vdecode) i(vclock)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)

* Run with a 1 ns step ceiling times step_scale, which the convergence run halves
let ceiling = 1e-9 * $step_scale
tran $&ceiling 1651n 0 $&ceiling

* Write the table and the run's time
wrdata recal.txt v(clk) v(ready) v(cal) v(q3) v(q2) v(q1) v(q0)
+ v(vdd_bias) v(vdd_amp) v(vdd_array) v(vdd_decode) v(vdd_clock)
+ i(vbias) i(vamp) i(varray) i(vdecode) i(vclock)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)
rusage totalcputime
.endc
.end
