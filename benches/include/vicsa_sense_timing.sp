* Vicsa sense bench: the core's own clock buffer, input latches, timing chain
* and column decoder

* Used in the short run that characterises this corner's control edges, with
* the latches and loads that they have in the core. The bench sets the
* sources of CEN, WEN, CAL and the column address.
vbench vdd_bench 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {first_edge} 150p 150p {period/2-150p} {period})
xclock clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_4
xcen cen_source 0 0 vdd_bench vdd_bench cen sky130_fd_sc_hd__buf_1
xwen wen_source 0 0 vdd_bench vdd_bench wen sky130_fd_sc_hd__buf_1
xtcal timing_cal_source 0 0 vdd_bench vdd_bench timing_cal sky130_fd_sc_hd__buf_1
xcol col_source 0 0 vdd_bench vdd_bench col sky130_fd_sc_hd__buf_1
xclockbuf clk 0 0 vdd_amp vdd_amp clkb sky130_fd_sc_hd__clkbuf_4
xlatch_cen cen clkb 0 0 vdd_amp vdd_amp cen_l sky130_fd_sc_hd__dlxtn_1
xlatch_wen wen clkb 0 0 vdd_amp vdd_amp wen_l sky130_fd_sc_hd__dlxtn_1
xlatch_cal timing_cal clkb 0 0 vdd_amp vdd_amp cal_l sky130_fd_sc_hd__dlxtn_1
xlatch_col col clkb 0 0 vdd_amp vdd_amp col_l sky130_fd_sc_hd__dlxtn_1
xtiming clkb cen_l wen_l cal_l vbp pre_n wlen sen sae wrp rden vdd_amp 0 vicsa_timing
xcolumns col_l col_l cal_l rden wrp sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+ we0 we1 we2 we3 vdd_amp 0 vicsa_coldec
