* Vicsa timing, row and column decoders

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/vicsa_timing.sp
.include $ROOT/spice/vicsa_rowdec.sp
.include $ROOT/spice/vicsa_coldec.sp

.param hi={vdd}

* Load one word line with 16 cells in four segments (4 um cells, metal1 at 0.9 ohm/um and 0.15 fF/um).
* The access gate on the low storage node has its channel at VSS, the one on the high node at VDD.
.subckt row_load WL VDD VSS
r1 WL W1 15
r2 W1 W2 15
r3 W2 W3 15
r4 W3 W4 15
c1 W1 VSS 2.5f
c2 W2 VSS 2.5f
c3 W3 VSS 2.5f
c4 W4 VSS 2.5f
xa1 VDD W1 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2 VDD W1 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3 VDD W1 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4 VDD W1 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa5 VSS W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa6 VSS W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa7 VSS W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa8 VSS W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1 VDD W2 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2 VDD W2 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3 VDD W2 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4 VDD W2 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb5 VSS W2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb6 VSS W2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb7 VSS W2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb8 VSS W2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1 VDD W3 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2 VDD W3 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc3 VDD W3 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc4 VDD W3 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc5 VSS W3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc6 VSS W3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc7 VSS W3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc8 VSS W3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1 VDD W4 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 VDD W4 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 VDD W4 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4 VDD W4 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5 VSS W4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd6 VSS W4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd7 VSS W4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd8 VSS W4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends row_load

* Load one select pair with four mux legs of two transmission gates
.subckt select_load SEL SEL_N VDD VSS
xn1 VDD SEL VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 VDD SEL VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn3 VDD SEL VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn4 VDD SEL VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn5 VDD SEL VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn6 VDD SEL VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn7 VDD SEL VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn8 VDD SEL VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 VDD SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 VDD SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 VDD SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 VDD SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5 VDD SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 VDD SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7 VDD SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8 VDD SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends select_load

* Load one write enable with four write drivers, two 1 um gates each (estimate)
.subckt write_load WE VSS
xn1 VSS WE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 VSS WE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 VSS WE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 VSS WE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 VSS WE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 VSS WE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7 VSS WE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8 VSS WE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends write_load

* Load PRE_N with one column's precharge and equalize gates, 1 um each (estimate)
.subckt precharge_load PRE_N VDD
xp1 VDD PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 VDD PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 VDD PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends precharge_load

* Load SEN with the amplifier's enable inverter and equalizer gates, SAE with its comparator's tail and resets
.subckt amplifier_load SEN SAE VDD VSS
xenable_n VSS SEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p VDD SEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xequalize VDD SEN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xequalize_x VDD SEN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstrobe_n VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstrobe_p VDD SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends amplifier_load

* Feed the supply
vdd VDD 0 {vdd}
vss VSS 0 0

* Drive the 50 MHz clock through the core's clock buffer, 50% points at 10, 30, 50 and 70 ns
vclk CLK_SRC 0 pulse(0 {hi} 9.925n 150p 150p 9.85n 20n)
rclk CLK_SRC CLK_PAD 50
xclkbuf CLK_PAD VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_4
* Load CLK with nine input latch gates and the clock wire (estimate)
cclk CLK VSS 25f

