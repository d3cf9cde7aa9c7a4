* Vicsa core

.subckt vicsa_core VDD_BIAS VDD_AMP VDD_ARRAY VDD_DECODE VDD_CLOCK VSS CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 CAL
+ T0_4 T0_3 T0_2 T0_1 T0_0 T1_4 T1_3 T1_2 T1_1 T1_0
+ T2_4 T2_3 T2_2 T2_1 T2_0 T3_4 T3_3 T3_2 T3_1 T3_0
+ Q3 Q2 Q1 Q0

* Clock buffer
xclock CLK VSS VSS VDD_CLOCK VDD_CLOCK CLKB sky130_fd_sc_hd__clkbuf_4

* Input latches, open while CLK is low
xlatch_cen CEN CLKB VSS VSS VDD_CLOCK VDD_CLOCK CEN_L sky130_fd_sc_hd__dlxtn_1
xlatch_wen WEN CLKB VSS VSS VDD_CLOCK VDD_CLOCK WEN_L sky130_fd_sc_hd__dlxtn_1
xlatch_cal CAL CLKB VSS VSS VDD_CLOCK VDD_CLOCK CAL_L sky130_fd_sc_hd__dlxtn_1
xlatch_a5 A5 CLKB VSS VSS VDD_CLOCK VDD_CLOCK A5_L sky130_fd_sc_hd__dlxtn_1
xlatch_a4 A4 CLKB VSS VSS VDD_CLOCK VDD_CLOCK A4_L sky130_fd_sc_hd__dlxtn_1
xlatch_a3 A3 CLKB VSS VSS VDD_CLOCK VDD_CLOCK A3_L sky130_fd_sc_hd__dlxtn_1
xlatch_a2 A2 CLKB VSS VSS VDD_CLOCK VDD_CLOCK A2_L sky130_fd_sc_hd__dlxtn_1
xlatch_a1 A1 CLKB VSS VSS VDD_CLOCK VDD_CLOCK A1_L sky130_fd_sc_hd__dlxtn_1
xlatch_a0 A0 CLKB VSS VSS VDD_CLOCK VDD_CLOCK A0_L sky130_fd_sc_hd__dlxtn_1
xlatch_d3 D3 CLKB VSS VSS VDD_CLOCK VDD_CLOCK D3_L sky130_fd_sc_hd__dlxtn_1
xlatch_d2 D2 CLKB VSS VSS VDD_CLOCK VDD_CLOCK D2_L sky130_fd_sc_hd__dlxtn_1
xlatch_d1 D1 CLKB VSS VSS VDD_CLOCK VDD_CLOCK D1_L sky130_fd_sc_hd__dlxtn_1
xlatch_d0 D0 CLKB VSS VSS VDD_CLOCK VDD_CLOCK D0_L sky130_fd_sc_hd__dlxtn_1

* Timing and decoders
xtiming CLKB CEN_L WEN_L CAL_L VBP PRE_N WLEN SEN SAE WRP RDEN VDD_DECODE VSS vicsa_timing
xrows A5_L A4_L A3_L A2_L WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD_DECODE VSS vicsa_rowdec
xcolumns A1_L A0_L CAL_L RDEN WRP SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ WE0 WE1 WE2 WE3 VDD_DECODE VSS vicsa_coldec

* Amplifier bias
xbias VBP VCG VCT VDD_BIAS VSS vicsa_bias

* Groups, bit k in columns 4k to 4k+3
xgroup0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WE0 WE1 WE2 WE3 D0_L SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ VBP VCG VCT SEN SAE CAL_L T0_4 T0_3 T0_2 T0_1 T0_0 Q0 VDD_ARRAY VDD_AMP VSS vicsa_group
xgroup1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WE0 WE1 WE2 WE3 D1_L SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ VBP VCG VCT SEN SAE CAL_L T1_4 T1_3 T1_2 T1_1 T1_0 Q1 VDD_ARRAY VDD_AMP VSS vicsa_group
xgroup2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WE0 WE1 WE2 WE3 D2_L SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ VBP VCG VCT SEN SAE CAL_L T2_4 T2_3 T2_2 T2_1 T2_0 Q2 VDD_ARRAY VDD_AMP VSS vicsa_group
xgroup3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WE0 WE1 WE2 WE3 D3_L SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N
+ VBP VCG VCT SEN SAE CAL_L T3_4 T3_3 T3_2 T3_1 T3_0 Q3 VDD_ARRAY VDD_AMP VSS vicsa_group

* Estimate the control wires that cross all 16 columns: about 70 um of
* metal 2 at 0.2 fF/um for each, and the latched data running up each group.
* The column selects and write enables carry theirs inside the column decoder.
cpre PRE_N VSS 14f
csen SEN VSS 14f
csae SAE VSS 14f
ccal CAL_L VSS 14f
cvbp VBP VSS 14f
cvct VCT VSS 14f
cd0 D0_L VSS 4f
cd1 D1_L VSS 4f
cd2 D2_L VSS 4f
cd3 D3_L VSS 4f
.ends vicsa_core
