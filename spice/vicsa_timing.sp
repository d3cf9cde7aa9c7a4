* Vicsa timing block

.subckt vicsa_timing CLK CEN WEN CAL PRE_N WLEN SEN SAE WRP VDD VSS

* Qualify the cycle
xcen CEN CEN_N VDD VSS vicsa_inv
xcal CAL CAL_N VDD VSS vicsa_inv
xactive CEN_N CAL ACTIVE_N VDD VSS vicsa_nor2
xactive_b ACTIVE_N ACTIVE VDD VSS vicsa_inv
xrowok CEN CAL ROWOK VDD VSS vicsa_nor2
xrowok_b ROWOK ROWOK_N VDD VSS vicsa_inv
xreadx ROWOK WEN READ_X VDD VSS vicsa_nand2
xread READ_X CAL_N READ VDD VSS vicsa_nand2
xwrite ROWOK_N WEN WRITE VDD VSS vicsa_nor2

* Gate the clock into the chain
xstart CLK ACTIVE START_N VDD VSS vicsa_nand2
xstart_b START_N START VDD VSS vicsa_inv

* Delay the start
* Every window below opens and closes while CLK is high and the chain empties while
* CLK is low, so CLK must stay high longer than TAP21 (7.4 ns at ss, 1.3 V, 0 C)
* and low long enough for the chain to clear.
xdly1 START TAP1 VDD VSS vicsa_dly
xdly2 TAP1 TAP2 VDD VSS vicsa_dly
xdly3 TAP2 TAP3 VDD VSS vicsa_dly
xdly4 TAP3 TAP4 VDD VSS vicsa_dly
xdly5 TAP4 TAP5 VDD VSS vicsa_dly
xdly6 TAP5 TAP6 VDD VSS vicsa_dly
xdly7 TAP6 TAP7 VDD VSS vicsa_dly
xdly8 TAP7 TAP8 VDD VSS vicsa_dly
xdly9 TAP8 TAP9 VDD VSS vicsa_dly
xdly10 TAP9 TAP10 VDD VSS vicsa_dly
xdly11 TAP10 TAP11 VDD VSS vicsa_dly
xdly12 TAP11 TAP12 VDD VSS vicsa_dly
xdly13 TAP12 TAP13 VDD VSS vicsa_dly
xdly14 TAP13 TAP14 VDD VSS vicsa_dly
xdly15 TAP14 TAP15 VDD VSS vicsa_dly
xdly16 TAP15 TAP16 VDD VSS vicsa_dly
xdly17 TAP16 TAP17 VDD VSS vicsa_dly
xdly18 TAP17 TAP18 VDD VSS vicsa_dly
xdly19 TAP18 TAP19 VDD VSS vicsa_dly
xdly20 TAP19 TAP20 VDD VSS vicsa_dly
xdly21 TAP20 TAP21 VDD VSS vicsa_dly

* Release precharge straight from CLK
xpre CLK ACTIVE TAP21 PRE VDD VSS vicsa_nand3
xpre_d PRE PRE_N VDD VSS vicsa_wldrv

* Enable the amplifiers
xsen START READ TAP17 SEN_N VDD VSS vicsa_nand3
xsen_d SEN_N SEN VDD VSS vicsa_wldrv

* Enable word lines and writes two gates behind START
* The two inverters hold WLEN back so that SEL is on before the word line rises.
xlate1 START LATE_N VDD VSS vicsa_inv
xlate2 LATE_N LATE VDD VSS vicsa_inv
xwlen LATE ROWOK TAP15 WLEN_N VDD VSS vicsa_nand3
xwlen_d WLEN_N WLEN VDD VSS vicsa_wldrv
xwrp LATE WRITE TAP15 WRP_N VDD VSS vicsa_nand3
xwrp_d WRP_N WRP VDD VSS vicsa_wldrv

* Strobe the amplifiers
xsae TAP12 READ TAP19 SAE_N VDD VSS vicsa_nand3
xsae_d SAE_N SAE VDD VSS vicsa_wldrv

.ends vicsa_timing
