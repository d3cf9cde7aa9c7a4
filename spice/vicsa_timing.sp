* Vicsa timing block

.subckt vicsa_timing CLK CEN WEN CAL VBP PRE_N WLEN SEN SAE WRP RDEN VDD VSS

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

* Bias the starved stages from the amplifiers' VBP
xbias VBP VBN VBPT VDD VSS vicsa_tbias

* Delay the start to the strobe
* The four starved stages set the strobe's delay after SEN. Their current follows
* the amplifiers' bias, so the delay tracks the data lines' settling and does not
* shrink with the supply as an inverter chain does.
xstarve1 START STARVE1 VBN VDD VSS vicsa_sdlyn
xstarve2 STARVE1 STARVE2 VBPT VDD VSS vicsa_sdlyp
xstarve3 STARVE2 STARVE3 VBN VDD VSS vicsa_sdlyn
xstarve4 STARVE3 STROBE_SLOW VBPT VDD VSS vicsa_sdlyp

* Square the strobe's edge
* The last starved stage rises slowly, over about 2 ns at ff, 85 C and
* 1.95 V. Fed directly, the strobe gate, whose threshold sits high, switched
* well after the first tap, so the strobe window shrank by up to a third in
* some mismatch samples.
xsquare1 STROBE_SLOW STROBE_N VDD VSS vicsa_inv
xsquare2 STROBE_N STROBE VDD VSS vicsa_inv

* Close the windows after the strobe
* Every window closes from a tap behind STROBE on the same chain, so a later
* strobe can never fall outside the word line, SEN or the precharge window.
* SEN, the column and the strobe stay on for eleven taps, because the
* comparator must see its inputs until it resolves. At sf, 0 C and 1.3 V,
* with a cell's current on both data lines, it takes up to 2.3 ns. The word
* line stays on for nine taps, so the cell still draws while the comparator
* decides and the word line is down before precharge returns at thirteen.
xdly1 STROBE TAP1 VDD VSS vicsa_dly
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

* Release precharge straight from CLK
xpre CLK ACTIVE TAP13 PRE VDD VSS vicsa_nand3
xpre_d PRE PRE_N VDD VSS vicsa_wldrv

* Enable the amplifiers in every active cycle
* Writes run the amplifiers too, with their columns deselected, so every cycle
* draws the same current from VBP.
xsen START TAP11 SEN_N VDD VSS vicsa_nand2
xsen_d SEN_N SEN VDD VSS vicsa_wldrv

* Select the column in reads and calibration
* RDEN only reaches four select gates, so a plain inverter drives it.
xrden START READ TAP11 RDEN_N VDD VSS vicsa_nand3
xrden_d RDEN_N RDEN VDD VSS vicsa_inv

* Enable word lines and writes
* WLEN and WRP start from their own copy of START, so START only loads the
* starved chain, SEN and RDEN. The row decoder's gated lines hold the word
* line back behind SEL. Two gates hold WRP back by as much, and the first
* takes WRITE so that they stay still in reads.
xstart_row START_N START_ROW VDD VSS vicsa_inv
xlate1 START_ROW WRITE LATE_N VDD VSS vicsa_nand2
xlate2 LATE_N LATE VDD VSS vicsa_inv
xwlen START_ROW ROWOK TAP9 WLEN_N VDD VSS vicsa_nand3
xwlen_d WLEN_N WLEN VDD VSS vicsa_wldrv
xwrp LATE WRITE TAP5 WRP_N VDD VSS vicsa_nand3
* WRP only reaches four write-enable gates, so a plain inverter drives it.
xwrp_d WRP_N WRP VDD VSS vicsa_inv

* Strobe the amplifiers
xsae STROBE READ TAP11 SAE_N VDD VSS vicsa_nand3
xsae_d SAE_N SAE VDD VSS vicsa_wldrv

.ends vicsa_timing