* Drive the latched inputs, changing 2 ns after each falling edge.
* The cycles are a read of row 5 column 2, a write of row 10 column 1,
* calibration with row 15 column 3 on the address, and idle.
vcen CEN_SRC 0 pwl(0 0 62n 0 62.15n {hi})
vwen WEN_SRC 0 pwl(0 {hi} 22n {hi} 22.15n 0 42n 0 42.15n {hi})
vcal CAL_SRC 0 pwl(0 0 42n 0 42.15n {hi} 62n {hi} 62.15n 0)
va5 A5_SRC 0 pwl(0 0 22n 0 22.15n {hi} 62n {hi} 62.15n 0)
va4 A4_SRC 0 pwl(0 {hi} 22n {hi} 22.15n 0 42n 0 42.15n {hi} 62n {hi} 62.15n 0)
va3 A3_SRC 0 pwl(0 0 22n 0 22.15n {hi} 62n {hi} 62.15n 0)
va2 A2_SRC 0 pwl(0 {hi} 22n {hi} 22.15n 0 42n 0 42.15n {hi} 62n {hi} 62.15n 0)
va1 A1_SRC 0 pwl(0 {hi} 22n {hi} 22.15n 0 42n 0 42.15n {hi} 62n {hi} 62.15n 0)
va0 A0_SRC 0 pwl(0 0 22n 0 22.15n {hi} 62n {hi} 62.15n 0)
* Model the latch output resistance
rcen CEN_SRC CEN 2k
rwen WEN_SRC WEN 2k
rcal CAL_SRC CAL 2k
ra5 A5_SRC A5 2k
ra4 A4_SRC A4 2k
ra3 A3_SRC A3 2k
ra2 A2_SRC A2 2k
ra1 A1_SRC A1 2k
ra0 A0_SRC A0 2k

* Place the blocks
xbias VBP VCG VCT VDD VSS vicsa_bias
xtiming CLK CEN WEN CAL VBP PRE_N WLEN SEN SAE WRP RDEN VDD VSS vicsa_timing
xrowdec A5 A4 A3 A2 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS vicsa_rowdec
xcoldec A1 A0 CAL RDEN WRP
+ SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N WE0 WE1 WE2 WE3
+ VDD VSS vicsa_coldec

* Load the word lines
xrow0 WL0 VDD VSS row_load
xrow1 WL1 VDD VSS row_load
xrow2 WL2 VDD VSS row_load
xrow3 WL3 VDD VSS row_load
xrow4 WL4 VDD VSS row_load
xrow5 WL5 VDD VSS row_load
xrow6 WL6 VDD VSS row_load
xrow7 WL7 VDD VSS row_load
xrow8 WL8 VDD VSS row_load
xrow9 WL9 VDD VSS row_load
xrow10 WL10 VDD VSS row_load
xrow11 WL11 VDD VSS row_load
xrow12 WL12 VDD VSS row_load
xrow13 WL13 VDD VSS row_load
xrow14 WL14 VDD VSS row_load
xrow15 WL15 VDD VSS row_load

* Load the mux legs and write drivers
xsel0 SEL0 SEL0_N VDD VSS select_load
xsel1 SEL1 SEL1_N VDD VSS select_load
xsel2 SEL2 SEL2_N VDD VSS select_load
xsel3 SEL3 SEL3_N VDD VSS select_load
xwe0 WE0 VSS write_load
xwe1 WE1 VSS write_load
xwe2 WE2 VSS write_load
xwe3 WE3 VSS write_load

* Load 16 columns of precharge and four amplifiers
xpre0 PRE_N VDD precharge_load
xpre1 PRE_N VDD precharge_load
xpre2 PRE_N VDD precharge_load
xpre3 PRE_N VDD precharge_load
xpre4 PRE_N VDD precharge_load
xpre5 PRE_N VDD precharge_load
xpre6 PRE_N VDD precharge_load
xpre7 PRE_N VDD precharge_load
xpre8 PRE_N VDD precharge_load
xpre9 PRE_N VDD precharge_load
xpre10 PRE_N VDD precharge_load
xpre11 PRE_N VDD precharge_load
xpre12 PRE_N VDD precharge_load
xpre13 PRE_N VDD precharge_load
xpre14 PRE_N VDD precharge_load
xpre15 PRE_N VDD precharge_load
xamp0 SEN SAE VDD VSS amplifier_load
xamp1 SEN SAE VDD VSS amplifier_load
xamp2 SEN SAE VDD VSS amplifier_load
xamp3 SEN SAE VDD VSS amplifier_load

* Add wires across the array (64 um at 0.15 fF/um) and inside the core
cpre_n PRE_N VSS 10f
csen SEN VSS 10f
csae SAE VSS 10f
cwrp WRP VSS 5f

