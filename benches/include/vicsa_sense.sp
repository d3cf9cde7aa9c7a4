* Vicsa sense bench circuit

* One slice, its group's three idle mux legs and data-line wire, the bias,
* and row 15's final decode. One amplifier is searched a sample, so each run
* stays small; the mismatch run gives the spread. The bench follows the
* calibration logic's own search over the amplifier's decisions.
*
* PRE_N, SEN, SAE, WLEN and the column selects come either from the core's
* own timing chain and column decoder (the sense bench's timing include,
* used to characterise this corner's edges) or from sources that replay
* those edges (written by the bench), which keeps each read cycle cheap.

* Supplies
vamp vdd_amp 0 {vdd}

* Trim code, from sources that the bench steps on the clock's falling edge,
* through kit buffers as the logic's outputs reach the core
xbuf4 t4_source 0 0 vdd_amp vdd_amp t0_4 sky130_fd_sc_hd__buf_1
xbuf3 t3_source 0 0 vdd_amp vdd_amp t0_3 sky130_fd_sc_hd__buf_1
xbuf2 t2_source 0 0 vdd_amp vdd_amp t0_2 sky130_fd_sc_hd__buf_1
xbuf1 t1_source 0 0 vdd_amp vdd_amp t0_1 sky130_fd_sc_hd__buf_1
xbuf0 t0_source 0 0 vdd_amp vdd_amp t0_0 sky130_fd_sc_hd__buf_1

* The amplifier's CAL and the row select, static, each through 1 kohm
rcal cal_source amp_cal_l 1k
rrow row_source row_l 1k
rdata data_l 0 1k

* Row 15's final decode and driver, built from the row decoder's own gates;
* the other word lines are held low through a driver's resistance
xrowgate wlen row_l group_n vdd_amp 0 vicsa_nand2
xrowline group_n group vdd_amp 0 vicsa_inv
xrowsel group row_l wl15_n vdd_amp 0 vicsa_nand2
xrowdrv wl15_n wl15 vdd_amp 0 vicsa_wldrv
cwl15 wl15 0 15f
rwloff wl_off 0 500

* Bias
xbias vbp vcg vct vdd_amp 0 vicsa_bias

* Injection: a long nfet mirror on each data line draws current as a cell
* does, set by the bench's current into its diode, with a meter in series
.subckt vicsa_injector line reference
xdiode reference reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmeter line drain 0
xsink drain reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends vicsa_injector

* The slice, its group's idle legs, and Q loaded by a kit cell input as the
* logic's input buffer loads it in the core
xslice0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl15
+ pre_n we0 data_l sel0 sel0_n dl0 dlb0 vdd_amp 0 vbp vcg vct sen sae amp_cal_l
+ t0_4 t0_3 t0_2 t0_1 t0_0 q0 vdd_amp vicsa_slice
xleg0_1 sel1 sel1_n vdd_amp vdd_amp dl0 dlb0 vdd_amp 0 vicsa_muxleg
xleg0_2 sel2 sel2_n vdd_amp vdd_amp dl0 dlb0 vdd_amp 0 vicsa_muxleg
xleg0_3 sel3 sel3_n vdd_amp vdd_amp dl0 dlb0 vdd_amp 0 vicsa_muxleg
cdl0 dl0 0 6f
cdlb0 dlb0 0 6f
xqload q0 0 0 vdd_amp vdd_amp q0_next sky130_fd_sc_hd__buf_1
xinject0 dl0 ref0 vicsa_injector
xinjectb0 dlb0 refb0 vicsa_injector

* Row 15 holds a 1, which the margin read senses; every other row holds a 0
* and leaks from BL, against it
.ic v(xslice0.xcolumn.xcell15.q)={vdd} v(xslice0.xcolumn.xcell15.qb)=0
.ic v(xslice0.xcolumn.xcell0.q)=0 v(xslice0.xcolumn.xcell0.qb)={vdd}
.ic v(xslice0.xcolumn.xcell1.q)=0 v(xslice0.xcolumn.xcell1.qb)={vdd}
.ic v(xslice0.xcolumn.xcell2.q)=0 v(xslice0.xcolumn.xcell2.qb)={vdd}
.ic v(xslice0.xcolumn.xcell3.q)=0 v(xslice0.xcolumn.xcell3.qb)={vdd}
.ic v(xslice0.xcolumn.xcell4.q)=0 v(xslice0.xcolumn.xcell4.qb)={vdd}
.ic v(xslice0.xcolumn.xcell5.q)=0 v(xslice0.xcolumn.xcell5.qb)={vdd}
.ic v(xslice0.xcolumn.xcell6.q)=0 v(xslice0.xcolumn.xcell6.qb)={vdd}
.ic v(xslice0.xcolumn.xcell7.q)=0 v(xslice0.xcolumn.xcell7.qb)={vdd}
.ic v(xslice0.xcolumn.xcell8.q)=0 v(xslice0.xcolumn.xcell8.qb)={vdd}
.ic v(xslice0.xcolumn.xcell9.q)=0 v(xslice0.xcolumn.xcell9.qb)={vdd}
.ic v(xslice0.xcolumn.xcell10.q)=0 v(xslice0.xcolumn.xcell10.qb)={vdd}
.ic v(xslice0.xcolumn.xcell11.q)=0 v(xslice0.xcolumn.xcell11.qb)={vdd}
.ic v(xslice0.xcolumn.xcell12.q)=0 v(xslice0.xcolumn.xcell12.qb)={vdd}
.ic v(xslice0.xcolumn.xcell13.q)=0 v(xslice0.xcolumn.xcell13.qb)={vdd}
.ic v(xslice0.xcolumn.xcell14.q)=0 v(xslice0.xcolumn.xcell14.qb)={vdd}
