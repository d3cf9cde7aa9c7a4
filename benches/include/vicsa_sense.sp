* Vicsa sense bench circuit

* Four slices, one for each amplifier, with the timing, decoders, bias and
* input latches of the core. The calibration logic runs in the first
* transient; later transients hold it in reset and force each code through
* OR gates, so the same instances keep their mismatch throughout.

* Supplies
vamp vdd_amp 0 {vdd}
vbench vdd_bench 0 {vdd}

* Clock and reset
vclock clock_source 0 pulse(0 {vdd} {first_edge} 150p 150p {period/2-150p} {period})
xclock clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_4
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release+150p} {vdd*use_logic})
xreset reset_source 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_1

* Static inputs through kit buffers
vcen cen_source 0 {vdd*(1-read_cell)}
vwen wen_source 0 {vdd}
vrow row_source 0 {vdd*read_cell}
vcol col_source 0 0
vdata data_source 0 0
xcen cen_source 0 0 vdd_bench vdd_bench cen sky130_fd_sc_hd__buf_1
xwen wen_source 0 0 vdd_bench vdd_bench wen sky130_fd_sc_hd__buf_1
xrow row_source 0 0 vdd_bench vdd_bench row sky130_fd_sc_hd__buf_1
xcol col_source 0 0 vdd_bench vdd_bench col sky130_fd_sc_hd__buf_1
xdata data_source 0 0 vdd_bench vdd_bench data sky130_fd_sc_hd__buf_1

* Logic or forced modes
vuse use_source 0 {vdd*use_logic}
vdummy dummy_source 0 {vdd*force_dummy}
vhalf half_source 0 {vdd*force_half_off}
xuse use_source 0 0 vdd_bench vdd_bench use sky130_fd_sc_hd__buf_1
xdummy dummy_source 0 0 vdd_bench vdd_bench dummy sky130_fd_sc_hd__buf_1
xhalf half_source 0 0 vdd_bench vdd_bench half_off sky130_fd_sc_hd__buf_1

* Calibration logic
aclock_in [clk rst_n] [clk_d rst_n_d] to_digital_fast
.model to_digital_fast adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
xlogic clk_d rst_n_d q3 q2 q1 q0 logic_cal
+ l0_4 l0_3 l0_2 l0_1 l0_0 l1_4 l1_3 l1_2 l1_1 l1_0
+ l2_4 l2_3 l2_2 l2_1 l2_0 l3_4 l3_3 l3_2 l3_1 l3_0 ready vdd_bench vicsa_logic

* Calibration flags: the logic's CAL where it acts, else the forced modes
xtimecal logic_cal use dummy 0 0 vdd_bench vdd_bench timing_cal sky130_fd_sc_hd__a21o_1
xampcal logic_cal use half_off 0 0 vdd_bench vdd_bench amp_cal sky130_fd_sc_hd__a21o_1

* Input latches and clock buffer as in the core
xclockbuf clk 0 0 vdd_amp vdd_amp clkb sky130_fd_sc_hd__clkbuf_4
xlatch_cen cen clkb 0 0 vdd_amp vdd_amp cen_l sky130_fd_sc_hd__dlxtn_1
xlatch_wen wen clkb 0 0 vdd_amp vdd_amp wen_l sky130_fd_sc_hd__dlxtn_1
xlatch_cal timing_cal clkb 0 0 vdd_amp vdd_amp cal_l sky130_fd_sc_hd__dlxtn_1
xlatch_amp amp_cal clkb 0 0 vdd_amp vdd_amp amp_cal_l sky130_fd_sc_hd__dlxtn_1
xlatch_row row clkb 0 0 vdd_amp vdd_amp row_l sky130_fd_sc_hd__dlxtn_1
xlatch_col col clkb 0 0 vdd_amp vdd_amp col_l sky130_fd_sc_hd__dlxtn_1
xlatch_data data clkb 0 0 vdd_amp vdd_amp data_l sky130_fd_sc_hd__dlxtn_1

* Timing and decoders
xtiming clkb cen_l wen_l cal_l pre_n wlen sen sae wrp vdd_amp 0 vicsa_timing
xrows row_l row_l row_l row_l wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vdd_amp 0 vicsa_rowdec
xcolumns col_l col_l cal_l sen wrp sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+ we0 we1 we2 we3 vdd_amp 0 vicsa_coldec

* Bias
xbias vbp vdd_amp 0 vicsa_bias

* Trims: the logic's code, or a forced one while the logic is held in reset
.subckt vicsa_trim_or logic forced trim vdd_bench
xor logic forced 0 0 vdd_bench vdd_bench trim sky130_fd_sc_hd__or2_1
.ends vicsa_trim_or

* Injection: a long nfet mirror on each data line draws current as a cell
* does, set by the bench's current into its diode, with a meter in series
.subckt vicsa_injector line reference vdd_bench
xdiode reference reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmeter line drain 0
xsink drain reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends vicsa_injector