.control
save VDD vdd#branch CLK_PAD PRE_N SEN SAE WLEN WRP RDEN SEL0 SEL1 SEL2 SEL3 WE1 xrowdec.WL5_N
+ A5 A0 WEN xrowdec.P54_2 xcoldec.COL1 xtiming.WRITE xtiming.STROBE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
* Use a 20 ps step. With 10 ps ngspice aborted on the clock breakpoint at 49.9 ns.
tran 20p 90n

let half = 0.5*v(VDD)[0]

* Find the clock edges
meas tran clk_read when v(CLK_PAD)=half rise=1 td=5n
meas tran clk_write when v(CLK_PAD)=half rise=1 td=25n
meas tran clk_cal when v(CLK_PAD)=half rise=1 td=45n
meas tran clk_fall_read when v(CLK_PAD)=half fall=1 td=15n

* Open the read's windows
meas tran pre_n_up_read when v(PRE_N)=half rise=1 td=5n
meas tran sen_up_read when v(SEN)=half rise=1 td=5n
meas tran sel_up_read when v(SEL2)=half rise=1 td=5n
meas tran wlen_up_read when v(WLEN)=half rise=1 td=5n
meas tran wl_n_down_read when v(xrowdec.WL5_N)=half fall=1 td=5n
meas tran wl_up_read when v(WL5)=half rise=1 td=5n
meas tran sae_up_read when v(SAE)=half rise=1 td=5n

* Close the read's windows
meas tran wl_down_read when v(WL5)=half fall=1 td=5n
meas tran sel_down_read when v(SEL2)=half fall=1 td=5n
meas tran sen_down_read when v(SEN)=half fall=1 td=5n
meas tran sae_down_read when v(SAE)=half fall=1 td=5n
meas tran pre_n_down_read when v(PRE_N)=half fall=1 td=5n

* Time the write
meas tran pre_n_up_write when v(PRE_N)=half rise=1 td=25n
meas tran sen_up_write when v(SEN)=half rise=1 td=25n
meas tran wlen_up_write when v(WLEN)=half rise=1 td=25n
meas tran wl_up_write when v(WL10)=half rise=1 td=25n
meas tran we_up_write when v(WE1)=half rise=1 td=25n
meas tran wl_down_write when v(WL10)=half fall=1 td=25n
meas tran we_down_write when v(WE1)=half fall=1 td=25n
meas tran sen_down_write when v(SEN)=half fall=1 td=25n
meas tran pre_n_down_write when v(PRE_N)=half fall=1 td=25n
meas tran a5_rise when v(A5)=half rise=1
meas tran p54_up_write when v(xrowdec.P54_2)=half rise=1 td=20n
meas tran a0_rise when v(A0)=half rise=1
meas tran col1_up_write when v(xcoldec.COL1)=half rise=1 td=20n
meas tran wen_fall when v(WEN)=half fall=1
meas tran write_up when v(xtiming.WRITE)=half rise=1 td=20n
meas tran sel_peak_write max v(SEL1) from=28n to=40n
meas tran sae_peak_write max v(SAE) from=28n to=40n

* Time the calibration cycle
meas tran sen_up_cal when v(SEN)=half rise=1 td=45n
meas tran sel0_up_cal when v(SEL0)=half rise=1 td=45n
meas tran sae_up_cal when v(SAE)=half rise=1 td=45n
meas tran pre_n_down_cal when v(PRE_N)=half fall=1 td=45n
meas tran wlen_peak_cal max v(WLEN) from=48n to=60n
meas tran sel3_peak_cal max v(SEL3) from=48n to=60n

* Take the supply energy of a read cycle and an idle cycle
meas tran charge_read integ i(vdd) from=10n to=30n
meas tran charge_idle integ i(vdd) from=70n to=90n
let energy_read_pj = -charge_read*v(VDD)[0]*1e12
let energy_idle_pj = -charge_idle*v(VDD)[0]*1e12

