* Vicsa offset bench logic and trip search

* The calibration logic as in the other core benches, with the offset bench's
* search instrument in the same co-simulation, since ngspice cannot load two
* Verilator models at once. The instrument reads each amplifier's Q as the
* logic does, at the falling edge, steps a signed current on that
* amplifier's data lines by successive approximation, and draws it through an
* injector on DL (positive) or DLB (negative). One code step is
* search_step, and the middle code draws nothing.
.subckt vicsa_offset_logic d_clk d_rst_n d_req d_search q3 q2 q1 q0 cal t0_4 t0_3 t0_2 t0_1 t0_0
+ t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 ready vdd_bench
+ dl3 dlb3 dl2 dlb2 dl1 dlb1 dl0 dlb0
.param search_step = 31.25n
xinputs q3 q2 q1 q0 d_q3 d_q2 d_q1 d_q0 vdd_bench vicsa_logic_inputs

alogic [d_clk d_rst_n d_req d_search d_q3 d_q2 d_q1 d_q0] [o_cal o_t3_4 o_t3_3 o_t3_2 o_t3_1 o_t3_0
+ o_t2_4 o_t2_3 o_t2_2 o_t2_1 o_t2_0 o_t1_4 o_t1_3 o_t1_2 o_t1_1 o_t1_0 o_t0_4 o_t0_3 o_t0_2 o_t0_1
+ o_t0_0 o_ready l3_8 l3_7 l3_6 l3_5 l3_4 l3_3 l3_2 l3_1 l3_0 l2_8 l2_7 l2_6 l2_5 l2_4 l2_3 l2_2
+ l2_1 l2_0 l1_8 l1_7 l1_6 l1_5 l1_4 l1_3 l1_2 l1_1 l1_0 l0_8 l0_7 l0_6 l0_5 l0_4 l0_3 l0_2 l0_1
+ l0_0] offset_logic
.model offset_logic d_cosim(simulation="$ROOT/build/cosim/vicsa_offset_cosim.so")

xoutputs o_cal o_t3_4 o_t3_3 o_t3_2 o_t3_1 o_t3_0 o_t2_4 o_t2_3 o_t2_2 o_t2_1 o_t2_0 o_t1_4 o_t1_3
+ o_t1_2 o_t1_1 o_t1_0 o_t0_4 o_t0_3 o_t0_2 o_t0_1 o_t0_0 o_ready cal t3_4 t3_3 t3_2 t3_1 t3_0 t2_4
+ t2_3 t2_2 t2_1 t2_0 t1_4 t1_3 t1_2 t1_1 t1_0 t0_4 t0_3 t0_2 t0_1 t0_0 ready vdd_bench
+ vicsa_logic_outputs

* Levels as 0 to 1 V
alevels [l3_8 l3_7 l3_6 l3_5 l3_4 l3_3 l3_2 l3_1 l3_0 l2_8 l2_7 l2_6 l2_5 l2_4 l2_3 l2_2 l2_1 l2_0
+ l1_8 l1_7 l1_6 l1_5 l1_4 l1_3 l1_2 l1_1 l1_0 l0_8 l0_7 l0_6 l0_5 l0_4 l0_3 l0_2 l0_1 l0_0] [al3_8
+ al3_7 al3_6 al3_5 al3_4 al3_3 al3_2 al3_1 al3_0 al2_8 al2_7 al2_6 al2_5 al2_4 al2_3 al2_2 al2_1
+ al2_0 al1_8 al1_7 al1_6 al1_5 al1_4 al1_3 al1_2 al1_1 al1_0 al0_8 al0_7 al0_6 al0_5 al0_4 al0_3
+ al0_2 al0_1 al0_0] to_level
.model to_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p)

* Signed current in amperes, read as volts, into the injectors' diodes.
* Each sink also carries a standing 20 nA, so that its diode's node stays
* defined while the search draws nothing; without it the transient stalled
* at a clock edge. The meters read the difference, so it cancels.
blevel3 level3 0 v = search_step * ( 256*v(al3_8) + 128*v(al3_7) + 64*v(al3_6) + 32*v(al3_5) +
+ 16*v(al3_4) + 8*v(al3_3) + 4*v(al3_2) + 2*v(al3_1) + 1*v(al3_0) - 256)
blevel2 level2 0 v = search_step * ( 256*v(al2_8) + 128*v(al2_7) + 64*v(al2_6) + 32*v(al2_5) +
+ 16*v(al2_4) + 8*v(al2_3) + 4*v(al2_2) + 2*v(al2_1) + 1*v(al2_0) - 256)
blevel1 level1 0 v = search_step * ( 256*v(al1_8) + 128*v(al1_7) + 64*v(al1_6) + 32*v(al1_5) +
+ 16*v(al1_4) + 8*v(al1_3) + 4*v(al1_2) + 2*v(al1_1) + 1*v(al1_0) - 256)
blevel0 level0 0 v = search_step * ( 256*v(al0_8) + 128*v(al0_7) + 64*v(al0_6) + 32*v(al0_5) +
+ 16*v(al0_4) + 8*v(al0_3) + 4*v(al0_2) + 2*v(al0_1) + 1*v(al0_0) - 256)
bdl3 0 ref_dl3 i = 20n + max(v(level3), 0)
bdlb3 0 ref_dlb3 i = 20n + max(-v(level3), 0)
xinject_dl3 dl3 ref_dl3 vicsa_offset_injector
xinject_dlb3 dlb3 ref_dlb3 vicsa_offset_injector
bdl2 0 ref_dl2 i = 20n + max(v(level2), 0)
bdlb2 0 ref_dlb2 i = 20n + max(-v(level2), 0)
xinject_dl2 dl2 ref_dl2 vicsa_offset_injector
xinject_dlb2 dlb2 ref_dlb2 vicsa_offset_injector
bdl1 0 ref_dl1 i = 20n + max(v(level1), 0)
bdlb1 0 ref_dlb1 i = 20n + max(-v(level1), 0)
xinject_dl1 dl1 ref_dl1 vicsa_offset_injector
xinject_dlb1 dlb1 ref_dlb1 vicsa_offset_injector
bdl0 0 ref_dl0 i = 20n + max(v(level0), 0)
bdlb0 0 ref_dlb0 i = 20n + max(-v(level0), 0)
xinject_dl0 dl0 ref_dl0 vicsa_offset_injector
xinject_dlb0 dlb0 ref_dlb0 vicsa_offset_injector
.ends vicsa_offset_logic

* Draw a data line's current through a long nfet mirror, set by the bench's
* current into its diode. The meter sits at the sink's source: in series with
* the data line it stalled the transient at fs, 85 C.
.subckt vicsa_offset_injector line reference
xdiode reference reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsink line reference foot 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmeter foot 0 0
.ends vicsa_offset_injector
