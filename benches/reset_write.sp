vicsa reset bench: RST_N asserted 3 ns into a write, recalibration, read back
.include $ROOT/benches/include/vicsa_reset.sp

.model vectors d_source(input_file="$ROOT/build/bench/reset_write_vectors.txt")

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ready) v(cal) v(q3) v(q2) v(q1) v(q0) v(xcore.cal_l) v(xcore.we0)
+ v(vdd_bias) v(vdd_amp) v(vdd_array) v(vdd_decode) v(vdd_clock)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)

* Run with a 1 ns step ceiling times step_scale, which the convergence run halves
let ceiling = 1e-9 * $step_scale
tran $&ceiling 1511n 0 $&ceiling

* Write the table and the run's time
wrdata reset.txt v(clk) v(ready) v(cal) v(q3) v(q2) v(q1) v(q0) v(xcore.cal_l) v(xcore.we0)
+ v(vdd_bias) v(vdd_amp) v(vdd_array) v(vdd_decode) v(vdd_clock)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)
rusage totalcputime
.endc
.end