* Convert to ns from the clock edge
let t_pre_n_read = (pre_n_up_read - clk_read)*1e9
let t_sen_read = (sen_up_read - clk_read)*1e9
let t_sel_read = (sel_up_read - clk_read)*1e9
let t_wlen_read = (wlen_up_read - clk_read)*1e9
let t_wl_read = (wl_up_read - clk_read)*1e9
let t_sae_read = (sae_up_read - clk_read)*1e9
let t_decode_read = (wl_n_down_read - wlen_up_read)*1e9
let t_drive_read = (wl_up_read - wl_n_down_read)*1e9
let t_wl_fall_read = (wl_down_read - clk_read)*1e9
let t_sel_fall_read = (sel_down_read - clk_read)*1e9
let t_sen_fall_read = (sen_down_read - clk_read)*1e9
let t_sae_fall_read = (sae_down_read - clk_read)*1e9
let t_pre_n_fall_read = (pre_n_down_read - clk_read)*1e9
let clk_high_ns = (clk_fall_read - clk_read)*1e9
let t_pre_n_write = (pre_n_up_write - clk_write)*1e9
let t_sen_write = (sen_up_write - clk_write)*1e9
let t_wlen_write = (wlen_up_write - clk_write)*1e9
let t_wl_write = (wl_up_write - clk_write)*1e9
let t_we_write = (we_up_write - clk_write)*1e9
let wl_width_write = (wl_down_write - wl_up_write)*1e9
let we_width_write = (we_down_write - we_up_write)*1e9
let t_sen_fall_write = (sen_down_write - clk_write)*1e9
let t_pre_n_fall_write = (pre_n_down_write - clk_write)*1e9
let t_predecode_write = (p54_up_write - a5_rise)*1e9
let t_coldecode_write = (col1_up_write - a0_rise)*1e9
let t_qualify_write = (write_up - wen_fall)*1e9
let t_sen_cal = (sen_up_cal - clk_cal)*1e9
let t_sel0_cal = (sel0_up_cal - clk_cal)*1e9
let t_sae_cal = (sae_up_cal - clk_cal)*1e9
let t_pre_n_fall_cal = (pre_n_down_cal - clk_cal)*1e9

* Space the read's windows around the strobe
let sae_after_sen = t_sae_read - t_sen_read
let sae_after_sel = t_sae_read - t_sel_read
let sae_after_wl = t_sae_read - t_wl_read
let wl_open_after_sae = t_wl_fall_read - t_sae_read
let sel_open_after_sae = t_sel_fall_read - t_sae_read
let sen_open_after_sae = t_sen_fall_read - t_sae_read
let sae_width = t_sae_fall_read - t_sae_read
let wl_width_read = t_wl_fall_read - t_wl_read

* Find the last window to close, and check the order
* In a read SEN, SEL and the word line open before the strobe and stay open
* through it; every window then closes before precharge returns, and precharge
* returns while CLK is still high.
let last_close_ns = t_pre_n_fall_read
let window_order = 1
foreach closing t_wl_fall_read t_sel_fall_read t_sen_fall_read t_sae_fall_read
  if $closing > last_close_ns
    let last_close_ns = $closing
  end
  if $closing >= t_pre_n_fall_read
    let window_order = 0
  end
end
foreach opening t_sen_read t_sel_read t_wl_read
  if $opening >= t_sae_read
    let window_order = 0
  end
end
foreach closing t_wl_fall_read t_sel_fall_read t_sen_fall_read
  if $closing <= t_sae_read
    let window_order = 0
  end
end
if last_close_ns >= clk_high_ns
  let window_order = 0
end
let clk_high_left_ns = clk_high_ns - last_close_ns

* Find the highest word line in calibration
let wl_max_cal = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran row_peak max v(WL$row) from=48n to=62n
  if row_peak > wl_max_cal
    let wl_max_cal = row_peak
  end
end

