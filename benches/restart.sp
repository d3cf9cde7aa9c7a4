vicsa restart bench: trip points after a short power-down and calibration
.include $ROOT/build/bench/vicsa_core_wl_off.sp
.include $ROOT/spice/vicsa_group.sp
.include $ROOT/spice/vicsa_slice.sp
.include $ROOT/spice/vicsa_column.sp
.include $ROOT/spice/vicsa_rowdec.sp
.include $ROOT/spice/vicsa_coldec.sp
.include $ROOT/spice/vicsa_timing.sp
.include $ROOT/benches/include/vicsa_drivers.sp
.include $ROOT/benches/include/vicsa_offset_logic.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Core supplies on from the operating point, off for 2 us, back in 10 ns
vbias vdd_bias 0 pwl(0 {vdd} 20n {vdd} 30n 0 2030n 0 2040n {vdd})
vamp vdd_amp 0 pwl(0 {vdd} 20n {vdd} 30n 0 2030n 0 2040n {vdd})
varray vdd_array 0 pwl(0 {vdd} 20n {vdd} 30n 0 2030n 0 2040n {vdd})
vdecode vdd_decode 0 pwl(0 {vdd} 20n {vdd} 30n 0 2030n 0 2040n {vdd})
vclock vdd_clock 0 pwl(0 {vdd} 20n {vdd} 30n 0 2030n 0 2040n {vdd})
vbench vdd_bench 0 {vdd}

* Vectors, clock and search window included
avectors [d_clk d_rst_n d_req d_cen d_wen d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_d3 d_d2 d_d1 d_d0 d_search] vectors
.model vectors d_source(input_file="$ROOT/build/bench/restart_vectors.txt")

xdrivers d_clk d_cen d_wen d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_d3 d_d2 d_d1 d_d0
+ clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 vdd_bench vicsa_input_drivers

* Calibration logic and trip search, on each group's data lines reached by
* their names inside the core
xlogic d_clk d_rst_n d_req d_search q3 q2 q1 q0 cal t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 ready vdd_bench
+ xcore.xgroup3.dl xcore.xgroup3.dlb xcore.xgroup2.dl xcore.xgroup2.dlb
+ xcore.xgroup1.dl xcore.xgroup1.dlb xcore.xgroup0.dl xcore.xgroup0.dlb vicsa_offset_logic

* Core, with every word line held low
xcore vdd_bias vdd_amp vdd_array vdd_decode vdd_clock 0 clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 cal
+ t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0
+ q3 q2 q1 q0 vicsa_core_wl_off

* Meter the loads' bias as a 1 um slice of one 85 um load, saturated
xload_meter meter xcore.vbp vdd_amp vdd_amp sky130_fd_pr__pfet_01v8_lvt l=1 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vload_meter meter 0 0

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ready) v(xcore.vbp) v(xcore.vcg) i(vload_meter) v(cal) v(q3) v(q2) v(q1) v(q0) v(xcore.sae) v(vdd_array)
+ i(v.xlogic.xinject_dl3.vmeter) i(v.xlogic.xinject_dlb3.vmeter) i(v.xlogic.xinject_dl2.vmeter) i(v.xlogic.xinject_dlb2.vmeter)
+ i(v.xlogic.xinject_dl1.vmeter) i(v.xlogic.xinject_dlb1.vmeter) i(v.xlogic.xinject_dl0.vmeter) i(v.xlogic.xinject_dlb0.vmeter)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)

* Run with a 1 ns step ceiling times step_scale, which the convergence run halves
let ceiling = 1e-9 * $step_scale
tran $&ceiling 2621n 0 $&ceiling

* Write the table and the run's time
wrdata restart.txt v(clk) v(ready) v(xcore.vbp) v(xcore.vcg) i(vload_meter) v(cal) v(q3) v(q2) v(q1) v(q0) v(xcore.sae) v(vdd_array)
+ i(v.xlogic.xinject_dl3.vmeter) i(v.xlogic.xinject_dlb3.vmeter) i(v.xlogic.xinject_dl2.vmeter) i(v.xlogic.xinject_dlb2.vmeter)
+ i(v.xlogic.xinject_dl1.vmeter) i(v.xlogic.xinject_dlb1.vmeter) i(v.xlogic.xinject_dl0.vmeter) i(v.xlogic.xinject_dlb0.vmeter)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)
rusage totalcputime
.endc
.end