* Slice 0
xslice0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we0 data_l sel0 sel0_n dl0 dlb0 vdd_amp 0 vbp sen sae amp_cal_l
+ t0_4 t0_3 t0_2 t0_1 t0_0 q0 vicsa_slice
xleg0_1 sel1 sel1_n vdd_amp vdd_amp dl0 dlb0 vdd_amp 0 vicsa_muxleg
xleg0_2 sel2 sel2_n vdd_amp vdd_amp dl0 dlb0 vdd_amp 0 vicsa_muxleg
xleg0_3 sel3 sel3_n vdd_amp vdd_amp dl0 dlb0 vdd_amp 0 vicsa_muxleg
cdl0 dl0 0 6f
cdlb0 dlb0 0 6f
xtrim0_4 l0_4 f0_4 t0_4 vdd_bench vicsa_trim_or
xtrim0_3 l0_3 f0_3 t0_3 vdd_bench vicsa_trim_or
xtrim0_2 l0_2 f0_2 t0_2 vdd_bench vicsa_trim_or
xtrim0_1 l0_1 f0_1 t0_1 vdd_bench vicsa_trim_or
xtrim0_0 l0_0 f0_0 t0_0 vdd_bench vicsa_trim_or
xinject0 dl0 ref0 vdd_bench vicsa_injector
xinjectb0 dlb0 refb0 vdd_bench vicsa_injector

* Slice 1
xslice1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we0 data_l sel0 sel0_n dl1 dlb1 vdd_amp 0 vbp sen sae amp_cal_l
+ t1_4 t1_3 t1_2 t1_1 t1_0 q1 vicsa_slice
xleg1_1 sel1 sel1_n vdd_amp vdd_amp dl1 dlb1 vdd_amp 0 vicsa_muxleg
xleg1_2 sel2 sel2_n vdd_amp vdd_amp dl1 dlb1 vdd_amp 0 vicsa_muxleg
xleg1_3 sel3 sel3_n vdd_amp vdd_amp dl1 dlb1 vdd_amp 0 vicsa_muxleg
cdl1 dl1 0 6f
cdlb1 dlb1 0 6f
xtrim1_4 l1_4 f1_4 t1_4 vdd_bench vicsa_trim_or
xtrim1_3 l1_3 f1_3 t1_3 vdd_bench vicsa_trim_or
xtrim1_2 l1_2 f1_2 t1_2 vdd_bench vicsa_trim_or
xtrim1_1 l1_1 f1_1 t1_1 vdd_bench vicsa_trim_or
xtrim1_0 l1_0 f1_0 t1_0 vdd_bench vicsa_trim_or
xinject1 dl1 ref1 vdd_bench vicsa_injector
xinjectb1 dlb1 refb1 vdd_bench vicsa_injector

* Slice 2
xslice2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we0 data_l sel0 sel0_n dl2 dlb2 vdd_amp 0 vbp sen sae amp_cal_l
+ t2_4 t2_3 t2_2 t2_1 t2_0 q2 vicsa_slice
xleg2_1 sel1 sel1_n vdd_amp vdd_amp dl2 dlb2 vdd_amp 0 vicsa_muxleg
xleg2_2 sel2 sel2_n vdd_amp vdd_amp dl2 dlb2 vdd_amp 0 vicsa_muxleg
xleg2_3 sel3 sel3_n vdd_amp vdd_amp dl2 dlb2 vdd_amp 0 vicsa_muxleg
cdl2 dl2 0 6f
cdlb2 dlb2 0 6f
xtrim2_4 l2_4 f2_4 t2_4 vdd_bench vicsa_trim_or
xtrim2_3 l2_3 f2_3 t2_3 vdd_bench vicsa_trim_or
xtrim2_2 l2_2 f2_2 t2_2 vdd_bench vicsa_trim_or
xtrim2_1 l2_1 f2_1 t2_1 vdd_bench vicsa_trim_or
xtrim2_0 l2_0 f2_0 t2_0 vdd_bench vicsa_trim_or
xinject2 dl2 ref2 vdd_bench vicsa_injector
xinjectb2 dlb2 refb2 vdd_bench vicsa_injector

* Slice 3
xslice3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we0 data_l sel0 sel0_n dl3 dlb3 vdd_amp 0 vbp sen sae amp_cal_l
+ t3_4 t3_3 t3_2 t3_1 t3_0 q3 vicsa_slice
xleg3_1 sel1 sel1_n vdd_amp vdd_amp dl3 dlb3 vdd_amp 0 vicsa_muxleg
xleg3_2 sel2 sel2_n vdd_amp vdd_amp dl3 dlb3 vdd_amp 0 vicsa_muxleg
xleg3_3 sel3 sel3_n vdd_amp vdd_amp dl3 dlb3 vdd_amp 0 vicsa_muxleg
cdl3 dl3 0 6f
cdlb3 dlb3 0 6f
xtrim3_4 l3_4 f3_4 t3_4 vdd_bench vicsa_trim_or
xtrim3_3 l3_3 f3_3 t3_3 vdd_bench vicsa_trim_or
xtrim3_2 l3_2 f3_2 t3_2 vdd_bench vicsa_trim_or
xtrim3_1 l3_1 f3_1 t3_1 vdd_bench vicsa_trim_or
xtrim3_0 l3_0 f3_0 t3_0 vdd_bench vicsa_trim_or
xinject3 dl3 ref3 vdd_bench vicsa_injector
xinjectb3 dlb3 refb3 vdd_bench vicsa_injector