* Find the highest output while idle
let idle_max = 0
foreach node PRE_N WLEN SEN SAE WRP RDEN WL0 SEL0
  meas tran node_peak max v($node) from=68n to=90n
  if node_peak > idle_max
    let idle_max = node_peak
  end
end

* Find the highest output while CLK is low
let low_phase_max = 0
foreach node PRE_N WLEN SEN SAE WRP RDEN
  meas tran node_peak max v($node) from=0 to=10n
  if node_peak > low_phase_max
    let low_phase_max = node_peak
  end
  meas tran node_peak max v($node) from=20n to=30n
  if node_peak > low_phase_max
    let low_phase_max = node_peak
  end
  meas tran node_peak max v($node) from=40n to=50n
  if node_peak > low_phase_max
    let low_phase_max = node_peak
  end
  meas tran node_peak max v($node) from=60n to=70n
  if node_peak > low_phase_max
    let low_phase_max = node_peak
  end
end

* Print the figures
echo "t_pre_n_read = $&t_pre_n_read"
echo "t_sen_read = $&t_sen_read"
echo "t_sel_read = $&t_sel_read"
echo "t_wlen_read = $&t_wlen_read"
echo "t_wl_read = $&t_wl_read"
echo "t_sae_read = $&t_sae_read"
echo "t_decode_read = $&t_decode_read"
echo "t_drive_read = $&t_drive_read"
echo "t_wl_fall_read = $&t_wl_fall_read"
echo "t_sel_fall_read = $&t_sel_fall_read"
echo "t_sen_fall_read = $&t_sen_fall_read"
echo "t_sae_fall_read = $&t_sae_fall_read"
echo "t_pre_n_fall_read = $&t_pre_n_fall_read"
echo "sae_after_sen_ns = $&sae_after_sen"
echo "sae_after_sel_ns = $&sae_after_sel"
echo "sae_after_wl_ns = $&sae_after_wl"
echo "wl_open_after_sae_ns = $&wl_open_after_sae"
echo "sel_open_after_sae_ns = $&sel_open_after_sae"
echo "sen_open_after_sae_ns = $&sen_open_after_sae"
echo "sae_width_ns = $&sae_width"
echo "wl_width_read_ns = $&wl_width_read"
echo "clk_high_ns = $&clk_high_ns"
echo "last_close_ns = $&last_close_ns"
echo "clk_high_left_ns = $&clk_high_left_ns"
echo "window_order = $&window_order"
echo "t_pre_n_write = $&t_pre_n_write"
echo "t_sen_write = $&t_sen_write"
echo "t_wlen_write = $&t_wlen_write"
echo "t_wl_write = $&t_wl_write"
echo "t_we_write = $&t_we_write"
echo "wl_width_write_ns = $&wl_width_write"
echo "we_width_write_ns = $&we_width_write"
echo "t_sen_fall_write = $&t_sen_fall_write"
echo "t_pre_n_fall_write = $&t_pre_n_fall_write"
echo "t_predecode_write = $&t_predecode_write"
echo "t_coldecode_write = $&t_coldecode_write"
echo "t_qualify_write = $&t_qualify_write"
echo "sel_max_write_v = $&sel_peak_write"
echo "sae_max_write_v = $&sae_peak_write"
echo "t_sen_cal = $&t_sen_cal"
echo "t_sel0_cal = $&t_sel0_cal"
echo "t_sae_cal = $&t_sae_cal"
echo "t_pre_n_fall_cal = $&t_pre_n_fall_cal"
echo "wlen_max_cal_v = $&wlen_peak_cal"
echo "sel3_max_cal_v = $&sel3_peak_cal"
echo "wl_max_cal_v = $&wl_max_cal"
echo "idle_max_v = $&idle_max"
echo "low_phase_max_v = $&low_phase_max"
echo "energy_read_pj = $&energy_read_pj"
echo "energy_idle_pj = $&energy_idle_pj"
rusage totalcputime
.endc

.end
