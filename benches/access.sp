vicsa access bench: both values through the slowest cell, trim held at code 0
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
* Each domain of the core has its own source, so that its energy is read
* alone, and the bench's own cells have theirs. All ramp from 0 in 20 ns with
* reset held.
vbias vdd_bias 0 pwl(0 0 20n {vdd})
vamp vdd_amp 0 pwl(0 0 20n {vdd})
varray vdd_array 0 pwl(0 0 20n {vdd})
vdecode vdd_decode 0 pwl(0 0 20n {vdd})
vclock vdd_clock 0 pwl(0 0 20n {vdd})
vbench vdd_bench 0 pwl(0 0 20n {vdd})

* Pattern vectors, clock included
avectors [d_clk d_rst_n d_req d_cen d_wen d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_d3 d_d2 d_d1 d_d0] vectors
.model vectors d_source(input_file="$ROOT/build/bench/access_vectors.txt")

xdrivers d_clk d_cen d_wen d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_d3 d_d2 d_d1 d_d0
+ clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 vdd_bench vicsa_input_drivers

* Trim held at code 0 with CAL low. A code moves the trip by a few uA
* against a cell current of 13 uA and more, so the accesses start once the
* bias has settled instead of after calibration, which the macro bench runs.
xtrim q3 q2 q1 q0 cal t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 vdd_bench vicsa_trim_hold

* Core
xcore vdd_bias vdd_amp vdd_array vdd_decode vdd_clock 0 clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 cal
+ t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0
+ q3 q2 q1 q0 vicsa_core

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(q3) v(q2) v(q1) v(q0)
+ v(vdd_bias) v(vdd_amp) v(vdd_array) v(vdd_decode) v(vdd_clock)
+ i(vbias) i(vamp) i(varray) i(vdecode) i(vclock)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)

* Run with a 1 ns step ceiling times step_scale, which the convergence run halves
let ceiling = 1e-9 * $step_scale
tran $&ceiling 331n 0 $&ceiling

* Write the table and the run's time
wrdata access.txt v(clk) v(q3) v(q2) v(q1) v(q0)
+ v(vdd_bias) v(vdd_amp) v(vdd_array) v(vdd_decode) v(vdd_clock)
+ i(vbias) i(vamp) i(varray) i(vdecode) i(vclock)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)
rusage totalcputime
.endc
.end
